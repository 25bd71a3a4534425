#!/usr/bin/env python3
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [
    "model/sopc_array_model.sv",
    "model/sopc_timing_model.sv",
    "model/sopc_sense_model.sv",
    "model/sopclasram_model.sv",
    "rtl/sopc_clock_gate.sv",
    "rtl/sopc_access_latch.sv",
    "rtl/sopc_ctrl.sv",
]
SOURCES = MODEL_SOURCES + ["model/sopclasram_model_run.sv"]
FIGURES = ("t_access_ns", "cal_code", "first_fail_code", "dv_sae_mv")
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+)$")
CODE_FIGURES = tuple(f"model_dv_code{code}_mv" for code in range(16))


def main():
    arguments = sys.argv[1:]
    codes = "--codes" in arguments
    arguments = [argument for argument in arguments if argument != "--codes"]
    if len(arguments) != 1:
        sys.exit("usage: run_model.py [--codes] PARAMS.svh")
    params = Path(arguments[0]).resolve()
    if not params.is_file():
        sys.exit(f"no parameter file {params}")

    with tempfile.TemporaryDirectory(prefix="sopc_model_") as work:
        image = Path(work) / "model.vvp"
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-s", "sopclasram_model_run", "-o", str(image), str(params)]
            + [str(ROOT / source) for source in SOURCES],
            capture_output=True, text=True)
        if compile_run.returncode != 0:
            sys.stderr.write(compile_run.stdout + compile_run.stderr)
            sys.exit("the model did not compile")

        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        if run.returncode != 0 or "run complete" not in run.stdout:
            sys.stderr.write(run.stdout + run.stderr)
            sys.exit("the model run did not complete")

    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES + CODE_FIGURES:
            figures[match.group(1)] = match.group(2)

    wanted = FIGURES + (CODE_FIGURES if codes else ())
    missing = [name for name in wanted if name not in figures]
    if missing:
        sys.stderr.write(run.stdout)
        sys.exit("missing figures: " + ", ".join(missing))

    for name in wanted:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
