#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# balance.py: bitline capacitance balance of an extracted column
# ----------------------------------------------------------------------------
"""Extracted capacitance on BL and on BLB in one subcircuit, and their imbalance."""

import argparse
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?$", re.I)


class BalanceError(Exception):
    pass


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise BalanceError(f"{where}: cannot read the value {text!r}")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not value > 0:
        raise BalanceError(f"{where}: capacitance {text} is not positive")
    return value


def capacitors(path, cell):
    """[(net, net, farads)] of the capacitors in .subckt cell."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise BalanceError(f"{path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(raw, 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    found, inside, caps = False, False, []
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(fields) < 4:
                raise BalanceError(f"{path}:{number}: capacitor with {len(fields)} fields")
            caps.append((fields[1].lower(), fields[2].lower(), farads(fields[3], f"{path}:{number}")))
    if not found:
        raise BalanceError(f"{path}: no .subckt {cell}")
    return caps


def totals(caps, nets):
    """Capacitance on each named net to every other net, in farads.

    A capacitor between two named nets (BL to BLB) counts in both totals."""
    sums = {net.lower(): 0.0 for net in nets}
    for a, b, value in caps:
        if a == b:
            continue
        for net in (a, b):
            if net in sums:
                sums[net] += value
    missing = [net for net in nets if sums[net.lower()] == 0.0]
    if missing:
        raise BalanceError(f"no capacitance on {', '.join(missing)}")
    return [sums[net.lower()] for net in nets]


def imbalance_pct(first, second):
    """Difference over the mean of the two, in percent."""
    return abs(first - second) / ((first + second) / 2.0) * 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", default="column")
    parser.add_argument("--nets", nargs=2, default=["BL", "BLB"], metavar=("BL", "BLB"))
    args = parser.parse_args(argv)

    bl, blb = totals(capacitors(args.netlist, args.cell), args.nets)
    print(f"bl_ff = {bl * 1e15:.4f}")
    print(f"blb_ff = {blb * 1e15:.4f}")
    print(f"bitline_imbalance_pct = {imbalance_pct(bl, blb):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
