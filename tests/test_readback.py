# ----------------------------------------------------------------------------
# test_readback.py: read-back measurement on waveforms with known answers
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("readback", ROOT / "benches/post/readback.py")
readback = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readback)

VDD = 1.8
STEP = 0.01e-9


def square(time, edges, rise=50e-12):
    """Levels switching at each listed time, starting low."""
    value = np.zeros_like(time)
    level = 0.0
    for t in edges:
        level = VDD - level
        ramp = np.clip((time - t) / rise + 0.5, 0, 1)
        value = np.where(time >= t - rise / 2, value * (1 - ramp) + level * ramp, value)
    return value


def make_waves(q_edges, clock_edges, pd_edges=(), stop=80e-9):
    time = np.arange(0, stop, STEP)
    waves = {"time": time, "clk": square(time, clock_edges), "pd": square(time, pd_edges)}
    for bit in range(16):
        waves[f"q{bit}"] = square(time, q_edges.get(bit, []))
    return waves


def write(tmp_path, waves, name="waves.txt"):
    names = list(waves)
    path = tmp_path / name
    np.savetxt(path, np.column_stack([waves[n] for n in names]),
               header=" ".join(n if n == "time" else f"v({n})" for n in names), comments="")
    return path


# reads at edges 10 ns and 30 ns; Q15 rises 4 ns after the first edge and falls 5 ns after the second
READS = [(10e-9, 29.8e-9, 15, 0x8000), (30e-9, 49.8e-9, 0, 0x0000)]
CLOCK = [10e-9, 20e-9, 30e-9, 40e-9]


def test_known_access_time():
    waves = make_waves({15: [14e-9, 35e-9]}, CLOCK)
    errors, access = readback.judge(READS, waves, VDD, "column15")
    assert errors == 0
    assert max(access) == pytest.approx(5e-9, abs=0.05e-9)
    assert min(access) == pytest.approx(4e-9, abs=0.05e-9)


def test_wrong_bit_counts_in_both_orders():
    late = make_waves({15: [14e-9, 51e-9]}, CLOCK)           # second read too slow
    errors, access = readback.judge(READS, late, VDD, "column15")
    assert errors == 1 and access[-1] == float("inf")
    early = make_waves({15: []}, CLOCK)                      # first read never rises
    errors, _ = readback.judge(READS, early, VDD, "column15")
    assert errors == 1


def test_dead_bits_are_not_judged():
    waves = make_waves({15: [14e-9, 35e-9], 3: [12e-9]}, CLOCK)
    assert readback.judge(READS, waves, VDD, "column15")[0] == 0
    assert readback.judge(READS, waves, VDD, "all")[0] == 2


def test_swapped_sense_is_caught():
    waves = make_waves({15: [14e-9, 35e-9]}, CLOCK)
    inverted = [(e, s, a, x ^ 0x8000) for e, s, a, x in READS]
    assert readback.judge(inverted, waves, VDD, "column15")[0] == 2


def test_wake_time_from_release():
    reads = [(30e-9, 49.8e-9, 15, 0xFFFF)]
    q = {bit: [33e-9 + bit * 0.1e-9] for bit in range(16)}
    waves = make_waves(q, [30e-9, 40e-9], pd_edges=[1e-9, 5e-9])
    assert readback.wake_time(reads, waves, VDD, "all") == pytest.approx(29.5e-9, abs=0.05e-9)
    assert readback.wake_time(reads, waves, VDD, "column15") == pytest.approx(29.5e-9, abs=0.05e-9)
    q[15] = []
    waves = make_waves(q, [30e-9, 40e-9], pd_edges=[1e-9, 5e-9])
    assert readback.wake_time(reads, waves, VDD, "column15") == float("inf")


def test_vvdd_minimum_after_wake():
    waves = make_waves({}, [30e-9, 40e-9], pd_edges=[1e-9, 5e-9])
    time = waves["time"]
    waves["vvdd"] = np.where(time < 10e-9, 0.0, VDD) - np.where(np.abs(time - 32e-9) < 1e-9, 0.2, 0)
    assert readback.vvdd_min(waves, VDD) == pytest.approx(1.6, abs=1e-6)


def test_file_round_trip(tmp_path):
    waves = make_waves({15: [14e-9, 35e-9]}, CLOCK)
    loaded = readback.load_waves(write(tmp_path, waves))
    assert readback.judge(READS, loaded, VDD, "column15")[0] == 0


