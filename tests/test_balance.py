# ----------------------------------------------------------------------------
# test_balance.py: bitline balance on small netlists with known answers
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("balance", ROOT / "benches/post/balance.py")
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)

IMBALANCE = 0.7 / 11.15 * 100


def figures(capsys, name):
    balance.main(["--netlist", str(CASES / name)])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {key: float(value) for key, value in out.items()}


def test_heavier_bl(capsys):
    got = figures(capsys, "balance_heavy_bl.spice")
    assert got["bl_ff"] == pytest.approx(11.5, abs=1e-4)
    assert got["blb_ff"] == pytest.approx(10.8, abs=1e-4)
    assert got["bitline_imbalance_pct"] == pytest.approx(IMBALANCE, abs=1e-4)


def test_heavier_blb(capsys):
    got = figures(capsys, "balance_heavy_blb.spice")
    assert got["bl_ff"] == pytest.approx(10.8, abs=1e-4)
    assert got["blb_ff"] == pytest.approx(11.5, abs=1e-4)
    assert got["bitline_imbalance_pct"] == pytest.approx(IMBALANCE, abs=1e-4)


def test_equal_lines():
    assert balance.imbalance_pct(20e-15, 20e-15) == 0.0


def test_values():
    assert balance.farads("2.5f", "x") == pytest.approx(2.5e-15)
    assert balance.farads("2.5fF", "x") == pytest.approx(2.5e-15)
    assert balance.farads("1meg", "x") == pytest.approx(1e6)
    assert balance.farads("3e-16", "x") == pytest.approx(3e-16)


@pytest.mark.parametrize("name", ["balance_garbled.spice", "balance_no_blb.spice", "missing.spice"])
def test_bad_input_fails(name):
    with pytest.raises(balance.BalanceError):
        balance.main(["--netlist", str(CASES / name)])


def test_missing_cell():
    with pytest.raises(balance.BalanceError):
        balance.main(["--netlist", str(CASES / "balance_heavy_bl.spice"), "--cell", "array"])
