#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from run_model import MODEL_SOURCES  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
RESET_CASE = "model_tt.svh"

# Parameter set, expected CAL_CODE, CAL_FAIL and first failing code (-1 for none). The
# table is compared with the equations of each set before any simulation, so a set that
# no longer gives its search is found ahead of the bench.
CASES = (
    ("model_tt.svh", 10, 0, 6),
    ("model_slow.svh", 9, 0, 5),
    ("model_fast.svh", 14, 0, 10),
    ("model_clamp.svh", 15, 0, 12),
    ("model_fail_15.svh", 15, 1, 15),
    ("model_no_fail.svh", 3, 0, -1),
    ("model_fail_0.svh", 4, 0, 0),
)

DEFINE = re.compile(r"^`define\s+SOPC_(\w+)\s+(-?[0-9.]+)")
BENCH_FAILURES = re.compile(r"^bench failures (\d+)$", re.MULTILINE)
UNKNOWN_BITS = re.compile(r"^unknown bits (\d+)$", re.MULTILINE)


class RunError(Exception):
    pass


# EXPECTED SEARCH
def parameters(case):
    values = {}
    for line in (CASES_DIR / case).read_text().splitlines():
        match = DEFINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def expected_search(values):
    """CAL_CODE, CAL_FAIL and first failing code that the equations give."""
    for code in range(15, -1, -1):
        pulse = values["T_REP_NS"] + (values["T_DL0_NS"] + code * values["T_DL_STEP_NS"]) + values["T_CUT_NS"]
        if values["T_SAE_NS"] < values["T_CUT_NS"]:
            pulse = pulse - values["T_CUT_NS"] + values["T_SAE_NS"]
        dv = max(values["SLEW_MV_NS"] * (pulse - values["T_DEAD_NS"]), 0.0)
        if dv < values["V_SKEW_MV"]:
            return min(code + 4, 15), int(code == 15), code
    return 3, 0, -1


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(" ".join(str(part) for part in command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def sources(case):
    return [str(CASES_DIR / case)] + [str(ROOT / source) for source in MODEL_SOURCES]


def plusargs(code, fail, first_fail):
    return [f"+code={code}", f"+fail={fail}", f"+first_fail={first_fail}"]


def bench_failures(output, log):
    match = BENCH_FAILURES.search(output)
    if "bench complete" not in output or not match:
        raise RunError(f"the bench did not complete, see {log}")
    return int(match.group(1))


# ICARUS
def icarus(work, case, code, fail, first_fail):
    stem = Path(case).stem
    image = work / f"icarus_{stem}.vvp"
    run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image)]
        + sources(case) + [str(ROOT / "benches" / "logic_tb.sv")],
        work / f"icarus_{stem}.build.log", work)
    log = work / f"icarus_{stem}.log"
    return bench_failures(run(["vvp", "-n", str(image)] + plusargs(code, fail, first_fail), log, work), log)


# VERILATOR
# Each parameter set is a build of its own, since the parameters are macros. Two build
# jobs keep the bench within two processes.
def verilator(work, case, code, fail, first_fail):
    stem = Path(case).stem
    build = work / f"verilator_{stem}"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "2", "-CFLAGS", "-O0",
         "--top-module", "logic_tb", "-Mdir", str(build), "-o", "logic_tb"]
        + sources(case) + [str(ROOT / "benches" / "logic_tb.sv")],
        work / f"verilator_{stem}.build.log", work)
    log = work / f"verilator_{stem}.log"
    return bench_failures(run([str(build / "logic_tb")] + plusargs(code, fail, first_fail), log, work), log)


# RESET TEST
def reset_unknowns(work):
    image = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
        + sources(RESET_CASE) + [str(ROOT / "benches" / "reset_tb.sv")],
        work / "reset_tb.build.log", work)
    log = work / "reset_tb.log"
    output = run(["vvp", "-n", str(image)], log, work)
    match = UNKNOWN_BITS.search(output)
    if "reset test complete" not in output or not match:
        raise RunError(f"the reset test did not complete, see {log}")
    for line in output.splitlines():
        if line.startswith("unknown at"):
            print(line)
    return int(match.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    errors = []
    for case, code, fail, first_fail in CASES:
        try:
            equations = expected_search(parameters(case))
        except (KeyError, OSError) as error:
            sys.exit(f"{case}: cannot read parameter {error}")
        if equations != (code, fail, first_fail):
            errors.append(f"{case}: the equations give code, CAL_FAIL, first failing code {equations}, "
                          f"the table {(code, fail, first_fail)}")
    if errors:
        sys.exit("\n".join(errors))

    for simulator, runner in (("icarus", icarus), ("verilator", verilator)):
        total = 0
        complete = True
        for case, code, fail, first_fail in CASES:
            try:
                failures = runner(work, case, code, fail, first_fail)
            except (RunError, OSError) as error:
                errors.append(f"{simulator} {case}: {error}")
                complete = False
                continue
            print(f"{simulator} {case}: {failures} failures")
            total += failures
        if complete:
            figures[f"{simulator}_failures"] = total

    try:
        figures["reset_unknowns"] = reset_unknowns(work)
    except (RunError, OSError) as error:
        errors.append(f"reset test: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(error, file=sys.stderr)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
