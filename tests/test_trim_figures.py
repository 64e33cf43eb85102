import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim_figures as tf  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
STEP_MV = np.array([0.5, 1.0, 2.0, 4.0, 8.0, 0.25])
OFFSETS_MV = np.array([-3.0, -5.0, -9.0])


def printed_sweep(base_mv, corrections_mv, marker="tm:", columns=tf.LEVEL_NAMES):
    """ngspice's lines for a table of offsets and corrections, as the operating points print them."""
    lines = []
    for point, column in enumerate(columns):
        for state in tf.STATES:
            value = base_mv[point]
            if state != "base":
                value += corrections_mv[tf.CELLS.index(state), point]
            lines.append(f"{marker} error_{column}_{state}_uv = {value * 1e3:.6f}")
    return "\n".join(lines)


def uniform_table():
    return OFFSETS_MV.copy(), np.tile(STEP_MV[:, None], (1, 3))


def path_tables(n_offset_mv, p_offset_mv, p_gain=1.0):
    """Forced-path offsets and corrections, the P path's cells p_gain times the N path's."""
    return np.array([n_offset_mv, p_offset_mv]), np.column_stack([STEP_MV, STEP_MV * p_gain])


def test_table_round_trip():
    base, corrections = uniform_table()
    corrections[4, 2] = 7.0
    figures = tf.parse_figures(printed_sweep(base, corrections), "tm:")
    got_base, got_corrections = tf.trim_table(figures)
    assert np.allclose(got_base, base)
    assert np.allclose(got_corrections, corrections)


def test_path_table_keeps_the_paths_apart():
    base, corrections = path_tables(-5.0, 2.0, 1.5)
    figures = tf.parse_figures(printed_sweep(base, corrections, columns=tf.path_columns()), "tm:")
    got_base, got_corrections = tf.path_table(figures)
    assert np.allclose(got_base, [-5.0, 2.0])
    assert np.allclose(got_corrections[:, 1], 1.5 * got_corrections[:, 0])
    with pytest.raises(tf.TrimError):
        tf.trim_table(figures)


def test_path_gain_ratio_in_both_orders():
    _, corrections = path_tables(0.0, 0.0, 1.25)
    assert tf.path_gain_ratio(corrections) == pytest.approx(1.25)
    assert tf.path_gain_ratio(corrections[:, ::-1]) == pytest.approx(0.8)
    with pytest.raises(tf.TrimError):
        tf.path_gain_ratio(np.zeros((6, 2)))


def test_known_errors_and_sign():
    base, corrections = uniform_table()
    # code 10 is trim1 and trim3: 1 + 4 mV on top of the offset
    assert np.allclose(tf.errors_at(base, corrections, 10, 0), OFFSETS_MV + 5.0)
    assert np.allclose(tf.errors_at(base, corrections, 10, 1), OFFSETS_MV + 5.25)


def test_study_figures_and_midway():
    path_base, path_corrections = path_tables(-5.0, -3.0)
    # d = 2.0 - (-3.0) = 5 mV, so midway is 2.5 mV and the worst level is 0.5 mV past it
    trimmed = [2.0, 0.4, -3.0]
    pretrim = [5.0, -1.0, 2.0]
    figures = tf.study_figures(trimmed, pretrim, path_base, path_corrections, 10, 1)
    assert figures["held_code"] == 21
    assert figures["trimmed_error_mv"] == pytest.approx(3.0)
    assert figures["trimmed_error_2v5_mv"] == pytest.approx(-3.0)
    assert figures["midway_error_mv"] == pytest.approx(2.5)
    assert figures["midway_excess_mv"] == pytest.approx(0.5)
    assert figures["pretrim_error_mv"] == pytest.approx(5.0)
    assert figures["pretrim_error_0v7_mv"] == pytest.approx(5.0)
    assert figures["path_gain_ratio"] == pytest.approx(1.0)
    assert figures["trim_monotonic"] == 1
    flipped = tf.study_figures(trimmed[::-1], pretrim, path_base, path_corrections, 10, 1)
    assert flipped["midway_error_mv"] == pytest.approx(2.5)
    assert flipped["trimmed_error_0v7_mv"] == pytest.approx(-3.0)


