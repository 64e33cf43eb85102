import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ctrl  # noqa: E402

BENCH_TEXT = """channel_model: no +line_parameters, so pedestal, weights and settling are ideal
ctrl: case every_code
ctrl: FAIL every_code: code 6: hold 0 on edge 8 of the line, expected to rise on edge 8
ctrl: known misses track_time, 2 of the failures
failures = 3
"""


def test_known_answer():
    assert ctrl.run_figures(BENCH_TEXT, 0, ["failures"]) == {"failures": 3}


def test_missing_figure_fails():
    text = BENCH_TEXT.replace("failures = 3\n", "")
    with pytest.raises(ctrl.CtrlError, match="missing"):
        ctrl.run_figures(text, 0, ["failures"])


@pytest.mark.parametrize("line", ["failures = three", "failures = 3 4", "failures=3", "failures = -3",
                                  "unknown_outputs = 0.5"])
def test_garbled_line_fails(line):
    text = BENCH_TEXT.replace("failures = 3", line) + "unknown_outputs = 0\n"
    with pytest.raises(ctrl.CtrlError, match="unparsed"):
        ctrl.run_figures(text, 0, ["failures", "unknown_outputs"])


def test_duplicate_fails():
    with pytest.raises(ctrl.CtrlError, match="twice"):
        ctrl.run_figures(BENCH_TEXT + "failures = 3\n", 0, ["failures"])


def test_figure_from_the_wrong_run_fails():
    with pytest.raises(ctrl.CtrlError, match="should not"):
        ctrl.run_figures(BENCH_TEXT + "unknown_outputs = 0\n", 0, ["failures"])


def test_fatal_fails():
    text = BENCH_TEXT + "FATAL: tb/channel_ctrl_tb.sv:390: channel_ctrl_tb: no +suite=lines\n       Time: 0\n"
    with pytest.raises(ctrl.CtrlError, match="FATAL"):
        ctrl.run_figures(text, 1, ["failures"])
    with pytest.raises(ctrl.CtrlError, match="FATAL"):
        ctrl.run_figures(text, 0, ["failures"])


def test_exit_code_fails():
    with pytest.raises(ctrl.CtrlError, match="exited"):
        ctrl.run_figures(BENCH_TEXT, 1, ["failures"])


def test_error_line_fails():
    with pytest.raises(ctrl.CtrlError, match="ERROR"):
        ctrl.run_figures("ERROR: tb.sv:3: bad\n" + BENCH_TEXT, 0, ["failures"])


def test_search_reference():
    # a target of 12.9 codes truncates to 12 in both passes; 20 steps above midscale saturates low
    assert ctrl.expected_search(3.1, 0.0) == (2, 25)
    assert ctrl.expected_search(20.0, 0.0) == (4, 1)
    assert ctrl.expected_search(-20.0, 0.0) == (4, 63)
    assert ctrl.expected_search(1.3, 1.2) == (2, 30)


def test_main_needs_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ctrl.CtrlError, match="SIGNOFF_DIR"):
        ctrl.main()
