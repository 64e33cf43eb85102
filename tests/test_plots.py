import os
import re
import struct
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

VDDD = 1.8


def trim_waves(states):
    """Waves of the trim bits holding each (code, half) for one time point."""
    data = {"time": np.arange(len(states), dtype=float), "v(vddd)": np.full(len(states), VDDD)}
    for position, name in enumerate(plots.TRIM_BITS):
        data[name] = np.array([VDDD * ((code >> (4 - position)) & 1) for code, _ in states])
    data[plots.HALF_BIT] = np.array([VDDD * half for _, half in states])
    return data


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# trim code from the bits

def test_trim_code_is_twice_the_code_plus_half_with_trim4_the_msb():
    # 10110 is 22; read backwards it would be 13
    code = plots.trim_code(trim_waves([(0, 0), (16, 0), (22, 1), (31, 1)]))
    assert list(code) == [0, 32, 45, 63]


def test_trim_code_threshold_is_half_the_final_vddd():
    data = trim_waves([(22, 1), (22, 1)])
    data[plots.TRIM_BITS[0]] = np.array([0.8, 1.0])
    assert list(plots.trim_code(data)) == [13, 45]


def test_trim_code_needs_every_bit_and_a_supply():
    data = trim_waves([(3, 0)])
    del data[plots.TRIM_BITS[2]]
    with pytest.raises(plots.PlotError, match="trim2"):
        plots.trim_code(data)
    data = trim_waves([(3, 0)])
    data["v(vddd)"] = np.zeros(1)
    with pytest.raises(plots.PlotError, match="vddd"):
        plots.trim_code(data)


# worst corner

def test_worst_largest_in_both_orders():
    assert plots.worst({"tt": 1.0, "ff_cold": 3.0}) == "ff_cold"
    assert plots.worst({"ff_cold": 3.0, "tt": 1.0}) == "ff_cold"


def test_worst_smallest_in_both_orders():
    assert plots.worst({"tt": 55.2, "ff_cold": 50.5}, largest=False) == "ff_cold"
    assert plots.worst({"ff_cold": 50.5, "tt": 55.2}, largest=False) == "ff_cold"


def test_worst_needs_numbers():
    with pytest.raises(plots.PlotError):
        plots.worst({})
    with pytest.raises(plots.PlotError, match="tt"):
        plots.worst({"tt": float("nan"), "ss_hot": 1.0})


# values.csv

VALUES = """row,where,value,unit,netlist
phase_margin,tt,55.1507,deg,extracted
phase_margin,ff_cold,50.5356,deg,extracted
trimmed_error,ff_cold sample 1,5.3,mV,extracted
"""


def test_phase_margin_rows_by_corner_leave_out_samples(tmp_path):
    rows = plots.read_values(write(str(tmp_path / "values.csv"), VALUES))
    margins = plots.row_by_corner(rows, "phase_margin")
    assert margins == {"tt": 55.1507, "ff_cold": 50.5356}
    assert plots.worst(margins, largest=False) == "ff_cold"
    with pytest.raises(plots.PlotError, match="trimmed_error"):
        plots.row_by_corner(rows, "trimmed_error")


def test_values_garbled_or_missing_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="is not a number"):
        plots.read_values(write(str(tmp_path / "a.csv"), VALUES.replace("50.5356", "fifty")))
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_values(write(str(tmp_path / "b.csv"), VALUES.replace("netlist", "source")))
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_values(write(str(tmp_path / "c.csv"), VALUES + "phase_margin,tt\n"))
    with pytest.raises(plots.PlotError, match="missing .*none.csv"):
        plots.read_values(str(tmp_path / "none.csv"))


# trim_mismatch samples

SAMPLE_LOG = """trimmed_error_mv = 2.28902
pretrim_error_mv = 4.44725
trimmed_error_2v5_mv = -2.28902
"""


def test_sample_errors_known_answer_and_seeds_in_order(tmp_path):
    bench = tmp_path / "spec" / "trim_mismatch"
    for name in ("ss_hot_sample_10", "ss_hot_sample_2", "ff_cold_sample_1"):
        write(str(bench / name / "command.log"), SAMPLE_LOG)
    samples = plots.sample_folders(str(tmp_path), "trim_mismatch")
    assert list(samples) == ["ss_hot", "ff_cold"]
    assert list(samples["ss_hot"]) == [2, 10]
    assert plots.sample_errors(samples["ss_hot"][10]) == (2.28902, 4.44725)


