"""The channel model's parameters, measured on the blocks at one corner and sample."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim_figures as tf  # noqa: E402
import trim_mismatch as tm  # noqa: E402

MARK = "mp:"
PATHS = ("a", "b", "c")
PEDESTAL_LEVELS_V = (0.4, 1.0, 1.6, 2.2, 2.725)
PEDESTAL_NAMES = ("0v4", "1v0", "1v6", "2v2", "2v725")

# buses as in a line: 35 ns a step, the hold 27 ns after the last step before it
PERIOD_NS = 35.0
RAMP_DELAY_NS = 8.0
BUS_STEP_V = 0.0375
HOLD_AFTER_STEP_NS = 27.0
STILL_NS = 600.0
CLIMB_LEVEL_V = 1.6
CLIMB_STEPS = 16
CLIMB_READ_NS = 50.0
LOWEST_V = 0.4
HIGHEST_INDEX = 63

# settling: a large step for the slew rate, then a small one for the time constant
SLEW_FROM_V = 1.2
SLEW_TO_V = 2.0
SLEW_AT_NS = 200.0
SMALL_STEP_V = 0.01
SMALL_AT_NS = 2000.0
SETTLE_STOP_NS = 3000.0
EDGE_NS = 1.0


def kit_cells():
    return tm.kit_cells()


def column_load():
    return """* column line, 7 kohm and 30 pF as three pi sections
