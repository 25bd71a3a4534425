import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_bench  # noqa: E402
import model_make  # noqa: E402
import rawfile  # noqa: E402

SKEW = 60.0

# Known answer of the synthetic reads: the knee lies between codes 6 (10 mV) and 7 (100 mV),
# the growth is 150 mV over codes 12 to 15, and each code adds 10 ps.
ANCHOR = 6 + (SKEW - 10.0) / (100.0 - 10.0)
SLEW = 150.0 / (3 * 0.01)
EXPECTED = {
    "t_ck_wl_ns": 1.5,
    "t_rep_ns": 0.12,
    "t_dl0_ns": 0.8,
    "t_dl_step_ns": 0.01,
    "t_cut_ns": 0.5,
    "t_sae_ns": 0.9,
    "t_dead_ns": 0.12 + 0.8 + ANCHOR * 0.01 + 0.5 - SKEW / SLEW,
    "slew_mv_ns": SLEW,
    "v_skew_mv": SKEW,
    "t_sae_q_ns": 0.45,
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return model_make.write_cases(tmp_path_factory.mktemp("model"))


def reads_of(tmp_path, reads, codes, name="case.raw"):
    path = tmp_path / name
    path.write_bytes(model_make.raw_bytes(model_make.waveforms(reads)))
    return model_bench.slice_reads(path, codes)


def all_reads(cases):
    return (model_bench.slice_reads(cases / "coarse.raw", model_make.COARSE_CODES)
            + model_bench.slice_reads(cases / "knee.raw", model_make.KNEE_CODES))


# KNOWN ANSWERS

def test_parameters_of_the_synthetic_slice(cases):
    values = model_bench.parameters(all_reads(cases), SKEW)
    assert set(values) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert values[name] == pytest.approx(value, rel=1e-3, abs=1e-4), name


def test_differential_read_at_each_code(cases):
    for read in all_reads(cases):
        assert read["dv_mv"] == pytest.approx(model_make.DV[read["code"]], abs=0.1), read["code"]
        assert read["full"] == (read["code"] >= model_make.FULL_FROM)


def test_coarse_reads_ask_for_the_codes_inside_the_knee(cases):
    coarse = model_bench.slice_reads(cases / "coarse.raw", model_make.COARSE_CODES)
    assert model_bench.knee(coarse, SKEW) == (6, 9)
    assert model_bench.knee_codes(coarse, SKEW) == [7, 8]
    assert model_bench.knee_codes(all_reads(cases), SKEW) == []


def test_knee_without_a_failing_code(cases):
    reads = all_reads(cases)
    assert model_bench.knee(reads, 1.0) == (None, 0)
    values = model_bench.parameters(reads, 1.0)
    assert values["t_dead_ns"] == pytest.approx(0.12 + 0.8 + 0.5 - 5.0 / SLEW, rel=1e-4)


def test_model_meets_the_slice_at_the_knee(cases):
    values = model_bench.parameters(all_reads(cases), SKEW)
    pulse = values["t_rep_ns"] + values["t_dl0_ns"] + ANCHOR * values["t_dl_step_ns"] + values["t_cut_ns"]
    assert values["slew_mv_ns"] * (pulse - values["t_dead_ns"]) == pytest.approx(SKEW, rel=1e-6)


def test_parameter_file_holds_every_define(cases):
    text = model_bench.params_text(model_bench.parameters(all_reads(cases), SKEW))
    defines = [line.split()[1] for line in text.splitlines()]
    assert defines == [define for define, _ in model_bench.CONTRACT]
    assert all(line.startswith("`define SOPC_") for line in text.splitlines())


# SWAPPED EDGES

def test_blb_falling_gives_a_negative_differential(tmp_path):
    reads = model_make.coarse_plan()
    reads[4]["falls"] = "blb"
    measured = reads_of(tmp_path, reads, model_make.COARSE_CODES)
    assert measured[4]["dv_mv"] == pytest.approx(-300.0, abs=0.1)


def test_sae_ahead_of_saein_fails(tmp_path):
    reads = model_make.coarse_plan()
    reads[2]["sae_first"] = True
    with pytest.raises(model_bench.ModelBenchError, match="out of order in the read at code 3"):
        reads_of(tmp_path, reads, model_make.COARSE_CODES)


def test_q_that_never_rises_fails(tmp_path):
    reads = model_make.coarse_plan()
    reads[0]["q_rises"] = False
    measured = reads_of(tmp_path, reads, model_make.COARSE_CODES)
    with pytest.raises(model_bench.ModelBenchError, match="Q did not rise"):
        model_bench.parameters(measured, SKEW)


def test_differential_that_shrinks_at_the_top_fails(tmp_path):
    reads = model_make.coarse_plan()
    reads[0]["dv"] = 500.0
    measured = reads_of(tmp_path, reads, model_make.COARSE_CODES)
    with pytest.raises(model_bench.ModelBenchError, match="does not grow from code 12 to code 15"):
        model_bench.parameters(measured, SKEW)


def test_supply_is_the_clock_level_and_not_its_overshoot(tmp_path):
    rows = model_make.waveforms(model_make.coarse_plan())
    clock, word_line = 1 + model_make.NODES.index("clk"), 1 + model_make.NODES.index("wl0")
    rising = np.flatnonzero(np.diff(rows[:, clock]) > 0.5) + 1
    rows[rising, clock] += 0.075
    rows[:, word_line] *= 0.93
    path = tmp_path / "overshoot.raw"
    path.write_bytes(model_make.raw_bytes(rows))
    assert model_bench.Waves(path).vdd == pytest.approx(model_make.VDD, abs=1e-3)
    measured = model_bench.slice_reads(path, model_make.COARSE_CODES)
    assert [read["full"] for read in measured] == [True, False, False, False, True, True]


def test_no_full_word_line_fails(tmp_path):
    reads = [dict(read, full=False) for read in model_make.coarse_plan()]
    measured = reads_of(tmp_path, reads, model_make.COARSE_CODES)
    with pytest.raises(model_bench.ModelBenchError, match="full swing"):
        model_bench.parameters(measured, SKEW)


# BROKEN FILES

def test_truncated_raw_file_fails(cases):
    with pytest.raises(rawfile.RawError):
        model_bench.slice_reads(cases / "truncated.raw", model_make.COARSE_CODES)


def test_short_run_fails(cases):
    with pytest.raises(model_bench.ModelBenchError, match="ended early"):
        model_bench.slice_reads(cases / "short_run.raw", model_make.COARSE_CODES)


def test_more_reads_than_the_file_holds_fail(cases):
    with pytest.raises(model_bench.ModelBenchError, match="ended early"):
        model_bench.slice_reads(cases / "knee.raw", model_make.COARSE_CODES)


def test_bench_without_its_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


# DECKS

def test_stimulus_sets_each_code_for_its_own_edge():
    lines, stop_ns = model_bench.stimulus([5, 10])
    sources = {line.split()[0]: line for line in lines if line.startswith("vt")}
    assert sources["vt0"] == "vt0 t0_src 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)"
    assert sources["vt1"] == "vt1 t1_src 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)"
    assert sources["vt2"] == "vt2 t2_src 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)"
    assert sources["vt3"] == "vt3 t3_src 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)"
    assert stop_ns == 120


def test_slice_is_the_trim_bench_circuit():
    circuit = model_bench.slice_circuit()
    assert circuit[0] == "* SELF-TIMING"
    assert any(line.startswith("xsa sap san sae high rstb q ") for line in circuit)
    assert not any(line.startswith((".control", ".options", "vclk")) for line in circuit)


def test_step_is_printed_in_picoseconds(cases):
    reads = all_reads(cases)
    figures = dict(model_bench.slice_figures(reads, model_bench.parameters(reads, SKEW)))
    assert figures["t_dl_step_ps"] == pytest.approx(10.0, rel=1e-3)
    assert figures["slice_first_fail_code"] == 6
    assert figures["dv_code15_mv"] == pytest.approx(750.0, abs=0.1)


# CALRD THRESHOLD

def test_clean_flip_lies_between_its_neighbours():
    differential = [0.040 + 0.001 * step for step in range(20)]
    decision = [value > 0.0505 for value in differential]
    assert model_bench.flip(differential, decision) == pytest.approx(0.0505)


def test_alternating_decisions_give_the_middle_of_their_band():
    differential = [0.040 + 0.0005 * step for step in range(40)]
    decision = [value > 0.052 or (value > 0.049 and step % 2 == 1) for step, value in enumerate(differential)]
    low = min(value for value, one in zip(differential, decision) if one)
    high = max(value for value, one in zip(differential, decision) if not one)
    assert high > low
    assert model_bench.flip(differential, decision) == pytest.approx(0.5 * (low + high))


def test_wide_band_of_alternating_decisions_fails():
    differential = [0.030 + 0.0005 * step for step in range(60)]
    decision = [value > 0.050 or (value > 0.040 and step % 2 == 1) for step, value in enumerate(differential)]
    with pytest.raises(model_bench.ModelBenchError, match="alternate over"):
        model_bench.flip(differential, decision)


def test_flip_outside_the_ramp_fails():
    differential = [0.040 + 0.001 * step for step in range(20)]
    with pytest.raises(model_bench.ModelBenchError, match="not inside"):
        model_bench.flip(differential, [True] * 20)
