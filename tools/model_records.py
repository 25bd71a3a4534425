#!/usr/bin/env python3
"""Code reuse over supply and temperature on the model: calibrated at one extreme, read at the other."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model_corners import figures

ROOT = Path(__file__).resolve().parent.parent
POINTS = {"hot": ("1.98", "70"), "cold": ("1.62", "0")}
LIMIT_MV = 100


def simulate(folder, corner, point):
    vdd, temp = POINTS[point]
    out = folder / f"{corner}_{point}"
    # signoff sim judges the tt-only row dl_step at the run's point and may exit non-zero
    # there, so the run is judged by its parameter file and figures instead.
    subprocess.run(["signoff", "sim", "signoff/sopclasram.toml", "model", "--corner", corner,
                    "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(out)],
                   cwd=ROOT, capture_output=True, text=True)
    params = sorted(out.glob("spec/model/*/PARAMS.svh"))
    if len(params) != 1:
        sys.exit(f"model_records: {out} holds {len(params)} parameter files, one expected")
    run = subprocess.run([sys.executable, str(ROOT / "model/run_model.py"), "--codes", str(params[0])],
                         capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"model_records: the model failed on {params[0]}\n{run.stderr}")
    return figures(run.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)

    runs = [(corner, point) for corner in args.corners for point in POINTS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(runs, pool.map(lambda run: simulate(args.folder, *run), runs)))

    failures = 0
    print("| corner | found at | code | first failing code | dv there (mV) | dv at the other extreme (mV) | result |")
    print("|---|---|---|---|---|---|---|")
    for corner in args.corners:
        for found, used in (("hot", "cold"), ("cold", "hot")):
            code = int(results[corner, found]["cal_code"])
            here = results[corner, found][f"model_dv_code{code}_mv"]
            there = results[corner, used][f"model_dv_code{code}_mv"]
            verdict = "met" if there >= LIMIT_MV else "missed"
            failures += verdict == "missed"
            first = int(results[corner, found]["first_fail_code"])
            print(f"| {corner} | {found} | {code} | {first} | {here:.0f} | {there:.0f} | {verdict} |")
    print(f"misses = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
