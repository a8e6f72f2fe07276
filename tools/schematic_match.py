#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# schematic_match.py: match leaf netlists against reference netlists
# ----------------------------------------------------------------------------
"""Compare each named cell of a set of netlists with the same cell of a set of
reference netlists. Netgen, with the kit's setup, judges devices, connectivity,
W and L. It drops the junction expressions, so the port order and every
device's model and parameters are also compared here, by device name."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

PARAM = re.compile(r"(\w+)=('[^']*'|\S+)")


def read_subckts(paths):
    """{name: (ports, lines)} of every .subckt in the files, each defined once."""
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
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                name, ports, body = words[1], words[2:], []
            elif key == ".ends" and body is not None:
                definition = (ports, body)
                if name in subckts and subckts[name] != definition:
                    raise SystemExit(f"schematic_match: {name} is defined twice, differently, in {path}")
                subckts[name] = definition
                body = None
            elif body is not None and not line.startswith("*"):
                body.append(line)
    return subckts


def devices(lines):
    """{instance: (model, {parameter: value})} of a subcircuit's body."""
    found = {}
    for line in lines:
        first = PARAM.search(line)
        head = line[:first.start()] if first else line
        words = head.split()
        params = dict(PARAM.findall(line[len(head):]))
        found[words[0]] = (words[-1], params)
    return found


def hierarchy(cell, subckts):
    """The cell and every subcircuit it places, depth first."""
    order = []

    def visit(name):
        if name in order or name not in subckts:
            return
        for model, _ in devices(subckts[name][1]).values():
            visit(model)
        order.append(name)

    visit(cell)
    return order


def write_library(path, names, subckts):
    with open(path, "w") as out:
        for name in names:
            ports, body = subckts[name]
            out.write(f".subckt {name} {' '.join(ports)}\n")
            out.writelines(line + "\n" for line in body)
            out.write(".ends\n\n")


def compare_parameters(cell, new, reference):
    """Differences in port order, device names, models and parameters."""
    problems = []
    for name in hierarchy(cell, reference):
        if name not in new:
            problems.append(f"{name}: not defined")
            continue
        if new[name][0] != reference[name][0]:
            problems.append(f"{name}: ports {' '.join(new[name][0])}, reference {' '.join(reference[name][0])}")
        got, want = devices(new[name][1]), devices(reference[name][1])
        for device in sorted(set(got) | set(want)):
            if device not in got:
                problems.append(f"{name}: {device} is missing")
            elif device not in want:
                problems.append(f"{name}: {device} is not in the reference")
            elif got[device][0] != want[device][0]:
                problems.append(f"{name}: {device} is a {got[device][0]}, reference {want[device][0]}")
            else:
                have, expected = got[device][1], want[device][1]
                for key in sorted(set(have) | set(expected)):
                    if have.get(key) != expected.get(key):
                        problems.append(f"{name}: {device} {key}={have.get(key)}, reference {expected.get(key)}")
    return problems


def netgen(cell, new, reference, setup, work):
    """Netgen's verdict: (matched, report path)."""
    new_file, reference_file = work / f"{cell}.spice", work / f"{cell}.reference.spice"
    write_library(new_file, hierarchy(cell, new), new)
    write_library(reference_file, hierarchy(cell, reference), reference)
    report = work / f"{cell}.lvs.txt"
    log = work / f"{cell}.netgen.log"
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
        count = sum(len(devices(reference[name][1])) for name in hierarchy(cell, reference))
        if matched and not problems:
            print(f"{cell}: match, {count} instances")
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
