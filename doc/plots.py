#!/usr/bin/env python3
"""Datasheet curves from a finished sign-off run: python3 doc/plots.py RUN_FOLDER OUT_FOLDER"""

import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import line_vectors  # noqa: E402
import measure_lines  # noqa: E402
import model_figures  # noqa: E402
import run as model_run  # noqa: E402
import trim_figures  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "camstair.limits.toml")
GENERATOR = "doc/plots.py"
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 4.5, 100
MAX_BYTES = 60_000

TRIM_BITS = ("v(xch.trim4_q)", "v(xch.trim3_q)", "v(xch.trim2_q)", "v(xch.trim1_q)", "v(xch.trim0_q)")
HALF_BIT = "v(xch.half_q)"
STRIPE_LINES = (0, 1, 2, 3)
BAR_LINES = (4, 5, 6, 7)
CALIBRATION_US = 25.0
BAR_LEAD_US = 1.2
LOOP_LEVELS = (("1", "0.4 V"), ("2", "1.6 V"), ("3", "2.8 V"))
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class PlotError(Exception):
    pass


# inputs

def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    return path


def read_text(path):
    with open(need_file(path)) as handle:
        return handle.read()


def corner_order():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def spec_row(row):
    with open(LIMITS, "rb") as handle:
        for spec in tomllib.load(handle)["spec"]:
            if spec["name"] == row:
                return spec
    raise PlotError(f"{LIMITS} has no row {row}")


def limit(row, bound="max"):
    spec = spec_row(row)
    if bound not in spec:
        raise PlotError(f"{LIMITS} gives no {bound} for row {row}")
    return float(spec[bound])


def check_seeds(samples, corners, count):
    """Every corner of the row must hold exactly the seeds 1 to count."""
    for corner in corners:
        seeds = sorted(samples.get(corner, {}))
        if seeds != list(range(1, count + 1)):
            raise PlotError(f"{corner} has seeds {seeds[:3]}...{seeds[-2:]} ({len(seeds)}), not 1 to {count}"
                            if seeds else f"no samples of {corner}")


def sort_corners(names):
    order = corner_order()
    return sorted(names, key=lambda name: (order.index(name) if name in order else len(order), name))


def corner_folders(run_folder, bench):
    """Corner name to folder, for a bench's runs without mismatch samples."""
    bench_folder = os.path.join(run_folder, "spec", bench)
    if not os.path.isdir(bench_folder):
        raise PlotError(f"missing {bench_folder}")
    folders = {name: os.path.join(bench_folder, name) for name in os.listdir(bench_folder)
               if os.path.isdir(os.path.join(bench_folder, name)) and not SAMPLE_FOLDER.match(name)}
    if not folders:
        raise PlotError(f"no corner runs in {bench_folder}")
    return {name: folders[name] for name in sort_corners(folders)}


def sample_folders(run_folder, bench):
    """Corner name to {seed: folder}, for a bench's mismatch samples."""
    bench_folder = os.path.join(run_folder, "spec", bench)
    if not os.path.isdir(bench_folder):
        raise PlotError(f"missing {bench_folder}")
    samples = {}
    for name in os.listdir(bench_folder):
        match = SAMPLE_FOLDER.match(name)
        if match:
            samples.setdefault(match.group(1), {})[int(match.group(2))] = os.path.join(bench_folder, name)
    if not samples:
        raise PlotError(f"no sample runs in {bench_folder}")
    return {corner: dict(sorted(samples[corner].items())) for corner in sort_corners(samples)}


def read_values(path):
    """Rows of values.csv as (row, where, value, unit)."""
    rows = []
    with open(need_file(path), newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise PlotError(f"{path}:{number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {fields[2]}")
            rows.append((fields[0], fields[1], value, fields[3]))
    return rows


def row_by_corner(rows, row):
    values = {where: value for name, where, value, _ in rows if name == row and " " not in where}
    if not values:
        raise PlotError(f"values.csv has no row {row} by corner")
    return values


def worst(values, largest=True):
    """The key of the largest (or smallest) value; the first one met wins a tie."""
    if not values:
        raise PlotError("no values to pick the worst from")
    pick = None
    for key, value in values.items():
        if not math.isfinite(value):
            raise PlotError(f"{key}: {value} is not a number")
        if pick is None or (value > values[pick] if largest else value < values[pick]):
            pick = key
    return pick


def printed_figures(path):
    """Every 'name = number' line of a bench's output; a repeated name fails."""
    figures = {}
    for line in read_text(path).splitlines():
        match = trim_figures.FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} = {text}")
        if name in figures:
            raise PlotError(f"{path}: {name} printed twice")
        figures[name] = value
    return figures


