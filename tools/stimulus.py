#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stimulus.py: pin vectors and expected reads for the macro benches
# ----------------------------------------------------------------------------
"""Pin vectors and expected reads of each bench scenario."""

import argparse
import pathlib
import sys

PINS = ["CLK", "CEN", "WEN", "A0", "A1", "A2", "A3"] + [f"D{i}" for i in range(16)] + ["PD", "RST_N"]

# PD release to the first accepted clock edge, a datasheet constant
T_PD_CLK_NS = 20.0


def pattern(word, invert=False):
    """Fixed 16-bit pattern of a word: every column sees both values."""
    value = ((word + 1) * 40503 ^ 0xA5A5) & 0xFFFF
    return value ^ 0xFFFF if invert else value


def word_levels(address, data):
    """Levels of the address and data pins for one access."""
    levels = {f"A{bit}": (address >> bit) & 1 for bit in range(4)}
    levels.update({f"D{bit}": (data >> bit) & 1 for bit in range(16)})
    return levels


class Stimulus:
    """The macro's input pins over time, and the reads they make.

    Inputs change half a period before the clock edge that samples them and
    hold for half a period after it. Power-down is requested at an edge with
    CEN high. Release is PD falling, and the first edge after it comes exactly
    t_pd_clk later."""

    pins = PINS
    start = dict(CEN=1, WEN=1, PD=1, RST_N=0)
    column = "xdut.xcol{bit}"     # a live column's instance, for presets
    preset_bits = (15,)           # data bits whose columns take the presets
    held = None                   # deck parameter that complements the presets

    def __init__(self, period_ns):
        self.period = period_ns
        self.events = []          # (time_ns, {pin: level})
        self.reads = []           # (edge, strobe, address, expected)
        self.memory = {}
        self.presets = {}         # address: word held from the start
        self.state = {pin: 0 for pin in self.pins}
        self.state.update(self.start)
        self.set(0.0)
        self.time = 0.0           # time of the next input change
        self.first_edge = None
        self.pending_read = None

    def set(self, time, **levels):
        self.state.update(levels)
        self.events.append((time, dict(self.state)))

    def _edge(self, edge):
        self.set(edge, CLK=1)
        self.set(edge + self.period / 2, CLK=0)

    def clock(self, start, stop, period):
        """Free-running clock pulses of half a period, from start until stop."""
        t = start
        while t + period / 2 < stop:
            self.set(t, CLK=1)
            self.set(t + period / 2, CLK=0)
            t += period

    def _close_read(self, next_edge):
        if self.pending_read is not None:
            edge, address, expected = self.pending_read
            self.reads.append((edge, next_edge - 0.2, address, expected))
            self.pending_read = None

    def reset_and_wake(self, reset_ns=2.0, release_ns=4.0):
        """RST_N pulse into power-down, then release; first edge t_pd_clk later."""
        self.set(reset_ns, RST_N=1)
        self.set(release_ns, PD=0)
        self._after_release(release_ns)

    def _after_release(self, release):
        """Inputs of the first edge change at release at the earliest."""
        self.time = max(release + T_PD_CLK_NS - self.period / 2, release)
        self.first_edge = release + T_PD_CLK_NS

    def cycle(self, cen=1, wen=1, address=0, data=0, pd=None):
        edge = self.time + self.period / 2
        if self.first_edge is not None:
            edge, self.first_edge = self.first_edge, None
        self._close_read(edge)
        levels = dict(CEN=cen, WEN=wen, **word_levels(address, data))
        if pd is not None:
            levels["PD"] = pd
        self.set(self.time, **levels)
        self._edge(edge)
        if cen == 0 and wen == 0:
            self.memory[address] = data
        elif cen == 0:
            self.pending_read = (edge, address, self.memory.get(address))
        self.time = edge + self.period / 2
        return edge

    def write(self, address, data):
        return self.cycle(cen=0, wen=0, address=address, data=data)

    def preset(self, address, data):
        """A word held in the live column's cells from the start, set by
        initial conditions instead of a write."""
        self.memory[address] = data
        self.presets[address] = data

    def read(self, address):
        return self.cycle(cen=0, wen=1, address=address)

    def sleep(self, duration_ns, clock_ns=None, ignored_edge_ns=None):
        """Power-down at an edge with CEN high, hold for duration_ns, release.

        With clock_ns the clock keeps running at that period while asleep.
        With ignored_edge_ns a 2 ns clock pulse comes that long after release,
        while RDY rises, with CEN high and a write of the complement of word 2
        on the other pins: it must start nothing."""
        edge = self.cycle(pd=1)
        release = edge + duration_ns
        if clock_ns:
            self.clock(edge + clock_ns, release, clock_ns)
        self.set(release, PD=0)
        self._after_release(release)
        if ignored_edge_ns is not None:
            self.set(release, CEN=1, WEN=0, **word_levels(2, pattern(2, invert=True)))
            self.set(release + ignored_edge_ns, CLK=1)
            self.set(release + ignored_edge_ns + 2.0, CLK=0)
            # the next inputs change 3 ns before the first accepted edge
            self.time = release + T_PD_CLK_NS - 3.0
        return release

    def finish(self, tail_ns=None):
        end = self.time + (self.period if tail_ns is None else tail_ns)
        self._close_read(end)
        self.set(end)
        self.end = end

    def vectors(self, header):
        """The pin levels as an XSPICE d_source table (tests/cases/NAME.vec)."""
        lines = [f"* {header}", "* time_ns " + " ".join(self.pins)]
        # the last state set at a time wins
        final = {}
        for time, levels in self.events:
            final[round(time, 4)] = levels
        last = None
        for time in sorted(final):
            row = " ".join(f"{final[time][p]}s" for p in self.pins)
            if row == last:
                continue
            lines.append(f"{time:.4f}ns {row}")
            last = row
        return "\n".join(lines) + "\n"

    def initial_conditions(self, header):
        """Storage nodes of the preset cells of the live columns (tests/cases/NAME.ic.spice),
        named as in the extracted column. With held, the name of a deck
        parameter, the cells hold the preset values where it is 1 and their
        complements where it is 0."""
        held = self.held
        high, low = ("{vdd}", "{0}") if held is None else (f"{{vdd*{held}}}", f"{{vdd*(1-{held})}}")
        lines = [f"* {header}"]
        for address in sorted(self.presets):
            for bit in self.preset_bits:
                value = self.presets[address] >> bit & 1
                q, qb = (high, low) if value else (low, high)
                column = self.column.format(bit=bit)
                lines.append(f".ic v({column}.xcell{address}_q)={q} v({column}.xcell{address}_qb)={qb}")
        return "\n".join(lines) + "\n"

    def read_table(self, header):
        """One line a read (tests/cases/NAME.reads): edge time, strobe time,
        address and expected word."""
        lines = [f"# {header}", "# edge_ns strobe_ns address expected_hex"]
        for edge, strobe, address, expected in self.reads:
            if expected is None:
                raise ValueError(f"read of address {address} at {edge} ns was never written")
            lines.append(f"{edge:.4f} {strobe:.4f} {address} {expected:04x}")
        return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# scenarios
