import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import line_vectors  # noqa: E402
import measure_lines as ml  # noqa: E402


def write_waves(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)
    return str(path)


def channel_waves(lines, errors_v, done_s=21.0e-6, vddd=1.8, step_ns=5.0):
    """Output sits at each line's ideal level plus its error from load to end."""
    stop_ns = lines[-1].end_ns + 50
    time_ns = np.arange(0.0, stop_ns, step_ns)
    out = np.full(time_ns.shape, 1.6)
    for line, error in zip(lines, errors_v):
        inside = (time_ns >= line.load_ns) & (time_ns < line.end_ns)
        out[inside] = ml.ideal_volts(line.code) + error
    done = np.where(time_ns * 1e-9 >= done_s, vddd, 0.0)
    return {"time": time_ns * 1e-9, "v(out)": out, "v(cal_done)": done, "v(vddd)": np.full(time_ns.shape, vddd)}


def two_lines():
    sched, _ = line_vectors.build([(0, False), (255, True)])
    return sched.lines


def test_line_error_picks_worst_in_either_order(tmp_path):
    lines = two_lines()
    for errors in ([0.002, -0.005], [-0.005, 0.002]):
        waves = ml.read_waves(write_waves(tmp_path / "w.dat", channel_waves(lines, errors)))
        figures = ml.line_figures(waves, lines)
        assert figures["line_error_mv"] == pytest.approx(5.0, abs=1e-6)


def test_converge_time_is_the_rising_edge(tmp_path):
    lines = two_lines()
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", channel_waves(lines, [0, 0], done_s=21.0e-6)))
    assert ml.line_figures(waves, lines)["converge_us"] == pytest.approx(21.0, abs=0.01)


def test_cal_done_high_from_the_start_is_refused(tmp_path):
    lines = two_lines()
    columns = channel_waves(lines, [0, 0], done_s=0.0)
    with pytest.raises(ml.MeasureError):
        ml.line_figures(ml.read_waves(write_waves(tmp_path / "w.dat", columns)), lines)


def test_settle_error_compares_judge_with_final(tmp_path):
    lines = two_lines()
    columns = channel_waves(lines, [0, 0])
    time_ns = columns["time"] * 1e9
    late = time_ns >= lines[1].judge_ns + 100
    columns["v(out)"][late & (time_ns < lines[1].end_ns)] += 0.003
    figures = ml.line_figures(ml.read_waves(write_waves(tmp_path / "w.dat", columns)), lines)
    assert figures["settle_error_mv"] == pytest.approx(3.0, abs=1e-6)


def test_idle_current_sign_and_scale(tmp_path):
    sched, _ = line_vectors.build(line_vectors.PROGRAMS["idle"])
    line = sched.lines[0]
    time_ns = np.arange(0.0, line.end_ns + 50, 5.0)
    current = np.where(time_ns < line.last_hold_ns, -40e-6, -12e-6)
    columns = {"time": time_ns * 1e-9, "i(vdda)": current, "v(cal_done)": np.full(time_ns.shape, 1.8),
               "v(vddd)": np.full(time_ns.shape, 1.8), "v(xch.xcore.cal_en_h)": np.zeros(time_ns.shape)}
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    assert ml.idle_figures(waves, line)["supply_current_ua"] == pytest.approx(12.0, rel=1e-3)
    columns["v(xch.xcore.cal_en_h)"][:] = 3.3
    with pytest.raises(ml.MeasureError):
        ml.idle_figures(ml.read_waves(write_waves(tmp_path / "w.dat", columns)), line)


def level_waves(sched, level_of):
    time_ns = np.arange(0.0, sched.lines[-1].judge_ns + 100, 5.0)
    out = np.zeros(time_ns.shape)
    for line in sched.lines:
        near = np.abs(time_ns - line.judge_ns) <= 20
        out[near] = level_of(line)
    return {"time": time_ns * 1e-9, "v(out)": out}


