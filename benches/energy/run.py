#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py: power bench with every net saved, then the table
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "post"))
import energy  # noqa: E402
import rawfile  # noqa: E402
import spicedeck  # noqa: E402

KIT_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


defined = spicedeck.defined
without_subcircuits = spicedeck.without_subcircuits


def deck_lines(deck, root, header, netlist):
    """The deck with signoff's models and cells, its own copies of the cells cut out."""
    with open(netlist) as handle:
        cells = handle.read()
    with open(deck) as handle:
        body = handle.read().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    cell_names = defined(cells)
    spice = os.path.join(root, "spice") + os.sep
    for line in body[1:]:
        line = line.replace("$ROOT", root)
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and os.path.abspath(include.group(1)).startswith(spice):
            with open(include.group(1)) as handle:
                lines.extend(without_subcircuits(handle.read(), cell_names))
        else:
            lines.append(line)

    # signoff adds the sequencer's kit cells to a deck, not to a command's netlist
    if any("sky130_fd_sc_hd__" in line for line in lines) and "sky130_fd_sc_hd__" not in cells:
        lines.insert(3, f".include {os.path.join(os.environ['PDK_ROOT'], KIT_CELLS)}")
    return lines


def with_saves(lines, flat, raw_name):
    """Every net and every inner source's current saved, and the raw file written after the transient."""
    saves = sorted(f"v({net})" for net in flat.nets if net != "0")
    saves += sorted(f"i({name[0]}.{prefix}{name})" for _, prefix, name, _, _ in flat.sources if prefix)
    block = [".save " + " ".join(saves[index:index + 8]) for index in range(0, len(saves), 8)]

    control = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    if len(control) != 1:
        raise energy.EnergyError(f"the deck has {len(control)} control blocks, not one")
    end = next((index for index in range(control[0], len(lines)) if lines[index].strip().lower().startswith(".endc")),
               None)
    if end is None:
        raise energy.EnergyError("the deck's control block has no .endc")
    tran = [index for index in range(control[0], end) if re.match(r"\s*tran\b", lines[index], re.IGNORECASE)]
    if len(tran) != 1:
        raise energy.EnergyError(f"the deck's control block has {len(tran)} tran commands, not one")
    written = lines[:tran[0] + 1] + ["set filetype=binary", f"write {raw_name}"] + lines[tran[0] + 1:]
    return written[:control[0]] + block + written[control[0]:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="a deck run with every net saved, and its energy table")
    parser.add_argument("deck")
    parser.add_argument("--meter", action="append", default=[])
    parser.add_argument("--pins", default="clk,cen,wen")
    parser.add_argument("--figure")
    args = parser.parse_args(argv)

    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    lines = deck_lines(args.deck, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    deck_path = os.path.join(folder, "run.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    flat = spicedeck.flatten(spicedeck.Deck(deck_path))
    with open(deck_path, "w") as handle:
        handle.write("\n".join(with_saves(lines, flat, "energy.raw")) + "\n")

    raw_path = os.path.join(folder, "energy.raw")
    if os.path.exists(raw_path):
        os.remove(raw_path)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or failed or not os.path.exists(raw_path):
        reason = failed[0] if failed else (f"ended by signal {-result.returncode}" if result.returncode < 0
                                           else f"exit status {result.returncode}")
        print(f"energy: ngspice failed ({reason}), see run.log", file=sys.stderr)
        return 1

    for line in result.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    table = ["--run", folder, "--quiet", "--pins", args.pins, "--output", os.path.join(folder, "energy.txt"),
             "--title", f"Energy per write and per read, {os.path.basename(args.deck)} at "
             f"{os.environ.get('SIGNOFF_CORNER', '?')} ({os.environ.get('SIGNOFF_VDD', '?')} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C)"]
    table += [word for meter in args.meter for word in ("--meter", meter)]
    table += ["--figure", args.figure] if args.figure else []
    try:
        energy.main(table)
    except (energy.EnergyError, spicedeck.DeckError, rawfile.RawError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
