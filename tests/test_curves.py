# ----------------------------------------------------------------------------
# test_curves.py: readers and tables of the datasheet curves
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("curves", ROOT / "tools/curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


def run(folder, name, log, text):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)
    return path


def sweep(tmp_path, values, log="post.log", name="t_access_ns"):
    for corner, row in values.items():
        for temp, value in row.items():
            run(tmp_path, f"{corner}_temp_{temp:.1f}", log, f"errors = 0\n{name} = {value}\n")
    return tmp_path


# reading one figure

def test_figure_known_answer(tmp_path):
    path = run(tmp_path, "tt", "run.log", "i_mean = -3.1e-09 from= 8.04e-07\ni_sleep_ua = 3.09e-03\n")
    assert curves.read_figure(path / "run.log", "i_sleep_ua") == pytest.approx(3.09e-3)


@pytest.mark.parametrize("text", ["", "t_access_ns = \n", "t_access_ns = 4.9x\n", "t_access_ns = nan\n",
                                  "t_access_ns = 4.9\nt_access_ns = 5.0\n", "xt_access_ns = 4.9\n"])
def test_figure_missing_or_garbled_fails(tmp_path, text):
    path = run(tmp_path, "tt", "post.log", text)
    with pytest.raises(curves.CurveError):
        curves.read_figure(path / "post.log", "t_access_ns")


def test_missing_log_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_figure(tmp_path / "post.log", "t_access_ns")


# sweeps over temperature

def test_sweep_known_answer(tmp_path):
    values = {"tt": {0.0: 3.9, 27.0: 4.0, 70.0: 4.2}, "ss_cold": {0.0: 4.98, 27.0: 4.85, 70.0: 4.71}}
    read = curves.temperature_sweep(sweep(tmp_path, values), "post.log", "t_access_ns", corners=["tt", "ss_cold"])
    assert read == values


def test_sweep_missing_run_fails(tmp_path):
    values = {"tt": {0.0: 3.9, 70.0: 4.2}}
    with pytest.raises(curves.CurveError, match="tt 27 C"):
        curves.temperature_sweep(sweep(tmp_path, values), "post.log", "t_access_ns", corners=["tt"])


@pytest.mark.parametrize("first, second", [(4.98, 4.71), (4.71, 4.98)])
def test_worst_of_sweep_both_orders(first, second):
    values = {"ss_cold": {0.0: first, 70.0: second}}
    assert curves.worst_of_sweep(values)[0] == 4.98
    assert curves.worst_of_sweep(values, highest=False)[0] == 4.71
    temp = 0.0 if first == 4.98 else 70.0
    assert curves.worst_of_sweep(values)[2] == temp


@pytest.mark.parametrize("first, second", [(0.0021, 0.47), (0.47, 0.0021)])
def test_sweep_table_names_the_worst(first, second):
    values = {"tt": {0.0: first, 70.0: 0.01}, "ff_hot": {0.0: 0.02, 70.0: second}}
    text = curves.sweep_table(values, "h", "current", "uA", "limit")
    assert text.splitlines()[-1].startswith("worst: 0.47 uA at ")


# samples

def test_samples_in_order_with_statistics(tmp_path):
    for sample, value in ((2, 950.0), (1, 930.0), (10, 970.0)):
        run(tmp_path, f"ss_cold_sample_{sample}", "post.log", f"hold_snm_mv = {value}\n")
    run(tmp_path, "ss_cold", "post.log", "hold_snm_mv = 977.9\n")
    values, unfinished = curves.samples(tmp_path, ["hold_snm_mv"], ["ss_cold"], minimum=3)
    assert [v["hold_snm_mv"] for v in values["ss_cold"]] == [930.0, 950.0, 970.0]
    s = curves.statistics([v["hold_snm_mv"] for v in values["ss_cold"]])
    assert s["mean"] == pytest.approx(950.0)
    assert s["sigma"] == pytest.approx(20.0)


def test_too_few_samples_fail(tmp_path):
    run(tmp_path, "fs_cold_sample_1", "post.log", "hold_snm_mv = 1100\n")
    with pytest.raises(curves.CurveError, match="at least 20"):
        curves.samples(tmp_path, ["hold_snm_mv"], ["fs_cold"], minimum=20)


