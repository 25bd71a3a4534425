#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
COLUMNS = 16
WIDTH = 9.3
HEIGHT = 2.1
CENTRE = WIDTH / 2
ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# STRIPS OF THE LEFT HALF
# x spans of the outer access pair, column line device, pull-down and pull-up
ACCESS = (0.6, 1.2)
COLUMN = (1.7, 2.3)
PULLDOWN = (2.7, 3.12)
PULLUP = (3.64, 4.06)
WORD_PAD = 0.3  # word line poly contact
OUT_RISER = 3.38
IN_PAD = 4.4  # kept 0.11 um clear of the pull-up's psdm

# The kit's least enclosure of diffusion or tap by its implant (nsd.5a, psd.5a).
IMPLANT_ENCLOSURE = 0.125

# IMPLANTS ALONG THE CELL'S BOTTOM EDGE
# x spans of the left half where they meet y = 0: psdm over the p-tap, nsdm over the
# pull-down and the pull-up's n-tap; and the height of the p-tap's psdm.
PTAP_PSDM = (0.0, 0.475)
LOW_NSDM = (0.475, PULLUP[1] + IMPLANT_ENCLOSURE)
PTAP_PSDM_TOP = 0.555

# ROWS OF CONTACTS AND GATES
STEP = 0.24
LEVEL = [0.185 + STEP * i for i in range(6)]
TOP_CONTACT = HEIGHT - 0.185
# The pull-up sits 0.05 um above the n-channel rows to clear its well tap.
PULLUP_LEVEL = [level + 0.05 for level in LEVEL[2:5]]

# METAL 1 TRACKS
VSS_RAIL = (0.0, 0.3)  # y span
VDD_RAIL = (0.5, 0.83)
WL_TRACK = LEVEL[4]  # y centre
CROSS = (1.525, 1.895)
STRAP_PITCH = 0.6

# Odd columns flip in x and odd rows in y: (flip x, flip y) to the rotation code.
FLIPS = {
    (False, False): db.Trans.R0, (True, False): db.Trans.M90,
    (False, True): db.Trans.M0, (True, True): db.Trans.R180,
}


def um(value):
    return int(round(value * 1000))


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, mirror=True):
        index = self.layout.layer(*LAYERS[layer])
        shapes = self.cell.shapes(index)
        shapes.insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))
        if mirror:
            shapes.insert(db.Box(um(WIDTH - max(x0, x1)), um(min(y0, y1)), um(WIDTH - min(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, side, mirror=True):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, mirror)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))

    def diff_contact(self, x, y, pad="x"):
        self.square("licon", x, y, 0.17)
        if pad == "x":
            self.box("li", x - 0.18, y - 0.085, x + 0.18, y + 0.085)
        else:
            self.box("li", x - 0.085, y - 0.18, x + 0.085, y + 0.18)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)

    def mcon(self, x, y, mirror=True):
        self.square("mcon", x, y, 0.17, mirror)

    def via_stack(self, x, y):
        self.mcon(x, y)
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, HEIGHT)


def centre(span):
    return (span[0] + span[1]) / 2


