import sys
from pathlib import Path

import numpy as np

import raw_writer

VDD = 1.8
SLEW = 0.02  # ns for every logic edge
NODES = ["clk", "rwl", "rdone", "saein", "sae", "wl0", "bl", "blb", "q"]
HIGH_AT_START = ("bl", "blb")
COARSE_CODES = (15, 0, 3, 6, 9, 12)
KNEE_CODES = (7, 8)

# Timing of every read in ns, and the differential at SAE of each code in mV
TIMING = {"t_ck_wl": 1.5, "t_rep": 0.12, "t_dl0": 0.8, "t_dl_step": 0.01, "t_cut": 0.5, "t_sae": 0.9,
          "t_sae_q": 0.45}
DV = {0: 5.0, 3: 5.0, 6: 10.0, 7: 100.0, 8: 200.0, 9: 300.0, 12: 600.0, 15: 750.0}
FULL_FROM = 7  # lowest code whose word line reaches the supply


def step(points, at, level):
    """A logic edge centred on at, so that its half-supply crossing falls exactly there."""
    points += [(at - SLEW / 2, points[-1][1]), (at + SLEW / 2, level)]


def pulse(points, rise, fall):
    step(points, rise, VDD)
    step(points, fall, 0.0)


def plan(codes):
    return [dict(code=code, dv=DV[code], full=code >= FULL_FROM) for code in codes]


def read(traces, start, code, dv, full, falls="bl", q_rises=False, sae_first=False):
    """One read at code with RWL, RDONE, SAEIN and SAE on the timing above and dv at SAE.

    A full read raises the word line to the supply and cuts it through 0.3 V exactly t_cut
    after SAEIN, while a short one peaks at 0.2 V. sae_first puts SAE ahead of SAEIN.
    """
    rwl = start + TIMING["t_ck_wl"]
    rdone = rwl + TIMING["t_rep"]
    saein = rdone + TIMING["t_dl0"] + code * TIMING["t_dl_step"]
    sae = saein + TIMING["t_sae"]
    cut = saein + TIMING["t_cut"]
    if sae_first:
        sae, saein = saein - 0.1, sae

    end = max(sae, saein)
    pulse(traces["rwl"], rwl, end + 0.2)
    pulse(traces["rdone"], rdone, end + 0.3)
    pulse(traces["saein"], saein, end + 0.4)
    pulse(traces["sae"], sae, start + 10.1)

    # Word line
    word_line = traces["wl0"]
    rise = rdone + 0.3
    if full:
        word_line += [(rise, 0.0), (rise + SLEW, VDD)]
        word_line += [(cut - SLEW * (VDD - 0.3) / VDD, VDD), (cut + SLEW * 0.3 / VDD, 0.0)]
    else:
        word_line += [(rise, 0.0), (rise + SLEW, 0.2), (rise + 2 * SLEW, 0.0)]

    # Read bitlines
    bitline = traces[falls]
    bitline += [(rise, VDD), (cut, VDD - dv / 1000), (max(sae, cut) + 0.5, VDD - dv / 1000)]
    step(bitline, start + 12.0, VDD)

    if q_rises:
        step(traces["q"], sae + TIMING["t_sae_q"], VDD)


def waveforms(reads, stop=None, first_read=2):
    """Rows of time in seconds and every node in NODES, reads from clock edge first_read."""
    edges = first_read + len(reads) + 1
    stop = 20.0 * (edges + 1) if stop is None else stop
    traces = {node: [(0.0, VDD if node in HIGH_AT_START else 0.0)] for node in NODES}
    for edge in range(edges):
        start = 10.0 + 20.0 * edge
        pulse(traces["clk"], start, start + 10.0)
        if first_read <= edge < first_read + len(reads):
            read(traces, start, **reads[edge - first_read])

    corners = np.concatenate([[t for t, _ in points] for points in traces.values()])
    time = np.unique(np.concatenate([np.arange(0.0, stop + 0.125, 0.25), corners]))
    time = time[time <= stop]
    columns = [time * 1e-9]
    for node, points in traces.items():
        at, level = np.array(points).T
        if np.any(np.diff(at) <= 0):
            raise ValueError(f"events on {node} are out of order")
        columns.append(np.interp(time, at, level))
    return np.column_stack(columns)


def raw_bytes(rows, title="synthetic model slice"):
    return raw_writer.raw_bytes(rows, [f"v({node})" for node in NODES], title)


def coarse_plan():
    reads = plan(COARSE_CODES)
    reads[0]["q_rises"] = True
    return reads


def write_cases(folder):
    """Every case as CASE.raw in folder; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    coarse = raw_bytes(waveforms(coarse_plan()))
    (folder / "coarse.raw").write_bytes(coarse)
    (folder / "knee.raw").write_bytes(raw_bytes(waveforms(plan(KNEE_CODES))))
    (folder / "truncated.raw").write_bytes(coarse[: len(coarse) * 2 // 3])
    (folder / "short_run.raw").write_bytes(raw_bytes(waveforms(coarse_plan(), stop=120.0)))
    return folder


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
