#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# energy.py: energy of writes and reads by block and net
# ----------------------------------------------------------------------------
"""Energy of each clock cycle of a run, from its supply meters and from each
net's capacitance times the sum of its voltage rises times its supply."""

import argparse
import collections
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devicecap  # noqa: E402
import rawfile  # noqa: E402
import spicedeck  # noqa: E402

FEMTO = 1e15
PARTS = ("wire", "gate", "diffusion", "load")


class EnergyError(Exception):
    pass


# ----------------------------------------------------------------------------
# meters and the averaging window
# ----------------------------------------------------------------------------
class Meter:
    def __init__(self, block, source, less):
        self.block = block
        self.source = source
        self.less = less


def parse_meter(text):
    """A block's meter, 'block=source', or 'block=source-source-...' for what one meter feeds less others."""
    block, _, formula = text.partition("=")
    parts = [part.strip().lower() for part in formula.split("-")]
    if not block.strip() or not all(parts):
        raise EnergyError(f"cannot read the meter {text!r} (block=source or block=source-source)")
    return Meter(block.strip(), parts[0], parts[1:])


WINDOW = re.compile(r"^\s*meas\w*\s+tran\s+\S+\s+avg\b.*?\bfrom\s*=\s*(\S+)\s+to\s*=\s*(\S+)", re.I)


def averaging_window(path):
    """(start, stop) in seconds of the averaging measures in the deck's control block."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EnergyError(f"{path}: {error.strerror}") from None
    windows, control = set(), False
    for line in lines:
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            control = True
        elif keyword.startswith(".endc"):
            control = False
        elif control:
            match = WINDOW.match(line)
            if match:
                windows.add(tuple(spicedeck.number(value) for value in match.groups()))
    if not windows:
        raise EnergyError(f"{path}: no averaging measure (meas tran NAME avg ... from= to=) in the control block")
    if len(windows) > 1:
        raise EnergyError(f"{path}: averaging measures over {len(windows)} different windows")
    start, stop = windows.pop()
    if not stop > start:
        raise EnergyError(f"{path}: averaging window from {start} to {stop}")
    return start, stop


# ----------------------------------------------------------------------------
# the macro: its meters, nets, capacitance and supplies
# ----------------------------------------------------------------------------
class Macro:
    def __init__(self, deck, flat, meters):
        self.deck = deck
        self.flat = flat
        self.meters = meters
        self.locate_meters()
        self.find_nets()

    def locate_meters(self):
        self.sources = {}
        for meter in self.meters:
            for name in [meter.source] + meter.less:
                found = [entry for entry in self.flat.sources if entry[2] == name]
                if len(found) != 1:
                    raise EnergyError(f"supply meter {name}: {len(found)} sources of that name in the deck")
                self.sources[name] = found[0]
        prefixes = {entry[1] for entry in self.sources.values()}
        if len(prefixes) != 1 or not next(iter(prefixes)):
            raise EnergyError("the supply meters are not all inside one instance")
        self.prefix = prefixes.pop()
        self.path = self.prefix[:-1]
        if self.path not in self.flat.instances:
            raise EnergyError(f"supply meters inside {self.path}, which is no instance")
        self.rails = {"0"}
        for _, _, _, plus, minus in self.sources.values():
            self.rails.update((plus, minus))
        ports = set(self.flat.instances[self.path][1])
        supply_ports = {entry[3] for entry in self.sources.values()} & ports
        if len(supply_ports) != 1:
            raise EnergyError(f"the meters hang on {len(supply_ports)} supply pins of {self.path}, not one")
        self.supply_port = supply_ports.pop()

    def inside(self, path):
        return path.startswith(self.prefix)

    def find_nets(self):
        ports = set(self.flat.instances[self.path][1])
        self.ports = ports - self.rails
        self.nets = sorted({net for net in self.flat.nets if self.inside(net) or net in ports} - self.rails)
        unsupported = [f"{path} ({where})" for path, where in self.flat.unsupported if self.inside(path)]
        if unsupported:
            raise EnergyError("elements whose capacitance is not estimated: " + ", ".join(unsupported[:8]))

    def capacitance(self, swing):
        """{net: [wire, gate, drain and source, bench load]} in farads."""
        parts = {net: np.zeros(len(PARTS)) for net in self.nets}
        self.counts = collections.Counter()
        for path, a, b, value in self.flat.capacitors:
            if a == b:
                continue
            part = "wire" if self.inside(path) else "load"
            for net in (a, b):
                if net in parts:
                    parts[net][PARTS.index(part)] += value
            self.counts[part] += 1
        for device in self.flat.devices:
            if not self.inside(device.path):
                continue
            for net, value, terminal in devicecap.estimate(self.deck, device, swing):
                if net in parts:
                    parts[net][PARTS.index("gate" if terminal == "gate" else "diffusion")] += value
            self.counts["device"] += 1
        unestimated = [net for net, values in parts.items() if values.sum() <= 0]
        if unestimated:
            shown = ", ".join(unestimated[:10]) + (f" and {len(unestimated) - 10} more" if len(unestimated) > 10 else "")
            raise EnergyError(f"{len(unestimated)} nets without a capacitance estimate: {shown}")
        return parts

    def supplies(self):
        """{net: rail} of the nearest metered rail through device channels; pins driven from outside get None."""
        neighbours = collections.defaultdict(set)
        for device in self.flat.devices:
            if self.inside(device.path):
                drain, source = device.nets["d"], device.nets["s"]
                neighbours[drain].add(source)
                neighbours[source].add(drain)
        for path, a, b in self.flat.resistors:
            if self.inside(path):
                neighbours[a].add(b)
                neighbours[b].add(a)

        supplies = sorted(self.rails - {"0"})
        distance = {rail: 0 for rail in supplies}
        owners = {rail: {rail} for rail in supplies}
        queue = collections.deque(supplies)
        while queue:
            node = queue.popleft()
            for other in sorted(neighbours[node]):
                if other in self.rails:
                    continue
                if other not in distance:
                    distance[other] = distance[node] + 1
                    owners[other] = set(owners[node])
                    queue.append(other)
                elif distance[other] == distance[node] + 1:
                    owners[other] |= owners[node]

        result = {}
        undriven = []
        for net in self.nets:
            if net in owners:
                result[net] = sorted(owners[net])[0]
            elif net in self.ports:
                result[net] = None
            else:
                undriven.append(net)
        if undriven:
            raise EnergyError(f"{len(undriven)} nets reach no supply through a device: {', '.join(undriven[:10])}")
        return result

    def block_of_rail(self, rail):
        """The block whose meter feeds a rail; None where no meter does."""
        for meter in self.meters:
            if self.sources[meter.source][4] == rail:
                return meter.block
        fed = {name for name, entry in self.sources.items() if entry[3] == rail}
        for meter in self.meters:
            if fed and fed <= set(meter.less):
                return meter.block
        return None


# ----------------------------------------------------------------------------
# cycles and integration
# ----------------------------------------------------------------------------
class Cycle:
    def __init__(self, kind, start, stop):
        self.kind = kind
        self.start = start
        self.stop = stop


def rising_edges(time, values, threshold):
    above = values >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    before, after = values[index - 1], values[index]
    return time[index - 1] + (threshold - before) / (after - before) * (time[index] - time[index - 1])


def find_cycles(time, clock, select, write, window):
    """Clock periods of the window, each named write, read or idle by CEN and WEN at its rising edge."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < 0.1:
        raise EnergyError("the clock pin does not toggle")
    threshold = (low + high) / 2
    edges = rising_edges(time, clock, threshold)
    if len(edges) < 2:
        raise EnergyError("fewer than two rising clock edges in the run")
    period = float(np.median(np.diff(edges)))
    count = (window[1] - window[0]) / period
    if round(count) < 1 or abs(count - round(count)) > 1e-3:
        raise EnergyError(f"the window of {(window[1] - window[0]) * 1e9:.3f} ns is not a whole number of "
                          f"{period * 1e9:.3f} ns clock periods")
    cycles = []
    for number in range(int(round(count))):
        start = window[0] + number * period
        stop = start + period
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) != 1:
            raise EnergyError(f"{len(inside)} rising clock edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        edge = float(inside[0])
        selected = np.interp(edge, time, select) < threshold
        writing = np.interp(edge, time, write) < threshold
        cycles.append(Cycle("idle" if not selected else ("write" if writing else "read"), start, stop))
    return cycles, period


def on_grid(time, matrix, cuts):
    """Time points within the cuts' span with every cut added, and the columns interpolated there."""
    start, stop = cuts[0], cuts[-1]
    if start < time[0] or stop > time[-1]:
        raise EnergyError(f"the run ends at {time[-1] * 1e9:.3f} ns, inside the window")
    keep = (time > start) & (time < stop)
    cut_rows = np.empty((len(cuts), matrix.shape[1]))
    for row, cut in enumerate(cuts):
        after = min(max(int(np.searchsorted(time, cut)), 1), len(time) - 1)
        fraction = (cut - time[after - 1]) / (time[after] - time[after - 1])
        cut_rows[row] = matrix[after - 1] + fraction * (matrix[after] - matrix[after - 1])
    grid = np.concatenate([time[keep], cuts])
    order = np.argsort(grid, kind="stable")
    return grid[order], np.vstack([matrix[keep], cut_rows])[order]


def step_cycles(grid, cycles):
    """Index of the cycle holding each step of the grid."""
    middle = (grid[1:] + grid[:-1]) / 2
    owner = np.full(len(middle), -1)
    for index, cycle in enumerate(cycles):
        owner[(middle > cycle.start) & (middle < cycle.stop)] = index
    return owner


def rise_energy(voltages, supply, capacitance, owner, count, held):
    """C x sum of rises x supply of each net in each cycle, [cycle, net], and the same for nets held
    within a ripple of less than held volts peak to peak in that cycle, which is not counted."""
    rises = np.clip(np.diff(voltages, axis=0), 0.0, None) * supply[1:, None]
    energy = np.zeros((count, voltages.shape[1]))
    ripple = np.zeros((count, voltages.shape[1]))
    for index in range(count):
        steps = owner == index
        points = np.concatenate([steps, [False]]) | np.concatenate([[False], steps])
        swing = voltages[points].max(axis=0) - voltages[points].min(axis=0)
        total = rises[steps].sum(axis=0) * capacitance
        energy[index] = np.where(swing >= held, total, 0.0)
        ripple[index] = np.where(swing >= held, 0.0, total)
    return energy, ripple


def meter_energy(grid, power, owner, count):
    """Integral of power over each cycle; [cycle]."""
    steps = (power[1:] + power[:-1]) / 2 * np.diff(grid)
    return np.array([steps[owner == index].sum() for index in range(count)])


# ----------------------------------------------------------------------------
# grouping and ranking
# ----------------------------------------------------------------------------
def bus_stem(name):
    return re.sub(r"\d+(?=\D*$)", "*", name)


def group_names(macro):
    """{net: group label}: copies of one block (xcol0 to xcol15) and bus bits (wl0 to wl15) share a label."""
    instances = collections.defaultdict(set)
    for path, (cell, _) in macro.flat.instances.items():
        if macro.inside(path) and "." not in path[len(macro.prefix):]:
            name = path[len(macro.prefix):]
            instances[(bus_stem(name), cell)].add(name)
    instance_label = {}
    for (stem, _), names in instances.items():
        for name in names:
            instance_label[name] = stem if len(names) > 1 and stem != name else name

    local = {net: (net[len(macro.prefix):] if macro.inside(net) else net) for net in macro.nets}
    flat_nets = collections.Counter(bus_stem(name) for name in local.values() if "." not in name)
    labels = {}
    for net, name in local.items():
        head, dot, rest = name.partition(".")
        if dot:
            labels[net] = instance_label.get(head, head) + "." + rest
        else:
            stem = bus_stem(name)
            labels[net] = stem if flat_nets[stem] > 1 and stem != name else name
    return labels


class Row:
    def __init__(self, label):
        self.label = label
        self.nets = []
        self.parts = np.zeros(len(PARTS))
        self.blocks = set()
        self.energy = collections.Counter()
        self.ripple = collections.Counter()
        self.by_block = collections.defaultdict(collections.Counter)
        self.by_part = collections.defaultdict(collections.Counter)

    @property
    def copies(self):
        return len(self.nets)


def costliest(rows, kind, count):
    """The count rows of most energy per cycle of that kind, most first, then by name."""
    return sorted(rows, key=lambda row: (-row.energy[kind], row.label))[:count]


# ----------------------------------------------------------------------------
# the run
# ----------------------------------------------------------------------------
def deck_figure(path, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
    try:
        with open(path) as handle:
            found = [float(match.group(1)) for match in map(pattern.match, handle) if match]
    except OSError as error:
        raise EnergyError(f"{path}: {error.strerror}") from None
    if len(found) != 1:
        raise EnergyError(f"{path}: {len(found)} lines {name} = number")
    return found[0]


def average(values, cycles, kind):
    chosen = [value for value, cycle in zip(values, cycles) if cycle.kind == kind]
    return float(np.mean(chosen)) if chosen else float("nan")


def measure(deck_path, raw_path, meters, pins, top, held_fraction=0.1):
    deck = spicedeck.Deck(deck_path)
    flat = spicedeck.flatten(deck)
    macro = Macro(deck, flat, meters)
    window = averaging_window(deck_path)
    waves = rawfile.read(raw_path)
    time = waves.vector("time")
    clock, select, write = (waves.vector(f"v({pin})") for pin in pins)
    cycles, period = find_cycles(time, clock, select, write, window)
    kinds = [kind for kind in ("write", "read") if any(cycle.kind == kind for cycle in cycles)]
    if kinds != ["write", "read"]:
        raise EnergyError("the window holds no write or no read cycle")
    cuts = sorted({cycle.start for cycle in cycles} | {cycles[-1].stop})

    # supply swing of the junction estimate and of the held nets' ripple: the macro's supply pin
    supply_port = waves.vector(f"v({macro.supply_port})")
    in_window = (time >= window[0]) & (time <= window[1])
    swing = float(np.mean(supply_port[in_window]))
    parts = macro.capacitance(swing)
    supplies = macro.supplies()

    # every vector on one grid with the cycles' bounds
    names = [f"v({net})" for net in macro.nets]
    rails = sorted({rail for rail in supplies.values() if rail} | {macro.supply_port}
                   | {entry[3] for entry in macro.sources.values()})
    currents = {name: f"i({local[0]}.{prefix}{local})" for name, (_, prefix, local, _, _) in macro.sources.items()}
    bench = [entry for entry in flat.sources if entry[1] == "" and entry[3] == macro.supply_port and entry[4] == "0"]
    if len(bench) != 1:
        raise EnergyError(f"{len(bench)} bench supplies from {macro.supply_port} to ground")
    columns = names + [f"v({rail})" for rail in rails] + sorted(currents.values()) + [f"i({bench[0][2]})"]
    grid, matrix = on_grid(time, waves.columns(columns), cuts)
    owner = step_cycles(grid, cycles)
    column = {name: index for index, name in enumerate(columns)}

    # meters
    meter_energies = {}
    for name, (_, _, _, plus, _) in macro.sources.items():
        power = matrix[:, column[currents[name]]] * matrix[:, column[f"v({plus})"]]
        meter_energies[name] = meter_energy(grid, power, owner, len(cycles))
    blocks = collections.OrderedDict()
    for meter in meters:
        blocks[meter.block] = meter_energies[meter.source] - sum(meter_energies[name] for name in meter.less)
    bench_power = -matrix[:, column[f"i({bench[0][2]})"]] * matrix[:, column[f"v({macro.supply_port})"]]
    bench_energy = meter_energy(grid, bench_power, owner, len(cycles))

    # nets, grouped by the rail that charges them
    capacitance = np.array([parts[net].sum() for net in macro.nets])
    net_energy = np.zeros((len(cycles), len(macro.nets)))
    ripple = np.zeros((len(cycles), len(macro.nets)))
    rail_of = [supplies[net] or macro.supply_port for net in macro.nets]
    for rail in sorted(set(rail_of)):
        chosen = [index for index, name in enumerate(rail_of) if name == rail]
        voltages = matrix[:, [column[names[index]] for index in chosen]]
        net_energy[:, chosen], ripple[:, chosen] = rise_energy(
            voltages, matrix[:, column[f"v({rail})"]], capacitance[chosen], owner, len(cycles),
            held_fraction * swing)

    labels = group_names(macro)
    rows = collections.OrderedDict()
    for index, net in enumerate(macro.nets):
        row = rows.setdefault(labels[net], Row(labels[net]))
        row.nets.append(net)
        row.parts += parts[net]
        block = (macro.block_of_rail(supplies[net]) or "unmetered") if supplies[net] else "pins"
        row.blocks.add(block)
        for kind in kinds:
            value = average(net_energy[:, index], cycles, kind)
            row.energy[kind] += value
            row.ripple[kind] += average(ripple[:, index], cycles, kind)
            row.by_block[block][kind] += value
            for part, share in zip(PARTS, parts[net] / capacitance[index]):
                row.by_part[part][kind] += value * share

    return {
        "cycles": cycles, "period": period, "window": window, "swing": swing, "macro": macro,
        "held": held_fraction * swing,
        "blocks": {block: {kind: average(values, cycles, kind) for kind in kinds} for block, values in blocks.items()},
        "bench": {kind: average(bench_energy, cycles, kind) for kind in kinds},
        "window_power": float(sum(values.sum() for values in blocks.values()) / (window[1] - window[0])),
        "rows": list(rows.values()), "top": top, "kinds": kinds,
    }


# ----------------------------------------------------------------------------
# the table
# ----------------------------------------------------------------------------
def fj(value, width=10):
    return f"{value * FEMTO:{width}.1f}"


def ff(value):
    return f"{value * FEMTO:9.2f}"


def table(result, title, deck_power=None, figure_name=None):
    cycles, kinds, rows, macro = result["cycles"], result["kinds"], result["rows"], result["macro"]
    counts = collections.Counter(cycle.kind for cycle in cycles)
    window = result["window"]
    lines = [title, ""]
    lines.append(f"Averaging window of the deck, {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns, clock period "
                 f"{result['period'] * 1e9:.2f} ns: {counts['write']} write, {counts['read']} read and "
                 f"{counts['idle']} idle cycles.")
    lines.append("Each figure is the mean over the cycles of its kind, in fJ a cycle.")
    lines.append("")

    # blocks
    lines.append("1. Energy by block, from the supply meters")
    lines.append(f"  {'block':<28}" + "".join(f"{kind:>10}" for kind in kinds) + f"{'pair':>10}")
    total = collections.Counter()
    for block, values in result["blocks"].items():
        lines.append(f"  {block:<28}" + "".join(fj(values[kind]) for kind in kinds)
                     + fj(sum(values[kind] for kind in kinds)))
        total.update({kind: values[kind] for kind in kinds})
    lines.append(f"  {'total':<28}" + "".join(fj(total[kind]) for kind in kinds)
                 + fj(sum(total[kind] for kind in kinds)))
    lines.append(f"  {'bench supply, as a check':<28}" + "".join(fj(result["bench"][kind]) for kind in kinds)
                 + fj(sum(result["bench"][kind] for kind in kinds)))
    power = f"Mean power over the window from the meters: {result['window_power'] * 1e6:.2f} uW"
    if deck_power is not None:
        power += f", and {figure_name} = {deck_power:.2f} from the deck's own measures"
    lines.append("  " + power + ".")
    lines.append("")

    # nets
    rankings = kinds + ["pair"]
    for row in rows:
        row.energy["pair"] = sum(row.energy[kind] for kind in kinds)
    for number, kind in enumerate(rankings, 2):
        name = "write-read pair" if kind == "pair" else kind
        lines.append(f"{number}. The {result['top']} costliest nets of a {name}: C x sum of rises x supply")
        lines.append(f"  {'net':<36}{'copies':>6}{'C wire':>9}{'C gate':>9}{'C s/d':>9}{'C load':>9}  "
                     f"{'block':<11}{kind + ' each':>11}" + "".join(f"{other + ' all':>11}" for other in rankings))
        lines.append(f"  {'':<36}{'':>6}{'fF':>9}{'fF':>9}{'fF':>9}{'fF':>9}  {'':<11}{'fJ':>11}"
                     + "".join(f"{'fJ':>11}" for _ in rankings))
        for row in costliest(rows, kind, result["top"]):
            each = row.parts / row.copies
            lines.append(f"  {row.label:<36}{row.copies:>6}" + "".join(ff(value) for value in each)
                         + f"  {'/'.join(sorted(row.blocks)):<11}{fj(row.energy[kind] / row.copies, 11)}"
                         + "".join(fj(row.energy[other], 11) for other in rankings))
        lines.append("")

    # bench loads
    number = 2 + len(rankings)
    lines.append(f"{number}. The bench's loads on the macro's pins")
    lines.append(f"  {'pins':<36}{'copies':>6}{'C load':>9}" + "".join(f"{kind:>10}" for kind in kinds))
    loaded = [row for row in rows if row.parts[PARTS.index("load")] > 0]
    for row in loaded:
        lines.append(f"  {row.label:<36}{row.copies:>6}{ff(row.parts[PARTS.index('load')] / row.copies)}"
                     + "".join(fj(row.by_part["load"][kind]) for kind in kinds))
    if not loaded:
        lines.append("  none")
    lines.append("")

    # nets against the meters
    number += 1
    by_block = collections.defaultdict(collections.Counter)
    by_part = collections.defaultdict(collections.Counter)
    ripple = collections.Counter()
    for row in rows:
        for block, values in row.by_block.items():
            by_block[block].update(values)
        if "pins" not in row.blocks:
            for part, values in row.by_part.items():
                by_part[part].update(values)
            ripple.update(row.ripple)
    lines.append(f"{number}. The nets' estimate against the meters")
    lines.append(f"  {'block':<28}" + "".join(f"{'meter ' + kind:>13}{'nets':>10}{'share':>8}" for kind in kinds))
    explained = collections.Counter()
    for block, values in result["blocks"].items():
        text = f"  {block:<28}"
        for kind in kinds:
            explained[kind] += by_block[block][kind]
            text += f"{fj(values[kind], 13)}{fj(by_block[block][kind])}{percent(by_block[block][kind], values[kind])}"
        lines.append(text)
    lines.append(f"  {'total':<28}" + "".join(f"{fj(total[kind], 13)}{fj(explained[kind])}"
                                               f"{percent(explained[kind], total[kind])}" for kind in kinds))
    for block, label in (("unmetered", "rails without a meter"), ("pins", "pins, from the bench")):
        if block in by_block:
            lines.append(f"  {label:<28}" + "".join(f"{'':>13}{fj(by_block[block][kind])}{'':>8}" for kind in kinds))
    lines.append("  The nets' total by part of their capacitance, and its share of the meters' total:")
    names = {"wire": "extracted wiring", "gate": "device gates", "diffusion": "drains and sources",
             "load": "bench loads"}
    for part in PARTS:
        lines.append(f"  {'  ' + names[part]:<28}" + "".join(f"{'':>13}{fj(by_part[part][kind])}"
                                                           f"{percent(by_part[part][kind], total[kind])}"
                                                           for kind in kinds))
    lines.append(f"  {'held nets, not counted':<28}" + "".join(f"{'':>13}{fj(ripple[kind])}{'':>8}" for kind in kinds))
    lines.append("")

    # notes
    groups = sorted({row.label.split(".")[0] for row in rows if row.copies > 1 and "." in row.label})
    buses = sorted(row.label for row in rows if row.copies > 1 and "." not in row.label)
    lines.append("Notes")
    notes = [
        "The capacitance is an estimate. A net carries the extracted capacitors on it, each counted whole on both "
        f"of its nets ({macro.counts['wire']} capacitors), the gate, overlap and junction capacitance of the "
        f"{macro.counts['device']} devices inside the macro, from their W, L, nf, AD, AS, PD and PS and the kit's "
        "BSIM4 model cards of the corner, and the bench's loads "
        f"({macro.counts['load']} capacitors). A gate counts its oxide capacitance over the whole channel "
        f"(Cox W L less 2 DLC) and a junction its mean over a reverse bias from 0 to {result['swing']:.2f} V. "
        f"Every one of the {len(macro.nets)} nets of the macro has an estimate.",
        "A net's supply is the metered rail nearest to it through device channels, so a net charged through two "
        "blocks in turn counts on the nearer one's meter. Pins that reach only gates are charged by the bench's "
        "sources, outside the meters.",
        f"A net that moves less than {result['held'] * 1e3:.0f} mV peak to peak in a cycle is held there. Its "
        "ripple is charge coupled from its neighbours, which their own capacitance already counts, so it is "
        "listed apart and not counted.",
        f"Rows with copies sum identical blocks ({', '.join(groups)}) or bus bits ({', '.join(buses)}), every one "
        "simulated. 'each' is the mean of one copy, a column's net for one column, and 'all' the macro's total.",
        "The meters also carry short-circuit and leakage current, which the nets do not.",
    ]
    for note in notes:
        lines.extend(wrap("- " + note))
    return "\n".join(lines) + "\n"


def wrap(text, width=118):
    lines, current = [], ""
    for word in text.split():
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "  " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def percent(part, whole):
    return f"{100 * part / whole:7.1f}%" if whole else f"{'':>8}"


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="energy per write and per read, by block and by net")
    parser.add_argument("--run", help="run folder holding run.sp, energy.raw and run.log")
    parser.add_argument("--deck")
    parser.add_argument("--raw")
    parser.add_argument("--log")
    parser.add_argument("--meter", action="append", default=[], help="block=source or block=source-source...")
    parser.add_argument("--pins", default="clk,cen,wen", help="clock, select (low active) and write (low active)")
    parser.add_argument("--figure", help="the deck's printed mean power in uW, shown beside the meters' mean")
    parser.add_argument("--top", type=int, default=20)
    parser.add_argument("--held", type=float, default=0.1,
                        help="share of the supply under which a net's peak-to-peak ripple in a cycle is not counted")
    parser.add_argument("--title", default="Energy per write and per read")
    parser.add_argument("--output")
    parser.add_argument("--quiet", action="store_true", help="the table to --output only")
    args = parser.parse_args(argv)

    folder = args.run or "."
    deck_path = args.deck or os.path.join(folder, "run.sp")
    raw_path = args.raw or os.path.join(folder, "energy.raw")
    log_path = args.log or os.path.join(folder, "run.log")
    if not args.meter:
        raise EnergyError("no supply meter given (--meter block=source)")
    meters = [parse_meter(text) for text in args.meter]
    pins = [pin.strip().lower() for pin in args.pins.split(",")]
    if len(pins) != 3 or not all(pins):
        raise EnergyError("--pins takes the clock, select and write pins")

    result = measure(deck_path, raw_path, meters, pins, args.top, args.held)
    deck_power = deck_figure(log_path, args.figure) if args.figure else None
    text = table(result, args.title, deck_power, args.figure)
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    if not args.quiet:
        sys.stdout.write(text)

    total = {kind: sum(values[kind] for values in result["blocks"].values()) for kind in result["kinds"]}
    nets = {kind: sum(row.energy[kind] for row in result["rows"] if "pins" not in row.blocks)
            for kind in result["kinds"]}
    for kind in result["kinds"]:
        print(f"e_{kind}_fj = {total[kind] * FEMTO:.4f}")
        print(f"e_{kind}_nets_fj = {nets[kind] * FEMTO:.4f}")
    return result


if __name__ == "__main__":
    try:
        main()
    except (EnergyError, spicedeck.DeckError, rawfile.RawError) as error:
        print(f"energy: {error}", file=sys.stderr)
        sys.exit(1)
