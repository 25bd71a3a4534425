#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

import rawfile


class MeasureError(Exception):
    pass


def crossings(difference):
    """Indices i where difference changes sign between i and i + 1, with the fraction of the step."""
    sign = np.sign(difference)
    found = []
    for i in np.nonzero(sign[:-1] * sign[1:] < 0)[0]:
        found.append((i, difference[i] / (difference[i] - difference[i + 1])))
    for i in np.nonzero(sign[1:-1] == 0)[0] + 1:
        if sign[i - 1] * sign[i + 1] < 0:
            found.append((i, 0.0))
    return sorted(found)


def flips(q, qb, bl, blb, cl, clb, vdd):
    """Every flip of the cell as (Q rising, assisted, swept bitline voltage at the flip).

    A flip to Q = 1 is written by pulling BLB down, so its trip point is read on BLB and
    its assist line is CL; a flip to Q = 0 mirrors this on BL and CLB.
    """
    arrays = [np.asarray(a, dtype=float) for a in (q, qb, bl, blb, cl, clb, vdd)]
    if len({len(a) for a in arrays}) != 1 or len(arrays[0]) < 2:
        raise MeasureError("the waveforms are empty or of unequal length")
    q, qb, bl, blb, cl, clb, vdd = arrays
    found = []
    for i, fraction in crossings(q - qb):
        at = lambda v: v[i] + fraction * (v[i + 1] - v[i])
        rising = q[i + 1] - qb[i + 1] > q[i] - qb[i]
        swept, assist = (blb, cl) if rising else (bl, clb)
        found.append((bool(rising), bool(at(assist) > 0.5 * at(vdd)), float(at(swept))))
    return found


def trip_points(q, qb, bl, blb, cl, clb, vdd):
    """wtp_mv, wtp_cl0_mv and gain_mv, each side's worse trip point, in mV."""
    found = flips(q, qb, bl, blb, cl, clb, vdd)
    points = {}
    for rising, assisted, value in found:
        key = (rising, assisted)
        if key in points:
            raise MeasureError(f"more than one flip with Q {'rising' if rising else 'falling'}, "
                               f"{'with' if assisted else 'without'} assist")
        points[key] = value
    for rising in (True, False):
        for assisted in (True, False):
            if (rising, assisted) not in points:
                raise MeasureError(f"no flip with Q {'rising' if rising else 'falling'}, "
                                   f"{'with' if assisted else 'without'} assist")
    assisted = 1000 * min(points[(True, True)], points[(False, True)])
    grounded = 1000 * min(points[(True, False)], points[(False, False)])
    return {"wtp_mv": assisted, "wtp_cl0_mv": grounded, "gain_mv": assisted - grounded}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("wtp: SIGNOFF_DIR is not set")
    path = Path(folder) / "wtp.raw"
    try:
        data = rawfile.plot(path)
        names = ["v(xc.q)", "v(xc.qb)", "v(bl)", "v(blb)", "v(cl)", "v(clb)", "v(vdd)"]
        figures = trip_points(*(rawfile.vector(data, name) for name in names))
    except (OSError, ValueError, rawfile.RawError, MeasureError) as error:
        sys.exit(f"wtp: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
