import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rawfile  # noqa: E402
import trim  # noqa: E402
import trim_make  # noqa: E402
import posts  # noqa: E402

NOMINAL = {
    "t_pre_ns": 0.8,
    "t_pre_first_ns": 0.8,
    "t_pre_idle_extra_ps": 0.0,
    "t_replica_ps": 650.0,
    "t_wlen_rwl_ps": 750.0,
    "t_delay_code0_ps": 200.0,
    "t_delay_code1_ps": 300.0,
    "t_delay_code8_ps": 1000.0,
    "t_delay_code15_ps": 1700.0,
    "t_sae_code0_ns": 1.85,
    "t_sae_code15_ns": 3.5,
    "dv_code0_mv": 40.0,
    "dv_code5_mv": 90.0,
    "dv_code15_mv": 190.0,
    "pass_code3": 0,
    "pass_code4": 1,
    "first_fail_code": 3,
    "chosen_code": 7,
    "dv_chosen_mv": 110.0,
    "t_wl_sae_min_ps": 143.333,
    "wl_pulses": 19,
    "kick_max_mv": 50.0,
    "dv_step_min_mv": 10.0,
    "dv_step_max_mv": 10.0,
    "dv_second_read_mv": 185.0,
    "dv_after_write_mv": 175.0,
    "t_write_ns": 1.2,
    "t_wden_ns": 1.23,
    "wden_skew_ps": 30.0,
    "clen_lead_min_ps": 850.0,
    "clen_hold_min_ps": 300.0,
    "rbl_start_min_v": 1.8,
    "sae_early": 0,
    "idle_edges": 0,
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return trim_make.write_cases(tmp_path_factory.mktemp("trim"))


def measured(tmp_path, cycles):
    path = tmp_path / trim.RAW_NAME
    path.write_bytes(trim_make.raw_bytes(trim_make.waveforms(cycles)))
    return dict(trim.measure(path))


def run_post(folder, source=None, environment=None):
    return posts.run_post("trim.py", folder, trim.RAW_NAME, source, environment)


def check(values, expected):
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-3, abs=1e-3), name


# KNOWN ANSWERS

def test_nominal_figures(cases):
    values = dict(trim.measure(cases / "nominal.raw"))
    check(values, NOMINAL)
    assert all(f"dv_code{code}_mv" in values for code in range(16))
    assert all(f"pass_code{code}" in values for code in range(16))


def test_synthetic_file_holds_the_chosen_levels(cases):
    data = rawfile.plot(cases / "nominal.raw")
    time = rawfile.vector(data, "time")
    assert time[-1] == pytest.approx(470e-9)
    assert max(rawfile.vector(data, "v(clk)")) == pytest.approx(trim_make.VDD)


def test_stale_replica_bitline_is_the_minimum(tmp_path):
    cycles = trim_make.plan()
    cycles[18]["rbl_start"] = 1.2
    assert measured(tmp_path, cycles)["rbl_start_min_v"] == pytest.approx(1.2, abs=1e-3)


# PRECHARGE START

@pytest.mark.parametrize("after_idle, after_read, extra", [(0.45, 0.1, 350.0), (0.1, 0.12, -20.0)])
def test_precharge_start_after_idle_against_back_to_back(tmp_path, after_idle, after_read, extra):
    cycles = trim_make.plan()
    cycles[22]["pre_start"] = after_idle
    cycles[18]["pre_start"] = after_read
    values = measured(tmp_path, cycles)
    assert values["t_pre_idle_extra_ps"] == pytest.approx(extra, abs=0.5)
    assert values["t_pre_ns"] == pytest.approx(0.8, abs=1e-3)


# BITLINE SIGN

def test_blb_falling_gives_a_negative_differential(tmp_path):
    cycles = trim_make.plan()
    cycles[7]["falls"] = "blb"
    values = measured(tmp_path, cycles)
    check(values, {"dv_code4_mv": 80.0, "dv_code5_mv": -90.0, "dv_code6_mv": 100.0,
                   "dv_step_min_mv": -170.0, "dv_step_max_mv": 190.0})


