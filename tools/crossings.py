#!/usr/bin/env python3
"""Runs the short block benches at the supply, temperature and passive crossings and types doc/crossings.md."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
# Figures shown for each bench
SHOWN = {
    "trim": ("first_fail_code", "chosen_code", "dv_chosen_mv", "dv_code0_mv", "dv_code15_mv", "t_wl_sae_min_ps",
             "kick_max_mv", "t_pre_ns", "t_write_ns", "t_sae_code15_ns", "t_pre_idle_extra_ps", "p_timer_uw",
             "sae_early"),
    "column": ("errors", "dv_sae_mv", "t_pre_ns", "t_write_ns", "t_flip_ns", "t_sae_q_ns", "half_bl_min_v"),
    "sa_offset": ("offset_mv", "skew_mv"),
    "wtp": ("wtp_mv", "wtp_cl0_mv", "gain_mv"),
    "rsnm": ("rsnm_mv",),
    "leak": ("i_checker_na", "i_zero_na", "i_array_na", "q_minus_qb_v"),
}
BENCHES = tuple(SHOWN)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]


def passives_note(out):
    """Whether each crossing with the passives moved gives the figures of its plain twin."""
    plain, moved = {}, []
    for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]:
        point = (corner["process"], corner["vdd"], corner["temp"])
        if "res" in corner or "cap" in corner:
            moved.append((corner["name"], point))
        else:
            plain[point] = corner["name"]
    differ = [name for name, point in moved
              if any(figures(out / "spec" / bench / name) != figures(out / "spec" / bench / plain[point])
                     for bench in BENCHES)]
    if differ:
        return [f"The passives moved the figures at {', '.join(differ)}.", ""]
    return ["Every crossing with the passives high or low gave the same figures as its process,",
            "supply and temperature alone, since none of these benches holds a kit resistor or capacitor.", ""]


def limits():
    """Bench figure -> (row, min, max) from the locked rows and the project's own."""
    rows = {}
    for name in ("signoff/sopclasram.limits.toml", "signoff/sopclasram.toml", "signoff/sopclasram_timing.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if row.get("stretch") or "." not in row["figure"]:
                continue
            rows.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return rows


def figures(folder):
    """Every 'name = number' line that the deck and its post script printed, or None if the run left no log."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].exists():
        return None
    values = {}
    for log in logs:
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def judge(bench, values, rows):
    misses = []
    for figure, entries in rows.items():
        owner, name = figure.split(".", 1)
        if owner != bench:
            continue
        for row, low, high in entries:
            if name not in values:
                misses.append(f"{row}: {name} not printed")
            elif low is not None and values[name] < low:
                misses.append(f"{row}: {values[name]:.4g} < {low}")
            elif high is not None and values[name] > high:
                misses.append(f"{row}: {values[name]:.4g} > {high}")
    return misses


def report(out, names):
    rows = limits()
    lines = ["# Crossings", "",
             "Each block's shortest bench was run once, without mismatch, at every crossing of",
             "process, supply and temperature that the specification allows, and with the passives",
             "against the transistors (`make crossings`, configuration `benches/crossings.toml`, run",
             "folders under `build/crossings`). Every figure is from the schematic unless the bench",
             "simulates the extracted array (leak). A row judged here is the nominal value against the",
             "limit; the margins' own rows take mean minus three sigma over 50 samples in CI. This file",
             "is typed by `python3 tools/crossings.py` from the run folders.", ""]
    lines += passives_note(out)
    failed = 0
    for bench in BENCHES:
        lines += [f"## {bench}", "", "| crossing | result | figures |", "|---|---|---|"]
        for corner in names:
            values = figures(out / "spec" / bench / corner)
            if values is None:
                result, text = "no run", ""
                failed += 1
            else:
                misses = judge(bench, values, rows)
                error = [name for name in ("errors", "early") if values.get(name)]
                if not values:
                    misses.append("printed no figure")
                result = "; ".join(misses + [f"{name} = {values[name]:g}" for name in error]) or "met"
                failed += result != "met"
                shown = [name for name in SHOWN[bench] if name in values]
                text = ", ".join(f"{name} {values[name]:.4g}" for name in shown)
            lines.append(f"| {corner} | {result} | {text} |")
        lines.append("")
    lines.append(f"{failed} of {len(BENCHES) * len(names)} bench runs missed a row or did not run.")
    return "\n".join(lines) + "\n", failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", default="4")
    parser.add_argument("--report-only", action="store_true")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "crossings.md"))
    arguments = parser.parse_args()
    out = ROOT / "build" / "crossings"
    names = corners()
    if not arguments.report_only:
        # A run that signoff refuses must not leave an earlier run's figures to be read.
        shutil.rmtree(out, ignore_errors=True)
        command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(names), "--samples", "0",
                   "-j", arguments.jobs, "--out", str(out)]
        status = subprocess.run(command, cwd=ROOT).returncode
        if status:
            print(f"signoff sim exited {status}; the report marks the runs it left out", file=sys.stderr)
    text, failed = report(out, names)
    Path(arguments.doc).write_text(text)
    print(f"{failed} bench runs missed a row or did not run; see {arguments.doc}")


if __name__ == "__main__":
    main()
