import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import tracking  # noqa: E402

HEADER = ".lib something tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n.param other=2\n"


def run_figures(first_fail, dv_at):
    return {"first_fail_code": first_fail, "chosen_code": min(first_fail + 4, 15),
            **{f"dv_code{code}_mv": dv_at(code) for code in range(16)}}


def write_log(folder, corner, runs):
    run = folder / "spec" / "tracking" / corner
    run.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in tracking.figures(runs)]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def test_header_moved_to_each_point():
    hot = tracking.point_header(HEADER, 1.98, 70)
    assert ".temp 70\n" in hot and ".param vdd=1.98\n" in hot
    assert ".temp 27" not in hot and "vdd=1.8" not in hot and ".param other=2" in hot


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".param vdd=1.8\n"])
def test_header_without_one_temp_and_vdd_fails(header):
    with pytest.raises(tracking.TrackingError):
        tracking.point_header(header, 1.62, 0)


def test_deck_includes_the_timer_by_path():
    deck = tracking.deck("cold", Path("/run/header.spice"), "/run/cells.spice")
    assert ".include ../cells/sopc_timing.spice" not in deck
    assert f".include {tracking.TIMING_CELL}" in deck and "xtiming " in deck


def test_known_answer_in_both_directions():
    runs = {"cold": run_figures(5, lambda code: 100.0 * code), "hot": run_figures(9, lambda code: 50.0 * code)}
    values = dict(tracking.figures(runs))
    assert values["dv_cold_code_hot_mv"] == 450.0  # code 9 found cold, read hot
    assert values["dv_hot_code_cold_mv"] == 1300.0  # code 13 found hot, read cold


def test_code_found_cold_on_the_hot_knee_fails(tmp_path, capsys):
    runs = {"cold": run_figures(5, lambda code: 0.0 if code <= 5 else 600.0),
            "hot": run_figures(9, lambda code: 0.0 if code <= 9 else 600.0)}
    write_log(tmp_path, "tt", runs)
    assert tracking.main(["--table", str(tmp_path), "tt"]) == 1
    assert "| tt | 1.62 V, 0 C | 9 | 5 | 0.0 | FAIL |" in capsys.readouterr().out


def test_missing_run_fails(tmp_path, capsys):
    assert tracking.main(["--table", str(tmp_path), "tt"]) == 1
    assert "tracking:" in capsys.readouterr().err


def test_truncated_figures_fail(tmp_path):
    runs = {"cold": run_figures(5, lambda code: 30.0 * code), "hot": run_figures(6, lambda code: 30.0 * code)}
    write_log(tmp_path, "tt", runs)
    log = next(tmp_path.rglob("command.log"))
    log.write_text(log.read_text()[:200])
    assert tracking.main(["--table", str(tmp_path), "tt"]) == 1


def test_bench_without_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert tracking.main([]) == 1
    assert "tracking:" in capsys.readouterr().err
