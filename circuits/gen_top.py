#!/usr/bin/env python3
"""Types out circuits/sopclasram.spice, the macro's top netlist."""

import argparse
from pathlib import Path

ROWS, COLUMNS, BITS = 16, 16, 8
KIT = "sky130_fd_sc_hd__"


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width))


# The synthesised netlist is written with its ports in this order.
CTRL_PORTS = (f"CLK RST_N CE WE {bus('A', 5)} {bus('D', 8)} {bus('Q', 8)} {bus('ROW', ROWS)} ACC_NEXT RD WR RSTB "
              f"{bus('HSEL', 2)} {bus('DIN', 8)} CALRD CAL_DONE CAL_FAIL {bus('CAL_CODE', 4)}")


# Supply of each power group in the variant with split supplies. The write select gates
# belong to the array group and the read select gates to the column group, with the
# lines that they drive. The self-timing is split into the timer, the replica with both
# delay lines, and the word line drivers.
GROUPS = {"array": "VDD_ARRAY", "column": "VDD_COLUMN", "timer": "VDD_TIMER", "chains": "VDD_CHAINS",
          "wordline": "VDD_WORDLINE", "logic": "VDD_LOGIC"}


# FLOOR PLAN
# The periphery sits below the array across its width, the word line drivers in a column
# to its left, and the logic, timer, replica and delay lines in the corner below that
# column. Lengths run from a block's pin in the corner to the far end of the line. Each Q
# pin sits on the lower edge under its own slice, and the search reads Q through a gate
# in the slice that CAL_DONE closes, so a user read swings no line across the array.
CELL_WIDTH_UM = 9.3
ROW_PITCH_UM = 2.1
ARRAY_WIDTH_UM = COLUMNS * CELL_WIDTH_UM
ARRAY_HEIGHT_UM = ROWS * ROW_PITCH_UM
CORNER_UM = 10.0                 # from a pin in the corner to the edge of the periphery or the driver column
LOGIC_CLOCK_UM = 150.0           # a tree through the logic's core to its 9 clock pins, and on to the timer
CLOCK_BUFFER = "clkbuf_4"        # clkbuf_2 adds about 90 ps to every access at ss

# Extracted rates of the drawn array. A bitline carries 6.5 fF to 6.9 fF over 33.6 um of
# met2 and a word line 37.8 fF over 149 um of met1.
RATE_FF_PER_UM = {"met1": 0.25, "met2": 0.2}


def across(net):
    return [(net, CORNER_UM + ARRAY_WIDTH_UM)]


def inside_corner(nets, length):
    return [(net, length) for net in nets.split()]


def to_slice(name):
    return [(f"{name}{bit}", CORNER_UM + (2 * bit + 1) * CELL_WIDTH_UM) for bit in range(BITS)]


# WIRE ESTIMATES
# Each row is the lines it names, their lengths in um, the layer and the route.
WIRES = (
    (across("PRE_N"), "met2", "runs the width of the array to the precharge pairs"),
    (across("CLEN"), "met2", "runs the width of the array to the column line drivers"),
    (across("SAE"), "met2", "runs the width of the array to the sense amplifiers"),
    (across("WDEN"), "met2", "runs the width of the array to the write drivers"),
    (across("RSEL0_N") + across("RSEL1_N"), "met2", "run the width of the array to the read mux of every slice"),
    (across("WSEL0") + across("WSEL1"), "met2", "run the width of the array to the column line and write drivers"),
    (across("CALRD"), "met2", "runs the width of the array to the sense amplifiers"),
    ([("RSTB", 2 * CORNER_UM + ARRAY_WIDTH_UM)], "met2", "runs the width of the array to the sense amplifiers and back to the timer"),
    (to_slice("DIN"), "met2", "each run from the logic to the write driver and column line drivers of its slice"),
    (inside_corner(bus("Q", 8), CORNER_UM), "met2", "each run from the sense amplifier to its pin below the slice"),
    (to_slice("SEARCH_Q"), "met2", "each run from the search gate of its slice back to the logic"),
    (across("CAL_DONE"), "met2", "runs the width of the array to the search gates"),
    ([(f"ROW{row}", CORNER_UM + (row + 0.5) * ROW_PITCH_UM) for row in range(ROWS)], "met2",
     "each run up the driver column to the driver of its row"),
    ([("WLEN", CORNER_UM + ARRAY_HEIGHT_UM)], "met2", "runs the height of the driver column into all 16 drivers"),
    (inside_corner(bus("CAL_CODE", 4), 40.0), "met2", "run from the logic to the trimmed delay line and the pins"),
    (inside_corner("CLK", 20.0), "met2", "runs from the pin to the clock buffer"),
    (inside_corner("CLK_BUFFERED", LOGIC_CLOCK_UM), "met2", "reaches the clock pins of the logic and the timer"),
    (inside_corner("RD WR", 30.0), "met2", "run from the logic to the timer and the column select gates"),
    (inside_corner("ACC_NEXT", 20.0), "met2", "runs from the logic to the timer's clock gate"),
    (inside_corner(bus("HSEL", 2), 20.0), "met2", "run from the logic to the column select gates"),
)


def wire_table():
    """(net, length in um, layer, capacitance in fF, route) for every estimated line."""
    return [(net, length, layer, length * RATE_FF_PER_UM[layer], route)
            for lines, layer, route in WIRES for net, length in lines]


def wire_lines():
    for lines, layer, route in WIRES:
        lengths = sorted({length for _, length in lines})
        if len(lengths) == 1:
            span = f"{lengths[0]:.4g} um"
        else:
            span = f"{lengths[0]:.4g} um to {lengths[-1]:.4g} um"
        names = [net for net, _ in lines]
        names = " and ".join(names) if len(names) < 3 else f"{names[0]} to {names[-1]}"
        yield f"* {names} {route}, {span} of {layer} at {RATE_FF_PER_UM[layer]} fF/um"
        for net, length in lines:
            yield f"cw_{net.lower()} {net} VSS {length * RATE_FF_PER_UM[layer]:.3g}f"


