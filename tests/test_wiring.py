# ----------------------------------------------------------------------------
# test_wiring.py: capacitor scaling of the crossing runs
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "crossings"))
import wiring  # noqa: E402

NETLIST = """* two cells
.subckt column BL BLB VSS
C0 BL VSS 2f
C1 BLB BL 1.5e-15
M1 BL G VSS VSS nfet W=1 L=1
.ends
.subckt other A VSS
C9 A VSS 4f
.ends
"""


def test_spice_values():
    assert wiring.spice_value("2f") == pytest.approx(2e-15)
    assert wiring.spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert wiring.spice_value("3meg") == pytest.approx(3e6)
    assert wiring.spice_value("4pF") == pytest.approx(4e-12)
    with pytest.raises(ValueError):
        wiring.spice_value("wide")


def test_only_the_named_subcircuit_is_scaled():
    text, changed = wiring.scale_capacitors(NETLIST, "column", 1.15)
    assert changed == 2
    values = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("C")}
    assert float(values["C0"]) == pytest.approx(2.3e-15)
    assert float(values["C1"]) == pytest.approx(1.725e-15)
    assert values["C9"] == "4f"


def test_lower_wiring_and_no_capacitor():
    text, changed = wiring.scale_capacitors(NETLIST, "column", 0.85)
    assert float(text.splitlines()[2].split()[3]) == pytest.approx(1.7e-15)
    assert wiring.scale_capacitors(NETLIST, "missing", 1.15)[1] == 0
    with pytest.raises(ValueError):
        wiring.scale_capacitors(".subckt column A\nC0 A\n.ends\n", "column", 1.15)


def test_cells_cut_from_an_included_level():
    text = ".param w = 1\n.subckt column A\nR1 A 0 1\n.ends column\n.subckt lite A\nR2 A 0 1\n.ends lite\n"
    kept = wiring.without_subcircuits(text, wiring.defined(NETLIST))
    assert ".param w = 1" in kept and ".subckt lite A" in kept
    assert "column" not in kept and "R1" not in kept
