import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow as rf  # noqa: E402


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold, unit="ns"):
    lines = [f"time_unit {unit}"]
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        for check, slack in (("setup", setup), ("hold", hold)):
            lines += [f"== {corner} {check}",
                      "Group                                    Slack",
                      "----------------------------------------------",
                      "asynchronous                           27.1251",
                      f"qck                                    {slack:.4f}",
                      ""]
    return "\n".join(lines)


FINAL_SDC = """create_clock -name qck -period 35.0000 [get_ports {qck}]
set_propagated_clock [get_clocks {qck}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def flow_tree(tmp_path, report, setup_ws, hold_ws, drc_errors=0, drc_listing="", sdc=FINAL_SDC):
    logs = tmp_path / "logs" / "sky130hd" / "channel_ctrl" / "base"
    reports = tmp_path / "reports" / "sky130hd" / "channel_ctrl" / "base"
    results = tmp_path / "results" / "sky130hd" / "channel_ctrl" / "base"
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(report)
    (reports / "5_route_drc.rpt").write_text(drc_listing)
    (results / "6_final.sdc").write_text(sdc)
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors__iter:0": 61, "detailedroute__route__drc_errors": drc_errors}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws,
        "finish__timing__hold__ws": hold_ws,
        "finish__design__instance__area__stdcell": 3175.55,
        "finish__design__core__area": 6386.12}))
    return tmp_path


# corner report

def test_known_answer_and_group_minimum():
    slacks = rf.read_corner_slacks(corner_report(15.9032, 0.6878, 17.0316, 0.2078))
    assert slacks[("slow", "setup")] == pytest.approx(15.9032, abs=1e-6)
    assert slacks[("fast", "hold")] == pytest.approx(0.2078, abs=1e-6)


def test_worst_is_slow_setup_and_fast_hold():
    worst = rf.worst_slacks(rf.read_corner_slacks(corner_report(12.5, 0.75, 14.25, 0.125)))
    assert worst == {"setup": pytest.approx(12.5), "hold": pytest.approx(0.125)}


def test_worst_is_fast_setup_and_slow_hold():
    worst = rf.worst_slacks(rf.read_corner_slacks(corner_report(14.25, 0.125, 12.5, 0.75)))
    assert worst == {"setup": pytest.approx(12.5), "hold": pytest.approx(0.125)}


def test_negative_slack_keeps_its_sign():
    worst = rf.worst_slacks(rf.read_corner_slacks(corner_report(3.0, 0.4, 5.0, -0.0625)))
    assert worst["hold"] == pytest.approx(-0.0625)


def test_missing_corner_fails():
    text = corner_report(12.5, 0.75, 14.25, 0.125)
    slow_only = text.split("== fast setup")[0]
    with pytest.raises(rf.FigureError):
        rf.worst_slacks(rf.read_corner_slacks(slow_only))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("0.1250", "0.12.5"),
    lambda text: text.replace("qck                                    0.1250", "qck"),
    lambda text: text.replace("time_unit ns", "time_unit ps"),
    lambda text: text.replace("time_unit ns\n", ""),
    lambda text: text.split("== fast hold")[0] + "== fast hold\nNo paths found.\n",
    lambda text: "",
])
def test_garbled_report_fails(damage):
    text = damage(corner_report(12.5, 0.75, 14.25, 0.125))
    with pytest.raises(rf.FigureError):
        rf.worst_slacks(rf.read_corner_slacks(text))


# metrics, route and derate

def test_metric_missing_or_not_a_number(tmp_path):
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"a": 1.5, "b": "nan", "c": None}))
    assert rf.read_metric(path, "a") == 1.5
    for key in ("b", "c", "d"):
        with pytest.raises(rf.FigureError):
            rf.read_metric(path, key)
    path.write_text("{\"a\": 1.5,")
    with pytest.raises(rf.FigureError):
        rf.read_metric(path, "a")


def test_route_violations_against_the_drc_report(tmp_path):
    metrics = tmp_path / "route.json"
    listing = tmp_path / "drc.rpt"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    listing.write_text("violation type: Short\n")
    assert rf.read_route_violations(metrics, listing) == 3
    listing.write_text("")
    with pytest.raises(rf.FigureError):
        rf.read_route_violations(metrics, listing)
    with pytest.raises(rf.FigureError):
        rf.read_route_violations(metrics, tmp_path / "absent.rpt")


def test_derate_must_be_in_the_final_sdc():
    rf.check_derate(FINAL_SDC)
    with pytest.raises(rf.FigureError):
        rf.check_derate(FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(rf.FigureError):
        rf.check_derate(FINAL_SDC.replace("-early 0.9500", "-early 0.9700"))
    with pytest.raises(rf.FigureError):
        rf.check_derate(FINAL_SDC.replace("-late 1.0500", "-cell_delay -late 1.0500"))


# whole reading

def test_figures_from_a_flow_tree(tmp_path):
    work = flow_tree(tmp_path, corner_report(15.9032, 0.6878, 17.0316, 0.2078), 15.9032, 0.207834)
    figures = rf.read_figures(work)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(15.9032)
    assert figures["hold_slack_ns"] == pytest.approx(0.2078)
    assert figures["design_area_um2"] == pytest.approx(3175.55)
    text = rf.format_figures(figures)
    assert "route_violations = 0\n" in text
    assert "hold_slack_ns = 0.2078\n" in text


def test_figures_disagreeing_with_the_flow_fail(tmp_path):
    work = flow_tree(tmp_path, corner_report(15.9032, 0.6878, 17.0316, 0.2078), 15.9032, 0.4156)
    with pytest.raises(rf.FigureError):
        rf.read_figures(work)


def test_figures_without_derate_fail(tmp_path):
    sdc = FINAL_SDC.replace("set_timing_derate -early 0.9500\n", "")
    work = flow_tree(tmp_path, corner_report(15.9032, 0.6878, 17.0316, 0.2078), 15.9032, 0.2078, sdc=sdc)
    with pytest.raises(rf.FigureError):
        rf.read_figures(work)


# script

def run_script(tmp_path, makefile=None, **environment):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if makefile is not None:
        flow_home = tmp_path / "orfs"
        flow_home.mkdir()
        (flow_home / "Makefile").write_text(makefile)
        env["FLOW_HOME"] = str(flow_home)
    env.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], env=env,
                          capture_output=True, text=True)


def test_script_needs_a_run_folder(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_failed_make_prints_no_figure(tmp_path):
    result = run_script(tmp_path, "finish:\n\t@exit 2\n", SIGNOFF_DIR=str(tmp_path / "run"), PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_flow_without_reports_prints_no_figure(tmp_path):
    result = run_script(tmp_path, "finish:\n\t@true\nrun:\n\t@true\n",
                        SIGNOFF_DIR=str(tmp_path / "run"), PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout
