#!/usr/bin/env python3
"""Routes channel_ctrl with the stock OpenROAD flow and prints its figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SOURCES = [FLOW / "config.mk", FLOW / "constraint.sdc", FLOW / "report_slack.tcl",
           ROOT / "rtl" / "channel_ctrl.sv"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
PLATFORM = "sky130hd"
DESIGN = "channel_ctrl"
CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]

# A block this small gains nothing past three threads, and CI may have two cores.
MOST_CORES = 3

DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# the flow's metrics round to a picosecond or finer
AGREEMENT_NS = 0.001


class FigureError(Exception):
    pass


# readers

def read_metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: cannot read metrics ({error})")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FigureError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: metric {key} is not a number ({value!r})")
    return float(value)


def read_route_violations(metrics_path, drc_report_path):
    count = read_metric(metrics_path, "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        raise FigureError(f"{metrics_path}: violation count {count} is not a count")
    try:
        listed = Path(drc_report_path).read_text().strip()
    except OSError as error:
        raise FigureError(f"{drc_report_path}: cannot read the DRC report ({error})")
    if bool(listed) != (count > 0):
        raise FigureError(f"{drc_report_path}: the DRC report disagrees with {count:.0f} violations")
    return int(count)


def read_corner_slacks(text):
    """Slack by (corner, check) from the report that report_slack.tcl writes."""
    slacks = {}
    section = None
    unit = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "time_unit" and len(words) == 2:
            unit = words[1]
        elif words[0] == "==" and len(words) == 3:
            section = (words[1], words[2])
            if section in slacks:
                raise FigureError(f"line {number}: {section[0]} {section[1]} given twice")
            slacks[section] = []
        elif section and line.strip() == "No paths found.":
            continue
        elif section and len(words) == 2 and re.fullmatch(r"-?\d+(\.\d+)?", words[1]):
            slacks[section].append(float(words[1]))
        else:
            raise FigureError(f"line {number}: cannot read {line.strip()!r}")
    if unit != "ns":
        raise FigureError(f"time unit is {unit!r}, not ns")
    for (corner, check), values in slacks.items():
        if not values:
            raise FigureError(f"{corner} {check}: no path is timed")
    return {key: min(values) for key, values in slacks.items()}


def worst_slacks(slacks, corners=CORNERS):
    worst = {}
    for check in CHECKS:
        missing = [corner for corner in corners if (corner, check) not in slacks]
        if missing:
            raise FigureError(f"{check} slack missing at {', '.join(missing)}")
        worst[check] = min(slacks[(corner, check)] for corner in corners)
    return worst


def check_derate(sdc_text):
    """The final SDC must carry the 5% derate on cells and nets, early and late."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-") and not re.fullmatch(r"-?[\d.]+", word)]
        values = [word for word in words[1:] if word not in options]
        if len(options) != 1 or len(values) != 1 or options[0] not in ("-early", "-late"):
            continue
        try:
            found[options[0]] = float(values[0])
        except ValueError:
            raise FigureError(f"cannot read {line.strip()!r}")
    if found.get("-early", 1.0) > DERATE_EARLY + 1e-9 or found.get("-late", 1.0) < DERATE_LATE - 1e-9:
        raise FigureError(f"the final SDC has no derate of {DERATE_EARLY} early and {DERATE_LATE} late")


def check_agreement(name, ours, flows):
    if abs(ours - flows) > AGREEMENT_NS:
        raise FigureError(f"{name}: {ours:.4f} ns here against {flows:.4f} ns in the flow's metrics")


def read_figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    final = logs / "6_report.json"

    try:
        sdc_text = (results / "6_final.sdc").read_text()
        slack_text = (reports / "6_corner_slack.rpt").read_text()
    except OSError as error:
        raise FigureError(str(error))
    check_derate(sdc_text)

    slacks = read_corner_slacks(slack_text)
    worst = worst_slacks(slacks)
    check_agreement("setup", worst["setup"], read_metric(final, "finish__timing__setup__ws"))
    check_agreement("hold", worst["hold"], read_metric(final, "finish__timing__hold__ws"))

    figures = {
        "route_violations": read_route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    figures["design_area_um2"] = read_metric(final, "finish__design__instance__area__stdcell")
    figures["core_area_um2"] = read_metric(final, "finish__design__core__area")
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


# flow

def run_make(flow_home, config, work, cores, log, *targets):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]
    # Yosys makes abc's scratch folder under TMPDIR and stops if that folder is missing,
    # so the flow is given /tmp whatever the caller's TMPDIR is.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=work, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FigureError(f"make {' '.join(targets) or 'finish'} failed ({result.returncode}), log in {log}")


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        sys.exit("run_flow.py: SIGNOFF_DIR is not set; it names the run folder")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        sys.exit("run_flow.py: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("run_flow.py: PDK_ROOT is not set")

    # run folder
    design = work / "design"
    for folder in FLOW_FOLDERS + ["design"]:
        shutil.rmtree(work / folder, ignore_errors=True)
    design.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(source, design)
    log = work / "flow.log"
    log.write_text("")

    cores = max(1, min(len(os.sched_getaffinity(0)), MOST_CORES))
    config = design / "config.mk"
    try:
        run_make(flow_home, config, work, cores, log)
        run_make(flow_home, config, work, cores, log, "run",
                 f"RUN_SCRIPT={design / 'report_slack.tcl'}", "RUN_LOG_NAME_STEM=6_corner_slack")
        figures = read_figures(work)
    except FigureError as error:
        sys.exit(f"run_flow.py: {error}")
    print(format_figures(figures))


if __name__ == "__main__":
    main()
