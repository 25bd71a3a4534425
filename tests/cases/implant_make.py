"""Small layouts for tools/implant_rules.py, each typed out as a GDS of one cell.

Sizes in um. A diffusion of 1.0 x 0.5 sits at the origin; the cases differ in the implant
drawn round it and in what butts it. The kit's limit is 0.125 um (nsd.5a, psd.5a).
"""
import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
DIFF = (0.0, 0.0, 1.0, 0.5)


def grown(box, left, bottom=None, right=None, top=None):
    bottom = left if bottom is None else bottom
    right = left if right is None else right
    top = left if top is None else top
    return (box[0] - left, box[1] - bottom, box[2] + right, box[3] + top)


# name: (shapes, findings of nsd.5a, findings of psd.5a)
CASES = {
    # n-diffusion with the implant 0.125 um round it: on the limit, so no finding.
    "n_on_limit": ([("diff", DIFF), ("nsdm", grown(DIFF, 0.125))], 0, 0),
    # The same with the bottom edge 5 nm short.
    "n_bottom_short": ([("diff", DIFF), ("nsdm", grown(DIFF, 0.125, 0.12))], 1, 0),
    # The implant's edge on the diffusion's edge, as at a cell edge that no neighbour meets.
    "n_flush_left": ([("diff", DIFF), ("nsdm", grown(DIFF, 0.0, 0.125, 0.125, 0.125))], 1, 0),
    # A p-tap butting the diffusion's right edge under its own psdm: the butting edge is
    # exempt (nsd.5b, psd.5b), every other edge keeps 0.125 um.
    "butted_tap": ([("diff", DIFF), ("tap", (1.0, 0.0, 1.4, 0.5)),
                    ("nsdm", grown(DIFF, 0.125, 0.125, 0.0, 0.125)),
                    ("psdm", (1.0, -0.125, 1.525, 0.625))], 0, 0),
    # The same tap with its psdm 5 nm short at the top.
    "butted_tap_short": ([("diff", DIFF), ("tap", (1.0, 0.0, 1.4, 0.5)),
                          ("nsdm", grown(DIFF, 0.125, 0.125, 0.0, 0.125)),
                          ("psdm", (1.0, -0.125, 1.525, 0.62))], 0, 1),
    # A p-diffusion whose implant ends across it: one finding, where the edge crosses.
    "p_half_covered": ([("diff", DIFF), ("psdm", (-0.125, -0.125, 0.5, 0.625))], 0, 1),
}


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("implant_case")
    for layer, box in shapes:
        x0, y0, x1, y1 = (int(round(value * 1000)) for value in box)
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def write_cases(folder):
    """Write every case into folder; return {name: (path, nsd.5a findings, psd.5a findings)}."""
    return {name: (write(folder / f"{name}.gds", shapes), nsd, psd)
            for name, (shapes, nsd, psd) in CASES.items()}
