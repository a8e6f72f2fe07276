#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# v2spice.py: Yosys JSON netlist to SPICE of kit cells
# ----------------------------------------------------------------------------
"""Turn a gate-level Yosys JSON netlist of sky130_fd_sc_hd cells into one
SPICE subcircuit that instantiates the kit's own cell subcircuits."""

import argparse
import json
import re
import sys
from pathlib import Path

# Kit cell pins that are rails, and the subcircuit port each one joins
RAILS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class ConvertError(Exception):
    """The netlist or the cell library can't be converted."""


def read_cell_ports(library_text):
    """Port order of every .subckt in a SPICE cell library."""
    ports = {}
    lines = library_text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            # continuation lines
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            if not words:
                raise ConvertError(f"a .subckt line has no name: {line!r}")
            ports[words[0]] = [w for w in words[1:] if "=" not in w]
        index += 1
    return ports


def spice_name(name):
    """A netlist name made safe for SPICE (no backslash, brackets or dots)."""
    name = name.lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    if not name:
        raise ConvertError("an empty net or cell name")
    return name


def pick_module(netlist, top):
    try:
        modules = netlist["modules"]
    except (TypeError, KeyError):
        raise ConvertError("not a Yosys JSON netlist: no modules") from None
    if top not in modules:
        raise ConvertError(f"module {top} is not in the netlist")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise ConvertError(f"module {top} has no {key}")
    return module


def name_nets(module, rail_names):
    """One SPICE name for every bit: the port's, else a public net's, else n<bit>."""
    names = {}
    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        if len(bits) != 1:
            raise ConvertError(f"port {port} is {len(bits)} bits wide; only single-bit ports convert")
        bit = bits[0]
        if not isinstance(bit, int):
            raise ConvertError(f"port {port} is tied to the constant {bit}")
        if bit in names:
            raise ConvertError(f"ports {names[bit]} and {port} share one net; insert a buffer")
        names[bit] = port
    taken = set(names.values()) | set(rail_names)
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        bits = info.get("bits", [])
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = spice_name(net if len(bits) == 1 else f"{net}_{position}")
            while candidate in taken:
                candidate += "_"
            names[bit] = candidate
            taken.add(candidate)
    return names, taken


def convert(netlist, top, cell_ports, ports, header):
    """SPICE text of module top, with the subcircuit ports in the order given."""
    module = pick_module(netlist, top)
    rail_names = sorted(set(RAILS.values()))
    signal_ports = [p for p in ports if p not in rail_names]
    missing_rails = [r for r in rail_names if r not in ports]
    if missing_rails:
        raise ConvertError(f"the port list lacks the rails {' '.join(missing_rails)}")
    if sorted(signal_ports) != sorted(module["ports"]):
        raise ConvertError(
            f"ports {' '.join(signal_ports)} do not match the module's {' '.join(sorted(module['ports']))}"
        )

    names, taken = name_nets(module, rail_names)

    def net_of(bit, where):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if not isinstance(bit, int):
            raise ConvertError(f"{where} is tied to the unknown value {bit!r}")
        if bit not in names:
            candidate = f"n{bit}"
            while candidate in taken:
                candidate += "_"
            names[bit] = candidate
            taken.add(candidate)
        return names[bit]

    instances = []
    used = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell.get("type", "")
        if kind not in cell_ports:
            raise ConvertError(f"cell {cell_name} is of type {kind!r}, which the cell library lacks")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        for pin in connections:
            if pin not in cell_ports[kind]:
                raise ConvertError(f"cell {cell_name} ({kind}) has no pin {pin}")
        instance = "X" + spice_name(cell_name)
        while instance in used:
            instance += "_"
        used.add(instance)
        nodes = []
        for pin in cell_ports[kind]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise ConvertError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
                nodes.append(net_of(bits[0], f"pin {pin} of cell {cell_name}"))
            elif directions.get(pin) == "output":
                nodes.append(_open(instance, pin, taken))
            else:
                raise ConvertError(f"input {pin} of cell {cell_name} ({kind}) is not connected")
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    text = [header, f".subckt {top} {' '.join(ports)}"]
    text += instances
    text.append(f".ends {top}")
    return "\n".join(text) + "\n"


def _open(instance, pin, taken):
    """A net of its own for an output that drives nothing."""
    candidate = spice_name(f"open_{instance}_{pin}")
    while candidate in taken:
        candidate += "_"
    taken.add(candidate)
    return candidate


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--cells", required=True, help="SPICE library of the kit's cells")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, rails included")
    parser.add_argument("--source", required=True, help="the RTL the netlist came from, for the first line")
    parser.add_argument("--script", required=True, help="the synthesis script, for the first line")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    output = Path(args.output)
    header = (
        f"* {output.name}: generated by tools/v2spice.py from the Yosys netlist of "
        f"{args.source} ({args.script}); do not edit"
    )
    try:
        netlist = json.loads(Path(args.netlist).read_text())
        cell_ports = read_cell_ports(Path(args.cells).read_text())
        text = convert(netlist, args.top, cell_ports, args.ports.split(), header)
    except (OSError, ValueError, ConvertError) as error:
        print(f"v2spice: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
