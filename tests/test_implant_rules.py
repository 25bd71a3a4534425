"""The implant enclosure rules nsd.5a and psd.5a, which the sign-off's drc does not run:
the check on typed cases, the drawn array, and the array with its implant edges left out."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import implant_make  # noqa: E402

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
CHECK = ROOT / "tools" / "implant_rules.py"
LINE = re.compile(r"^(\S+)/(nsd\.5a|psd\.5a): (\d+) of '[^']+'( at .+)?$")


def run_check(gds, *extra):
    done = subprocess.run([PYTHON, str(CHECK), str(gds), *extra], capture_output=True, text=True)
    counts = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line: {line!r}"
        counts[match.group(2)] = int(match.group(3))
    return done.returncode, counts, done


def draw_array(generator, target):
    done = subprocess.run([PYTHON, str(generator), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


# TYPED CASES

@pytest.mark.parametrize("name", sorted(implant_make.CASES))
def test_case(tmp_path, name):
    path, nsd, psd = implant_make.write_cases(tmp_path)[name]
    code, counts, _ = run_check(path)
    assert counts == {"nsd.5a": nsd, "psd.5a": psd}
    assert code == (1 if nsd or psd else 0)


def test_missing_layout_fails(tmp_path):
    code, counts, done = run_check(tmp_path / "absent.gds")
    assert code == 2 and counts == {}
    assert "no layout" in done.stderr


def test_layout_without_diffusion_fails(tmp_path):
    path = implant_make.write(tmp_path / "bare.gds", [("nsdm", (0.0, 0.0, 1.0, 1.0))])
    code, counts, _ = run_check(path)
    assert code == 2 and counts == {}


def test_unknown_cell_fails(tmp_path):
    path, _, _ = implant_make.write_cases(tmp_path)["n_on_limit"]
    code, counts, _ = run_check(path, "--cell", "absent")
    assert code == 2 and counts == {}


# THE DRAWN ARRAY

def test_array_meets_both_rules(tmp_path):
    gds = draw_array(ROOT / "layout" / "sopc_array.py", tmp_path / "sopc_array.gds")
    code, counts, done = run_check(gds)
    assert counts == {"nsd.5a": 0, "psd.5a": 0}, done.stdout
    assert code == 0


# PLANTED: the array without its implant edges
# Each column leaves two pull-downs and two n-taps on each of the top and bottom edges
# (nsd.5a, 16 x 2 x 4 = 128); the p-taps meet the outline once a column boundary on each
# of those edges and once a row pair on each side (psd.5a, 2 x 17 + 2 x 9 = 52).

def test_planted_implant_edges(tmp_path):
    copy = tmp_path / "tree"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "sopc_array.py", copy / "layout" / "sopc_array.py")
    patch = ROOT / "tests" / "faults" / "layout_implant_edges.patch"
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    gds = draw_array(copy / "layout" / "sopc_array.py", tmp_path / "planted.gds")
    code, counts, done = run_check(gds)
    assert counts == {"nsd.5a": 128, "psd.5a": 52}, done.stdout
    assert code == 1
