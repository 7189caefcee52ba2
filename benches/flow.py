#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
FLOW_LIMIT_S = 900
CORNERS = ("slow", "fast")
STAGE_FOLDER = Path("ihp-sg13g2") / "trim_sar" / "base"
METRICS_TOLERANCE_NS = 0.01

# Routing violations are the router's own rule count and the nets that still break the antenna rule.
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_SETUP = "finish__timing__setup__ws"
FINISH_HOLD = "finish__timing__hold__ws"

CORNER_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(\S+)$")


class FlowError(ValueError):
    pass


# REPORTS

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"no metrics: {error}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric_number(metrics, key):
    if key not in metrics:
        raise FlowError(f"the metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} is {value!r}, not a number")
    return value


def route_violations(metrics):
    total = 0
    for key in ROUTE_METRICS:
        value = metric_number(metrics, key)
        if value != int(value) or value < 0:
            raise FlowError(f"{key} is {value}, not a count")
        total += int(value)
    return total


def corner_slacks(text):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"line {number} of the corner report is not read: {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"line {number}: {value!r} is not a slack") from None
        # OpenSTA gives 1e30 where no path is timed.
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"line {number}: {corner} {check} slack {value} means no timed path")
        if (corner, check) in slacks:
            raise FlowError(f"line {number}: {corner} {check} given twice")
        slacks[corner, check] = slack
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in slacks]
        if missing:
            raise FlowError(f"the corner report has no {check} slack at {', '.join(missing)}")
        worst[check] = min(slacks[corner, check] for corner in corners)
    return worst["setup"], worst["hold"]


def agree_with_metrics(setup, hold, metrics):
    for name, ours, key in (("setup", setup, FINISH_SETUP), ("hold", hold, FINISH_HOLD)):
        theirs = metric_number(metrics, key)
        if abs(ours - theirs) > METRICS_TOLERANCE_NS:
            raise FlowError(f"worst {name} slack over the corners is {ours} ns, the final metrics say {theirs} ns")


def flow_figures(work):
    logs = Path(work) / "logs" / STAGE_FOLDER
    reports = Path(work) / "reports" / STAGE_FOLDER
    violations = route_violations(read_metrics(logs / "5_2_route.json"))

    corner_report = reports / "6_corner_slack.rpt"
    try:
        text = corner_report.read_text()
    except OSError as error:
        raise FlowError(f"no corner report: {error}") from None
    setup, hold = worst_slacks(corner_slacks(text))
    agree_with_metrics(setup, hold, read_metrics(logs / "6_report.json"))
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


# FLOW

def run_flow(work):
    log_path = Path(work) / "flow.log"
    Path(work).mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        try:
            finished = subprocess.run([str(FLOW_SCRIPT), str(work)], cwd=ROOT, stdout=log,
                                      stderr=subprocess.STDOUT, timeout=FLOW_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took over {FLOW_LIMIT_S} s (log: {log_path})") from None
    if finished.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {finished.returncode} (log: {log_path})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on the trim controller.")
    parser.add_argument("--reports", type=Path, help="read a finished flow's folder instead of running the flow")
    args = parser.parse_args(argv)

    try:
        if args.reports:
            work = args.reports
        else:
            if not os.environ.get("SIGNOFF_DIR"):
                raise FlowError("SIGNOFF_DIR is not set")
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
            run_flow(work)
        figures = flow_figures(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
