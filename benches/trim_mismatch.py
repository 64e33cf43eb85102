#!/usr/bin/env python3
"""Trim study of one sample: transistor offsets and trim cells, then the search on the model."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_figures as tf  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MARK = "tm:"

# comparator search: two polarity strobes, then a binary search on the input, at each swap
PERIOD_NS = 400.0
FIRST_STROBE_NS = 1000.0
STROBE_HIGH_NS = 34.0
EDGE_NS = 1.0
SAMPLE_AFTER_NS = 30.0
MOVE_AFTER_NS = 60.0
MOVE_NS = 20.0
PROBE_MV = 15.0
FIRST_STEP_MV = 4.0
SEARCH_STROBES = 8
GAP_SLOTS = 2
COMPARE_LEVEL_V = 1.6

NGSPICE_SECONDS = 600
ICARUS_SECONDS = 120

VVP_FAILURE = re.compile(r"^(FATAL|ERROR|Error|error)\b", re.MULTILINE)
ERROR_LINE = re.compile(r"error|aborted|timestep too small|singular|no convergence|fatal", re.IGNORECASE)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise tf.TrimError("not set: " + " ".join(missing))
    if not os.environ.get("PDK_ROOT"):
        raise tf.TrimError("PDK_ROOT is not set")
    return {name: os.environ[name] for name in names}


def schedule():
    """Strobe slots as (slot, swap, probe in mV or None, search step in mV or None)."""
    strobes = []
    slot = 0
    for swap in (0, 1):
        for probe in (PROBE_MV, -PROBE_MV):
            strobes.append((slot, swap, probe, None))
            slot += 1
        for index in range(SEARCH_STROBES):
            strobes.append((slot, swap, None, FIRST_STEP_MV / 2 ** index))
            slot += 1
        slot += GAP_SLOTS
    return strobes, slot


def slot_ns(slot):
    return FIRST_STROBE_NS + slot * PERIOD_NS


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.9g}" for time, value in points)


def square(points, start, width, value):
    points += [(start, 0.0), (start + EDGE_NS, value), (start + EDGE_NS + width, value),
               (start + 2 * EDGE_NS + width, 0.0)]


def stimulus_sources(strobes, slots):
    """PWL points of the probe offset (V), the move rate (V/s), swap and strobe (0 to 1)."""
    probes, moves, swaps, pulses = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    previous_swap = 0
    for slot, swap, probe, step in strobes:
        rise = slot_ns(slot)
        if swap != previous_swap:
            at = rise - PERIOD_NS * (GAP_SLOTS + 0.5)
            swaps += [(at, previous_swap), (at + EDGE_NS, swap)]
            previous_swap = swap
        if probe is not None:
            square(probes, rise - PERIOD_NS / 2, PERIOD_NS - 4 * EDGE_NS, probe * 1e-3)
        if step is not None:
            square(moves, rise + MOVE_AFTER_NS, MOVE_NS - EDGE_NS, step * 1e-3 / (MOVE_NS * 1e-9))
        square(pulses, rise, STROBE_HIGH_NS, 1.0)
    stop = slot_ns(slots) + PERIOD_NS
    return probes, moves, swaps, pulses, stop


FREE_COLUMNS = tuple(zip(tf.LEVEL_NAMES, tf.LEVELS_V, ("free",) * len(tf.LEVELS_V)))
PATH_COLUMNS = tuple((column, tf.FORCED_LEVEL_V, side) for column, side in zip(tf.path_columns(), tf.FORCED))


def operating_point(vddd, sources, marker, level, path, cells_on, name):
    """Lines for one operating point, printed as the follower's error in uV under name."""
    if path not in ("free",) + tf.FORCED:
        raise tf.TrimError(f"no input path {path}")
    lines = [f"alter {source} dc = {level}" for source in sources]
    lines += [f"alter vforce_{side} dc = {vddd if path == side else 0}" for side in tf.FORCED]
    lines += [f"alter v{cell} dc = {vddd if cell in cells_on else 0}" for cell in tf.CELLS]
    return lines + ["op", f"let error_uv = (v(out) - {level})*1e6", f'echo "{marker} error_{name}_uv = $&error_uv"']


def operating_points(vddd, sources=("vlevel",), marker=MARK, columns=FREE_COLUMNS):
    """An operating point for every state at every column (a level and an input path).
    sources are the input sources that the level is set on.

    A DC sweep through the states would be cheaper, but under the hsa behaviour that sign-off
    runs with, ngspice falls back on gmin stepping at each of its points.
    """
    lines = []
    for column, level, path in columns:
        for state in tf.STATES:
            lines += operating_point(vddd, sources, marker, level, path, {state}, f"{column}_{state}")
    return lines


def held_points(vddd, states, sources=("vlevel",), marker=MARK):
    """Free steering at each level with each named trim state (code, half)."""
    lines = []
    for level, level_name in zip(tf.LEVELS_V, tf.LEVEL_NAMES):
        for name, (code, half) in states.items():
            bits = tf.state_bits(code, half)
            cells_on = {cell for cell, bit in zip(tf.CELLS, bits) if bit}
            lines += operating_point(vddd, sources, marker, level, "free", cells_on, f"{level_name}_{name}")
    return lines