def bitcell(layout):
    cell = Cell(layout, "sopc_bitcell")
    access, column, pulldown, pullup = (centre(s) for s in (ACCESS, COLUMN, PULLDOWN, PULLUP))

    # DIFFUSION
    cell.box("diff", ACCESS[0], LEVEL[2] - 0.145, ACCESS[1], HEIGHT)
    cell.box("diff", COLUMN[0], LEVEL[4] - 0.145, COLUMN[1], HEIGHT)
    cell.box("diff", PULLDOWN[0], 0.0, PULLDOWN[1], LEVEL[2] + 0.145)
    cell.box("diff", PULLUP[0], PULLUP_LEVEL[0] - 0.145, PULLUP[1], PULLUP_LEVEL[2] + 0.145)

    # TAPS
    cell.box("tap", 0.0, 0.0, 0.33, 0.43)
    cell.box("tap", PULLUP[0], 0.0, PULLUP[1], 0.295)
    cell.square("licon", 0.185, 0.215, 0.17)
    cell.square("licon", pullup, 0.17, 0.17)
    cell.box("li", 0.1, 0.0, 0.27, 0.38)
    cell.mcon(0.185, 0.185)
    cell.box("li", pullup - 0.085, 0.0, pullup + 0.085, PULLUP_LEVEL[0])

    # IMPLANTS AND WELL
    cell.box("psdm", PTAP_PSDM[0], 0.0, PTAP_PSDM[1], PTAP_PSDM_TOP)
    cell.box("nsdm", LOW_NSDM[0], 0.0, PULLDOWN[1] + IMPLANT_ENCLOSURE, HEIGHT)
    cell.box("nsdm", PULLDOWN[1] + IMPLANT_ENCLOSURE, 0.0, LOW_NSDM[1], 0.42)
    cell.box("psdm", PULLUP[0] - IMPLANT_ENCLOSURE, 0.44, PULLUP[1] + IMPLANT_ENCLOSURE,
             PULLUP_LEVEL[2] + 0.27)
    cell.box("nwell", PULLUP[0] - 0.18, 0.0, CENTRE, HEIGHT)

    # WORD LINE POLY
    cell.box("poly", WORD_PAD - 0.135, LEVEL[3] - 0.075, WORD_PAD + 0.135, LEVEL[5] + 0.075)
    for level in (LEVEL[3], LEVEL[5]):
        cell.box("poly", WORD_PAD, level - 0.075, ACCESS[1] + 0.13, level + 0.075)
    cell.poly_contact(WORD_PAD, WL_TRACK)
    cell.box("npc", 0.0, WL_TRACK - 0.185, WORD_PAD + 0.185, WL_TRACK + 0.185)
    cell.box("li", WORD_PAD - 0.18, WL_TRACK - 0.085, WORD_PAD + 0.18, WL_TRACK + 0.085)
    cell.mcon(WORD_PAD, WL_TRACK)

    # INPUT POLY
    # One line gates the column line device, the pull-down and the pull-up, stepping
    # between strips to reach each gate row.
    jog_low, jog_high = 2.425, 3.3
    cell.box("poly", COLUMN[0] - 0.13, LEVEL[5] - 0.075, jog_low + 0.15, LEVEL[5] + 0.075)
    cell.box("poly", jog_low, LEVEL[1] - 0.075, jog_low + 0.15, LEVEL[5] + 0.075)
    cell.box("poly", jog_low, LEVEL[1] - 0.075, jog_high + 0.15, LEVEL[1] + 0.075)
    gate = PULLUP_LEVEL[1]
    cell.box("poly", jog_high, LEVEL[1] - 0.075, jog_high + 0.15, gate + 0.09)
    cell.box("poly", jog_high, gate - 0.09, IN_PAD, gate + 0.09)  # pull-up is 0.18 long
    cell.poly_contact(IN_PAD, gate)
    cell.box("npc", IN_PAD - 0.185, gate - 0.185, CENTRE, gate + 0.185)

    # DIFFUSION CONTACTS
    cell.diff_contact(access, LEVEL[2])
    cell.diff_contact(access, LEVEL[4])
    cell.diff_contact(access, TOP_CONTACT)
    cell.diff_contact(column, LEVEL[4])
    cell.diff_contact(column, TOP_CONTACT)
    cell.diff_contact(pulldown, LEVEL[0])
    cell.diff_contact(pulldown, LEVEL[2])
    cell.diff_contact(pullup, PULLUP_LEVEL[0])
    cell.diff_contact(pullup, PULLUP_LEVEL[2])
    cell.mcon(pulldown, LEVEL[0])
    cell.mcon(pullup, PULLUP_LEVEL[0])

    # LOCAL INTERCONNECT
    cell.box("li", access, LEVEL[2] - 0.085, OUT_RISER, LEVEL[2] + 0.085)
    cell.box("li", access, LEVEL[4] - 0.085, column, LEVEL[4] + 0.085)
    cell.box("li", OUT_RISER, PULLUP_LEVEL[2] - 0.085, pullup, PULLUP_LEVEL[2] + 0.085)
    cell.box("li", OUT_RISER - 0.085, LEVEL[2] - 0.085, OUT_RISER + 0.085, CROSS[1] + 0.085)
    cell.box("li", IN_PAD - 0.085, gate - 0.165, IN_PAD + 0.085, CROSS[1] + 0.085)

    # CROSS-COUPLING
    # Each half's output reaches the other half's input on its own met1 track, so the
    # halves differ only in which track each riser contacts.
    mirror_riser, mirror_pad = WIDTH - OUT_RISER, WIDTH - IN_PAD
    cell.mcon(OUT_RISER, CROSS[0], False)
    cell.mcon(mirror_pad, CROSS[0], False)
    cell.mcon(IN_PAD, CROSS[1], False)
    cell.mcon(mirror_riser, CROSS[1], False)
    cell.box("met1", OUT_RISER - 0.145, CROSS[0] - 0.115, mirror_pad + 0.145, CROSS[0] + 0.115, False)
    cell.box("met1", IN_PAD - 0.145, CROSS[1] - 0.115, mirror_riser + 0.145, CROSS[1] + 0.115, False)
    cell.label("li", "QB", OUT_RISER, LEVEL[3])
    cell.label("li", "Q", mirror_riser, LEVEL[3])

    # RAILS, WORD LINE AND COLUMN LINES
    cell.box("met1", 0.0, VSS_RAIL[0], CENTRE, VSS_RAIL[1])
    cell.box("met1", 0.0, VDD_RAIL[0], CENTRE, VDD_RAIL[1])
    cell.box("met1", 0.0, WL_TRACK - 0.115, CENTRE, WL_TRACK + 0.115)
    cell.via_stack(access, TOP_CONTACT)
    cell.via_stack(column, TOP_CONTACT)
    cell.box("met2", access - 0.13, 0.0, access + 0.13, HEIGHT)
    cell.box("met2", column - 0.13, 0.0, column + 0.13, HEIGHT)
    return cell.cell


