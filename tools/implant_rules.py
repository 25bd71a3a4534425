#!/usr/bin/env python3
"""The kit's implant enclosure rules on a drawn layout: nsd.5a and psd.5a.

SKY130 periphery rules, nsd and psd: diffusion or tap under nsdm (psdm) must lie at least
0.125 um inside it, except on an edge where it butts diffusion or tap of the other implant
(nsd.5b, psd.5b). The kit's KLayout deck, which the sign-off's drc runs, holds neither rule,
and Magic derives its implants from its own layers, so neither sees a drawn implant that
stops short. This script checks the two rules alone, on the flattened top cell.

    implant_rules.py LAYOUT.gds [--cell NAME]

It prints one line a rule, 'CELL/RULE: N of 'TEXT' at (x, y) ...', and exits 1 when any
rule has a finding and 2 when the layout can't be read.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENCLOSURE = 0.125  # um, nsd.5a and psd.5a
RULES = (
    ("nsd.5a", NSDM, PSDM, "min. enclosure of diffusion or tap by nsdm: 0.125 um"),
    ("psd.5a", PSDM, NSDM, "min. enclosure of diffusion or tap by psdm: 0.125 um"),
)
SHOWN = 3  # places printed a rule


class ImplantError(Exception):
    pass


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def findings(gds, cell_name=None):
    """Return {rule: [(x, y) of each finding in um]} for the top cell or the one named."""
    path = Path(gds)
    if not path.is_file():
        raise ImplantError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ImplantError(f"{path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ImplantError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ImplantError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    diff = flat(layout, cell, DIFF)
    if diff.is_empty():
        raise ImplantError(f"{path}: cell {cell.name} holds no diffusion")

    dbu = layout.dbu
    difftap = diff + flat(layout, cell, TAP)
    difftap.merge()
    limit = int(round(ENCLOSURE / dbu))
    result = {}
    for rule, own, other, _ in RULES:
        implant = flat(layout, cell, own)
        typed = difftap & implant
        opposite = difftap & flat(layout, cell, other)
        butting = typed.edges() & opposite.edges()
        pairs = implant.enclosing_check(
            typed, limit, False, db.Metrics.Euclidian, None, None, None, True,
            db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
            db.Region.IgnoreProperties, db.Region.AlwaysIncludeZeroDistance)
        places = []
        for pair in pairs.each():
            inner = db.Edges([pair.second])
            if (inner - butting).is_empty():
                continue
            box = pair.bbox()
            places.append((box.center().x * dbu, box.center().y * dbu))
        result[rule] = sorted(places)
    return cell.name, result


def report(cell_name, result):
    lines = []
    for rule, _, _, text in RULES:
        places = result[rule]
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        where = f" at {shown}{more}" if places else ""
        lines.append(f"{cell_name}/{rule}: {len(places)} of '{text}'{where}")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout")
    parser.add_argument("--cell")
    options = parser.parse_args(arguments)
    try:
        cell_name, result = findings(options.layout, options.cell)
    except ImplantError as error:
        print(f"implant_rules: {error}", file=sys.stderr)
        return 2
    for line in report(cell_name, result):
        print(line)
    return 1 if any(result.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
