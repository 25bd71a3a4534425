import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import state_check  # noqa: E402

NETLIST = """\
.subckt sopc_array WL0 BL0 BLB0 VDD VSS
X0 xr0c0_q xr0c0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 xr0c0_qb xr0c0_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 BL0 VSS 1f
.ends sopc_array
"""


def run(folder, state):
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "run.sp").write_text(
        "* run\n.include cells.spice\nvdd vdd 0 1.8\n"
        "xchecker wl bl blb vdd 0 sopc_array\n" + state + ".tran 1n 10n\n.end\n")
    return subprocess.run([sys.executable, str(ROOT / "tools/state_check.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_extracted_names_pass(tmp_path):
    result = run(tmp_path, ".ic v(xchecker.xr0c0_q)=0 v(xchecker.xr0c0_qb)={vdd}\n.ic v(bl)=1\n")
    assert result.returncode == 0, result.stderr


def test_schematic_name_fails(tmp_path):
    result = run(tmp_path, ".ic v(xchecker.xr0c0.q)=0 v(xchecker.xr0c0_qb)={vdd}\n")
    assert result.returncode != 0
    assert "xchecker.xr0c0.q" in result.stderr


def test_missing_instance_fails(tmp_path):
    result = run(tmp_path, ".ic v(xzero.xr0c0_q)=0\n")
    assert result.returncode != 0


def test_committed_state_files_name_extracted_nodes():
    for path in (ROOT / "benches/state").glob("*.spice"):
        names = state_check.IC_NODE.findall(path.read_text())
        assert names and all(name.endswith(("_q", "_qb")) for name in names), path
