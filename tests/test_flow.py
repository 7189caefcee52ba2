import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"

module_spec = importlib.util.spec_from_file_location("flow", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(module_spec)
sys.modules["flow"] = flow
module_spec.loader.exec_module(flow)


def case_text(name):
    return (CASES / name).read_text()


def finished_flow(folder, corners="corners_slow_worse.rpt", route="route_clean.json", finish="finish.json"):
    logs = folder / "logs" / flow.STAGE_FOLDER
    reports = folder / "reports" / flow.STAGE_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / finish, logs / "6_report.json")
    shutil.copy(CASES / corners, reports / "6_corner_slack.rpt")
    return folder


# CORNER SLACK

def test_slow_corner_worse():
    assert flow.worst_slacks(flow.corner_slacks(case_text("corners_slow_worse.rpt"))) == (1.25, 0.04)


def test_fast_corner_worse():
    assert flow.worst_slacks(flow.corner_slacks(case_text("corners_fast_worse.rpt"))) == (1.25, 0.04)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks(flow.corner_slacks(case_text("corners_negative.rpt"))) == (-0.312, -0.015)


def test_each_slack_read_at_its_own_corner():
    slacks = flow.corner_slacks(case_text("corners_negative.rpt"))
    assert slacks["slow", "setup"] == -0.312
    assert slacks["slow", "hold"] == 0.21
    assert slacks["fast", "setup"] == 3.1
    assert slacks["fast", "hold"] == -0.015


def test_missing_corner_fails():
    slacks = flow.corner_slacks(case_text("corners_no_fast.rpt"))
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slacks(slacks)


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_untimed.rpt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case_text(name))


def test_repeated_line_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks("slow setup 1.0\nslow setup 2.0\n")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(flow.corner_slacks(""))


# ROUTING

def test_clean_route():
    assert flow.route_violations(flow.read_metrics(CASES / "route_clean.json")) == 0


def test_rule_and_antenna_violations_add_up():
    assert flow.route_violations(flow.read_metrics(CASES / "route_violations.json")) == 5


@pytest.mark.parametrize("name", ["route_no_antenna.json", "route_not_a_count.json", "route_cut_off.json"])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(flow.read_metrics(CASES / name))


# WHOLE READ

def test_figures_from_finished_flow(tmp_path):
    figures = flow.flow_figures(finished_flow(tmp_path))
    assert figures == {"route_violations": 0, "setup_slack_ns": 1.25, "hold_slack_ns": 0.04}


def test_printed_figures(tmp_path, capsys):
    assert flow.main(["--reports", str(finished_flow(tmp_path, route="route_violations.json"))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5", "setup_slack_ns = 1.2500", "hold_slack_ns = 0.0400"]


def test_corners_that_disagree_with_the_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="final metrics"):
        flow.flow_figures(finished_flow(tmp_path, corners="corners_negative.rpt"))


@pytest.mark.parametrize("report", ["logs/ihp-sg13g2/trim_sar/base/5_2_route.json",
                                    "logs/ihp-sg13g2/trim_sar/base/6_report.json",
                                    "reports/ihp-sg13g2/trim_sar/base/6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, capsys, report):
    (finished_flow(tmp_path) / report).unlink()
    assert flow.main(["--reports", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("flow: ")


# FLOW RUN

def fake_flow(folder, body):
    script = folder / "run.sh"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return script


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOW_SCRIPT", fake_flow(tmp_path, "exit 2"))
    with pytest.raises(flow.FlowError, match="exit code 2"):
        flow.run_flow(tmp_path / "work")


def test_flow_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOW_SCRIPT", fake_flow(tmp_path, "exec sleep 5"))
    monkeypatch.setattr(flow, "FLOW_LIMIT_S", 0.5)
    with pytest.raises(flow.FlowError, match="took over"):
        flow.run_flow(tmp_path / "work")


def test_bench_without_signoff_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
