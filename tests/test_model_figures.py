import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_figures as mf  # noqa: E402
import parameters  # noqa: E402
import run  # noqa: E402
import trim_figures as tf  # noqa: E402
import trim_temperature as tt  # noqa: E402

LSB = mf.LSB_V


def ideal_outputs(offset_v=0.0):
    return {code: 0.4 + offset_v + code * LSB for code in range(mf.CODES)}


# linearity

def test_ideal_line_has_no_error_and_offset_is_not_inl():
    figures = mf.linearity(ideal_outputs(offset_v=0.005))
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zero_error_mv"] == pytest.approx(5.0)


def test_one_code_raised_gives_its_inl_and_two_dnl_steps():
    outputs = ideal_outputs()
    outputs[100] += 0.4 * LSB
    figures = mf.linearity(outputs)
    assert figures["inl_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert figures["inl_worst_code"] == 100
    assert figures["dnl_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert figures["dnl_worst_code"] in (100, 101)


def test_worst_dnl_is_picked_by_magnitude_in_both_orders():
    for low, high in ((40, 200), (200, 40)):
        outputs = ideal_outputs()
        outputs[low] += 0.1 * LSB
        outputs[high] -= 0.25 * LSB
        figures = mf.linearity(outputs)
        assert figures["dnl_lsb"] == pytest.approx(0.25, rel=1e-6)
        assert figures["inl_worst_code"] == high


def test_bow_is_inl_against_the_end_points():
    codes = np.arange(mf.CODES)
    bow = 0.3 * LSB * np.sin(np.pi * codes / 255)
    figures = mf.linearity({code: 0.4 + code * LSB + bow[code] for code in range(mf.CODES)})
    assert figures["inl_lsb"] == pytest.approx(0.3, rel=1e-3)


def test_curves_keep_the_sign_and_put_each_step_at_its_upper_code():
    outputs = ideal_outputs()
    outputs[100] += 0.4 * LSB
    volts, inl, dnl, step = mf.curves(outputs)
    assert step == pytest.approx(LSB)
    assert volts[100] == pytest.approx(0.4 + 100.4 * LSB)
    assert inl[100] == pytest.approx(0.4, rel=1e-6)
    assert dnl[99] == pytest.approx(0.4, rel=1e-6)
    assert dnl[100] == pytest.approx(-0.4, rel=1e-6)
    assert len(dnl) == mf.CODES - 1


def test_linearity_needs_every_code_and_numbers():
    outputs = ideal_outputs()
    del outputs[17]
    with pytest.raises(mf.FigureError):
        mf.linearity(outputs)
    outputs = ideal_outputs()
    outputs[17] = float("nan")
    with pytest.raises(mf.FigureError):
        mf.linearity(outputs)
    with pytest.raises(mf.FigureError):
        mf.linearity({code: 0.4 + 2 * code * LSB for code in range(mf.CODES)})


# agreement

def test_agreement_is_the_worst_difference_with_its_sign_kept():
    for model_32, model_224 in ((1.6011, 1.6000), (1.6000, 1.6011)):
        transistors = {32: 1.6, 128: 1.6, 224: 1.6}
        model = {32: model_32, 128: 1.6 - 0.0004, 224: model_224}
        figures = mf.agreement(model, transistors)
        assert figures["error_mv"] == pytest.approx(1.1, rel=1e-6)
        assert figures["difference_128_mv"] == pytest.approx(-0.4, rel=1e-6)


def test_agreement_needs_the_same_codes():
    with pytest.raises(mf.FigureError):
        mf.agreement({32: 1.0, 128: 1.0}, {32: 1.0, 224: 1.0})
    with pytest.raises(mf.FigureError):
        mf.agreement({}, {})


# model bench output

def test_line_outputs_in_volts_and_exactly_the_codes():
    figures = {"out_32_uv": 700123.0, "out_128_uv": 1600000.0, "held_state": 31.0}
    outputs = run.line_outputs(figures, [32, 128])
    assert outputs[32] == pytest.approx(0.700123)
    with pytest.raises(tf.TrimError):
        run.line_outputs(figures, [32, 128, 224])
    with pytest.raises(tf.TrimError):
        run.line_outputs(figures, [32])


# block figures

def step_waves(path, slew_v_per_us, tau_ns):
    """The settling deck's output for a known slew rate and time constant."""
    time = np.arange(0.0, parameters.SETTLE_STOP_NS + 1.0, 1.0) * 1e-9
    start, large = parameters.SLEW_FROM_V, parameters.SLEW_TO_V - parameters.SLEW_FROM_V
    ramp = np.clip((time - parameters.SLEW_AT_NS * 1e-9) * slew_v_per_us * 1e6, 0.0, large)
    small = np.where(time > parameters.SMALL_AT_NS * 1e-9,
                     parameters.SMALL_STEP_V * (1 - np.exp(-(time - parameters.SMALL_AT_NS * 1e-9) / (tau_ns * 1e-9))),
                     0.0)
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for t, v in zip(time, start + ramp + small):
            handle.write(f"{t:.9e} {v:.9e}\n")


def test_settle_figures_known_answer(tmp_path):
    path = tmp_path / "settle.dat"
    step_waves(path, 1.5, 120.0)
    slew, tau = parameters.settle_figures(str(path))
    assert slew == pytest.approx(1.5, rel=0.01)
    assert tau == pytest.approx(120.0, rel=0.03)


def test_settle_figures_fail_on_a_step_that_did_not_arrive(tmp_path):
    path = tmp_path / "settle.dat"
    step_waves(path, 0.2, 120.0)
    with pytest.raises(tf.TrimError):
        parameters.settle_figures(str(path))
    path.write_text("time v(out)\n0 1.2\nbad line\n")
    with pytest.raises(tf.TrimError):
        parameters.settle_figures(str(path))


def test_weights_normalised_and_gains_must_be_there():
    figures = {f"gain_{path}_{name}_ppm": 0.0 for path in parameters.PATHS for name in tf.LEVEL_NAMES}
    figures["gain_a_1v6_ppm"] = -10000.0  # in_a at 0.49
    weights = parameters.weight_figures(figures)
    assert weights["weight_a_1v6"] == pytest.approx(0.49 / 0.99)
    assert weights["weight_b_1v6"] == pytest.approx(0.25 / 0.99)
    assert weights["weight_a_0v7"] == pytest.approx(0.5)
    del figures["gain_c_2v5_ppm"]
    with pytest.raises(tf.TrimError):
        parameters.weight_figures(figures)


def test_bus_climbs_from_vr0_holds_still_then_climbs_on():
    points, hold_ns, still_ns, climbed_ns, steps = parameters.bus_points(1.6, 16)
    assert points[0] == (0.0, 0.4)
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))

    def level_at(when):
        return [value for time, value in points if time <= when][-1]
    assert level_at(hold_ns) == pytest.approx(1.6)
    last_step = max(time for time, value in points if time <= hold_ns)
    assert hold_ns - last_step == pytest.approx(parameters.HOLD_AFTER_STEP_NS - 2.0)
    assert still_ns - hold_ns == pytest.approx(parameters.STILL_NS)
    assert level_at(still_ns - 1.0) == pytest.approx(1.6)
    assert steps == 16
    assert level_at(climbed_ns) == pytest.approx(1.6 + 16 * parameters.BUS_STEP_V)
    points, _, still_ns, climbed_ns, _ = parameters.bus_points(2.725)
    assert climbed_ns == still_ns and points[-1][1] == pytest.approx(2.725)
    with pytest.raises(tf.TrimError):
        parameters.bus_points(2.725, 16)
    with pytest.raises(tf.TrimError):
        parameters.bus_points(1.2)