@pytest.mark.parametrize("trimmed", [[1.0, 2.0], [1.0, float("nan"), 2.0], []])
def test_midway_needs_three_levels(trimmed):
    with pytest.raises(tf.TrimError):
        tf.midway_mv(trimmed)


def test_worst_in_both_orders():
    assert tf.worst_magnitude([1.0, -4.0, 2.0]) == 4.0
    assert tf.worst_magnitude([2.0, -4.0, 1.0][::-1]) == 4.0
    assert tf.worst_magnitude([-1.0, 3.0]) == tf.worst_magnitude([3.0, -1.0]) == 3.0


def test_steps_of_an_even_trim():
    base, corrections = uniform_table()
    worst, monotonic = tf.step_figures(tf.state_sweep(base, corrections, 1))
    assert worst == pytest.approx(0.25)
    assert monotonic == 1


def test_large_step_found_either_way_and_reversal():
    base, corrections = uniform_table()
    corrections[4, 1] = 9.0  # 16 is one step of 1.25 mV past 15.5
    worst, monotonic = tf.step_figures(tf.state_sweep(base, corrections, 1))
    assert worst == pytest.approx(1.25)
    corrections[4, 1] = 7.0  # and here it goes back by 0.75 mV
    worst, monotonic = tf.step_figures(tf.state_sweep(base, corrections, 1))
    assert worst == pytest.approx(0.75)
    assert monotonic == 0
    _, sign_flipped = tf.step_figures(-tf.state_sweep(*uniform_table(), 1))
    assert sign_flipped == 0


def test_comparator_offsets_take_the_trip_signs():
    lines = tf.path_parameter_lines(*path_tables(-3.0, 1.5), {0: 0.4, 1: -0.3})
    assert lines[-2] == "comparator_offset_swap_low_mv -0.4"
    assert lines[-1] == "comparator_offset_swap_high_mv -0.3"
    assert lines[0] == "offset_1v6_n_mv -3"
    assert lines[7] == "offset_1v6_p_mv 1.5"
    assert lines[5] == "trim4_1v6_n_mv 8"
    assert tf.parameter_lines(*uniform_table())[0] == "offset_0v7_mv -3"


@pytest.mark.parametrize("damage", ["drop", "garble", "repeat", "nan"])
def test_missing_or_garbled_sweep_fails(damage):
    text = printed_sweep(*uniform_table())
    if damage == "drop":
        text = text.replace("tm: error_1v6_trim2_uv", "tm: lost_1v6_trim2_uv")
    elif damage == "garble":
        text = text.replace("tm: error_1v6_trim2_uv = ", "tm: error_1v6_trim2_uv = x")
    elif damage == "repeat":
        text += "\ntm: error_0v7_base_uv = 1"
    else:
        text = text.replace("tm: error_0v7_half_uv = ", "tm: error_0v7_half_uv = nan#")
    with pytest.raises(tf.TrimError):
        tf.trim_table(tf.parse_figures(text, "tm:"))


def test_blank_value_fails():
    with pytest.raises(tf.TrimError):
        tf.parse_figures("tm: error_0v7_base_uv = ", "tm:")


