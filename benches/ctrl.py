#!/usr/bin/env python3
"""channel_ctrl's self-checking testbench and reset test in Icarus, printing their figures."""

import os
import re
import subprocess
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_figures as tf  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = ["rtl/channel_ctrl.sv", "model/channel_model.sv", "tb/channel_ctrl_tb.sv"]
RESET_TESTBENCH = ["rtl/channel_ctrl.sv", "tb/channel_ctrl_reset_tb.sv"]
COMPILE_SECONDS = 120
RUN_SECONDS = 600

# Test stimuli, not measured figures: binary trim cells of 0.5 mV a code and a 0.25 mV half
# cell, the same in both forced paths and at all three free-steering levels, so code 16 adds
# 8 mV. An amplifier offset is given in trim steps as the error left at code 16, once for each
# forced path, and free steering takes the mean of the two.
STEP_MV = 0.5
HALF_MV = 0.25
MIDSCALE = 16
TOP_CODE = 31

# Offsets and comparator offsets that put a trial code within this of a trip point make the
# decision a rounding question, so a case must keep clear of them.
TIE_MV = 1e-6

# the lines suite's offsets, whose mean code 16 with the half cell trims exactly
LINES_OFFSET_N_STEPS = 1.5
LINES_OFFSET_P_STEPS = -2.5
LINES_ERROR_LIMIT_MV = 1e-3

# name, N path offset (steps), P path offset (steps), comparator offset (mV), error limit (mV) or None
SEARCH_CASES = [
    ("fraction_plus_0p1", 5.1, 1.1, 0.0, STEP_MV / 2),
    ("fraction_plus_0p5", 5.5, 1.5, 0.0, STEP_MV / 2),
    ("fraction_plus_0p9", 5.9, 1.9, 0.0, STEP_MV / 2),
    ("fraction_minus_0p1", -1.1, -5.1, 0.0, STEP_MV / 2),
    ("fraction_minus_0p5", -1.5, -5.5, 0.0, STEP_MV / 2),
    ("fraction_minus_0p9", -1.9, -5.9, 0.0, STEP_MV / 2),
    ("comparator_plus", 3.3, -0.7, 1.2, STEP_MV / 2),
    ("comparator_minus", -0.7, -4.7, -1.2, STEP_MV / 2),
    ("split_plus", 5.1, 1.7, 0.1, STEP_MV / 2),
    ("split_minus", 5.1, 1.7, -0.1, STEP_MV / 2),
    ("split_reversed", 1.7, 5.1, 0.1, STEP_MV / 2),
    ("saturated_high", 22.0, 18.0, 0.0, None),
    ("saturated_low", -18.0, -22.0, 0.0, None),
    ("saturated_n_only", 18.3, 14.3, 0.0, None),
    ("saturated_p_only", -12.7, -16.7, 0.0, None),
]

FIGURE_NAMES = ("failures", "unknown_outputs")
FIGURE_START = re.compile(r"^\s*(" + "|".join(FIGURE_NAMES) + r")\b")
FIGURE_LINE = re.compile(r"^(" + "|".join(FIGURE_NAMES) + r") = (\d+)$")
SIMULATOR_FAILURE = re.compile(r"\b(FATAL|ERROR)\b|\$fatal")


class CtrlError(Exception):
    pass


