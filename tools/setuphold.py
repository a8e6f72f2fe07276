#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# setuphold.py: input timing search stimulus and its table
# ----------------------------------------------------------------------------
"""Stimulus of the input setup and hold search (benches/timing/setuphold.sp)
and the table of its results.

The scenario starts with rows 0 and 15 at 0, writes and reads row 15 once
each with one group of inputs (A, D, CEN or WEN) moved towards the clock
edge, between idle cycles, then reads row 0. In the pin sources every change
of an input next to one of the two tested edges is an expression: the change
before the edge comes `setup` ns ahead of it and the change after it `hold` ns
after it, for the group whose number (1 A, 2 D, 3 CEN, 4 WEN) is the parameter
moved_input. Other groups keep half a period on either side."""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stimulus  # noqa: E402
from pwl import EDGE_NS  # noqa: E402

PERIOD_NS = 12.0
GROUPS = {
    "A": [f"A{bit}" for bit in range(4)],
    "D": [f"D{bit}" for bit in range(16)],
    "CEN": ["CEN"],
    "WEN": ["WEN"],
}
JUDGED_BIT = 15
INITIAL = {0: 0x0000, 15: 0x0000}    # rows set by .ic in the deck
FIGURES = ("moved_input", "setup_ns", "setup_fail_ns", "setup_bracket", "hold_ns", "hold_fail_ns", "hold_bracket")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# scenario
# ----------------------------------------------------------------------------

def scenario():
    """The cycles of the search, and the two edges whose inputs move."""
    s = stimulus.Stimulus(PERIOD_NS)
    s.memory.update(INITIAL)
    s.reset_and_wake()
    s.cycle(cen=1, wen=1)
    tested = [s.write(15, 0xFFFF)]
    s.cycle(cen=1, wen=1)
    s.cycle(cen=1, wen=0)
    tested.append(s.read(15))
    s.cycle(cen=1, wen=0)
    s.read(0)
    s.finish(tail_ns=PERIOD_NS / 2)
    return s, tested


def timeline(s):
    """(time, levels) of the scenario in time order; the last state set at a time wins."""
    final = {}
    for time, levels in s.events:
        final[round(time, 4)] = levels
    return sorted(final.items())


def levels_at(s, time):
    """Input levels in force at a time."""
    state = None
    for when, levels in timeline(s):
        if when > time + 1e-6:
            break
        state = levels
    return state


def sampled_inputs(s):
    """Each clock edge's time and the input levels just before it."""
    cycles = []
    before = None
    for time, levels in timeline(s):
        if before is not None and levels["CLK"] == 1 and before["CLK"] == 0:
            cycles.append((time, before))
        before = levels
    return cycles


def neighbour(s, edge, late):
    """Levels that a group's inputs take at an edge when they change too late
    (those before the change ahead of it) or too early (those after the change
    behind it)."""
    half = s.period / 2
    return levels_at(s, edge - half - 0.01) if late else levels_at(s, edge + half + 0.01)


def model_reads(s, failing=(), group=None, late=True):
    """Q15 at the strobe of every read that the scenario expects, as the macro
    would give it: a write or read that is not taken leaves Q as it was.

    At the edges in failing, the group's inputs take their neighbouring
    levels: a setup failure when late, a hold failure otherwise."""
    memory = {address: word >> JUDGED_BIT & 1 for address, word in INITIAL.items()}
    q = 0
    after = {}
    for edge, levels in sampled_inputs(s):
        taken = dict(levels)
        if any(math.isclose(edge, t) for t in failing):
            source = neighbour(s, edge, late)
            for pin in GROUPS[group]:
                taken[pin] = source[pin]
        address = sum(taken[f"A{bit}"] << bit for bit in range(4))
        if taken["CEN"] == 0 and taken["WEN"] == 0:
            memory[address] = taken[f"D{JUDGED_BIT}"]
        elif taken["CEN"] == 0:
            q = memory.get(address)
        after[round(edge, 4)] = q
    return [after[round(edge, 4)] for edge, strobe, address, expected in s.reads]


