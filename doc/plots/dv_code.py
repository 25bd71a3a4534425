"""Differential at SAE against the trim code at each corner, from the trim table of doc/tracking.md."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "doc/tracking.md"
TARGET = Path(__file__).with_suffix(".png")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SKEW_MV = 60


def sweeps(text):
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 4 and cells[0] in CORNERS and cells[0] not in found:
            values = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", cells[1])]
            if len(values) == 16:
                found[cells[0]] = values
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        sys.exit(f"dv_code: no 16-code sweep for {', '.join(missing)} in {SOURCE}")
    return found


def main():
    data = sweeps(SOURCE.read_text())
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        axes.plot(range(16), data[corner], marker="o", markersize=3, label=corner)
    axes.axhline(SKEW_MV, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(100, color="black", linestyle=":", linewidth=0.8)
    axes.text(0.2, SKEW_MV + 15, "CALRD skew", fontsize=7, color="grey")
    axes.text(0.2, 115, "100 mV limit", fontsize=7)
    axes.set_xlabel("trim code")
    axes.set_ylabel("dv at SAE (mV)")
    axes.set_title("Trim sweep, one column, schematic", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper left", bbox_to_anchor=(0, 0.93))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(TARGET)
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