def climb_printout(follow_uv, climb_uv=None):
    figures = {"bus_climb_uv": parameters.CLIMB_STEPS * parameters.BUS_STEP_V * 1e6 if climb_uv is None else climb_uv}
    for path in parameters.PATHS:
        figures[f"follow_{path}_uv"] = follow_uv
    return figures


def test_climb_share_with_its_sign_and_a_short_climb_fails():
    full = parameters.CLIMB_STEPS * parameters.BUS_STEP_V * 1e6
    figures = climb_printout(600.0)
    figures["follow_b_uv"] = -300.0
    shares = parameters.climb_figures(figures)
    assert shares["climb_a"] == pytest.approx(600.0 / full)
    assert shares["climb_b"] == pytest.approx(-300.0 / full)
    with pytest.raises(tf.TrimError):
        parameters.climb_figures(climb_printout(600.0, climb_uv=full / 2))
    del figures["follow_c_uv"]
    with pytest.raises(tf.TrimError):
        parameters.climb_figures(figures)


def test_line_parameters_in_the_models_order():
    full = parameters.CLIMB_STEPS * parameters.BUS_STEP_V * 1e6
    figures = climb_printout(60.0)
    figures.update({f"pedestal_{path}_{name}_uv": 100.0 * index
                    for index, (path, name) in enumerate((p, n) for p in parameters.PATHS
                                                         for n in parameters.PEDESTAL_NAMES)})
    weights = {f"weight_{path}_{name}": 0.25 for path in parameters.PATHS for name in tf.LEVEL_NAMES}
    lines = parameters.line_parameter_lines(figures, weights, 110.0, 1.4)
    assert lines[0] == "pedestal_a_0v4_mv 0"
    assert lines[1] == "pedestal_a_1v0_mv 0.1"
    assert lines[15] == f"climb_a {60.0 / full:.9g}"
    assert lines[-2:] == ["settle_tau_ns 110", "slew_v_per_us 1.4"]
    assert len(lines) == 3 * 5 + 3 + 3 * 3 + 2


# temperature

def test_temperature_goes_after_the_header_once():
    deck = "title\n.include header.spice\n.include cells.spice\nv1 a 0 1\n"
    set_deck = tt.at_temperature(deck, -40)
    assert set_deck.splitlines()[2] == ".temp -40"
    with pytest.raises(tf.TrimError):
        tt.at_temperature(set_deck, 100)


def test_weights_and_settling_run_with_free_steering():
    # the operating points before them end on a forced path, which the weights must not inherit
    lines = parameters.weight_lines(1.8)
    first_ac = lines.index("ac lin 1 1 1")
    for side in tf.FORCED:
        assert f"alter vforce_{side} dc = 0" in lines[:first_ac]
    assert not any(line.startswith("alter vforce_") and not line.endswith("dc = 0") for line in lines)
