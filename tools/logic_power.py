#!/usr/bin/env python3
"""Power of the control logic and its clock buffer on the power window, item by item."""

import argparse
import json
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "circuits"))
sys.path.insert(0, str(ROOT / "model"))

import gen_top  # noqa: E402
import top_pattern  # noqa: E402
from netlist_spice import KIT_SPICE, kit_ports  # noqa: E402
from run_model import MODEL_SOURCES  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
KIT_VERILOG = KIT / "libs.ref/sky130_fd_sc_hd/verilog"
KIT_LIBERTY = KIT / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
VDD = 1.8
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.svh"

# Gate charge of a full 1.8 V swing at tt, L = 0.15 um, source and drain on their rail,
# over the swing (ngspice, 10 um devices). Miller charge on a switching drain is left out.
GATE_FF_PER_UM = {"sky130_fd_pr__nfet_01v8": 1.27, "sky130_fd_pr__pfet_01v8": 1.05}

# The kit's models switch their gates without delay and their flops and latches after this
# one, so no capture races a gated clock.
FLOP_DELAY = "#0.1"


class PowerError(Exception):
    pass


# RECEIVER LOADS
def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(paths):
    """{name: (ports, [element tokens])} of every .subckt in the files."""
    found = {}
    for path in paths:
        current = None
        for line in spice_lines(path):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = tokens[1]
                found[current] = (tokens[2:], [])
            elif keyword == ".ends":
                current = None
            elif current and not keyword.startswith("."):
                found[current][1].append(tokens)
    return found


def liberty_pin_caps(path):
    """{cell: {pin: capacitance in fF}} from a Liberty file."""
    caps = defaultdict(dict)
    cell = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*cell \("sky130_fd_sc_hd__(\w+)"\)', line)
        if match:
            cell, pin = match.group(1), None
            continue
        match = re.match(r'\s*pin \("(\w+)"\)', line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r"\s*capacitance\s*:\s*([0-9.eE+-]+)", line)
        if match and cell and pin and pin not in caps[cell]:
            caps[cell][pin] = float(match.group(1)) * 1e3
    return caps


def element_parts(tokens):
    """Nodes, model or subcircuit, and parameters of an x element."""
    plain = [token for token in tokens[1:] if "=" not in token]
    parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
    return plain[:-1], plain[-1], parameters


class Loads:
    def __init__(self, cells, kit_order, pin_caps):
        self.cells = cells
        self.kit_order = kit_order
        self.pin_caps = pin_caps
        self.cache = {}

    def element(self, tokens, node):
        """Gate capacitance in fF that one element puts on a node."""
        if not tokens[0].lower().startswith("x"):
            return 0.0
        nodes, kind, parameters = element_parts(tokens)
        if kind in GATE_FF_PER_UM:
            if nodes[1] != node:
                return 0.0
            return GATE_FF_PER_UM[kind] * float(parameters["w"]) * float(parameters.get("m", 1))
        if kind.startswith(gen_top.KIT):
            cell = kind[len(gen_top.KIT):]
            return sum(self.pin_caps[cell].get(pin, 0.0)
                       for pin, net in zip(self.kit_order[kind], nodes) if net == node)
        if kind in self.cells:
            ports = self.cells[kind][0]
            return sum(self.pin(kind, port) for port, net in zip(ports, nodes) if net == node)
        raise PowerError(f"no definition of {kind}")

    def pin(self, cell, port):
        key = (cell, port)
        if key not in self.cache:
            self.cache[key] = sum(self.element(tokens, port) for tokens in self.cells[cell][1])
        return self.cache[key]


def top_receivers(top, loads, skip):
    """{net: (wire fF, gate fF)} inside the top subcircuit, leaving out the instances in skip."""
    wires = defaultdict(float)
    gates = defaultdict(float)
    for tokens in loads.cells[top][1]:
        name = tokens[0].lower()
        if name.startswith("c"):
            wires[tokens[1]] += spice_value(tokens[3]) * 1e15
        elif name.startswith("x") and name not in skip:
            nodes = element_parts(tokens)[0]
            for node in set(nodes):
                gates[node] += loads.element(tokens, node)
    return {net: (wires[net], gates[net]) for net in set(wires) | set(gates)}


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.lower())
    if not match:
        raise PowerError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def line_loads():
    """(wire fF, gate fF) on every line that the logic or its clock buffer drives."""
    netlist = ROOT / "circuits" / "sopclasram.spice"
    cells = subcircuits([netlist] + sorted((ROOT / "cells").glob("*.spice")))
    loads = Loads(cells, kit_ports(KIT.parent / KIT_SPICE), liberty_pin_caps(KIT_LIBERTY))
    receivers = top_receivers("sopclasram", loads, skip={"xctrl", "xclock"})
    driven = gen_top.CTRL_PORTS.split()[gen_top.CTRL_PORTS.split().index("ROW0"):] + ["CLK_BUFFERED"]
    return {net: receivers.get(net, (0.0, 0.0)) for net in driven}


