"""Trim code reuse across the supply and temperature range: the tracking bench.

Run by the sign-off as a command bench at a process corner, it simulates the trim bench
(benches/trim.sp, one read column with CALRD high) at 1.62 V, 0 C and at 1.98 V, 70 C on
the corner's models, finds the search's code at each point as tools/trim.py does, and
prints the differential at SAE that the code found at one point gives at the other. The
search runs once, after reset, so a part calibrated cold at the low supply must still read
hot at the high supply, and the reverse.

With --table FOLDER CORNER..., it types the record of `make tracking` from the runs that
`signoff sim ... tracking --out FOLDER` left there.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import trim

ROOT = Path(__file__).resolve().parent.parent
TRIM_DECK = ROOT / "benches" / "trim.sp"
TIMING_CELL = ROOT / "cells" / "sopc_timing.spice"
POINTS = {"cold": (1.62, 0), "hot": (1.98, 70)}
LABELS = {"cold": "1.62 V, 0 C", "hot": "1.98 V, 70 C"}
MIN_DV_MV = 100.0
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SIMULATION_FAULT = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)


class TrackingError(Exception):
    pass


# DECK

def point_header(header, vdd, temp):
    """The sign-off's header with its one .temp line and its one vdd parameter set to the point."""
    temps = re.findall(r"(?m)^\.temp\s+\S+\s*$", header)
    supplies = re.findall(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", header)
    if len(temps) != 1 or len(supplies) != 1:
        raise TrackingError(f"the header holds {len(temps)} .temp and {len(supplies)} vdd lines, one of each expected")
    header = re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", header)
    return re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", header)


def trim_body():
    """The trim bench below its title, without its include of the timer, which comes by path."""
    lines = TRIM_DECK.read_text().splitlines()[1:]
    include = f".include ../cells/{TIMING_CELL.name}"
    if include not in lines:
        raise TrackingError(f"{TRIM_DECK.name} no longer includes the timer as {include}")
    return [line for line in lines if line != include]


def deck(point, header_path, netlist):
    vdd, temp = POINTS[point]
    lines = [f"tracking: the trim bench at {vdd} V, {temp} C", f".include {header_path}",
             f".include {netlist}", f".include {TIMING_CELL}"]
    return "\n".join(lines + trim_body()) + "\n"


def simulate(folder, point, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    vdd, temp = POINTS[point]
    header_path = folder / "header.spice"
    header_path.write_text(point_header(header, vdd, temp))
    (folder / "trim.sp").write_text(deck(point, header_path, netlist))
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "trim.log").write_text(log)
    fault = SIMULATION_FAULT.search(log)
    if run.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {run.returncode}"
        raise TrackingError(f"ngspice failed at {point} ({reason}), see {folder / 'trim.log'}")
    return dict(trim.measure(folder / trim.RAW_NAME))


# FIGURES

def reuse(found, used):
    """The code that the search settles on at one point and the differential it gives at the other."""
    code = int(found["chosen_code"])
    return code, used[f"dv_code{code}_mv"]


def figures(runs):
    """The lines that the bench prints from the trim figures at both points."""
    lines = []
    for point in POINTS:
        lines.append((f"{point}_first_fail_code", runs[point]["first_fail_code"]))
        lines.append((f"{point}_code", runs[point]["chosen_code"]))
        lines += [(f"{point}_dv_code{code}_mv", runs[point][f"dv_code{code}_mv"]) for code in range(16)]
    for found, used in (("cold", "hot"), ("hot", "cold")):
        lines.append((f"dv_{found}_code_{used}_mv", reuse(runs[found], runs[used])[1]))
    return lines


def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("tracking: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        text = Path(header).read_text()
        runs = {point: simulate(Path(folder) / point, point, text, netlist) for point in POINTS}
        lines = figures(runs)
    except (TrackingError, trim.TrimError, OSError, KeyError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


# RECORD

def printed(folder, corner):
    """The figures that the one tracking run at the corner under folder printed."""
    logs = sorted(log for log in Path(folder).rglob("command.log") if log.parent.name == corner)
    if len(logs) != 1:
        raise TrackingError(f"{folder}: {len(logs)} tracking runs at {corner} found, one expected")
    values = {}
    for line in logs[0].read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    wanted = [f"{point}_code" for point in POINTS] + [f"{point}_dv_code{code}_mv" for point in POINTS for code in range(16)]
    if any(name not in values for name in wanted):
        raise TrackingError(f"{logs[0]}: the tracking figures are incomplete")
    return values


def table(root, corners):
    failed = False
    print("| corner | found at | code | first failing code there | dv at the other extreme (mV) | result |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        values = printed(root, corner)
        runs = {point: {"chosen_code": values[f"{point}_code"],
                        **{f"dv_code{code}_mv": values[f"{point}_dv_code{code}_mv"] for code in range(16)}}
                for point in POINTS}
        for found, used in (("hot", "cold"), ("cold", "hot")):
            code, dv = reuse(runs[found], runs[used])
            ok = dv >= MIN_DV_MV
            failed |= not ok
            first = int(values.get(f"{found}_first_fail_code", -99))
            print(f"| {corner} | {LABELS[found]} | {code} | {first} | {dv:.1f} | {'pass' if ok else 'FAIL'} |")
    print()
    print("| run | dv at codes 0 to 15 (mV) | first failing code | code chosen |")
    print("|---|---|---|---|")
    for corner in corners:
        values = printed(root, corner)
        for point in ("hot", "cold"):
            sweep = " ".join(f"{values[f'{point}_dv_code{code}_mv']:.0f}" for code in range(16))
            print(f"| {corner}, {LABELS[point]} | {sweep} | {int(values.get(f'{point}_first_fail_code', -99))} "
                  f"| {int(values[f'{point}_code'])} |")
    return 1 if failed else 0


def main(argv):
    if not argv:
        return bench()
    if argv[0] != "--table" or len(argv) < 3:
        print("usage: tracking.py [--table FOLDER CORNER...]", file=sys.stderr)
        return 2
    try:
        return table(argv[1], argv[2:])
    except (TrackingError, OSError, ValueError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
