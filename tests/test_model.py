import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402
from posts import figures  # noqa: E402


def run_model(params):
    return subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(params)],
                          cwd=ROOT, capture_output=True, text=True)


def test_tt_matches_the_whole_circuit():
    result = run_model(ROOT / "tests" / "cases" / "model_tt.svh")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cal_code"] == 10
    assert values["first_fail_code"] == 6
    assert values["t_access_ns"] == pytest.approx(3.94, rel=0.15)
    assert values["dv_sae_mv"] == pytest.approx(344.9, rel=0.05)


@pytest.mark.parametrize("case", logic_bench.CASES, ids=lambda case: case[0])
def test_search_follows_the_equations(case):
    name, code, fail, first_fail = case
    result = run_model(ROOT / "tests" / "cases" / name)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["cal_code"], values["first_fail_code"]) == (code, first_fail)
    assert logic_bench.expected_search(logic_bench.parameters(name)) == (code, fail, first_fail)


def test_access_time_follows_the_equation():
    values = logic_bench.parameters("model_slow.svh")
    expected = (values["T_CK_WL_NS"] + values["T_REP_NS"] + values["T_DL0_NS"] + 9 * values["T_DL_STEP_NS"]
                + values["T_SAE_NS"] + values["T_SAE_Q_NS"])
    result = run_model(ROOT / "tests" / "cases" / "model_slow.svh")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_access_ns"] == pytest.approx(expected, abs=0.001)


def test_missing_parameter_fails(tmp_path):
    lines = (ROOT / "tests" / "cases" / "model_tt.svh").read_text().splitlines()
    params = tmp_path / "params.svh"
    params.write_text("\n".join(line for line in lines if "SOPC_T_SAE_Q_NS" not in line) + "\n")
    result = run_model(params)
    assert result.returncode != 0
    assert "t_access_ns" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_model(tmp_path / "absent.svh")
    assert result.returncode != 0