def array(layout, bitcell_cell):
    top = Cell(layout, "sopc_array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            flip_x, flip_y = column % 2 == 1, row % 2 == 1
            origin = db.Vector(um((column + flip_x) * WIDTH), um((row + flip_y) * HEIGHT))
            trans = db.Trans(FLIPS[flip_x, flip_y], origin)
            instance = top.cell.insert(db.CellInstArray(bitcell_cell.cell_index(), trans))
            instance.set_property(61, f"xr{row}c{column}")  # instance name that Magic reads

    # PORT LABELS
    for row in range(ROWS):
        offset = HEIGHT - WL_TRACK if row % 2 else WL_TRACK
        top.label("met1", f"WL{row}", 0.1, row * HEIGHT + offset)
    for column in range(COLUMNS):
        left, right = column * WIDTH, (column + 1) * WIDTH
        if column % 2:
            left, right = right, left
            sign = -1
        else:
            sign = 1
        top_edge = ROWS * HEIGHT - 0.1
        top.label("met2", f"BL{column}", left + sign * centre(ACCESS), top_edge)
        top.label("met2", f"CL{column}", left + sign * centre(COLUMN), top_edge)
        top.label("met2", f"BLB{column}", right - sign * centre(ACCESS), top_edge)
        top.label("met2", f"CLB{column}", right - sign * centre(COLUMN), top_edge)

    # SUPPLY STRAPS
    # The rails of each row are joined by met2 straps beside the array, at both ends.
    # A VSS rail is shared by two rows, so each merged rail gets one via.
    rails = {("VSS", min(max(y, 0.15), ROWS * HEIGHT - 0.15)) for y in
             [2 * pair * HEIGHT for pair in range(ROWS // 2 + 1)]}
    for row in range(ROWS):
        offset = HEIGHT - centre(VDD_RAIL) if row % 2 else centre(VDD_RAIL)
        rails.add(("VDD", row * HEIGHT + offset))
    right_edge = WIDTH * COLUMNS
    for name, y in sorted(rails):
        half = 0.15 if name == "VSS" else (VDD_RAIL[1] - VDD_RAIL[0]) / 2
        distance = STRAP_PITCH * (1 if name == "VSS" else 2)
        for outer, sign in ((-distance, 1), (right_edge + distance, -1)):
            top.box("met1", outer - sign * 0.03, y - half, outer + sign * (distance + 0.03), y + half, False)
            top.square("via", outer + sign * 0.13, y, 0.15, False)
    for distance in (STRAP_PITCH, 2 * STRAP_PITCH):
        for outer, sign in ((-distance, 1), (right_edge + distance, -1)):
            top.box("met2", outer, -0.3, outer + sign * 0.26, ROWS * HEIGHT + 0.3, False)

    # WELL EDGES
    # The taps on the array's top and bottom edges need the well to reach past them.
    for column in range(COLUMNS):
        left = column * WIDTH
        span = (left + PULLUP[0] - 0.18, left + WIDTH - PULLUP[0] + 0.18)
        top.box("nwell", span[0], -0.18, span[1], 0.0, False)
        top.box("nwell", span[0], ROWS * HEIGHT, span[1], ROWS * HEIGHT + 0.18, False)

    # IMPLANT EDGES
    # Inside the array each cell's implants meet its neighbour's. The diffusion and taps
    # that run to the array's outline (the pull-downs, the n-taps and the p-taps) need the
    # implant to reach past it, as the well does: rows 0 and 15 both turn the cell's bottom
    # edge outward, and columns 0 and 15 its p-tap side.
    extra, top_edge = IMPLANT_ENCLOSURE, ROWS * HEIGHT
    for column in range(COLUMNS):
        left = column * WIDTH
        for y0, y1 in ((-extra, 0.0), (top_edge, top_edge + extra)):
            for layer, span in (("psdm", PTAP_PSDM), ("nsdm", LOW_NSDM)):
                for x0, x1 in (span, (WIDTH - span[1], WIDTH - span[0])):
                    top.box(layer, left + x0, y0, left + x1, y1, False)
    for pair in range(ROWS // 2 + 1):
        y = 2 * pair * HEIGHT
        y0 = -extra if pair == 0 else y - PTAP_PSDM_TOP
        y1 = top_edge + extra if pair == ROWS // 2 else y + PTAP_PSDM_TOP
        top.box("psdm", -extra, y0, 0.0, y1, False)
        top.box("psdm", right_edge, y0, right_edge + extra, y1, False)

    top.label("met1", "VSS", -0.1, centre(VSS_RAIL))
    top.label("met1", "VDD", -0.1, centre(VDD_RAIL))
    return top.cell


def main(arguments):
    target = Path(arguments[0]) if arguments else ROOT / "build/gds/sopc_array.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = bitcell(layout)
    array(layout, cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