# GATE-LEVEL NETLIST WITH THE CLOCK BUFFER
# The synthesised module is renamed and wrapped with the clock buffer under its own name,
# so the model of the macro instantiates the pair unchanged.
def wrapped_netlist(gates_json, gates_verilog):
    module = json.loads(Path(gates_json).read_text())["modules"]["sopc_ctrl"]
    text = Path(gates_verilog).read_text()
    text, count = re.subn(r"^module sopc_ctrl\(", "module sopc_ctrl_gates(", text, flags=re.MULTILINE)
    if count != 1:
        raise PowerError(f"no module sopc_ctrl in {gates_verilog}")
    declarations, connections = [], []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        span = f"[{width - 1}:0] " if width > 1 else ""
        declarations.append(f"  {port['direction']} {span}{name};")
        connections.append(f".{name}({'CLK_BUFFERED' if name == 'CLK' else name})")
    wrapper = ["module sopc_ctrl(" + ", ".join(module["ports"]) + ");", *declarations,
               "  wire CLK_BUFFERED;",
               f"  {gen_top.KIT}{gen_top.CLOCK_BUFFER} xclock (.A(CLK), .X(CLK_BUFFERED));",
               f"  sopc_ctrl_gates core ({', '.join(connections)});",
               "endmodule"]
    return "`timescale 1ns / 1ps\n" + text + "\n" + "\n".join(wrapper) + "\n"


# STIMULUS
# The sequencer of the whole-circuit bench: CE and WE high with A and D at 0 until
# CAL_DONE is seen at a falling edge, then the pattern one cycle a falling edge.
def bench(vcd):
    entries = top_pattern.cycles()
    words, reads = [], []
    for entry in entries:
        if entry is None:
            words.append("18'd0")
            reads.append("9'd0")
        else:
            data = entry.data if entry.write else 0
            words.append(f"{{1'b1, 1'b{int(entry.write)}, 5'd{entry.address}, 8'd{data}}}")
            reads.append(f"{{1'b{int(not entry.write)}, 8'd{entry.data}}}")
    start_ns, end_ns = top_pattern.power_window_ns(0.0)
    half = top_pattern.PERIOD_NS / 2
    return f"""`timescale 1ns / 1ps

module logic_power_tb;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] A = 5'd0;
    logic [7:0] D = 8'd0;
    logic [7:0] Q;
    logic       CAL_DONE;
    logic       CAL_FAIL;
    logic [3:0] CAL_CODE;

    sopclasram_model dut (.*);

    initial begin
        #{top_pattern.FIRST_EDGE_NS - top_pattern.PERIOD_NS};
        forever begin
            CLK = 1'b1;
            #{half};
            CLK = 1'b0;
            #{half};
        end
    end

    initial #{top_pattern.RESET_RELEASE_NS} RST_N = 1'b1;

    // PATTERN
    localparam int CYCLES = {len(entries)};
    logic [14:0] drive [CYCLES] = '{{{", ".join(words)}}};
    logic [8:0]  expect_read [CYCLES] = '{{{", ".join(reads)}}};
    int index = -1;
    int read_errors = 0;

    always @(negedge CLK) begin
        if (index > 0 && expect_read[index - 1][8] && Q !== expect_read[index - 1][7:0])
            read_errors++;
        if (index < 0) begin
            {{CE, WE, A, D}} = {{1'b1, 1'b1, 5'd0, 8'd0}};
            if (CAL_DONE === 1'b1)
                index = 0;
        end
        if (index >= 0) begin
            {{CE, WE, A, D}} = index < CYCLES ? drive[index] : 15'd0;
            index++;
        end
    end

    // WINDOW
    // The dump opens 1 ns ahead of the window's first edge and lasts the window, so it
    // holds each of its edges once.
    initial begin
        wait (index >= 0);
        #{half + start_ns - 1.0};
        $dumpfile("{vcd}");
        $dumpvars(0, dut.ctrl);
        #{end_ns - start_ns};
        $dumpflush;
        $display("cal_code %0d", CAL_CODE);
        $display("read errors %0d", read_errors);
        $finish;
    end

endmodule
"""