def needed(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path} prints no {name}")
    return figures[name]


def model_outputs(path):
    """Line-end outputs (V) by code from the model's 'tb: out_CODE_uv = N' lines."""
    try:
        figures = trim_figures.parse_figures(read_text(path), "tb:")
        return model_run.line_outputs(figures, range(model_figures.CODES))
    except trim_figures.TrimError as error:
        raise PlotError(f"{path}: {error}") from None


def waves(path):
    try:
        return measure_lines.read_waves(need_file(path))
    except measure_lines.MeasureError as error:
        raise PlotError(str(error)) from None


def column(data, name, path):
    if name not in data:
        raise PlotError(f"{path} has no column {name}")
    return data[name]


def trim_code(data, path="patterns.dat"):
    """The trim state in half steps (2*code + half) at every time point, from the trim bits
    against half the final vddd; trim4 is the MSB."""
    threshold = 0.5 * column(data, "v(vddd)", path)[-1]
    if threshold <= 0:
        raise PlotError(f"{path}: vddd ends at {2 * threshold} V")
    code = np.zeros(len(data["time"]), dtype=int)
    for name in TRIM_BITS:
        code = 2 * code + (column(data, name, path) > threshold)
    return 2 * code + (column(data, HALF_BIT, path) > threshold)


def line_errors(data, lines, indices):
    """Each chosen line's line-end error (mV) as the patterns bench judges it."""
    try:
        figures = measure_lines.line_figures(data, lines)
    except measure_lines.MeasureError as error:
        raise PlotError(str(error)) from None
    return {index: figures[f"line{index}_error_mv"] for index in indices}


def pattern_lines():
    sched, _ = line_vectors.build(line_vectors.PROGRAMS["patterns"])
    return sched.lines


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 10, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8,
                         "lines.linewidth": 1.0})
    return plt


