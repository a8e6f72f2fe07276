#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# readback.py: read errors, access and wake time from bench waveforms
# ----------------------------------------------------------------------------
"""Judge the macro's reads in a waveform table that a bench wrote."""

import argparse
import os
import sys

import numpy as np

LIVE = {
    # critical netlist: column 15 in every word, every bit of word 15
    "crit": lambda address: 0xFFFF if address == 15 else 0x8000,
    "column15": lambda address: 0x8000,
    "all": lambda address: 0xFFFF,
}


class BenchError(Exception):
    pass


def load_reads(path):
    """The reads file that tools/stimulus.py writes, times in seconds."""
    reads = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 4:
                raise BenchError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
            try:
                reads.append((float(fields[0]) * 1e-9, float(fields[1]) * 1e-9,
                              int(fields[2]), int(fields[3], 16)))
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from None
    if not reads:
        raise BenchError(f"{path}: no reads")
    return reads


def load_waves(path):
    """ngspice wrdata output with one time column and named vectors.

    The benches write it with wr_singlescale and wr_vecnames set: clk, pd, q0
    to q15 and, where asked for, vvdd, sae, bl, blb and wl0 to wl15."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise BenchError(f"{path}: empty")
        names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    waves = {name: data[:, column] for column, name in enumerate(names)}
    if "time" not in waves:
        raise BenchError(f"{path}: no time column")
    if np.any(np.diff(waves["time"]) < 0):
        raise BenchError(f"{path}: time is not monotonic")
    return waves


def wave(waves, name):
    if name not in waves:
        raise BenchError(f"no vector {name} in the waveform table")
    return waves[name]


def value_at(waves, name, t):
    time = waves["time"]
    if t < time[0] or t > time[-1]:
        raise BenchError(f"{name} asked at {t * 1e9:.3f} ns, outside the run")
    return float(np.interp(t, time, wave(waves, name)))


def crossing(waves, name, level, start, stop, rising=None, first=False):
    """Time in [start, stop] at which the vector crosses level: the last such
    crossing, or the first with first=True; None where there is none."""
    time = waves["time"]
    values = wave(waves, name)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    above = values[inside] > level
    found = None
    for i in range(1, inside.size):
        if above[i] == above[i - 1] or (rising is not None and above[i] != rising):
            continue
        a, b = inside[i - 1], inside[i]
        found = time[a] + (time[b] - time[a]) * (level - values[a]) / (values[b] - values[a])
        if first:
            break
    return found


def judge(reads, waves, vdd, live):
    """Count wrong bits, and find the latest 50% crossing of a changing Q.

    A bit is read correctly when its Q pin is on the right side of half the
    supply at the strobe and outside the band from 30% to 70% of the supply."""
    errors = 0
    access = []
    previous = 0                  # Q is held at 0 from power-down until the first read
    for edge, strobe, address, expected in reads:
        mask = LIVE[live](address)
        word = 0
        for bit in range(16):
            if not mask >> bit & 1:
                continue
            v = value_at(waves, f"q{bit}", strobe)
            if 0.3 * vdd < v < 0.7 * vdd:
                errors += 1
                continue
            word |= (v > vdd / 2) << bit
        errors += bin((word ^ expected) & mask).count("1")
        clock = crossing(waves, "clk", vdd / 2, edge - 2e-9, edge + 2e-9, rising=True)
        if clock is None:
            raise BenchError(f"no clock edge near {edge * 1e9:.3f} ns")
        for bit in range(16):
            if not mask >> bit & 1 or not (previous ^ expected) >> bit & 1:
                continue
            t = crossing(waves, f"q{bit}", vdd / 2, clock, strobe)
            if t is None:
                access.append(float("inf"))
            else:
                access.append(t - clock)
        previous = (previous & ~mask) | word
    return errors, access


def wake_time(reads, waves, vdd, live):
    """PD release to the last live Q crossing of the first read after it."""
    time = waves["time"]
    first_edge, strobe, address, expected = reads[0]
    release = crossing(waves, "pd", vdd / 2, time[0], first_edge, rising=False)
    if release is None:
        raise BenchError("no PD release before the first read")
    mask = LIVE[live](address) & expected
    if not mask:
        raise BenchError("the first read after release moves no live Q pin")
    latest = release
    for bit in range(16):
        if mask >> bit & 1:
            t = crossing(waves, f"q{bit}", vdd / 2, release, strobe, rising=True)
            if t is None:
                return float("inf")
            latest = max(latest, t)
    return latest - release


def vvdd_min(waves, vdd):
    """Lowest gated supply from the first clock edge after wake-up to the end."""
    time = waves["time"]
    release = crossing(waves, "pd", vdd / 2, time[0], time[-1], rising=False)
    if release is None:
        raise BenchError("no PD release: no awake window for VVDD")
    edge = crossing(waves, "clk", vdd / 2, release, time[-1], rising=True, first=True)
    if edge is None:
        raise BenchError("no clock edge after PD release")
    return float(wave(waves, "vvdd")[time >= edge].min())


def split_min(reads, waves, vdd):
    """Least bitline split, signed by the expected bit 15, at SAE rising in each read."""
    splits = []
    for edge, strobe, address, expected in reads:
        fire = crossing(waves, "sae", vdd / 2, edge, strobe, rising=True, first=True)
        if fire is None:
            raise BenchError(f"no SAE rising in the read at {edge * 1e9:.3f} ns")
        split = value_at(waves, "bl", fire) - value_at(waves, "blb", fire)
        splits.append(split if expected >> 15 & 1 else -split)
    return min(splits)


def wl_sae_min(reads, waves, vdd):
    """Least delay from the read wordline's rise to SAE's, both at half the supply."""
    delays = []
    for edge, strobe, address, expected in reads:
        rise = crossing(waves, f"wl{address}", vdd / 2, edge, strobe, rising=True, first=True)
        fire = crossing(waves, "sae", vdd / 2, edge, strobe, rising=True, first=True)
        if rise is None or fire is None:
            missing = "WL" if rise is None else "SAE"
            raise BenchError(f"no {missing} rising in the read of row {address} at {edge * 1e9:.3f} ns")
        delays.append(fire - rise)
    return min(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reads", required=True)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--live", choices=sorted(LIVE), required=True)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--access", action="store_true", help="print t_access_ns")
    parser.add_argument("--wake", action="store_true", help="print t_wake_ns")
    parser.add_argument("--vvdd", action="store_true", help="print vvdd_min_pct after the first edge")
    parser.add_argument("--split", action="store_true", help="print split_min_mv, the least bitline split at SAE")
    parser.add_argument("--wl-sae", action="store_true", help="print wl_sae_ns, the least delay from WL to SAE")
    parser.add_argument("--held", choices=["0", "1"], default="1",
                        help="0: the run held the complements of the words that the reads file expects")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("no supply: give --vdd or SIGNOFF_VDD")
    waves_path = args.waves
    if not os.path.isabs(waves_path) and "SIGNOFF_DIR" in os.environ:
        waves_path = os.path.join(os.environ["SIGNOFF_DIR"], waves_path)
    reads = load_reads(args.reads)
    if args.held == "0":
        reads = [(edge, strobe, address, expected ^ 0xFFFF) for edge, strobe, address, expected in reads]
    waves = load_waves(waves_path)

    errors, access = judge(reads, waves, vdd, args.live)
    print(f"errors = {errors}")
    if args.access:
        if not access:
            raise BenchError("no read moved a live Q pin: no access time")
        print(f"t_access_ns = {max(access) * 1e9:.4f}")
    if args.wake:
        print(f"t_wake_ns = {wake_time(reads, waves, vdd, args.live) * 1e9:.4f}")
    if args.vvdd:
        print(f"vvdd_min_pct = {vvdd_min(waves, vdd) * 100 / vdd:.3f}")
    if args.split:
        print(f"split_min_mv = {split_min(reads, waves, vdd) * 1e3:.2f}")
    if args.wl_sae:
        print(f"wl_sae_ns = {wl_sae_min(reads, waves, vdd) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"readback: {error}", file=sys.stderr)
        sys.exit(1)
