# ----------------------------------------------------------------------------
# test_energy.py: energy measurement on a small deck with known answers
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
import devicecap  # noqa: E402
import energy  # noqa: E402
import rawfile  # noqa: E402
import spicedeck  # noqa: E402

spec = importlib.util.spec_from_file_location("energy_run", ROOT / "benches/energy/run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

DECK = ROOT / "tests/cases/energy_macro.sp"
METERS = [energy.parse_meter("core=vmeter")]
PINS = ["clk", "cen", "wen"]
NS = 1e-9
FEMTO = 1e-15


def ramps(points, time):
    """Piecewise-linear waveform through (ns, V) corners."""
    corner_times, corner_values = zip(*points)
    return np.interp(time, np.array(corner_times) * NS, corner_values)


def triangle(start, peak, stop, height, time):
    return ramps([(0, 0), (start, 0), (peak, height), (stop, 0), (40, 0)], time)


def waves(path, drop=None):
    """The test run: a write cycle from 10 to 20 ns and a read cycle from 20 to 30 ns."""
    time = np.linspace(0, 40 * NS, 401)
    clock = ramps([(0, 0), (1, 0), (1.1, 1.8), (6, 1.8), (6.1, 0), (11, 0), (11.1, 1.8), (16, 1.8), (16.1, 0),
                   (21, 0), (21.1, 1.8), (26, 1.8), (26.1, 0), (31, 0), (31.1, 1.8), (36, 1.8), (36.1, 0),
                   (40, 0)], time)
    meter = triangle(12, 13, 14, 1e-3, time) + triangle(22, 23, 24, 0.5e-3, time)
    vectors = {
        "time": time,
        "v(clk)": clock,
        "v(cen)": np.zeros_like(time),
        "v(wen)": ramps([(0, 0), (18, 0), (18.1, 1.8), (40, 1.8)], time),
        "v(in)": ramps([(0, 1.8), (12, 1.8), (12.5, 0), (22, 0), (22.5, 1.8), (40, 1.8)], time),
        # rises 1.8 V and falls 1.2 V in the write, falls 0.6 V and rises 0.9 V in the read
        "v(out)": ramps([(0, 0), (12, 0), (12.5, 1.8), (15, 1.8), (15.5, 0.6), (22, 0.6), (22.5, 0), (24, 0),
                         (24.5, 0.9), (40, 0.9)], time),
        # a held net's 0.1 V ripple and a 0.3 V move, both in the write
        "v(xdut.xs0.mid)": ramps([(0, 0), (13, 0), (13.5, 0.1), (14, 0), (40, 0)], time),
        "v(xdut.xs1.mid)": ramps([(0, 0), (13, 0), (13.5, 0.3), (14, 0), (40, 0)], time),
        "v(vdd)": np.full_like(time, 1.8),
        "v(xdut.vcore)": np.full_like(time, 1.8),
        "i(v.xdut.vmeter)": meter,
        "i(vdd)": -meter,
    }
    if drop:
        del vectors[drop]
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(data.astype("<f8").tobytes())
    return path


@pytest.fixture
def raw(tmp_path):
    return waves(tmp_path / "energy.raw")


def rows(result):
    return {row.label: row for row in result["rows"]}


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_meter_energy_per_cycle(raw):
    result = energy.measure(str(DECK), str(raw), METERS, PINS, 20)
    assert [cycle.kind for cycle in result["cycles"]] == ["write", "read"]
    assert result["blocks"]["core"]["write"] == pytest.approx(1.8e-12, rel=1e-6)
    assert result["blocks"]["core"]["read"] == pytest.approx(0.9e-12, rel=1e-6)
    assert result["bench"]["write"] == pytest.approx(1.8e-12, rel=1e-6)
    assert result["window_power"] == pytest.approx(2.7e-12 / 20e-9, rel=1e-6)


def test_net_energy_counts_rises_only(raw):
    out = rows(energy.measure(str(DECK), str(raw), METERS, PINS, 20))["out"]
    # 3 fF wire, 2 fF of drains, 10 fF of bench load
    assert out.parts / FEMTO == pytest.approx([3.0, 0.0, 2.0, 10.0], rel=1e-6)
    assert out.energy["write"] == pytest.approx(15e-15 * 1.8 * 1.8, rel=1e-6)
    assert out.energy["read"] == pytest.approx(15e-15 * 0.9 * 1.8, rel=1e-6)
    assert out.by_part["load"]["read"] == pytest.approx(10e-15 * 0.9 * 1.8, rel=1e-6)
    assert out.blocks == {"core"}


def test_pin_charged_by_the_bench(raw):
    pin = rows(energy.measure(str(DECK), str(raw), METERS, PINS, 20))["in"]
    assert pin.parts / FEMTO == pytest.approx([0.0, 20.0, 0.0, 0.0], rel=1e-6)
    assert pin.energy["write"] == 0.0
    assert pin.energy["read"] == pytest.approx(20e-15 * 1.8 * 1.8, rel=1e-6)
    assert pin.blocks == {"pins"}


def test_copies_share_a_row_and_held_ripple_is_apart(raw):
    stage = rows(energy.measure(str(DECK), str(raw), METERS, PINS, 20))["xs*.mid"]
    assert stage.copies == 2
    assert stage.parts / FEMTO == pytest.approx([0.0, 0.0, 4.0, 0.0], rel=1e-6)
    # 0.3 V counts, the 0.1 V ripple is under 10% of the supply
    assert stage.energy["write"] == pytest.approx(2e-15 * 0.3 * 1.8, rel=1e-6)
    assert stage.ripple["write"] == pytest.approx(2e-15 * 0.1 * 1.8, rel=1e-6)
    assert stage.energy["read"] == 0.0
    assert energy.bus_stem("wl15") == "wl*"
    assert energy.bus_stem("d3i") == "d*i"


def test_overlap_lands_on_gate_and_drain(tmp_path, raw):
    deck = variant(tmp_path, "cgso=0 cgdo=0", "cgso=2e-10 cgdo=3e-10", count=1)
    found = rows(energy.measure(deck, str(raw), METERS, PINS, 20))
    # the nfet's 1 um overlaps: 0.2 fF on its source (ground), 0.3 fF on its drain, both on its gate
    assert found["in"].parts / FEMTO == pytest.approx([0.0, 20.5, 0.0, 0.0], rel=1e-6)
    assert found["out"].parts / FEMTO == pytest.approx([3.0, 0.0, 2.3, 10.0], rel=1e-6)


def test_junction_factor():
    assert devicecap.junction_factor(0.5, 1.0, 3.0) == pytest.approx(2.0 / 3.0, rel=1e-9)
    assert devicecap.junction_factor(0.0, 0.7, 1.8) == pytest.approx(1.0, rel=1e-9)


def test_expressions():
    scope = spicedeck.Scope({"nf": "2", "w": "1"})
    assert spicedeck.evaluate("'int((nf+1)/2) * W/nf * 0.29'", scope.value) == pytest.approx(0.145)
    assert spicedeck.evaluate("{nf > 1 ? 3 : 4}", scope.value) == 3.0
    assert spicedeck.number("650000u") == pytest.approx(0.65)
    assert spicedeck.number("10fF") == pytest.approx(1e-14)
    assert spicedeck.number("1meg") == pytest.approx(1e6)


# ----------------------------------------------------------------------------
# the costliest nets, whatever the order
# ----------------------------------------------------------------------------
def make_row(label, write):
    row = energy.Row(label)
    row.energy["write"] = write
    return row


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_costliest_order(order):
    made = [make_row("a", 1e-15), make_row("b", 3e-15), make_row("c", 2e-15)]
    chosen = energy.costliest([made[index] for index in order], "write", 2)
    assert [row.label for row in chosen] == ["b", "c"]


@pytest.mark.parametrize("values", [(5e-15, 1e-15), (1e-15, 5e-15)])
def test_costliest_follows_the_values(values):
    chosen = energy.costliest([make_row("x", values[0]), make_row("y", values[1])], "write", 1)
    assert chosen[0].label == ("x" if values[0] > values[1] else "y")


# ----------------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------------
def variant(tmp_path, old, new, count=-1):
    text = DECK.read_text()
    assert old in text
    path = tmp_path / "variant.sp"
    path.write_text(text.replace(old, new, count))
    return str(path)


def test_missing_raw(tmp_path):
    with pytest.raises(rawfile.RawError):
        energy.measure(str(DECK), str(tmp_path / "none.raw"), METERS, PINS, 20)


def test_truncated_raw(raw):
    raw.write_bytes(raw.read_bytes()[:-800])
    with pytest.raises(rawfile.RawError):
        energy.measure(str(DECK), str(raw), METERS, PINS, 20)


def test_vector_missing(tmp_path):
    path = waves(tmp_path / "energy.raw", drop="v(xdut.xs1.mid)")
    with pytest.raises(rawfile.RawError):
        energy.measure(str(DECK), str(path), METERS, PINS, 20)


@pytest.mark.parametrize("old, new, error", [
    ("cw out vss 3f", "cw out vss 3f\nrlone out lone 1k", energy.EnergyError),          # a net with no capacitance
    ("cw out vss 3f", "cw out vss 3f\ndprot out vss dmodel", energy.EnergyError),      # a diode is not estimated
    ("xs1 cen vcore vss stage", "xs1 cen vcore vss stages", spicedeck.DeckError),      # unknown subcircuit
    ("xp out in vcore vcore pfet w=1", "xp out in vcore vcore pfet w=200", spicedeck.DeckError),  # no bin
    ("ad='w_n*1'", "ad='w_m*1'", spicedeck.DeckError),                                  # undefined parameter
    ("ad='w_n*1'", "ad='w_n*'", spicedeck.DeckError),                                   # garbled expression
    ("meas tran p_mean avg i(vdd) from=10n to=30n", "print i(vdd)", energy.EnergyError),  # no window
    ("vmeter vdd vcore 0", "vsupply vdd vcore 0", energy.EnergyError),                  # meter not there
])
def test_bad_deck_fails(tmp_path, raw, old, new, error):
    with pytest.raises(error):
        energy.measure(variant(tmp_path, old, new), str(raw), METERS, PINS, 20)


def test_cli_fails_without_meters(raw):
    with pytest.raises(energy.EnergyError):
        energy.main(["--deck", str(DECK), "--raw", str(raw)])


# ----------------------------------------------------------------------------
# the deck the bench runs
# ----------------------------------------------------------------------------
def test_saves_and_raw_file_after_the_transient():
    lines = DECK.read_text().splitlines()
    flat = spicedeck.flatten(spicedeck.Deck(str(DECK)))
    written = run.with_saves(lines, flat, "energy.raw")
    tran = written.index("tran 0.1n 40n")
    assert written[tran + 1:tran + 3] == ["set filetype=binary", "write energy.raw"]
    saved = " ".join(line for line in written if line.startswith(".save"))
    assert "v(xdut.xs0.mid)" in saved and "v(out)" in saved and "i(v.xdut.vmeter)" in saved
    assert written.index(".control") > max(index for index, line in enumerate(written) if line.startswith(".save"))


def test_two_transients_fail():
    lines = DECK.read_text().replace("tran 0.1n 40n", "tran 0.1n 40n\ntran 0.1n 20n").splitlines()
    flat = spicedeck.flatten(spicedeck.Deck(str(DECK)))
    with pytest.raises(energy.EnergyError):
        run.with_saves(lines, flat, "energy.raw")


def test_table_gives_pairs(raw):
    text = energy.table(energy.measure(str(DECK), str(raw), METERS, PINS, 20), "test")
    assert "  core                            1800.0     900.0    2700.0" in text
    pair = text[text.index("costliest nets of a write-read pair"):]
    assert pair.splitlines()[3].split()[0] == "clk"
    assert "Every one of the 7 nets of the macro has an estimate." in " ".join(text.split())