def undetected(s, tested):
    """Failures that leave every read right: (group, side, edges) for each
    tested edge where the group changes on that side, and for all of them."""
    sampled = dict((round(edge, 4), levels) for edge, levels in sampled_inputs(s))
    expected = model_reads(s)
    missed = []
    for group, pins in GROUPS.items():
        for late, side in ((True, "setup"), (False, "hold")):
            moving = [edge for edge in tested
                      if any(neighbour(s, edge, late)[pin] != sampled[round(edge, 4)][pin] for pin in pins)]
            if not moving:
                missed.append((group, side, ()))
            cases = [[edge] for edge in moving] + ([moving] if len(moving) > 1 else [])
            for edges in cases:
                if model_reads(s, edges, group, late) == expected:
                    missed.append((group, side, tuple(edges)))
    return missed


# ----------------------------------------------------------------------------
# sources
# ----------------------------------------------------------------------------

def transitions(s, pin):
    """(time, old level, new level) of each change of a pin."""
    changes = []
    steps = timeline(s)
    level = steps[0][1][pin]
    for time, levels in steps[1:]:
        if levels[pin] != level:
            changes.append((time, level, levels[pin]))
            level = levels[pin]
    return changes


def change_time(time, tested, number, half):
    """Time of a change in ns, as a number or as a parameter expression."""
    for edge in tested:
        if math.isclose(time, edge - half):
            return f"{edge:g} - (moved_input == {number} ? setup : {half:g})"
        if math.isclose(time, edge + half):
            return f"{edge:g} + (moved_input == {number} ? hold : {half:g})"
    return None


def source_line(s, pin, tested, number):
    half = s.period / 2
    corners = [f"0n {{{s.events[0][1][pin]}*vdd}}"]
    for time, old, new in transitions(s, pin):
        moved = change_time(time, tested, number, half) if number else None
        if moved is None:
            corners.append(f"{time:.4f}n {{{old}*vdd}} {time + EDGE_NS:.4f}n {{{new}*vdd}}")
        else:
            corners.append(f"{{({moved})*1e-9}} {{{old}*vdd}} {{({moved} + {EDGE_NS:g})*1e-9}} {{{new}*vdd}}")
    name = pin.lower()
    return f"v{name}_s {name}_s 0 pwl({' '.join(corners)})"


def sources(s, tested, header):
    numbers = {pin: index + 1 for index, group in enumerate(GROUPS.values()) for pin in group}
    high = [(strobe, expected) for edge, strobe, address, expected in s.reads if edge > tested[0]]
    judged = [(strobe, expected >> JUDGED_BIT & 1) for strobe, expected in high]
    if sorted(bit for _, bit in judged) != [0, 1]:
        raise ValueError("the search needs one judged read of each value after the tested write")
    strobe_one = next(strobe for strobe, bit in judged if bit)
    strobe_zero = next(strobe for strobe, bit in judged if not bit)
    lines = [f"* {header}",
             f".param setup={s.period / 2:g} hold={s.period / 2:g}",
             f".csparam half_period={s.period / 2:g}",
             f".csparam strobe_one={strobe_one * 1e-9:.6g}",
             f".csparam strobe_zero={strobe_zero * 1e-9:.6g}",
             f".csparam stop={s.end * 1e-9:.6g}"]
    for pin in s.pins:
        lines.append(source_line(s, pin, tested, numbers.get(pin)))
    return "\n".join(lines) + "\n"


def write_stimulus(out):
    s, tested = scenario()
    missed = undetected(s, tested)
    if missed:
        raise ValueError(f"the scenario misses failures of {missed}")
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = "generated by tools/setuphold.py stimulus (make setup-hold); do not edit"
    (out / "setuphold.vec").write_text(s.vectors(header))
    (out / "setuphold.reads").write_text(s.read_table(header))
    (out / "setuphold.pins.spice").write_text(sources(s, tested, header))
    print(f"setuphold: tested edges {', '.join(f'{edge:g}' for edge in tested)} ns, {s.end:g} ns")


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------
FIGURE_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_moved_input_(?P<number>[0-9.]+)$")


