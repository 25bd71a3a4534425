import sys
from pathlib import Path

import numpy as np

import raw_writer

VDD = 1.8
STEP = 1e-3
NAMES = ["v(v-sweep)", "v(in)", "v(q)", "v(qb)"]


def transfer(swept, trip, low=0.0):
    """Inverter from VDD down to low, switching linearly over one step either side of trip."""
    return np.interp(swept, [trip - STEP, trip + STEP], [VDD, low])


def butterfly(trip_qb, trip_q, low_qb=0.0, low_q=0.0):
    """Rows of the sweep: QB driven from Q switches at trip_qb, Q driven from QB at trip_q.

    With low levels at 0 the lobe holding Q = 0 is the rectangle Q < trip_qb, QB > trip_q,
    so its square has the side min(trip_qb, VDD - trip_q). The lobe holding Q = 1 has
    min(VDD - trip_qb, trip_q).
    """
    swept = np.arange(0.0, VDD + STEP / 2, STEP)
    return np.column_stack([swept, swept, transfer(swept, trip_q, low_q), transfer(swept, trip_qb, low_qb)])


def raw_bytes(rows, names=NAMES, plotname="DC transfer characteristic"):
    return raw_writer.raw_bytes(rows, names, "synthetic butterfly", plotname)


def ascii_bytes(rows, names=NAMES, plotname="DC transfer characteristic"):
    header = ["Title: synthetic butterfly", "Date: none", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Values:")
    lines = []
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    return ("\n".join(header + lines) + "\n").encode("ascii")


def write_cases(folder):
    """Every case as CASE.raw in folder; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    one_smaller = raw_bytes(butterfly(0.8, 0.7))
    (folder / "one_smaller.raw").write_bytes(one_smaller)
    (folder / "zero_smaller.raw").write_bytes(raw_bytes(butterfly(0.7, 0.8)))
    (folder / "ascii.raw").write_bytes(ascii_bytes(butterfly(0.8, 0.7)))
    (folder / "vanished.raw").write_bytes(raw_bytes(butterfly(0.8, 0.7, low_qb=0.9)))
    (folder / "missing_vector.raw").write_bytes(raw_bytes(butterfly(0.8, 0.7)[:, :3], names=NAMES[:3]))
    (folder / "truncated.raw").write_bytes(one_smaller[: len(one_smaller) * 2 // 3])
    ascii_text = ascii_bytes(butterfly(0.8, 0.7))
    (folder / "ascii_truncated.raw").write_bytes(ascii_text[: len(ascii_text) // 2])
    (folder / "garbled.raw").write_bytes(one_smaller.replace(b"No. Points: ", b"No. Points: x", 1))
    return folder


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
