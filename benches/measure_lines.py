#!/usr/bin/env python3
"""Figures of the whole-channel benches, from the waveforms a deck wrote with wrdata."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_vectors  # noqa: E402

LSB_V = 0.009375
ZERO_CODE_V = 0.4
FINAL_GUARD_NS = 5.0


class MeasureError(Exception):
    pass


def ideal_volts(code):
    return ZERO_CODE_V + code * LSB_V


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names for {rows.shape[1] if rows.size else 0} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not numbers")
    names = [name.lower() for name in header]
    waves = {name: rows[:, index] for index, name in enumerate(names)}
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves["time"] = time
    return waves


def wave(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise MeasureError(f"no waveform {name}") from None


def value_at(waves, name, time_s):
    time = waves["time"]
    if not time[0] <= time_s <= time[-1]:
        raise MeasureError(f"{name} wanted at {time_s * 1e6:.3f} us, outside the run")
    return float(np.interp(time_s, time, wave(waves, name)))


def first_rise(waves, name, threshold, after_s=None):
    """Time of the first upward crossing of threshold, interpolated, from after_s if given."""
    time, values = waves["time"], wave(waves, name)
    if after_s is not None:
        if not time[0] <= after_s < time[-1]:
            raise MeasureError(f"{name} wanted from {after_s * 1e6:.3f} us, outside the run")
        later = time > after_s
        time = np.concatenate(([after_s], time[later]))
        values = np.concatenate(([np.interp(after_s, waves["time"], wave(waves, name))], values[later]))
    above = values > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if above[0]:
        raise MeasureError(f"{name} starts above {threshold:.3f} V")
    if crossings.size == 0:
        return None
    i = crossings[0]
    fraction = (threshold - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def line_figures(waves, lines, vddd_name="v(vddd)", done_name="v(cal_done)", out_name="v(out)"):
    """converge_us, line_error_mv and, where a line runs long, settle_error_mv."""
    figures = {}
    vddd_end = wave(waves, vddd_name)[-1]
    done_at = first_rise(waves, done_name, 0.5 * vddd_end)
    if done_at is None:
        raise MeasureError("cal_done never rose")
    figures["converge_us"] = done_at * 1e6

    errors, settles, lags = [], [], []
    for line in lines:
        if line.load_ns * 1e-9 < done_at:
            raise MeasureError(f"line of code {line.code} loaded before cal_done")
        judged = value_at(waves, out_name, line.judge_ns * 1e-9)
        errors.append(abs(judged - ideal_volts(line.code)))
        if line.length_cycles > line_vectors.LINE_CYCLES:
            final = value_at(waves, out_name, (line.end_ns - FINAL_GUARD_NS) * 1e-9)
            settles.append(abs(judged - final))
            lags.append(abs(value_at(waves, out_name, line.last_hold_ns * 1e-9) - ideal_volts(line.code)))
    if not errors:
        raise MeasureError("no line to judge")
    figures["line_error_mv"] = max(errors) * 1e3
    for index, error in enumerate(errors):
        figures[f"line{index}_error_mv"] = error * 1e3
    if settles:
        figures["settle_error_mv"] = max(settles) * 1e3
        figures["hold_lag_mv"] = max(lags) * 1e3
    return figures


HELD_NS = 2.0
GRID_NS = 0.1


def level_figures(time, signal, supply):
    """A logic node's highest level against its supply: held for HELD_NS, and at its peak.

    Coupling through a gate can lift a node above its supply for a fraction of a nanosecond;
    gate stress follows the level that is held, so that is the judged figure."""
    powered = supply > 0.9 * supply[-1]
    if not np.any(powered):
        raise MeasureError("the supply never came up")
    start, stop = time[powered][0], time[-1]
    grid = np.arange(start, stop, GRID_NS * 1e-9)
    window = int(round(HELD_NS / GRID_NS))
    if grid.size <= window:
        raise MeasureError("too short a record for the held level")
    ratio = np.interp(grid, time, signal) / np.interp(grid, time, supply)
    held = np.lib.stride_tricks.sliding_window_view(ratio, window).min(axis=1)
    return {"decision_high_pct": float(held.max()) * 100,
            "decision_peak_pct": float(np.max(signal[powered] / supply[powered])) * 100}


TRIM_LINES = ("v(xch.trim4_q)", "v(xch.trim3_q)", "v(xch.trim2_q)", "v(xch.trim1_q)", "v(xch.trim0_q)",
              "v(xch.half_q)")


def trim_figures(waves, vddd_name="v(vddd)"):
    """The decision's level as a share of vddd."""
    return level_figures(waves["time"], wave(waves, "v(xch.decision)"), wave(waves, vddd_name))


