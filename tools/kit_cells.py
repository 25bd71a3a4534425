#!/usr/bin/env python3
"""Kit cells that the macro's netlists and benches place and that a sign-off configuration
does not list as extracted layouts."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

KIT = "sky130_fd_sc_hd__"
PLACED = re.compile(rf"^x\S*\s.*?\s({KIT}\w+)\s*(?:\$.*)?$", re.IGNORECASE | re.MULTILINE)


class KitCellError(Exception):
    pass


def placed(paths):
    """{cell: [files]} of every kit cell instanced in the SPICE files, continuations joined."""
    found = {}
    for path in paths:
        if not Path(path).is_file():
            raise KitCellError(f"{path} is missing")
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for cell in PLACED.findall(text):
            found.setdefault(cell.lower(), []).append(str(path))
    return found


def extracted(config):
    """Kit cells that the configuration lists with parasitics = "c"."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitCellError(f"{config}: {error}") from error
    return {cell["name"].lower() for cell in data.get("cell", [])
            if cell.get("name", "").startswith(KIT) and cell.get("parasitics") == "c"}


def bench_cells(config, bench):
    """Names in the cell list of one command bench."""
    data = tomllib.loads(Path(config).read_text())
    for entry in data.get("bench", []):
        if entry.get("name") == bench:
            cells = entry.get("cell", [])
            return {cells.lower()} if isinstance(cells, str) else {cell.lower() for cell in cells}
    raise KitCellError(f"{config} has no bench {bench}")


def missing(config, paths, bench=None):
    """(cell, files) placed in the files and absent from the list, sorted by cell."""
    listed = extracted(config)
    if bench is not None:
        listed &= bench_cells(config, bench)
    return sorted((cell, files) for cell, files in placed(paths).items() if cell not in listed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--bench", help="also require the cells in this command bench's cell list")
    args = parser.parse_args()
    try:
        gaps = missing(args.config, args.files, args.bench)
    except KitCellError as error:
        print(f"kit cells: {error}", file=sys.stderr)
        return 2
    for cell, files in gaps:
        print(f"{cell} is placed in {', '.join(sorted(set(files)))} and not listed as extracted")
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