c0 out vss 5p
rl1 out l1 2.333k
cl1 l1 vss 10p
rl2 l1 l2 2.333k
cl2 l2 vss 10p
rl3 l2 far 2.334k
cl3 far vss 5p"""


def weight_lines(vddd):
    """Each input's gain at 1 Hz at each level, with the trim at its reset state and free steering,
    which the settling run that follows keeps.

    A variable keeps six digits, so each gain is printed as its departure from 0.5 or 0.25 in ppm.
    Every ac analysis solves the operating point again, so in_a and in_b share one, in_b driven
    90 degrees out of phase: in_a's gain reads as the real part and in_b's as the imaginary part.
    At 1 Hz each gain's own phase is near half a microradian, and sharing the analysis moved the
    gains by at most 0.28 ppm (linearity's amplifier deck at tt from the CI run of commit 673146a).
    """
    def echo(path, name, part, nominal):
        return [f"let gain_ppm = ({part}(v(out)) - {nominal})*1e6",
                f'echo "{MARK} gain_{path}_{name}_ppm = $&gain_ppm"']

    lines = [f"alter v{cell} dc = {vddd if cell == 'trim4' else 0}" for cell in tf.CELLS]
    lines += [f"alter vforce_{side} dc = 0" for side in tf.FORCED]
    for level, name in zip(tf.LEVELS_V, tf.LEVEL_NAMES):
        lines += [f"alter va dc = {level}", f"alter vb dc = {level}", f"alter vc dc = {level}"]
        lines += ["alter va acmag = 1", "alter vb acmag = 1", "alter vb acphase = 90", "ac lin 1 1 1"]
        lines += echo("a", name, "real", 0.5) + echo("b", name, "imag", 0.25)
        lines += ["alter va acmag = 0", "alter vb acmag = 0", "alter vb acphase = 0"]
        lines += ["alter vc acmag = 1", "ac lin 1 1 1"] + echo("c", name, "real", 0.25) + ["alter vc acmag = 0"]
    return lines


def seconds_pwl(points_ns):
    return " ".join(f"{time * 1e-9:.6e} {value:.9g}" for time, value in points_ns)


def settle_lines(folder):
    """The inputs step together from SLEW_FROM_V, first by the large step and then by the small."""
    large = SLEW_TO_V - SLEW_FROM_V
    points = [(0.0, 0.0), (SLEW_AT_NS, 0.0), (SLEW_AT_NS + EDGE_NS, large),
              (SMALL_AT_NS, large), (SMALL_AT_NS + EDGE_NS, large + SMALL_STEP_V)]
    lines = [f"alter v{path} dc = {SLEW_FROM_V}" for path in PATHS]
    return lines + [f"alter @vstep[pwl] = [ {seconds_pwl(points)} ]",
                    f"tran 1n {SETTLE_STOP_NS:.0f}n 0 4n",
                    "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {os.path.join(folder, 'settle.dat')} v(out)"]


def amp_deck(env):
    vddd = float(env["SIGNOFF_VDDD"])
    cells = "\n".join(f"v{cell} {cell} 0 0" for cell in tf.CELLS)
    level = tf.LEVELS_V[1]
    return f"""model parameters: amplifier offset, trim cells, weights and settling
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* supplies and bias
vsa vdda 0 {{vdd}}
vsd vddd 0 {{vddd}}
vss vss 0 0
bib vdda ibias i=1u*(temper+273.15)/300.15
iref vdda ibias_trim 30n

* each input through a closed selector and sampling switch (about 10 kohm) onto its capacitor,
* with one step source under all three for the settling run
vstep step 0 pwl(0 0 1 0)
va src_a step {level} ac 0
vb src_b step {level} ac 0
vc src_c step {level} ac 0
rsa src_a in_a 10k
rsb src_b in_b 10k
rsc src_c in_c 10k
ca in_a 0 100f
cb in_b 0 100f
cc in_c 0 100f

xamp in_a in_b in_c out out trim_p trim_n ibias vbn force_n force_nb force_p force_pb vdda 0
+ interpolating_amp
xtrim trim4 trim3 trim2 trim1 trim0 half 0 trim_p trim_n ibias_trim vbn vdda vddd 0 trim_dac
{cells}
{tm.force_lines()}
ccmp out 0 10f
{column_load()}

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
{chr(10).join(tm.operating_points(vddd, ('va', 'vb', 'vc'), MARK, tm.FREE_COLUMNS + tm.PATH_COLUMNS))}
{chr(10).join(weight_lines(vddd))}
.option reltol=1e-4 vntol=1e-6 abstol=1e-12
{chr(10).join(settle_lines(env['SIGNOFF_DIR']))}
.endc
.end
"""


def bus_points(level_v, climb_steps=0):
    """Vr(n) as a line gives it: up from Vr(0) into the level and held there, then still for
    STILL_NS after the hold and up again by climb_steps.

    The output starts settled at Vr(0), as in a line after one of a nearby code, so the held
    level takes the kick of the output's steady lag behind the climbing ramp. Returns the
    points, the hold, the pedestal's reading, the climb's reading and the steps climbed.
    """
    index = int(round((level_v - LOWEST_V) / BUS_STEP_V))
    if not 0 <= index <= HIGHEST_INDEX or abs(LOWEST_V + index * BUS_STEP_V - level_v) > 1e-9:
        raise tf.TrimError(f"{level_v} V is not a bus level")
    points = [(0.0, LOWEST_V)]
    time = PERIOD_NS
    for step in range(1, index + 1):
        at = time + RAMP_DELAY_NS
        points += [(at, LOWEST_V + (step - 1) * BUS_STEP_V), (at + 2.0, LOWEST_V + step * BUS_STEP_V)]
        time += PERIOD_NS
    hold_ns = time - PERIOD_NS + RAMP_DELAY_NS + HOLD_AFTER_STEP_NS
    still_ns = hold_ns + STILL_NS
    time = still_ns
    steps = climb_steps
    if index + steps > HIGHEST_INDEX:
        raise tf.TrimError(f"the buses cannot climb {steps} steps above {level_v} V")
    for step in range(index + 1, index + steps + 1):
        points += [(time, LOWEST_V + (step - 1) * BUS_STEP_V), (time + 2.0, LOWEST_V + step * BUS_STEP_V)]
        time += PERIOD_NS
    climbed_ns = time - PERIOD_NS + 2.0 + CLIMB_READ_NS if steps else still_ns
    return points, hold_ns, still_ns, climbed_ns, steps


def pedestal_deck(env):
    """The drawn sampling network with selector 00 holding into the amplifier, at each level:
    the held levels against the bus once the output has settled on still buses, and at
    CLIMB_LEVEL_V again after the buses climb on."""
    vddd = float(env["SIGNOFF_VDDD"])
    runs = []
    for level, name in zip(PEDESTAL_LEVELS_V, PEDESTAL_NAMES):
        climbing = abs(level - CLIMB_LEVEL_V) < 1e-9
        points, hold_ns, still_ns, climbed_ns, steps = bus_points(level, CLIMB_STEPS if climbing else 0)
        vrp_points = [(time, value + BUS_STEP_V) for time, value in points]
        hold_points = [(0.0, 0.0), (hold_ns, 0.0), (hold_ns + 0.1, vddd)]
        runs += [f"alter @vbusn[pwl] = [ {seconds_pwl(points)} ]",
                 f"alter @vbusp[pwl] = [ {seconds_pwl(vrp_points)} ]",
                 f"alter @vhold[pwl] = [ {seconds_pwl(hold_points)} ]",
                 f"tran 0.1n {climbed_ns + 5.0:.3f}n 0 5n",
                 f"meas tran bus_held find v(busn) at={(hold_ns - 1.0) * 1e-9:.6e}",
                 f"let bus_error_uv = (bus_held - {level})*1e6",
                 f'echo "{MARK} bus_error_{name}_uv = $&bus_error_uv"']
        for path in PATHS:
            runs += [f"meas tran still_{path} find v(in_{path}) at={(still_ns - 5.0) * 1e-9:.6e}",
                     f"let pedestal_uv = (still_{path} - bus_held)*1e6",
                     f'echo "{MARK} pedestal_{path}_{name}_uv = $&pedestal_uv"']
        if climbing:
            runs += [f"meas tran bus_climbed find v(busn) at={climbed_ns * 1e-9:.6e}",
                     "let climb_uv = (bus_climbed - bus_held)*1e6",
                     f'echo "{MARK} bus_climb_uv = $&climb_uv"']
            for path in PATHS:
                runs += [f"meas tran climbed_{path} find v(in_{path}) at={climbed_ns * 1e-9:.6e}",
                         f"let follow_uv = (climbed_{path} - still_{path})*1e6",
                         f'echo "{MARK} follow_{path}_uv = $&follow_uv"']
    return f"""model parameters: pedestal of the held levels by level, and their share of a climb
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {kit_cells()}

* supplies and bias
vsa vdda 0 {{vdd}}
vsd vddd 0 {{vddd}}
vss vss 0 0
bib vdda ibias i=1u*(temper+273.15)/300.15
iref vdda ibias_trim 30n

* ramp buses through 100 ohm, as one channel's tap on the ladder
vbusn busn 0 pwl(0 1.6 1 1.6)
vbusp busp 0 pwl(0 1.6375 1 1.6375)
rbusn busn vrn 100
rbusp busp vrp 100

* controls through kit buffers and the level shifters, selector 00, trim at its reset state
vhold hold_in 0 pwl(0 0 1 0)
xbhold hold_in 0 0 vddd vddd hold_l sky130_fd_sc_hd__buf_2
xbsel 0 0 0 vddd vddd sel_l sky130_fd_sc_hd__buf_2
xlhold hold_l hold hold_b vddd vdda 0 level_shifter
xlsel sel_l sel sel_b vddd vdda 0 level_shifter
xsample vrn vrp hold hold_b sel sel_b sel sel_b in_a in_b in_c vdda 0 sampling_network
xamp in_a in_b in_c out out trim_p trim_n ibias vbn 0 vdda 0 vdda vdda 0 interpolating_amp
xtrim vddd 0 0 0 0 0 0 trim_p trim_n ibias_trim vbn vdda vddd 0 trim_dac
ccmp out 0 10f
{column_load()}

* pedestals are read to about 50 uV
.option reltol=1e-4 vntol=1e-7 abstol=1e-14

.control
set num_threads=1
save busn in_a in_b in_c out
{chr(10).join(runs)}
.endc
.end
"""


def settle_figures(path):
    """Slew rate (V/us, 20 to 80% of the large step) and time constant (ns, 63% of the small step)."""
    waves = tf.read_waves(path, ("v(out)",))
    time, out = waves["time"], waves["v(out)"]
    span = SLEW_TO_V - SLEW_FROM_V
    before = np.interp((SLEW_AT_NS - 5.0) * 1e-9, time, out)
    after_large = np.interp((SMALL_AT_NS - 5.0) * 1e-9, time, out)
    if abs((after_large - before) - span) > 0.05 * span:
        raise tf.TrimError(f"the large step moved the output {after_large - before:.4f} V, not {span} V")
    low = crossing(time, out, before + 0.2 * span, SLEW_AT_NS * 1e-9, +1)
    high = crossing(time, out, before + 0.8 * span, SLEW_AT_NS * 1e-9, +1)
    slew = 0.6 * span / (high - low) * 1e-6
    final = np.interp(SETTLE_STOP_NS * 1e-9 - 5e-9, time, out)
    moved = final - after_large
    if abs(moved - SMALL_STEP_V) > 0.2 * SMALL_STEP_V:
        raise tf.TrimError(f"the small step moved the output {moved * 1e3:.3f} mV, not {SMALL_STEP_V * 1e3} mV")
    start = (SMALL_AT_NS + EDGE_NS / 2) * 1e-9
    tau = crossing(time, out, after_large + (1 - np.exp(-1)) * moved, start, +1 if moved > 0 else -1) - start
    return slew, tau * 1e9


def crossing(time, values, threshold, after_s, sense):
    """First crossing of threshold after after_s, rising for sense +1 and falling for -1."""
    mask = time >= after_s
    t, v = time[mask], (values[mask] - threshold) * sense
    found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if found.size == 0:
        raise tf.TrimError(f"no crossing of {threshold:.4f} V after {after_s * 1e9:.0f} ns")
    i = found[0]
    return float(t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i]))


def weight_figures(figures):
    """Each path's weight at each level, normalised so that the three add to one."""
    weights = {}
    for name in tf.LEVEL_NAMES:
        gains = np.array([tf.need(figures, f"gain_{path}_{name}_ppm") for path in PATHS]) * 1e-6
        gains += np.array([0.5, 0.25, 0.25])
        if np.any(gains <= 0):
            raise tf.TrimError(f"a gain at {name} is not positive: {gains}")
        for path, value in zip(PATHS, gains / gains.sum()):
            weights[f"weight_{path}_{name}"] = float(value)
    return weights


def climb_figures(figures):
    """Each held node's share of a bus climb after the hold, taken at CLIMB_LEVEL_V."""
    climb_uv = tf.need(figures, "bus_climb_uv")
    expected_uv = CLIMB_STEPS * BUS_STEP_V * 1e6
    if abs(climb_uv - expected_uv) > 1e-3 * expected_uv:
        raise tf.TrimError(f"the buses climbed {climb_uv:.1f} uV after the hold, not {expected_uv:.1f} uV")
    return {f"climb_{path}": tf.need(figures, f"follow_{path}_uv") / climb_uv for path in PATHS}


def line_parameter_lines(figures, weights, tau_ns, slew_v_per_us):
    """The model's second parameter file, in the order it reads it."""
    lines = []
    for path in PATHS:
        for name in PEDESTAL_NAMES:
            lines.append(f"pedestal_{path}_{name}_mv {tf.need(figures, f'pedestal_{path}_{name}_uv') * 1e-3:.9g}")
    shares = climb_figures(figures)
    for path in PATHS:
        lines.append(f"climb_{path} {shares[f'climb_{path}']:.9g}")
    for path in PATHS:
        for name in tf.LEVEL_NAMES:
            lines.append(f"weight_{path}_{name} {weights[f'weight_{path}_{name}']:.9g}")
    lines += [f"settle_tau_ns {tau_ns:.9g}", f"slew_v_per_us {slew_v_per_us:.9g}"]
    return lines


def measure(env):
    """Every block figure the model takes: written to channel_parameters.txt, path_parameters.txt
    and line_parameters.txt in the run folder, whose paths are returned with the figures."""
    folder = env["SIGNOFF_DIR"]
    amplifier = ngspice(env, "model_amplifier", amp_deck(env))
    strobes, slots = tm.schedule()
    tm.ngspice(env, "comparator_search", tm.comparator_deck(env, strobes, slots))
    trips = tm.comparator_trips(env, strobes)
    pedestal = ngspice(env, "model_pedestal", pedestal_deck(env))

    base, corrections = tf.trim_table(amplifier)
    path_base, path_corrections = tf.path_table(amplifier)
    weights = weight_figures(amplifier)
    slew, tau = settle_figures(os.path.join(folder, "settle.dat"))
    channel_path = tm.write(folder, "channel_parameters.txt", "\n".join(tf.parameter_lines(base, corrections)) + "\n")
    path_path = tm.write(folder, "path_parameters.txt",
                         "\n".join(tf.path_parameter_lines(path_base, path_corrections, trips)) + "\n")
    line_path = tm.write(folder, "line_parameters.txt",
                         "\n".join(line_parameter_lines(pedestal, weights, tau, slew)) + "\n")

    figures = {"settle_tau_ns": tau, "slew_v_per_us": slew, "offset_1v6_mv": float(base[1]),
               "path_gain_ratio": tf.path_gain_ratio(path_corrections)}
    for name in PEDESTAL_NAMES:
        if abs(tf.need(pedestal, f"bus_error_{name}_uv")) > 1.0:
            raise tf.TrimError(f"the pedestal run's bus was not at its level at {name} when held")
    figures.update(weights)
    return {"channel": channel_path, "path": path_path, "line": line_path}, figures


def ngspice(env, name, deck):
    folder = env["SIGNOFF_DIR"]
    path = tm.write(folder, name + ".sp", deck)
    text = tm.run(["ngspice", "-b", path], folder, tm.NGSPICE_SECONDS, name + ".log")
    for line in text.splitlines():
        if tm.ERROR_LINE.search(line) and not line.startswith(MARK):
            raise tf.TrimError(f"ngspice, {name}: {line.strip()}")
    return tf.parse_figures(text, MARK)