def trim_code_at(waves, time_s, lines=TRIM_LINES, vddd_name="v(vddd)"):
    """2*trim + half from the trim lines, MSB first, and the half line last."""
    vddd_end = wave(waves, vddd_name)[-1]
    code = 0
    for name in lines:
        level = value_at(waves, name, time_s) / vddd_end
        # a line caught between the rails is a broken record or a moving register
        if 0.2 < level < 0.8:
            raise MeasureError(f"{name} at {level * 100:.0f}% of vddd at {time_s * 1e6:.3f} us")
        code = 2 * code + int(level > 0.5)
    return code


RESET_PIN = "rst_n"
HELD_GUARD_NS = 50.0
FINAL_WINDOW_NS = 500.0


def reset_edges_s(sched, pin=RESET_PIN):
    """(fall, rise) of every low stretch of the reset pin in the stimulus, the first fall at 0."""
    level = None
    edges = []
    for time_ns in sorted(sched.events):
        value = sched.events[time_ns].get(pin)
        if value is None or value == level:
            continue
        if level is None and value != 0:
            raise MeasureError(f"{pin} does not start low in the stimulus")
        if value == 0:
            edges.append([time_ns * 1e-9, None])
        else:
            edges[-1][1] = time_ns * 1e-9
        level = value
    if not edges or edges[-1][1] is None:
        raise MeasureError(f"the stimulus never releases {pin}")
    return [tuple(edge) for edge in edges]


def reset_release_s(sched, pin=RESET_PIN):
    """Time at which the stimulus first takes the reset pin from low to high."""
    return reset_edges_s(sched, pin)[0][1]


def calibration_end_s(waves, release_s, done_name="v(cal_done)", vddd_name="v(vddd)"):
    done_at = first_rise(waves, done_name, 0.5 * wave(waves, vddd_name)[-1], after_s=release_s)
    if done_at is None:
        raise MeasureError("cal_done never rose after the reset was released")
    return done_at


def held_trim_code(waves, done_s, until_s=None, lines=TRIM_LINES, vddd_name="v(vddd)"):
    """The trim that calibration held, read just after cal_done rises, and still held at until_s
    (the end of the run unless given)."""
    if until_s is None:
        until_s = waves["time"][-1]
    held = trim_code_at(waves, done_s + HELD_GUARD_NS * 1e-9, lines, vddd_name)
    last = trim_code_at(waves, until_s, lines, vddd_name)
    if held != last:
        raise MeasureError(f"the trim moved from {held} to {last} after cal_done")
    return held


def strobe_times_s(waves, start_s, stop_s, strobe_name="v(xch.strobe_q)", vddd_name="v(vddd)"):
    """Rising edges of the comparator strobe between start_s and stop_s, interpolated."""
    time, values = waves["time"], wave(waves, strobe_name)
    threshold = 0.5 * wave(waves, vddd_name)[-1]
    above = values > threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    edges = time[rises] + (threshold - values[rises]) / (values[rises + 1] - values[rises]) * (time[rises + 1] - time[rises])
    return [float(edge) for edge in edges if start_s <= edge < stop_s]


SEARCH_STROBES = 10
TRIM_GATE = "v(xch.xcore.xtrim.unit_gate)"


def trim_gate_error_mv(waves, release_s, done_s, name=TRIM_GATE):
    """Distance of the trim DAC's unit gates from their final mean at each strobe of the search
    but the first, the largest.

    The first strobe tests mid-scale, where the DAC's two sides differ by half a unit, so the
    scale of its current cannot move that decision."""
    if not waves["time"][0] <= release_s < done_s <= waves["time"][-1]:
        raise MeasureError(f"no calibration window from {release_s * 1e6:.3f} to {done_s * 1e6:.3f} us")
    strobes = strobe_times_s(waves, release_s, done_s)
    if len(strobes) < SEARCH_STROBES:
        raise MeasureError(f"{len(strobes)} strobes in the search, fewer than {SEARCH_STROBES}")
    final = final_mean(waves, name)
    return max(abs(value_at(waves, name, moment) - final) for moment in strobes[1:]) * 1e3


def final_mean(waves, name, window_ns=FINAL_WINDOW_NS):
    time, values = waves["time"], wave(waves, name)
    start = time[-1] - window_ns * 1e-9
    if start < time[0]:
        raise MeasureError(f"the run is shorter than the {window_ns:.0f} ns final window")
    inside = time > start
    span_time = np.concatenate(([start], time[inside]))
    span_values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return float(np.trapezoid(span_values, span_time) / (span_time[-1] - span_time[0]))


def vmid_window(waves, release_s, done_s, name):
    if not waves["time"][0] <= release_s < done_s <= waves["time"][-1]:
        raise MeasureError(f"no calibration window from {release_s * 1e6:.3f} to {done_s * 1e6:.3f} us")
    return final_mean(waves, name)


