#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transfer.py  transfer curve, error, MAX threshold and noise from the model
# ------------------------------------------------------------------------------
"""Draws doc/plot_transfer.png and doc/plot_max.png from the model's range
sweep at each corner, with the transistor conversions of the model testbench
marked, and writes doc/model_figures.rst and doc/noise_figures.rst.

It runs both first with signoff sim: the range sweep of benches/model/
sweeps.toml into build/model/range (as make model-range does), and the model
testbench of signoff/leap_bounce.toml. --reuse reads runs already made, and
--range-run and --model-run then name them for the document.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap

import common

sys.path.insert(0, os.path.join(common.ROOT, "benches"))
import rebuild  # noqa: E402

CONFIG = "signoff/leap_bounce.toml"
SWEEPS = "benches/model/sweeps.toml"
RANGE_OUT = "build/model/range"
TRANSISTOR_TAGS = ("10n", "100n", "1u")
LABELS = {"10n": "10 nA", "100n": "100 nA", "1u": "1 uA"}
RANGE_HEADER = ["photocurrent_a", "diode_current_a", "count", "max", "residue_v", "error_pct"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BENCH_FIGURES = ("agree_10n_pct", "agree_100n_pct", "agree_1u_pct", "error_20p_pct", "error_20p_systematic_pct", "noise_20p_sigma_pct",
                 "noise_copy_pa", "noise_shot_pa", "noise_read_pa", "noise_ktc_pa",
                 "noise_total_pa", "i_dark_pa")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def head_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=common.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise common.PlotError("git rev-parse failed")
    return result.stdout.strip()


def run_sweeps():
    command = ["signoff", "sim", "-j", "2", "--out", RANGE_OUT, SWEEPS, "model_range",
               "--corner", ",".join(common.CORNERS)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=common.ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        # a row of the sweep that is missed is a result for the document, but a
        # run that did not finish at a corner is a failure
        misses = sweep_misses(result.stdout, common.CORNERS)
        if not misses:
            raise common.PlotError(f"the range sweep failed: {result.stderr.strip()[-400:]}")
        print(f"range sweep: {len(misses)} of its rows missed, drawn as they are")
    return os.path.join(common.ROOT, RANGE_OUT, "spec", "model_range")


def sweep_misses(output, corners):
    """The missed rows of a range sweep whose signoff sim exited non-zero, when
    every corner printed its figures and every row printed a verdict; an empty
    list when the exit has any other cause."""
    lines = output.splitlines()
    for corner in corners:
        if not any(line.startswith(f"model_range {corner}: ") for line in lines):
            return []
    rows = [line for line in lines if line.startswith("row ")]
    misses = [line for line in rows if ", missed " in line]
    others = [line for line in rows if ", met " not in line and ", missed " not in line]
    if others:
        return []
    return misses


# ------------------------------------------------------------------------------
# Inputs of one corner
# ------------------------------------------------------------------------------
def printed_figures(path, names):
    """'name = number' lines of a command testbench's log."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            # ngspice's own lines share the log, so a word after '=' is no figure
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in figures]
    if missing:
        raise common.PlotError(f"{path} prints no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise common.PlotError(f"{path}: {', '.join(bad)} not finite")
    return figures


def read_range(folder, corner):
    """range.csv as (diode current, rebuilt current or None, max, error or None),
    and the MAX threshold that the sweep found."""
    points = []
    path = common.run_file(folder, corner, "range.csv")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != RANGE_HEADER:
            raise common.PlotError(f"{path}: unexpected header")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(RANGE_HEADER):
                raise common.PlotError(f"{path} line {number}: {len(fields)} fields")
            try:
                diode, count, flag, residue = (float(fields[1]), int(fields[2]),
                                               int(fields[3]), float(fields[4]))
                error = float(fields[5]) if fields[5] else None
            except ValueError:
                raise common.PlotError(f"{path} line {number} is not numeric")
            if flag not in (0, 1) or count < 0:
                raise common.PlotError(f"{path} line {number}: count {count}, max {flag}")
            rebuilt = None
            if not flag:
                rebuilt = rebuild.CAPACITANCE * rebuild.rebuilt_voltage(count, residue) \
                    / rebuild.INTEGRATION
            points.append((diode, rebuilt, flag, error))
    if len(points) < 10:
        raise common.PlotError(f"{path} holds {len(points)} points")
    log = common.run_file(folder, corner, "command.log")
    threshold = printed_figures(log, ("max_threshold_ua",))["max_threshold_ua"] * 1e-6
    return points, threshold


def read_model_bench(folder, corner):
    """Transistor conversions and the figures of the model testbench."""
    with open(common.run_file(folder, corner, "conversions.log")) as handle:
        transistors = rebuild.parse(handle)
    rebuild.need(transistors, *TRANSISTOR_TAGS)
    figures = printed_figures(common.run_file(folder, corner, "command.log"), BENCH_FIGURES)
    return transistors, figures


def worst_error(points, low, high):
    chosen = [point[3] for point in points
              if point[3] is not None and low <= point[0] <= high]
    if not chosen:
        raise common.PlotError(f"no sweep point from {low:g} to {high:g} A")
    return max(chosen, key=abs)


def transistor_error(transistors, tag):
    return rebuild.error_pct(transistors[tag], transistors["100n"])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot(results, transfer_target, max_target):
    plt = common.pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [1.2, 1]})
    for corner, result in results.items():
        colour = common.COLOURS[corner]
        curve = [point for point in result["points"]
                 if point[3] is not None and point[0] >= 20e-12]
        diode = [point[0] * 1e9 for point in curve]
        upper.loglog(diode, [point[1] * 1e9 for point in curve], color=colour,
                     label=f"model {corner}")
        lower.semilogx(diode, [point[3] for point in curve], color=colour,
                       label=f"model {corner}")
        transistors = result["transistors"]
        for tag in TRANSISTOR_TAGS:
            record = transistors[tag]
            upper.loglog(record["idiode"] * 1e9, rebuild.rebuilt_current(record) * 1e9,
                         marker="o", markersize=4, color=colour, linestyle="none")
            lower.semilogx(record["idiode"] * 1e9, transistor_error(transistors, tag),
                           marker="o", markersize=4, color=colour, linestyle="none")
    for level in (-3.0, 3.0):
        lower.axhline(level, color="grey", linewidth=0.6)
    upper.set_ylabel("rebuilt current (nA)")
    upper.legend(fontsize=7, title="lines: model, dots: transistors", title_fontsize=7)
    lower.set_ylabel("error against the 100 nA line (%)")
    lower.set_xlabel("diode current with dark current (nA)")
    common.save(figure, transfer_target)

    figure, axis = plt.subplots(figsize=(4.5, 2.8))
    names = list(results)
    thresholds = [results[name]["threshold"] * 1e6 for name in names]
    axis.bar(names, thresholds, color=[common.COLOURS[name] for name in names], width=0.5)
    for position, value in enumerate(thresholds):
        axis.text(position, value, f"{value:.3f}", ha="center", va="bottom", fontsize=7)
    axis.axhline(3.0, color="grey", linewidth=0.6)
    axis.text(-0.3, 3.05, "3 uA, the least overrange testbench current", fontsize=6,
              va="bottom")
    axis.set_ylabel("least current that reads MAX (uA)")
    axis.set_ylim(0, max(thresholds + [3.0]) * 1.15)
    common.save(figure, max_target)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def rst_table(heading, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heading] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_table(target, title, sentence, heading, rows):
    lines = [
        ".. " + "-" * 76,
        f".. {os.path.basename(target)}  {title}, generated",
        ".. " + "-" * 76,
        ".. Generated by doc/plots/transfer.py. Do not edit by hand.",
        "",
        textwrap.fill(sentence, 78),
        "",
    ]
    lines += rst_table(heading, rows)
    with open(os.path.join(common.ROOT, target), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(target)


def write_figures(results, range_run, model_run, figures_target, noise_target):
    corners = list(results)
    rows = [
        ["Least diode current that reads MAX (uA)"] +
        [f"{results[c]['threshold'] * 1e6:.3f}" for c in corners],
        ["Worst model error, 200 pA to 1 uA (%)"] +
        [f"{worst_error(results[c]['points'], 200e-12, 1e-6):+.2f}" for c in corners],
        ["Worst model error, 1 uA to full scale (%)"] +
        [f"{worst_error(results[c]['points'], 1e-6, 1.0):+.2f}" for c in corners],
    ]
    for tag in ("10n", "1u"):
        rows.append([f"Transistors, error at {LABELS[tag]} (%)"] +
                    [f"{transistor_error(results[c]['transistors'], tag):+.2f}"
                     for c in corners])
    for tag in TRANSISTOR_TAGS:
        rows.append([f"Model against transistors at {LABELS[tag]} (%)"] +
                    [f"{results[c]['bench'][f'agree_{tag}_pct']:+.2f}" for c in corners])
    write_table(figures_target, "model sweep figures",
                f"The sweep figures below come from the model with each corner's extracted "
                f"parameters, in {range_run}. The transistor figures come from the model "
                f"testbench's own conversions with the drawn leaves extracted, and the "
                f"agreement from its model run at the same diode currents, in {model_run}.",
                ["Figure"] + corners, rows)

    labels = [
        ("Dark current of the diode (pA)", "i_dark_pa"),
        ("Input stage and copy (pA rms)", "noise_copy_pa"),
        ("Shot noise of 20 pA (pA rms)", "noise_shot_pa"),
        ("Integrator and residue buffer at the reads (pA rms)", "noise_read_pa"),
        ("kT/C of the reset, in full (pA rms)", "noise_ktc_pa"),
        ("Total (pA rms)", "noise_total_pa"),
        ("Total against the diode current, 20 pA and dark (%)", "noise_20p_sigma_pct"),
        ("Model error at 20 pA, systematic (%)", "error_20p_systematic_pct"),
        ("Model error at 20 pA with 3 sigma of noise (%)", "error_20p_pct"),
    ]
    rows = [[label] + [f"{results[c]['bench'][name]:.3g}" for c in corners]
            for label, name in labels]
    write_table(noise_target, "noise estimate",
                f"The noise estimate and the 20 pA errors below come from {model_run}, "
                "from two .noise runs and the reset's kT/C at each corner, and from the "
                "model run of that testbench.",
                ["Term at 20 pA"] + corners, rows)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--reuse", action="store_true", help="read runs already made")
    parser.add_argument("--range-folder",
                        default=os.path.join(common.ROOT, RANGE_OUT, "spec", "model_range"))
    parser.add_argument("--model-folder", default=common.sim_folder("model", CONFIG))
    parser.add_argument("--range-run", help="words naming the range sweep; needed with --reuse")
    parser.add_argument("--model-run", help="words naming the model testbench run; needed "
                        "with --reuse")
    parser.add_argument("--out", default="doc/plot_transfer.png")
    parser.add_argument("--out-max", default="doc/plot_max.png")
    parser.add_argument("--out-figures", default="doc/model_figures.rst")
    parser.add_argument("--out-noise", default="doc/noise_figures.rst")
    options = parser.parse_args(argv)
    if options.reuse and not (options.range_run and options.model_run):
        parser.error("--reuse needs --range-run and --model-run to name the runs")
    try:
        range_folder, model_folder = options.range_folder, options.model_folder
        range_run, model_run = options.range_run, options.model_run
        if not options.reuse:
            commit = head_commit()
            corners = ", ".join(common.CORNERS)
            range_run = (f"``signoff sim {SWEEPS} model_range`` (``make model-range``) at "
                         f"{corners} on commit {commit}")
            model_run = f"``signoff sim {CONFIG} model`` at {corners} on commit {commit}"
            range_folder = run_sweeps()
            model_folder = common.simulate("model", config=CONFIG)
        results = {}
        for corner in common.CORNERS:
            points, threshold = read_range(range_folder, corner)
            transistors, bench = read_model_bench(model_folder, corner)
            results[corner] = {"points": points, "threshold": threshold,
                               "transistors": transistors, "bench": bench}
            print(f"{corner}: MAX from {threshold * 1e6:.4g} uA, worst model error "
                  f"{worst_error(points, 200e-12, 1e-6):+.3g}% to 1 uA and "
                  f"{worst_error(points, 1e-6, 1.0):+.3g}% past it")
        plot(results, options.out, options.out_max)
        write_figures(results, range_run, model_run, options.out_figures, options.out_noise)
    except (OSError, ValueError, common.PlotError, rebuild.RecordError) as problem:
        print(f"transfer.py: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
