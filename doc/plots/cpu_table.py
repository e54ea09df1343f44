#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_table.py  ngspice analysis time of each testbench in a sign-off run
# ------------------------------------------------------------------------------
"""Sums the analysis time that each ngspice run of a sign-off folder printed
('Total analysis time (seconds) = N', from rusage) by testbench, and writes
an rst table.

    cpu_table.py --run "the CI run on commit abc1234" FOLDER [FOLDER ...] [--out FILE]

FOLDER is a signoff output folder such as build/signoff/leap_bounce. Each
run folder of a testbench must hold at least one log with the line; a
testbench none of whose runs print it is listed as not measured, and a run
folder with a log that prints it garbled fails.
"""

import argparse
import glob
import os
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


class TableError(ValueError):
    pass


def run_seconds(run_folder):
    """Summed analysis time of the logs in one run folder, or None."""
    total, found = 0.0, False
    for path in sorted(glob.glob(os.path.join(run_folder, "*.log"))):
        with open(path, errors="replace") as handle:
            for line in handle:
                if not line.startswith("Total analysis time"):
                    continue
                match = ANALYSIS.match(line.strip())
                if not match:
                    raise TableError(f"{path}: unparsed line '{line.strip()}'")
                try:
                    total += float(match.group(1))
                except ValueError:
                    raise TableError(f"{path}: no number in '{line.strip()}'")
                found = True
    return total if found else None


def bench_times(folder):
    """{bench: (runs, measured runs, seconds)} for one signoff folder."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise TableError(f"{folder} has no spec folder")
    out = {}
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        runs = [path for path in sorted(glob.glob(os.path.join(bench_folder, "*")))
                if os.path.isdir(path)]
        seconds = [run_seconds(path) for path in runs]
        measured = [value for value in seconds if value is not None]
        out[bench] = (len(runs), len(measured), sum(measured))
    if not out:
        raise TableError(f"{folder} holds no testbench runs")
    return out


def render(run, folders):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Configuration", "     - Testbench", "     - Runs",
             "     - Analysis time (min)"]
    grand = 0.0
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        times = bench_times(folder)
        for bench, (runs, measured, seconds) in sorted(times.items(),
                                                       key=lambda item: -item[1][2]):
            if measured == 0:
                text = "not printed"
            elif measured < runs:
                text = f"{seconds / 60:.1f} ({measured} of {runs} runs print it)"
            else:
                text = f"{seconds / 60:.1f}"
            grand += seconds
            lines += [f"   * - {name}", f"     - {bench}", f"     - {runs}", f"     - {text}"]
    lines += ["   * - all", "     - ", "     - ", f"     - {grand / 60:.1f}"]
    head = [f"The table below sums the analysis time that ngspice printed in each run of",
            f"{run}, by testbench, longest first.", ""]
    return "\n".join(head + lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", default="-")
    parser.add_argument("folders", nargs="+")
    options = parser.parse_args(argv)
    try:
        text = render(options.run, options.folders)
    except (OSError, TableError) as problem:
        print(f"cpu_table.py: {problem}", file=sys.stderr)
        return 1
    if options.out == "-":
        sys.stdout.write(text)
    else:
        with open(options.out, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
