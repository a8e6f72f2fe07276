# ----------------------------------------------------------------------------
# test_hold.py: hold margin measurement on curves with known answers
# ----------------------------------------------------------------------------
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("hold", ROOT / "benches/post/hold.py")
hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold)

VDD = 1.8
VOLTAGE = np.linspace(0.0, VDD, 361)


def parabola(low, high, scale=1e-12):
    """Lifts the node below low and above high, pulls it down between."""
    return scale * (VOLTAGE - low) * (VOLTAGE - high)


def write_table(path, rest, lifted, leakage=4e-12):
    """A table as benches/hold.sp writes it: two sweeps, one header line."""
    rows = []
    for current in (rest, lifted):
        for v, i in zip(VOLTAGE, current):
            rows.append(f" {v:.8e}  {VDD:.8e}  {i:.8e}  {leakage:.8e}")
    path.write_text(" v-sweep  v(x1.q)  i(vforce)  i(vbl)\n" + "\n".join(rows) + "\n")
    return str(path)


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_margin_without_duty():
    margin, low = hold.hold(VOLTAGE, parabola(0.4, 1.4), parabola(0.4, 1.4), duty=0.0)
    assert low == pytest.approx(0.4, abs=1e-3)
    assert margin == pytest.approx(1.0, abs=1e-3)


def test_duty_weights_the_lifted_sweep():
    # net = rest + 0.1 * 1 pA: roots of (V - 0.4)(V - 1.4) = -0.1
    rest = parabola(0.4, 1.4)
    margin, low = hold.hold(VOLTAGE, rest, rest + 1e-12, duty=0.1)
    root = math.sqrt(0.81 - 0.66)
    assert low == pytest.approx(0.9 - root, abs=2e-3)
    assert margin == pytest.approx(2 * root, abs=2e-3)


def test_cell_that_never_pulls_down_has_no_margin():
    margin, low = hold.hold(VOLTAGE, np.full_like(VOLTAGE, 1e-13), np.full_like(VOLTAGE, 1e-13))
    assert margin == 0.0
    assert low == pytest.approx(VDD)


def test_no_trip_point_inside_the_supply_gives_no_margin():
    pulls = -1e-13 * VOLTAGE + 1e-14
    margin, low = hold.hold(VOLTAGE, pulls, pulls)
    assert margin == 0.0
    assert low == pytest.approx(0.1, abs=1e-3)


def test_figures_from_tables(tmp_path):
    one = write_table(tmp_path / "one.txt", parabola(0.2, 1.5), parabola(0.2, 1.5), leakage=4e-12)
    result = hold.figures([one], duty=0.0)
    assert result["hold_snm_mv"] == pytest.approx(1300, abs=2)
    assert result["hold_vqb_mv"] == pytest.approx(200, abs=2)
    assert result["i_array_na"] == pytest.approx(256 * 4e-12 * 1e9, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_stored_value_in_both_orders(tmp_path, order):
    tables = [
        write_table(tmp_path / "a.txt", parabola(0.2, 1.5), parabola(0.2, 1.5), leakage=2e-12),
        write_table(tmp_path / "b.txt", parabola(0.5, 1.1), parabola(0.5, 1.1), leakage=6e-12),
    ]
    result = hold.figures([tables[k] for k in order], duty=0.0)
    assert result["hold_snm_mv"] == pytest.approx(600, abs=2)
    assert result["hold_vqb_mv"] == pytest.approx(500, abs=2)
    assert result["i_array_na"] == pytest.approx(256 * 6e-12 * 1e9, rel=1e-6)


# ----------------------------------------------------------------------------
# broken inputs
# ----------------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    with pytest.raises(hold.BenchError):
        hold.figures([str(tmp_path / "absent.txt")])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" v-sweep  v(x1.q)  i(vforce)  i(vbl)\n 0.0 1.8 nonsense 1e-12\n")
    with pytest.raises(hold.BenchError):
        hold.figures([str(path)])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "narrow.txt"
    path.write_text("v i\n" + "\n".join(f"{v} 1e-12" for v in VOLTAGE) + "\n")
    with pytest.raises(hold.BenchError):
        hold.figures([str(path)])


def test_single_sweep_fails(tmp_path):
    path = tmp_path / "single.txt"
    rows = [f"{v} 1.8 1e-12 1e-12" for v in VOLTAGE[:-1]]
    path.write_text("header\n" + "\n".join(rows) + "\n")
    with pytest.raises(hold.BenchError):
        hold.figures([str(path)])


def test_not_a_number_fails(tmp_path):
    rest = parabola(0.2, 1.5)
    rest[10] = np.nan
    with pytest.raises(hold.BenchError):
        hold.figures([write_table(tmp_path / "nan.txt", rest, rest)])


def test_command_fails_without_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main([]) == 1
    assert "hold:" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "hold_one.txt", parabola(0.2, 1.5), parabola(0.2, 1.5))
    write_table(tmp_path / "hold_zero.txt", parabola(0.3, 1.6), parabola(0.3, 1.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main(["--duty", "0"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["hold_snm_mv"]) == pytest.approx(1300, abs=2)
    assert float(lines["hold_vqb_mv"]) == pytest.approx(300, abs=2)
