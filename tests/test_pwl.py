# ----------------------------------------------------------------------------
# test_pwl.py: pin vectors to piecewise-linear sources
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pwl  # noqa: E402

VECTORS = """* made for this test
* time_ns CLK D
0.0000ns 0s 1s
5.0000ns 1s 1s
10.0000ns 0s 0s
"""


def write(tmp_path, text):
    path = tmp_path / "case.vec"
    path.write_text(text)
    return str(path)


def test_known_edges(tmp_path):
    pins, rows = pwl.read_vectors(write(tmp_path, VECTORS))
    assert pins == ["CLK", "D"]
    assert pwl.breakpoints(rows, 0) == [(0.0, 0), (5.0, 0), (5.1, 1), (10.0, 1), (10.1, 0)]
    assert pwl.breakpoints(rows, 1) == [(0.0, 1), (10.0, 1), (10.1, 0)]
    text = pwl.sources(pins, rows, "case")
    assert "vclk_s clk_s 0 pwl(0.0000n {0*vdd} 5.0000n {0*vdd} 5.1000n {1*vdd}" in text
    assert "vd_s d_s 0 pwl(0.0000n {1*vdd} 10.0000n {1*vdd} 10.1000n {0*vdd})" in text


def test_garbled_vectors_fail(tmp_path):
    for text in (
        "0.0000ns 0s 1s\n",                                   # no pin header
        "* time_ns CLK D\n0.0000ns 0s\n",                     # a level missing
        "* time_ns CLK D\n0.0000ns 0s 2s\n",                  # not a logic level
        "* time_ns CLK D\n5.0000ns 0s 1s\n1.0000ns 1s 1s\n",  # time going back
        "* time_ns CLK D\n",                                  # no vectors
    ):
        with pytest.raises(ValueError):
            pwl.read_vectors(write(tmp_path, text))
    with pytest.raises(FileNotFoundError):
        pwl.read_vectors(str(tmp_path / "missing.vec"))
