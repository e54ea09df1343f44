#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_table.py  corner crossing tables from make crossings
# ------------------------------------------------------------------------------
"""Writes the tables of the corner crossings document (doc/crossings_blocks.rst,
doc/crossings_linearity.rst and doc/crossings_solver.rst) from the row lines
that make crossings and make solver-accuracy leave in build/.

    crossings_table.py --run "commit abc1234" [--build build] [--doc doc]
    crossings_table.py --run "commit abc1234" --blocks-only

Every row of every testbench must have a row line at each of its corners, and
a log with no row line, or a row line that does not parse, fails. A row that
signoff reports as not measured is printed as a miss with no value.
"""

import argparse
import glob
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

ROW = re.compile(r"^row (\S+), (met|missed)(?: \(stretch\))? on the (\w+): (\S+)(?: (\S+))? "
                 r"\((.*)\) at (.+?)\s*$")
NOT_MEASURED = re.compile(r"^row (\S+), not measured: .*? gave no value: at (\w+), ")
SUMMARY = re.compile(r"^lone_1u (\S+): .*\bcurrent_1u_na=(\S+?),.*\bunexplained_turns=(\S+?)(?:,|$)")

BLOCK_CORNERS = ("ss_hot", "ff_low_hot", "sf_low_cold", "sf_high_hot", "fs_low_cold",
                 "fs_high_hot", "ss_passives_low", "ff_passives_high")
LINEARITY_CORNERS = ("sf_low_cold", "sf_low_hot", "sf_high_cold", "sf_high_hot",
                     "fs_low_cold", "fs_low_hot", "fs_high_cold", "fs_high_hot",
                     "ss_passives_low", "ff_passives_high", "ff_cold_passives_high",
                     "tt", "ss_cold", "ff_hot")
LINEARITY_ROWS = (("error_1n", "1 nA (%)"), ("error_10n", "10 nA (%)"),
                  ("error_1u", "1 uA (%)"), ("vg_offset_rise_1u", "VG rising (mV)"),
                  ("vg_offset_fall_1u", "VG falling (mV)"),
                  ("unexplained_turns_linearity", "Unexplained turns"))


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def rows_of(path):
    """{(row, corner): (value, unit, met)} from one signoff sim log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("row "):
                continue
            unmeasured = NOT_MEASURED.match(line.strip())
            if unmeasured:
                name, corner = unmeasured.groups()
                found[(name, corner)] = (None, "", False)
                continue
            match = ROW.match(line.strip())
            if not match:
                raise TableError(f"{path}: unparsed row line '{line.strip()}'")
            name, verdict, _, value, unit, _, corner = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise TableError(f"{path}: row {name} has no number: '{value}'")
            found[(name, corner)] = (number, unit or "", verdict == "met")
    if not found:
        raise TableError(f"{path}: no row line")
    return found


def block_rows(build):
    rows = {}
    for corner in BLOCK_CORNERS:
        logs = sorted(glob.glob(os.path.join(build, "crossings", f"*.{corner}.log")))
        if not logs:
            raise TableError(f"no block testbench log at {corner}")
        for path in logs:
            bench = os.path.basename(path)[:-len(f".{corner}.log")]
            for (name, at), figure in rows_of(path).items():
                if at != corner:
                    raise TableError(f"{path}: row {name} is at {at}, not {corner}")
                rows.setdefault((name, bench), {})[corner] = figure
    return rows


LIMIT = re.compile(r"^(?:at least (\S+))?(?:, )?(?:at most (\S+))?$")


def limits_of(text):
    match = LIMIT.match(text.strip())
    if not match or not any(match.groups()):
        raise TableError(f"unparsed limits '{text}'")
    low, high = (float(value) if value is not None else None for value in match.groups())
    return low, high


def linearity_rows(build):
    """Values per corner from the run's spec/values.csv, limits from its log."""
    limits = {}
    with open(os.path.join(build, "crossings", "linearity.log")) as handle:
        for line in handle:
            if line.startswith("row "):
                match = ROW.match(line.strip().split(";")[0])
                if not match:
                    raise TableError(f"linearity.log: unparsed row line '{line.strip()}'")
                limits[match.group(1)] = (limits_of(match.group(6)), match.group(5) or "")
    values = {}
    with open(os.path.join(build, "crossings", "linearity", "spec", "values.csv")) as handle:
        header = handle.readline().strip().split(",")
        if header[:4] != ["row", "where", "value", "unit"]:
            raise TableError(f"values.csv: unexpected header {header}")
        for line in handle:
            fields = line.strip().split(",")
            try:
                values[(fields[0], fields[1])] = float(fields[2])
            except (IndexError, ValueError):
                raise TableError(f"values.csv: unparsed line '{line.strip()}'")
    rows = {}
    for name, _ in LINEARITY_ROWS:
        if name not in limits:
            raise TableError(f"linearity: no row line for {name}")
        (low, high), unit = limits[name]
        for corner in LINEARITY_CORNERS:
            if (name, corner) not in values:
                raise TableError(f"linearity: no {name} at {corner}")
            value = values[(name, corner)]
            met = (low is None or value >= low) and (high is None or value <= high)
            rows.setdefault(name, {})[corner] = (value, unit, met)
    return rows


