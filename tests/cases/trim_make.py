import sys
from pathlib import Path

import numpy as np

import raw_writer

VDD = 1.8
SLEW = 0.02  # ns for every logic edge
STOP = 470.0
SKEW = 72.0  # mV that a read must exceed to pass, as the CALRD skew
NODES = ["clk", "pre_n", "rwl", "wlen", "wden", "clen", "sae", "rdone", "saein", "xreplica.rbl",
         "wl0", "bl", "blb", "q"]
HIGH_AT_START = ("pre_n", "xreplica.rbl", "bl", "blb")


def plan():
    """Settings of each cycle by clock edge, in ns and mV, in the bench's order of reads and the write."""
    cycles = {edge: {"code": edge - 2, "replica": 0.5 + 0.01 * (edge - 2), "dv": 40.0 + 10 * (edge - 2)}
              for edge in range(2, 18)}
    cycles[18] = {"code": 15, "replica": 0.65, "dv": 185.0}
    cycles[19] = {"write": True}
    cycles[20] = {"code": 15, "replica": 0.65, "dv": 175.0}
    cycles[22] = {"code": 15, "replica": 0.65, "dv": 180.0}
    return cycles


def step(points, at, level):
    """A logic edge centred on at, so that its half-supply crossing falls exactly there."""
    points += [(at - SLEW / 2, points[-1][1]), (at + SLEW / 2, level)]


def pulse(points, rise, fall):
    step(points, rise, VDD)
    step(points, fall, 0.0)


def read(traces, start, code, replica, dv, pre_start=0.1, t_pre=0.8, rwl_after=0.1, delay=None, sae_after=0.25,
         hold=0.3, clen_at=0.05, rbl_start=VDD, falls="bl", wl_peak=VDD, wl_stays=False, passes=None, kick=50.0):
    """One read whose falling bitline is dv below VDD at SAE, with SAEIN at 0.2 ns plus 0.1 ns a code.

    PRE_N falls pre_start ns after the clock edge and rises t_pre ns after it.

    WLEN rises 0.1 ns after RDONE and falls 0.05 ns after SAEIN, CLEN hold after that, the word line follows WLEN
    by 0.05 ns up to wl_peak, and the high bitline dips by kick mV in the 0.4 ns after SAE.
    """
    rwl = start + t_pre + rwl_after
    rdone = rwl + replica
    saein = rdone + (0.2 + 0.1 * code if delay is None else delay)
    sae = saein + sae_after
    wlen = rdone + 0.1
    wlen_end = max(saein, wlen) + 0.05
    end = max(wlen_end, saein, sae)

    step(traces["pre_n"], start + pre_start, 0.0)
    step(traces["pre_n"], start + t_pre, VDD)
    pulse(traces["clen"], start + clen_at, wlen_end + hold)
    pulse(traces["rwl"], rwl, end + 0.15)
    pulse(traces["rdone"], rdone, end + 0.25)
    pulse(traces["saein"], saein, end + 0.35)
    pulse(traces["sae"], sae, start + 10.1)
    pulse(traces["wlen"], wlen, wlen_end)
    word_line = traces["wl0"]
    step(word_line, wlen + 0.05, wl_peak)
    step(word_line, start + 10.5 if wl_stays else wlen_end + 0.05, 0.0)

    # Replica bitline
    # A stale level is set just ahead of RWL and held, so the measure finds exactly rbl_start there.
    replica_line = traces["xreplica.rbl"]
    replica_line += [(rwl - 0.3, VDD), (rwl - 0.2, rbl_start), (rwl, rbl_start), (rdone + 0.05, 0.2)]
    step(replica_line, end + 0.25, VDD)

    # Read bitlines
    bitline = traces[falls]
    bitline += [(rwl, VDD), (sae, VDD - dv / 1000)]
    step(bitline, start + 12.0, VDD)
    high_side = traces["blb" if falls == "bl" else "bl"]
    high_side += [(sae, VDD), (sae + 0.2, VDD - kick / 1000), (sae + 0.4, VDD)]

    # Output
    if passes is None:
        passes = dv > SKEW
    step(traces["q"], sae + 0.3, VDD if passes else 0.0)


def write(traces, start, t_pre=0.8, wden_at=None, width=1.2, skew=0.03, hold=0.35, clen_at=0.05):
    """One write pulse on WLEN and WDEN after precharge, or WDEN at wden_at ns after the edge."""
    wlen = start + t_pre + 0.1
    wden = wlen if wden_at is None else start + wden_at
    step(traces["pre_n"], start + 0.1, 0.0)
    step(traces["pre_n"], start + t_pre, VDD)
    pulse(traces["clen"], start + clen_at, wlen + width + hold)
    pulse(traces["wlen"], wlen, wlen + width)
    pulse(traces["wden"], wden, wlen + width + skew)
    pulse(traces["wl0"], wlen + 0.05, wlen + width + 0.05)


def waveforms(cycles, stop=STOP):
    """Rows of time in seconds and every node in NODES, for clock edges 0 to 22 from 10 ns."""
    traces = {node: [(0.0, VDD if node in HIGH_AT_START else 0.0)] for node in NODES}
    for edge in range(23):
        start = 10.0 + 20.0 * edge
        pulse(traces["clk"], start, start + 10.0)
        settings = dict(cycles.get(edge, {}))
        for node in settings.pop("pulse", ()):
            pulse(traces[node], start + 2.0, start + 3.0)
        if settings.pop("write", False):
            write(traces, start, **settings)
        elif settings:
            read(traces, start, **settings)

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


def raw_bytes(rows, nodes=NODES, title="synthetic trim sweep"):
    return raw_writer.raw_bytes(rows, [f"v({node})" for node in nodes], title)


def write_cases(folder):
    """Every case as CASE.raw in folder; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = raw_bytes(waveforms(plan()))
    (folder / "nominal.raw").write_bytes(nominal)
    (folder / "truncated.raw").write_bytes(nominal[: len(nominal) * 2 // 3])
    (folder / "garbled.raw").write_bytes(nominal.replace(b"\t5\tv(wden)\tvoltage", b"\t5 v(wden)#?!\x7f", 1))
    data = nominal.index(b"Binary:\n") + len(b"Binary:\n")
    (folder / "not_finite.raw").write_bytes(nominal[:data + 800] + b"\xff" * 8 + nominal[data + 808:])
    (folder / "missing_vector.raw").write_bytes(raw_bytes(waveforms(plan())[:, :-1], nodes=NODES[:-1]))
    (folder / "short_run.raw").write_bytes(raw_bytes(waveforms(plan(), stop=300.0)))
    return folder


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