# ----------------------------------------------------------------------------

def march():
    """A pattern in every word, read back: both values in row 15 and column 15."""
    s = Stimulus(20.0)
    s.reset_and_wake()
    for word in range(16):
        s.write(word, pattern(word))
    for word in range(16):
        s.read(word)
    s.finish()
    return s


def access():
    """Reads that move every live Q both ways, far cell last."""
    s = Stimulus(20.0)
    s.reset_and_wake()
    s.write(15, 0xFFFF)
    s.write(0, 0x0000)
    s.read(15)
    s.read(0)
    s.read(15)
    s.write(15, 0x0000)
    s.read(15)
    s.finish()
    return s


def retention():
    """Every word preset in the critical column's cells, 50 us of power-down,
    then read back.

    The deck runs it twice, the second time with the parameter held at 0,
    which presets and reads the complements, so every cell holds each value
    through a power-down."""
    s = Stimulus(15.0)
    s.held = "held"
    s.reset_and_wake()
    for word in range(16):
        s.preset(word, pattern(word))
    s.sleep(50000.0)
    for word in range(16):
        s.read(word)
    s.finish()
    return s


def shortpd():
    """Power-downs released 0 to 20 ns after entry, then every word read back.

    Entry is the falling clock edge after the edge that takes PD. The words
    are preset in the critical column's cells."""
    s = Stimulus(20.0)
    s.reset_and_wake()
    for word in range(16):
        s.preset(word, pattern(word))
    for after_entry in range(0, 22, 2):
        s.sleep(s.period / 2 + after_entry)
    for word in range(16):
        s.read(word)
    s.finish()
    return s