def parse_figures(text, names):
    """The figures in names, each printed exactly once as 'name = N' with N a whole number.

    A line that starts with a figure's name and does not read that way fails, as does a figure
    printed twice, one missing, or one that this run should not print.
    """
    figures = {}
    for line in text.splitlines():
        if not FIGURE_START.match(line):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise CtrlError(f"unparsed figure line: {line.strip()!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in names:
            raise CtrlError(f"{name} printed by a run that should not print it")
        if name in figures:
            raise CtrlError(f"{name} printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise CtrlError("missing figure " + ", ".join(missing))
    return figures


def run_figures(text, returncode, names):
    """A simulator run's figures; a non-zero exit, $fatal or an ERROR line voids them."""
    failure = SIMULATOR_FAILURE.search(text)
    if failure:
        raise CtrlError(f"the simulator reported {failure.group(0)!r}")
    if returncode != 0:
        raise CtrlError(f"exited with {returncode}")
    return parse_figures(text, names)


class Search(NamedTuple):
    first_code: int
    second_code: int
    passes: int
    state: int


def pass_code(errors_mv, trip_mv, keep):
    """The code a pass ends at: the largest whose error the comparator keeps, or 0 if none."""
    if np.any(np.abs(errors_mv - trip_mv) < TIE_MV):
        raise CtrlError(f"a trial code lies on the comparator's trip point at {trip_mv:g} mV")
    kept = np.flatnonzero(keep(errors_mv, trip_mv))
    return int(kept.max()) if kept.size else 0


def expected_search(offset_n_steps, offset_p_steps, comparator_mv):
    """Pass codes, pass count and held half steps for ideal cells, from the comparator's trip points.

    Pass 1 runs on the N path and keeps the largest code whose error lies at or below minus the
    comparator's offset. Pass 2 runs on the P path with the inputs exchanged and keeps the largest
    whose error lies below plus that offset. A pass that ends at either end is run again on the
    same path, and the held state is c1 + c2 + 1.
    """
    if not np.all(np.isfinite([offset_n_steps, offset_p_steps, comparator_mv])):
        raise CtrlError(f"offsets {offset_n_steps}, {offset_p_steps} steps and {comparator_mv} mV are not all numbers")
    codes = np.arange(TOP_CODE + 1)
    first_code = pass_code((offset_n_steps + codes - MIDSCALE) * STEP_MV, -comparator_mv, np.less_equal)
    second_code = pass_code((offset_p_steps + codes - MIDSCALE) * STEP_MV, comparator_mv, np.less)
    passes = 2 + sum(code in (0, TOP_CODE) for code in (first_code, second_code))
    return Search(first_code, second_code, passes, first_code + second_code + 1)


def stimulus_lines(offset_n_steps, offset_p_steps, comparator_mv):
    """The model's forced-path file and free-steering file, as lines."""
    path_base = (np.array([offset_n_steps, offset_p_steps], dtype=float) - MIDSCALE) * STEP_MV
    if not np.all(np.isfinite(path_base)) or not np.isfinite(comparator_mv):
        raise CtrlError("a stimulus offset is not a number")
    cells = [STEP_MV * 2 ** bit for bit in range(5)] + [HALF_MV]
    path_lines = tf.path_parameter_lines(path_base, np.array([[cell] * 2 for cell in cells]),
                                         (-comparator_mv, comparator_mv))
    free_lines = tf.parameter_lines(np.full(3, path_base.mean()), np.array([[cell] * 3 for cell in cells]))
    return path_lines, free_lines


def parameter_files(folder, name, offset_n_steps, offset_p_steps, comparator_mv):
    """Plusargs naming both of the model's files, written into folder."""
    plusargs = []
    for kind, lines in zip(("path", "channel"), stimulus_lines(offset_n_steps, offset_p_steps, comparator_mv)):
        path = os.path.join(folder, f"stimulus_{name}_{kind}.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        plusargs.append(f"+{kind}_parameters={path}")
    return plusargs


def expectation_plusargs(search):
    return [f"+expected_passes={search.passes}", f"+expected_state={search.state}",
            f"+expected_first_code={search.first_code}", f"+expected_second_code={search.second_code}"]


def run(command, folder, seconds, log_name):
    log_path = os.path.join(folder, log_name)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise CtrlError(f"{command[0]} ran past {seconds} s") from None
    except OSError as error:
        raise CtrlError(f"{command[0]}: {error}") from None
    text = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(text)
    return text, result.returncode, log_path


def compile_bench(folder, sources, top):
    image = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + [os.path.join(ROOT, name) for name in sources]
    text, returncode, log_path = run(command, folder, COMPILE_SECONDS, top + "_iverilog.log")
    if returncode != 0:
        raise CtrlError(f"iverilog exited with {returncode}, see {log_path}")
    return image


def simulate(folder, image, name, plusargs, names):
    text, returncode, log_path = run(["vvp", "-N", image] + plusargs, folder, RUN_SECONDS, name + ".log")
    try:
        figures = run_figures(text, returncode, names)
    except CtrlError as error:
        raise CtrlError(f"{name}: {error}, see {log_path}") from None
    for line in text.splitlines():
        if line.startswith(("ctrl: case", "ctrl: FAIL", "ctrl: known")):
            print(line, file=sys.stderr)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CtrlError("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)

    bench = compile_bench(folder, TESTBENCH, "channel_ctrl_tb")
    reset_bench = compile_bench(folder, RESET_TESTBENCH, "channel_ctrl_reset_tb")

    search = expected_search(LINES_OFFSET_N_STEPS, LINES_OFFSET_P_STEPS, 0.0)
    plusargs = parameter_files(folder, "lines", LINES_OFFSET_N_STEPS, LINES_OFFSET_P_STEPS, 0.0)
    plusargs += ["+suite=lines", f"+error_limit_mv={LINES_ERROR_LIMIT_MV}"] + expectation_plusargs(search)
    failures = simulate(folder, bench, "lines", plusargs, ["failures"])["failures"]

    for name, offset_n_steps, offset_p_steps, comparator_mv, limit_mv in SEARCH_CASES:
        search = expected_search(offset_n_steps, offset_p_steps, comparator_mv)
        plusargs = parameter_files(folder, name, offset_n_steps, offset_p_steps, comparator_mv)
        plusargs += ["+suite=search", f"+case_name={name}"] + expectation_plusargs(search)
        if limit_mv is not None:
            plusargs.append(f"+error_limit_mv={limit_mv}")
        failures += simulate(folder, bench, name, plusargs, ["failures"])["failures"]

    unknown = simulate(folder, reset_bench, "reset", [], ["unknown_outputs"])["unknown_outputs"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except CtrlError as error:
        print(f"ctrl: {error}", file=sys.stderr)
        sys.exit(1)