def solver_record(build):
    record = {}
    for setting in ("harness", "reltol"):
        path = os.path.join(build, "solver", f"{setting}.log")
        with open(path) as handle:
            matches = [SUMMARY.match(line.strip()) for line in handle]
        matches = [match for match in matches if match]
        if len(matches) != 1:
            raise TableError(f"{path}: expected one lone_1u summary, found {len(matches)}")
        corner, current, turns = matches[0].groups()
        record[setting] = (corner, float(current), float(turns))
    if record["harness"][0] != record["reltol"][0]:
        raise TableError("the two solver runs are at different corners")
    return record


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def cell(figure):
    value, _, met = figure
    if value is None:
        return "no value *"
    text = f"{value:.3g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"
    return text if met else text + " *"


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {item}" for item in row[1:])
    return out + [""]


def banner(name):
    return [".. " + "-" * 76, f".. {name}  generated by doc/plots/crossings_table.py",
            ".. " + "-" * 76, ""]


def note_of(run):
    return [f"The table below was generated from the runs of {run}. A figure",
            "marked with an asterisk misses its limit.", ""]


def render_blocks(run, blocks):
    lines = []
    for (name, bench), figures in sorted(blocks.items(), key=lambda item: (item[0][1], item[0][0])):
        unit = next((figure[1] for figure in figures.values() if figure[0] is not None), "")
        label = f"{name} ({bench})" + (f", {unit}" if unit else "")
        lines.append([label] + [cell(figures[c]) if c in figures else "not run"
                                for c in BLOCK_CORNERS])
    return banner("crossings_blocks.rst") + note_of(run) + list_table(
        ["Row (testbench)"] + list(BLOCK_CORNERS), lines)


def render(run, blocks, linearity=None, solver=None, block_run=None):
    """The tables, as {file name: text}; block_run names the block runs if other.
    With no linearity and solver records, the block table alone."""
    out = {"crossings_blocks.rst": render_blocks(block_run or run, blocks)}
    if linearity is None and solver is None:
        return {name: "\n".join(lines).rstrip() + "\n" for name, lines in out.items()}
    note = note_of(run)
    lines = [[corner] + [cell(linearity[name][corner]) for name, _ in LINEARITY_ROWS]
             for corner in LINEARITY_CORNERS]
    out["crossings_linearity.rst"] = banner("crossings_linearity.rst") + note + list_table(
        ["Corner"] + [label for _, label in LINEARITY_ROWS], lines)
    corner, harness, turns = solver["harness"]
    _, reference, reference_turns = solver["reltol"]
    gap = 100.0 * (harness / reference - 1.0)
    out["crossings_solver.rst"] = banner("crossings_solver.rst") + [
        f"The table below was generated from the runs of {run}, one 1 uA",
        f"conversion at {corner} each.", ""] + list_table(
        ["Settings", "Rebuilt current (nA)", "Unexplained turns"],
        [["channel harness", f"{harness:.2f}", f"{turns:.0f}"],
         ["harness and reltol 1e-4", f"{reference:.2f}", f"{reference_turns:.0f}"],
         ["difference", f"{gap:+.3f} %", ""]])
    return {name: "\n".join(lines).rstrip() + "\n" for name, lines in out.items()}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", required=True, help="the run that made the logs, for the text")
    parser.add_argument("--block-run", help="the run that made the block logs, if not --run")
    parser.add_argument("--blocks-only", action="store_true",
                        help="write the block table alone, from the block logs of --run")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(argv)
    try:
        if options.blocks_only:
            tables = render(options.run, block_rows(options.build))
        else:
            tables = render(options.run, block_rows(options.build), linearity_rows(options.build),
                            solver_record(options.build), options.block_run)
    except (OSError, TableError) as problem:
        print(f"crossings_table.py: {problem}", file=sys.stderr)
        return 1
    for name, text in tables.items():
        path = os.path.join(options.doc, name)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
