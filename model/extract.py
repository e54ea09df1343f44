#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extract.py  model parameters from block simulations
# ------------------------------------------------------------------------------
"""Runs the block testbenches of benches/model/ at one corner and turns their
measures into the parameter file of model/leap_bounce_model.sv.

    extract.py HEADER NETLIST FOLDER OUTPUT

HEADER and NETLIST are the corner's model header and the cells' netlist that
signoff writes for a command testbench. Each deck prints its raw measures as
'measure NAME = VALUE'; the arithmetic is here.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

VTL = 0.4
VTH = 1.4
SENTINELS = (-1.0, -99.0)

NAMES = ("c_int", "r_lead", "t_integrator", "a_rise", "a_fall", "i_leak_vg",
         "i_leak_in", "v_oh", "v_ol", "v_offset", "t_vth_slow", "t_vth_fast",
         "t_vtl_slow", "t_vtl_fast", "q_reset", "q_hold", "vtl", "vth", "vdd")

MEASURE = re.compile(r"^measure\s+(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
FAILURE = re.compile(r"(^Error|^ERROR|simulation\(s\) aborted|Timestep too small|"
                     r"singular matrix|could not find a valid modelname|"
                     r"Unable to open input file|mismatched XSPICE/co-simulator)", re.MULTILINE)


class ExtractionError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def subcircuits(netlist_text):
    return {match.group(1).lower() for line in netlist_text.splitlines()
            if (match := SUBCKT.match(line))}


def resolve(path, leaves, depth=0):
    """Inline $ROOT includes, and drop the deck's own copies of the leaves."""
    if depth > 8:
        raise ExtractionError(f"includes nest too deep at {path}")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise ExtractionError(f"cannot read {path}: {problem}")
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line.replace("$ROOT", ROOT))
            continue
        relative = match.group(1)
        name = os.path.splitext(os.path.basename(relative))[0].lower()
        if relative.startswith("cells/") and name in leaves:
            continue
        out.extend(resolve(os.path.join(ROOT, relative), leaves, depth + 1))
    return out


# Each deck gets a link of its own to the Icarus image, as signoff gives its
# runs.
COSIM_IMAGE = re.compile(r'sim_args=\["([^"]+)"\]')


def local_cosim(line, folder, name):
    match = COSIM_IMAGE.search(line)
    if not match:
        return line
    image = match.group(1)
    if not os.path.isfile(image):
        raise ExtractionError(f"no co-simulation image {image}")
    link = os.path.join(folder, f"cosim_{name}")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image, link)
    # Named from the run folder, where ngspice starts, as signoff's own decks
    # name theirs. ngspice lowercases the model line, so an absolute path with
    # a capital letter in it named no file and the Icarus thread never started.
    return line[:match.start(1)] + f"./cosim_{name}" + line[match.end(1):]


def write_deck(source, header, netlist, folder, name):
    try:
        with open(netlist) as handle:
            leaves = subcircuits(handle.read())
    except OSError as problem:
        raise ExtractionError(f"cannot read the netlist {netlist}: {problem}")
    if not os.path.isfile(header):
        raise ExtractionError(f"no model header {header}")
    lines = resolve(os.path.join(ROOT, source), leaves)
    if not lines:
        raise ExtractionError(f"{source} is empty")
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    deck = [local_cosim(line, folder, name) for line in deck]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


# Each deck runs as signoff runs its own, with these start-up settings read
# from the run folder and a line-buffered log.
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run_deck(deck, folder, name):
    log = os.path.join(folder, f"{name}.log")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ExtractionError(f"ngspice exited {result.returncode} on {name}; see {log}")
    problem = FAILURE.search(text)
    if problem:
        raise ExtractionError(f"ngspice reported '{problem.group(0)}' on {name}; see {log}")
    return text