def test_held_zero_expects_the_complements(tmp_path, capsys):
    reads = tmp_path / "reads.txt"
    reads.write_text("# header\n10.0 29.8 15 8000\n30.0 49.8 0 0000\n")
    # Q15 high in the first read only: what the reads file expects
    path = write(tmp_path, make_waves({15: [14e-9, 35e-9]}, CLOCK))
    readback.main(["--reads", str(reads), "--waves", str(path), "--live", "column15", "--vdd", "1.8"])
    assert "errors = 0" in capsys.readouterr().out
    readback.main(["--reads", str(reads), "--waves", str(path), "--live", "column15", "--vdd", "1.8", "--held", "0"])
    assert "errors = 2" in capsys.readouterr().out
    # Q15 high in the second read only: the complements
    path = write(tmp_path, make_waves({15: [34e-9]}, CLOCK), "complement.txt")
    readback.main(["--reads", str(reads), "--waves", str(path), "--live", "column15", "--vdd", "1.8", "--held", "0"])
    assert "errors = 0" in capsys.readouterr().out


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(clk)\n0 0\n1e-9 x\n")
    with pytest.raises(readback.BenchError):
        readback.load_waves(bad)
    bad.write_text("")
    with pytest.raises(readback.BenchError):
        readback.load_waves(bad)
    reads = tmp_path / "reads.txt"
    reads.write_text("# header\n10.0 29.8 15\n")
    with pytest.raises(readback.BenchError):
        readback.load_reads(reads)
    waves = make_waves({}, CLOCK)
    del waves["q15"]
    with pytest.raises(readback.BenchError):
        readback.judge(READS, waves, VDD, "column15")


def test_split_is_signed_by_the_expected_bit():
    time = np.arange(0, 60e-9, STEP)
    waves = {"time": time, "sae": square(time, [15e-9, 20e-9, 35e-9, 40e-9])}
    # BL rises 120 mV in the first read, BLB 80 mV in the second
    waves["bl"] = np.where((time > 12e-9) & (time < 20e-9), 0.12, 0.0)
    waves["blb"] = np.where((time > 32e-9) & (time < 40e-9), 0.08, 0.0)
    assert readback.split_min(READS, waves, VDD) == pytest.approx(0.08)
    wrong = [(e, s, a, x ^ 0x8000) for e, s, a, x in READS]
    assert readback.split_min(wrong, waves, VDD) == pytest.approx(-0.12)
    del waves["sae"]
    with pytest.raises(readback.BenchError):
        readback.split_min(READS, waves, VDD)


def wordline_waves(rises, sae_rises, stop=60e-9):
    """WL rows rising and falling 2 ns later; SAE pulses of 1 ns."""
    time = np.arange(0, stop, STEP)
    waves = {"time": time, "sae": square(time, [e for t in sae_rises for e in (t, t + 1e-9)])}
    for row in range(16):
        edges = [e for r, t in rises if r == row for e in (t, t + 2e-9)]
        waves[f"wl{row}"] = square(time, edges)
    return waves


def test_wl_to_sae_known_answer():
    waves = wordline_waves([(15, 12e-9), (0, 32e-9)], [12.9e-9, 32.7e-9])
    assert readback.wl_sae_min(READS, waves, VDD) == pytest.approx(0.7e-9, abs=0.02e-9)


def test_wl_to_sae_least_in_both_orders():
    first = wordline_waves([(15, 12e-9), (0, 32e-9)], [12.6e-9, 32.9e-9])
    second = wordline_waves([(15, 12e-9), (0, 32e-9)], [12.9e-9, 32.6e-9])
    assert readback.wl_sae_min(READS, first, VDD) == pytest.approx(0.6e-9, abs=0.02e-9)
    assert readback.wl_sae_min(READS, second, VDD) == pytest.approx(0.6e-9, abs=0.02e-9)


def test_wl_to_sae_missing_or_dead_input_fails():
    waves = wordline_waves([(15, 12e-9), (0, 32e-9)], [12.9e-9, 32.7e-9])
    del waves["wl0"]
    with pytest.raises(readback.BenchError):
        readback.wl_sae_min(READS, waves, VDD)
    quiet = wordline_waves([(15, 12e-9)], [12.9e-9, 32.7e-9])       # row 0 never selected
    with pytest.raises(readback.BenchError):
        readback.wl_sae_min(READS, quiet, VDD)
    no_sae = wordline_waves([(15, 12e-9), (0, 32e-9)], [12.9e-9])
    with pytest.raises(readback.BenchError):
        readback.wl_sae_min(READS, no_sae, VDD)


def test_wl_to_sae_from_a_file(tmp_path):
    waves = wordline_waves([(15, 12e-9), (0, 32e-9)], [12.9e-9, 32.7e-9])
    path = write(tmp_path, waves)
    assert readback.wl_sae_min(READS, readback.load_waves(path), VDD) == pytest.approx(0.7e-9, abs=0.02e-9)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:1] + [line.replace(line.split()[3], "nan?", 1) for line in text[1:3]] + text[3:]))
    with pytest.raises(readback.BenchError):
        readback.load_waves(path)
