#!/usr/bin/env python3
"""Yosys JSON netlist to a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    """Return {cell name: [pin, ...]} from the .subckt lines of a SPICE file."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 3:
            raise NetlistError(f"{path}: .subckt line without ports: {line!r}")
        ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def read_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a JSON netlist ({error})") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: no modules")
    if top not in modules:
        raise NetlistError(f"{path}: module {top} not found")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    return module


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")) or "net"


def bit_names(port, width, offset):
    if width == 1:
        return [port]
    return [f"{port}{offset + index}" for index in range(width)]


def check_bit(bit, where):
    if isinstance(bit, bool) or not isinstance(bit, int):
        raise NetlistError(f"{where} is tied to constant {bit!r}; map it to a tie cell")


def name_nets(module):
    """Give every net bit one SPICE name: ports first, then public wires."""
    names = {}
    taken = set(SUPPLIES)

    def claim(bit, name):
        unique = name
        suffix = 1
        while unique.lower() in taken:
            unique = f"{name}_{suffix}"
            suffix += 1
        taken.add(unique.lower())
        names[bit] = unique

    port_names = []
    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for bit, name in zip(bits, bit_names(spice_name(port), len(bits), info.get("offset", 0))):
            check_bit(bit, f"port {name}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            if name.lower() in taken:
                raise NetlistError(f"port name {name} is used twice")
            claim(bit, name)
            port_names.append(name)

    public = sorted(
        (name, info) for name, info in module["netnames"].items() if not info.get("hide_name", 0)
    )
    for wire, info in public:
        bits = info.get("bits", [])
        for bit, name in zip(bits, bit_names(spice_name(wire), len(bits), info.get("offset", 0))):
            if isinstance(bit, int) and bit not in names:
                claim(bit, name)

    return names, port_names


def convert(module, top, cell_ports):
    names, port_names = name_nets(module)

    def net(bit, where):
        check_bit(bit, where)
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    lines = [f".subckt {top} {' '.join(port_names + list(SUPPLIES))}"]
    instances = set()
    for cell, info in module["cells"].items():
        kind = info.get("type")
        if kind not in cell_ports:
            raise NetlistError(f"cell {cell}: type {kind} is not a kit cell")
        connections = info.get("connections", {})
        pins = cell_ports[kind]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell}: {kind} has no pin {', '.join(sorted(extra))}")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cell}: pin {pin} is not connected to one net")
            nodes.append(net(bits[0], f"cell {cell} pin {pin}"))

        if info.get("hide_name", 0):
            instance = f"xu{len(instances)}"
        else:
            instance = "x" + spice_name(cell)
        if instance.lower() in instances:
            raise NetlistError(f"cell {cell}: instance name {instance} is used twice")
        instances.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="SPICE file of the kit cells")
    args = parser.parse_args(argv)

    # Convert
    cell_ports = read_cell_ports(args.cells)
    module = read_module(args.netlist, args.top)
    subcircuit, count = convert(module, args.top, cell_ports)

    # Write
    title = f"* {args.top}, kit cells from {Path(args.netlist).name}\n"
    Path(args.output).write_text(title + subcircuit)
    print(f"netlist_to_spice: {count} cells of {args.top} written to {args.output}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