def figure(plt, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(plt, fig, out_folder, name, run_folder):
    from PIL import Image, PngImagePlugin

    path = os.path.join(out_folder, f"{name}.png")
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # a palette of 256 colours keeps the antialiased lines and halves the file
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    text = PngImagePlugin.PngInfo()
    text.add_text("Comment", f"generated by {GENERATOR} from {run_folder}")
    image.save(path, optimize=True, pnginfo=text)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def corner_style(corner, worst_corner):
    label = f"{corner} (worst)" if corner == worst_corner else corner
    return {"label": label, "linewidth": 1.6 if corner == worst_corner else 0.9}


def plot_linearity(plt, run_folder, out_folder):
    curves = {}
    for corner, folder in corner_folders(run_folder, "linearity").items():
        try:
            curves[corner] = model_figures.curves(model_outputs(os.path.join(folder, "lines_vvp.log")))
        except model_figures.FigureError as error:
            raise PlotError(f"{folder}: {error}") from None
    worst_corner = worst({corner: float(np.max(np.abs(inl))) for corner, (_, inl, _, _) in curves.items()})
    codes = np.arange(model_figures.CODES)

    fig = plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    grid = fig.add_gridspec(2, 2)
    output = fig.add_subplot(grid[:, 0])
    inl_axis = fig.add_subplot(grid[0, 1])
    dnl_axis = fig.add_subplot(grid[1, 1], sharex=inl_axis)
    for corner, (volts, inl, dnl, _) in curves.items():
        style = corner_style(corner, worst_corner)
        output.plot(codes, volts, **style)
        inl_axis.plot(codes, inl, **style)
        dnl_axis.plot(codes[1:], dnl, **style)
    output.plot(codes, [measure_lines.ideal_volts(code) for code in codes], "k:", label="ideal")
    output.set(xlabel="code", ylabel="output (V)", title="Line-end output (model)", xlim=(0, 255))
    output.legend()
    inl_axis.set(ylabel="INL (LSB)", title="Against the line through codes 0 and 255")
    dnl_axis.set(xlabel="code", ylabel="DNL (LSB)", xlim=(0, 255))
    inl_axis.legend()
    save(plt, fig, out_folder, "linearity", run_folder)


def plot_patterns(plt, run_folder, out_folder):
    folders = corner_folders(run_folder, "patterns")
    if "tt" not in folders:
        raise PlotError(f"missing {os.path.join(run_folder, 'spec', 'patterns', 'tt')}")
    lines = pattern_lines()
    records = {corner: waves(os.path.join(folder, "patterns.dat")) for corner, folder in folders.items()}

    # H-stripe at tt
    data = records["tt"]
    time_us = data["time"] * 1e6
    start, stop = lines[STRIPE_LINES[0]].load_ns * 1e-3, lines[STRIPE_LINES[-1]].end_ns * 1e-3
    shown = (time_us >= start) & (time_us <= stop)
    fig, axis = figure(plt)
    axis.plot(time_us[shown], column(data, "v(vrn)", "patterns.dat")[shown], color="0.7", label="Vr(n) bus")
    axis.plot(time_us[shown], data["v(out)"][shown], color="C0", label="out")
    for index in STRIPE_LINES:
        line = lines[index]
        ideal = measure_lines.ideal_volts(line.code)
        axis.hlines(ideal, line.last_hold_ns * 1e-3, line.end_ns * 1e-3, colors="k", linestyles="--", linewidth=0.8)
        axis.plot(line.judge_ns * 1e-3, np.interp(line.judge_ns * 1e-3, time_us, data["v(out)"]), "rx")
    axis.plot([], [], "k--", label="ideal level")
    axis.plot([], [], "rx", label="judged")
    axis.set(xlabel="time (us)", ylabel="voltage (V)", xlim=(start, stop),
             title="H-stripe lines, codes 0, 255, 0, 255 (tt, extracted core)")
    axis.legend(loc="center right")
    save(plt, fig, out_folder, "hstripe", run_folder)

    # H-bar line ends at every corner, against each line's ideal level
    bound = limit("function")
    errors = {corner: max(line_errors(record, lines, BAR_LINES).values()) for corner, record in records.items()}
    worst_corner = worst(errors)
    fig, axes = figure(plt, 1, len(BAR_LINES), sharey=True)
    for axis, index in zip(axes, BAR_LINES):
        line = lines[index]
        hold_us = line.last_hold_ns * 1e-3
        ideal = measure_lines.ideal_volts(line.code)
        for corner, record in records.items():
            time_us = record["time"] * 1e6
            shown = (time_us >= hold_us - BAR_LEAD_US) & (time_us <= line.end_ns * 1e-3)
            axis.plot(time_us[shown] - hold_us, (record["v(out)"][shown] - ideal) * 1e3,
                      **corner_style(corner, worst_corner))
        axis.axhline(0, color="k", linestyle="--", linewidth=0.8)
        axis.axvline((line.judge_ns - line.last_hold_ns) * 1e-3, color="r", linestyle=":", linewidth=0.8)
        axis.set(title=f"code {line.code} ({ideal * 1e3:.2f} mV)", xlabel="after last hold (us)")
        axis.title.set_fontsize(9)
    axes[0].set(ylabel="out less ideal (mV)", ylim=(-bound, bound))
    axes[0].legend(loc="lower left")
    fig.suptitle(f"H-bar line ends (extracted core), judged at the dotted line, limit {bound:g} mV", fontsize=10)
    save(plt, fig, out_folder, "hbar", run_folder)


def plot_calibration(plt, run_folder, out_folder):
    folders = corner_folders(run_folder, "patterns")
    if "tt" not in folders:
        raise PlotError(f"missing {os.path.join(run_folder, 'spec', 'patterns', 'tt')}")
    path = os.path.join(folders["tt"], "patterns.dat")
    data = waves(path)
    code = trim_code(data, path)
    time_us = data["time"] * 1e6
    shown = time_us <= CALIBRATION_US

    fig, (levels, trim) = figure(plt, 2, 1, sharex=True, height_ratios=(3, 2))
    levels.plot(time_us[shown], column(data, "v(vddd)", path)[shown], label="vddd")
    levels.plot(time_us[shown], data["v(out)"][shown], label="out")
    levels.plot(time_us[shown], column(data, "v(cal_done)", path)[shown], label="cal_done")
    levels.plot(time_us[shown], column(data, "v(ibias_trim)", path)[shown], label="ibias_trim")
    levels.plot(time_us[shown], column(data, measure_lines.TRIM_GATE, path)[shown], label="trim DAC gates")
    done_s = measure_lines.first_rise(data, "v(cal_done)", 0.5 * data["v(vddd)"][-1])
    if done_s is None:
        raise PlotError(f"{path}: cal_done never rises")
    levels.annotate(f"cal_done at {done_s * 1e6:.2f} us", (done_s * 1e6, 0.9), xytext=(-8, 0),
                    textcoords="offset points", ha="right", fontsize=8)
    levels.set(ylabel="voltage (V)", ylim=(-0.1, 3.0), title="Calibration from power-up (tt, extracted core)")
    levels.legend(loc="upper right", ncol=5, fontsize=8)
    trim.step(time_us[shown], code[shown], where="post", color="C3")
    trim.set(xlabel="time (us)", ylabel="trim state\n(2 x code + half)", xlim=(0, CALIBRATION_US), ylim=(-2, 65))
    trim.set_yticks([0, 16, 32, 48, 63])
    save(plt, fig, out_folder, "calibration", run_folder)


def sample_errors(folder):
    """Trimmed and pretrim error (mV, worst of the three levels) from one sample's output."""
    path = os.path.join(folder, "command.log")
    figures = printed_figures(path)
    return needed(figures, "trimmed_error_mv", path), needed(figures, "pretrim_error_mv", path)


def plot_trim(plt, run_folder, out_folder):
    samples = sample_folders(run_folder, "trim_mismatch")
    spec = spec_row("trimmed_error")
    check_seeds(samples, spec["corners"], spec["samples"])
    bound = limit("trimmed_error")
    columns = 2 if len(samples) > 1 else 1
    rows = math.ceil(len(samples) / columns)
    fig, axes = figure(plt, rows, columns, sharex=True, sharey=True, squeeze=False)
    for axis, (corner, seeds) in zip(axes.flat, samples.items()):
        errors = np.array([sample_errors(folder) for folder in seeds.values()])
        numbers = list(seeds)
        over = int(np.count_nonzero(errors[:, 0] > bound))
        axis.plot(numbers, errors[:, 1], "s", markerfacecolor="none", color="0.5", label="before trim")
        axis.plot(numbers, errors[:, 0], "o", color="C0", label="trimmed")
        axis.axhline(bound, color="r", linestyle="--", linewidth=0.8, label=f"limit {bound:g} mV")
        axis.set_title(f"{corner}: {over} of {len(numbers)} over", fontsize=9)
    for axis in axes.flat[len(samples):]:
        axis.set_visible(False)
    for axis in axes[:, 0]:
        axis.set_ylabel("error (mV)")
    for axis in axes[-1, :]:
        axis.set_xlabel("seed")
    axes[0, 0].legend(loc="upper left")
    fig.suptitle("Worst error at codes 32, 128 and 224 (search on the model, error on the extracted blocks)", fontsize=10)
    save(plt, fig, out_folder, "trim", run_folder)


def loop_data(folder):
    path = os.path.join(folder, "loop.dat")
    data = waves(path)
    frequency = column(data, "frequency", path)
    curves = {number: (column(data, f"t{number}db", path), column(data, f"t{number}ph", path))
              for number, _ in LOOP_LEVELS}
    return frequency, curves


def plot_loop(plt, run_folder, out_folder):
    folders = corner_folders(run_folder, "loop")
    margins = row_by_corner(read_values(os.path.join(run_folder, "spec", "values.csv")), "phase_margin")
    worst_corner = worst(margins, largest=False)
    shown = ["tt"] + ([worst_corner] if worst_corner != "tt" else [])
    for corner in shown:
        if corner not in folders:
            raise PlotError(f"missing {os.path.join(run_folder, 'spec', 'loop', corner)}")

    fig, (gain, phase) = figure(plt, 2, 1, sharex=True)
    for corner, dash in zip(shown, ("-", "--")):
        frequency, curves = loop_data(folders[corner])
        for color, (number, level) in enumerate(LOOP_LEVELS):
            decibels, degrees = curves[number]
            label = level if corner == "tt" else None
            gain.semilogx(frequency, decibels, dash, color=f"C{color}", label=label)
            phase.semilogx(frequency, degrees, dash, color=f"C{color}")
    styles = ", ".join(f"{corner} {style} ({margins[corner]:.1f} deg margin)"
                       for corner, style in zip(shown, ("solid", "dashed")) if corner in margins)
    gain.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    gain.set(ylabel="loop gain (dB)", title=f"Amplifier loop with the column load (extracted core)\n{styles}")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-270, 10), yticks=[-270, -180, -90, 0])
    gain.legend(loc="lower left", title="input level")
    save(plt, fig, out_folder, "loop", run_folder)


PLOTS = {
    "linearity": plot_linearity,
    "patterns": plot_patterns,
    "calibration": plot_calibration,
    "trim": plot_trim,
    "loop": plot_loop,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="folder left by signoff run, holding spec/")
    parser.add_argument("out_folder")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="make this plot alone (repeatable)")
    args = parser.parse_args(argv)

    run_folder = os.path.normpath(args.run_folder)
    if not os.path.isdir(os.path.join(run_folder, "spec")):
        print(f"plots: missing {os.path.join(run_folder, 'spec')}", file=sys.stderr)
        return 1
    os.makedirs(args.out_folder, exist_ok=True)
    plt = pyplot()
    for name in args.only or PLOTS:
        try:
            PLOTS[name](plt, run_folder, args.out_folder)
        except (PlotError, measure_lines.MeasureError, model_figures.FigureError, trim_figures.TrimError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
