#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wakeq.py: Q in power-down and from wake-up to the first read
# ----------------------------------------------------------------------------
"""Highest level of any Q pin while the macro is powered down, and from each
release until the first read that follows it, from a bench's waveform table
and the pin vectors that drove it."""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "post"))
import pwl  # noqa: E402
import readback  # noqa: E402


class WakeError(Exception):
    pass


def power_downs(pins, rows):
    """(entry, release) times in ns, from the pin vectors.

    RST_N low enters at once. A CLK rising edge with PD and CEN high takes
    the request, which enters at the next CLK falling edge. PD low with RST_N
    high releases."""
    for pin in ("CLK", "CEN", "PD", "RST_N"):
        if pin not in pins:
            raise WakeError(f"no {pin} in the vectors")
    at = {pin: pins.index(pin) for pin in ("CLK", "CEN", "PD", "RST_N")}
    windows = []
    down, taken, entry = False, False, None
    clock = 0
    for time, levels in rows:
        clk, cen, pd, rst_n = (levels[at[pin]] for pin in ("CLK", "CEN", "PD", "RST_N"))
        if not rst_n:
            if not down:
                down, entry = True, time
            taken = False
        elif down and not pd:
            windows.append((entry, time))
            down = False
        elif not down:
            if not pd:
                taken = False
            elif clk and not clock and cen:
                taken = True
            elif not clk and clock and taken:
                down, entry, taken = True, time, False
        clock = clk
    if down:
        windows.append((entry, None))
    if not windows:
        raise WakeError("the vectors have no power-down")
    return windows


def highest(waves, start, stop):
    """(volts, time, bit) of the highest Q pin in [start, stop], in seconds."""
    time = waves["time"]
    if start < time[0] or stop > time[-1]:
        raise WakeError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the run")
    inside = (time > start) & (time < stop)
    best = None
    for bit in range(16):
        values = readback.wave(waves, f"q{bit}")
        samples = [(readback.value_at(waves, f"q{bit}", t), t) for t in (start, stop)]
        if inside.any():
            index = np.argmax(np.where(inside, values, -np.inf))
            samples.append((float(values[index]), float(time[index])))
        level, when = max(samples)
        if best is None or level > best[0]:
            best = (level, when, bit)
    return best


def wake_levels(windows, reads, waves, settle):
    """Highest Q in power-down and from each release to the next read edge."""
    edges = sorted(edge for edge, _, _, _ in reads)
    end = waves["time"][-1]
    down, woken = None, None
    for number, (entry, release) in enumerate(windows):
        entry, stop = entry * 1e-9 + settle, (end if release is None else release * 1e-9)
        if stop > entry:
            level = highest(waves, entry, stop)
            down = level if down is None or level[0] > down[0] else down
        if release is None:
            continue
        release = release * 1e-9
        later = [edge for edge in edges if edge > release]
        following = [start * 1e-9 for start, _ in windows[number + 1:]]
        if not later:
            raise WakeError(f"no read after the release at {release * 1e9:.1f} ns")
        level = highest(waves, release, min(later + following))
        woken = level if woken is None or level[0] > woken[0] else woken
    if down is None or woken is None:
        raise WakeError("no power-down window or no wake window in the run")
    return down, woken


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vectors", required=True)
    parser.add_argument("--reads", required=True)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--settle-ns", type=float, default=5.0,
                        help="time from entry for the isolation to take Q low")
    args = parser.parse_args(argv)

    waves_path = args.waves
    if not os.path.isabs(waves_path) and "SIGNOFF_DIR" in os.environ:
        waves_path = os.path.join(os.environ["SIGNOFF_DIR"], waves_path)
    try:
        pins, rows = pwl.read_vectors(args.vectors)
    except (OSError, ValueError) as error:
        raise WakeError(str(error)) from None
    down, woken = wake_levels(power_downs(pins, rows), readback.load_reads(args.reads),
                              readback.load_waves(waves_path), args.settle_ns * 1e-9)
    for name, (level, when, bit) in (("q_pd_max_mv", down), ("q_wake_max_mv", woken)):
        print(f"{name} = {level * 1e3:.2f}")
        print(f"  at {when * 1e9:.2f} ns on Q{bit}")


if __name__ == "__main__":
    try:
        main()
    except (WakeError, readback.BenchError) as error:
        print(f"wakeq: {error}", file=sys.stderr)
        sys.exit(1)