def kit_gate(instance, cell, inputs, output, supply="VDD"):
    return f"{instance} {' '.join(inputs)} VSS VSS {supply} {supply} {output} {KIT}{cell}"


def lines(groups=False):
    supply = GROUPS if groups else dict.fromkeys(GROUPS, "VDD")
    name = "sopclasram_groups" if groups else "sopclasram"
    supplies = " ".join(GROUPS.values()) if groups else "VDD"
    pins = f"CLK RST_N CE WE {bus('A', 5)} {bus('D', 8)} {bus('Q', 8)} CAL_DONE CAL_FAIL {bus('CAL_CODE', 4)} {supplies} VSS"
    array_lines = f"{bus('WL', ROWS)} {bus('BL', COLUMNS)} {bus('BLB', COLUMNS)} {bus('CL', COLUMNS)} {bus('CLB', COLUMNS)}"
    array, column, timer, chains, wordline, logic = (supply[group] for group in GROUPS)
    yield "* generated by circuits/gen_top.py; do not edit"
    if groups:
        yield "* The macro of sopclasram.spice with a supply pin for each power group."
    yield ".include ../cells/sopc_array.spice"
    yield ".include ../cells/sopc_timing.spice"
    yield ".include ../build/sopc_ctrl.spice"
    yield ""
    yield f".subckt {name} {pins}"
    yield ""
    yield "* CLOCK BUFFER"
    yield "* The macro charges its own clock load, so the pin sees one buffer input."
    yield kit_gate("xclock", CLOCK_BUFFER, ["CLK"], "CLK_BUFFERED", logic)
    yield ""
    yield "* CONTROL LOGIC"
    ctrl_nets = {"CLK": "CLK_BUFFERED"} | {f"Q{bit}": f"SEARCH_Q{bit}" for bit in range(BITS)}
    yield f"xctrl {' '.join(ctrl_nets.get(port, port) for port in CTRL_PORTS.split())} {logic} VSS sopc_ctrl"
    yield ""
    yield "* COLUMN SELECTS"
    for half in range(2):
        yield kit_gate(f"xwsel{half}", "and2_4", [f"HSEL{half}", "WR"], f"WSEL{half}", array)
        # RD settles at clock to output, long before the read, so a nand2_2 turns the mux on in time
        yield kit_gate(f"xrsel{half}", "nand2_2", [f"HSEL{half}", "RD"], f"RSEL{half}_N", column)
    yield ""
    yield "* SELF-TIMING"
    yield f"xtiming CLK_BUFFERED ACC_NEXT RD WR RSTB RDONE SAEIN RMATCH PRE_N WLEN RWL WDEN CLEN SAE {timer} VSS sopc_timing"
    yield f"xreplica RWL RDONE {chains} VSS sopc_replica"
    yield f"xdelay RDONE {bus('CAL_CODE', 4)} RMATCH SAEIN {chains} VSS sopc_delay_line"
    yield ""
    yield "* WORD LINE DRIVERS"
    for row in range(ROWS):
        yield f"xwl{row} ROW{row} WLEN WL{row} {wordline} VSS sopc_wl_driver"
    yield ""
    yield "* ARRAY"
    yield f"xarray {array_lines} {array} VSS sopc_array"
    yield ""
    yield "* COLUMNS"
    for column_index in range(COLUMNS):
        bit, half = divmod(column_index, 2)
        yield f"xpre{column_index} BL{column_index} BLB{column_index} PRE_N {array} sopc_precharge"
        yield f"xcl{column_index} CL{column_index} CLB{column_index} DIN{bit} WSEL{half} CLEN {array} VSS sopc_cl_driver"
    yield ""
    yield "* BIT SLICES"
    for bit in range(BITS):
        pair = f"BL{2 * bit} BLB{2 * bit} BL{2 * bit + 1} BLB{2 * bit + 1}"
        yield f"xwd{bit} {pair} DIN{bit} WSEL0 WSEL1 WDEN {array} VSS sopc_write_driver"
        yield f"xmux{bit} {pair} RSEL0_N RSEL1_N SAP{bit} SAN{bit} {column} sopc_colmux"
        yield f"xsa{bit} SAP{bit} SAN{bit} SAE CALRD RSTB Q{bit} {column} VSS sopc_sense_amp"
        yield kit_gate(f"xsearch{bit}", "and2b_1", ["CAL_DONE", f"Q{bit}"], f"SEARCH_Q{bit}", column)
    yield ""
    yield "* WIRE ESTIMATES"
    yield from wire_lines()
    yield ""
    yield f".ends {name}"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ctrl-ports", action="store_true", help="print the port order of the synthesised logic")
    parser.add_argument("--wires", action="store_true", help="print the wire estimates as a table")
    parser.add_argument("--out", default=str(Path(__file__).parent), help="folder to write into")
    args = parser.parse_args()
    if args.ctrl_ports:
        print(CTRL_PORTS)
    elif args.wires:
        print("| line | length (um) | layer | C (fF) | route |\n|---|---|---|---|---|")
        for net, length, layer, capacitance, route in wire_table():
            print(f"| {net} | {length:.4g} | {layer} | {capacitance:.3g} | {route} |")
    else:
        Path(args.out, "sopclasram.spice").write_text("\n".join(lines()) + "\n")
        Path(args.out, "sopclasram_groups.spice").write_text("\n".join(lines(groups=True)) + "\n")