def held_errors(figures, name):
    """Errors (mV) at the three levels for a state that held_points ran."""
    return np.array([tf.need(figures, f"error_{level}_{name}_uv") for level in tf.LEVEL_NAMES]) * 1e-3


def force_lines(vss="0"):
    """The path controls at logic level, through the level shifters into the amplifier."""
    return "\n".join([f"vforce_{side} force_{side}_l {vss} 0" for side in tf.FORCED] +
                      [f"xlforce_{side} force_{side}_l force_{side} force_{side}b vddd vdda {vss} level_shifter"
                       for side in tf.FORCED])


def kit_cells():
    return os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def sweep_deck(env, control):
    return f"""trim_mismatch: follower offset and trim cells
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* supplies
vsa vdda 0 {{vdd}}
vsd vddd 0 {{vddd}}

* amplifier as a unity follower on the trim DAC
bib vdda ibias i=1u*(temper+273.15)/300.15
iref vdda ibias_trim 30n
vlevel level 0 {COMPARE_LEVEL_V}
xamp level level level out out trim_p trim_n ibias vbn force_n force_nb force_p force_pb vdda 0
+ interpolating_amp
xtrim trim4 trim3 trim2 trim1 trim0 half 0 trim_p trim_n ibias_trim vbn vdda vddd 0 trim_dac
{chr(10).join(f"v{cell} {cell} 0 0" for cell in tf.CELLS)}
{force_lines()}
cout out 0 10f

* A trim cell moves the output by about 0.3 mV, so the operating points are solved to microvolts.
* KLU gives the same figures as the default solver here, about a tenth sooner. A forced path
* leaves the other path's mirrors with no current, and without rshunt some seeds' operating
* points fail every stepping method at ss_cold; 1 Tohm to ground moved ss_cold seed 1's offset
* by 7 uV. Each operating point fails its direct Newton solve and needs gmin stepping anyway, so
* noopiter starts there, which gave the same figures to the microvolt about a tenth sooner.
.option noopiter klu rshunt=1e12 reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
save out
{chr(10).join(control)}
.endc
.end
"""


def comparator_deck(env, strobes, slots):
    vddd = float(env["SIGNOFF_VDDD"])
    probes, moves, swaps, pulses, stop = stimulus_sources(strobes, slots)
    swap_pwl = pwl([(time, vddd * value) for time, value in swaps])
    strobe_pwl = pwl([(time, vddd * value) for time, value in pulses])
    half_vddd = 0.5 * vddd
    above = f"v(decision) > {half_vddd}"
    return f"""trim_mismatch: comparator trip points at swap low and high
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {kit_cells()}
.option reltol=1e-4

* supplies
vsa vdda 0 {{vdd}}
vsd vddd 0 {{vddd}}

* bias, PTAT 0.5 uA into a copy of the amplifier's diode
bib vdda vbn i=0.5u*(temper+273.15)/300.15
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* inputs at {COMPARE_LEVEL_V} V, inp through 1 kohm
vinm inm 0 {COMPARE_LEVEL_V}
bsig sig 0 v = {COMPARE_LEVEL_V} + v(search) + v(probe)
rsrc sig inp 1k
vprobe probe 0 pwl({pwl(probes)})

* controls at logic level, through kit buffers and the level shifters
vcal cal_src 0 {{vddd}}
vswap swap_src 0 pwl({swap_pwl})
vstb strobe_src 0 pwl({strobe_pwl})
xbcal cal_src 0 0 vddd vddd cal_l sky130_fd_sc_hd__buf_2
xbswap swap_src 0 0 vddd vddd swap_l sky130_fd_sc_hd__buf_2
xbstb strobe_src 0 0 vddd vddd strobe_l sky130_fd_sc_hd__buf_2
xlcal cal_l cal_en cal_en_b vddd vdda 0 level_shifter
xlswap swap_l swap swap_b vddd vdda 0 level_shifter
xlstb strobe_l strobe strobe_b vddd vdda 0 level_shifter

xcmp inp inm swap swap_b cal_en cal_en_b strobe strobe_b vbn decision vdda vddd 0 comparator
xload decision 0 0 vddd vddd sampled sky130_fd_sc_hd__buf_1
cwire decision 0 10f

* Binary search on the input. After each search strobe v(search) moves by the step that vmove
* carries, down if the input was judged above inm and up otherwise, by channel_ctrl's rule
* (above is the decision, inverted with swap high).
vmove move 0 pwl({pwl(moves)})
bstep 0 search i = v(move) * (v(swap_src) > {half_vddd} ? ({above} ? 1 : -1) : ({above} ? -1 : 1))
csearch search 0 1
rsearch search 0 1e12

* the hold latch would otherwise start balanced
.nodeset v(xcmp.q)=0 v(xcmp.qb)={{vdd}}

.control
set num_threads=1
save decision search
tran 0.5n {stop:.1f}n 0 10n
set wr_singlescale
set wr_vecnames
wrdata {os.path.join(env['SIGNOFF_DIR'], 'search.dat')} v(decision) v(search)
.endc
.end
"""


