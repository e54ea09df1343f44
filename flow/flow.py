# ------------------------------------------------------------------------------
# flow.py  stock OpenROAD flow and routed slack of bounce_logic
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")
WORK = os.path.join(ROOT, "build", "flow")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError("route metrics hold no detailed-route DRC count")
    return value


def worst_slacks(timing_text):
    """Setup and hold worst slack (ns) from one corner's timing log."""
    if "CHECK_SETUP_BEGIN" not in timing_text or "CHECK_SETUP_END" not in timing_text:
        raise FlowError("the timing log has no check_setup section")
    checks = timing_text.split("CHECK_SETUP_BEGIN", 1)[1].split("CHECK_SETUP_END", 1)[0]
    if checks.strip():
        raise FlowError("check_setup found unconstrained or unclocked paths:\n" + checks.strip())
    if re.search(r"^\[?(ERROR|Error)", timing_text, re.M):
        raise FlowError("the timing session reported an error")
    slacks = {}
    for kind, sense in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {sense} (\S+)$", timing_text, re.M)
        if len(found) != 1:
            raise FlowError(f"the timing log has {len(found)} worst {sense} slack lines, not one")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise FlowError(f"worst {sense} slack is not a number: {found[0]}")
    return slacks


def worst_over_corners(per_corner):
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"slack is missing for a corner: {sorted(per_corner)}")
    return {kind: min(per_corner[corner][kind] for corner in CORNERS)
            for kind in ("setup", "hold")}


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def make_variables(names, env):
    result = subprocess.run(
        ["make", "-s", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
        + [f"print-{name}" for name in names],
        env=env, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    if result.returncode != 0 or set(values) != set(names):
        raise FlowError("the flow's settings could not be read:\n" + result.stderr)
    return values


def run_flow(env):
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    log_path = os.path.join(WORK, "flow.log")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"],
            env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        raise FlowError("the flow stopped:\n" + "".join(tail))


def corner_timing(env, results, liberty, corner):
    timing_env = dict(env, RESULTS=results, LIBERTY=liberty)
    result = subprocess.run(["openroad", "-exit", "-no_init", TIMING],
                            env=timing_env, capture_output=True, text=True, timeout=600)
    with open(os.path.join(WORK, f"timing_{corner}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the timing session at {corner} failed:\n{result.stderr}")
    return worst_slacks(result.stdout)


def flow_environment():
    env = dict(os.environ, PROJECT_ROOT=ROOT)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")
    env.setdefault("NUM_CORES", "2")
    return env


def main(argv):
    if argv not in ([], ["route"]):
        raise FlowError("usage: flow.py [route]")
    env = flow_environment()

    # The build routes the logic once, and the timing bench and the supply
    # testbench read the same results.
    if argv == ["route"]:
        run_flow(env)
        return

    settings = make_variables(["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"], env)
    try:
        with open(os.path.join(settings["LOG_DIR"], "5_2_route.json")) as metrics:
            violations = route_violations(metrics.read())
    except OSError as error:
        raise FlowError(f"no routed results, run 'make build' first: {error}")

    per_corner = {}
    for corner in CORNERS:
        liberty = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"expected one Liberty file at {corner}: {liberty}")
        per_corner[corner] = corner_timing(env, settings["RESULTS_DIR"], liberty[0], corner)
        for kind, slack in per_corner[corner].items():
            print(f"{kind}_slack_{corner}_ns = {slack:.4f}")
    worst = worst_over_corners(per_corner)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
