# ----------------------------------------------------------------------------
# test_schematic_match.py: tests of the schematic netlist match
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import schematic_match  # noqa: E402

REFERENCE = ROOT / "tests" / "cases" / "schematic_reference"
CASES = ROOT / "tests" / "cases" / "schematic_match"
SETUP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


def problems(tmp_path, cell, old, new, source=None):
    """Compare a cell of the references with copies of them in which old became
    new in the reference file source (the cell's own by default)."""
    source = REFERENCE / f"{source or cell}.spice"
    text = source.read_text()
    assert old in text
    changed = tmp_path / source.name
    changed.write_text(text.replace(old, new, 1))
    files = sorted(REFERENCE.glob("*.spice"))
    others = [path for path in files if path != source]
    reference = schematic_match.read_subckts(files)
    return schematic_match.compare_parameters(cell, schematic_match.read_subckts(others + [changed]), reference)


def dffs_copy(tmp_path, old="", new=""):
    """The dffs of the timer reference alone in a file, as a dffs netlisted on its own."""
    text = (REFERENCE / "timer.spice").read_text()
    start = text.index(".subckt dffs ")
    dffs = text[start:text.index(".ends", start)] + ".ends\n"
    assert old in dffs
    copy = tmp_path / "dffs.spice"
    copy.write_text(dffs.replace(old, new, 1))
    return copy


def hierarchical_copy(tmp_path, old, new):
    """The hierarchical rows with old replaced by new, checked to occur exactly once."""
    text = (CASES / "hierarchical.spice").read_text()
    assert text.count(old) == 1
    changed = tmp_path / "hierarchical.spice"
    changed.write_text(text.replace(old, new))
    return changed


def hierarchical_problems(netlist):
    reference = schematic_match.read_subckts([CASES / "flat.spice"])
    return schematic_match.compare_parameters("rows", schematic_match.read_subckts([netlist]), reference)


def run_tool(tmp_path, netlist):
    """The whole match, netgen included: (exit code, output)."""
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "schematic_match.py"), "--setup", str(SETUP),
                             "--work", str(tmp_path / "work"), "--netlists", str(netlist),
                             "--reference", str(CASES / "flat.spice"), "--", "rows"],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# flat cells, compared with their references
# ----------------------------------------------------------------------------
def test_identical_copy_matches(tmp_path):
    assert problems(tmp_path, "pdis", "BL", "BL") == []


def test_junction_expression_differs(tmp_path):
    found = problems(tmp_path, "pdis", "nrs='0.29 / W'", "nrs='0.3 / W'")
    assert found == ["pdis: XN1 nrs='0.3 / W', reference '0.29 / W'"]


def test_port_order_differs(tmp_path):
    found = problems(tmp_path, "pdis", ".subckt pdis BL BLB", ".subckt pdis BLB BL")
    assert found == ["pdis: ports BLB BL PDIS VSS, reference BL BLB PDIS VSS"]


def test_renamed_device_is_paired_by_its_connections(tmp_path):
    assert problems(tmp_path, "pdis", "XN2 ", "XN3 ") == []


def test_subcircuit_of_a_placed_cell_is_compared(tmp_path):
    found = problems(tmp_path, "timer", "XMTs_p slv CKB mstb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42",
                     "XMTs_p slv CKB mstb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64")
    assert found == ["timer: Xcen.XMTs_p W=0.64, reference 0.42"]


def test_subcircuit_from_another_file_is_compared(tmp_path):
    found = problems(tmp_path, "wdrv", "XMTp Q CLK D VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42",
                     "XMTp Q CLK D VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64", source="latch")
    assert found == ["wdrv: Xdata.XMTp W=0.64, reference 0.42"]


def test_equal_definitions_are_accepted(tmp_path):
    subckts = schematic_match.read_subckts([REFERENCE / "timer.spice", dffs_copy(tmp_path)])
    assert subckts["dffs"] == schematic_match.read_subckts([REFERENCE / "timer.spice"])["dffs"]


def test_conflicting_definitions_fail(tmp_path):
    other = dffs_copy(tmp_path, "XMTs_p slv CKB mstb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42",
                      "XMTs_p slv CKB mstb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5")
    with pytest.raises(SystemExit, match="dffs is defined twice"):
        schematic_match.read_subckts([REFERENCE / "timer.spice", other])


# ----------------------------------------------------------------------------
# hierarchical rows against their flat copy
# ----------------------------------------------------------------------------
def test_hierarchical_matches_flat_copy(tmp_path):
    assert hierarchical_problems(CASES / "hierarchical.spice") == []
    code, output = run_tool(tmp_path, CASES / "hierarchical.spice")
    assert code == 0, output
    assert "rows: match, 12 devices" in output


def test_width_changed_in_sub_cell(tmp_path):
    changed = hierarchical_copy(tmp_path, "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
                                "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.86")
    assert hierarchical_problems(changed) == [
        "rows: Xdrive0.XMN (reference XMdrv0_n) W=0.86, reference 0.84",
        "rows: Xdrive1.XMN (reference XMdrv1_n) W=0.86, reference 0.84"]
    code, output = run_tool(tmp_path, changed)
    assert code == 1
    assert "netgen finds no unique match" in output


def test_finger_count_changed_in_sub_cell(tmp_path):
    # netgen drops nf under the kit's setup, so only the parameter comparison can see this
    changed = hierarchical_copy(tmp_path, "W=1.68 nf=2", "W=1.68 nf=1")
    assert hierarchical_problems(changed) == [
        "rows: Xdrive0.XMP (reference XMdrv0_p) nf=1, reference 2",
        "rows: Xdrive1.XMP (reference XMdrv1_p) nf=1, reference 2"]
    code, output = run_tool(tmp_path, changed)
    assert code == 1
    assert "Xdrive0.XMP (reference XMdrv0_p) nf=1, reference 2" in output


def test_device_split_in_parallel(tmp_path):
    # netgen merges parallel devices and adds their W, so only the pairing can see this
    line = "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1"
    changed = hierarchical_copy(tmp_path, line, line.replace("W=0.84", "W=0.42") + "\n"
                                + line.replace("XMN", "XMN2").replace("W=0.84", "W=0.42"))
    found = hierarchical_problems(changed)
    assert "rows: Xdrive0.XMN2 (sky130_fd_pr__nfet_01v8) has no counterpart in the reference" in found
    code, output = run_tool(tmp_path, changed)
    assert code == 1
    assert "netgen finds no unique match" not in output


def test_gate_moved_to_another_net(tmp_path):
    changed = hierarchical_copy(tmp_path, "Xgate1 A C y1", "Xgate1 A B y1")
    found = hierarchical_problems(changed)
    assert found and all("has no counterpart" in problem for problem in found)
    assert any(problem.startswith("rows: Xgate1.XMPB ") for problem in found)
    code, output = run_tool(tmp_path, changed)
    assert code == 1
    assert "netgen finds no unique match" in output


@pytest.mark.parametrize("old, new", [
    ("XMN Y A VSS VSS sky130_fd_pr__nfet_01v8", "XMN Y A VSS sky130_fd_pr__nfet_01v8"),
    ("XMPB Y B VDD VDD", "XMPB Y B VDD VDD %% L=0.15 ( W"),
    (".ends\n\n.subckt inv", "\n.subckt inv"),
    ("Xdrive1 y1 OUT1 VDD VSS inv", "Xdrive1 y1 OUT1 VSS inv"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    changed = hierarchical_copy(tmp_path, old, new)
    code, output = run_tool(tmp_path, changed)
    assert code != 0
    assert "rows: match" not in output
