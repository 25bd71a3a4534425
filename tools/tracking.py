"""Trim code reuse across the supply and temperature range, from trim runs at both extremes."""

import sys
from pathlib import Path

MIN_DV_MV = 100.0


class TrackingError(Exception):
    pass


def figures(folder):
    """The figures that tools/trim.py printed in the one run under folder."""
    logs = sorted(Path(folder).rglob("post.log"))
    if len(logs) != 1:
        raise TrackingError(f"{folder}: {len(logs)} trim runs found, one expected")
    values = {}
    for line in logs[0].read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    if "chosen_code" not in values or any(f"dv_code{code}_mv" not in values for code in range(16)):
        raise TrackingError(f"{logs[0]}: the trim figures are incomplete")
    return values


def reuse(found, used):
    """The code found at one extreme and the differential it gives at the other."""
    code = int(found["chosen_code"])
    return code, used[f"dv_code{code}_mv"]


def main(argv):
    if len(argv) < 2:
        print("usage: tracking.py FOLDER CORNER...", file=sys.stderr)
        return 2
    root = Path(argv[0])
    failed = False
    print("| corner | found at | code | dv at the other extreme (mV) | result |")
    print("|---|---|---|---|---|")
    try:
        for corner in argv[1:]:
            hot = figures(root / f"{corner}_hot")
            cold = figures(root / f"{corner}_cold")
            for label, found, used in (("1.98 V, 70 C", hot, cold), ("1.62 V, 0 C", cold, hot)):
                code, dv = reuse(found, used)
                ok = dv >= MIN_DV_MV
                failed |= not ok
                print(f"| {corner} | {label} | {code} | {dv:.1f} | {'pass' if ok else 'FAIL'} |")
    except (TrackingError, OSError, ValueError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
