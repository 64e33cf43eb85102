"""Whole lines on the channel model under channel_ctrl, in Icarus."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim_figures as tf  # noqa: E402
import trim_mismatch as tm  # noqa: E402

SOURCES = ("rtl/channel_ctrl.sv", "model/channel_model.sv", "model/lines_tb.sv")
OUT_NAME = re.compile(r"^out_(\d+)_uv$")


def line_outputs(figures, codes):
    """Each code's output (V) from the bench's out_CODE_uv figures, which must be exactly the codes run."""
    outputs = {}
    for name, value in figures.items():
        match = OUT_NAME.match(name)
        if match:
            outputs[int(match.group(1))] = value * 1e-6
    if sorted(outputs) != sorted(codes):
        missing = sorted(set(codes) - set(outputs))
        extra = sorted(set(outputs) - set(codes))
        raise tf.TrimError(f"model lines: missing codes {missing[:8]}, unexpected codes {extra[:8]}")
    return outputs


def run_lines(folder, codes, files, trim_state=None, name="lines"):
    """Outputs (V) by code and the bench's other figures, for lines of the given codes."""
    if len(set(codes)) != len(codes):
        raise tf.TrimError("a code repeats in the model's lines")
    codes_path = tm.write(folder, f"{name}_codes.txt", "".join(f"{code}\n" for code in codes))
    image = os.path.join(folder, f"{name}.vvp")
    tm.run(["iverilog", "-g2012", "-Wall", "-o", image] + [os.path.join(ROOT, source) for source in SOURCES],
           folder, tm.ICARUS_SECONDS, f"{name}_iverilog.log")
    arguments = ["vvp", "-N", image, f"+channel_parameters={files['channel']}",
                 f"+path_parameters={files['path']}", f"+line_parameters={files['line']}", f"+codes={codes_path}"]
    if trim_state is not None:
        arguments.append(f"+trim_state={trim_state}")
    text = tm.run(arguments, folder, tm.ICARUS_SECONDS, f"{name}_vvp.log")
    if tm.VVP_FAILURE.search(text):
        raise tf.TrimError(f"the model's lines failed, see {name}_vvp.log")
    figures = tf.parse_figures(text, "tb:")
    return line_outputs(figures, codes), figures
