#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hold.py: bit cell hold margin from two DC sweeps
# ----------------------------------------------------------------------------
"""Hold noise margin of the 4T cell from the tables that benches/hold.sp writes."""

import argparse
import os
import sys

import numpy as np

CELLS = 256
DUTY = 0.1


class BenchError(Exception):
    pass


def load_sweep(path):
    """Return (voltage, high node, current into the low node, access leakage), each (2, n).

    The table is ngspice wrdata output (set wr_singlescale, set wr_vecnames)
    of a nested DC sweep. The forced low node goes from 0 to the supply, once
    with the low node's bitline at VSS and then again at VDD. Its columns are
    the sweep voltage, the free high node, the current that the cell drives
    into the forced low node (positive lifts it) and the current that the high
    node's access device leaks into its bitline."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 4:
        raise BenchError(f"{path}: expected 4 columns, got {data.shape[1]}")
    if data.shape[0] < 8 or data.shape[0] % 2:
        raise BenchError(f"{path}: expected two equal sweeps, got {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not numbers")
    half = data.shape[0] // 2
    sweeps = data.reshape(2, half, 4)
    if not np.allclose(sweeps[0, :, 0], sweeps[1, :, 0]):
        raise BenchError(f"{path}: the two sweeps step different voltages")
    if np.any(np.diff(sweeps[0, :, 0]) <= 0):
        raise BenchError(f"{path}: sweep voltage does not rise")
    return sweeps[0, :, 0], sweeps[:, :, 1], sweeps[:, :, 2], sweeps[:, :, 3]


def crossing(voltage, current, start, rising):
    """First voltage at or above start where current crosses zero in the given sense."""
    for k in range(1, len(voltage)):
        if voltage[k] < start:
            continue
        before, after = current[k - 1], current[k]
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            return voltage[k - 1] + (voltage[k] - voltage[k - 1]) * before / (before - after)
    return None


def hold(voltage, current_rest, current_lifted, duty=DUTY):
    """Return (margin, equilibrium) in volts.

    With d the share of time that a write holds the low node's bitline at VDD,
    the net current into the low node is

        I(V) = (1 - d) * I_rest(V) + d * I_lifted(V)

    The stable low equilibrium is the first fall of I through zero and the
    trip point is the next rise through zero. The hold margin is their
    distance. A cell with no such pair inside 0 to VDD cannot hold, and its
    margin is 0. With no fall through zero its low node rises to the supply,
    which is then reported as the equilibrium."""
    net = (1 - duty) * current_rest + duty * current_lifted
    equilibrium = crossing(voltage, net, voltage[0], rising=False)
    if equilibrium is None:
        return 0.0, voltage[-1]
    trip = crossing(voltage, net, equilibrium, rising=True)
    if trip is None:
        return 0.0, equilibrium
    return trip - equilibrium, equilibrium


def side(path, duty=DUTY):
    """Margin, equilibrium and access leakage at rest for one stored value."""
    voltage, _, current, leakage = load_sweep(path)
    margin, equilibrium = hold(voltage, current[0], current[1], duty)
    return margin, equilibrium, abs(float(np.interp(equilibrium, voltage, leakage[0])))


def figures(paths, duty=DUTY):
    """Worst margin, highest low-node equilibrium and largest array leakage over the stored values."""
    sides = [side(path, duty) for path in paths]
    margin = min(s[0] for s in sides)
    low = max(s[1] for s in sides)
    leakage = max(s[2] for s in sides)
    return {
        "hold_snm_mv": margin * 1e3,
        "hold_vqb_mv": low * 1e3,
        "i_array_na": CELLS * leakage * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tables", nargs="*", default=["hold_one.txt", "hold_zero.txt"],
                        help="sweep tables, relative to $SIGNOFF_DIR")
    parser.add_argument("--duty", type=float, default=DUTY)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures([os.path.join(folder, table) for table in args.tables], args.duty)
    except BenchError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
