#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wiring.py: a deck run with the column's wiring scaled
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "post"))
from balance import BalanceError, farads  # noqa: E402
import spicedeck  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def spice_value(word):
    try:
        return farads(word, "wiring")
    except BalanceError as error:
        raise ValueError(str(error)) from None


def scale_capacitors(text, subcircuit, factor):
    """Every capacitor inside one subcircuit multiplied by factor; count of those changed."""
    lines = text.splitlines()
    inside = False
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subcircuit.lower()
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor without a value: {line}")
            words[3] = f"{spice_value(words[3]) * factor:.6e}"
            lines[index] = " ".join(words)
            changed += 1
    return "\n".join(lines) + "\n", changed


defined = spicedeck.defined


def without_subcircuits(text, names):
    """The text with the subcircuits of the given names cut out."""
    return "\n".join(spicedeck.without_subcircuits(text, names)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a deck with one subcircuit's capacitors scaled")
    parser.add_argument("deck")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--post", help="measurement run from the project's root after the simulation")
    args = parser.parse_args(argv)

    folder = os.environ["SIGNOFF_DIR"]
    factor = float(os.environ.get("SIGNOFF_WIRESCALE", "1"))
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells, changed = scale_capacitors(handle.read(), args.cell, factor)
    if changed == 0:
        print(f"wiring: no capacitor in subcircuit {args.cell}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "scaled.spice"), "w") as handle:
        handle.write(cells)

    # Inline the deck's includes without their copies of the cells, which scaled.spice holds.
    root = os.getcwd()
    with open(args.deck) as handle:
        body = handle.read().splitlines()
    title, body = body[0], body[1:]
    deck = [title, f".include {os.environ['SIGNOFF_HEADER']}", ".include scaled.spice"]
    cell_names = defined(cells)
    for line in body:
        line = line.replace("$ROOT", root)
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and os.path.abspath(include.group(1)).startswith(os.path.join(root, "spice") + os.sep):
            with open(include.group(1)) as handle:
                deck.extend(without_subcircuits(handle.read(), cell_names).splitlines())
        else:
            deck.append(line)
    # Add the sequencer's kit cells, because signoff adds them to a deck but not to a command's netlist.
    if any("sky130_fd_sc_hd__" in line for line in deck) and "sky130_fd_sc_hd__" not in cells:
        library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                               "sky130_fd_sc_hd.spice")
        deck.insert(3, f".include {library}")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        print("wiring: ngspice failed, see run.log", file=sys.stderr)
        return 1
    print(f"wiring_scale = {factor}")
    print(f"wiring_capacitors = {changed}")
    output = result.stdout
    if args.post:
        post = subprocess.run(args.post, shell=True, capture_output=True, text=True)
        if post.returncode != 0:
            print(post.stdout + post.stderr, file=sys.stderr)
            return 1
        output += post.stdout
    for line in output.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
