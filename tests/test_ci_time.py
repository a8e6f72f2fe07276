# ----------------------------------------------------------------------------
# test_ci_time.py: run times from sign-off run folders
# ----------------------------------------------------------------------------
import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ci_time", ROOT / "tools/ci_time.py")
ci_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_time)


def make_run(base, bench, run, seconds):
    folder = base / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_known_times_and_total(tmp_path):
    make_run(tmp_path, "march", "tt", 120)
    make_run(tmp_path, "march", "ss_cold", 300)
    make_run(tmp_path, "hold", "tt", 6)
    times = ci_time.run_times(tmp_path)
    assert times["march"] == {"tt": 120, "ss_cold": 300}
    text, total = ci_time.table(times, "t")
    assert total == pytest.approx(426)
    assert "| march | 2 | 7.0 | 5.0 |" in text


def test_command_bench_times(tmp_path):
    make_run(tmp_path, "march", "tt", 120)
    folder = tmp_path / "model" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 model/characterise.py\n")
    (folder / "command.log").write_text("t_access_err_pct = 4.5\n")
    os.utime(folder / "command.log.cmd", (2000, 2000))
    os.utime(folder / "command.log", (2330, 2330))
    times = ci_time.run_times(tmp_path)
    assert times["model"] == {"ss_cold": 330}
    assert times["march"] == {"tt": 120}
    os.remove(folder / "command.log")
    with pytest.raises(SystemExit):
        ci_time.run_times(tmp_path)


def test_missing_log_or_runs_fail(tmp_path):
    with pytest.raises(SystemExit):
        ci_time.run_times(tmp_path)
    folder = tmp_path / "march" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    with pytest.raises(SystemExit):
        ci_time.run_times(tmp_path)