# WORST OF SEVERAL

@pytest.mark.parametrize("worse, milder", [(3, 15), (15, 3), (20, 2)])
def test_precharge_time_is_the_longest(tmp_path, worse, milder):
    cycles = trim_make.plan()
    cycles[worse]["t_pre"] = 1.1
    cycles[milder]["t_pre"] = 0.95
    values = measured(tmp_path, cycles)
    assert values["t_pre_ns"] == pytest.approx(1.1, abs=1e-3)
    assert values["t_pre_first_ns"] == pytest.approx(cycles[2].get("t_pre", 0.8), abs=1e-3)


@pytest.mark.parametrize("worse, milder", [(3, 19), (19, 3), (16, 18)])
def test_column_line_hold_is_the_shortest(tmp_path, worse, milder):
    cycles = trim_make.plan()
    cycles[worse]["hold"] = 0.12
    cycles[milder]["hold"] = 0.2
    assert measured(tmp_path, cycles)["clen_hold_min_ps"] == pytest.approx(120.0, abs=0.5)


# WLEN rises 1.52 ns after the edge in the read at edge 4 and 0.9 ns after it in the write
@pytest.mark.parametrize("read_at, write_at", [(1.42, 0.6), (1.22, 0.8)])
def test_column_line_lead_is_the_shortest(tmp_path, read_at, write_at):
    cycles = trim_make.plan()
    cycles[4]["clen_at"] = read_at
    cycles[19]["clen_at"] = write_at
    assert measured(tmp_path, cycles)["clen_lead_min_ps"] == pytest.approx(100.0, abs=0.5)


def test_column_lines_released_before_the_word_line_fail(tmp_path):
    cycles = trim_make.plan()
    cycles[9]["clen_at"] = 2.0
    with pytest.raises(trim.TrimError, match="CLEN was low"):
        measured(tmp_path, cycles)


