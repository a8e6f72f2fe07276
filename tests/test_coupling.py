# ----------------------------------------------------------------------------
# test_coupling.py: neighbour coupling of the extracted tile
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("coupling", ROOT / "benches/post/coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

NETS = ["BL", "BLB", "xsa_oa", "xsa_ob"]
NEIGHBOURS = ["col0", "col2"]

# every column has its own BL, BLB, xsa_oa and xsa_ob; WL0 joins all three
TILE = """* tile
C0 col1/BL col0/BLB 1.5f
C1 col1/BL col0/BLB 0.5f
C2 col1/BL col2/BL 0.2f
C3 col1/BLB col2/BL 3.0e-15
C4 col1/xsa_oa col0/xsa_ob 0.4f
C5 col1/xsa_ob col2/xsa_oa 0.3f
C6 col1/BL col2/WL0 0.1f
C7 col0/BL col0/BLB 9f
C8 col2/BLB col2/xsa_oa 9f
C9 col0/xsa_oa col2/xsa_ob 9f
C10 col1/BL col1/BLB 7f
"""


def found(text=TILE):
    return coupling.coupling(coupling.capacitors(text.splitlines()), "col1", NEIGHBOURS, NETS)


def test_known_answer():
    rows = found()
    assert rows["BL"][0] == (pytest.approx(2.0e-15), "col0/BLB", "neighbour")
    assert (pytest.approx(0.2e-15), "col2/BL", "neighbour") in rows["BL"]
    assert rows["BLB"] == [(pytest.approx(3.0e-15), "col2/BL", "neighbour")]
    assert rows["xsa_oa"] == [(pytest.approx(0.4e-15), "col0/xsa_ob", "neighbour")]


def test_shared_net_is_not_a_neighbour():
    rows = found()
    assert (pytest.approx(0.1e-15), "col2/WL0", "shared") in rows["BL"]
    assert all(other != "col1/BLB" for _, other, _ in rows["BL"])      # own column left out


def test_rising_max_in_both_orders():
    rows = found()
    assert coupling.rising_max(rows, NETS, NEIGHBOURS)[:3] == (pytest.approx(3.0e-15), "BLB", "col2/BL")
    swapped = TILE.replace("C3 col1/BLB col2/BL 3.0e-15", "C3 col1/BLB col2/BL 1.0e-15")
    assert coupling.rising_max(found(swapped), NETS, NEIGHBOURS)[:3] == (pytest.approx(2.0e-15), "BL", "col0/BLB")


@pytest.mark.parametrize("line", ["C11 col1/BL col0/BL", "C11 col1/BL col0/BL 1.0x", "C11 col1/BL col0/BL f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(coupling.CouplingError):
        found(TILE + line + "\n")


def test_missing_net_fails():
    text = "\n".join(line for line in TILE.splitlines() if "col1/xsa_ob" not in line)
    with pytest.raises(coupling.CouplingError, match="col1/xsa_ob"):
        found(text)


def test_empty_netlist_fails():
    with pytest.raises(coupling.CouplingError):
        found("* nothing\n")
