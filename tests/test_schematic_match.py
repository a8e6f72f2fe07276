# ----------------------------------------------------------------------------
# test_schematic_match.py: tests of the netlist parameter comparison
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import schematic_match  # noqa: E402

REFERENCE = ROOT / "tests" / "cases" / "schematic_reference"


def problems(tmp_path, cell, old, new):
    """Compare the reference of a cell with a copy in which old became new."""
    text = (REFERENCE / f"{cell}.spice").read_text()
    assert old in text
    changed = tmp_path / f"{cell}.spice"
    changed.write_text(text.replace(old, new, 1))
    reference = schematic_match.read_subckts(sorted(REFERENCE.glob("*.spice")))
    return schematic_match.compare_parameters(cell, schematic_match.read_subckts([changed]), reference)


def test_identical_copy_matches(tmp_path):
    assert problems(tmp_path, "pdis", "BL", "BL") == []


def test_junction_expression_differs(tmp_path):
    found = problems(tmp_path, "pdis", "nrs='0.29 / W'", "nrs='0.3 / W'")
    assert found == ["pdis: XN1 nrs='0.3 / W', reference '0.29 / W'"]


def test_port_order_differs(tmp_path):
    found = problems(tmp_path, "pdis", ".subckt pdis BL BLB", ".subckt pdis BLB BL")
    assert found == ["pdis: ports BLB BL PDIS VSS, reference BL BLB PDIS VSS"]


def test_renamed_device(tmp_path):
    found = problems(tmp_path, "pdis", "XN2 ", "XN3 ")
    assert found == ["pdis: XN2 is missing", "pdis: XN3 is not in the reference"]


def test_subcircuit_of_a_placed_cell_is_compared(tmp_path):
    found = problems(tmp_path, "wdrv", "XMTs_p slv ckb mstb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42",
                     "XMTs_p slv ckb mstb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64")
    assert found == ["dffr: XMTs_p W=0.64, reference 0.42"]


def test_conflicting_definitions_fail(tmp_path):
    text = (REFERENCE / "wdrv.spice").read_text().replace("W=0.42", "W=0.5")
    other = tmp_path / "other.spice"
    other.write_text(text)
    with pytest.raises(SystemExit, match="dffr is defined twice"):
        schematic_match.read_subckts([REFERENCE / "timer.spice", other])
