# ----------------------------------------------------------------------------
# test_wakeq.py: Q in power-down and after wake-up
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wakeq", ROOT / "benches/post/wakeq.py")
wakeq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wakeq)

PINS = ["CLK", "CEN", "PD", "RST_N"]

# reset until 2 ns, released at 4 ns; a read at 20 ns; PD taken at the 40 ns
# edge and entered at 50 ns; released at 100 ns; a read at 120 ns
ROWS = [(0.0, [0, 1, 1, 0]), (2.0, [0, 1, 1, 1]), (4.0, [0, 1, 0, 1]),
        (20.0, [1, 0, 0, 1]), (30.0, [0, 0, 0, 1]),
        (35.0, [0, 1, 1, 1]), (40.0, [1, 1, 1, 1]), (50.0, [0, 1, 1, 1]),
        (100.0, [0, 1, 0, 1]), (120.0, [1, 0, 0, 1]), (130.0, [0, 0, 0, 1])]
READS = [(20e-9, 39.8e-9, 0, 0x0001), (120e-9, 139.8e-9, 0, 0x0001)]


def waves(bumps, stop=150e-9):
    """Q0 high after each read until the entry at 52 ns, plus (time, bit, volts) bumps."""
    time = np.arange(0, stop, 0.1e-9)
    result = {"time": time}
    for bit in range(16):
        result[f"q{bit}"] = np.zeros_like(time)
    result["q0"] = np.where(((time > 23e-9) & (time < 52e-9)) | (time > 123e-9), 1.8, 0.0)
    for at, bit, volts in bumps:
        result[f"q{bit}"] = np.where(np.abs(time - at) < 0.05e-9, volts, result[f"q{bit}"])
    return result


def test_power_downs_known_answer():
    assert wakeq.power_downs(PINS, ROWS) == [(0.0, 4.0), (50.0, 100.0)]


def test_edge_with_cen_low_takes_nothing():
    rows = [(row[0], row[1][:1] + [0] + row[1][2:]) if row[0] == 40.0 else row for row in ROWS]
    assert wakeq.power_downs(PINS, rows) == [(0.0, 4.0)]


def test_clean_run_reads_zero():
    down, woken = wakeq.wake_levels(wakeq.power_downs(PINS, ROWS), READS, waves([]), 5e-9)
    assert down[0] == pytest.approx(0.0, abs=1e-9)
    assert woken[0] == pytest.approx(0.0, abs=1e-9)


def test_q_before_isolation_is_not_judged():
    # Q0 stays high until 52 ns, inside the settling time after the entry at 50 ns
    down, _ = wakeq.wake_levels(wakeq.power_downs(PINS, ROWS), READS, waves([]), 5e-9)
    assert down[0] < 0.1


def test_bump_in_power_down_and_after_wake_in_both_orders():
    windows = wakeq.power_downs(PINS, ROWS)
    down, woken = wakeq.wake_levels(windows, READS, waves([(80e-9, 3, 0.3), (110e-9, 5, 0.6)]), 5e-9)
    assert down[0] == pytest.approx(0.3) and down[2] == 3
    assert woken[0] == pytest.approx(0.6) and woken[2] == 5
    down, woken = wakeq.wake_levels(windows, READS, waves([(80e-9, 3, 0.6), (110e-9, 5, 0.3)]), 5e-9)
    assert down[0] == pytest.approx(0.6) and woken[0] == pytest.approx(0.3)


def test_wake_window_ends_at_the_read_or_the_next_entry():
    # Q0 rising 3 ns after the read at 120 ns is the read, not a wake level
    _, woken = wakeq.wake_levels(wakeq.power_downs(PINS, ROWS), READS, waves([(10e-9, 7, 0.5)]), 5e-9)
    assert woken[0] == pytest.approx(0.5) and woken[2] == 7


def test_no_read_after_release_fails():
    with pytest.raises(wakeq.WakeError):
        wakeq.wake_levels(wakeq.power_downs(PINS, ROWS), READS[:1], waves([]), 5e-9)


def test_missing_pin_or_power_down_fails():
    with pytest.raises(wakeq.WakeError):
        wakeq.power_downs(["CLK", "CEN", "PD"], [(0.0, [0, 1, 1])])
    with pytest.raises(wakeq.WakeError):
        wakeq.power_downs(PINS, [(0.0, [0, 1, 0, 1]), (10.0, [1, 0, 0, 1])])


def test_window_outside_the_run_fails():
    short = waves([], stop=90e-9)
    with pytest.raises(wakeq.WakeError):
        wakeq.wake_levels(wakeq.power_downs(PINS, ROWS), READS, short, 5e-9)
