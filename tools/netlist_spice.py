"""Writes the SPICE netlist of a Yosys-mapped sky130_fd_sc_hd design from its JSON."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
# Yosys gives a tie cell only the output it uses; the other one is left open.
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


class NetlistError(Exception):
    pass


def kit_ports(path):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", Path(path).read_text()):
        ports[match[1]] = match[2].split()
    return ports


def bit_names(module):
    """A node name for every bit: ports as NAME or NAMEi, other nets by their clearest name."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    taken = set(names.values())
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            plain = re.sub(r"\W", "_", name.lstrip("\\$")).strip("_") or "net"
            candidate = plain if len(net["bits"]) == 1 else f"{plain}_{index}"
            if net.get("hide_name") or candidate in taken:
                candidate = f"n{bit}"
            names[bit] = candidate
            taken.add(candidate)
    return names


def write(design, top, ports_of, stream, order=None):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    names = bit_names(module)
    pins = [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    if order:
        if sorted(order) != sorted(pins):
            raise NetlistError(f"the ports are {' '.join(pins)}, not the order given")
        pins = order
    if len(set(pins)) != len(pins):
        raise NetlistError("two ports of the design are one net; give each its own port")
    stream.write(f"* {top}, written by tools/netlist_spice.py from the Yosys netlist; do not edit\n")
    stream.write(f".subckt {top} {' '.join(pins)} VDD VSS\n")
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's SPICE does not define")
        nodes = []
        for pin in ports_of[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and pin in OPEN_OUTPUTS.get(kind, ()):
                nodes.append(f"open_{len(nodes)}_{re.sub(r'[^A-Za-z0-9_]', '_', name)}")
                continue
            if bits is None:
                raise NetlistError(f"cell {name} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1 or isinstance(bits[0], str):
                raise NetlistError(f"cell {name} ({kind}) pin {pin} is {bits}, not one net")
            nodes.append(names[bits[0]])
        label = f"g{number}" if cell.get("hide_name") else re.sub(r"\W", "_", name.lstrip("\\"))
        stream.write(f"x{label} {' '.join(nodes)} {kind}\n")
    stream.write(f".ends {top}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", help="the subcircuit's ports in this order, buses bit by bit as NAME0 NAME1 ...")
    args = parser.parse_args()
    try:
        design = json.loads(Path(args.json).read_text())
        ports_of = kit_ports(Path(os.environ["PDK_ROOT"], KIT_SPICE))
        with open(args.output + ".tmp", "w") as stream:
            write(design, args.top, ports_of, stream, args.ports.split() if args.ports else None)
        os.replace(args.output + ".tmp", args.output)
    except (OSError, KeyError, ValueError, NetlistError) as error:
        sys.exit(f"netlist_spice: {error}")


if __name__ == "__main__":
    main()
