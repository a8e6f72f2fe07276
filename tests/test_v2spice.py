# ----------------------------------------------------------------------------
# test_v2spice.py: tests of the Yosys JSON to SPICE converter
# ----------------------------------------------------------------------------
import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import v2spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = "A B CLK Y Q VDD VSS".split()
HEADER = "* v2spice_small.spice: expected conversion of v2spice_small.json"


@pytest.fixture
def netlist():
    return json.loads((CASES / "v2spice_small.json").read_text())


@pytest.fixture
def cells():
    return v2spice.read_cell_ports((CASES / "v2spice_cells.spice").read_text())


def test_known_netlist(netlist, cells):
    text = v2spice.convert(netlist, "gate_pair", cells, PORTS, HEADER)
    assert text == (CASES / "v2spice_small.spice").read_text()


def test_port_order_follows_the_list(netlist, cells):
    order = "VSS VDD Q Y CLK B A".split()
    text = v2spice.convert(netlist, "gate_pair", cells, order, HEADER)
    assert ".subckt gate_pair VSS VDD Q Y CLK B A" in text.splitlines()


def test_rails_and_constants(netlist, cells):
    text = v2spice.convert(netlist, "gate_pair", cells, PORTS, HEADER)
    flop = next(line for line in text.splitlines() if line.endswith("dfrtp_1"))
    # CLK D RESET_B VGND VNB VPB VPWR Q: RESET_B is tied high
    assert flop.split()[1:9] == ["CLK", "Y", "VDD", "VSS", "VSS", "VDD", "VDD", "Q"]


def test_unknown_cell_fails(netlist, cells):
    netlist["modules"]["gate_pair"]["cells"]["u_inv"]["type"] = "sky130_fd_sc_hd__nokit_1"
    with pytest.raises(v2spice.ConvertError, match="nokit"):
        v2spice.convert(netlist, "gate_pair", cells, PORTS, HEADER)


def test_unknown_pin_fails(netlist, cells):
    connections = netlist["modules"]["gate_pair"]["cells"]["u_inv"]["connections"]
    connections["Z"] = connections.pop("Y")
    with pytest.raises(v2spice.ConvertError, match="no pin Z"):
        v2spice.convert(netlist, "gate_pair", cells, PORTS, HEADER)


def test_open_input_fails(netlist, cells):
    del netlist["modules"]["gate_pair"]["cells"]["u_and"]["connections"]["B"]
    with pytest.raises(v2spice.ConvertError, match="input B"):
        v2spice.convert(netlist, "gate_pair", cells, PORTS, HEADER)


def test_undefined_value_fails(netlist, cells):
    netlist["modules"]["gate_pair"]["cells"]["u_and"]["connections"]["B"] = ["x"]
    with pytest.raises(v2spice.ConvertError, match="unknown value"):
        v2spice.convert(netlist, "gate_pair", cells, PORTS, HEADER)


def test_port_list_mismatch_fails(netlist, cells):
    with pytest.raises(v2spice.ConvertError, match="do not match"):
        v2spice.convert(netlist, "gate_pair", cells, ["A", "B", "Y", "Q", "VDD", "VSS"], HEADER)
    with pytest.raises(v2spice.ConvertError, match="rails"):
        v2spice.convert(netlist, "gate_pair", cells, ["A", "B", "CLK", "Y", "Q", "VDD"], HEADER)


def test_ports_sharing_a_net_fail(netlist, cells):
    broken = copy.deepcopy(netlist)
    broken["modules"]["gate_pair"]["ports"]["Q"]["bits"] = [5]
    with pytest.raises(v2spice.ConvertError, match="share one net"):
        v2spice.convert(broken, "gate_pair", cells, PORTS, HEADER)


def test_missing_module_fails(netlist, cells):
    with pytest.raises(v2spice.ConvertError, match="not in the netlist"):
        v2spice.convert(netlist, "other", cells, PORTS, HEADER)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"gate_pair": {"ports": ')
    out = tmp_path / "out.spice"
    code = v2spice.main([
        str(garbled), "--top", "gate_pair", "--cells", str(CASES / "v2spice_cells.spice"),
        "--ports", " ".join(PORTS), "--source", "x.sv", "--script", "x.tcl", "--output", str(out),
    ])
    assert code == 1
    assert not out.exists()


def test_not_a_netlist_fails(cells):
    with pytest.raises(v2spice.ConvertError, match="no modules"):
        v2spice.convert({"creator": "nothing"}, "gate_pair", cells, PORTS, HEADER)
