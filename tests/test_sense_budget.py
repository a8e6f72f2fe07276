# ----------------------------------------------------------------------------
# test_sense_budget.py: sense budget readers and figures
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sense_budget", ROOT / "tools/sense_budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

VDD = 1.8
EXTRACTED = """* column, extracted by Magic
.subckt column BL BLB SAE OUT VSS
Cw0 xsa_oa VSS 2.0f
Cw1 xsa_ob VSS 1.5e-15
Cw2 xsa_oa xsa_ob 0.5f
Cw3 bl xsa_oa 0.25f
Cw4 SAE VVDD 1f
Cw5 SAE xsa_saeb 0.4f
Cw6 blb xcell0_q 3f
Cw7 OUT VSS 0.1f
Cw8 xcell0_q xcell0_qb 9f
.ends
"""


# wiring of the extracted sense amplifier

def test_wiring_known_answer():
    caps, sae = budget.sa_wiring(EXTRACTED.splitlines())
    found = {tuple(line.split()[1:3]): budget.number(line.split()[3]) for line in caps}
    assert found[("vss", "xsa.oa")] == pytest.approx(2e-15)
    assert found[("vss", "xsa.ob")] == pytest.approx(1.5e-15)
    assert found[("xsa.oa", "xsa.ob")] == pytest.approx(0.5e-15)
    assert found[("bl", "xsa.oa")] == pytest.approx(0.25e-15)
    assert found[("blb", "vss")] == pytest.approx(3e-15)        # a cell node is taken to VSS
    assert found[("sae", "vdd")] == pytest.approx(1e-15)
    assert sae == pytest.approx(1.4e-15)
    assert not any("xcell0_qb" in line for line in caps)        # nets away from the sense amplifier left out


@pytest.mark.parametrize("net", ["xsa_oa", "xsa_ob", "OUT", "SAE"])
def test_wiring_missing_net_fails(net):
    lines = [line for line in EXTRACTED.splitlines() if f" {net} " not in line]
    with pytest.raises(budget.BudgetError, match=net.lower()):
        budget.sa_wiring(lines)


@pytest.mark.parametrize("line", ["Cw9 xsa_oa VSS", "Cw9 xsa_oa VSS 2.0q", "Cw9 xsa_oa VSS abc"])
def test_wiring_garbled_fails(line):
    with pytest.raises(budget.BudgetError):
        budget.sa_wiring(EXTRACTED.splitlines() + [line])


# common mode at SAE

def read_waves(sae_at, bl, blb, stop=40e-9):
    time = np.arange(0, stop, 0.01e-9)
    sae = np.zeros_like(time)
    for t in sae_at:
        sae = np.where((time >= t) & (time < t + 2e-9), VDD, sae)
    return {"time": time, "sae": sae, "bl": np.full_like(time, bl), "blb": np.full_like(time, blb)}


def test_sense_point_known_answer():
    waves = read_waves([5e-9], 0.55, 0.25)
    reads = [(2e-9, 9e-9, 0, 0x8000)]
    (split, common), = budget.sense_points(reads, waves, VDD)
    assert split == pytest.approx(0.30)
    assert common == pytest.approx(0.40)


def test_sense_point_sign_follows_the_expected_bit():
    waves = read_waves([5e-9], 0.55, 0.25)
    (split, _), = budget.sense_points([(2e-9, 9e-9, 0, 0x0000)], waves, VDD)
    assert split == pytest.approx(-0.30)


def test_least_split_in_both_orders():
    first, second = (0.30, 0.40), (0.21, 0.44)
    assert budget.least_split_point([first, second]) == second
    assert budget.least_split_point([second, first]) == second


def test_no_sae_fails():
    waves = read_waves([], 0.55, 0.25)
    with pytest.raises(budget.BudgetError):
        budget.sense_points([(2e-9, 9e-9, 0, 0x8000)], waves, VDD)


# offsets and the table

def saoff_runs(folder, corner, values, at="vcm_0.4_"):
    for sample, value in enumerate(values, 1):
        run = folder / f"{corner}_{at}sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"qo = 1.8\noffset_mv = {value}\n")
    return folder


def test_offsets_known_answer(tmp_path):
    runs = saoff_runs(tmp_path, "ss_cold", [-2.0, 0.0, 2.0, 4.0])
    groups = budget.offsets(runs, "ss_cold", 4)
    assert list(groups) == ["after GRST"]
    mean, sigma = budget.mean_sigma(groups["after GRST"])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2.5820, abs=1e-4)


def test_offsets_grouped_by_the_holder_in_both_orders(tmp_path):
    saoff_runs(tmp_path, "tt", [1.0, 3.0], at="prev_0.0_vcm_0.4_")
    saoff_runs(tmp_path, "tt", [-9.0, -11.0], at="prev_1.0_vcm_0.4_")
    groups = budget.offsets(tmp_path, "tt", 2)
    assert sorted(groups["after a 0"]) == [1.0, 3.0] and sorted(groups["after a 1"]) == [-11.0, -9.0]
    mean, sigma, label = budget.worst_group(groups)
    assert (mean, label) == (pytest.approx(-10.0), "after a 1")
    mean, sigma, label = budget.worst_group(dict(reversed(list(groups.items()))))
    assert label == "after a 1"


def test_offsets_other_corner_not_read(tmp_path):
    runs = saoff_runs(tmp_path, "ss_cold", [1.0, 2.0])
    saoff_runs(tmp_path, "ss", [100.0, 200.0])
    assert sorted(budget.offsets(runs, "ss_cold", 2)["after GRST"]) == [1.0, 2.0]


def test_too_few_or_garbled_offsets_fail(tmp_path):
    runs = saoff_runs(tmp_path, "tt", [1.0, 2.0])
    with pytest.raises(budget.BudgetError):
        budget.offsets(runs, "tt", 20)
    with pytest.raises(budget.BudgetError):
        budget.offsets(runs, "ff_hot", 1)
    (runs / "tt_vcm_0.4_sample_2" / "run.log").write_text("offset_mv = outside\n")
    with pytest.raises(budget.BudgetError):
        budget.offsets(runs, "tt", 2)


def test_budget_uses_the_size_of_the_mean():
    rows = budget.budget_rows({"tt": 200.0}, {"tt": (-10.0, 5.0, "after a 0")})
    assert rows[0]["need"] == pytest.approx(40.0)
    assert rows[0]["margin"] == pytest.approx(160.0)


def test_table_picks_least_margin_in_both_orders():
    stats = {"tt": (1.0, 10.0, "after a 0"), "fs_cold": (1.0, 10.0, "after a 0")}
    for splits in ({"tt": 300.0, "fs_cold": 200.0}, {"fs_cold": 200.0, "tt": 300.0}):
        text = budget.table(budget.budget_rows(splits, stats), {"tt": 0.4, "fs_cold": 0.43}, "test")
        assert "least margin: 139.0 mV at fs_cold" in text
        assert "budget_margin_mv = 139.00" in text


def test_missing_corner_of_offsets_fails():
    with pytest.raises(budget.BudgetError):
        budget.budget_rows({"tt": 200.0, "ff_hot": 210.0}, {"tt": (0.0, 5.0, "after a 0")})
