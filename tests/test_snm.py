import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import snm  # noqa: E402
import snm_make  # noqa: E402
import posts  # noqa: E402

# The transfer curves switch over two sweep steps, so a lobe comes out up to 1 mV short of its rectangle.
CLOSE = 1.5e-3


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return snm_make.write_cases(tmp_path_factory.mktemp("snm"))


def curves(rows):
    """Arguments of the measure from a sweep table: QB from Q, then Q from QB."""
    swept, q, qb = rows[:, 1], rows[:, 2], rows[:, 3]
    return swept, qb, swept, q


def run_post(folder, source=None):
    return posts.run_post("snm.py", folder, "rsnm.raw", source)


# LOBES ON ARRAYS

def test_lobes_of_known_rectangles():
    holding_zero, holding_one = snm.lobes(*curves(snm_make.butterfly(0.8, 0.7)))
    assert holding_zero == pytest.approx(0.8, abs=CLOSE)
    assert holding_one == pytest.approx(0.7, abs=CLOSE)


def test_lobes_follow_the_curves_when_swapped():
    holding_zero, holding_one = snm.lobes(*curves(snm_make.butterfly(0.7, 0.8)))
    assert holding_zero == pytest.approx(0.7, abs=CLOSE)
    assert holding_one == pytest.approx(0.8, abs=CLOSE)


@pytest.mark.parametrize("trips", [(0.8, 0.7), (0.7, 0.8), (1.1, 1.0), (1.0, 1.1)])
def test_margin_is_the_smaller_lobe_in_either_order(trips):
    assert snm.snm(*curves(snm_make.butterfly(*trips))) == pytest.approx(0.7, abs=CLOSE)


def test_square_side_not_its_diagonal():
    assert snm.snm(*curves(snm_make.butterfly(0.5, 1.3))) == pytest.approx(0.5, abs=CLOSE)


def test_vanished_lobe_is_negative():
    holding_zero, holding_one = snm.lobes(*curves(snm_make.butterfly(0.8, 0.7, low_qb=0.9)))
    assert holding_zero == pytest.approx(0.8, abs=CLOSE)
    assert holding_one == pytest.approx(-0.2, abs=CLOSE)
    assert snm.snm(*curves(snm_make.butterfly(0.8, 0.7, low_qb=0.9))) < 0


def test_read_disturb_shrinks_the_lobe_holding_zero():
    holding_zero, _ = snm.lobes(*curves(snm_make.butterfly(0.8, 1.5, low_q=0.4)))
    assert holding_zero == pytest.approx(0.3, abs=CLOSE)


def test_curve_that_folds_back_fails():
    swept, qb, _, q = curves(snm_make.butterfly(0.8, 0.7))
    folded = swept.copy()
    folded[900:910] = folded[900:910][::-1]
    with pytest.raises(snm.MeasureError, match="not monotonic"):
        snm.lobes(folded, qb, swept, q)


def test_short_or_unequal_curves_fail():
    swept, qb, _, q = curves(snm_make.butterfly(0.8, 0.7))
    with pytest.raises(snm.MeasureError):
        snm.lobes(swept, qb[:-1], swept, q)
    with pytest.raises(snm.MeasureError):
        snm.lobes(swept[:2], qb[:2], swept[:2], q[:2])


def test_curves_that_miss_the_diagonal_fail():
    swept = np.linspace(0.0, 0.5, 50)
    with pytest.raises(snm.MeasureError, match="overlap"):
        snm.lobes(swept, np.full(50, 1.8), swept, np.full(50, 1.8))


# POST ON RAW FILES

@pytest.mark.parametrize("case", ["one_smaller.raw", "zero_smaller.raw", "ascii.raw"])
def test_post_prints_the_smaller_lobe(cases, case, tmp_path):
    result = run_post(tmp_path, cases / case)
    assert result.returncode == 0, result.stderr
    values = posts.figures(result.stdout)
    assert set(values) == {"rsnm_mv"}
    assert values["rsnm_mv"] == pytest.approx(700.0, abs=1e3 * CLOSE)


def test_post_prints_a_negative_margin(cases, tmp_path):
    result = run_post(tmp_path, cases / "vanished.raw")
    assert result.returncode == 0, result.stderr
    assert posts.figures(result.stdout)["rsnm_mv"] == pytest.approx(-200.0, abs=1e3 * CLOSE)


@pytest.mark.parametrize("case", ["truncated.raw", "ascii_truncated.raw", "garbled.raw", "missing_vector.raw"])
def test_post_fails_without_a_figure(cases, case, tmp_path):
    result = run_post(tmp_path, cases / case)
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout
    assert result.stderr.startswith("snm: ")


def test_post_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("snm: ")