def vmid_error_mv(waves, release_s, done_s, name="v(xch.xcore.xamp.vmid)"):
    """Distance of vmid from its final mean at the reset release and at cal_done, the larger."""
    final = vmid_window(waves, release_s, done_s, name)
    return max(abs(value_at(waves, name, moment) - final) for moment in (release_s, done_s)) * 1e3


def vmid_swing_mv(waves, release_s, done_s, name="v(xch.xcore.xamp.vmid)"):
    """Largest distance of vmid from its final mean between the reset release and cal_done."""
    final = vmid_window(waves, release_s, done_s, name)
    time, values = waves["time"], wave(waves, name)
    inside = (time > release_s) & (time < done_s)
    ends = [value_at(waves, name, release_s), value_at(waves, name, done_s)]
    window = np.concatenate((ends, values[inside]))
    return float(np.max(np.abs(window - final))) * 1e3


def cal_done_before_reset_pct(waves, release_s, done_name="v(cal_done)", vddd_name="v(vddd)"):
    """Highest level of cal_done before the reset release, as a share of the final vddd."""
    time, values = waves["time"], wave(waves, done_name)
    if not time[0] < release_s <= time[-1]:
        raise MeasureError(f"the reset release at {release_s * 1e6:.3f} us is outside the run")
    before = values[time < release_s]
    highest = max(float(np.max(before)), value_at(waves, done_name, release_s))
    return highest / wave(waves, vddd_name)[-1] * 100


def power_up_figures(waves, sched):
    """The calibration from power-up, and a second one after a later reset where the stimulus
    has it: both held trims, and how far apart they are."""
    edges = reset_edges_s(sched)
    release_s = edges[0][1]
    done_s = calibration_end_s(waves, release_s)
    until_s = edges[1][0] - HELD_GUARD_NS * 1e-9 if len(edges) > 1 else None
    figures = {"held_trim_code": held_trim_code(waves, done_s, until_s),
               "vmid_error_mv": vmid_error_mv(waves, release_s, done_s),
               "vmid_calibration_swing_mv": vmid_swing_mv(waves, release_s, done_s),
               "cal_done_before_reset_pct": cal_done_before_reset_pct(waves, release_s),
               "trim_gate_error_mv": trim_gate_error_mv(waves, release_s, done_s)}
    if len(edges) > 2:
        raise MeasureError("more than one reset after power-up")
    if len(edges) == 2:
        again_s = calibration_end_s(waves, edges[1][1])
        figures["recalibrated_trim_code"] = held_trim_code(waves, again_s)
        figures["trim_recalibration_shift"] = abs(figures["held_trim_code"] - figures["recalibrated_trim_code"])
    return figures


FORCE_LINES = {"n": "v(xch.force_n_q)", "p": "v(xch.force_p_q)"}
MIDSCALE_STATE = 32
FIT_SPAN_STATES = 16
FIT_STATES = 2


def strobe_records(waves, start_s, stop_s, vddd_name="v(vddd)", out_name="v(out)", bus_name="v(vrn)"):
    """(forced path, trim state, out - vrn in volts) at each strobe between start_s and stop_s."""
    vddd_end = wave(waves, vddd_name)[-1]
    records = []
    for moment in strobe_times_s(waves, start_s, stop_s):
        forced = [path for path, name in FORCE_LINES.items() if value_at(waves, name, moment) > 0.5 * vddd_end]
        if len(forced) != 1:
            raise MeasureError(f"{len(forced)} paths forced at the strobe at {moment * 1e6:.3f} us")
        error = value_at(waves, out_name, moment) - value_at(waves, bus_name, moment)
        records.append((forced[0], trim_code_at(waves, moment, vddd_name=vddd_name), error))
    return records


def first_strobe_errors_v(records):
    """For each run of strobes on one forced path, the first strobe's out - vrn against the line
    through the run's later strobes within FIT_SPAN_STATES of mid-scale, at the first strobe's state.

    The first strobe of a pass tests mid-scale right after the path is forced; the later ones
    come after a pass has run on that path for at least one step."""
    runs = []
    for record in records:
        if runs and runs[-1][0][0] == record[0]:
            runs[-1].append(record)
        else:
            runs.append([record])
    errors = []
    for run in runs:
        path, state, first = run[0]
        if state != MIDSCALE_STATE:
            raise MeasureError(f"the {path} pass starts at state {state}, not mid-scale")
        near = [(s, e) for _, s, e in run[1:] if abs(s - state) <= FIT_SPAN_STATES]
        if len({s for s, _ in near}) < FIT_STATES:
            raise MeasureError(f"the {path} pass has fewer than {FIT_STATES} states near mid-scale after its first strobe")
        slope, offset = np.polyfit([s for s, _ in near], [e for _, e in near], 1)
        errors.append((path, first - (offset + slope * state)))
    return errors


