"""Trim-study arithmetic: the cells' corrections, the comparator's trip points and the figures."""

import re

import numpy as np

LEVELS_V = (0.7, 1.6, 2.5)
LEVEL_NAMES = ("0v7", "1v6", "2v5")
LEVEL_CODES = (32, 128, 224)
CELLS = ("trim0", "trim1", "trim2", "trim3", "trim4", "half")
STATES = ("base",) + CELLS
RESET_CODE = 16

# The search forces the amplifier's tail into one input path per pass, at the code-128 level.
FORCED = ("n", "p")
FORCED_LEVEL_V = 1.6

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class TrimError(Exception):
    pass


def parse_figures(text, marker):
    """Lines 'marker name = number'; a marked line that doesn't parse, or a repeated name, fails."""
    figures = {}
    prefix = marker + " "
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(prefix):
            continue
        match = FIGURE_LINE.match(line[len(prefix):].strip())
        if not match:
            raise TrimError(f"unparsed line: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise TrimError(f"{name}: {text_value!r} is not a number") from None
        if not np.isfinite(value):
            raise TrimError(f"{name} = {text_value}")
        if name in figures:
            raise TrimError(f"{name} printed twice")
        figures[name] = value
    return figures


def print_figures(figures):
    """Figures as 'name = value' lines, which sign-off reads from a command's output."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def need(figures, name):
    try:
        return figures[name]
    except KeyError:
        raise TrimError(f"missing value {name}") from None


def trim_table(figures, columns=LEVEL_NAMES):
    """Offsets (mV, all cells off) by column, and each cell's correction (mV) by cell and column.

    figures holds error_COLUMN_STATE_uv, the follower's output less its input at each state;
    a column is a level with free steering (0v7) or a forced path at 1.6 V (1v6_n).
    """
    table = {state: np.array([need(figures, f"error_{column}_{state}_uv") for column in columns]) * 1e-3
             for state in STATES}
    base = table["base"]
    corrections = np.array([table[cell] for cell in CELLS]) - base
    return base, corrections


def path_columns():
    return tuple(f"1v6_{side}" for side in FORCED)


def path_table(figures):
    """Offset and cell corrections (mV) with the tail forced into each path: columns n, then p."""
    return trim_table(figures, path_columns())


def path_gain_ratio(corrections):
    """The P path's trim correction over the N path's, for the binary cells together.

    The codes average trim currents, so the mean of two codes lands midway between the paths
    only while this ratio is near 1.
    """
    total = corrections[:5].sum(axis=0)
    if not np.all(np.abs(total) > 0):
        raise TrimError("a forced path's trim cells correct nothing")
    return float(total[1] / total[0])


def state_bits(code, half):
    if not (0 <= code <= 31 and half in (0, 1)):
        raise TrimError(f"no trim state code {code} half {half}")
    return np.array([(code >> bit) & 1 for bit in range(5)] + [half], dtype=float)


def errors_at(base, corrections, code, half):
    """Output error (mV) at each level with the given trim state."""
    return base + state_bits(code, half) @ corrections


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TrimError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def state_sweep(base, corrections, level_index):
    """Error (mV) at one level over the 64 states, ordered as code*2 + half."""
    return np.array([errors_at(base, corrections, state // 2, state % 2)[level_index] for state in range(64)])


def step_figures(sweep):
    """Largest step magnitude between adjacent states, and 1 if every step rises, as the search needs."""
    steps = np.diff(np.asarray(sweep, dtype=float))
    if steps.size != 63:
        raise TrimError(f"{steps.size + 1} states, not 64")
    return worst_magnitude(steps), int(np.all(steps > 0))


def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    if rows.size == 0 or rows.shape[1] != len(header) or rows.shape[0] < 2:
        raise TrimError(f"{path}: {len(header)} names for {rows.shape[1] if rows.size else 0} columns")
    if not np.all(np.isfinite(rows)):
        raise TrimError(f"{path}: values that are not numbers")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise TrimError(f"{path}: time runs backwards")
    waves = {name: rows[:, index] for index, name in enumerate(header)}
    for name in names:
        if name not in waves:
            raise TrimError(f"{path}: no column {name}")
    waves["time"] = rows[:, 0]
    return waves


def sample_decisions(time_s, decision_v, sample_times_s, threshold_v):
    time_s = np.asarray(time_s, dtype=float)
    sample_times_s = np.asarray(sample_times_s, dtype=float)
    if sample_times_s.min() < time_s[0] or sample_times_s.max() > time_s[-1]:
        raise TrimError("decision sampled outside the run")
    return np.interp(sample_times_s, time_s, decision_v) > threshold_v


def search_result(waves, name, time_s, reach_mv):
    """The searched input (mV) at time_s; a search that ran to the end of its reach has no trip point."""
    time = waves["time"]
    if not time[0] <= time_s <= time[-1]:
        raise TrimError(f"{name} wanted at {time_s * 1e6:.3f} us, outside the run")
    value_mv = float(np.interp(time_s, time, waves[name])) * 1e3
    if abs(value_mv) >= reach_mv - 1e-6:
        raise TrimError(f"{name} reached {value_mv:.4f} mV, the end of its {reach_mv} mV reach")
    return value_mv


def midway_mv(trimmed):
    """Half of the N-to-P difference d: the error at 0.7 V less that at 2.5 V, halved.

    No single trim state can leave less than this at both codes 32 and 224.
    """
    trimmed = np.asarray(trimmed, dtype=float)
    if trimmed.shape != (len(LEVELS_V),) or not np.all(np.isfinite(trimmed)):
        raise TrimError("the trimmed errors are not one finite value at each level")
    return float(abs(trimmed[0] - trimmed[2]) / 2)


def study_figures(trimmed, pretrim, path_base, path_corrections, code, half):
    """The study's figures for a search that held (code, half): trimmed and pretrim are the
    errors (mV) at the three levels with free steering, read on the transistors."""
    trimmed = np.asarray(trimmed, dtype=float)
    pretrim = np.asarray(pretrim, dtype=float)
    steps = [step_figures(state_sweep(path_base, path_corrections, side)) for side in range(len(FORCED))]
    midway = midway_mv(trimmed)
    figures = {
        "trimmed_error_mv": worst_magnitude(trimmed),
        "pretrim_error_mv": worst_magnitude(pretrim),
        "midway_error_mv": midway,
        "midway_excess_mv": worst_magnitude(trimmed) - midway,
        "held_code": 2 * code + half,
        "path_gain_ratio": path_gain_ratio(path_corrections),
        "trim_step_worst_mv": max(step for step, _ in steps),
        "trim_monotonic": int(all(monotonic for _, monotonic in steps)),
    }
    for name, value in zip(LEVEL_NAMES, trimmed):
        figures[f"trimmed_error_{name}_mv"] = float(value)
    for name, value in zip(LEVEL_NAMES, pretrim):
        figures[f"pretrim_error_{name}_mv"] = float(value)
    return figures


def parameter_lines(base, corrections):
    """The model's free-steering file: offsets and cell corrections by level, in mV."""
    lines = [f"offset_{name}_mv {value:.9g}" for name, value in zip(LEVEL_NAMES, base)]
    for cell, row in zip(CELLS, corrections):
        lines += [f"{cell}_{name}_mv {value:.9g}" for name, value in zip(LEVEL_NAMES, row)]
    return lines


def path_parameter_lines(path_base, path_corrections, trips):
    """The model's forced-path file: each path's offset and cell corrections at 1.6 V, then the
    comparator's offsets, in mV.

    trips are the input differences (inp - inm, mV) at which the decision turns over, swap low
    then swap high. The model's offset adds to what its preamplifier sees, so swap low takes the
    trip's negative.
    """
    lines = []
    for index, side in enumerate(FORCED):
        lines.append(f"offset_1v6_{side}_mv {path_base[index]:.9g}")
        lines += [f"{cell}_1v6_{side}_mv {row[index]:.9g}" for cell, row in zip(CELLS, path_corrections)]
    lines += [f"comparator_offset_swap_low_mv {-trips[0]:.9g}", f"comparator_offset_swap_high_mv {trips[1]:.9g}"]
    return lines


def check_model(testbench):
    """The search bench's reset state and its held state against its pass codes."""
    code, half = int(need(testbench, "held_trim")), int(need(testbench, "held_half"))
    first, second = int(need(testbench, "first_code")), int(need(testbench, "second_code"))
    if need(testbench, "reset_state") != 2 * RESET_CODE:
        raise TrimError(f"reset state {testbench['reset_state']:g}, not code {RESET_CODE} with half off")
    if 2 * code + half != first + second + 1:
        raise TrimError(f"held {code}.{half} is not the mean of pass codes {first} and {second}")
    return code, half
