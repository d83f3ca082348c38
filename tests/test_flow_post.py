# ----------------------------------------------------------------------------
# test_flow_post.py    Tests of the sequencer flow's figures
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "flow.py"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_worst_slack_of_every_corner():
    values = flow.slacks(case("flow_slack_known.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(18.2143)
    assert values["hold_slack_ns"] == pytest.approx(0.1565)


def test_worst_slack_with_corners_swapped():
    values = flow.slacks(case("flow_slack_swapped.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(18.2143)
    assert values["hold_slack_ns"] == pytest.approx(0.1565)


def test_negative_slack_keeps_its_sign():
    assert flow.slacks(case("flow_slack_negative.rpt"))["hold_slack_ns"] == pytest.approx(-0.25)


def test_missing_corner_fails():
    with pytest.raises(flow.BenchDataError, match="hold_slack_ns at fast"):
        flow.slacks(case("flow_slack_no_fast_hold.rpt"))


def test_report_without_the_cold_corner_fails():
    with pytest.raises(flow.BenchDataError, match="setup_slack_ns at cold, hold_slack_ns at cold"):
        flow.slacks(case("flow_slack_no_cold.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.BenchDataError, match="garbled"):
        flow.slacks(case("flow_slack_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.BenchDataError, match="no path is constrained"):
        flow.slacks(case("flow_slack_unconstrained.rpt"))


# ----------------------------------------------------------------------------
# Power and routing
# ----------------------------------------------------------------------------

def test_power_in_microwatts():
    assert flow.power_uw(case("flow_power_fast.json")) == pytest.approx(17.2)


def test_truncated_power_fails():
    with pytest.raises(flow.BenchDataError, match="no total"):
        flow.power_uw(case("flow_power_truncated.json"))


def test_violations_add_drc_and_antenna():
    assert flow.route_violations(case("flow_drc_two.rpt"), case("flow_route_two_one.json")) == 3
    assert flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.json")) == 0


def test_report_and_router_disagreeing_fail():
    with pytest.raises(flow.BenchDataError, match="lists 2 violations"):
        flow.route_violations(case("flow_drc_two.rpt"), case("flow_route_clean.json"))


def test_missing_antenna_count_fails():
    with pytest.raises(flow.BenchDataError, match="antenna"):
        flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_no_antenna.json"))


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def work_folder(root):
    reports = root / "reports" / flow.RUN
    logs = root / "logs" / flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack_known.rpt", reports / "6_bethall.rpt")
    shutil.copy(CASES / "flow_drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_power_fast.json", reports / "6_power_fast.json")
    shutil.copy(CASES / "flow_power_fast.json", reports / "6_power_slow.json")
    shutil.copy(CASES / "flow_route_clean.json", logs / "5_2_route.json")
    return reports


def test_script_prints_figures_and_fails_without_report(tmp_path):
    reports = work_folder(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "setup_slack_ns = 18.2143" in done.stdout
    assert "hold_slack_ns = 0.1565" in done.stdout
    assert "route_violations = 0" in done.stdout
    assert "power_uw = 17.2" in done.stdout
    (reports / "5_route_drc.rpt").unlink()
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "5_route_drc.rpt" in done.stderr
