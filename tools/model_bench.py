import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import offset
import rawfile

ROOT = Path(__file__).resolve().parent.parent
TRIM_DECK = ROOT / "benches" / "trim.sp"
SKEW_DECK = ROOT / "benches" / "sa_offset.sp"
# The timer is included and not listed, so that its kit cells come as their extracted
# layouts from the sign-off's netlist.
TIMING_CELL = ROOT / "cells" / "sopc_timing.spice"
MODEL_RUN = ["python3", "model/run_model.py"]

COARSE_CODES = (15, 0, 3, 6, 9, 12)  # the first read raises Q from its reset level
COARSE_NAME = "model_coarse"
KNEE_NAME = "model_knee"
SKEW_NAME = "model_skew"
SKEW_RAW = "sa_offset.raw"
PARAMS_NAME = "PARAMS.svh"

PERIOD_NS = 20
FIRST_READ = 2  # clock edge of the first read
PERIOD = PERIOD_NS * 1e-9
HALF = PERIOD / 2
WORD_LINE_OFF = 0.3  # V, as in the trim bench's word line cut
FULL_SWING = 0.9
DITHER_LIMIT = 5e-3  # V
SIGNALS = ("v(clk)", "v(rwl)", "v(rdone)", "v(saein)", "v(sae)", "v(wl0)", "v(bl)", "v(blb)", "v(q)")
SIMULATION_FAULT = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Order of the parameter file and the unit each figure is printed in
CONTRACT = (
    ("SOPC_T_CK_WL_NS", "t_ck_wl_ns"),
    ("SOPC_T_REP_NS", "t_rep_ns"),
    ("SOPC_T_DL0_NS", "t_dl0_ns"),
    ("SOPC_T_DL_STEP_NS", "t_dl_step_ns"),
    ("SOPC_T_CUT_NS", "t_cut_ns"),
    ("SOPC_T_SAE_NS", "t_sae_ns"),
    ("SOPC_T_DEAD_NS", "t_dead_ns"),
    ("SOPC_SLEW_MV_NS", "slew_mv_ns"),
    ("SOPC_V_SKEW_MV", "v_skew_mv"),
    ("SOPC_T_SAE_Q_NS", "t_sae_q_ns"),
)


class ModelBenchError(Exception):
    pass


# DECKS

def slice_circuit():
    """The trim bench's column slice, from its self-timing down to the cell states."""
    lines = TRIM_DECK.read_text().splitlines()
    try:
        start = lines.index("* SELF-TIMING")
    except ValueError as error:
        raise ModelBenchError(f"{TRIM_DECK.name} has no SELF-TIMING section") from error
    stop = next((index for index in range(start, len(lines)) if lines[index].startswith(".options")), None)
    if stop is None:
        raise ModelBenchError(f"{TRIM_DECK.name} has no .options line after its circuit")
    return lines[start:stop]


def pwl(name, levels):
    """A source whose level for clock edge k is set at CLK falling before it, 20k ns."""
    high = "{vdd}"
    points = [f"0 {high if levels[0] else 0}"]
    for edge in range(1, len(levels)):
        if levels[edge] != levels[edge - 1]:
            before, after = (high, 0) if levels[edge - 1] else (0, high)
            points.append(f"{PERIOD_NS * edge}n {before} {PERIOD_NS * edge}.1n {after}")
    return f"v{name} {name}_src 0 pwl({' '.join(points)})"


