import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rawfile  # noqa: E402
import wtp  # noqa: E402
import wtp_make  # noqa: E402
import posts  # noqa: E402

ORDER = ["v(xc.q)", "v(xc.qb)", "v(bl)", "v(blb)", "v(cl)", "v(clb)", "v(vdd)"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return wtp_make.write_cases(tmp_path_factory.mktemp("wtp"))


def vectors(rows):
    """Columns of a waveform table in the order that the measure takes them."""
    columns = dict(zip(["time"] + wtp_make.NAMES, rows.T))
    return [columns[name] for name in ORDER]


def run_post(folder, source=None):
    return posts.run_post("wtp.py", folder, "wtp.raw", source)


# FLIPS ON ARRAYS

def test_each_flip_is_read_on_its_own_bitline():
    found = wtp.flips(*vectors(wtp_make.waveforms(0.38, 0.42, 0.33, 0.36)))
    assert [(rising, assisted) for rising, assisted, _ in found] == [
        (True, True), (False, True), (True, False), (False, False)]
    assert [value for _, _, value in found] == pytest.approx([0.38, 0.42, 0.33, 0.36], abs=1e-6)


def test_rising_side_worse():
    values = wtp.trip_points(*vectors(wtp_make.waveforms(0.38, 0.42, 0.33, 0.36)))
    assert values["wtp_mv"] == pytest.approx(380.0, abs=0.1)
    assert values["wtp_cl0_mv"] == pytest.approx(330.0, abs=0.1)
    assert values["gain_mv"] == pytest.approx(50.0, abs=0.1)


def test_falling_side_worse():
    values = wtp.trip_points(*vectors(wtp_make.waveforms(0.42, 0.38, 0.36, 0.33)))
    assert values["wtp_mv"] == pytest.approx(380.0, abs=0.1)
    assert values["wtp_cl0_mv"] == pytest.approx(330.0, abs=0.1)
    assert values["gain_mv"] == pytest.approx(50.0, abs=0.1)


def test_gain_is_negative_when_the_assist_hurts():
    values = wtp.trip_points(*vectors(wtp_make.waveforms(0.30, 0.31, 0.35, 0.34)))
    assert values["wtp_mv"] == pytest.approx(300.0, abs=0.1)
    assert values["gain_mv"] == pytest.approx(-40.0, abs=0.1)


def test_swapped_latch_nodes_give_no_figure():
    q, qb, *rest = vectors(wtp_make.waveforms(0.38, 0.42, 0.33, 0.36))
    with pytest.raises(wtp.MeasureError):
        wtp.trip_points(qb, q, *rest)


def test_missing_write_fails():
    with pytest.raises(wtp.MeasureError, match="no flip with Q falling, without assist"):
        wtp.trip_points(*vectors(wtp_make.waveforms(0.38, 0.42, 0.33, None)))


def test_second_flip_of_one_kind_fails():
    rows = wtp_make.waveforms(0.38, 0.42, 0.33, 0.36)
    with pytest.raises(wtp.MeasureError, match="more than one flip"):
        wtp.trip_points(*vectors(np.vstack([rows, rows])))


def test_empty_or_unequal_waveforms_fail():
    q, qb, *rest = vectors(wtp_make.waveforms(0.38, 0.42, 0.33, 0.36))
    with pytest.raises(wtp.MeasureError):
        wtp.trip_points(q[:-1], qb, *rest)
    with pytest.raises(wtp.MeasureError):
        wtp.trip_points(*([np.zeros(1)] * 7))


# POST ON RAW FILES

@pytest.mark.parametrize("case", ["rising_worse.raw", "falling_worse.raw"])
def test_post_prints_the_worse_side(cases, case, tmp_path):
    result = run_post(tmp_path, cases / case)
    assert result.returncode == 0, result.stderr
    values = posts.figures(result.stdout)
    assert set(values) == {"wtp_mv", "wtp_cl0_mv", "gain_mv"}
    assert values["wtp_mv"] == pytest.approx(380.0, abs=0.01)
    assert values["wtp_cl0_mv"] == pytest.approx(330.0, abs=0.01)
    assert values["gain_mv"] == pytest.approx(50.0, abs=0.01)


def test_post_reads_the_file_as_written(cases):
    data = rawfile.plot(cases / "rising_worse.raw")
    assert wtp.trip_points(*(rawfile.vector(data, name) for name in ORDER))["wtp_mv"] == pytest.approx(380.0, abs=0.01)


@pytest.mark.parametrize("case", ["truncated.raw", "garbled.raw", "no_flip.raw", "missing_vector.raw"])
def test_post_fails_without_a_figure(cases, case, tmp_path):
    result = run_post(tmp_path, cases / case)
    assert result.returncode != 0
    assert "_mv" not in result.stdout
    assert result.stderr.startswith("wtp: ")


def test_post_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("wtp: ")


def test_post_fails_without_its_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "wtp.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
