#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area.py: macro area estimate beside the flip-flop store
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys

DIFFUSION_UM = 0.29          # source and drain length beside each gate, as in the netlists' ad and as
KIT_PREFIX   = "sky130_fd_pr__"
CELL_PREFIX  = "sky130_fd_sc_hd__"

# incumbent flip-flop store, cells before routing
FLOP_STORE = [
    ("dfxtp_1", 256),        # one flop a bit
    ("dlclkp_1", 16),        # one clock gate a word
    ("and4_1", 16),          # word select into each clock gate
    ("nor2_1", 1),           # write strobe from CEN and WEN
    ("inv_1", 4),            # address complements
    ("mux4_1", 80),          # 16 to 1 read multiplexer, five mux4 a bit
    ("dfxtp_1", 16),         # Q held until the next read
    ("dlclkp_1", 1),         # clock gate of the Q register
]


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def read_subcircuits(paths):
    """Subcircuit name -> list of (kind, name, parameters) entries."""
    subcircuits = {}
    for path in paths:
        with open(path) as handle:
            text = handle.read()
        current = None
        for line in logical_lines(text):
            # Quoted expressions are replaced because they hold spaces. Only W, L and nf are read.
            line = re.sub(r"'[^']*'", "0", line)
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                subcircuits[current] = []
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head.startswith("x"):
                parameters = {}
                nodes = []
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        parameters[key.lower()] = value
                    else:
                        nodes.append(word)
                subcircuits[current].append((nodes[-1], parameters))
    return subcircuits


def read_lef_areas(path):
    areas = {}
    macro = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                areas[macro] = float(words[1]) * float(words[3].rstrip(";"))
    return areas


# ----------------------------------------------------------------------------
# areas
# ----------------------------------------------------------------------------
def device_area(parameters):
    """Gate and diffusion footprint of one transistor, um2."""
    try:
        width = float(parameters["w"])
        length = float(parameters["l"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"device without a numeric W and L: {parameters}") from error
    fingers = int(float(parameters.get("nf", 1)))
    finger_width = width / fingers
    pitch = length + DIFFUSION_UM
    return finger_width * (fingers * pitch + DIFFUSION_UM)


def block_area(name, subcircuits, lef_areas, memo=None):
    """(device area, kit cell area) of a subcircuit, um2."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in subcircuits:
        raise KeyError(f"subcircuit {name} is not defined")
    devices = cells = 0.0
    for model, parameters in subcircuits[name]:
        if model.startswith(KIT_PREFIX):
            devices += device_area(parameters)
        elif model.startswith(CELL_PREFIX):
            if model not in lef_areas:
                raise KeyError(f"kit cell {model} has no LEF size")
            cells += lef_areas[model]
        else:
            child = block_area(model, subcircuits, lef_areas, memo)
            devices += child[0]
            cells += child[1]
    memo[name] = (devices, cells)
    return memo[name]


def flop_store_area(lef_areas):
    return sum(lef_areas[CELL_PREFIX + cell] * count for cell, count in FLOP_STORE)


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------
def estimate(column_area, subcircuits, lef_areas, blocks, cell_utilisation, placed_cells=None):
    """Macro area from the drawn column and the periphery's device area.

    The periphery is taken at the device density of the drawn column, and the
    sequencer's kit cells at cell_utilisation after placement. placed_cells,
    the cell area that the flow placed for a block, replaces its kit cells."""
    column_devices = block_area("column", subcircuits, lef_areas)[0]
    density = column_devices / column_area
    rows = []
    total = 16 * column_area
    for block, count in blocks:
        devices, cells = block_area(block, subcircuits, lef_areas)
        if placed_cells and block in placed_cells:
            cells = placed_cells[block]
        area = count * (devices / density + cells / cell_utilisation)
        rows.append((block, count, devices * count, cells * count, area))
        total += area
    return density, rows, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="macro area estimate")
    parser.add_argument("--report", required=True, help="signoff report.json of the column's configuration")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--utilisation", type=float, default=0.7)
    parser.add_argument("--flow", help="the flow's figures (flow.area_um2: the sequencer's placed cells)")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)

    with open(args.report) as handle:
        report = json.load(handle)
    column_area = find_figure(report, "column.area_um2")
    subcircuits = read_subcircuits(args.netlists)
    lef_areas = read_lef_areas(args.lef)
    blocks = [("dec", 1), ("timer", 1), ("wclk", 1), ("inbuf", 22), ("header", 1), ("iso", 1),
              ("wlclamp", 16), ("iguram_seq", 1)]
    placed = {"iguram_seq": flow_area(args.flow)} if args.flow else None
    density, rows, total = estimate(column_area, subcircuits, lef_areas, blocks, args.utilisation, placed)

    print(f"column_area_um2 = {column_area:.1f}")
    print(f"column_device_density = {density:.3f}")
    for block, count, devices, cells, area in rows:
        print(f"{block}_area_um2 = {area:.1f}   (x{count}, devices {devices:.1f} um2, kit cells {cells:.1f} um2)")
    print(f"macro_area_um2 = {total:.1f}")
    store = flop_store_area(lef_areas)
    print(f"flop_store_area_um2 = {store:.1f}   (cells before routing)")
    print(f"flop_store_placed_area_um2 = {store / args.utilisation:.1f}   (at the same utilisation)")
    return 0


def flow_area(path):
    """The sequencer's placed cell area from the flow's printed figures."""
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(?:flow\.)?area_um2\s*=\s*([0-9.eE+-]+)\s*$", line)
            if match:
                return float(match.group(1))
    raise KeyError(f"{path} has no area_um2 figure")


def find_figure(report, name):
    """The value of a figure anywhere in a signoff report."""
    stack = [report]
    while stack:
        item = stack.pop()
        if isinstance(item, dict):
            if item.get("figure") == name and isinstance(item.get("value"), (int, float)):
                return float(item["value"])
            if name in item and isinstance(item[name], (int, float)):
                return float(item[name])
            stack.extend(item.values())
        elif isinstance(item, list):
            stack.extend(item)
    raise KeyError(f"figure {name} is not in the report")


if __name__ == "__main__":
    sys.exit(main())
