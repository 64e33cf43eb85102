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
    assert ctrl.expected_search(3.1, 3.1, 0.0) == (12, 12, 2, 25)
    assert ctrl.expected_search(20.0, 20.0, 0.0) == (0, 0, 4, 1)
    assert ctrl.expected_search(-20.0, -20.0, 0.0) == (31, 31, 4, 63)
    assert ctrl.expected_search(1.3, 1.3, 1.2) == (12, 17, 2, 30)


def test_search_follows_the_paths():
    # N at 5.1 and P at 1.7 steps, 0.1 mV: pass 1 keeps code <= 10.7 and pass 2 code < 14.5;
    # with the paths exchanged the held state moves by half a step
    assert ctrl.expected_search(5.1, 1.7, 0.1) == (10, 14, 2, 25)
    assert ctrl.expected_search(1.7, 5.1, 0.1) == (14, 11, 2, 26)
    assert ctrl.expected_search(5.1, 1.7, -0.1) == (11, 14, 2, 26)


def test_search_comparator_scale():
    # 1.2 mV is 2.4 steps; taken as 2.4 mV the pass codes move although the mean barely does
    assert ctrl.expected_search(3.3, -0.7, 1.2) == (10, 19, 2, 30)
    assert ctrl.expected_search(3.3, -0.7, 2.4) == (7, 21, 2, 29)


def test_one_saturated_pass():
    assert ctrl.expected_search(18.3, 14.3, 0.0) == (0, 1, 3, 2)
    assert ctrl.expected_search(-12.7, -16.7, 0.0) == (28, 31, 3, 60)


@pytest.mark.parametrize("offsets", [(float("nan"), 1.0, 0.0), (1.0, float("inf"), 0.0), (1.0, 1.0, float("nan"))])
def test_search_without_a_number_fails(offsets):
    with pytest.raises(ctrl.CtrlError, match="not all numbers"):
        ctrl.expected_search(*offsets)


def test_search_on_a_trip_point_fails():
    # P at 14 steps puts code 2 exactly on the trip point
    with pytest.raises(ctrl.CtrlError, match="trip point"):
        ctrl.expected_search(14.3, 14.0, 0.0)
    with pytest.raises(ctrl.CtrlError, match="trip point"):
        ctrl.expected_search(4.4, 1.3, 0.3)


def test_cases_trim_within_their_limits():
    for name, offset_n, offset_p, comparator_mv, limit_mv in ctrl.SEARCH_CASES:
        search = ctrl.expected_search(offset_n, offset_p, comparator_mv)
        error_mv = ((offset_n + offset_p) / 2 + search.state / 2 - ctrl.MIDSCALE) * ctrl.STEP_MV
        assert limit_mv is None or abs(error_mv) < limit_mv, name
    search = ctrl.expected_search(ctrl.LINES_OFFSET_N_STEPS, ctrl.LINES_OFFSET_P_STEPS, 0.0)
    lines_offset = (ctrl.LINES_OFFSET_N_STEPS + ctrl.LINES_OFFSET_P_STEPS) / 2
    assert (lines_offset + search.state / 2 - ctrl.MIDSCALE) * ctrl.STEP_MV == 0.0


def test_stimulus_known_answer():
    path_lines, free_lines = ctrl.stimulus_lines(5.1, 1.7, 0.1)
    cells = [("trim0", 0.5), ("trim1", 1.0), ("trim2", 2.0), ("trim3", 4.0), ("trim4", 8.0), ("half", 0.25)]
    expected_path = []
    for side, offset_mv in (("n", -5.45), ("p", -7.15)):
        expected_path.append((f"offset_1v6_{side}_mv", offset_mv))
        expected_path += [(f"{cell}_1v6_{side}_mv", value) for cell, value in cells]
    expected_path += [("comparator_offset_swap_low_mv", 0.1), ("comparator_offset_swap_high_mv", 0.1)]
    expected_free = [(f"offset_{level}_mv", -6.3) for level in ("0v7", "1v6", "2v5")]
    expected_free += [(f"{cell}_{level}_mv", value) for cell, value in cells for level in ("0v7", "1v6", "2v5")]
    for lines, expected in ((path_lines, expected_path), (free_lines, expected_free)):
        pairs = [line.split() for line in lines]
        assert [name for name, _ in pairs] == [name for name, _ in expected]
        assert [float(value) for _, value in pairs] == pytest.approx([value for _, value in expected], abs=1e-9)


def test_stimulus_without_a_number_fails():
    with pytest.raises(ctrl.CtrlError, match="not a number"):
        ctrl.stimulus_lines(1.0, float("nan"), 0.0)


def test_parameter_files(tmp_path):
    plusargs = ctrl.parameter_files(str(tmp_path), "split", 5.1, 1.7, 0.1)
    assert plusargs == [f"+path_parameters={tmp_path}/stimulus_split_path.txt",
                        f"+channel_parameters={tmp_path}/stimulus_split_channel.txt"]
    path_lines, free_lines = ctrl.stimulus_lines(5.1, 1.7, 0.1)
    assert (tmp_path / "stimulus_split_path.txt").read_text() == "\n".join(path_lines) + "\n"
    assert (tmp_path / "stimulus_split_channel.txt").read_text() == "\n".join(free_lines) + "\n"


def test_expectation_plusargs():
    assert ctrl.expectation_plusargs(ctrl.Search(10, 14, 2, 25)) == [
        "+expected_passes=2", "+expected_state=25", "+expected_first_code=10", "+expected_second_code=14"]


# These compile the bench in Icarus, so they fail where it is missing.
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("ctrl"))
    return folder, ctrl.compile_bench(folder, ctrl.TESTBENCH, "channel_ctrl_tb")


def search_plusargs(folder, name, offsets=(5.1, 1.7, 0.1), expected_offsets=None):
    search = ctrl.expected_search(*(expected_offsets or offsets))
    plusargs = ctrl.parameter_files(folder, name, *offsets)
    return plusargs + ["+suite=search", f"+case_name={name}"] + ctrl.expectation_plusargs(search)


def test_bench_search_passes(bench):
    folder, image = bench
    assert ctrl.simulate(folder, image, "split", search_plusargs(folder, "split"), ["failures"]) == {"failures": 0}


def test_bench_counts_exchanged_paths(bench):
    # the model given the paths the other way round: the pass codes and the held state must fail
    folder, image = bench
    plusargs = search_plusargs(folder, "exchanged", (1.7, 5.1, 0.1), (5.1, 1.7, 0.1))
    assert ctrl.simulate(folder, image, "exchanged", plusargs, ["failures"])["failures"] >= 3


def test_bench_without_expectations_fails(bench):
    folder, image = bench
    plusargs = [arg for arg in search_plusargs(folder, "no_expectation") if not arg.startswith("+expected_second_code")]
    with pytest.raises(ctrl.CtrlError, match="FATAL"):
        ctrl.simulate(folder, image, "no_expectation", plusargs, ["failures"])


def test_bench_with_garbled_path_file_fails(bench):
    folder, image = bench
    plusargs = search_plusargs(folder, "garbled")
    path_file = os.path.join(folder, "stimulus_garbled_path.txt")
    with open(path_file) as handle:
        lines = handle.read().splitlines()
    with open(path_file, "w") as handle:
        handle.write("\n".join(lines[7:14] + lines[:7] + lines[14:]) + "\n")
    with pytest.raises(ctrl.CtrlError, match="FATAL"):
        ctrl.simulate(folder, image, "garbled", plusargs, ["failures"])


def test_main_needs_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ctrl.CtrlError, match="SIGNOFF_DIR"):
        ctrl.main()