def test_sample_errors_fail_on_missing_garbled_or_repeated(tmp_path):
    with pytest.raises(plots.PlotError, match="missing .*command.log"):
        plots.sample_errors(str(tmp_path))
    write(str(tmp_path / "command.log"), "trimmed_error_mv = 2.3\n")
    with pytest.raises(plots.PlotError, match="pretrim_error_mv"):
        plots.sample_errors(str(tmp_path))
    write(str(tmp_path / "command.log"), "trimmed_error_mv = 2.3x\npretrim_error_mv = 4\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.sample_errors(str(tmp_path))
    write(str(tmp_path / "command.log"), SAMPLE_LOG + "pretrim_error_mv = 5\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.sample_errors(str(tmp_path))


def test_no_samples_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "trim_mismatch" / "tt")
    with pytest.raises(plots.PlotError, match="no sample runs"):
        plots.sample_folders(str(tmp_path), "trim_mismatch")


# model line outputs

def model_log(codes):
    return "".join(f"tb: out_{code}_uv = {400000 + 9375 * code}\n" for code in codes)


def test_model_outputs_in_volts(tmp_path):
    outputs = plots.model_outputs(write(str(tmp_path / "lines_vvp.log"), "tb: held_state = 31\n" + model_log(range(256))))
    assert outputs[0] == pytest.approx(0.4)
    assert outputs[255] == pytest.approx(2.790625)


def test_model_outputs_need_every_code(tmp_path):
    path = write(str(tmp_path / "lines_vvp.log"), model_log(range(255)))
    with pytest.raises(plots.PlotError, match="255"):
        plots.model_outputs(path)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.model_outputs(str(tmp_path / "none.log"))


# drawing

def loop_file(path, gain_db):
    frequency = np.logspace(0, 8, 33)
    rows = ["frequency t1db t1ph t2db t2ph t3db t3ph"]
    for f in frequency:
        db = gain_db - 20 * np.log10(1 + f / 100.0)
        rows.append(" ".join(f"{value:.6e}" for value in (f, db, -90, db - 1, -95, db - 2, -100)))
    write(path, "\n".join(rows) + "\n")


def png_comments(path):
    with open(path, "rb") as handle:
        data = handle.read()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    comments, offset = [], 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt" and body.startswith(b"Comment\0"):
            comments.append(body[len(b"Comment\0"):].decode("latin-1"))
        offset += 12 + length
    return comments


def loop_run(tmp_path):
    run_folder = tmp_path / "run"
    write(str(run_folder / "spec" / "values.csv"), VALUES)
    loop_file(str(run_folder / "spec" / "loop" / "tt" / "loop.dat"), 90)
    loop_file(str(run_folder / "spec" / "loop" / "ff_cold" / "loop.dat"), 80)
    return run_folder


def test_loop_plot_is_small_and_names_its_generator_and_run(tmp_path):
    import matplotlib  # noqa: F401
    run_folder = loop_run(tmp_path)
    out = tmp_path / "plots"
    assert plots.main([str(run_folder), str(out), "--only", "loop"]) == 0
    png = str(out / "loop.png")
    assert os.path.getsize(png) <= plots.MAX_BYTES
    assert png_comments(png) == [f"generated by doc/plots.py from {run_folder}"]


def test_missing_loop_data_of_the_worst_corner_fails_naming_it(tmp_path, capsys):
    import matplotlib  # noqa: F401
    run_folder = loop_run(tmp_path)
    os.remove(run_folder / "spec" / "loop" / "ff_cold" / "loop.dat")
    assert plots.main([str(run_folder), str(tmp_path / "plots"), "--only", "loop"]) == 1
    assert re.search(r"missing \S*ff_cold/loop\.dat", capsys.readouterr().err)
    assert not os.path.exists(tmp_path / "plots" / "loop.png")


def test_trim_plot_fails_on_a_sample_without_figures(tmp_path, capsys):
    import matplotlib  # noqa: F401
    bench = tmp_path / "spec" / "trim_mismatch"
    for corner in ("ss_hot", "ss_cold", "ff_hot", "ff_cold"):
        for seed in range(1, 21):
            write(str(bench / f"{corner}_sample_{seed}" / "command.log"), SAMPLE_LOG)
    assert plots.main([str(tmp_path), str(tmp_path / "plots"), "--only", "trim"]) == 0
    write(str(bench / "ss_hot_sample_2" / "command.log"), "trim_monotonic = 1\n")
    assert plots.main([str(tmp_path), str(tmp_path / "plots"), "--only", "trim"]) == 1
    assert "ss_hot_sample_2" in capsys.readouterr().err


def test_every_corner_needs_every_seed():
    full = {"ss_hot": {seed: "" for seed in range(1, 21)}, "ff_cold": {seed: "" for seed in range(1, 21)}}
    plots.check_seeds(full, ["ss_hot", "ff_cold"], 20)
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.check_seeds(full, ["ss_hot", "ss_cold"], 20)
    del full["ff_cold"][7]
    with pytest.raises(plots.PlotError, match="ff_cold .*19"):
        plots.check_seeds(full, ["ss_hot", "ff_cold"], 20)
