#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

import rawfile


class MeasureError(Exception):
    pass


def _rotated(x, y):
    """Curve in axes turned by 45 degrees, sorted along u; u must change monotonically."""
    u = (x - y) / np.sqrt(2)
    w = (x + y) / np.sqrt(2)
    step = np.diff(u)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("a transfer curve is not monotonic, so it has no single butterfly wing")
    order = np.argsort(u)
    return u[order], w[order]


def lobes(q_in, qb_out, qb_in, q_out):
    """Side of the largest square in each lobe of the butterfly, in volts.

    The first half drives QB from Q, the second drives Q from QB; in the (Q, QB) plane the
    first curve is QB = f(Q) and the second is Q = g(QB). Turned by 45 degrees, the
    diagonal of a square in a lobe is the vertical gap between the curves, so the side is
    the gap over sqrt(2) (Seevinck). The butterfly is split at Q = QB. A lobe that has
    vanished gives the smallest gap on its side of the split with a negative sign.
    Returns (upper-left lobe, holding Q = 0; lower-right lobe, holding Q = 1).
    """
    arrays = [np.asarray(a, dtype=float) for a in (q_in, qb_out, qb_in, q_out)]
    if len(arrays[0]) != len(arrays[1]) or len(arrays[2]) != len(arrays[3]):
        raise MeasureError("a transfer curve has inputs and outputs of unequal length")
    if min(len(a) for a in arrays) < 3:
        raise MeasureError("a transfer curve has fewer than three points")
    ua, wa = _rotated(arrays[0], arrays[1])
    ub, wb = _rotated(arrays[3], arrays[2])
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not low < 0 < high:
        raise MeasureError("the curves do not overlap on both sides of Q = QB")
    u = np.unique(np.concatenate([ua, ub, [0.0]]))
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, ua, wa) - np.interp(u, ub, wb)
    upper_left = np.max(gap[u <= 0]) / np.sqrt(2)
    lower_right = np.max(-gap[u >= 0]) / np.sqrt(2)
    return float(upper_left), float(lower_right)


def snm(q_in, qb_out, qb_in, q_out):
    """Static noise margin in volts: the smaller lobe."""
    return min(lobes(q_in, qb_out, qb_in, q_out))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("snm: SIGNOFF_DIR is not set")
    path = Path(folder) / "rsnm.raw"
    try:
        data = rawfile.plot(path)
        swept = rawfile.vector(data, "v(in)")
        margin = snm(swept, rawfile.vector(data, "v(qb)"), swept, rawfile.vector(data, "v(q)"))
    except (OSError, ValueError, rawfile.RawError, MeasureError) as error:
        sys.exit(f"snm: {error}")
    print(f"rsnm_mv = {1000 * margin:.2f}")


if __name__ == "__main__":
    main()
