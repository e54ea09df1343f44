#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py  long model sweeps at one corner or sample
# ------------------------------------------------------------------------------
"""Command testbenches of benches/model/sweeps.toml, run by make outside CI.

    sweep.py range      0 to full scale, overrange to 100 uA, MAX threshold
    sweep.py mismatch   1 nA and 10 nA against the 100 nA line, one sample

Both extract the model's parameters from the block decks first, as the model
testbench does, and print figures as 'name = number'.
"""

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import extract  # noqa: E402
import model_bench  # noqa: E402
import rebuild  # noqa: E402

FULL_SCALE_SEARCH = (1.5e-6, 5e-6)
SEARCH_STEPS = 24


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------
def range_currents():
    """Photocurrents: the dim decades, every 5 nA from 10 nA to 2.6 uA, and 25
    points spaced evenly in log from 2.6 uA to 100 uA."""
    dim = [0.0, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9]
    linear = [5e-9 * step for step in range(2, 521)]
    bright = [2.6e-6 * (100.0 / 2.6) ** (step / 24.0) for step in range(1, 25)]
    return dim + linear + bright


def tag(index):
    return f"p{index:04d}"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def range_figures(currents, dark, records, threshold):
    """Errors against the model's own 100 nA line, the MAX threshold, and the
    misses: a point above the threshold that does not read MAX, a point below
    it that does, and a rebuilt current that falls as the light grows."""
    reference = records["line"]
    rows = []
    worst = 0.0
    worst_dim = 0.0
    misses = 0
    falls = 0
    previous = None
    for index, current in enumerate(currents):
        record = records[tag(index)]
        total = current + dark
        over = record["max"] > 0.5
        error = None
        if not over and total > 0.0:
            error = rebuild.error_pct(record, reference)
            rebuilt = rebuild.rebuilt_current(record)
            if previous is not None and rebuilt < previous:
                falls += 1
            previous = rebuilt
            if current >= 1e-9:
                worst = max(worst, abs(error))
            elif current >= 200e-12:
                worst_dim = max(worst_dim, abs(error))
        if over != (total >= threshold):
            misses += 1
        rows.append((current, total, record["k"], record["max"],
                     record["vhold"] - record["vref"], error))
    figures = {
        "range_worst_error_pct": worst,
        "range_worst_error_dim_pct": worst_dim,
        "range_misses": misses,
        "range_falls": falls,
        "max_threshold_ua": threshold * 1e6,
        "range_points": len(currents),
    }
    return figures, rows


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("photocurrent_a,diode_current_a,count,max,residue_v,error_pct\n")
        for current, total, k, flag, residue, error in rows:
            text = "" if error is None else f"{error:.6g}"
            handle.write(f"{current:.6e},{total:.6e},{int(k)},{int(flag)},{residue:.6f},{text}\n")


def max_threshold(binary, parameters, folder, dark):
    """Lowest diode current that reads MAX, by bisection."""
    low, high = FULL_SCALE_SEARCH
    records = model_bench.run_model(binary, parameters, [("low", low, 0), ("high", high, 0)],
                                    folder, "search")
    if records["low"]["max"] > 0.5 or records["high"]["max"] < 0.5:
        raise model_bench.BenchError("MAX does not change between 1.5 uA and 5 uA")
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        record = model_bench.run_model(binary, parameters, [("middle", middle, 0)],
                                       folder, "search")["middle"]
        if record["max"] > 0.5:
            high = middle
        else:
            low = middle
    return high + dark


# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------
def prepare():
    folder, header, netlist, vdd, _ = model_bench.environment()
    values, dark = extract.extract(header, netlist, folder, vdd)
    parameters = os.path.join(folder, "model.params")
    extract.write_parameters(parameters, values,
                             f"extracted at {os.environ.get('SIGNOFF_CORNER', 'no corner')}, "
                             f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    return folder, parameters, dark, model_bench.compile_model(folder)


def run_range():
    folder, parameters, dark, binary = prepare()
    currents = range_currents()
    conversions = [("line", 100e-9 + dark, 0)]
    conversions += [(tag(index), current + dark, 0) for index, current in enumerate(currents)]
    records = model_bench.run_model(binary, parameters, conversions, folder, "range")
    threshold = max_threshold(binary, parameters, folder, dark)
    figures, rows = range_figures(currents, dark, records, threshold)
    write_table(os.path.join(folder, "range.csv"), rows)
    return figures


def run_mismatch():
    folder, parameters, dark, binary = prepare()
    conversions = [("line", 100e-9 + dark, 0), ("point_1n", 1e-9 + dark, 0),
                   ("point_10n", 10e-9 + dark, 0)]
    records = model_bench.run_model(binary, parameters, conversions, folder, "mismatch")
    values = extract.read_parameters(parameters)
    return {
        "mismatch_error_1n_pct": rebuild.error_pct(records["point_1n"], records["line"]),
        "mismatch_error_10n_pct": rebuild.error_pct(records["point_10n"], records["line"]),
        "mismatch_copy_pct": 100.0 * (values["a_fall"] / values["a_rise"] - 1.0),
        "mismatch_spacing_mv": 1e3 * (values["v_oh"] - values["v_ol"]),
        "mismatch_offset_mv": 1e3 * values["v_offset"],
    }


def main(argv):
    modes = {"range": run_range, "mismatch": run_mismatch}
    if len(argv) != 2 or argv[1] not in modes:
        print("usage: sweep.py range|mismatch", file=sys.stderr)
        return 2
    try:
        figures = modes[argv[1]]()
    except (extract.ExtractionError, rebuild.RecordError, model_bench.BenchError,
            OSError) as problem:
        print(f"sweep.py: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"sweep.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
