#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# schematic_match.py: match leaf netlists against reference netlists
# ----------------------------------------------------------------------------
"""Compare each named cell of a set of netlists with the same cell of a set of
reference netlists."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

PARAM = re.compile(r"(\w+)=('[^']*'|\S+)")
PARAMS = re.compile(r"(\s+\w+=('[^']*'|\S+))*\s*")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8(_[lhm]vt)?")


def parse_instance(line):
    """(name, nets, model, {parameter: value}) of one instance line, or None."""
    first = PARAM.search(line)
    head = line[:first.start()] if first else line
    words = head.split()
    if len(words) < 3 or words[0][0] not in "Xx" or not PARAMS.fullmatch(line[len(head.rstrip()):]):
        return None
    return words[0], words[1:-1], words[-1], dict(PARAM.findall(line[len(head):]))


def read_subckts(paths):
    """{name: (ports, instances)} of every .subckt in the files, each defined once."""
    subckts = {}
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
        body = None
        for line in lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt" and body is None and len(words) > 1:
                name, ports, body = words[1], words[2:], []
            elif key == ".ends" and body is not None:
                definition = (ports, body)
                if name in subckts and subckts[name] != definition:
                    raise SystemExit(f"schematic_match: {name} is defined twice, differently, in {path}")
                subckts[name] = definition
                body = None
            elif body is not None:
                instance = parse_instance(line)
                if instance is None:
                    raise SystemExit(f"schematic_match: {path}: cannot read '{line}'")
                body.append(instance)
        if body is not None:
            raise SystemExit(f"schematic_match: {path}: {name} has no .ends")
    return subckts


def hierarchy(cell, subckts):
    """The cell and every subcircuit it places, depth first."""
    order = []

    def visit(name):
        if name in order or name not in subckts:
            return
        for instance in subckts[name][1]:
            visit(instance[2])
        order.append(name)

    visit(cell)
    return order


def flatten(cell, subckts):
    """(path, model, nets, parameters) of every kit device under the cell."""
    found = []

    def expand(name, prefix, outer):
        for instance, nets, model, params in subckts[name][1]:
            nets = [outer.get(net, prefix + net) for net in nets]
            if model in subckts:
                ports = subckts[model][0]
                if len(ports) != len(nets) or params:
                    raise SystemExit(f"schematic_match: {prefix}{instance} does not fit {model}")
                expand(model, f"{prefix}{instance}.", dict(zip(ports, nets)))
            elif MOSFET.fullmatch(model) and len(nets) != 4:
                raise SystemExit(f"schematic_match: {prefix}{instance} has {len(nets)} terminals")
            else:
                found.append((prefix + instance, model, nets, params))

    expand(cell, "", {port: port for port in subckts[cell][0]})
    return found


def terminals(model, nets):
    # drain and source of a MOSFET are interchangeable
    if MOSFET.fullmatch(model):
        return [("d/s", nets[0]), ("g", nets[1]), ("d/s", nets[2]), ("b", nets[3])]
    return list(enumerate(nets))


def pair_devices(ports, got, want):
    """Pairs of devices that take the same place in both circuits, and the
    devices of either circuit that have none."""
    # Flattened paths (Xrow3.XMPC) share no names with a flat reference, so
    # devices are paired by their connections. Net and device classes are
    # refined on both circuits together from the port names, and the first
    # round that counts a class differently shows where the circuits differ.
    # Devices left in one class are interchangeable, except in very regular
    # circuits that colour refinement cannot separate, where netgen's exact
    # match still judges the topology.
    circuits = (got, want)
    net_class = [{net: ports.get(net, "") for _, _, nets, _ in devices for net in nets} for devices in circuits]

    count = 0
    while True:
        table, device_class = {}, [[], []]
        for side in (0, 1):
            for _, model, nets, _ in circuits[side]:
                key = model, tuple(sorted((role, net_class[side][net]) for role, net in terminals(model, nets)))
                device_class[side].append(table.setdefault(key, len(table)))
        members = [{}, {}]
        for side in (0, 1):
            for device, key in zip(circuits[side], device_class[side]):
                members[side].setdefault(key, []).append(device)
        unpaired = [[device for key, group in members[side].items()
                     if len(group) != len(members[1 - side].get(key, [])) for device in group] for side in (0, 1)]
        if unpaired[0] or unpaired[1]:
            return [], unpaired

        table, incident = {}, [{}, {}]
        for side in (0, 1):
            for (_, model, nets, _), key in zip(circuits[side], device_class[side]):
                for role, net in terminals(model, nets):
                    incident[side].setdefault(net, []).append((key, role))
        for side in (0, 1):
            net_class[side] = {net: table.setdefault((old, tuple(sorted(incident[side][net], key=str))), len(table))
                               for net, old in net_class[side].items()}
        if len(table) == count:
            break
        count = len(table)

    def order(device):
        return sorted(device[3].items()), device[0]

    pairs = []
    for key, group in members[0].items():
        pairs.extend(zip(sorted(group, key=order), sorted(members[1][key], key=order)))
    return pairs, [[], []]


def compare_parameters(cell, new, reference):
    """Differences in port order, device models and parameters, both cells flattened.

    Netgen, with the kit's setup, judges devices, connectivity, W and L. It
    drops nf and the junction expressions, so the port order and every device's
    model and parameters are compared here as well."""
    if cell not in new:
        return [f"{cell}: not defined"]
    if new[cell][0] != reference[cell][0]:
        return [f"{cell}: ports {' '.join(new[cell][0])}, reference {' '.join(reference[cell][0])}"]
    ports = {port: f"port {port}" for port in reference[cell][0]}
    pairs, unpaired = pair_devices(ports, flatten(cell, new), flatten(cell, reference))

    problems = []
    for side, where in ((0, "has no counterpart in the reference"), (1, "of the reference has no counterpart")):
        for path, model, _, _ in sorted(unpaired[side])[:6]:
            problems.append(f"{cell}: {path} ({model}) {where}")
        if len(unpaired[side]) > 6:
            problems.append(f"{cell}: {len(unpaired[side]) - 6} more like it")
    for (path, _, _, have), (other, _, _, expected) in sorted(pairs):
        label = path if path == other else f"{path} (reference {other})"
        for key in sorted(set(have) | set(expected)):
            if have.get(key) != expected.get(key):
                problems.append(f"{cell}: {label} {key}={have.get(key)}, reference {expected.get(key)}")
    return problems


def write_library(path, names, subckts):
    """The subcircuits for netgen, with kit MOSFETs as M devices.

    Netgen keeps an X instance of an undefined subcircuit as a black box with
    no properties, which it merges in parallel without comparing W or L."""
    with open(path, "w") as out:
        for name in names:
            ports, body = subckts[name]
            out.write(f".subckt {name} {' '.join(ports)}\n")
            for instance, nets, model, params in body:
                prefix = "M" if MOSFET.fullmatch(model) and model not in subckts else ""
                values = "".join(f" {key}={value}" for key, value in params.items())
                out.write(f"{prefix}{instance} {' '.join(nets)} {model}{values}\n")
            out.write(".ends\n\n")


def netgen(cell, new, reference, setup, work):
    """Netgen's verdict: (matched, report path)."""
    new_file, reference_file = work / f"{cell}.lvs.spice", work / f"{cell}.lvs.reference.spice"
    write_library(new_file, hierarchy(cell, new), new)
    write_library(reference_file, hierarchy(cell, reference), reference)
    report = work / f"{cell}.lvs.txt"
    log = work / f"{cell}.netgen.log"
    report.unlink(missing_ok=True)
    with open(log, "w") as out:
        subprocess.run(["netgen", "-batch", "lvs", f"{new_file} {cell}", f"{reference_file} {cell}",
                        str(setup), str(report)], stdout=out, stderr=subprocess.STDOUT, check=False)
    if not report.exists():
        return False, log
    text = report.read_text()
    matched = "Final result: Circuits match uniquely." in text and "Property errors were found." not in text
    return matched, report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", required=True, nargs="+", help="netlists under test")
    parser.add_argument("--reference", required=True, nargs="+", help="reference netlists")
    parser.add_argument("--setup", required=True, help="netgen setup file of the kit")
    parser.add_argument("--work", default="build/schematic-match", help="folder for netgen's files")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()

    if shutil.which("netgen") is None:
        raise SystemExit("schematic_match: netgen is not installed")
    if not os.path.isfile(args.setup):
        raise SystemExit(f"schematic_match: no netgen setup file {args.setup}")
    new, reference = read_subckts(args.netlists), read_subckts(args.reference)
    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    failed = 0
    for cell in args.cells:
        if cell not in reference:
            print(f"{cell}: FAIL, not in the reference netlists")
            failed += 1
            continue
        matched, report = netgen(cell, new, reference, args.setup, work)
        problems = compare_parameters(cell, new, reference)
        if matched and not problems:
            print(f"{cell}: match, {len(flatten(cell, reference))} devices")
            continue
        failed += 1
        print(f"{cell}: FAIL")
        if not matched:
            print(f"  netgen finds no unique match with equal properties, see {report}")
        for problem in problems:
            print(f"  {problem}")
    if failed:
        print(f"schematic_match: {failed} of {len(args.cells)} cells differ from the reference")
        sys.exit(1)


if __name__ == "__main__":
    main()