def measures(text, names):
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ExtractionError(f"measure {name} is not a number: '{field}'")
        if not math.isfinite(value):
            raise ExtractionError(f"measure {name} is not finite")
        if name in values:
            raise ExtractionError(f"measure {name} appears twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ExtractionError(f"no measure {', '.join(missing)}")
    if values.get("failed", 0.0) != 0.0:
        raise ExtractionError(f"{values['failed']:g} measures failed")
    failed = [name for name in names if values[name] in SENTINELS]
    if failed:
        raise ExtractionError(f"measure {', '.join(failed)} failed")
    return values


# ------------------------------------------------------------------------------
# Comparators, latch and steering
# ------------------------------------------------------------------------------
LOOP_MEASURES = ("failed", "i_rise", "i_fall", "trip_high", "trip_low",
                 "slope_vth_slow", "delay_vth_slow", "slope_vtl_slow", "delay_vtl_slow",
                 "slope_vth_fast", "delay_vth_fast", "slope_vtl_fast", "delay_vtl_fast")


def loop_parameters(m):
    """Trip points against the thresholds, and the delay from INT crossing its
    trip point (not the threshold) to the copy swap, at each slope."""
    if m["i_rise"] <= 0.0 or m["i_fall"] >= 0.0:
        raise ExtractionError("the copy does not swap sign between its states")
    out = {"v_oh": m["trip_high"], "v_ol": m["trip_low"]}
    for threshold, offset, sign in (("vth", out["v_oh"], 1.0), ("vtl", out["v_ol"], -1.0)):
        for rate in ("slow", "fast"):
            slope = m[f"slope_{threshold}_{rate}"]
            if slope * sign <= 0.0:
                raise ExtractionError(f"INT runs the wrong way at the {threshold} {rate} crossing")
            delay = m[f"delay_{threshold}_{rate}"] - offset / slope
            if delay <= 0.0:
                raise ExtractionError(f"the {threshold} {rate} loop delay is not positive")
            out[f"t_{threshold}_{rate}"] = delay
    return out


# ------------------------------------------------------------------------------
# Integrator and capacitor
# ------------------------------------------------------------------------------
INTEGRATOR_MEASURES = ("failed", "reset_level", "reset_step", "pulse_step", "up_slope", "dn_slope",
                       "slope_step", "vg_step", "lead_step", "ahead_step", "cap_step", "leak_step",
                       "cap_time", "leak_time", "i_ramp", "i_cap", "i_diode", "pulse_copy")


def integrator_parameters(m):
    """Charges are into VG, so a positive charge lowers INT. The lead that the
    model applies is how far INT runs ahead of the delivered charge, and the
    integrator's slope error is what that falls short of R C. It holds both
    VG's offset (t_vg) and the charge that VG's own capacitance takes at
    each turn."""
    if m["i_diode"] <= 0.0:
        raise ExtractionError("the copies carry no current")
    if m["cap_step"] <= 0.0 or m["cap_time"] <= 0.0 or m["leak_time"] <= 0.0:
        raise ExtractionError("the capacitor does not charge on the 100 nA ramp")
    if m["up_slope"] <= 0.0 or m["dn_slope"] >= 0.0 or m["slope_step"] <= 0.0:
        raise ExtractionError("INT does not follow the 1 uA ramps")
    c_int = m["i_cap"] * m["cap_time"] / m["cap_step"]
    r_lead = m["lead_step"] / (2.0 * m["i_ramp"])
    if r_lead < 0.0:
        raise ExtractionError("the lead has the wrong sign")
    lead = m["ahead_step"] / m["slope_step"]
    return {
        "c_int": c_int,
        "r_lead": r_lead,
        "t_integrator": r_lead * c_int - lead,
        "t_vg": -m["vg_step"] / m["slope_step"],
        "v_offset": m["reset_level"],
        "q_reset": -c_int * m["reset_step"],
        "q_hold": -(c_int * m["pulse_step"] - m["pulse_copy"]),
        "i_leak_vg": -c_int * m["leak_step"] / m["leak_time"],
    }


# ------------------------------------------------------------------------------
# Copies and input node
# ------------------------------------------------------------------------------
COPY_MEASURES = ("rise_copy_100n", "rise_diode_100n", "fall_copy_100n", "fall_diode_100n",
                 "rise_copy_0", "rise_diode_0")


def copy_parameters(m):
    """Ratios at 100 nA. The input-node leakage is what the rise copy carries
    in darkness beyond the diode's own dark current."""
    for name in ("rise_diode_100n", "fall_diode_100n"):
        if m[name] <= 0.0:
            raise ExtractionError(f"{name} is not positive")
    a_rise = m["rise_copy_100n"] / m["rise_diode_100n"]
    a_fall = m["fall_copy_100n"] / m["fall_diode_100n"]
    for name, ratio in (("rise", a_rise), ("fall", a_fall)):
        if not 0.5 < ratio < 2.0:
            raise ExtractionError(f"the {name} copy ratio {ratio:.4g} is out of reach")
    return {
        "a_rise": a_rise,
        "a_fall": a_fall,
        "i_leak_in": m["rise_copy_0"] / a_rise - m["rise_diode_0"],
        "i_dark": m["rise_diode_0"],
    }


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def write_parameters(path, values, title):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ExtractionError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name in NAMES:
            handle.write(f"{name:<14}{values[name]:.9e}\n")


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2 or fields[0] not in NAMES:
                raise ExtractionError(f"{path} line {number} is not 'name value'")
            values[fields[0]] = float(fields[1])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ExtractionError(f"{path} lacks {', '.join(missing)}")
    return values


def extract(header, netlist, folder, vdd):
    """Runs the block decks one after the other and returns the parameters
    and the diode's dark current."""
    values = {"vtl": VTL, "vth": VTH, "vdd": vdd}
    for name, source, names, convert in (
            ("copy", "benches/model/copy.sp", COPY_MEASURES, copy_parameters),
            ("integrator", "benches/model/integrator.sp", INTEGRATOR_MEASURES, integrator_parameters),
            ("loop", "benches/model/loop.sp", LOOP_MEASURES, loop_parameters)):
        deck = write_deck(source, header, netlist, folder, name)
        values.update(convert(measures(run_deck(deck, folder, name), names)))
    dark = values.pop("i_dark")
    return values, dark


def main(argv):
    if len(argv) != 5:
        print("usage: extract.py HEADER NETLIST FOLDER OUTPUT", file=sys.stderr)
        return 2
    header, netlist, folder, output = argv[1:]
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        print("extract.py: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        values, dark = extract(header, netlist, folder, vdd)
        write_parameters(output, values, f"extracted at {os.environ.get('SIGNOFF_CORNER', 'no corner')}")
    except ExtractionError as problem:
        print(f"extract.py: {problem}", file=sys.stderr)
        return 1
    print(f"i_dark = {dark:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
