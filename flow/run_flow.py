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
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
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
# The SDC holds the window of each corner as a number, so it is timed again here and a
# stale value stops the run.
def check_precharge_window():
    log = WORK / "precharge_window.log"
    run(["sta", "-no_splash", "-exit", "flow/precharge_window.tcl"], log)
    timed = log.read_text()
    sdc = (DESIGN / "constraint.sdc").read_text()
    match = re.search(r"dict get \{slow (\S+) fast (\S+)\}", sdc)
    if not match:
        raise FlowError("no precharge window table in constraint.sdc")
    for corner, written in zip(("slow", "fast"), match.groups()):
        value = figure(timed, f"precharge_window_{corner}_ns", log)
        if abs(value - float(written)) > 0.002:
            raise FlowError(f"constraint.sdc has a {corner} window of {written} ns, timed {value} ns")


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