def read_figures(log):
    """The search's figures from one run's log; every one must be there once."""
    figures = {}
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise TableError(f"{log}: {error}") from None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise TableError(f"{log}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise TableError(f"{log}: {name} = {value} is not a number") from None
        if not math.isfinite(figures[name]):
            raise TableError(f"{log}: {name} = {value}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    for side in ("setup", "hold"):
        if figures[f"{side}_bracket"] != 1:
            raise TableError(f"{log}: the {side} search did not see both a pass and a failure")
        if not figures[f"{side}_fail_ns"] < figures[f"{side}_ns"]:
            raise TableError(f"{log}: {side} fails at {figures[f'{side}_fail_ns']} ns, "
                             f"above its last pass at {figures[f'{side}_ns']} ns")
    return figures


def collect(runs, corners):
    """{(group, corner): figures} from the runs folder of signoff sim."""
    groups = list(GROUPS)
    results = {}
    runs = pathlib.Path(runs)
    for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        match = RUN_FOLDER.match(folder.name)
        if not match:
            raise TableError(f"{folder}: not a run of one moved input")
        number = float(match.group("number"))
        if number not in range(1, len(groups) + 1):
            raise TableError(f"{folder}: moved input {number} is none of 1 to {len(groups)}")
        figures = read_figures(folder / "run.log")
        if figures["moved_input"] != number:
            raise TableError(f"{folder}: the run moved input {figures['moved_input']:g}, not {number:g}")
        results[(groups[int(number) - 1], match.group("corner"))] = figures
    missing = [f"{group} at {corner}" for group in groups for corner in corners if (group, corner) not in results]
    if missing:
        raise TableError(f"{runs}: no run of {', '.join(missing)}")
    return results


def worst(results, group):
    """Largest setup and hold of one input over the corners, with their corners."""
    rows = [(figures, corner) for (name, corner), figures in results.items() if name == group]
    setup = max(rows, key=lambda row: row[0]["setup_ns"])
    hold = max(rows, key=lambda row: row[0]["hold_ns"])
    return (setup[0]["setup_ns"], setup[1]), (hold[0]["hold_ns"], hold[1])


def table(results, corners, header):
    lines = [f"# {header}",
             "# setup and hold: last passing offset of the input's change from the CLK edge, 50% to 50%;",
             "# a negative hold lets the input change before the edge, a negative setup after it",
             f"{'input':<6}{'corner':<10}{'setup ns':>10}{'hold ns':>10}"
             f"{'setup pass':>12}{'setup fail':>12}{'hold pass':>12}{'hold fail':>12}"]
    for group in GROUPS:
        for corner in corners:
            f = results[(group, corner)]
            lines.append(f"{group:<6}{corner:<10}{f['setup_ns']:>10.3f}{f['hold_ns']:>10.3f}"
                         f"{f['setup_ns']:>12.4f}{f['setup_fail_ns']:>12.4f}"
                         f"{f['hold_ns']:>12.4f}{f['hold_fail_ns']:>12.4f}")
    lines.append("")
    lines.append(f"{'input':<6}{'worst setup ns':>16}  {'at':<10}{'worst hold ns':>15}  at")
    for group in GROUPS:
        (setup, setup_corner), (hold, hold_corner) = worst(results, group)
        lines.append(f"{group:<6}{setup:>16.3f}  {setup_corner:<10}{hold:>15.3f}  {hold_corner}")
    return "\n".join(lines) + "\n"


def write_table(runs, corners, output):
    results = collect(runs, corners)
    header = f"generated by tools/setuphold.py table (make setup-hold) from {runs}"
    text = table(results, corners, header)
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(output).write_text(text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("stimulus", help="write tests/cases/setuphold.*")
    make.add_argument("--out", default="tests/cases")
    report = commands.add_parser("table", help="table of the runs of signoff sim")
    report.add_argument("runs", help="the bench's runs folder, spec/setuphold under --out")
    report.add_argument("--corners", required=True, help="corners with commas between them")
    report.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "stimulus":
            write_stimulus(args.out)
        else:
            write_table(args.runs, args.corners.split(","), args.output)
    except (TableError, ValueError) as error:
        print(f"setuphold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
