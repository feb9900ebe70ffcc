import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def read(name):
    return (CASES / name).read_text()


def metrics(name):
    return json.loads(read(name))


# One corner's slacks

def test_corner_timing_known_answer():
    assert flow.parse_corner_timing(read("flow_timing_slow.log"), "slow") == (0.5143, 0.2593)
    assert flow.parse_corner_timing(read("flow_timing_fast.log"), "fast") == (3.5778, 0.1405)


def test_negative_setup_slack_stays_negative():
    setup, hold = flow.parse_corner_timing(read("flow_timing_negative.log"), "slow")
    assert setup == pytest.approx(-0.0382)
    assert hold == pytest.approx(0.2534)


def test_unfinished_timing_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.parse_corner_timing(read("flow_timing_unfinished.log"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_corner_timing(read("flow_timing_garbled.log"), "slow")


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError, match="not a finite number"):
        flow.parse_corner_timing(read("flow_timing_unconstrained.log"), "slow")


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="no worst min slack"):
        flow.parse_corner_timing(read("flow_timing_no_hold.log"), "slow")


# Worst over the corners

def test_worst_slacks_in_both_orders():
    slow = flow.parse_corner_timing(read("flow_timing_slow.log"), "slow")
    fast = flow.parse_corner_timing(read("flow_timing_fast.log"), "fast")
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (0.5143, 0.1405)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (0.5143, 0.1405)
    negative = flow.parse_corner_timing(read("flow_timing_negative.log"), "slow")
    assert flow.worst_slacks({"slow": negative, "fast": fast}) == (-0.0382, 0.1405)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_slacks({})


# Detailed route

def test_route_violations_after_last_iteration():
    assert flow.parse_route_violations(read("flow_route.log"), metrics("flow_route.json")) == 0
    assert flow.parse_route_violations(read("flow_route_left.log"), metrics("flow_route_left.json")) == 4


def test_route_log_and_metrics_must_agree():
    with pytest.raises(flow.FlowError, match="log counts 4 violations and the metrics 0"):
        flow.parse_route_violations(read("flow_route_left.log"), metrics("flow_route.json"))


def test_route_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_violations(read("flow_timing_slow.log"), metrics("flow_route.json"))
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.parse_route_violations(read("flow_route.log"), {})


# Area and power

def test_area_known_answer():
    area = flow.parse_area(metrics("flow_report.json"))
    assert area == {"cell_area_um2": 16877.4, "cell_count": 2161, "flip_flops": 263}


def test_area_missing_fails():
    with pytest.raises(flow.FlowError, match="no finish__design__instance__area__stdcell"):
        flow.parse_area(metrics("flow_route.json"))


def test_power_per_corner_known_answer():
    power = flow.parse_power(read("flow_finish.rpt"), ("slow", "fast"))
    assert power["slow"] == pytest.approx(2.39)
    assert power["fast"] == pytest.approx(3.45)


def test_power_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="no total power at fast"):
        flow.parse_power(read("flow_finish_slow_only.rpt"), ("slow", "fast"))


def test_power_section_missing_fails():
    with pytest.raises(flow.FlowError, match="no report_power section"):
        flow.parse_power(read("flow_route.log"), ("slow", "fast"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(tmp_path / "6_finish.rpt")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_metrics(tmp_path / "6_report.json")


def test_truncated_metrics_fail():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(CASES / "flow_report_truncated.json")
