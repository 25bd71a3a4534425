import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import tracking  # noqa: E402


def write_run(folder, chosen, dv_at):
    run = folder / "spec" / "trim" / "tt_temp_70.0_vdd_1.98"
    run.mkdir(parents=True)
    lines = [f"dv_code{code}_mv = {dv_at(code)}" for code in range(16)]
    lines.append(f"chosen_code = {chosen}")
    (run / "post.log").write_text("\n".join(lines) + "\n")


def test_known_answer_in_both_directions(tmp_path, capsys):
    write_run(tmp_path / "tt_hot", 9, lambda code: 30.0 * code)
    write_run(tmp_path / "tt_cold", 12, lambda code: 20.0 * code)
    assert tracking.main([str(tmp_path), "tt"]) == 0
    table = capsys.readouterr().out
    assert "| tt | 1.98 V, 70 C | 9 | 180.0 | pass |" in table
    assert "| tt | 1.62 V, 0 C | 12 | 360.0 | pass |" in table


@pytest.mark.parametrize("hot_code, cold_code", [(4, 12), (12, 4)])
def test_small_differential_at_the_other_extreme_fails(tmp_path, hot_code, cold_code):
    write_run(tmp_path / "tt_hot", hot_code, lambda code: 20.0 * code)
    write_run(tmp_path / "tt_cold", cold_code, lambda code: 20.0 * code)
    assert tracking.main([str(tmp_path), "tt"]) == 1


def test_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path / "tt_hot", 9, lambda code: 30.0 * code)
    assert tracking.main([str(tmp_path), "tt"]) == 1
    assert "tracking:" in capsys.readouterr().err


def test_truncated_figures_fail(tmp_path):
    write_run(tmp_path / "tt_hot", 9, lambda code: 30.0 * code)
    write_run(tmp_path / "tt_cold", 9, lambda code: 30.0 * code)
    log = next((tmp_path / "tt_cold").rglob("post.log"))
    log.write_text(log.read_text()[:80])
    assert tracking.main([str(tmp_path), "tt"]) == 1
