# ------------------------------------------------------------------------------
# test_flow.py  report readers of the flow script
# ------------------------------------------------------------------------------
import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

spec = importlib.util.spec_from_file_location("flow", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing_log(setup="37.3860", hold="0.1924", checks=""):
    return ("OpenROAD 26Q2\nCHECK_SETUP_BEGIN\n" + checks + "CHECK_SETUP_END\n"
            "Startpoint: RST_N\nworst slack max " + setup + "\nworst slack min " + hold + "\n")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_route_violations_read():
    metrics = {"detailedroute__route__drc_errors__iter:0": 99,
               "detailedroute__route__drc_errors": 3}
    assert flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": False}),
])
def test_route_violations_refuses_garbled_metrics(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_worst_slacks_read():
    assert flow.worst_slacks(timing_log("12.5", "-0.03")) == {"setup": 12.5, "hold": -0.03}


def test_worst_slacks_keeps_setup_and_hold_apart():
    slacks = flow.worst_slacks(timing_log("0.2", "40.0"))
    assert slacks["setup"] == 0.2 and slacks["hold"] == 40.0


@pytest.mark.parametrize("text", [
    "",
    timing_log().replace("worst slack min 0.1924\n", ""),
    timing_log().replace("worst slack max 37.3860\n", ""),
    timing_log(setup="nan-ish"),
    timing_log() + "worst slack max 1.0\n",
    timing_log(checks="Warning: There are 4 unconstrained endpoints.\n"),
    timing_log().replace("CHECK_SETUP_END\n", ""),
    timing_log() + "[ERROR STA-0562] unknown flag\n",
])
def test_worst_slacks_refuses_garbled_log(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


@pytest.mark.parametrize("slow, fast", [
    ({"setup": 1.0, "hold": 0.5}, {"setup": 2.0, "hold": 0.1}),
    ({"setup": 2.0, "hold": 0.1}, {"setup": 1.0, "hold": 0.5}),
])
def test_worst_over_corners_takes_each_minimum(slow, fast):
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == {"setup": 1.0, "hold": 0.1}


def test_worst_over_corners_keeps_negative_slack():
    worst = flow.worst_over_corners({"slow": {"setup": -0.4, "hold": 0.2},
                                     "fast": {"setup": 3.0, "hold": -0.01}})
    assert worst == {"setup": -0.4, "hold": -0.01}


def test_worst_over_corners_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({"slow": {"setup": 1.0, "hold": 0.1}})


# ------------------------------------------------------------------------------
# Missing flow
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["FLOW_HOME", "PDK_ROOT"])
def test_flow_script_fails_without_its_setting(name):
    env = dict(os.environ)
    env.pop(name, None)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow.py")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "slack" not in result.stdout and "route_violations" not in result.stdout