def first_strobe_figures(waves, sched):
    """first_strobe_error_mv, the largest distance of a pass's first strobe from its settled
    value over every calibration of the run, and each pass's signed figure."""
    figures = {}
    worst = None
    for index, (_, release_s) in enumerate(reset_edges_s(sched)):
        done_s = calibration_end_s(waves, release_s)
        errors = first_strobe_errors_v(strobe_records(waves, release_s, done_s))
        if [path for path, _ in errors] != ["n", "p"]:
            raise MeasureError(f"calibration {index + 1} ran the passes {[path for path, _ in errors]}, not n then p")
        for path, error in errors:
            figures[f"first_strobe_{index + 1}{path}_mv"] = error * 1e3
            worst = abs(error) if worst is None else max(worst, abs(error))
    figures["first_strobe_error_mv"] = worst * 1e3
    return figures


def idle_figures(waves, line, current_name="i(vdda)", done_name="v(cal_done)", enable_name="v(xch.xcore.cal_en_h)",
                 vddd_name="v(vddd)"):
    """Mean analog supply current between the last hold and the judging instant."""
    start, stop = line.last_hold_ns * 1e-9, line.judge_ns * 1e-9
    vddd_end = wave(waves, vddd_name)[-1]
    if value_at(waves, done_name, start) < 0.5 * vddd_end:
        raise MeasureError("cal_done is low in the averaging window")
    time, current = waves["time"], wave(waves, current_name)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in the averaging window")
    if np.max(wave(waves, enable_name)[inside]) > 0.1:
        raise MeasureError("the comparator is enabled in the averaging window")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    # ngspice gives a source's current flowing into its positive node
    return {"supply_current_ua": -mean * 1e6}


def levels_figures(waves, lines, out_name="v(out)"):
    """quarter_error_mv: each level 01, 10, 11 against its 00 line plus whole quarter steps.
    kickback_mv: code 128 held after a climbing ramp against the same code on still buses."""
    by_code, kick = {}, {}
    for line in lines:
        judged = value_at(waves, out_name, line.judge_ns * 1e-9)
        if line.kind == "quarter":
            by_code[line.code] = judged
        else:
            kick[line.kind] = judged
    figures = {}
    errors = []
    for base in sorted(code for code in by_code if code % 4 == 0):
        for quarter in (1, 2, 3):
            if base + quarter not in by_code:
                raise MeasureError(f"no line for code {base + quarter}")
            step = by_code[base + quarter] - by_code[base]
            error = step - quarter * LSB_V
            figures[f"quarter_{base + quarter}_mv"] = error * 1e3
            errors.append(abs(error))
    if not errors:
        raise MeasureError("no quarter-step lines")
    figures["quarter_error_mv"] = max(errors) * 1e3
    if set(kick) != {"rising", "static"}:
        raise MeasureError("the kickback pair is incomplete")
    figures["kickback_mv"] = abs(kick["rising"] - kick["static"]) * 1e3
    return figures


def span_figures(waves, lines, out_name="v(out)"):
    """level_error_mv: each span line's error against the code-128 line's error, since
    calibration at code 128 removes what the two share."""
    span, references = {}, []
    for line in lines:
        judged = value_at(waves, out_name, line.judge_ns * 1e-9)
        if line.kind == "reference":
            references.append(judged - ideal_volts(line.code))
        elif line.kind == "span":
            span[line.code] = judged
    if len(references) != 1:
        raise MeasureError("the span lines need exactly one code-128 line")
    if not span:
        raise MeasureError("no span lines")
    reference = references[0]
    figures = {}
    worst = 0.0
    for code in sorted(span):
        error = span[code] - ideal_volts(code) - reference
        figures[f"level_{code}_mv"] = error * 1e3
        worst = max(worst, abs(error))
    figures["level_error_mv"] = worst * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("program", choices=["patterns", "idle", "levels", "span"])
    parser.add_argument("data")
    args = parser.parse_args(argv)

    try:
        waves = read_waves(args.data)
        if args.program == "levels":
            sched, _ = line_vectors.build_levels()
        elif args.program == "span":
            sched, _ = line_vectors.build_span()
        else:
            sched, _ = line_vectors.build(line_vectors.PROGRAMS[args.program],
                                          recalibrate=args.program in line_vectors.RECALIBRATE)
        if args.program == "levels":
            figures = levels_figures(waves, sched.lines)
        elif args.program == "span":
            figures = span_figures(waves, sched.lines)
        elif args.program == "patterns":
            figures = line_figures(waves, sched.lines)
            figures.update(trim_figures(waves))
            figures.update(power_up_figures(waves, sched))
            figures.update(first_strobe_figures(waves, sched))
        else:
            figures = idle_figures(waves, sched.lines[0])
    except MeasureError as error:
        print(f"measure_lines: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
