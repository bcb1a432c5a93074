#!/usr/bin/env python3
"""Yosys JSON gate netlist to a SPICE subcircuit on the kit's transistor-level standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path

TOOL = "logic/netlist_to_spice.py"
POWER_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}
OTHER_SUPPLY_PINS = {"KAPWR", "LOWLVPWR", "VPWRIN"}
CONSTANTS = {"1": "vccd", "0": "vssd"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class NetlistError(Exception):
    pass


class Cell:
    def __init__(self, name, pins, gate_pins):
        self.name = name
        self.pins = pins
        self.gate_pins = gate_pins

    def may_stay_open(self, pin):
        # Only a pin that reaches no MOS gate is an output the netlist can leave unused (the
        # spare HI or LO of a tie cell). An input left out would float a gate, and the extra
        # supplies of the low-power cells have no rail here.
        return pin not in self.gate_pins and pin not in OTHER_SUPPLY_PINS


# kit library

def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("library starts with a continuation line")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_library(text):
    cells = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("library: .subckt without a name")
            if current is not None:
                raise NetlistError(f"library: .subckt {words[1]} inside {current.name}")
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Cell(words[1], pins, set())
            cells[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm" and len(words) > 5 and "fet" in words[5]:
            current.gate_pins.add(words[2])
    if current is not None:
        raise NetlistError(f"library: .subckt {current.name} has no .ends")
    if not cells:
        raise NetlistError("library holds no .subckt")
    return cells


# Yosys netlist

def read_netlist(text, top=None):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist is not JSON: {error}") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("netlist has no modules")

    if top is None:
        marked = [name for name, module in modules.items()
                  if int(module.get("attributes", {}).get("top", "0"), 2)]
        if len(marked) == 1:
            top = marked[0]
        elif len(modules) == 1:
            top = next(iter(modules))
        else:
            raise NetlistError(f"netlist has modules {sorted(modules)} and no single top, give --top")
    if top not in modules:
        raise NetlistError(f"netlist has no module {top}")

    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    return top, module


def port_bits(name, port):
    bits = port.get("bits")
    if not NAME.match(name):
        raise NetlistError(f"port {name!r} is not a SPICE node name")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"port {name} has no bits")
    if len(bits) == 1:
        return [(name, bits[0])]
    offset = port.get("offset", 0)
    width = len(bits)
    if port.get("upto"):
        return [(f"{name}{offset + width - 1 - index}", bit) for index, bit in enumerate(bits)]
    return [(f"{name}{offset + index}", bit) for index, bit in enumerate(bits)]


def internal_names(module, taken):
    # readable names for public wires, n<bit> for the rest
    names = {}
    for wire, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name", 1) or not isinstance(net.get("bits"), list):
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", wire).strip("_") or "n"
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = base if len(bits) == 1 else f"{base}_{net.get('offset', 0) + index}"
            if name.lower() not in taken:
                names[bit] = name
                taken.add(name.lower())
    return names


# conversion

def convert(module_name, module, library, source="netlist"):
    supplies = ["vccd", "vssd"]
    pins = []
    net = {}
    ties = []

    for port, description in module["ports"].items():
        if description.get("direction") not in ("input", "output", "inout"):
            raise NetlistError(f"port {port} has no direction")
        for pin, bit in port_bits(port, description):
            if pin.lower() in {name.lower() for name in pins + supplies}:
                raise NetlistError(f"port pin {pin} is named twice")
            pins.append(pin)
            if bit in CONSTANTS:
                ties.append((pin, CONSTANTS[bit]))
            elif not isinstance(bit, int):
                raise NetlistError(f"port pin {pin} is {bit!r}")
            elif bit in net:
                ties.append((pin, net[bit]))
            else:
                net[bit] = pin

    taken = {name.lower() for name in pins + supplies}
    hidden = internal_names(module, taken)

    def node(bit, where):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is {bit!r}, not a net")
        if bit not in net:
            name = hidden.get(bit, f"n{bit}")
            if name.lower() in taken and bit not in hidden:
                raise NetlistError(f"net name {name} for bit {bit} is taken")
            taken.add(name.lower())
            net[bit] = name
        return net[bit]

    lines = [
        f"* generated by {TOOL} from {source}, do not edit",
        f".subckt {module_name} {' '.join(pins + supplies)}",
    ]

    for index, (instance, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type")
        connections = cell.get("connections")
        if not isinstance(kind, str) or not isinstance(connections, dict):
            raise NetlistError(f"cell {instance} has no type or connections")
        if kind not in library:
            raise NetlistError(f"cell {instance} is a {kind}, which the library does not hold")
        master = library[kind]

        unknown = sorted(set(connections) - set(master.pins))
        if unknown:
            raise NetlistError(f"cell {instance} ({kind}) connects {', '.join(unknown)}, "
                               f"which {kind} does not have")

        nodes = []
        for pin in master.pins:
            where = f"pin {pin} of cell {instance} ({kind})"
            if pin in POWER_PINS:
                if pin in connections:
                    raise NetlistError(f"{where} is a supply pin that the netlist connects")
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"{where} has {bits!r}, not one bit")
                nodes.append(node(bits[0], where))
            elif master.may_stay_open(pin):
                nodes.append(f"open_{index}_{pin}".lower())
            else:
                raise NetlistError(f"{where} is not connected in the netlist")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    # ports with a constant or another port's net
    for pin, target in ties:
        lines.append(f"vtie_{pin} {pin} {target} 0")

    lines.append(f".ends {module_name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("library", type=Path, help="SPICE library of the cells")
    parser.add_argument("output", type=Path, help="SPICE subcircuit to write")
    parser.add_argument("--top", help="module to convert (default: the netlist's top)")
    args = parser.parse_args(argv)

    try:
        try:
            netlist_text = args.netlist.read_text()
            library_text = args.library.read_text()
        except OSError as error:
            raise NetlistError(str(error)) from None
        library = read_library(library_text)
        name, module = read_netlist(netlist_text, args.top)
        text = convert(name, module, library, source=str(args.netlist))
    except NetlistError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