def wake():
    """First reads clocked exactly t_pd_clk after release, over several wakes.

    A write with PD high on the same edge must complete and keep the macro
    awake. Later wakes carry one ignored clock pulse of 2 ns, stepped from 3 to
    12 ns after release so that RDY (5 to 11 ns after release over the corners)
    rises at each phase of it; word 2, the target of the ignored write, is read
    last."""
    s = Stimulus(20.0)
    s.reset_and_wake()
    s.write(15, 0xFFFF)
    s.write(0, pattern(0))
    s.write(2, pattern(2))
    s.cycle(cen=0, wen=0, address=1, data=pattern(1), pd=1)
    s.sleep(150.0)
    s.read(15)
    s.read(1)
    s.read(0)
    for round_, offset in enumerate((3.0, 6.0, 9.0, 12.0)):
        s.sleep(150.0, ignored_edge_ns=offset)
        s.read(0 if round_ % 2 else 15)
    s.read(2)
    s.finish()
    return s


def sleep():
    """Held in power-down from reset with the clock running at 20 MHz, and
    half of the address and data pins high with CEN and WEN."""
    s = Stimulus(20.0)
    s.set(2.0, RST_N=1, **word_levels(10, 0x5555))
    s.clock(4.0, 860.0 + 25.0, 50.0)
    s.end = 860.0
    s.set(860.0)
    return s


def power():
    """20 MHz alternating write and read, a new word every pair.

    Every word starts with the complement of the data written to it, so each
    write flips all 16 bits, and consecutive reads return complements, so each
    read moves every Q. The address moves between pairs, two bits and then
    all four in the two pairs that are measured, after two that settle."""
    s = Stimulus(50.0)
    s.preset_bits = tuple(range(16))
    s.reset_and_wake()
    for address, data in ((0, 0xAAAA), (15, 0x5555), (5, 0xAAAA), (10, 0x5555)):
        s.preset(address, data ^ 0xFFFF)
        s.write(address, data)
        s.read(address)
    s.finish()
    return s


# ----------------------------------------------------------------------------
# one column in the rig: pins and the sequencer's outputs as vectors
# ----------------------------------------------------------------------------
RIG_PINS = ["CLK", "CEN", "WEN", "A0", "A1", "A2", "A3", "D15", "GRST", "CLAMP", "ISO_N"]


class RigStimulus(Stimulus):
    """The rig's pins: CLK stands for GCLK, and GRST, CLAMP and ISO_N follow
    the sequencer's order of release (GRST first, 2 ns before the others)."""

    pins = RIG_PINS
    start = dict(CEN=1, WEN=1, GRST=1, CLAMP=1, ISO_N=0)
    column = "xcol{bit}"

    def __init__(self, period_ns):
        super().__init__(period_ns)
        self._release(2.0)
        self.time = 10.0

    def _release(self, time):
        self.set(time, GRST=0)
        self.set(time + 2.0, ISO_N=1, CLAMP=0)

    def rest(self, duration_ns):
        """Power-down levels on the sequencer's outputs for duration_ns, from
        half a period after the last edge; VVDD stays up."""
        self.set(self.time, GRST=1, ISO_N=0, CLAMP=1)
        self.time += duration_ns
        self._release(self.time - 4.0)


