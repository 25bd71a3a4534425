import sys
from pathlib import Path

import numpy as np

import raw_writer

VDD = 1.8
NAMES = ["v(vdd)", "v(bl)", "v(blb)", "v(cl)", "v(clb)", "v(xc.q)", "v(xc.qb)"]
RAMP_POINTS = 1800  # 1 mV a point on the swept bitline
HOLD_POINTS = 50
FLIP_POINTS = 4  # points on either side of the crossing while Q moves


def ramp():
    """Swept bitline of one write: held, ramped from VDD to 0, then back at VDD."""
    falling = np.linspace(VDD, 0.0, RAMP_POINTS + 1)
    return np.concatenate([np.full(HOLD_POINTS, VDD), falling, np.full(HOLD_POINTS, VDD)])


def latch(swept, trip, start_high):
    """Q of a cell that leaves its start level where the swept bitline crosses trip, linear through the flip."""
    start, end = (VDD, 0.0) if start_high else (0.0, VDD)
    q = np.full(len(swept), start)
    if trip is None:
        return q
    position = np.interp(-trip, -swept[HOLD_POINTS:HOLD_POINTS + RAMP_POINTS + 1],
                         np.arange(RAMP_POINTS + 1)) + HOLD_POINTS
    index = np.arange(len(swept))
    share = np.clip((index - position) / (2 * FLIP_POINTS) + 0.5, 0.0, 1.0)
    return start + (end - start) * share


def waveforms(rise_assisted, fall_assisted, rise_grounded, fall_grounded):
    """Rows of the four writes in the bench's order; a trip of None leaves that write without a flip.

    Q = 1 is written by sweeping BLB with CLB following, Q = 0 by sweeping BL with CL
    following. The first two writes hold the other column line at VDD, the last two
    hold both column lines at ground.
    """
    rows, q_high = [], False
    for assisted, rising, trip in ((True, True, rise_assisted), (True, False, fall_assisted),
                                   (False, True, rise_grounded), (False, False, fall_grounded)):
        swept = ramp()
        steady = np.full(len(swept), VDD)
        following = swept if assisted else np.zeros(len(swept))
        other = steady if assisted else np.zeros(len(swept))
        if rising:
            bl, blb, cl, clb = steady, swept, other, following
        else:
            bl, blb, cl, clb = swept, steady, following, other
        q = latch(swept, trip, start_high=q_high)
        q_high = q[-1] > VDD / 2
        rows.append(np.column_stack([steady, bl, blb, cl, clb, q, VDD - q]))
    data = np.vstack(rows)
    time = 1e-9 * np.arange(len(data))
    return np.column_stack([time, data])


def raw_bytes(rows, names=NAMES, plotname="Transient Analysis"):
    return raw_writer.raw_bytes(rows, names, "synthetic write trip", plotname)


def write_cases(folder):
    """Every case as CASE.raw in folder; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rising_worse = raw_bytes(waveforms(0.38, 0.42, 0.33, 0.36))
    (folder / "rising_worse.raw").write_bytes(rising_worse)
    (folder / "falling_worse.raw").write_bytes(raw_bytes(waveforms(0.42, 0.38, 0.36, 0.33)))
    (folder / "assist_hurts.raw").write_bytes(raw_bytes(waveforms(0.30, 0.31, 0.35, 0.34)))
    (folder / "no_flip.raw").write_bytes(raw_bytes(waveforms(0.38, 0.42, 0.33, None)))
    (folder / "missing_vector.raw").write_bytes(
        raw_bytes(waveforms(0.38, 0.42, 0.33, 0.36)[:, :-1], names=NAMES[:-1]))
    (folder / "truncated.raw").write_bytes(rising_worse[: len(rising_worse) * 2 // 3])
    (folder / "garbled.raw").write_bytes(rising_worse.replace(b"\t6\tv(xc.q)\tvoltage", b"\t6 v(xc.q)#?!\x7f", 1))
    return folder


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
