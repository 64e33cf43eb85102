import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch_budget as mb  # noqa: E402
import trim_figures as tf  # noqa: E402

NETLIST = """* two cells
.subckt other a b
XM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 mult=1 m=1
.ends
.subckt interpolating_amp in out vdda vss
XMFPa vss in np_a np_a sky130_fd_pr__pfet_g5v0d10v5 L=3 W=1.5 nf=1
+ mult=2 m=2
XMSN np_a bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.5 nf=1 mult=4 m=4
XDUM vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.5 nf=1 mult=1 m=1
R1 out vss 1k
.ends
"""


def test_steps_every_working_gate():
    text, devices = mb.stepped_netlist(NETLIST)
    assert [device.name for device in devices] == ["XMFPa", "XMSN"]
    assert "XMFPa vss gate_step_0 np_a np_a" in text
    assert "vgate_step_0 gate_step_0 in 0" in text
    assert "vgate_step_1 gate_step_1 bias 0" in text
    assert "XDUM vss vss vss vss" in text
    assert "XM1 a b a a" in text
    assert text.count("vgate_step_") == 2


def test_kit_sigmas():
    _, devices = mb.stepped_netlist(NETLIST)
    follower, sink = devices
    assert follower.sigma_mv == pytest.approx(12.0 / np.sqrt(1.5 * 3 * 2))
    assert sink.sigma_mv == pytest.approx(8.2 / np.sqrt(0.5 * 4 * 4))


@pytest.mark.parametrize("broken", [
    NETLIST.replace(".subckt interpolating_amp", ".subckt amp"),
    NETLIST.replace(".ends\n", "", 2).replace(".ends", ""),
    NETLIST.replace(" W=0.5 nf=1 mult=4", " nf=1 mult=4"),
    NETLIST.replace("L=3 W=1.5", "L=3 W=wide"),
    NETLIST.replace("sky130_fd_pr__", "nokit_"),
])
def test_broken_netlists_fail(broken):
    with pytest.raises(tf.TrimError):
        mb.stepped_netlist(broken)


def printed(base_uv, values_uv):
    lines = [f"{mb.MARK} error_base_uv = {base_uv}"]
    lines += [f"{mb.MARK} error_{index}_uv = {'' if value is None else value}" for index, value in enumerate(values_uv)]
    return "\n".join(lines)


def test_points_per_mv():
    base, points, missing = mb.read_points(printed(100.0, [350.0, 100.0, -400.0]), range(3))
    assert base == pytest.approx(0.1)
    assert missing == []
    assert np.allclose(mb.in_order(points, 3), [0.25, 0.0, -0.5])


def test_failed_point_is_listed():
    text = printed(100.0, [350.0, None, -400.0]) + "\nError: The operating point could not be simulated successfully."
    _, points, missing = mb.read_points(text, range(3))
    assert missing == [1]
    assert sorted(points) == [0, 2]
    with pytest.raises(tf.TrimError):
        mb.in_order(points, 3)


def test_error_without_failed_point_fails():
    with pytest.raises(tf.TrimError):
        mb.read_points(printed(100.0, [350.0]) + "\nWarning: singular matrix", range(1))


def test_missing_or_garbled_point_fails():
    with pytest.raises(tf.TrimError):
        mb.read_points(printed(100.0, [350.0]), range(2))
    with pytest.raises(tf.TrimError):
        mb.read_points(printed(100.0, [350.0]).replace("350.0", "3.5.0"), range(1))
    with pytest.raises(tf.TrimError):
        mb.read_points(f"{mb.MARK} error_base_uv = \n{mb.MARK} error_0_uv = 1.0", range(1))


def devices_of(sigmas, labels):
    devices = []
    for sigma, label in zip(sigmas, labels):
        device = mb.Device(label, "n", sigma, "d", "g", "s", 1.0, 1.0, 1.0)
        device.label = label
        devices.append(device)
    return devices


def test_budget_known_answer():
    devices = devices_of([2.0, 4.0, 1.0], ["follower", "shared", "pair"])
    low = np.array([1.0, 0.5, 0.0])
    high = np.array([0.0, 0.5, -3.0])
    figures, ranked = mb.budget(devices, low, high)
    # d parts: 2, 0 and 3 mV
    assert figures["sigma_d_mv"] == pytest.approx(np.sqrt(13.0))
    assert figures["sigma_low_mv"] == pytest.approx(np.sqrt(8.0))
    assert figures["sigma_high_mv"] == pytest.approx(np.sqrt(13.0))
    assert figures["correlation"] == pytest.approx((0.0 + 4.0 + 0.0) / np.sqrt(8.0 * 13.0))
    assert ranked == [("pair", pytest.approx(3.0)), ("follower", pytest.approx(2.0)), ("shared", pytest.approx(0.0))]


def test_budget_ranks_in_either_order():
    devices = devices_of([1.0, 1.0], ["small", "large"])
    _, ranked = mb.budget(devices, np.array([0.5, 2.0]), np.array([0.1, 0.1]))
    assert [label for label, _ in ranked] == ["large", "small"]
    devices = devices_of([1.0, 1.0], ["large", "small"])
    _, ranked = mb.budget(devices, np.array([2.0, 0.5]), np.array([0.1, 0.1]))
    assert [label for label, _ in ranked] == ["large", "small"]


def test_budget_adds_fingers_in_power():
    devices = devices_of([1.0, 1.0], ["MP1", "MP1"])
    _, ranked = mb.budget(devices, np.array([4.0, 5.0]), np.array([1.0, 1.0]))
    assert ranked == [("MP1", pytest.approx(5.0))]


def test_budget_needs_matching_inputs():
    devices = devices_of([1.0], ["one"])
    with pytest.raises(tf.TrimError):
        mb.budget(devices, np.array([1.0, 2.0]), np.array([0.0, 0.0]))
    with pytest.raises(tf.TrimError):
        mb.budget(devices, np.array([0.0]), np.array([0.0]))


def test_fingers_take_schematic_names():
    _, schematic = mb.stepped_netlist(NETLIST)
    drawn = NETLIST.replace("XMFPa vss in np_a np_a sky130_fd_pr__pfet_g5v0d10v5 L=3 W=1.5 nf=1\n+ mult=2 m=2",
                            "X0 vss in np_a np_a sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3\n"
                            "X1 vss in np_a np_a sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3")
    drawn = drawn.replace("XMSN np_a bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.5 nf=1 mult=4 m=4",
                          "X2 a_12_3# bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4\n"
                          "X3 vdda other vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4")
    _, devices = mb.stepped_netlist(drawn)
    mb.label_devices(devices, schematic)
    assert [device.label for device in devices] == ["MFPa", "MFPa", "MSN", "3"]
    assert mb.figure_name("MDN1/MDN2") == "share_mdn1_mdn2_mv"