def test_search_result_and_its_reach(tmp_path):
    path = tmp_path / "search.dat"
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(path, np.column_stack([time, np.zeros(11), np.linspace(0, 1e-3, 11)]), header="time v(decision) v(search)",
               comments="")
    waves = tf.read_waves(str(path), ("v(decision)", "v(search)"))
    assert tf.search_result(waves, "v(search)", 0.5e-6, 8.0) == pytest.approx(0.5)
    with pytest.raises(tf.TrimError):
        tf.search_result(waves, "v(search)", 1e-6, 1.0)
    with pytest.raises(tf.TrimError):
        tf.search_result(waves, "v(search)", 2e-6, 8.0)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "search.dat"
    path.write_text("time v(decision) v(search)\n0 0 0\n1e-9 0\n")
    with pytest.raises(tf.TrimError):
        tf.read_waves(str(path), ("v(decision)", "v(search)"))
    with pytest.raises(tf.TrimError):
        tf.read_waves(str(tmp_path / "absent.dat"), ("v(decision)",))


def test_held_state_must_be_the_mean_of_the_passes():
    bench = {"held_trim": 10, "held_half": 1, "first_code": 10, "second_code": 10, "reset_state": 32}
    assert tf.check_model(bench) == (10, 1)
    with pytest.raises(tf.TrimError):
        tf.check_model(dict(bench, second_code=12))
    with pytest.raises(tf.TrimError):
        tf.check_model(dict(bench, reset_state=33))
    with pytest.raises(tf.TrimError):
        tf.check_model({key: value for key, value in bench.items() if key != "first_code"})


def run_search(tmp_path, parameters):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "search.vvp"
    sources = [os.path.join(ROOT, name) for name in ("rtl/channel_ctrl.sv", "model/channel_model.sv",
                                                     "model/trim_search_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(parameters) + "\n")
    return subprocess.run(["vvp", "-N", str(image), f"+path_parameters={path}"], capture_output=True, text=True)


def test_search_on_the_model_trims_a_known_offset(tmp_path):
    # -5.1 mV on steps of 0.5 mV in both paths: both passes end at code 10, held 10.5
    result = run_search(tmp_path, tf.path_parameter_lines(*path_tables(-5.1, -5.1), {0: 0.0, 1: 0.0}))
    assert result.returncode == 0, result.stdout + result.stderr
    bench = tf.parse_figures(result.stdout, "tb:")
    assert (bench["first_code"], bench["second_code"]) == (10, 10)
    assert tf.check_model(bench) == (10, 1)


def test_each_pass_searches_its_own_path(tmp_path):
    # N path at -5.1 mV ends the first pass at code 10, P path at -3.1 mV the second at code 6
    result = run_search(tmp_path, tf.path_parameter_lines(*path_tables(-5.1, -3.1), {0: 0.0, 1: 0.0}))
    assert result.returncode == 0, result.stdout + result.stderr
    bench = tf.parse_figures(result.stdout, "tb:")
    assert (bench["first_code"], bench["second_code"]) == (10, 6)
    assert tf.check_model(bench) == (8, 1)
    swapped = tf.parse_figures(run_search(tmp_path, tf.path_parameter_lines(*path_tables(-3.1, -5.1),
                                                                            {0: 0.0, 1: 0.0})).stdout, "tb:")
    assert (swapped["first_code"], swapped["second_code"]) == (6, 10)


def test_comparator_offset_moves_the_passes_apart(tmp_path):
    result = run_search(tmp_path, tf.path_parameter_lines(*path_tables(-5.1, -5.1), {0: 1.2, 1: -1.2}))
    bench = tf.parse_figures(result.stdout, "tb:")
    # judged above from 1.2 mV in the first pass and from -1.2 mV in the second
    assert (bench["first_code"], bench["second_code"]) == (12, 7)
    assert (bench["held_trim"], bench["held_half"]) == (10, 0)


def test_garbled_parameters_stop_the_model(tmp_path):
    lines = tf.path_parameter_lines(*path_tables(-5.1, -5.1), {0: 0.0, 1: 0.0})
    for damaged in (lines[:-1], [lines[1], lines[0]] + lines[2:], lines[:5] + ["trim1_1v6_p_mv x"] + lines[6:]):
        result = run_search(tmp_path, damaged)
        assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
        assert "tb: held_trim" not in result.stdout