def test_quarter_error_and_kickback(tmp_path):
    sched, _ = line_vectors.build_levels()

    def level(line):
        volts = ml.ideal_volts(line.code)
        if line.kind == "quarter" and line.code == 4 * 32 + 3:
            volts += 0.0011
        if line.kind == "quarter" and line.code == 4 * 56 + 1:
            volts -= 0.0007
        if line.kind == "static":
            volts += 0.0004
        return volts

    waves = ml.read_waves(write_waves(tmp_path / "w.dat", level_waves(sched, level)))
    figures = ml.levels_figures(waves, sched.lines)
    assert figures["quarter_error_mv"] == pytest.approx(1.1, abs=1e-6)
    assert figures["quarter_225_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["kickback_mv"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("low, high", [(0.0021, -0.0013), (0.0013, -0.0021)])
def test_level_error_against_the_code_128_line(tmp_path, low, high):
    sched, _ = line_vectors.build_span()

    # the code-128 line sits 0.5 mV high, which calibration would remove
    def level(line):
        volts = ml.ideal_volts(line.code) + 0.0005
        if line.kind == "span" and line.code == 51:
            volts += low
        if line.kind == "span" and line.code == 207:
            volts += high
        return volts

    waves = ml.read_waves(write_waves(tmp_path / "w.dat", level_waves(sched, level)))
    figures = ml.span_figures(waves, sched.lines)
    assert figures["level_error_mv"] == pytest.approx(2.1, abs=1e-6)
    assert figures["level_51_mv"] == pytest.approx(low * 1e3, abs=1e-6)
    assert figures["level_207_mv"] == pytest.approx(high * 1e3, abs=1e-6)


def test_span_without_its_lines_fails(tmp_path):
    sched, _ = line_vectors.build_span()
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", level_waves(sched, lambda line: ml.ideal_volts(line.code))))
    with pytest.raises(ml.MeasureError):
        ml.span_figures(waves, [line for line in sched.lines if line.kind != "span"])
    with pytest.raises(ml.MeasureError):
        ml.span_figures(waves, [line for line in sched.lines if line.kind != "reference"])


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(ml.MeasureError):
        ml.read_waves(str(tmp_path / "absent.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(out)\n0.0 1.2\n1e-9 abc\n")
    with pytest.raises(ml.MeasureError):
        ml.read_waves(str(garbled))
    short = tmp_path / "short.dat"
    short.write_text("time v(out) v(cal_done)\n0.0 1.2\n1e-9 1.3\n")
    with pytest.raises(ml.MeasureError):
        ml.read_waves(str(short))
    assert ml.main(["patterns", str(tmp_path / "absent.dat")]) == 1


def test_missing_waveform_fails(tmp_path):
    lines = two_lines()
    columns = channel_waves(lines, [0, 0])
    del columns["v(cal_done)"]
    with pytest.raises(ml.MeasureError):
        ml.line_figures(ml.read_waves(write_waves(tmp_path / "w.dat", columns)), lines)


def test_decision_level_against_vddd(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    vddd = np.minimum(time / 5e-6, 1.0) * 1.8
    decision = np.where(time > 6e-6, 1.8, 0.0)
    decision[800] = 1.89
    decision[900:905] = 1.98
    columns = {"time": time, "v(vddd)": vddd, "v(xch.decision)": decision}
    for name in ("v(xch.trim4_q)", "v(xch.trim3_q)", "v(xch.trim2_q)", "v(xch.trim1_q)", "v(xch.trim0_q)",
                 "v(xch.half_q)"):
        columns[name] = np.zeros(time.shape)
    columns["v(xch.trim4_q)"][-1] = 1.8
    columns["v(xch.half_q)"][-1] = 1.8
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    figures = ml.trim_figures(waves)
    assert figures["decision_peak_pct"] == pytest.approx(110.0, abs=1e-6)
    assert figures["decision_high_pct"] == pytest.approx(110.0, abs=0.5)
    assert ml.trim_code_at(waves, time[-1]) == 33


def test_a_short_spike_is_not_a_held_level():
    time = np.linspace(0, 1e-6, 100001)
    supply = np.full(time.shape, 1.8)
    signal = np.full(time.shape, 1.8)
    signal[50000:50050] = 1.98
    figures = ml.level_figures(time, signal, supply)
    assert figures["decision_peak_pct"] == pytest.approx(110.0, abs=1e-6)
    assert figures["decision_high_pct"] == pytest.approx(100.0, abs=0.01)
    signal[50000:50400] = 1.98
    assert ml.level_figures(time, signal, supply)["decision_high_pct"] == pytest.approx(110.0, abs=0.01)


def test_reset_release_comes_from_the_stimulus():
    sched, _ = line_vectors.build(line_vectors.PROGRAMS["patterns"])
    assert ml.reset_release_s(sched) == pytest.approx(line_vectors.RESET_RELEASE_NS * 1e-9, abs=1e-15)


@pytest.mark.parametrize("events", [
    {0.0: {"qck": 0}},
    {0.0: {"rst_n": 0}, 35.0: {"qck": 1}},
    {0.0: {"rst_n": 1}, 6000.0: {"rst_n": 1}},
])
def test_reset_release_missing_from_the_stimulus_fails(events):
    sched = line_vectors.Schedule(0, events=events)
    with pytest.raises(ml.MeasureError):
        ml.reset_release_s(sched)


GATE_V = 0.84


def strobe_train(time, first_s, count, vddd=1.8, period_s=1.4e-6, width_s=35e-9):
    """Strobe pulses of width_s every period_s from first_s, at vddd level."""
    strobe = np.zeros(time.shape)
    for index in range(count):
        start = first_s + index * period_s
        strobe[(time >= start) & (time < start + width_s)] = vddd
    return strobe


def power_up_waves(trim_before=(0, 1, 1, 1, 1, 1), trim_after=(1, 0, 1, 1, 0, 1), bump_v=0.27, vmid_errors_v=(0.003, -0.007),
                   release_s=6e-6, done_s=21e-6, stop_s=30e-6, vddd=1.8, strobes=10):
    """Supplies ramp over 5 us; vmid sits at 1.65 V but for two excursions inside the calibration.
    The trim DAC's gates sit at GATE_V from the release on, and the strobe pulses every 1.4 us
    from 2.3 us after the release."""
    time = np.arange(0.0, stop_s + 1e-12, 5e-9)
    columns = {"time": time, "v(vddd)": np.minimum(time / 5e-6, 1.0) * vddd}
    columns["v(xch.strobe_q)"] = strobe_train(time, release_s + 2.3e-6, strobes, vddd)
    columns[ml.TRIM_GATE] = np.where(time < release_s, 0.5 * GATE_V, GATE_V)

    done = np.where(time >= done_s, vddd, 0.0)
    done[np.abs(time - 1.5e-6) < 0.2e-6] = bump_v
    columns["v(cal_done)"] = done

    for name, before, after in zip(ml.TRIM_LINES, trim_before, trim_after):
        columns[name] = np.where(time < done_s - 35e-9, before * vddd, after * vddd)

    # far from final before the release and after cal_done, where it is not judged
    vmid = np.full(time.shape, 1.65)
    vmid[time < release_s] = 0.9
    vmid[(time > done_s) & (time < done_s + 1e-6)] = 1.70
    first, second = vmid_errors_v
    vmid[np.abs(time - 10e-6) < 0.1e-6] += first
    vmid[np.abs(time - 15e-6) < 0.1e-6] += second
    # a ripple in the final window that averages to nothing
    tail = time > stop_s - 0.5e-6
    vmid[tail] += 0.001 * np.sin(2 * np.pi * time[tail] / 100e-9)
    columns["v(xch.xcore.xamp.vmid)"] = vmid
    return columns


def test_held_trim_code_is_read_after_cal_done(tmp_path):
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", power_up_waves()))
    done_s = ml.calibration_end_s(waves, 6e-6)
    assert done_s == pytest.approx(21e-6, abs=10e-9)
    # trim 10110 and half 1
    assert ml.held_trim_code(waves, done_s) == 45


@pytest.mark.parametrize("change", ["mid_rail", "moves_later", "missing"])
def test_held_trim_code_refuses_a_bad_record(tmp_path, change):
    columns = power_up_waves()
    time = columns["time"]
    if change == "mid_rail":
        columns["v(xch.trim2_q)"][:] = 0.9
    elif change == "moves_later":
        columns["v(xch.half_q)"][time > 25e-6] = 0.0
    else:
        del columns["v(xch.trim0_q)"]
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        ml.held_trim_code(waves, 21e-6)


def vmid_at_the_instants(columns, at_release_v, at_done_v, release_s=6e-6, done_s=21e-6):
    time = columns["time"]
    vmid = columns["v(xch.xcore.xamp.vmid)"]
    vmid[np.abs(time - release_s) < 0.05e-6] = 1.65 + at_release_v
    vmid[np.abs(time - done_s) < 0.05e-6] = 1.65 + at_done_v
    return columns


@pytest.mark.parametrize("errors", [(0.003, -0.005), (-0.005, 0.003)])
def test_vmid_error_at_the_release_and_at_cal_done(tmp_path, errors):
    columns = vmid_at_the_instants(power_up_waves(vmid_errors_v=(0.002, -0.009)), *errors)
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    assert ml.vmid_error_mv(waves, 6e-6, 21e-6) == pytest.approx(5.0, abs=1e-6)
    # the excursion of 9 mV at 15 us counts in the swing only
    assert ml.vmid_swing_mv(waves, 6e-6, 21e-6) == pytest.approx(9.0, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.003, -0.007), (-0.007, 0.003), (0.007, -0.003)])
def test_vmid_swing_inside_the_calibration_only(tmp_path, errors):
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", power_up_waves(vmid_errors_v=errors)))
    assert ml.vmid_swing_mv(waves, 6e-6, 21e-6) == pytest.approx(7.0, abs=1e-6)


def test_vmid_error_against_the_final_mean(tmp_path):
    columns = vmid_at_the_instants(power_up_waves(vmid_errors_v=(0.0, 0.0)), 0.0, 0.0)
    columns["v(xch.xcore.xamp.vmid)"][columns["time"] > 22e-6] += 0.004
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    assert ml.vmid_error_mv(waves, 6e-6, 21e-6) == pytest.approx(4.0, abs=1e-3)
    assert ml.vmid_swing_mv(waves, 6e-6, 21e-6) == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("measure", [ml.vmid_error_mv, ml.vmid_swing_mv])
def test_vmid_figures_refuse_a_bad_window(tmp_path, measure):
    columns = power_up_waves()
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        measure(waves, 21e-6, 6e-6)
    with pytest.raises(ml.MeasureError):
        measure(waves, 6e-6, 40e-6)
    del columns["v(xch.xcore.xamp.vmid)"]
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        measure(waves, 6e-6, 21e-6)


def test_cal_done_before_reset_against_final_vddd(tmp_path):
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", power_up_waves(bump_v=0.27)))
    assert ml.cal_done_before_reset_pct(waves, 6e-6) == pytest.approx(15.0, abs=1e-6)
    # the bump at 1.5 us is before a release at 1.2 us no longer
    assert ml.cal_done_before_reset_pct(waves, 1.2e-6) == pytest.approx(0.0, abs=1e-6)


def test_cal_done_before_reset_refuses_a_bad_record(tmp_path):
    columns = power_up_waves()
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        ml.cal_done_before_reset_pct(waves, 40e-6)
    with pytest.raises(ml.MeasureError):
        ml.cal_done_before_reset_pct(waves, 0.0)
    del columns["v(cal_done)"]
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        ml.cal_done_before_reset_pct(waves, 6e-6)


def test_power_up_figures_on_the_patterns_stimulus(tmp_path):
    sched, _ = line_vectors.build(line_vectors.PROGRAMS["patterns"])
    release_s = line_vectors.RESET_RELEASE_NS * 1e-9
    columns = power_up_waves(bump_v=0.09, release_s=release_s)
    # a bump above half of vddd before the release is not taken for cal_done
    columns["v(cal_done)"][np.abs(columns["time"] - 4e-6) < 0.1e-6] = 1.2
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    figures = ml.power_up_figures(waves, sched)
    assert figures["held_trim_code"] == 45
    assert figures["vmid_calibration_swing_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["vmid_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cal_done_before_reset_pct"] == pytest.approx(1.2 / 1.8 * 100, abs=1e-6)
    assert figures["trim_gate_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert "trim_recalibration_shift" not in figures


def test_strobe_edges_inside_the_window_only():
    time = np.arange(0.0, 30e-6, 1e-9)
    waves = {"time": time, "v(vddd)": np.full(time.shape, 1.8),
             "v(xch.strobe_q)": strobe_train(time, 8.0e-6, 12)}
    edges = ml.strobe_times_s(waves, 7.0e-6, 20.0e-6)
    # pulses at 8.0, 9.4, ... 19.2 us; the ninth, at 19.2 us, is the last inside the window
    assert len(edges) == 9
    assert edges[0] == pytest.approx(8.0e-6, abs=1.5e-9)
    assert edges[-1] == pytest.approx(19.2e-6, abs=1.5e-9)
    assert ml.strobe_times_s(waves, 8.5e-6, 9.0e-6) == []


@pytest.mark.parametrize("early, late", [(0.0006, -0.0002), (-0.0002, 0.0006), (0.0002, -0.0006)])
def test_trim_gate_error_takes_the_worst_strobe(tmp_path, early, late):
    columns = power_up_waves()
    time = columns["time"]
    gate = columns[ml.TRIM_GATE]
    # the gates settle during the search; the strobes at 9.7 and 19.5 us see the two errors
    gate[np.abs(time - 9.7e-6) < 50e-9] = GATE_V + early
    gate[np.abs(time - 19.5e-6) < 50e-9] = GATE_V + late
    # neither an excursion between strobes nor one at the first, mid-scale strobe is judged
    gate[np.abs(time - 12.0e-6) < 50e-9] = GATE_V + 0.01
    gate[np.abs(time - 8.3e-6) < 50e-9] = GATE_V - 0.01
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    assert ml.trim_gate_error_mv(waves, 6e-6, 21e-6) == pytest.approx(0.6, abs=1e-6)


def test_trim_gate_error_refuses_a_short_search_or_a_missing_node(tmp_path):
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", power_up_waves(strobes=9)))
    with pytest.raises(ml.MeasureError):
        ml.trim_gate_error_mv(waves, 6e-6, 21e-6)
    columns = power_up_waves()
    del columns[ml.TRIM_GATE]
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        ml.trim_gate_error_mv(waves, 6e-6, 21e-6)


def test_recalibration_stimulus():
    sched, end_ns = line_vectors.build(line_vectors.PROGRAMS["patterns"], recalibrate=True)
    edges = ml.reset_edges_s(sched)
    assert len(edges) == 2
    fall_s, rise_s = edges[1]
    assert fall_s > sched.lines[-1].end_ns * 1e-9
    assert rise_s - fall_s == pytest.approx(line_vectors.RESET_LOW_NS * 1e-9, abs=1e-15)
    assert end_ns * 1e-9 - rise_s == pytest.approx(line_vectors.RECALIBRATION_NS * 1e-9, abs=1e-15)
    # the buses are back at the code-128 level through the second calibration
    state = {}
    for time_ns in sorted(sched.events):
        if time_ns > rise_s * 1e9:
            break
        state.update(sched.events[time_ns])
    assert sum(state[f"ramp{bit}"] << bit for bit in range(6)) == line_vectors.CAL_INDEX
    # the patterns deck runs past the end of the stimulus
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "patterns.sp")).read()
    stop_us = float(deck.split("\ntran 5n ")[1].split("u")[0])
    assert stop_us * 1e3 >= end_ns


def recalibration_waves(first_code, second_code, release_s=6e-6, done_s=21e-6, fall_s=30e-6, again_s=31e-6,
                        done_again_s=46e-6, stop_s=47e-6, vddd=1.8):
    """A calibration from power-up held until the reset at fall_s, and a second one after again_s."""
    columns = power_up_waves(release_s=release_s, done_s=done_s, stop_s=stop_s)
    time = columns["time"]
    held = (time >= done_s - 35e-9) & (time < fall_s)
    second = time >= done_again_s - 35e-9
    for index, name in enumerate(ml.TRIM_LINES):
        first_bit = (first_code >> (5 - index)) & 1
        second_bit = (second_code >> (5 - index)) & 1
        columns[name] = np.where(held, first_bit * vddd, np.where(second, second_bit * vddd, 0.0))
    columns["v(cal_done)"] = np.where(((time >= done_s) & (time < fall_s)) | (time >= done_again_s), vddd, 0.0)
    columns["v(xch.strobe_q)"] += strobe_train(time, again_s + 2.3e-6, 10, vddd)
    return columns


@pytest.mark.parametrize("first, second, shift", [(32, 32, 0), (21, 32, 11), (33, 30, 3)])
def test_recalibration_shift(tmp_path, first, second, shift):
    sched = line_vectors.Schedule(0, events={0.0: {"rst_n": 0}, 6000.0: {"rst_n": 1}, 30000.0: {"rst_n": 0},
                                             31000.0: {"rst_n": 1}})
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", recalibration_waves(first, second)))
    figures = ml.power_up_figures(waves, sched)
    assert figures["held_trim_code"] == first
    assert figures["recalibrated_trim_code"] == second
    assert figures["trim_recalibration_shift"] == shift


def test_recalibration_that_never_ends_fails(tmp_path):
    sched = line_vectors.Schedule(0, events={0.0: {"rst_n": 0}, 6000.0: {"rst_n": 1}, 30000.0: {"rst_n": 0},
                                             31000.0: {"rst_n": 1}})
    columns = recalibration_waves(32, 32)
    columns["v(cal_done)"][columns["time"] >= 30e-6] = 0.0
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        ml.power_up_figures(waves, sched)


N_STATES = (32, 16, 24, 28, 30)
P_STATES = (32, 48, 40, 36, 34)


def search_waves(first_errors_v=(0.0007, -0.0003), release_s=6e-6, done_s=23e-6, vddd=1.8, passes="np",
                 states=(N_STATES, P_STATES), far_error_v=0.0):
    """One calibration: each pass strobes five times, 1.4 us apart, on its forced path. The
    settled out - vrn lies on a line in the trim state, 0.6 mV a state on N and 0.7 on P, and each
    pass's first strobe sits first_errors_v off it. A later strobe more than 16 states from
    mid-scale reads far_error_v off the line."""
    time = np.arange(0.0, 30e-6 + 1e-12, 5e-9)
    columns = {"time": time, "v(vddd)": np.minimum(time / 5e-6, 1.0) * vddd,
               "v(vrn)": np.full(time.shape, 1.6), "v(out)": np.full(time.shape, 1.2),
               "v(xch.strobe_q)": np.zeros(time.shape), "v(cal_done)": np.where(time >= done_s, vddd, 0.0)}
    for name in list(ml.FORCE_LINES.values()) + list(ml.TRIM_LINES):
        columns[name] = np.zeros(time.shape)
    starts = (8.0e-6, 16.0e-6)
    lines = {"n": (0.0004, 0.0006), "p": (-0.0002, 0.0007)}
    for index, path in enumerate(passes):
        start = starts[index]
        inside = (time >= start - 1.5e-6) & (time < start + 6.4e-6)
        columns[ml.FORCE_LINES[path]][inside] = vddd
        offset, slope = lines[path]
        for step, state in enumerate(states[index]):
            strobe_s = start + step * 1.4e-6
            window = (time >= strobe_s - 1.0e-6) & (time < strobe_s + 0.3e-6)
            error = offset + slope * (state - 32)
            if step == 0:
                error += first_errors_v[index]
            elif abs(state - 32) > 16:
                error += far_error_v
            columns["v(out)"][window] = 1.6 + error
            for bit, name in enumerate(ml.TRIM_LINES):
                columns[name][window] = ((state >> (5 - bit)) & 1) * vddd
            columns["v(xch.strobe_q)"][(time >= strobe_s) & (time < strobe_s + 35e-9)] = vddd
    return columns


def one_release(release_ns=6000.0):
    return line_vectors.Schedule(0, events={0.0: {"rst_n": 0}, release_ns: {"rst_n": 1}})


@pytest.mark.parametrize("errors, worst", [((0.0007, -0.0003), 0.7), ((-0.0003, 0.0007), 0.7),
                                           ((0.0003, -0.0007), 0.7), ((0.00005, 0.0), 0.05)])
def test_first_strobe_against_the_settled_line(tmp_path, errors, worst):
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", search_waves(errors)))
    figures = ml.first_strobe_figures(waves, one_release())
    assert figures["first_strobe_error_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["first_strobe_1n_mv"] == pytest.approx(errors[0] * 1e3, abs=1e-6)
    assert figures["first_strobe_1p_mv"] == pytest.approx(errors[1] * 1e3, abs=1e-6)


def test_first_strobe_fit_ignores_states_far_from_mid_scale(tmp_path):
    states = ((32, 16, 2, 24, 30), P_STATES)
    columns = search_waves((0.0002, 0.0001), states=states, far_error_v=0.05)
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    errors = ml.first_strobe_errors_v(ml.strobe_records(waves, 6e-6, 23e-6))
    assert [path for path, _ in errors] == ["n", "p"]
    assert errors[0][1] == pytest.approx(0.0002, abs=1e-9)
    assert errors[1][1] == pytest.approx(0.0001, abs=1e-9)


@pytest.mark.parametrize("change", ["no_force_line", "both_forced", "one_state", "off_mid_scale", "p_first",
                                    "no_vrn"])
def test_first_strobe_refuses_a_bad_record(tmp_path, change):
    states, passes = (N_STATES, P_STATES), "np"
    if change == "one_state":
        states = ((32, 30, 30, 30, 30), P_STATES)
    elif change == "off_mid_scale":
        states = ((30, 16, 24, 28, 30), P_STATES)
    elif change == "p_first":
        passes = "pn"
    columns = search_waves(states=states, passes=passes)
    if change == "no_force_line":
        del columns[ml.FORCE_LINES["p"]]
    elif change == "both_forced":
        columns[ml.FORCE_LINES["n"]][:] = 1.8
    elif change == "no_vrn":
        del columns["v(vrn)"]
    waves = ml.read_waves(write_waves(tmp_path / "w.dat", columns))
    with pytest.raises(ml.MeasureError):
        ml.first_strobe_figures(waves, one_release())
