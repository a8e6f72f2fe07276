# ----------------------------------------------------------------------------
# test_model.py: the model bench's netlist, stimulus and trace handling
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_subcircuits_and_outside_lines():
    text = ".param w = 1\n.subckt a x y\nr1 x y 1k\n.ends\n.subckt b x\nxa x x a\n.ends b\n.end\n"
    found, outside = characterise.subcircuits(text)
    assert sorted(found) == ["a", "b"]
    assert "r1 x y 1k" in found["a"]
    assert outside == [".param w = 1"]


def test_subcircuit_without_ends_fails():
    with pytest.raises(characterise.StageError):
        characterise.subcircuits(".subckt a x\nr1 x 0 1\n")


def test_kit_cells_follow_their_own_cells():
    library = (".subckt sky130_fd_sc_hd__inv_1 A Y\nm1 Y A 0 0 n\n.ends\n"
               ".subckt sky130_fd_sc_hd__buf_2 A X\nx1 A n sky130_fd_sc_hd__inv_1\nx2 n X sky130_fd_sc_hd__inv_1\n.ends\n"
               ".subckt sky130_fd_sc_hd__nor2_1 A B Y\n.ends\n")
    cells = characterise.kit_cells_used("xg a b sky130_fd_sc_hd__buf_2", library)
    names = [cell.split()[1] for cell in cells]
    assert names == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
    with pytest.raises(characterise.StageError):
        characterise.kit_cells_used("xg a sky130_fd_sc_hd__nand9_1", library)


def test_kit_cells_defined_by_the_netlist_are_not_taken_again():
    library = (".subckt sky130_fd_sc_hd__inv_1 A Y\nm1 Y A 0 0 n\n.ends\n"
               ".subckt sky130_fd_sc_hd__buf_2 A X\nx1 A n sky130_fd_sc_hd__inv_1\nx2 n X sky130_fd_sc_hd__inv_1\n.ends\n")
    text = "xg a b sky130_fd_sc_hd__buf_2\nxh b c sky130_fd_sc_hd__inv_1"
    cells = characterise.kit_cells_used(text, library, {"sky130_fd_sc_hd__buf_2"})
    assert [cell.split()[1] for cell in cells] == ["sky130_fd_sc_hd__inv_1"]
    assert characterise.kit_cells_used(text, library, {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"}) == []


def test_stimulus_delays_and_pins(tmp_path):
    vectors = tmp_path / "short.vec"
    vectors.write_text("* time_ns CLK CEN A0 A1\n0.0000ns 0s 1s 0s 0s\n2.5000ns 1s 0s 1s 0s\n")
    text = characterise.stimulus(vectors)
    lines = text.splitlines()
    assert lines[:4] == ["CLK = 1'b0;", "CEN = 1'b1;", "A[0] = 1'b0;", "A[1] = 1'b0;"]
    assert "#(2.5000);" in lines
    assert lines[lines.index("#(2.5000);") + 1] == "CLK = 1'b1;"
    assert lines[-1] == f"#({characterise.ACCESS_STOP_NS - 2.5:.4f});"


def trace(events):
    return "\n".join(f"pins {time:.4f} {clk}{q}" for time, clk, q in events) + "\n"


def reads(tmp_path, rows):
    path = tmp_path / "model.reads"
    path.write_text("# edge_ns strobe_ns address expected_hex\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_model_access_from_its_trace(tmp_path):
    ones, zeros = "1" * 16, "0" * 16
    text = trace([(0.0, 0, zeros), (10.0, 1, zeros), (13.0, 1, ones), (15.0, 0, ones),
                  (30.0, 1, ones), (34.5, 1, "0" + "1" * 15), (35.0, 0, "0" + "1" * 15)])
    waves = tmp_path / "waves.txt"
    characterise.model_waves(text, 1.8, waves)
    errors, access = characterise.readback_access(
        reads(tmp_path, ["10.0 25.0 15 ffff", "30.0 45.0 0 0000"]), waves, 1.8)
    assert errors == 0
    assert access == pytest.approx(4.5e-9, abs=2e-12)


def test_model_access_picks_the_slower_read_in_either_order(tmp_path):
    ones, zeros = "1" * 16, "0" * 16
    fast_then_slow = trace([(0.0, 0, zeros), (10.0, 1, zeros), (12.0, 1, ones), (15.0, 0, ones),
                            (30.0, 1, ones), (35.0, 1, "0" + "1" * 15), (36.0, 0, "0" + "1" * 15)])
    slow_then_fast = trace([(0.0, 0, zeros), (10.0, 1, zeros), (15.0, 1, ones), (16.0, 0, ones),
                            (30.0, 1, ones), (32.0, 1, "0" + "1" * 15), (35.0, 0, "0" + "1" * 15)])
    read_rows = reads(tmp_path, ["10.0 25.0 15 ffff", "30.0 45.0 0 0000"])
    for text in (fast_then_slow, slow_then_fast):
        waves = tmp_path / "waves.txt"
        characterise.model_waves(text, 1.8, waves)
        assert characterise.readback_access(read_rows, waves, 1.8)[1] == pytest.approx(5e-9, abs=2e-12)


def test_wrong_model_data_counts_as_errors(tmp_path):
    zeros = "0" * 16
    text = trace([(0.0, 0, zeros), (10.0, 1, zeros), (13.0, 1, "1" * 15 + "0"), (15.0, 0, "1" * 15 + "0")])
    waves = tmp_path / "waves.txt"
    characterise.model_waves(text, 1.8, waves)
    errors, _ = characterise.readback_access(reads(tmp_path, ["10.0 25.0 15 ffff"]), waves, 1.8)
    assert errors == 1


def test_unknown_model_output_fails(tmp_path):
    text = trace([(0.0, 0, "0" * 16), (10.0, 1, "x" * 16)])
    with pytest.raises(characterise.StageError):
        characterise.model_waves(text, 1.8, tmp_path / "waves.txt")


def test_empty_model_trace_fails(tmp_path):
    with pytest.raises(characterise.StageError):
        characterise.model_waves("t_access_ns = 3.0\n", 1.8, tmp_path / "waves.txt")


def test_missing_stage_figure_fails():
    with pytest.raises(characterise.StageError):
        characterise.need({"t_wl": 1e-10}, "wordline", "t_wl", "wl_rise")
