# ----------------------------------------------------------------------------
# test_setuphold.py: moved-edge stimulus and the setup and hold table
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("setuphold", ROOT / "tools/setuphold.py")
setuphold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(setuphold)
spec = importlib.util.spec_from_file_location("pwl", ROOT / "tools/pwl.py")
pwl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pwl)

TERNARY = re.compile(r"moved_input == (\d) \? (setup|hold) : ([0-9.]+)")


def corner_times(line, moved=0, setup=6.0, hold=6.0):
    """Corner times in ns of one PWL source, its expressions evaluated."""
    def pick(match):
        chosen = {"setup": setup, "hold": hold}[match.group(2)]
        return str(chosen if int(match.group(1)) == moved else float(match.group(3)))
    body = re.search(r"pwl\((.*)\)", line).group(1)
    words = re.findall(r"\{[^}]*\}|\S+", body)
    times = []
    for word in words[0::2]:
        if word.startswith("{"):
            times.append(eval(TERNARY.sub(pick, word[1:-1])) * 1e9)
        else:
            times.append(float(word.removesuffix("n")))
    return times


def sources(s=None, tested=None):
    if s is None:
        s, tested = setuphold.scenario()
    text = setuphold.sources(s, tested, "test")
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}, text


# stimulus

def test_nominal_sources_match_the_project_pwl(tmp_path):
    s, tested = setuphold.scenario()
    lines, _ = sources(s, tested)
    vec = tmp_path / "setuphold.vec"
    vec.write_text(s.vectors("x"))
    pins, rows = pwl.read_vectors(vec)
    for index, pin in enumerate(pins):
        reference = [time for time, _ in pwl.breakpoints(rows, index)]
        assert corner_times(lines[f"v{pin.lower()}_s"]) == pytest.approx(reference, abs=1e-9), pin


def test_moved_setup_edge_known_answer():
    lines, _ = sources()
    times = corner_times(lines["va0_s"], moved=1, setup=1.0)
    nominal = corner_times(lines["va0_s"])
    assert 35.0 in [pytest.approx(t) for t in times]
    assert 71.0 in [pytest.approx(t) for t in times]
    assert 30.0 in [pytest.approx(t) for t in nominal]
    assert corner_times(lines["vd15_s"], moved=1, setup=1.0) == pytest.approx(corner_times(lines["vd15_s"]))
    assert corner_times(lines["vclk_s"], moved=1, setup=1.0) == pytest.approx(corner_times(lines["vclk_s"]))


def test_moved_hold_edge_known_answer():
    lines, _ = sources()
    times = corner_times(lines["vwen_s"], moved=4, hold=-0.5)
    assert 35.5 in [pytest.approx(t) for t in times]
    assert 71.5 in [pytest.approx(t) for t in times]
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_strobes_judge_one_read_of_each_value():
    _, text = sources()
    assert re.search(r"^\.csparam strobe_one=8\.38e-08$", text, re.M)
    assert re.search(r"^\.csparam strobe_zero=1\.078e-07$", text, re.M)


def test_scenario_catches_every_whole_cycle_failure():
    s, tested = setuphold.scenario()
    assert setuphold.undetected(s, tested) == []


def test_scenario_without_the_row_0_read_misses_an_address_failure():
    s = setuphold.stimulus.Stimulus(setuphold.PERIOD_NS)
    s.memory.update(setuphold.INITIAL)
    s.reset_and_wake()
    s.cycle(cen=1, wen=1)
    tested = [s.write(15, 0xFFFF)]
    s.cycle(cen=1, wen=1)
    s.cycle(cen=1, wen=0)
    tested.append(s.read(15))
    s.finish()
    assert ("A", "setup", tuple(tested)) in setuphold.undetected(s, tested)


