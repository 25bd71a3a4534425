import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit_cells  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "parts" / "sopclasram_cells.toml"


def test_cells_not_listed_as_extracted():
    gaps = kit_cells.missing(CASES / "kit_cells.toml", [CASES / "kit_cells.spice"])
    assert [cell for cell, _ in gaps] == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand2_1"]


def test_bench_list_must_hold_the_cells():
    gaps = kit_cells.missing(CASES / "kit_cells.toml", [CASES / "kit_cells.spice"], bench="model")
    assert [cell for cell, _ in gaps] == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1",
                                          "sky130_fd_sc_hd__nand2_1"]


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text((CASES / "kit_cells.toml").read_text()[:60] + "\n[[cell\n")
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.missing(config, [CASES / "kit_cells.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.missing(CASES / "kit_cells.toml", [tmp_path / "absent.spice"])


# THE PROJECT
# Every kit cell of the macro and of its benches is simulated as its extracted layout.
def test_macro_and_benches_listed():
    files = [ROOT / "circuits" / "sopclasram.spice", ROOT / "build" / "sopc_ctrl.spice"]
    files += sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp"))
    assert kit_cells.missing(CONFIG, files) == []


def test_listed_schematics_place_no_kit_cell():
    """The sign-off gives a kit cell inside a listed schematic the kit's SPICE, so a block
    that places kit cells must be included by the benches and not listed."""
    data = tomllib.loads(CONFIG.read_text())
    schematics = [ROOT / cell["schematic"] for cell in data["cell"] if cell.get("schematic")]
    assert kit_cells.placed(schematics) == {}


def test_model_bench_listed():
    source = (ROOT / "tools" / "model_bench.py").read_text()
    own = set(re.findall(r"sky130_fd_sc_hd__\w+", source))
    files = [ROOT / "benches" / "trim.sp", ROOT / "benches" / "sa_offset.sp"] + sorted((ROOT / "cells").glob("*.spice"))
    wanted = set(kit_cells.placed(files)) | own
    listed = kit_cells.extracted(CONFIG) & kit_cells.bench_cells(CONFIG, "model")
    assert sorted(wanted - listed) == []


def test_tracking_bench_listed():
    files = [ROOT / "benches" / "trim.sp"] + sorted((ROOT / "cells").glob("*.spice"))
    wanted = set(kit_cells.placed(files))
    listed = kit_cells.extracted(CONFIG) & kit_cells.bench_cells(CONFIG, "tracking")
    assert sorted(wanted - listed) == []