def stimulus(codes):
    """Reset on edge 1, then one read of row 0 a cycle at each code, then an idle edge."""
    edges = FIRST_READ + len(codes) + 1
    reading = [FIRST_READ <= edge < FIRST_READ + len(codes) for edge in range(edges)]
    code_at = [codes[edge - FIRST_READ] if reading[edge] else 0 for edge in range(edges)]
    lines = [
        "* SUPPLY",
        "vdd vdd 0 {vdd}",
        "",
        "* CLOCK",
        "vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)",
        "xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        "",
        "* REGISTER INPUTS",
        "vpor por_src 0 pwl(0 0 5n 0 5.1n {vdd})",
        pwl("rstb", [edge >= 1 for edge in range(edges)]),
        pwl("acc", reading),
        pwl("rd", reading),
        pwl("wr", [False] * edges),
        pwl("row", [edge >= FIRST_READ for edge in range(edges)]),
    ]
    lines += [pwl(f"t{bit}", [bool(code >> bit & 1) for code in code_at]) for bit in range(4)]
    lines += ["vlow low_src 0 0", "vhigh high_src 0 {vdd}", ""]
    for name in ("por", "rstb", "acc", "rd", "wr", "row", "t0", "t1", "t2", "t3", "low", "high"):
        driven = {"rstb": "rstb_d", "row": "row_d", "por": "por", "low": "low", "high": "high",
                  "acc": "acc_next"}.get(name, f"{name}_d")
        lines.append(f"xb{name} {name}_src 0 0 vdd vdd {driven} sky130_fd_sc_hd__buf_2")
    lines.append("")
    # ACC_NEXT goes to the timer unregistered, as the control logic gives it.
    registers = (("rstb", "rstb"), ("rd", "rd"), ("wr", "wr"), ("row", "row0"),
                 ("t0", "trim0"), ("t1", "trim1"), ("t2", "trim2"), ("t3", "trim3"))
    for name, output in registers:
        lines.append(f"xf{name} clk {name}_d por 0 0 vdd vdd {output} sky130_fd_sc_hd__dfrtp_1")
    return lines, PERIOD_NS * (edges + 1)


def includes():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelBenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelBenchError(f"{path} is missing")
    return [f".include {header}", f".include {netlist}", f".include {TIMING_CELL}"]


