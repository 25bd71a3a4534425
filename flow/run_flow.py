"""Runs sopc_ctrl through the stock OpenROAD flow for sky130hd and prints the routed figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sopc_ctrl"
WORK = ROOT / "build" / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
KIT_LIB = KIT / "libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
THREADS = 2


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, log in {log}")


def figure(text, name, source):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"no {name} in {source}")
    try:
        return float(match.group(1))
    except ValueError:
        raise FlowError(f"{name} in {source} is not a number: {match.group(1)}") from None


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"no {key} in {source}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{key} in {source} is not a number: {value!r}")
    return value


# PRECHARGE WINDOW
# The SDC holds the window of each corner as a number. The timer's delays are transistors
# of our own, so flow/precharge_window.sp simulates it again at the supply and temperature
# of each corner's Liberty, and a stale value stops the run.
KIT_MODELS = KIT / "libs.tech/combined"
WINDOW_CORNERS = {"slow": ("ss", 1.60, 100), "fast": ("ff", 1.95, -40)}
WINDOW_CELLS = ("sopc_timer_stage", "sopc_timing", "sopc_precharge", "sopc_replica")
# SDC variable of each simulated figure
WINDOW_TABLES = {"precharge_window_ns": "precharge_window_ns", "rdone_ns": "clk_to_rdone_ns"}


def window_header(process, vdd, temp):
    continuous = KIT_MODELS / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_nom.spice",
             f".include {continuous}/parameters_cap_nom.spice"]
    lines += [f".include {continuous}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT_MODELS}/corners/{process}.spice",
              f".include {KIT_MODELS}/corners/{process}/specialized_cells.spice",
              f".include {KIT_MODELS}/rescap/res_typical__cap_typical.spice",
              f".include {KIT_MODELS}/rescap/res_typical__cap_typical__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {netlist}" for netlist in extracted_kit_cells()]
    lines += [f".include {ROOT / 'cells' / cell}.spice" for cell in WINDOW_CELLS]
    return "\n".join(lines) + "\n"


# The kit cells of the window are simulated as their layouts extracted by the sign-off's
# Magic run, as in every bench of the macro.
def extracted_kit_cells():
    sys.path.insert(0, str(ROOT / "tools"))
    import kit_cells
    sources = [ROOT / "flow" / "precharge_window.sp"] + [ROOT / "cells" / f"{cell}.spice" for cell in WINDOW_CELLS]
    try:
        cells = sorted(kit_cells.placed(sources))
    except kit_cells.KitCellError as error:
        raise FlowError(str(error)) from None
    run(["signoff", "extract", "signoff/sopclasram.toml"] + cells, WORK / "kit_cells.log")
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells]
    for netlist in netlists:
        if not netlist.is_file():
            raise FlowError(f"signoff extract wrote no {netlist}")
    return netlists


def time_precharge_window(corner):
    process, vdd, temp = WINDOW_CORNERS[corner]
    folder = WORK / f"window_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for needed in (KIT_MODELS / "corners" / f"{process}.spice",):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    deck = (ROOT / "flow" / "precharge_window.sp").read_text().splitlines()
    (folder / "window.sp").write_text("\n".join(deck[:1] + [window_header(process, vdd, temp)] + deck[1:]) + "\n")
    log = folder / "window.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", "window.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"ngspice exited with {result.returncode} on the {corner} window, log in {log}")
    text = log.read_text()
    return {name: figure(text, name, log) for name in WINDOW_TABLES.values()}



def check_precharge_window():
    sdc = (DESIGN / "constraint.sdc").read_text()
    simulated = {corner: time_precharge_window(corner) for corner in WINDOW_CORNERS}
    for variable, name in WINDOW_TABLES.items():
        match = re.search(rf"set {variable} \[dict get \{{slow (\S+) fast (\S+)\}}", sdc)
        if not match:
            raise FlowError(f"no {variable} table in constraint.sdc")
        for corner, written in zip(("slow", "fast"), match.groups()):
            value = simulated[corner][name]
            sys.stderr.write(f"{name} at the {corner} corner: {value:.3f} ns\n")
            if abs(value - float(written)) > 0.002:
                raise FlowError(f"constraint.sdc has {variable} {written} ns at the {corner} corner, "
                                f"simulated {value:.3f} ns")


# STOCK FLOW
def run_flow(env):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}", "finish"], WORK / "flow.log", env)


# ROUTED DESIGN, ONE CORNER AT A TIME
def corner_slacks(env, results, reports):
    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        report = reports / f"6_corner_{corner}.rpt"
        corner_env = dict(env, SOPC_CTRL_CORNER=corner, SOPC_CTRL_LIB=str(lib),
                          SOPC_CTRL_RESULTS=str(results), SOPC_CTRL_REPORT=str(report))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
             "flow/corner_report.tcl"], WORK / f"corner_{corner}.log", corner_env)
        if not report.is_file():
            raise FlowError(f"no report {report}")
        text = report.read_text()
        warning = re.search(r"^Warning: .*$", text, re.MULTILINE)
        if warning:
            raise FlowError(f"check_setup in {report}: {warning.group(0)}")
        slacks[corner] = (figure(text, "worst_setup_slack_ns", report),
                          figure(text, "worst_hold_slack_ns", report))
    return slacks


def main():
    started = time.monotonic()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ)
    env.pop("SOPC_CTRL_CORNER", None)

    check_precharge_window()
    run_flow(env)

    results = WORK / "results/sky130hd/sopc_ctrl/base"
    reports = WORK / "reports/sky130hd/sopc_ctrl/base"
    logs = WORK / "logs/sky130hd/sopc_ctrl/base"
    for needed in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.json",
                   logs / "6_report.json"):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed}")

    route = json.loads((logs / "5_2_route.json").read_text())
    final = json.loads((logs / "6_report.json").read_text())
    violations = metric(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    core_area = metric(final, "finish__design__core__area", logs / "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", logs / "6_report.json")
    taps = metric(final, "finish__design__instance__count__class:tap_cell", logs / "6_report.json")
    cell_count = cells - taps
    slacks = corner_slacks(env, results, reports)

    print(f"violations = {int(violations)}")
    for corner in ("slow", "fast"):
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"cell_count = {int(cell_count)}")
    sys.stderr.write(f"flow and reports took {time.monotonic() - started:.0f} s\n")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
