#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
MODEL = ("t_access_ns", "cal_code", "first_fail_code", "dv_sae_mv")
PARAMETERS = ("t_ck_wl_ns", "t_rep_ns", "t_dl0_ns", "t_dl_step_ps", "t_cut_ns", "t_sae_ns", "t_dead_ns",
              "slew_mv_ns", "v_skew_mv", "t_sae_q_ns", "slice_first_fail_code")


def figures(text):
    """Every 'name = number' line of a bench's or the model's output."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def number(value):
    if value == int(value) or abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def main():
    parser = argparse.ArgumentParser(description="Table of the model bench's figures at each corner")
    parser.add_argument("folder", type=Path, help="folder with one signoff sim output a corner")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()

    table = {}
    for corner in args.corners:
        log = args.folder / corner / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            sys.exit(f"model_corners: {log} is missing")
        table[corner] = figures(log.read_text())
        missing = [name for name in MODEL + PARAMETERS if name not in table[corner]]
        if missing:
            sys.exit(f"model_corners: {corner} lacks {', '.join(missing)}")

    print("| figure | " + " | ".join(args.corners) + " |")
    print("|---|" + "---|" * len(args.corners))
    for name in MODEL + PARAMETERS:
        print(f"| {name} | " + " | ".join(number(table[corner][name]) for corner in args.corners) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