def test_committed_stimulus_is_current(tmp_path):
    setuphold.write_stimulus(tmp_path)
    for name in ("setuphold.vec", "setuphold.reads", "setuphold.pins.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "tests/cases" / name).read_text(), name


# table

LOG = """moved_input = {number}
setup_ns = {setup}
setup_fail_ns = {setup_fail}
setup_bracket = 1
hold_ns = {hold}
hold_fail_ns = {hold_fail}
hold_bracket = {bracket}
"""


def write_run(folder, corner, number, setup=0.3125, setup_fail=0.25, hold=0.0, hold_fail=-0.0625, bracket=1):
    path = folder / f"{corner}_moved_input_{number:.1f}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(LOG.format(number=number, setup=setup, setup_fail=setup_fail, hold=hold,
                                             hold_fail=hold_fail, bracket=bracket))
    return path / "run.log"


def test_figures_known_answer(tmp_path):
    log = write_run(tmp_path, "ss_cold", 1, setup=0.75, setup_fail=0.6875)
    figures = setuphold.read_figures(log)
    assert figures["setup_ns"] == 0.75 and figures["setup_fail_ns"] == 0.6875
    assert figures["hold_fail_ns"] == -0.0625


@pytest.mark.parametrize("change", [
    lambda text: text.replace("hold_ns = 0.0\n", ""),
    lambda text: text.replace("hold_ns = 0.0", "hold_ns = 0.0x"),
    lambda text: text.replace("hold_ns = 0.0", "hold_ns = nan"),
    lambda text: text.replace("hold_bracket = 1", "hold_bracket = 0"),
    lambda text: text + "setup_ns = 0.5\n",
    lambda text: text.replace("setup_fail_ns = 0.25", "setup_fail_ns = 0.5"),
])
def test_garbled_or_unbracketed_log_fails(tmp_path, change):
    log = write_run(tmp_path, "ff_hot", 2)
    log.write_text(change(log.read_text()))
    with pytest.raises(setuphold.TableError):
        setuphold.read_figures(log)


def test_missing_run_fails(tmp_path):
    for number in (1, 2, 3):
        write_run(tmp_path, "ss_cold", number)
    with pytest.raises(setuphold.TableError, match="WEN at ss_cold"):
        setuphold.collect(tmp_path, ["ss_cold"])


def test_run_of_another_input_fails(tmp_path):
    for number in (1, 2, 3, 4):
        write_run(tmp_path, "ss_cold", number)
    log = tmp_path / "ss_cold_moved_input_2.0" / "run.log"
    log.write_text(log.read_text().replace("moved_input = 2", "moved_input = 3"))
    with pytest.raises(setuphold.TableError, match="moved input 3"):
        setuphold.collect(tmp_path, ["ss_cold"])


def test_stray_folder_fails(tmp_path):
    for number in (1, 2, 3, 4):
        write_run(tmp_path, "ss_cold", number)
    (tmp_path / "ss_cold_moved_input_5.0").mkdir()
    with pytest.raises(setuphold.TableError, match="none of 1 to 4"):
        setuphold.collect(tmp_path, ["ss_cold"])


@pytest.mark.parametrize("slow, fast", [(0.75, 0.25), (0.25, 0.75)])
def test_worst_over_corners_both_orders(tmp_path, slow, fast):
    for number in (1, 2, 3, 4):
        write_run(tmp_path, "ss_cold", number, setup=slow, setup_fail=slow - 0.0625, hold=-fast, hold_fail=-fast - 0.0625)
        write_run(tmp_path, "ff_hot", number, setup=fast, setup_fail=fast - 0.0625, hold=-slow, hold_fail=-slow - 0.0625)
    results = setuphold.collect(tmp_path, ["ss_cold", "ff_hot"])
    (setup, setup_corner), (hold, hold_corner) = setuphold.worst(results, "D")
    assert setup == 0.75 and setup_corner == ("ss_cold" if slow > fast else "ff_hot")
    assert hold == -0.25 and hold_corner == ("ss_cold" if slow > fast else "ff_hot")
    text = setuphold.table(results, ["ss_cold", "ff_hot"], "h")
    assert re.search(r"^D\s+0\.750\s+\S+\s+-0\.250\s+\S+$", text, re.M)
