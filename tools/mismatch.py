#!/usr/bin/env python3
"""Mismatch record of the trim search, one table a corner from the samples of signoff sim."""

import argparse
import re
import sys
from pathlib import Path

from trim import CLEAN_STEPS

FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
ROWS = (("first_fail_code", "first failing code"), ("chosen_code", "chosen code"),
        ("dv_chosen_mv", "dv at the chosen code (mV)"), ("t_wl_sae_min_ps", "least word line to SAE (ps)"))
CODES = ("first_fail_code", "chosen_code")
TOP_CODE = 15
MIN_DV_MV = 100.0


class MismatchError(Exception):
    pass


def sample_logs(folder, corner):
    """The post.log of every sample of corner under folder, by sample number."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    logs = {}
    for run in sorted(Path(folder).glob("**/trim/*")):
        match = pattern.fullmatch(run.name)
        if not match or not run.is_dir():
            continue
        sample = int(match.group(1))
        if sample in logs:
            raise MismatchError(f"{corner}: sample {sample} is in both {logs[sample].parent} and {run}")

        # A run that ngspice voided keeps its folder but gets no post.log.
        logs[sample] = run / "post.log"
        if not logs[sample].is_file():
            raise MismatchError(f"{run}: the run left no post.log")
    if not logs:
        raise MismatchError(f"{folder}: no samples at {corner}")
    return dict(sorted(logs.items()))


def figures(log):
    """The record's figures from one post.log, which must hold nothing but figure lines."""
    values = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MismatchError(f"{log}:{number}: cannot read {line.strip()!r}")
        values[match.group(1)] = float(match.group(2))

    missing = [name for name, _ in ROWS if name not in values]
    if missing:
        raise MismatchError(f"{log}: lacks {', '.join(missing)}")
    for name in CODES:
        if values[name] != int(values[name]) or not -1 <= values[name] <= TOP_CODE:
            raise MismatchError(f"{log}: {name} = {values[name]:g} is not a trim code")
    return {name: values[name] for name, _ in ROWS}


def summary(corner, samples):
    first = [sample["first_fail_code"] for sample in samples]
    chosen = [sample["chosen_code"] for sample in samples]
    # A sample whose every code passed has no knee, so it is counted apart from the spread.
    knees = [code for code in first if code >= 0]
    if knees:
        knee = f"knee spread {max(knees) - min(knees):.0f} codes ({min(knees):.0f} to {max(knees):.0f})"
    else:
        knee = "no knee"
    no_fail = sum(code < 0 for code in first)
    clamped = sum(code + CLEAN_STEPS > TOP_CODE for code in first)
    under = sum(sample["dv_chosen_mv"] < MIN_DV_MV for sample in samples)
    least_dv = min(sample["dv_chosen_mv"] for sample in samples)
    return (f"{corner}, {len(samples)} samples: {knee}, chosen codes {min(chosen):.0f} to {max(chosen):.0f}, "
            f"least dv {least_dv:.0f} mV, {no_fail} with no failing code, {clamped} clamped at code {TOP_CODE}, "
            f"{under} under {MIN_DV_MV:.0f} mV")


def table(corner, samples):
    numbers = sorted(samples)
    lines = ["| " + " | ".join([f"{corner} sample"] + [str(number) for number in numbers]) + " |",
             "|---|" + "---|" * len(numbers)]
    for name, label in ROWS:
        lines.append("| " + " | ".join([label] + [f"{samples[number][name]:.0f}" for number in numbers]) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim --samples")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)

    try:
        record = {corner: {sample: figures(log) for sample, log in sample_logs(args.folder, corner).items()}
                  for corner in args.corners}
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    for corner, samples in record.items():
        print("\n".join(table(corner, samples)))
        print()
        print(summary(corner, list(samples.values())))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