def simulate(work, netlist):
    sources = [str(PARAMETERS)] + [str(ROOT / source) for source in MODEL_SOURCES
                                   if not source.startswith("rtl/")]
    (work / "logic_power_tb.sv").write_text(bench("window.vcd"))
    image = work / "logic_power_tb.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={FLOP_DELAY}", "-s", "logic_power_tb",
               "-o", str(image), str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
               str(netlist)] + sources + [str(work / "logic_power_tb.sv")]
    run(command, work / "icarus.build.log", work)
    output = run(["vvp", "-n", str(image)], work / "icarus.log", work)
    match = re.search(r"^read errors (\d+)$", output, re.MULTILINE)
    if not match:
        raise PowerError(f"the gate-level run did not reach the window's end, see {work / 'icarus.log'}")
    if int(match.group(1)):
        raise PowerError(f"{match.group(1)} reads of the gate-level run were wrong")
    return work / "window.vcd"


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(" ".join(str(part) for part in command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


# POWER
# OpenSTA's per-instance power on the window's toggles, with each driven line loaded by
# its wire estimate and the gates behind it.
def sta_script(netlist, vcd, loads, report):
    lines = [f"read_liberty {KIT_LIBERTY}", f"read_verilog {netlist}", "link_design sopc_ctrl",
             f"create_clock -name CLK -period {top_pattern.PERIOD_NS} [get_ports CLK]",
             "set_propagated_clock [all_clocks]"]
    for net, (wire, gate) in sorted(loads.items()):
        target = "get_nets" if net == "CLK_BUFFERED" else "get_ports"
        port = re.sub(r"(\d+)$", r"[\1]", net)
        lines.append(f"set_load {(wire + gate) / 1e3:.6f} [{target} {{{port}}}]")
    lines += [f"read_vcd -scope logic_power_tb/dut/ctrl {vcd}",
              f"set out [open {report} w]",
              "foreach instance [get_cells -hierarchical *] {",
              "    if {[get_property $instance ref_name] eq \"sopc_ctrl_gates\"} continue",
              "    set nets {}",
              "    foreach pin [get_pins -of_objects $instance] {",
              "        set net [get_nets -of_objects $pin]",
              "        if {$net ne \"\" && $net ne \"NULL\"} {",
              "            lappend nets [get_property $pin lib_pin_name]=[get_full_name $net]",
              "        }",
              "    }",
              "    puts $out \"cell [get_full_name $instance] [get_property $instance ref_name] [join $nets]\"",
              "}",
              "close $out",
              f"report_power -digits 6 > {report}.total",
              f"report_power -instances [get_cells -hierarchical *] -digits 6 > {report}.instances"]
    return "\n".join(lines) + "\nexit\n"


def toggles(vcd, scope, names):
    """Value changes of each named wire of one scope over the dump, the first value not counted."""
    codes = {}
    path = []
    counts = defaultdict(int)
    last = {}
    for line in Path(vcd).read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "$scope":
            path.append(tokens[2])
        elif tokens[0] == "$upscope":
            path.pop()
        elif tokens[0] == "$var" and ".".join(path) == scope:
            name = tokens[4] + (tokens[5] if len(tokens) > 6 and tokens[5].startswith("[") else "")
            codes.setdefault(tokens[3], []).append(name)
        elif tokens[0][0] in "01xz" and tokens[0][1:] in codes:
            code, value = tokens[0][1:], tokens[0][0]
            if code in last and last[code] != value:
                for name in codes[code]:
                    counts[name] += 1
            last[code] = value
        elif tokens[0][0] == "b" and len(tokens) == 2 and tokens[1] in codes:
            code, value = tokens[1], tokens[0][1:]
            previous = last.get(code)
            if previous is not None:
                width = max(len(previous), len(value))
                old, new = previous.rjust(width, "0"), value.rjust(width, "0")
                for name in codes[code]:
                    base = name.split("[")[0]
                    for bit in range(width):
                        if old[width - 1 - bit] != new[width - 1 - bit]:
                            counts[f"{base}{bit}"] += 1
            last[code] = value
    return {name: counts.get(name, 0) for name in names}


def instance_power(path):
    """{instance: (internal, switching, leakage) in W} from report_power -instances."""
    power = {}
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 5 and re.fullmatch(r"[0-9.eE+-]+", tokens[0]):
            power[tokens[4].replace("\\", "")] = tuple(float(value) for value in tokens[:3])
    return power


def cell_pins(path):
    cells = {}
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0] == "cell":
            cells[tokens[1]] = (tokens[2], dict(token.split("=", 1) for token in tokens[3:]))
    return cells


# ITEMS
REGISTER_GROUPS = ((r"sync|RSTB", "reset synchroniser"), (r"RD|WR", "RD and WR"), (r"row|valid", "row address"),
                   (r"HSEL", "HSEL"), (r"DIN", "DIN"))


def register_group(output):
    for pattern, group in REGISTER_GROUPS:
        if re.fullmatch(rf"(core/)?({pattern})(\[\d+\])?", output):
            return group
    return "search"


def breakdown(cells, power, line_power):
    """{item: uW} and the leakage in uW."""
    items = defaultdict(float)
    leakage = 0.0
    for name, (kind, pins) in cells.items():
        if name not in power:
            raise PowerError(f"no power for {name}")
        internal, switching, leak = (value * 1e6 for value in power[name])
        leakage += leak
        cell = kind[len(gen_top.KIT):]
        output = pins.get("X") or pins.get("Q") or pins.get("GCLK") or pins.get("Y") or ""
        switching -= line_power.get(re.sub(r"\[(\d+)\]$", r"\1", output.split("/")[-1]), 0.0)
        if name == "xclock":
            items["clock buffer"] += internal
            items["CLK_BUFFERED: wire, timer and logic clock pins"] += switching
        elif cell.startswith("dlclkp"):
            gated = output.split("/")[-1]
            items[f"clock gate of {gated}"] += internal
            items[f"{gated}: flop clock pins"] += switching
        elif cell.startswith(("df", "dl")):
            group = register_group(output)
            items[f"{group} {'latches' if cell.startswith('dl') else 'flops'}"] += internal
            items[f"{group} outputs inside the logic"] += switching
        elif name.endswith("latch.gate"):
            items["gate of the row latches"] += internal + switching
        else:
            items["combinational logic"] += internal + switching
    for net, value in line_power.items():
        items["output lines" if net != "CLK_BUFFERED" else "unused"] += value
    items.pop("unused", None)
    return dict(items), leakage


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_power"))
    parser.add_argument("--json", default=str(ROOT / "build" / "sopc_ctrl.json"))
    parser.add_argument("--verilog", default=str(ROOT / "build" / "sopc_ctrl.v"))
    args = parser.parse_args(argv)
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        loads = line_loads()
        netlist = work / "sopc_ctrl_clocked.v"
        netlist.write_text(wrapped_netlist(args.json, args.verilog))
        vcd = simulate(work, netlist)
        report = work / "power"
        (work / "power.tcl").write_text(sta_script(netlist, vcd, loads, report))
        run(["sta", "-no_splash", "-exit", str(work / "power.tcl")], work / "sta.log", work)
        start_ns, end_ns = top_pattern.power_window_ns(0.0)
        outputs = [net for net in loads if net != "CLK_BUFFERED"]
        counts = toggles(vcd, "logic_power_tb.dut.ctrl", outputs)
        # Half the toggles are rises, each drawing C V^2 from the supply.
        line_power = {net: sum(loads[net]) * 1e-15 * VDD ** 2 * counts[net] / 2 / ((end_ns - start_ns) * 1e-9) * 1e6
                      for net in outputs}
        items, leakage = breakdown(cell_pins(report), instance_power(f"{report}.instances"), line_power)
    except (PowerError, OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"logic_power: {error}\n")
        return 1
    print("| item | uW |\n|---|---|")
    for item, value in sorted(items.items(), key=lambda pair: -pair[1]):
        if round(value, 2) == 0:
            continue
        print(f"| {item} | {value:.2f} |")
    print(f"| leakage | {leakage:.2f} |")
    print(f"logic_power_uw = {sum(items.values()) + leakage:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
