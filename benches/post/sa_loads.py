#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sa_loads.py: gate and wiring loads on the sense outputs
# ----------------------------------------------------------------------------
"""Gate width that each sense output (oa, ob) drives in the sense
amplifier's netlist, by device, and their extracted wiring."""

import argparse
import collections
import re
import sys

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class LoadError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"'?([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)'?", text.strip().lower())
    if not match:
        raise LoadError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_lines(text, name):
    """The device lines of one subcircuit, continuations joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            found = found or inside
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+"):
            if not lines:
                raise LoadError(f"continuation with no device in {name}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not found:
        raise LoadError(f"no subcircuit {name}")
    return lines


def gate_loads(lines, nets):
    """{net: [(device, model, width in um)]} of the MOS gates on each net."""
    loads = {net: [] for net in nets}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith(("x", "m")) or len(fields) < 6:
            continue
        gate, model = fields[2], fields[5]
        if "fet" not in model:
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(fields[6:])))
        params = {key.lower(): value for key, value in params.items()}
        if "w" not in params:
            raise LoadError(f"{fields[0]}: no W")
        width = number(params["w"]) * number(params.get("mult", "1")) * number(params.get("m", "1"))
        if gate in loads:
            loads[gate].append((fields[0], model.removeprefix("sky130_fd_pr__"), width))
    for net, devices in loads.items():
        if not devices:
            raise LoadError(f"no gate on {net}")
    return loads


def wiring(text, nets):
    """Total extracted capacitance of each net, in F."""
    totals = collections.defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise LoadError(f"capacitor line with {len(fields)} fields: {line}")
        value = number(fields[3])
        for net in fields[1:3]:
            totals[net] += value
    missing = [net for net in nets if net not in totals]
    if missing:
        raise LoadError(f"no capacitor on {', '.join(missing)}")
    return {net: totals[net] for net in nets}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the sense amplifier's netlist")
    parser.add_argument("--subckt", default="sa")
    parser.add_argument("--extracted", help="the extracted column, for the wiring")
    parser.add_argument("--nets", nargs=2, default=["oa", "ob"])
    args = parser.parse_args(argv)

    try:
        text = open(args.netlist).read()
    except OSError as error:
        raise LoadError(str(error)) from None
    loads = gate_loads(subckt_lines(text, args.subckt), args.nets)
    totals = {}
    for net, devices in loads.items():
        for device, model, width in devices:
            print(f"{net}: {device} {model} W {width:g}")
        totals[net] = {kind: sum(w for _, m, w in devices if m.startswith(kind)) for kind in ("nfet", "pfet")}
        print(f"{net}_gate_nfet_um = {totals[net]['nfet']:.3f}")
        print(f"{net}_gate_pfet_um = {totals[net]['pfet']:.3f}")
    first, second = args.nets
    difference = sum(abs(totals[first][kind] - totals[second][kind]) for kind in ("nfet", "pfet"))
    print(f"gate_difference_um = {difference:.3f}")

    if args.extracted:
        try:
            extracted = open(args.extracted).read()
        except OSError as error:
            raise LoadError(str(error)) from None
        names = [f"xsa_{net}" for net in args.nets]
        caps = wiring(extracted, names)
        for net, name in zip(args.nets, names):
            print(f"{net}_wiring_ff = {caps[name] * 1e15:.3f}")
        print(f"wiring_difference_ff = {abs(caps[names[0]] - caps[names[1]]) * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except LoadError as error:
        print(f"sa_loads: {error}", file=sys.stderr)
        sys.exit(1)
