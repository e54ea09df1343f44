#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply.py  channel supply current with the routed logic
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import rebuild  # noqa: E402
import flow  # noqa: E402

ACTIVITY = os.path.join(HERE, "supply_activity.sv")
POWER = os.path.join(HERE, "supply_power.tcl")
THRESHOLD = 0.5  # of VDD

# The kit's Liberty views are at 25 C; the row is at 1.8 V and 27 C.
LIBERTY = {("tt", 1.8): "sky130_fd_sc_hd__tt_025C_1v80.lib"}
LIBERTY_TEMPERATURE = 25.0
TEMPERATURE_SPAN = 5.0


class SupplyError(Exception):
    pass


# ------------------------------------------------------------------------------
# SW edges of the conversion
# ------------------------------------------------------------------------------
def crossings(times, values, level):
    """Times where values cross level, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def sw_edges(text, vdd):
    """SW edge offsets (s) after INTEG rises, from ngspice's wrdata columns."""
    lines = text.splitlines()
    if not lines or lines[0].split()[:3] != ["time", "v(sw)", "v(integ)"]:
        raise SupplyError("the SW file has no 'time v(sw) v(integ)' header")
    times, sw, integ = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise SupplyError(f"line {number} of the SW file has {len(fields)} fields, not 3")
        try:
            time, level, enable = (float(field) for field in fields)
        except ValueError:
            raise SupplyError(f"line {number} of the SW file is not numeric")
        times.append(time)
        sw.append(level)
        integ.append(enable)
    level = THRESHOLD * vdd
    integ_edges = crossings(times, integ, level)
    if len(integ_edges) != 2:
        raise SupplyError(f"INTEG crosses {len(integ_edges)} times, not twice (one conversion)")
    start, stop = integ_edges
    if integ[0] > level:
        raise SupplyError("INTEG is high before the conversion")
    edges = [time - start for time in crossings(times, sw, level) if start < time < stop]
    before = [value for time, value in zip(times, sw) if time <= start]
    if not before or before[-1] > level:
        raise SupplyError("SW is not low when INTEG rises")
    return edges, stop - start


# ------------------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------------------
def total_power(text):
    """Total power (W) from an OpenSTA report_power table."""
    annotated = re.search(r"Annotated (\d+) pin activities", text)
    if not annotated or int(annotated.group(1)) == 0:
        raise SupplyError("the power session annotated no activity from the dump")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", text, re.M)
    if len(totals) != 1:
        raise SupplyError(f"the power report has {len(totals)} Total rows, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise SupplyError(f"the power report's Total row is not numeric: {totals[0]}")
    if not all(math.isfinite(value) for value in (internal, switching, leakage, total)) \
            or total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise SupplyError(f"the power report's Total row does not add up: {totals[0]}")
    return total


def cell_library(*parts):
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        *parts)


def liberty_file(process, vdd, temp):
    name = LIBERTY.get((process, round(vdd, 2)))
    if name is None or abs(temp - LIBERTY_TEMPERATURE) > TEMPERATURE_SPAN:
        return None
    return cell_library("lib", name)


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
def run(command, folder, name, env=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=env, timeout=900)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SupplyError(f"{name} exited {result.returncode}; see {name}.log")
    return result.stdout


def logic_power(folder, edges, liberty):
    # flow_environment checks make and openroad
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SupplyError(f"missing tool: {tool}")
    env = flow.flow_environment()
    results = flow.make_variables(["RESULTS_DIR"], env)["RESULTS_DIR"]
    for name in ("6_final.v", "6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise SupplyError(f"no routed {name} in {results}; run 'make build' first")

    edge_file = os.path.join(folder, "supply_edges.txt")
    with open(edge_file, "w") as handle:
        handle.write("".join(f"{edge * 1e9:.3f}\n" for edge in edges))

    # gate-level run on the kit's cell models
    cells = cell_library("verilog")
    image = os.path.join(folder, "supply_activity")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "supply_activity",
         "-o", image, ACTIVITY, os.path.join(results, "6_final.v"),
         os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v")],
        folder, "supply_compile")
    vcd = os.path.join(folder, "supply_activity.vcd")
    text = run(["vvp", "-n", image, f"+edges={edge_file}", f"+vcd={vcd}"], folder,
               "supply_activity")
    given = re.search(r"^edges_given = (\d+)$", text, re.M)
    duration = re.search(r"^integrate_ns = (\S+)$", text, re.M)
    if not given or not duration or "ERROR" in text:
        raise SupplyError("the gate-level run did not reach the end of INTEGRATE")
    if int(given.group(1)) != len(edges):
        raise SupplyError("the gate-level run read a different number of SW edges")

    power_env = dict(env, RESULTS=results, LIBERTY=liberty, VCD=vcd)
    report = run(["openroad", "-exit", "-no_init", POWER], folder, "supply_power", power_env)
    return total_power(report), float(duration.group(1)) * 1e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SupplyError("SIGNOFF_DIR is not set")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
            temp = float(os.environ["SIGNOFF_TEMP"])
            process = os.environ["SIGNOFF_PROCESS"]
        except (KeyError, ValueError):
            raise SupplyError("SIGNOFF_VDD, SIGNOFF_TEMP or SIGNOFF_PROCESS is missing")

        with open(os.path.join(folder, "run.log")) as log:
            records = rebuild.parse(log)
        rebuild.need(records, "1u")
        record = records["1u"]
        print(f"idd_analog_ua = {record['idd'] * 1e6:.6g}")
        print(f"unexplained_turns = {rebuild.unexplained_turns(record):.6g}")

        liberty = liberty_file(process, vdd, temp)
        if liberty is None:
            print("supply.py: the kit has no Liberty view at this corner, so the logic "
                  "current is given at tt only", file=sys.stderr)
            return 0
        with open(os.path.join(folder, "supply_sw.txt")) as handle:
            edges, integration = sw_edges(handle.read(), vdd)
        if len(edges) != round(record["sw"]):
            raise SupplyError(f"the SW file holds {len(edges)} edges in INTEGRATE and the "
                              f"record {record['sw']:.0f}")
        power, logic_integration = logic_power(folder, edges, liberty)
        if abs(logic_integration - integration) > 100e-9:
            raise SupplyError(f"INTEGRATE lasts {logic_integration * 1e6:.3f} us in the "
                              f"gate-level run and {integration * 1e6:.3f} us in the channel")
        logic = power / vdd
        print(f"sw_edges = {len(edges)}")
        print(f"idd_logic_ua = {logic * 1e6:.6g}")
        print(f"idd_channel_ua = {(record['idd'] + logic) * 1e6:.6g}")
    except (OSError, rebuild.RecordError, SupplyError, flow.FlowError,
            subprocess.TimeoutExpired) as problem:
        print(f"supply.py: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