def test_unfinished_sample_fails_unless_allowed(tmp_path):
    run(tmp_path, "ss_cold_sample_1", "post.log", "split_min_mv = 338.26\nerrors = 0\n")
    run(tmp_path, "ss_cold_sample_2", "run.log", "still running\n")
    with pytest.raises(curves.CurveError, match="did not finish"):
        curves.samples(tmp_path, ["split_min_mv", "errors"], ["ss_cold"])
    values, unfinished = curves.samples(tmp_path, ["split_min_mv", "errors"], ["ss_cold"], unfinished_ok=True)
    assert len(values["ss_cold"]) == 1 and unfinished["ss_cold"] == 1


def test_finished_sample_without_split_fails(tmp_path):
    run(tmp_path, "ss_cold_sample_1", "post.log", "readback: no SAE rising in the read at 22.000 ns\n")
    with pytest.raises(curves.CurveError, match="no split_min_mv"):
        curves.samples(tmp_path, ["split_min_mv", "errors"], ["ss_cold"], unfinished_ok=True)


def mismatch_folder(tmp_path, ended):
    runs = tmp_path / "spec" / "mismatch"
    for corner, split in (("ss_cold", 338.26), ("ff_hot", 296.6)):
        run(runs, f"{corner}_sample_1", "post.log", f"errors = 0\nsplit_min_mv = {split}\nwl_sae_ns = 0.93\n")
    if ended:
        (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return tmp_path


def test_mismatch_run_that_ended(tmp_path):
    values, unfinished, finished = curves.mismatch_run(mismatch_folder(tmp_path, ended=True))
    assert finished
    assert values["ff_hot"][0] == {"split_min_mv": 296.6, "errors": 0.0}


def test_mismatch_run_still_going_fails_unless_allowed(tmp_path):
    folder = mismatch_folder(tmp_path, ended=False)
    with pytest.raises(curves.CurveError, match="not ended"):
        curves.mismatch_run(folder)
    assert not curves.mismatch_run(folder, unfinished_ok=True)[2]


@pytest.mark.parametrize("first, second", [(338.3, 296.6), (296.6, 338.3)])
def test_sample_table_names_the_least(first, second):
    values = {"ss_cold": [{"split_min_mv": first}], "ff_hot": [{"split_min_mv": second}]}
    text = curves.sample_table(values, "split_min_mv", "h", "split", "mV", "note")
    corner = "ss_cold" if first < second else "ff_hot"
    assert text.splitlines()[-1] == f"worst: 296.6 mV at {corner}"


# limits from the configuration

def test_limits_come_from_the_configuration():
    config, limits = ROOT / curves.CONFIG, ROOT / curves.LIMITS
    assert curves.spec_limit("t_access", "max", config, limits) == 6.0
    assert curves.spec_limit("i_sleep", "max", config, limits) == 1.5
    assert curves.spec_limit("hold_mismatch", "min", config, limits) == 500.0
    with pytest.raises(curves.CurveError):
        curves.spec_limit("t_access", "min", config, limits)
    with pytest.raises(curves.CurveError):
        curves.spec_limit("no_such_row", "max", config, limits)


# resolution of the power-down current

def test_resolution_band_from_the_most_negative_reading():
    values = {"tt": {0.0: -4.8e-3, 27.0: 3.0e-4}, "ss_cold": {0.0: 3.2e-3, 27.0: -1.0e-3}}
    assert curves.resolution_band(values) == pytest.approx(4.8e-3)
    assert curves.resolution_band({"tt": {0.0: 3.0e-4, 27.0: 1.1e-3}}) is None


# one curve alone

def test_only_sleep_needs_no_mismatch_run(tmp_path, monkeypatch):
    values = {corner: {temp: 1e-3 for temp in curves.TEMPS} for corner in curves.CORNERS}
    sweep(tmp_path / "runs/sleep/spec/sleep", values, log="run.log", name="i_sleep_ua")
    drawn = []
    monkeypatch.setattr(curves, "plot_sweep", lambda values, path, *args, **kwargs: drawn.append(path.name))
    assert curves.main(["--runs", str(tmp_path / "runs"), "--only", "sleep",
                        "--plots", str(tmp_path / "plots"), "--tables", str(tmp_path / "tables")]) == 0
    assert drawn == ["sleep_current.png"]
    assert (tmp_path / "tables/sleep.txt").exists() and not (tmp_path / "tables/access.txt").exists()


def test_only_sleep_without_its_runs_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.main(["--runs", str(tmp_path / "runs"), "--only", "sleep",
                     "--plots", str(tmp_path / "plots"), "--tables", str(tmp_path / "tables")])


def test_split_without_mismatch_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        curves.main(["--runs", str(tmp_path), "--only", "split", "--plots", str(tmp_path), "--tables", str(tmp_path)])
