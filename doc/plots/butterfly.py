"""Butterfly of the bitcell at the read bias, from an rsnm raw file: python3 butterfly.py RSNM_RAW."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import rawfile  # noqa: E402
import snm  # noqa: E402

TARGET = Path(__file__).with_suffix(".png")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: butterfly.py RSNM_RAW")
    data = rawfile.plot(sys.argv[1])
    swept = rawfile.vector(data, "v(in)")
    q = rawfile.vector(data, "v(q)")
    qb = rawfile.vector(data, "v(qb)")
    margin = snm.snm(swept, qb, swept, q)
    figure, axes = plt.subplots(figsize=(3.8, 3.8), dpi=100)
    axes.plot(swept, qb, label="QB from Q")
    axes.plot(q, swept, label="Q from QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Read butterfly, RSNM {margin * 1e3:.0f} mV", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(TARGET)
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