@pytest.mark.parametrize("drop_code3, drop_code12", [(7.0, 4.0), (4.0, 7.0)])
def test_differential_step_is_the_smallest(tmp_path, drop_code3, drop_code12):
    cycles = trim_make.plan()
    cycles[5]["dv"] -= drop_code3
    cycles[14]["dv"] -= drop_code12
    values = measured(tmp_path, cycles)
    assert values["dv_step_min_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["dv_step_max_mv"] == pytest.approx(17.0, abs=0.01)


# WORD LINE CUT

def test_sense_before_the_word_line_falls_is_negative(tmp_path):
    cycles = trim_make.plan()
    cycles[9]["sae_after"] = 0.02
    assert measured(tmp_path, cycles)["t_wl_sae_min_ps"] == pytest.approx(-86.667, abs=0.01)


@pytest.mark.parametrize("worse, milder", [(4, 17), (17, 4), (20, 2)])
def test_word_line_cut_is_the_shortest(tmp_path, worse, milder):
    cycles = trim_make.plan()
    cycles[worse]["sae_after"] = 0.15
    cycles[milder]["sae_after"] = 0.2
    assert measured(tmp_path, cycles)["t_wl_sae_min_ps"] == pytest.approx(43.333, abs=0.01)


def test_runt_word_line_is_left_out(tmp_path):
    cycles = trim_make.plan()
    cycles[2].update(wl_peak=0.25, sae_after=0.02)
    values = measured(tmp_path, cycles)
    assert values["wl_pulses"] == 18
    assert values["t_wl_sae_min_ps"] == pytest.approx(143.333, abs=0.01)


def test_no_word_line_pulse_fails(tmp_path):
    cycles = trim_make.plan()
    for settings in cycles.values():
        if "code" in settings:
            settings["wl_peak"] = 0.25
    with pytest.raises(trim.TrimError, match="never rose"):
        measured(tmp_path, cycles)


def test_word_line_left_high_fails(tmp_path):
    cycles = trim_make.plan()
    cycles[12]["wl_stays"] = True
    with pytest.raises(trim.TrimError, match="stayed high"):
        measured(tmp_path, cycles)


@pytest.mark.parametrize("larger, smaller", [(5, 14), (14, 5)])
def test_kickback_is_the_largest(tmp_path, larger, smaller):
    cycles = trim_make.plan()
    cycles[larger]["kick"] = 300.0
    cycles[smaller]["kick"] = 120.0
    assert measured(tmp_path, cycles)["kick_max_mv"] == pytest.approx(300.0, abs=0.01)


# SEARCH

def test_search_takes_the_first_failure_from_the_top(tmp_path):
    cycles = trim_make.plan()
    cycles[10]["passes"] = False
    cycles[4]["passes"] = True
    values = measured(tmp_path, cycles)
    assert values["first_fail_code"] == 8
    assert values["chosen_code"] == 12
    assert values["dv_chosen_mv"] == pytest.approx(160.0, abs=0.01)


def test_search_clamps_at_code_15(tmp_path):
    cycles = trim_make.plan()
    cycles[15]["passes"] = False
    values = measured(tmp_path, cycles)
    assert values["first_fail_code"] == 13
    assert values["chosen_code"] == 15


def test_search_without_a_failure_settles_on_3(tmp_path):
    cycles = trim_make.plan()
    for settings in cycles.values():
        if "code" in settings:
            settings["passes"] = True
    values = measured(tmp_path, cycles)
    assert values["first_fail_code"] == -1
    assert values["chosen_code"] == 3
    assert values["dv_chosen_mv"] == pytest.approx(70.0, abs=0.01)


# EDGE ORDER

@pytest.mark.parametrize("changes, early", [
    ({6: {"delay": -0.3}}, 1),
    ({6: {"sae_after": -0.05}}, 1),
    ({9: {"rwl_after": -0.2}}, 1),
    ({6: {"delay": -0.3}, 20: {"rwl_after": -0.2}}, 2),
])
def test_out_of_order_reads_are_counted(tmp_path, changes, early):
    cycles = trim_make.plan()
    for edge, settings in changes.items():
        cycles[edge].update(settings)
    assert measured(tmp_path, cycles)["sae_early"] == early


def test_wden_during_precharge_fails(tmp_path):
    cycles = trim_make.plan()
    cycles[19]["wden_at"] = 0.5
    with pytest.raises(trim.TrimError, match="precharge"):
        measured(tmp_path, cycles)


def test_wden_just_after_precharge_passes(tmp_path):
    cycles = trim_make.plan()
    cycles[19]["wden_at"] = 0.85
    values = measured(tmp_path, cycles)
    assert values["t_wden_ns"] == pytest.approx(1.28, abs=1e-3)
    assert values["t_write_ns"] == pytest.approx(1.2, abs=1e-3)


def test_enables_in_idle_cycles_are_counted(tmp_path):
    cycles = trim_make.plan()
    cycles[0] = {"pulse": ["wden", "rwl"]}
    cycles[21] = {"pulse": ["sae", "rdone"]}
    assert measured(tmp_path, cycles)["idle_edges"] == 3


# POST ON RAW FILES

def test_post_prints_every_figure(cases, tmp_path):
    result = run_post(tmp_path, cases / "nominal.raw")
    assert result.returncode == 0, result.stderr
    values = posts.figures(result.stdout)
    check(values, NOMINAL)
    assert len(values) == len(trim.measure(cases / "nominal.raw"))


@pytest.mark.parametrize("case", ["truncated.raw", "garbled.raw", "not_finite.raw",
                                  "missing_vector.raw", "short_run.raw"])
def test_bad_file_fails(cases, case, tmp_path):
    with pytest.raises((rawfile.RawError, trim.TrimError)):
        trim.measure(cases / case)
    result = run_post(tmp_path, cases / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ")


def test_post_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_post_fails_without_its_folder(cases, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    (tmp_path / trim.RAW_NAME).write_bytes((cases / "nominal.raw").read_bytes())
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
