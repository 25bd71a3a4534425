#!/usr/bin/env python3
"""Plots the differential at SAE against the trim code from trim runs' post logs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^dv_code(\d+)_mv = (\S+)$")


def read_curve(path):
    codes = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            codes[int(match.group(1))] = float(match.group(2))
    if sorted(codes) != list(range(16)):
        raise ValueError(f"{path} does not hold dv_code0_mv to dv_code15_mv")
    return [codes[code] for code in range(16)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="LABEL=post.log of a trim run")
    parser.add_argument("--skew", type=float, required=True, help="CALRD skew in mV, drawn as a line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for run in args.runs:
        label, _, path = run.partition("=")
        try:
            curve = read_curve(path)
        except (OSError, ValueError) as error:
            sys.exit(f"plot_trim: {error}")
        axes.plot(range(16), curve, marker="o", markersize=3, label=label)
    axes.axhline(args.skew, color="grey", linestyle="--", linewidth=1, label="CALRD skew")
    axes.axhline(100, color="black", linestyle=":", linewidth=1, label="dv_sae limit")
    axes.set_xlabel("trim code")
    axes.set_ylabel("BL differential at SAE (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
