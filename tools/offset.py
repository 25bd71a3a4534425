"""Sense amplifier offset and calibration skew from the sa_offset raw file."""

import os
import sys
from pathlib import Path

import numpy as np

import rawfile

RAW_NAME = "sa_offset.raw"
EDGE_POINTS = 3  # decisions at each end of a ramp that must sit on their own side


class OffsetError(Exception):
    pass


def flip_point(differential, decision):
    """Differential at which the decision turns from 0 to 1.

    A 0 is expected below the flip and a 1 above it. The split that misplaces the fewest
    decisions is taken, and the flip lies halfway between its two neighbours.
    """
    differential = np.asarray(differential, dtype=float)
    decision = np.asarray(decision, dtype=bool)
    if differential.shape != decision.shape or differential.ndim != 1:
        raise OffsetError("differential and decision differ in shape")
    if len(differential) < 2 * EDGE_POINTS + 1:
        raise OffsetError(f"only {len(differential)} decisions")
    order = np.argsort(differential, kind="stable")
    differential, decision = differential[order], decision[order]
    if decision[:EDGE_POINTS].any() or not decision[-EDGE_POINTS:].all():
        raise OffsetError(
            f"flip not in range {1e3 * differential[0]:.1f} mV to {1e3 * differential[-1]:.1f} mV")

    ones_below = np.concatenate(([0], np.cumsum(decision)))
    zeros_above = np.concatenate((np.cumsum((~decision)[::-1])[::-1], [0]))
    misplaced = ones_below + zeros_above
    best = np.nonzero(misplaced == misplaced.min())[0]
    if misplaced.min() > len(decision) // 10:
        raise OffsetError(f"{misplaced.min()} of {len(decision)} decisions disagree with any single flip")
    split = int(best[len(best) // 2])
    return 0.5 * (differential[split - 1] + differential[split])


def decisions(time, sap, san, sae, calrd, q, vdd):
    """Input differential, CALRD level and decision of every SAE pulse.

    The decision is the level that the output latch holds just before the next pulse, so a
    slow resolution near the flip still counts as what the latch kept. The last pulse has
    no successor and is left out.
    """
    starts = rawfile.crossings(time, sae, 0.1 * vdd, rising=True)
    ends = rawfile.crossings(time, sae, 0.5 * vdd, rising=False)
    if len(starts) < 2:
        raise OffsetError("fewer than two SAE pulses")
    following = np.searchsorted(ends, starts[:-1])
    if np.any(following >= len(ends)) or np.any(ends[np.minimum(following, len(ends) - 1)] >= starts[1:]):
        raise OffsetError("an SAE pulse does not end before the next one")

    samples, starts = starts[1:], starts[:-1]
    differential = np.interp(starts, time, sap - san)
    calibrating = np.interp(starts, time, calrd) > 0.5 * vdd
    level = np.interp(samples, time, q)
    unresolved = (level > 0.2 * vdd) & (level < 0.8 * vdd)
    if unresolved.any():
        where = 1e9 * samples[np.argmax(unresolved)]
        raise OffsetError(f"{unresolved.sum()} decisions unresolved, first at {where:.2f} ns")
    return differential, calibrating, level > 0.5 * vdd


def measure(time, sap, san, sae, calrd, q, vdd):
    """Offset (flip with CALRD low) and skew (flip with CALRD high minus it), both in volts."""
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise OffsetError("time is not increasing")
    differential, calibrating, decision = decisions(time, sap, san, sae, calrd, q, vdd)
    if calibrating.all() or not calibrating.any():
        raise OffsetError("the ramp has no decisions at one CALRD level")
    offset = flip_point(differential[~calibrating], decision[~calibrating])
    skewed = flip_point(differential[calibrating], decision[calibrating])
    return offset, skewed - offset


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("offset: SIGNOFF_DIR is not set")
    path = Path(folder) / RAW_NAME
    if not path.is_file():
        sys.exit(f"offset: {path} is missing")
    try:
        data = rawfile.plot(path)
        time = rawfile.vector(data, "time")
        vectors = [rawfile.vector(data, f"v({name})") for name in ("sap", "san", "sae", "calrd", "q", "vdd")]
        vdd = float(np.median(vectors[-1]))
        if not vdd > 0.5:
            raise OffsetError(f"supply reads {vdd} V")
        offset, skew = measure(time, *vectors[:-1], vdd)
    except (rawfile.RawError, OffsetError, ValueError) as error:
        sys.exit(f"offset: {error}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"skew_mv = {1e3 * skew:.3f}")


if __name__ == "__main__":
    main()
