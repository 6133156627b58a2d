import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = __import__("pathlib").Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_slack_from_timing_log(cases):
    slack = flow.parse_slack((cases / "flow_timing_fast.txt").read_text())
    assert slack == {"setup": pytest.approx(78.9923), "hold": pytest.approx(0.1449)}


def test_negative_slack_keeps_its_sign():
    slack = flow.parse_slack("setup_slack_ns = -1.2500\nhold_slack_ns = -0.0310\n")
    assert slack == {"setup": -1.25, "hold": -0.031}


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 1.0\n",
    "hold_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0 ns\nhold_slack_ns = 1.0\n",
    "setup_slack_ns = 1e30\nhold_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = nan\n",
])
def test_unread_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_garbled_timing_log_fails(cases):
    with pytest.raises(flow.FlowError):
        flow.parse_slack((cases / "flow_timing_garbled.txt").read_text())


@pytest.mark.parametrize("setup, hold, worst", [(5.0, 0.2, 0.2), (-0.3, 0.2, -0.3)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    slack = {"slow": {"setup": setup, "hold": hold}, "fast": {"setup": hold, "hold": setup}}
    found = flow.figures(slack, 0)
    assert found["slack_slow_ns"] == worst
    assert found["slack_fast_ns"] == worst


def test_corners_are_not_swapped():
    slack = {"slow": {"setup": 3.0, "hold": 4.0}, "fast": {"setup": 7.0, "hold": 6.0}}
    found = flow.figures(slack, 2)
    assert (found["slack_slow_ns"], found["slack_fast_ns"], found["violations"]) == (3.0, 6.0, 2)


def test_violations_add_route_and_antenna(cases):
    metrics = json.loads((cases / "flow_route.json").read_text())
    assert flow.count_violations(metrics) == 5


@pytest.mark.parametrize("change", [
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__antenna__violating__nets": None},
    {"detailedroute__antenna__violating__nets": -1},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 0.5},
])
def test_unread_violations_fail(cases, change):
    metrics = json.loads((cases / "flow_route.json").read_text())
    for key, value in change.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    with pytest.raises(flow.FlowError):
        flow.count_violations(metrics)


def test_failed_flow_exits_non_zero(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "missing"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, ROOT / "flow/run.py"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
