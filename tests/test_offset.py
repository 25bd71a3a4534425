import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import offset  # noqa: E402
import offset_make  # noqa: E402
import rawfile  # noqa: E402
import posts  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return offset_make.write_cases(tmp_path_factory.mktemp("offset"))


def run_post(tmp_path, source):
    return posts.run_post("offset.py", tmp_path, offset.RAW_NAME, source)


# FLIP POINT ON ARRAYS

def test_flip_between_last_zero_and_first_one():
    differential = np.arange(-0.03, 0.0305, 0.001)
    assert offset.flip_point(differential, differential > 0.0112) == pytest.approx(0.0115, abs=1e-6)


def test_flip_negative():
    differential = np.arange(-0.03, 0.0305, 0.001)
    assert offset.flip_point(differential, differential > -0.0171) == pytest.approx(-0.0175, abs=1e-6)


def test_flip_ignores_order_of_decisions():
    differential = np.arange(-0.03, 0.0305, 0.001)
    shuffled = np.random.default_rng(3).permutation(len(differential))
    flip = offset.flip_point(differential[shuffled], (differential > 0.0042)[shuffled])
    assert flip == pytest.approx(0.0045, abs=1e-6)


def test_flip_with_a_stray_decision_keeps_the_majority_split():
    differential = np.arange(-0.03, 0.0305, 0.001)
    decision = differential > 0.0052
    decision[20] = True
    assert offset.flip_point(differential, decision) == pytest.approx(0.0055, abs=1e-6)


def test_swapped_decision_fails():
    differential = np.arange(-0.03, 0.0305, 0.001)
    with pytest.raises(offset.OffsetError, match="not in range"):
        offset.flip_point(differential, differential < 0.005)


def test_flip_beyond_the_ramp_fails():
    differential = np.arange(-0.03, 0.0305, 0.001)
    with pytest.raises(offset.OffsetError, match="not in range"):
        offset.flip_point(differential, differential > 0.0295)


def test_random_decisions_fail():
    differential = np.arange(-0.03, 0.0305, 0.001)
    decision = np.random.default_rng(5).random(len(differential)) > 0.5
    decision[:3], decision[-3:] = False, True
    with pytest.raises(offset.OffsetError):
        offset.flip_point(differential, decision)


# WHOLE MEASURE ON RAW CASES

def test_positive_offset_and_skew(cases):
    data = rawfile.plot(cases / "positive.raw")
    vectors = [rawfile.vector(data, name) for name in
               ("time", "v(sap)", "v(san)", "v(sae)", "v(calrd)", "v(q)")]
    found, skew = offset.measure(*vectors, 1.8)
    assert found == pytest.approx(0.0073, abs=6e-4)
    assert skew == pytest.approx(0.060, abs=1e-3)


def test_post_prints_negative_offset(cases, tmp_path):
    result = run_post(tmp_path, cases / "negative.raw")
    assert result.returncode == 0, result.stderr
    values = posts.figures(result.stdout)
    assert set(values) == {"offset_mv", "skew_mv"}
    assert values["offset_mv"] == pytest.approx(-12.6, abs=0.6)
    assert values["skew_mv"] == pytest.approx(45.2, abs=1.0)


def test_post_prints_positive_offset(cases, tmp_path):
    values = posts.figures(run_post(tmp_path, cases / "positive.raw").stdout)
    assert values["offset_mv"] == pytest.approx(7.3, abs=0.6)
    assert values["skew_mv"] == pytest.approx(60.0, abs=1.0)


@pytest.mark.parametrize("case", ["noflip.raw", "inverted.raw", "truncated.raw", "garbled.raw"])
def test_post_fails_without_a_figure(cases, case, tmp_path):
    result = run_post(tmp_path, cases / case)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout and "skew_mv" not in result.stdout
    assert result.stderr.strip()


def test_post_fails_on_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "offset.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