def slice_deck(codes, name):
    stimulus_lines, stop_ns = stimulus(codes)
    saved = " ".join(SIGNALS)
    lines = [f"{name}: column slice read at codes {' '.join(str(code) for code in codes)}", ""]
    lines += includes() + [""] + stimulus_lines + [""] + slice_circuit()
    lines += [".options klu trtol=1", "", ".control", f"save {saved}", f"tran 100p {stop_ns}n",
              f"write {name}.raw {saved}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def skew_deck():
    """The sa_offset bench as it stands, run on this corner's models."""
    body = SKEW_DECK.read_text().splitlines()[1:]
    return "\n".join([f"{SKEW_NAME}: sense amplifier flip with CALRD high", ""] + includes() + body) + "\n"


def check_kit_cells(decks):
    """Every kit cell that the decks place must come in the sign-off's netlist, which
    holds each listed kit cell as its extracted layout."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                             re.IGNORECASE | re.MULTILINE))
    wanted = set(re.findall(r"^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", "\n".join(decks),
                            re.IGNORECASE | re.MULTILINE))
    missing = sorted(wanted - defined)
    if missing:
        raise ModelBenchError(f"the bench's cell list lacks {', '.join(missing)}")


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    fault = SIMULATION_FAULT.search(log)
    if run.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {run.returncode}"
        raise ModelBenchError(f"ngspice failed on {name}.sp ({reason}), see {name}.log")


# MEASUREMENTS

class Waves:
    def __init__(self, path):
        plot = rawfile.plot(path)
        self.time = rawfile.vector(plot, "time")
        if len(self.time) < 100 or np.any(np.diff(self.time) < 0):
            raise ModelBenchError(f"{Path(path).name}: time axis is short or not monotonic")
        self.signals = {name: rawfile.vector(plot, name) for name in SIGNALS}
        # The supply is the level CLK holds while high. Its peak overshoots by about 75 mV
        # at tt, which put the full-swing test of the word line above what it reaches.
        clock = self.signals["v(clk)"]
        self.vdd = float(np.median(clock[clock > 0.5 * np.max(clock)]))
        if not 1.0 < self.vdd < 2.5:
            raise ModelBenchError(f"CLK holds {self.vdd:.3f} V while high, not a supply level")

    def edges(self, name, rising, start, stop, volts=None):
        level = 0.5 * self.vdd if volts is None else volts
        times = rawfile.crossings(self.time, self.signals[f"v({name})"], level, rising)
        return [t for t in times if start <= t < stop]

    def value(self, name, at):
        return float(np.interp(at, self.time, self.signals[f"v({name})"]))

    def highest(self, name, start, stop):
        inside = (self.time >= start) & (self.time < stop)
        return float(np.max(self.signals[f"v({name})"][inside]))


def first(times, what, code):
    if not times:
        raise ModelBenchError(f"no {what} in the read at code {code}")
    return times[0]


def read_figures(waves, start, code):
    stop = start + HALF
    rwl = first(waves.edges("rwl", True, start, stop), "RWL rise", code)
    rdone = first(waves.edges("rdone", True, start, stop), "RDONE rise", code)
    saein = first(waves.edges("saein", True, start, stop), "SAEIN rise", code)
    sae_rises = waves.edges("sae", True, start, stop)
    if len(sae_rises) != 1:
        raise ModelBenchError(f"SAE rose {len(sae_rises)} times in the read at code {code}")
    sae = sae_rises[0]
    if not start < rwl < rdone < saein < sae:
        raise ModelBenchError(f"CLK, RWL, RDONE, SAEIN and SAE out of order in the read at code {code}")
    read = {
        "code": code,
        "clk": start,
        "rwl": rwl,
        "rdone": rdone,
        "saein": saein,
        "sae": sae,
        "dv_mv": 1e3 * (waves.value("blb", sae) - waves.value("bl", sae)),
        "full": waves.highest("wl0", start, stop) > FULL_SWING * waves.vdd,
        "cut": None,
        "q_rise": None,
    }
    word_line_up = waves.edges("wl0", True, start, stop, WORD_LINE_OFF)
    if word_line_up:
        down = waves.edges("wl0", False, word_line_up[0], stop, WORD_LINE_OFF)
        if not down:
            raise ModelBenchError(f"the word line stayed high in the read at code {code}")
        read["cut"] = down[0]
    q_rises = waves.edges("q", True, sae, stop)
    if q_rises:
        read["q_rise"] = q_rises[0]
    return read


def slice_reads(path, codes):
    """One record for each read, in the order of codes."""
    waves = Waves(path)
    clock = waves.edges("clk", True, 0.0, float(waves.time[-1]))
    needed = FIRST_READ + len(codes)
    if len(clock) < needed:
        raise ModelBenchError(f"{Path(path).name}: {len(clock)} CLK edges, {needed} expected; the run ended early")
    if np.any(np.abs(np.diff(clock[:needed]) - PERIOD) > 0.05 * PERIOD):
        raise ModelBenchError(f"{Path(path).name}: CLK edges are not {PERIOD_NS} ns apart")
    if waves.time[-1] < clock[needed - 1] + HALF:
        raise ModelBenchError(f"{Path(path).name}: the run ends inside the last read")
    return [read_figures(waves, clock[FIRST_READ + index], code) for index, code in enumerate(codes)]


def flip(differential, decision):
    """Differential in V at which the decisions turn from 0 to 1, the middle of any band where they alternate.

    At sf the latch leans on its previous decision, and the decisions alternate over about
    3 mV, which the sa_offset post refuses. The model needs the threshold to a few mV only,
    so it takes the middle of a band up to DITHER_LIMIT wide.
    """
    differential = np.asarray(differential, dtype=float)
    decision = np.asarray(decision, dtype=bool)
    order = np.argsort(differential, kind="stable")
    differential, decision = differential[order], decision[order]
    if decision[:offset.EDGE_POINTS].any() or not decision[-offset.EDGE_POINTS:].all():
        raise ModelBenchError("the flip with CALRD high is not inside the skew run's ramp")
    lowest_one = differential[decision][0]
    highest_zero = differential[~decision][-1]
    if highest_zero - lowest_one > DITHER_LIMIT:
        raise ModelBenchError(f"decisions with CALRD high alternate over {1e3 * (highest_zero - lowest_one):.1f} mV")
    return 0.5 * (lowest_one + highest_zero)


def skew_threshold(path):
    """Differential that a 1 must beat with CALRD high, in mV: the offset plus the CALRD skew.

    The slice crosses its mux, so its BLB - BL is SAP - SAN, the sense in which this flip is taken.
    """
    data = rawfile.plot(path)
    time = rawfile.vector(data, "time")
    vectors = [rawfile.vector(data, f"v({name})") for name in ("sap", "san", "sae", "calrd", "q", "vdd")]
    vdd = float(np.median(vectors[-1]))
    if not vdd > 0.5:
        raise ModelBenchError(f"the skew run's supply reads {vdd} V")
    try:
        differential, calibrating, decision = offset.decisions(time, *vectors[:-1], vdd)
    except offset.OffsetError as error:
        raise ModelBenchError(f"skew run: {error}") from error
    if np.count_nonzero(calibrating) < 2 * offset.EDGE_POINTS + 1:
        raise ModelBenchError("the skew run has too few decisions with CALRD high")
    return 1e3 * flip(differential[calibrating], decision[calibrating])


def knee(reads, v_skew):
    """The first failing code from 15 down among the reads, and the next code read above it."""
    codes = sorted(read["code"] for read in reads)
    dv = {read["code"]: read["dv_mv"] for read in reads}
    failing = [code for code in reversed(codes) if dv[code] < v_skew]
    if not failing:
        return None, codes[0]
    below = failing[0]
    above = [code for code in codes if code > below]
    return below, (above[0] if above else None)


def knee_codes(reads, v_skew):
    """Codes between the bracketing reads that a second run must read to place the knee."""
    below, above = knee(reads, v_skew)
    if below is None or above is None:
        return []
    return list(range(below + 1, above))


def parameters(reads, v_skew):
    """The model's parameters in ns and mV from the slice reads and the CALRD threshold.

    The model raises the word line and RWL together, while the slice's word line waits for
    WLEN on RMATCH, long after its row register has settled. CLK to word line is therefore
    taken to RWL, which starts the chain of the access time, and the later rise of the
    array word line is part of T_DEAD.
    """
    by_code = {read["code"]: read for read in reads}
    if len(by_code) != len(reads):
        raise ModelBenchError("a code was read twice")
    codes = sorted(by_code)
    if 0 not in by_code or len(codes) < 3:
        raise ModelBenchError("the reads must include code 0 and two more codes")
    ns = 1e9

    t_ck_wl = np.mean([read["rwl"] - read["clk"] for read in reads]) * ns
    t_rep = np.mean([read["rdone"] - read["rwl"] for read in reads]) * ns
    delays = [(by_code[code]["saein"] - by_code[code]["rdone"]) * ns for code in codes]
    t_dl0 = delays[0]
    t_dl_step = float(np.polyfit(codes, delays, 1)[0])
    if not t_dl_step > 0:
        raise ModelBenchError(f"the delay line does not grow with the code ({1e3 * t_dl_step:.3f} ps a step)")

    # Cut and sense enable
    # Only reads whose word line reached full swing show the cut that the model's pulse ends on.
    full = [read for read in reads if read["full"]]
    if not full:
        raise ModelBenchError("no read raised the word line to full swing")
    t_cut = np.mean([read["cut"] - read["saein"] for read in full]) * ns
    t_sae = np.mean([read["sae"] - read["saein"] for read in full]) * ns

    # Output
    first_read = reads[0]
    if first_read["q_rise"] is None:
        raise ModelBenchError(f"Q did not rise in the first read, at code {first_read['code']}")
    t_sae_q = (first_read["q_rise"] - first_read["sae"]) * ns

    # Differential
    # The column slows as the low bitline falls, so the growth is taken between the two
    # longest pulses, and T_DEAD is set so that the line meets the threshold at the knee
    # interpolated between the reads that bracket it, where the search decides.
    top, upper = codes[-2], codes[-1]
    slew = (by_code[upper]["dv_mv"] - by_code[top]["dv_mv"]) / ((upper - top) * t_dl_step)
    if not slew > 0:
        raise ModelBenchError(f"the differential does not grow from code {top} to code {upper}")
    below, above = knee(reads, v_skew)
    if below is None:
        anchor, level = codes[0], by_code[codes[0]]["dv_mv"]
    elif above is None:
        anchor, level = below, by_code[below]["dv_mv"]
    else:
        low, high = by_code[below]["dv_mv"], by_code[above]["dv_mv"]
        anchor, level = below + (above - below) * (v_skew - low) / (high - low), v_skew
    pulse = t_rep + t_dl0 + anchor * t_dl_step + t_cut
    t_dead = pulse - level / slew

    values = {
        "t_ck_wl_ns": t_ck_wl,
        "t_rep_ns": t_rep,
        "t_dl0_ns": t_dl0,
        "t_dl_step_ns": t_dl_step,
        "t_cut_ns": t_cut,
        "t_sae_ns": t_sae,
        "t_dead_ns": t_dead,
        "slew_mv_ns": slew,
        "v_skew_mv": v_skew,
        "t_sae_q_ns": t_sae_q,
    }
    return {name: float(value) for name, value in values.items()}


def params_text(values):
    width = max(len(define) for define, _ in CONTRACT)
    return "".join(f"`define {define:<{width}} {values[name]:.6g}\n" for define, name in CONTRACT)


def slice_figures(reads, values):
    """Figures of the slice itself, printed beside the parameters, and the step in ps for its row."""
    below, _ = knee(reads, values["v_skew_mv"])
    figures = [("t_dl_step_ps", 1e3 * values["t_dl_step_ns"])]
    figures += [(f"dv_code{read['code']}_mv", read["dv_mv"]) for read in sorted(reads, key=lambda r: r["code"])]
    figures.append(("slice_first_fail_code", -1 if below is None else below))
    return figures


# RUN

def run_model(params_path):
    run = subprocess.run(MODEL_RUN + [str(params_path)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        raise ModelBenchError(f"the model run failed with exit status {run.returncode}")
    lines = [line for line in run.stdout.splitlines() if re.fullmatch(r"\w+ = \S+", line.strip())]
    if not any(line.startswith("t_access_ns = ") for line in lines):
        raise ModelBenchError("the model printed no t_access_ns")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("model: SIGNOFF_DIR is not set or not a folder", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        coarse = slice_deck(COARSE_CODES, COARSE_NAME)
        skew = skew_deck()
        check_kit_cells([coarse, skew, TIMING_CELL.read_text()])

        simulate(folder, SKEW_NAME, skew)
        v_skew = skew_threshold(folder / SKEW_RAW)
        simulate(folder, COARSE_NAME, coarse)
        reads = slice_reads(folder / f"{COARSE_NAME}.raw", COARSE_CODES)

        # Knee
        # The differential jumps by hundreds of mV within a code or two at the knee, so the
        # codes between the bracketing reads are read in a second, shorter run.
        extra = knee_codes(reads, v_skew)
        if extra:
            simulate(folder, KNEE_NAME, slice_deck(extra, KNEE_NAME))
            reads += slice_reads(folder / f"{KNEE_NAME}.raw", extra)

        values = parameters(reads, v_skew)
        params_path = folder / PARAMS_NAME
        params_path.write_text(params_text(values))
        for name, value in list(values.items()) + slice_figures(reads, values):
            print(f"{name} = {value:.6g}")
        for line in run_model(params_path):
            print(line.strip())
    except (ModelBenchError, rawfile.RawError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
