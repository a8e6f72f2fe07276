# ----------------------------------------------------------------------------
# test_flow_figures.py: sequencer flow figures
# ----------------------------------------------------------------------------
import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SLACK = os.path.join(CASES, "flow_slack.rpt")
SLACK_GARBLED = os.path.join(CASES, "flow_slack_garbled.rpt")


def write_run(folder, slow=SLACK, fast=None, drop=None, override=None):
    """A run folder whose violation counts are distinct powers of two."""
    logs = folder / figures.STAGE_LOGS
    logs.mkdir(parents=True)
    tables = {}
    for power, (name, key) in enumerate(figures.VIOLATIONS):
        tables.setdefault(name, {})[key] = 2 ** power
    tables.setdefault(figures.AREA[0], {})[figures.AREA[1]] = 495.475
    for (name, key), value in (override or {}).items():
        tables[name][key] = value
    if drop:
        del tables[drop[0]][drop[1]]
    for name, table in tables.items():
        (logs / name).write_text(json.dumps(table))
    shutil.copy(slow, folder / "slack_slow.rpt")
    if fast is None:
        (folder / "slack_fast.rpt").write_text("setup_slack_ns = 3.4193\nhold_slack_ns = 0.1935\n")
    else:
        shutil.copy(fast, folder / "slack_fast.rpt")
    return str(folder)


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_slack_report_known_answer():
    assert figures.read_slacks(SLACK) == {"setup": pytest.approx(0.7951), "hold": pytest.approx(0.7284)}


def test_every_violation_counted_once(tmp_path):
    run = write_run(tmp_path)
    assert figures.violation_count(os.path.join(run, figures.STAGE_LOGS)) == 2 ** len(figures.VIOLATIONS) - 1


def test_figures_keep_corner_and_kind_apart(tmp_path):
    rows = dict(figures.figures(write_run(tmp_path)))
    assert rows["setup_slack_slow_ns"] == pytest.approx(0.7951)
    assert rows["hold_slack_slow_ns"] == pytest.approx(0.7284)
    assert rows["setup_slack_fast_ns"] == pytest.approx(3.4193)
    assert rows["hold_slack_fast_ns"] == pytest.approx(0.1935)
    assert rows["area_um2"] == pytest.approx(495.475)


def test_main_prints_bench_names(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["figures.py", write_run(tmp_path)])
    assert figures.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"violations = {2 ** len(figures.VIOLATIONS) - 1}"
    assert "hold_slack_fast_ns = 0.1935" in lines
    assert lines[-1] == "area_um2 = 495.4750"


# ----------------------------------------------------------------------------
# missing and garbled inputs
# ----------------------------------------------------------------------------
def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        figures.read_slacks(SLACK_GARBLED)


def test_unconstrained_or_missing_slack_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("setup_slack_ns = 1.0000e+30\nhold_slack_ns = 0.2000\n")
    with pytest.raises(ValueError):
        figures.read_slacks(str(report))
    report.write_text("setup_slack_ns = 0.5000\n")
    with pytest.raises(ValueError):
        figures.read_slacks(str(report))
    report.write_text("setup_slack_ns = 0.5000\nhold_slack_ns = 0.2000\nhold_slack_ns = 0.1000\n")
    with pytest.raises(ValueError):
        figures.read_slacks(str(report))


def test_missing_or_garbled_metric_fails(tmp_path):
    with pytest.raises(KeyError):
        figures.figures(write_run(tmp_path / "dropped", drop=figures.VIOLATIONS[2]))
    with pytest.raises(ValueError):
        figures.figures(write_run(tmp_path / "text", override={figures.VIOLATIONS[0]: "none"}))
    with pytest.raises(ValueError):
        figures.figures(write_run(tmp_path / "fraction", override={figures.VIOLATIONS[5]: 0.5}))
    with pytest.raises(ValueError):
        figures.figures(write_run(tmp_path / "area", override={figures.AREA: 0}))


def test_missing_report_prints_no_figure(tmp_path, capsys, monkeypatch):
    run = write_run(tmp_path)
    os.remove(os.path.join(run, "slack_fast.rpt"))
    monkeypatch.setattr(sys, "argv", ["figures.py", run])
    assert figures.main() == 1
    assert capsys.readouterr().out == ""
