import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_power  # noqa: E402

VCD = """$timescale 1ps $end
$scope module logic_power_tb $end
$scope module dut $end
$scope module ctrl $end
$var wire 1 ! RD $end
$var wire 2 " HSEL [1:0] $end
$upscope $end
$upscope $end
$upscope $end
#0
0!
b1 "
#1000
1!
b10 "
#2000
0!
b10 "
"""


def test_toggles_count_bits_of_a_bus(tmp_path):
    vcd = tmp_path / "window.vcd"
    vcd.write_text(VCD)
    counts = logic_power.toggles(vcd, "logic_power_tb.dut.ctrl", ["RD", "HSEL0", "HSEL1", "WR"])
    assert counts == {"RD": 2, "HSEL0": 1, "HSEL1": 1, "WR": 0}


def test_items_take_the_lines_out_of_their_drivers():
    cells = {
        "xclock": ("sky130_fd_sc_hd__clkbuf_2", {"A": "CLK", "X": "CLK_BUFFERED"}),
        "core/g1": ("sky130_fd_sc_hd__dlclkp_1", {"CLK": "core/CLK", "GATE": "core/e", "GCLK": "core/row_clock"}),
        "core/f1": ("sky130_fd_sc_hd__dfrtp_1", {"CLK": "core/row_clock", "Q": "core/WR"}),
        "core/l1": ("sky130_fd_sc_hd__dlrtn_1", {"GATE_N": "core/gate_n", "Q": "core/DIN[3]"}),
        "core/row_latch.gate": ("sky130_fd_sc_hd__or2b_1", {"A": "core/CLK", "B_N": "core/e", "X": "core/gate_n"}),
        "core/n1": ("sky130_fd_sc_hd__nand2_1", {"A": "core/a", "B": "core/b", "Y": "core/e"}),
    }
    power = {"xclock": (1e-6, 4e-6, 0.0), "core/g1": (2e-6, 1e-6, 0.0),
             "core/f1": (3e-6, 2.5e-6, 1e-9), "core/l1": (1.5e-6, 3e-6, 0.0),
             "core/row_latch.gate": (0.4e-6, 0.2e-6, 0.0), "core/n1": (0.5e-6, 0.25e-6, 0.0)}
    items, leakage = logic_power.breakdown(cells, power, {"WR": 2.0, "DIN3": 1.0})
    assert items["RD and WR flops"] == pytest.approx(3.0)
    assert items["RD and WR outputs inside the logic"] == pytest.approx(0.5)
    assert items["DIN latches"] == pytest.approx(1.5)
    assert items["DIN outputs inside the logic"] == pytest.approx(2.0)
    assert items["gate of the row latches"] == pytest.approx(0.6)
    assert items["output lines"] == pytest.approx(3.0)
    assert items["clock gate of row_clock"] == pytest.approx(2.0)
    assert items["combinational logic"] == pytest.approx(0.75)
    assert leakage == pytest.approx(1e-3)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_row_lines_carry_wire_and_driver_gates():
    loads = logic_power.line_loads()
    wire, gate = loads["ROW0"]
    assert wire == pytest.approx(0.2 * (10.0 + 0.5 * 2.1))
    assert gate == pytest.approx(1.27 * 2 + 1.05 * 0.42)
    assert loads["CLK_BUFFERED"][0] > 0 and loads["CLK_BUFFERED"][1] > 0
