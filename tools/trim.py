"""Self-timing figures and the trim code sweep from the trim raw file."""

import os
import sys
from pathlib import Path

import numpy as np

import rawfile

RAW_NAME = "trim.raw"
PERIOD = 20e-9
HALF = 10e-9
EDGES = 23
SWEEP = {edge: edge - 2 for edge in range(2, 18)}  # clock edge -> trim code
SECOND_READ = 18
WRITE = 19
READ_AFTER_WRITE = 20
READ_AFTER_IDLE = 22
IDLE = (0, 1, 21)
DELAY_CODES = (0, 1, 8, 15)
SIGNALS = ("v(clk)", "v(pre_n)", "v(rwl)", "v(wlen)", "v(wden)", "v(clen)", "v(sae)",
           "v(rdone)", "v(saein)", "v(xreplica.rbl)", "v(wl0)", "v(bl)", "v(blb)", "v(q)")

# The access devices (0.6/0.15 nfets) pass 400 nA at 0.63 V at ff and 70 C, their lowest
# threshold, and under 1 nA at 0.3 V, so a word line below 0.3 V no longer moves the column.
WORD_LINE_OFF = 0.3
KICK_WINDOW = 1e-9
CLEAN_STEPS = 4  # the search settles on its first failing code plus four


class TrimError(Exception):
    pass


def within(times, start, stop):
    return [t for t in times if start <= t < stop]


