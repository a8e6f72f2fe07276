#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py: coupling from the middle column to its neighbours
# ----------------------------------------------------------------------------
"""Capacitance from nets of the middle column of an extracted tile to each
net of its neighbours, from a flat netlist whose net names carry the
instance (col1/BL). A net that joins all the columns (rails, wordlines,
control lines) carries one instance's name only and is listed as shared."""

import argparse
import collections
import re
import sys

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NAME = re.compile(r"^(?P<instance>[^/]+)/(?P<net>.+)$")


class CouplingError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text.strip().lower())
    if not match:
        raise CouplingError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def capacitors(lines):
    """{(net, net): F}, each pair summed over its capacitors."""
    caps = collections.defaultdict(float)
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise CouplingError(f"line {index}: capacitor with {len(fields)} fields")
        a, b = fields[1], fields[2]
        if a != b:
            caps[tuple(sorted((a, b)))] += number(fields[3])
    if not caps:
        raise CouplingError("no capacitors")
    return caps


def coupling(caps, middle, neighbours, nets):
    """{net: [(F, other net, kind)]}, kind 'neighbour' or 'shared', largest first."""
    instances = collections.defaultdict(set)
    for pair in caps:
        for name in pair:
            match = NAME.match(name)
            if match:
                instances[match.group("net")].add(match.group("instance"))
    columns = {middle, *neighbours}
    found = {}
    for net in nets:
        own = f"{middle}/{net}"
        if not any(own in pair for pair in caps):
            raise CouplingError(f"no capacitor on {own}")
        rows = []
        for (a, b), value in caps.items():
            if own not in (a, b):
                continue
            other = b if a == own else a
            match = NAME.match(other)
            if not match or match.group("instance") not in columns:
                continue
            if match.group("instance") == middle:
                continue
            per_column = columns <= instances[match.group("net")]
            if match.group("instance") in neighbours and per_column:
                rows.append((value, other, "neighbour"))
            elif not per_column:
                rows.append((value, other, "shared"))
        found[net] = sorted(rows, key=lambda row: (-row[0], row[1]))
    for neighbour in neighbours:
        if not any(neighbour in instances[net] for net in nets):
            raise CouplingError(f"no net of {neighbour} among {', '.join(nets)}")
    return found


def rising_max(found, rising, neighbours):
    """Largest coupling from any listed net to a neighbour's net that rises in a read."""
    best = None
    for net, rows in found.items():
        for value, other, kind in rows:
            match = NAME.match(other)
            if kind == "neighbour" and match.group("net") in rising:
                if best is None or value > best[0]:
                    best = (value, net, other)
    if best is None:
        raise CouplingError("no coupling to a neighbour's rising net")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="flat netlist of the extracted tile")
    parser.add_argument("--middle", default="col1")
    parser.add_argument("--neighbours", nargs="+", default=["col0", "col2"])
    parser.add_argument("--nets", nargs="+", default=["BL", "BLB", "xsa_oa", "xsa_ob"])
    parser.add_argument("--rising", nargs="+", default=["BL", "BLB", "xsa_oa", "xsa_ob"],
                        help="nets of a neighbour that rise in a read")
    parser.add_argument("--least", type=float, default=0.005, help="least coupling listed, fF")
    args = parser.parse_args(argv)

    try:
        lines = open(args.netlist).read().splitlines()
    except OSError as error:
        raise CouplingError(str(error)) from None
    found = coupling(capacitors(lines), args.middle, args.neighbours, args.nets)
    for net, rows in found.items():
        print(f"{args.middle}/{net}:")
        for value, other, kind in rows:
            if value * 1e15 >= args.least:
                label = "" if kind == "neighbour" else "  (shared by every column)"
                print(f"  {other:<28}{value * 1e15:8.3f} fF{label}")
    for net, rows in found.items():
        total = sum(value for value, _, kind in rows if kind == "neighbour")
        print(f"{net}_neighbours_ff = {total * 1e15:.3f}")
    value, net, other = rising_max(found, args.rising, args.neighbours)
    print(f"largest to a rising neighbour net: {args.middle}/{net} to {other}")
    print(f"rising_max_ff = {value * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