def run(command, folder, seconds, log_name):
    log_path = os.path.join(folder, log_name)
    environment_copy = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds,
                                env=environment_copy)
    except subprocess.TimeoutExpired:
        raise tf.TrimError(f"{command[0]} ran past {seconds} s") from None
    except OSError as error:
        raise tf.TrimError(f"{command[0]}: {error}") from None
    text = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise tf.TrimError(f"{command[0]} exited {result.returncode}, see {log_path}")
    return text


def ngspice(env, name, deck):
    folder = env["SIGNOFF_DIR"]
    path = write(folder, name + ".sp", deck)
    text = run(["ngspice", "-b", path], folder, NGSPICE_SECONDS, name + ".log")
    for line in text.splitlines():
        if ERROR_LINE.search(line) and not line.startswith(MARK):
            raise tf.TrimError(f"ngspice, {name}: {line.strip()}")
    return tf.parse_figures(text, MARK)


def comparator_trips(env, strobes):
    """Trip points (mV of inp above inm) at swap low and high, after checking the decision's polarity."""
    vddd = float(env["SIGNOFF_VDDD"])
    waves = tf.read_waves(os.path.join(env["SIGNOFF_DIR"], "search.dat"), ("v(decision)", "v(search)"))
    trips = {}
    for swap in (0, 1):
        mine = [strobe for strobe in strobes if strobe[1] == swap]
        probes = [strobe for strobe in mine if strobe[2] is not None]
        sample_s = [(slot_ns(slot) + SAMPLE_AFTER_NS) * 1e-9 for slot, _, _, _ in probes]
        decisions = tf.sample_decisions(waves["time"], waves["v(decision)"], sample_s, 0.5 * vddd)
        above = [probe > 0 for _, _, probe, _ in probes]
        expected = [high != bool(swap) for high in above]
        if list(decisions) != expected:
            raise tf.TrimError(f"decision polarity with swap {swap} is not the one channel_ctrl expects")
        last = max(slot for slot, _, _, step in mine if step is not None)
        end_s = (slot_ns(last) + MOVE_AFTER_NS + MOVE_NS + 10.0) * 1e-9
        smallest = min(step for _, _, _, step in mine if step is not None)
        trips[swap] = tf.search_result(waves, "v(search)", end_s, 2 * FIRST_STEP_MV - smallest)
    return trips


def search(env, parameters):
    """channel_ctrl's search on the model, in Icarus."""
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, "path_parameters.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(parameters) + "\n")
    sources = [os.path.join(ROOT, name) for name in ("rtl/channel_ctrl.sv", "model/channel_model.sv",
                                                     "model/trim_search_tb.sv")]
    image = os.path.join(folder, "trim_search.vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", image] + sources, folder, ICARUS_SECONDS, "iverilog.log")
    text = run(["vvp", "-N", image, f"+path_parameters={path}"], folder, ICARUS_SECONDS, "vvp.log")
    if VVP_FAILURE.search(text):
        raise tf.TrimError("the search bench failed, see vvp.log")
    return tf.parse_figures(text, "tb:")


def forced_search(env, name="", deck_filter=lambda deck: deck):
    """Both forced paths' offset and trim cells, the comparator's trip points and channel_ctrl's
    search on the model. Returns the path table, the trip points and the search bench's figures."""
    vddd = float(env["SIGNOFF_VDDD"])
    strobes, slots = schedule()
    paths = ngspice(env, "trim_paths" + name, deck_filter(sweep_deck(env, operating_points(vddd, columns=PATH_COLUMNS))))
    ngspice(env, "comparator_search" + name, deck_filter(comparator_deck(env, strobes, slots)))
    path_base, path_corrections = tf.path_table(paths)
    trips = comparator_trips(env, strobes)
    testbench = search(env, tf.path_parameter_lines(path_base, path_corrections, trips))
    return path_base, path_corrections, trips, testbench


def judged(env, code, half, name="", deck_filter=lambda deck: deck):
    """The held and reset states' errors (mV) at the three levels, free steering, on the transistors."""
    vddd = float(env["SIGNOFF_VDDD"])
    states = {"held": (code, half), "reset": (tf.RESET_CODE, 0)}
    levels = ngspice(env, "trim_levels" + name, deck_filter(sweep_deck(env, held_points(vddd, states))))
    return held_errors(levels, "held"), held_errors(levels, "reset")


def main():
    env = environment()
    path_base, path_corrections, trips, testbench = forced_search(env)
    code, half = tf.check_model(testbench)
    trimmed, pretrim = judged(env, code, half)
    figures = tf.study_figures(trimmed, pretrim, path_base, path_corrections, code, half)

    figures["first_code"] = int(tf.need(testbench, "first_code"))
    figures["second_code"] = int(tf.need(testbench, "second_code"))
    figures["search_cycles"] = int(tf.need(testbench, "cycles"))
    figures["comparator_trip_swap_low_mv"] = trips[0]
    figures["comparator_trip_swap_high_mv"] = trips[1]
    tf.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except tf.TrimError as error:
        print(f"trim_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
