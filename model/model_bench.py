#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model against the transistors at one corner
# ------------------------------------------------------------------------------
"""The command testbenches 'model' and 'model_line'. Both extract the model's
parameters from the block decks at the corner that signoff sets and run the
model in Icarus. 'model' also runs the channel on transistors at 10 nA,
100 nA and 1 uA and compares them; 'model_line' (argument line) prints only
the model's own errors against its 100 nA line, in a fraction of the time.

    model_bench.py [line]
"""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import extract  # noqa: E402
import noise  # noqa: E402
import rebuild  # noqa: E402

ROOT = extract.ROOT
SOURCES = ("model/leap_bounce_model.sv", "model/tb_model.sv", "logic/conversion_timer.sv",
           "logic/bounce_counter.sv", "logic/clock_gate.sv", "logic/bounce_logic.sv")

# model conversions: photocurrent, with the dark current added at run time
LINE = ("line_100n", 100e-9)
POINTS = (("point_20p", 20e-12), ("point_1n", 1e-9), ("point_10n", 10e-9), ("point_1u", 1e-6))
TRANSISTOR_TAGS = ("10n", "100n", "1u")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
def compile_model(folder):
    binary = os.path.join(folder, "model_tb")
    command = ["iverilog", "-g2012", "-Wall", "-s", "tb_model", "-o", binary]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, parameters, conversions, folder, name="model"):
    """conversions: (tag, current, test_mode) tuples; returns rebuild records."""
    currents = os.path.join(folder, f"{name}.currents")
    with open(currents, "w") as handle:
        for tag, current, test_mode in conversions:
            handle.write(f"{tag} {current:.9e} {int(test_mode)}\n")
    result = subprocess.run(["vvp", "-n", binary, f"+params={parameters}", f"+currents={currents}"],
                            capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    records = rebuild.parse(result.stdout.splitlines(), fields=rebuild.FIELDS)
    rebuild.need(records, *[tag for tag, _, _ in conversions])
    return records


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def agreement_pct(model_record, transistor_record):
    """Model rebuilt current against the transistors', for the same input."""
    return 100.0 * (rebuild.rebuilt_current(model_record)
                    / rebuild.rebuilt_current(transistor_record) - 1.0)


def figures(transistors, model, sigma_20p):
    """transistors: records 10n, 100n, 1u. model: the agree_* records run at the
    transistors' diode currents, and the line and point records."""
    out = {}
    for tag in TRANSISTOR_TAGS:
        out[f"agree_{tag}_pct"] = agreement_pct(model[f"agree_{tag}"], transistors[tag])
    reference = model[LINE[0]]
    systematic = rebuild.error_pct(model["point_20p"], reference)
    noise_pct = 100.0 * sigma_20p / model["point_20p"]["idiode"]
    # three sigma of the noise estimate, on the side of the systematic error
    out["error_20p_pct"] = systematic + (3.0 * noise_pct if systematic >= 0.0 else -3.0 * noise_pct)
    out["error_20p_systematic_pct"] = systematic
    out["noise_20p_sigma_pct"] = noise_pct
    out.update(line_figures(model))
    return out


def parameter_figures(values):
    return {
        "c_int_pf": values["c_int"] * 1e12,
        "r_lead_kohm": values["r_lead"] * 1e-3,
        "t_integrator_ns": values["t_integrator"] * 1e9,
        "t_vg_ns": values["t_vg"] * 1e9,
        "a_rise": values["a_rise"],
        "a_fall": values["a_fall"],
        "v_oh_mv": values["v_oh"] * 1e3,
        "v_ol_mv": values["v_ol"] * 1e3,
        "v_offset_mv": values["v_offset"] * 1e3,
        "t_vth_slow_ns": values["t_vth_slow"] * 1e9,
        "t_vth_fast_ns": values["t_vth_fast"] * 1e9,
        "t_vtl_slow_ns": values["t_vtl_slow"] * 1e9,
        "t_vtl_fast_ns": values["t_vtl_fast"] * 1e9,
        "q_reset_fc": values["q_reset"] * 1e15,
        "q_hold_fc": values["q_hold"] * 1e15,
        "i_leak_vg_fa": values["i_leak_vg"] * 1e15,
        "i_leak_in_fa": values["i_leak_in"] * 1e15,
    }


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], vdd, temp)


def line_conversions(dark):
    """The model's own 100 nA line and points, with the corner's dark current."""
    return [(LINE[0], LINE[1] + dark, 0)] + [(tag, current + dark, 0) for tag, current in POINTS]


def line_figures(model):
    reference = model[LINE[0]]
    return {f"model_error_{tag}_pct": rebuild.error_pct(model[f"point_{tag}"], reference)
            for tag in ("1n", "10n", "1u")}


def main(argv):
    if argv not in ([], ["line"]):
        print("usage: model_bench.py [line]", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, vdd, temp = environment()

        # parameters from the block decks
        values, dark = extract.extract(header, netlist, folder, vdd)
        parameters = os.path.join(folder, "model.params")
        extract.write_parameters(parameters, values,
                                 f"extracted at {os.environ.get('SIGNOFF_CORNER', 'no corner')}")

        # model line alone
        if argv == ["line"]:
            model = run_model(compile_model(folder), parameters, line_conversions(dark), folder)
            out = line_figures(model)
            out.update(parameter_figures(values))
            out["i_dark_pa"] = dark * 1e12
            return report(out)

        # noise at 20 pA, an estimate from .noise and kT/C
        sigma_20p, noise_terms = noise.estimate(header, netlist, folder, values, 20e-12, temp)

        # transistors
        deck = extract.write_deck("benches/model/conversions.sp", header, netlist, folder,
                                  "conversions")
        transistors = rebuild.parse(extract.run_deck(deck, folder, "conversions").splitlines())
        rebuild.need(transistors, *TRANSISTOR_TAGS)

        # model
        binary = compile_model(folder)
        conversions = [(f"agree_{tag}", transistors[tag]["idiode"], 0) for tag in TRANSISTOR_TAGS]
        conversions += line_conversions(dark)
        model = run_model(binary, parameters, conversions, folder)

        out = figures(transistors, model, sigma_20p)
        out["unexplained_turns"] = sum(rebuild.unexplained_turns(record)
                                       for record in transistors.values())
        out.update(parameter_figures(values))
        out.update(noise_terms)
        out["i_dark_pa"] = dark * 1e12
    except (extract.ExtractionError, noise.NoiseError, rebuild.RecordError, BenchError,
            OSError) as problem:
        print(f"model_bench.py: {problem}", file=sys.stderr)
        return 1
    return report(out)


def report(out):
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
