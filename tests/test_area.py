# ----------------------------------------------------------------------------
# test_area.py: macro area estimate
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import area  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(CASES, "area_blocks.spice")
LEF = os.path.join(CASES, "area_cells.lef")


def test_device_area_known_answer():
    # one finger: 1 x (0.71 + 2 x 0.29) = 1.29; two fingers of 2: 2 x (2 x 0.5 + 0.29) = 2.58
    assert area.device_area({"w": "1", "l": "0.71"}) == pytest.approx(1.29)
    assert area.device_area({"w": "4", "l": "0.21", "nf": "2"}) == pytest.approx(2.58)


def test_block_area_sums_the_hierarchy():
    subcircuits = area.read_subcircuits([NETLIST])
    lef = area.read_lef_areas(LEF)
    assert area.block_area("leaf", subcircuits, lef) == pytest.approx((3.87, 0.0))
    assert area.block_area("column", subcircuits, lef) == pytest.approx((7.74, 0.0))
    assert area.block_area("logic", subcircuits, lef) == pytest.approx((0.0, (1.38 + 1.84) * 2.72))


def test_periphery_scaled_by_the_column_density():
    subcircuits = area.read_subcircuits([NETLIST])
    lef = area.read_lef_areas(LEF)
    # column of 7.74 um2 of devices drawn in 77.4 um2: density 0.1
    density, rows, total = area.estimate(77.4, subcircuits, lef, [("leaf", 2), ("logic", 1)], 0.5)
    assert density == pytest.approx(0.1)
    assert rows[0][4] == pytest.approx(2 * 38.7)
    assert rows[1][4] == pytest.approx((1.38 + 1.84) * 2.72 / 0.5)
    assert total == pytest.approx(16 * 77.4 + 2 * 38.7 + (1.38 + 1.84) * 2.72 / 0.5)


def test_missing_cell_and_garbled_device_fail():
    subcircuits = area.read_subcircuits([NETLIST])
    with pytest.raises(KeyError):
        area.block_area("logic", subcircuits, {})
    with pytest.raises(KeyError):
        area.block_area("nothing", subcircuits, {})
    with pytest.raises(ValueError):
        area.device_area({"w": "wide", "l": "0.15"})


def test_report_figure_lookup():
    report = {"checks": [{"items": [{"figure": "column.area_um2", "value": 812.5}]}]}
    assert area.find_figure(report, "column.area_um2") == 812.5
    with pytest.raises(KeyError):
        area.find_figure({"checks": []}, "column.area_um2")


def test_flow_area_replaces_the_kit_cells(tmp_path):
    figures = tmp_path / "figures.txt"
    figures.write_text("violations = 0\narea_um2 = 495.48\n")
    assert area.flow_area(figures) == pytest.approx(495.48)
    subcircuits = {"column": [("sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 0.15, "nf": 1})],
                   "seq": [("sky130_fd_sc_hd__inv_1", {})]}
    lef = {"sky130_fd_sc_hd__inv_1": 3.75}
    _, rows, _ = area.estimate(10.0, subcircuits, lef, [("seq", 1)], 0.5, {"seq": 100.0})
    assert rows[0][4] == pytest.approx(200.0)
    _, rows, _ = area.estimate(10.0, subcircuits, lef, [("seq", 1)], 0.5)
    assert rows[0][4] == pytest.approx(7.5)
    figures.write_text("violations = 0\n")
    with pytest.raises(KeyError):
        area.flow_area(figures)
