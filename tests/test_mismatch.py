import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import mismatch  # noqa: E402
import mismatch_make  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return mismatch_make.write_cases(tmp_path_factory.mktemp("mismatch"))


def record(cases, case, *corners):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "mismatch.py"), str(cases / case), *corners],
                          cwd=ROOT, capture_output=True, text=True)


def rows(stdout, corner):
    lines = stdout.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f"| {corner} sample |")))
    table = {}
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = cells[1:]
    return table


def summary(stdout, corner):
    return next(line for line in stdout.splitlines() if line.startswith(f"{corner}, "))


def test_good_set(cases):
    run = record(cases, "good", "tt", "ss")
    assert run.returncode == 0, run.stderr
    tt = rows(run.stdout, "tt")
    assert tt["tt sample"] == ["1", "2", "3"]
    assert tt["first failing code"] == ["6", "3", "9"]
    assert tt["chosen code"] == ["10", "7", "13"]
    assert tt["dv at the chosen code (mV)"] == ["635", "598", "703"]
    assert tt["least word line to SAE (ps)"] == ["416", "411", "419"]
    assert rows(run.stdout, "ss")["least word line to SAE (ps)"] == ["684", "678", "691"]
    assert summary(run.stdout, "tt") == (
        "tt, 3 samples: knee spread 6 codes (3 to 9), chosen codes 7 to 13, least dv 598 mV, "
        "0 with no failing code, 0 clamped at code 15, 0 under 100 mV")
    assert "knee spread 3 codes (2 to 5)" in summary(run.stdout, "ss")


def test_no_failing_code_is_reported_not_an_error(cases):
    run = record(cases, "no_fail", "tt", "ss")
    assert run.returncode == 0, run.stderr
    assert rows(run.stdout, "ss")["first failing code"] == ["5", "2", "4", "-1"]
    line = summary(run.stdout, "ss")
    assert "knee spread 3 codes (2 to 5)" in line
    assert "chosen codes 3 to 9" in line
    assert "1 with no failing code" in line
    assert "1 under 100 mV" in line
    assert "0 with no failing code" in summary(run.stdout, "tt")


def test_clamped_sample_is_counted(cases):
    run = record(cases, "clamped", "tt", "ss")
    assert run.returncode == 0, run.stderr
    assert rows(run.stdout, "tt")["chosen code"] == ["10", "7", "13", "15"]
    line = summary(run.stdout, "tt")
    assert "knee spread 10 codes (3 to 13)" in line
    assert "1 clamped at code 15" in line
    assert "0 clamped at code 15" in summary(run.stdout, "ss")


def test_samples_in_number_order(cases):
    run = record(cases, "many", "tt")
    assert run.returncode == 0, run.stderr
    assert rows(run.stdout, "tt")["tt sample"] == [str(number) for number in range(1, 13)]


@pytest.mark.parametrize("case, corners, reason", [
    ("missing_figure", ("tt", "ss"), "ss_sample_2/post.log: lacks dv_chosen_mv"),
    ("garbled", ("tt", "ss"), "cannot read 'chosen_code = nan'"),
    ("void_run", ("tt", "ss"), "tt_sample_2: the run left no post.log"),
    ("empty_corner", ("tt", "ss"), "no samples at ss"),
    ("good", ("tt", "ff"), "no samples at ff"),
])
def test_incomplete_record_fails(cases, case, corners, reason):
    run = record(cases, case, *corners)
    assert run.returncode == 1
    assert run.stdout == ""
    assert reason in run.stderr


def test_figures_keeps_the_record(cases):
    log = cases / "good" / "spec" / "trim" / "tt_sample_1" / "post.log"
    assert mismatch.figures(log) == {"first_fail_code": 6, "chosen_code": 10, "dv_chosen_mv": 635.2,
                                     "t_wl_sae_min_ps": 416.1}
