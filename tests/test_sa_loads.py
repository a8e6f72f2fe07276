# ----------------------------------------------------------------------------
# test_sa_loads.py: loads on the sense outputs
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sa_loads", ROOT / "benches/post/sa_loads.py")
sa_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sa_loads)

NETLIST = """* test
.subckt sa BL BLB OUT VVDD VSS
XM1 ob oa VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad='W * 0.29'
+ mult=1 m=1
XM2 ob oa xb VVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XM3 ql oa VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.32 nf=1 mult=1 m=2
XM4 oa ob VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 mult=1 m=1
XM5 qlb ob VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 mult=1 m=1
XM6 oa ob xa VVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
.ends
.subckt other A
XM7 x oa VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1
.ends
"""


def loads(text=NETLIST):
    return sa_loads.gate_loads(sa_loads.subckt_lines(text, "sa"), ["oa", "ob"])


def width(devices, kind):
    return sum(w for _, model, w in devices if model.startswith(kind))


def test_known_answer():
    found = loads()
    assert width(found["oa"], "nfet") == pytest.approx(1.28)       # m=2 counts twice
    assert width(found["oa"], "pfet") == pytest.approx(1.0)
    assert width(found["ob"], "nfet") == pytest.approx(1.28)
    assert width(found["ob"], "pfet") == pytest.approx(0.5)
    assert {name for name, _, _ in found["oa"]} == {"XM1", "XM2", "XM3"}    # other subcircuit left out


def test_continuation_is_joined():
    lines = sa_loads.subckt_lines(NETLIST, "sa")
    assert "mult=1 m=1" in lines[0]


def test_missing_subcircuit_or_gate_fails():
    with pytest.raises(sa_loads.LoadError):
        sa_loads.subckt_lines(NETLIST, "nosa")
    text = "\n".join(line for line in NETLIST.splitlines() if " ob VSS" not in line and " ob xa" not in line)
    with pytest.raises(sa_loads.LoadError, match="ob"):
        loads(text)


def test_garbled_width_fails():
    with pytest.raises(sa_loads.LoadError):
        loads(NETLIST.replace("W=1 nf=1", "W=1x nf=1"))


def test_wiring_known_answer_and_missing_net():
    text = "Cw0 xsa_oa VSS 6.0f\nCw1 xsa_oa xsa_ob 0.5f\nCw2 xsa_ob VSS 5.5e-15\n"
    caps = sa_loads.wiring(text, ["xsa_oa", "xsa_ob"])
    assert caps["xsa_oa"] == pytest.approx(6.5e-15)
    assert caps["xsa_ob"] == pytest.approx(6.0e-15)
    with pytest.raises(sa_loads.LoadError):
        sa_loads.wiring("Cw0 xsa_oa VSS 6.0f\n", ["xsa_oa", "xsa_ob"])