class Waves:
    def __init__(self, plot):
        self.time = rawfile.vector(plot, "time")
        if len(self.time) < 100 or np.any(np.diff(self.time) < 0):
            raise TrimError("time axis is short or not monotonic")
        self.signals = {name: rawfile.vector(plot, name) for name in SIGNALS}
        self.vdd = float(np.max(self.signals["v(clk)"]))
        if not 1.0 < self.vdd < 2.5:
            raise TrimError(f"CLK peaks at {self.vdd:.3f} V, not a supply level")

    def edges(self, name, rising, level=0.5):
        return rawfile.crossings(self.time, self.signals[name], level * self.vdd, rising)

    def volt_edges(self, name, rising, volts):
        return rawfile.crossings(self.time, self.signals[name], volts, rising)

    def lowest(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if not np.any(inside):
            raise TrimError(f"no samples of {name} between {start:.4g} s and {stop:.4g} s")
        return float(np.min(self.signals[name][inside]))

    def value(self, name, at):
        return float(np.interp(at, self.time, self.signals[name]))


def first(times, what, edge):
    if not times:
        raise TrimError(f"no {what} in the cycle of clock edge {edge}")
    return times[0]


def cycle_events(waves, clock, edge, length=HALF):
    """Edges of the control signals from CLK rising, over half a cycle unless told."""
    start = clock[edge]
    stop = start + length
    events = {}
    for name in ("pre_n", "rwl", "wlen", "wden", "clen", "sae", "rdone", "saein", "wl0"):
        events[name + "_rise"] = within(waves.edges(f"v({name})", True), start, stop)
        events[name + "_fall"] = within(waves.edges(f"v({name})", False), start, stop)
    return start, events


def word_line_off(waves, start, stop, edge):
    """The word line's fall through WORD_LINE_OFF after its first rise, or None without a pulse."""
    rises = within(waves.volt_edges("v(wl0)", True, WORD_LINE_OFF), start, stop)
    if not rises:
        return None
    falls = [t for t in waves.volt_edges("v(wl0)", False, WORD_LINE_OFF) if rises[0] < t < stop]
    if not falls:
        raise TrimError(f"the word line stayed high in the read at edge {edge}")
    return falls[0]


def read_figures(waves, clock, edge):
    start, ev = cycle_events(waves, clock, edge)
    rwl = first(ev["rwl_rise"], "RWL rise", edge)
    rdone = first(ev["rdone_rise"], "RDONE rise", edge)
    saein = first(ev["saein_rise"], "SAEIN rise", edge)
    sae = first(ev["sae_rise"], "SAE rise", edge)
    pre_start = first(ev["pre_n_fall"], "start of precharge", edge)
    pre = first(ev["pre_n_rise"], "end of precharge", edge)
    if len(ev["sae_rise"]) != 1:
        raise TrimError(f"SAE rose {len(ev['sae_rise'])} times in the read at edge {edge}")
    if ev["wlen_rise"] and not ev["wlen_fall"]:
        raise TrimError(f"WLEN did not fall before CLK fell in the read at edge {edge}")
    rbl_start = waves.value("v(xreplica.rbl)", rwl)
    high_side = waves.value("v(blb)", sae)
    figures = {
        "t_pre_start": pre_start - start,
        "t_pre": pre - start,
        "t_replica": rdone - rwl,
        "t_delay": saein - rdone,
        "t_sae": sae - start,
        "dv": high_side - waves.value("v(bl)", sae),
        "kick": high_side - waves.lowest("v(blb)", sae, sae + KICK_WINDOW),
        "passes": waves.value("v(q)", start + HALF) > 0.5 * waves.vdd,
        "rbl_start": rbl_start,
        "early": int(not rwl < rdone < saein < sae) + int(pre > rwl),
    }
    if ev["wlen_rise"] and ev["wlen_rise"][0] < sae:
        figures["t_wlen"] = ev["wlen_rise"][0] - rwl
    word_line_down = word_line_off(waves, start, start + HALF, edge)
    if word_line_down is not None:
        figures["t_wl_sae"] = sae - word_line_down
    if ev["wlen_rise"]:
        figures.update(column_line_enable(waves, ev, edge))
    return figures


def column_line_enable(waves, ev, edge):
    """CLEN against the WLEN pulse: how long it was high before the rise and stayed high after the fall.

    CLEN may stay high over several accesses, so its edges are looked for over the whole run.
    A CLEN that never falls again is held to the end of the run.
    """
    wlen_rise, wlen_fall = ev["wlen_rise"][0], ev["wlen_fall"][-1]
    if waves.value("v(clen)", wlen_rise) < 0.5 * waves.vdd:
        raise TrimError(f"CLEN was low when WLEN rose in the access at edge {edge}")
    rises = [t for t in waves.edges("v(clen)", True) if t < wlen_rise]
    falls = [t for t in waves.edges("v(clen)", False) if t > wlen_fall]
    return {
        "clen_lead": wlen_rise - (rises[-1] if rises else waves.time[0]),
        "clen_hold": (falls[0] if falls else waves.time[-1]) - wlen_fall,
    }


def search(sweep):
    """First failing code from 15 down and the code the search then settles on."""
    failing = [code for code in range(15, -1, -1) if not sweep[code]["passes"]]
    if not failing:
        return -1, 3
    return failing[0], min(failing[0] + CLEAN_STEPS, 15)


def write_figures(waves, clock, edge):
    start, ev = cycle_events(waves, clock, edge)
    pre = first(ev["pre_n_rise"], "end of precharge", edge)
    wlen_rise = first(ev["wlen_rise"], "WLEN rise", edge)
    wlen_fall = first(ev["wlen_fall"], "WLEN fall", edge)
    wden_rise = first(ev["wden_rise"], "WDEN rise", edge)
    wden_fall = first(ev["wden_fall"], "WDEN fall", edge)
    if ev["sae_rise"] or ev["rwl_rise"]:
        raise TrimError(f"RWL or SAE rose in the write at edge {edge}")
    if wden_rise < pre or wlen_rise < pre:
        raise TrimError(f"WLEN or WDEN rose during precharge in the write at edge {edge}")
    return {
        "t_write": wlen_fall - wlen_rise,
        "t_wden": wden_fall - wden_rise,
        "wden_skew": abs(wden_fall - wlen_fall),
        **column_line_enable(waves, ev, edge),
    }


def idle_edges(waves, clock, edge):
    _, ev = cycle_events(waves, clock, edge, PERIOD)
    return sum(len(ev[name]) for name in ("rwl_rise", "wlen_rise", "wden_rise", "sae_rise"))


def measure(path):
    plot = rawfile.plot(path)
    waves = Waves(plot)
    clock = waves.edges("v(clk)", True)
    if len(clock) < EDGES:
        raise TrimError(f"{len(clock)} CLK edges, {EDGES} expected; the run ended early")
    if np.any(np.abs(np.diff(clock[:EDGES]) - PERIOD) > 0.05 * PERIOD):
        raise TrimError("CLK edges are not 20 ns apart")
    if waves.time[-1] < clock[EDGES - 1] + HALF:
        raise TrimError("the run ends inside the last cycle")

    lines = []
    sweep = {code: read_figures(waves, clock, edge) for edge, code in SWEEP.items()}
    second = read_figures(waves, clock, SECOND_READ)
    after_write = read_figures(waves, clock, READ_AFTER_WRITE)
    after_idle = read_figures(waves, clock, READ_AFTER_IDLE)
    write = write_figures(waves, clock, WRITE)
    reads = list(sweep.values()) + [second, after_write, after_idle]

    lines.append(("t_pre_ns", max(r["t_pre"] for r in reads) * 1e9))
    lines.append(("t_pre_first_ns", sweep[0]["t_pre"] * 1e9))
    # Both reads are at code 15, one after a read and one after an idle cycle.
    lines.append(("t_pre_idle_extra_ps", (after_idle["t_pre_start"] - second["t_pre_start"]) * 1e12))
    lines.append(("t_replica_ps", sweep[15]["t_replica"] * 1e12))
    if "t_wlen" not in sweep[15]:
        raise TrimError("WLEN did not rise at code 15")
    lines.append(("t_wlen_rwl_ps", sweep[15]["t_wlen"] * 1e12))
    for code in DELAY_CODES:
        lines.append((f"t_delay_code{code}_ps", sweep[code]["t_delay"] * 1e12))
    lines.append(("t_sae_code0_ns", sweep[0]["t_sae"] * 1e9))
    lines.append(("t_sae_code15_ns", sweep[15]["t_sae"] * 1e9))
    for code in range(16):
        lines.append((f"dv_code{code}_mv", sweep[code]["dv"] * 1e3))
    for code in range(16):
        lines.append((f"pass_code{code}", int(sweep[code]["passes"])))
    first_fail, chosen = search(sweep)
    lines.append(("first_fail_code", first_fail))
    lines.append(("chosen_code", chosen))
    lines.append(("dv_chosen_mv", sweep[chosen]["dv"] * 1e3))
    cut = [r["t_wl_sae"] for r in reads if "t_wl_sae" in r]
    if not cut:
        raise TrimError(f"the word line never rose above {WORD_LINE_OFF} V in a read")
    lines.append(("t_wl_sae_min_ps", min(cut) * 1e12))
    lines.append(("wl_pulses", len(cut)))
    lines.append(("kick_max_mv", max(r["kick"] for r in reads) * 1e3))
    steps = np.diff([sweep[code]["dv"] for code in range(16)]) * 1e3
    lines.append(("dv_step_min_mv", float(np.min(steps))))
    lines.append(("dv_step_max_mv", float(np.max(steps))))
    lines.append(("dv_second_read_mv", second["dv"] * 1e3))
    lines.append(("dv_after_write_mv", after_write["dv"] * 1e3))
    lines.append(("t_write_ns", write["t_write"] * 1e9))
    lines.append(("t_wden_ns", write["t_wden"] * 1e9))
    lines.append(("wden_skew_ps", write["wden_skew"] * 1e12))
    enabled = [r for r in reads if "clen_hold" in r] + [write]
    lines.append(("clen_lead_min_ps", min(r["clen_lead"] for r in enabled) * 1e12))
    lines.append(("clen_hold_min_ps", min(r["clen_hold"] for r in enabled) * 1e12))
    lines.append(("rbl_start_min_v", min(r["rbl_start"] for r in reads)))
    lines.append(("sae_early", sum(r["early"] for r in reads)))
    lines.append(("idle_edges", sum(idle_edges(waves, clock, edge) for edge in IDLE)))
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / RAW_NAME
    if not path.is_file():
        print(f"trim: {path} is missing", file=sys.stderr)
        return 1
    try:
        lines = measure(path)
    except (rawfile.RawError, TrimError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