def holdread():
    """Every cell preset, a one-second rest, then read once.

    The rest lets every low node settle at its hold level before the read.
    Neighbouring rows hold opposite values. The deck runs it twice, the second
    time with the parameter held at 0, which presets and reads the
    complements, so every cell holds each value."""
    s = RigStimulus(12.0)
    s.held = "held"
    for row in range(16):
        s.preset(row, (1 ^ (row & 1)) << 15)
    s.rest(1e9)
    for row in range(16):
        s.read(row)
    s.finish()
    return s


def mismatch():
    """Each value written to every cell of one column and read twice."""
    s = RigStimulus(12.0)
    for value in (1, 0):
        for row in range(16):
            s.write(row, (value ^ (row & 1)) << 15)
            s.read(row)
            s.read(row)
    s.finish()
    return s


# ----------------------------------------------------------------------------
# column alone: the timer's pulses as vectors
# ----------------------------------------------------------------------------
COLUMN_PINS = ["GCLK", "GRST", "D", "WDEN", "SAE", "PDIS"] + [f"WL{i}" for i in range(16)]

# Pulse times after the clock edge in ns, as the timer and decoder give them
# at ss_cold. Only the column's own block bench uses them. The macro's rows
# run the column from the timer and decoder themselves.
COLUMN_TIMING = {
    "pdis_off":     0.50,   # ACC, then the isolation NAND
    "wl_on":        1.45,   # WLEN after the address replica, then the WL driver
    "wl_off_read":  3.32,   # read WLEN width 1.87
    "wl_off_write": 3.69,   # write WLEN width 2.24
    "sae_on":       2.32,   # 0.87 after the wordline
    "pdis_on":      4.20,   # ACC width 3.80, then the isolation NAND
}


class ColumnStimulus(Stimulus):
    """One column's control pins, driven as the timer and decoder would."""

    pins = COLUMN_PINS
    start = dict(GRST=1, PDIS=1)

    def __init__(self, period_ns, timing=COLUMN_TIMING):
        super().__init__(period_ns)
        self.timing = timing
        self.set(2.0, GRST=0)
        self.time = 10.0

    def access(self, row, write=None):
        t = self.timing
        edge = self.time + self.period / 2
        self._close_read(edge)
        if write is not None:
            self.set(self.time, D=write)
        self.set(edge, GCLK=1)
        self.set(edge + self.period / 2, GCLK=0)
        self.set(edge + t["pdis_off"], PDIS=0)
        self.set(edge + t["wl_on"], **{f"WL{row}": 1}, WDEN=int(write is not None))
        if write is None:
            self.set(edge + t["sae_on"], SAE=1)
            self.set(edge + t["wl_off_read"], **{f"WL{row}": 0})
            self.pending_read = (edge, row, self.memory.get(row))
        else:
            self.set(edge + t["wl_off_write"], **{f"WL{row}": 0}, WDEN=0)
            self.memory[row] = write << 15
        self.set(edge + t["pdis_on"], PDIS=1, SAE=0)
        self.time += self.period
        return edge


def column():
    """Each value written into the near, middle and far cells, then read back.

    Neighbouring rows hold opposite values, so every read follows writes of
    the other value on the same bitlines."""
    s = ColumnStimulus(12.0)
    rows = (0, 8, 15)
    for value in (1, 0):
        for row in rows:
            s.access(row, write=value ^ (row & 1))
        for row in rows:
            s.access(row)
    s.finish()
    return s


SCENARIOS = {f.__name__: f for f in (march, access, retention, shortpd, wake, sleep, power, mismatch, holdread, column)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=sorted(SCENARIOS))
    parser.add_argument("--out", default="tests/cases")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.names:
        if name not in SCENARIOS:
            sys.exit(f"stimulus: no scenario {name}")
        s = SCENARIOS[name]()
        header = f"generated by tools/stimulus.py {name} (make stimuli); do not edit"
        (out / f"{name}.vec").write_text(s.vectors(header))
        (out / f"{name}.reads").write_text(s.read_table(header))
        if s.presets:
            (out / f"{name}.ic.spice").write_text(s.initial_conditions(header))
        print(f"{name}: {len(s.reads)} reads, {s.end:.1f} ns")


if __name__ == "__main__":
    main()
