#!/usr/bin/env python3
"""channel_ctrl's self-checking testbench and reset test in Icarus, printing their figures."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_figures as tf  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = ["rtl/channel_ctrl.sv", "model/channel_model.sv", "tb/channel_ctrl_tb.sv"]
RESET_TESTBENCH = ["rtl/channel_ctrl.sv", "tb/channel_ctrl_reset_tb.sv"]
COMPILE_SECONDS = 120
RUN_SECONDS = 600

# Test stimuli, not measured figures: binary trim cells of 0.5 mV a code and a 0.25 mV half
# cell, equal at all three levels, so code 16 adds 8 mV. An amplifier offset is given in trim
# steps as the error left at code 16.
STEP_MV = 0.5
HALF_MV = 0.25
MIDSCALE = 16
TOP_CODE = 31

# the lines suite's offset, which code 16 with the half cell trims exactly
LINES_OFFSET_STEPS = -0.5
LINES_ERROR_LIMIT_MV = 1e-3

# name, amplifier offset (steps), comparator offset (mV), error limit (mV) or None
SEARCH_CASES = [
    ("fraction_plus_0p1", 3.1, 0.0, STEP_MV / 2),
    ("fraction_plus_0p5", 3.5, 0.0, STEP_MV / 2),
    ("fraction_plus_0p9", 3.9, 0.0, STEP_MV / 2),
    ("fraction_minus_0p1", -3.1, 0.0, STEP_MV / 2),
    ("fraction_minus_0p5", -3.5, 0.0, STEP_MV / 2),
    ("fraction_minus_0p9", -3.9, 0.0, STEP_MV / 2),
    ("comparator_plus", 1.3, 1.2, STEP_MV / 2),
    ("comparator_minus", -2.7, -1.2, STEP_MV / 2),
    ("saturated_high", 20.0, 0.0, None),
    ("saturated_low", -20.0, 0.0, None),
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


def expected_search(offset_steps, comparator_mv):
    """Pass count and held half steps for ideal cells, from the comparator's trip points.

    Pass 1 keeps the largest code whose error lies at or below minus the comparator's offset,
    pass 2 (inputs exchanged) the largest whose error lies below plus that offset, and a pass
    that ends at either end is run again.
    """
    codes = np.arange(TOP_CODE + 1)
    error_mv = (offset_steps + codes - MIDSCALE) * STEP_MV
    first = codes[error_mv <= -comparator_mv]
    second = codes[error_mv < comparator_mv]
    first_code = int(first.max()) if first.size else 0
    second_code = int(second.max()) if second.size else 0
    passes = 2 + sum(code in (0, TOP_CODE) for code in (first_code, second_code))
    return passes, first_code + second_code + 1


def parameter_file(folder, name, offset_steps, comparator_mv):
    base = np.full(3, (offset_steps - MIDSCALE) * STEP_MV)
    corrections = np.array([[STEP_MV * 2 ** bit] * 3 for bit in range(5)] + [[HALF_MV] * 3])
    lines = tf.parameter_lines(base, corrections, (-comparator_mv, comparator_mv))
    path = os.path.join(folder, f"stimulus_{name}.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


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

    passes, state = expected_search(LINES_OFFSET_STEPS, 0.0)
    path = parameter_file(folder, "lines", LINES_OFFSET_STEPS, 0.0)
    failures = simulate(folder, bench, "lines", [
        f"+channel_parameters={path}", "+suite=lines", f"+expected_passes={passes}",
        f"+expected_state={state}", f"+error_limit_mv={LINES_ERROR_LIMIT_MV}"], ["failures"])["failures"]

    for name, offset_steps, comparator_mv, limit_mv in SEARCH_CASES:
        passes, state = expected_search(offset_steps, comparator_mv)
        path = parameter_file(folder, name, offset_steps, comparator_mv)
        plusargs = [f"+channel_parameters={path}", "+suite=search", f"+case_name={name}",
                    f"+expected_passes={passes}", f"+expected_state={state}"]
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
