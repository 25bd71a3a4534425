"""The timing configuration writes out the kind, kit and corners of the locked limits,
since including that file would run the specification's rows a second time."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sopclasram.limits.toml"
TIMING = ROOT / "signoff" / "sopclasram_timing.toml"
MAIN = ROOT / "signoff" / "sopclasram.toml"


def load(path):
    return tomllib.loads(path.read_text())


def test_timing_corners_are_the_locked_ones():
    assert load(TIMING)["corner"] == load(LIMITS)["corner"]


def test_timing_kind_kit_and_models_are_the_locked_ones():
    limits, timing = load(LIMITS), load(TIMING)
    assert (timing["kind"], timing["kit"], timing["models"]) == (limits["kind"], limits["kit"], limits["models"])


def test_timing_includes_no_limits_file():
    included = load(TIMING)["include"]
    assert not any(name.endswith(".limits.toml") for name in ([included] if isinstance(included, str) else included))


def test_each_own_row_and_fault_stands_once():
    rows = [row["name"] for path in (MAIN, TIMING) for row in load(path).get("spec", [])]
    faults = [fault["name"] for path in (MAIN, TIMING) for fault in load(path).get("fault", [])]
    assert len(rows) == len(set(rows)) and len(faults) == len(set(faults))
