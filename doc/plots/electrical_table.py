#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# electrical_table.py  datasheet electrical table from a sign-off run
# ------------------------------------------------------------------------------
"""Writes doc/electrical_table.rst from the spec/values.csv and spec/table.md
that signoff leaves in a run folder, with the rows and limits of the
configuration.

    electrical_table.py --run "the CI run on commit abc1234" \\
        [--folder build/signoff/leap_bounce] [--config signoff/leap_bounce.toml] \\
        [--out doc/electrical_table.rst] [--partial]

Every binding row must have a value at each of its corners, unless --partial
is given, which marks the table as partial.
"""

import argparse
import csv
import json
import os
import sys
import textwrap
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

# Testbenches that are commands rather than decks, and what they simulate.
COMMAND_SOURCES = {
    "model": "model and transistors",
    "model_line": "model, parameters from block runs",
    "logic": "RTL around the model",
    "flow": "routed logic netlist",
}

# Deck testbenches whose script adds a figure that is not simulated on
# transistors.
POST_SOURCES = {
    "supply": "logic by Liberty power of the routed netlist",
}


# Rows whose status holds at one setting of their testbench alone, with that
# setting beside the status.
ROW_NOTES = {
    "ripple_shift_stretch": "at the testbench's ripple phase, and the shift depends on the "
                            "ripple's phase against CLK (the text below the table)",
}


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as problem:
        raise TableError(f"{path}: {problem}")


def load_config(path, root):
    """Rows, corners and benches of a configuration and its includes, in the
    order that signoff reads them. Each row carries 'locked' when it comes from
    a limits file."""
    rows, corners, benches, layouts = [], [], {}, []
    seen = set()

    def visit(relative):
        if relative in seen:
            raise TableError(f"{relative} is included twice")
        seen.add(relative)
        data = read_toml(os.path.join(root, relative))
        includes = data.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        for include in includes:
            visit(include)
        locked = relative.endswith(".limits.toml")
        for corner in data.get("corner", []):
            corners.append(corner["name"])
        for cell in data.get("cell", []):
            if "layout" in cell:
                layouts.append(cell["name"])
        for bench in data.get("bench", []):
            benches[bench["name"]] = "command" if "command" in bench else "deck"
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise TableError(f"{relative}: a [[spec]] row lacks its name or figure")
            rows.append(dict(row, locked=locked))

    visit(os.path.relpath(os.path.abspath(path), root))
    names = [row["name"] for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"rows named twice: {', '.join(repeated)}")
    if not corners:
        raise TableError(f"{path} names no corner")
    return rows, corners, benches, layouts


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise TableError(f"{where}: '{text}' is not finite")
    return value


def read_values(path, rows, corners):
    """values.csv as {row: {corner: [(value, condition, netlist)]}}."""
    known = {row["name"] for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise TableError(f"{path} line {number}: {len(fields)} fields, not 5")
            name, where, text, _unit, netlist = fields
            if name not in known:
                raise TableError(f"{path} line {number}: no row named '{name}' in the configuration")
            # 'tt', 'tt temp=70' or 'tt, 3sigma of 30 samples'
            parts = where.replace(",", " ").split()
            if not parts or parts[0] not in corners:
                raise TableError(f"{path} line {number}: unknown corner in '{where}'")
            value = parse_number(text, f"{path} line {number}")
            condition = " ".join(parts[1:])
            values.setdefault(name, {}).setdefault(parts[0], []).append((value, condition, netlist))
    if not values:
        raise TableError(f"{path} holds no value")
    return values


def read_status(path, rows):
    """The Status column of table.md, by row, matched on the row's words."""
    by_about = {}
    for row in rows:
        about = row.get("about", row["name"])
        if about in by_about:
            raise TableError(f"two rows share the words '{about}'")
        by_about[about] = row["name"]
    status = {}
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or "Status" not in lines[0]:
        raise TableError(f"{path}: no table with a Status column")
    heading = [cell.strip() for cell in lines[0].strip("|").split("|")]
    column = heading.index("Status")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(heading):
            raise TableError(f"{path}: row '{cells[0]}' has {len(cells)} cells, not {len(heading)}")
        if cells[0] not in by_about:
            raise TableError(f"{path}: no row of the configuration reads '{cells[0]}'")
        status[by_about[cells[0]]] = cells[column]
    return status


def read_report(path):
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as problem:
            raise TableError(f"{path}: {problem}")
    if "verdict" not in report or "checks" not in report:
        raise TableError(f"{path}: no verdict or checks")
    return report


# ------------------------------------------------------------------------------
# Cells of the table
# ------------------------------------------------------------------------------
def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{number(row['min'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def corner_text(entries):
    """One value as it is, with its condition, and several as their range. A
    statistic such as 3 sigma comes as two values under one condition."""
    if len(entries) == 1:
        value, condition, _ = entries[0]
        return number(value) + (f" ({condition})" if condition else "")
    ordered = sorted(entries, key=lambda entry: entry[0])
    least, greatest = ordered[0], ordered[-1]
    conditions = {entry[1] for entry in entries}
    if len(conditions) == 1:
        shared = conditions.pop()
        return f"{number(least[0])} to {number(greatest[0])}" + (f" ({shared})" if shared else "")
    return (f"{number(least[0])} ({least[1] or 'run'}) to "
            f"{number(greatest[0])} ({greatest[1] or 'run'}), {len(entries)} runs")


def row_corners(row, corners):
    """Mismatch rows run at the typical corner unless they name theirs."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [corner for corner in corners if corner == "tt"] or corners[:1]
    return corners


def source_text(row, entries, benches):
    bench = row["figure"].split(".", 1)[0]
    if benches.get(bench) == "command" and bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    netlists = sorted({entry[2] for corner in entries.values() for entry in corner if entry[2]})
    if not netlists:
        return "not measured"
    if bench in POST_SOURCES:
        netlists.append(POST_SOURCES[bench])
    return ", ".join(netlists)


def missing_corners(row, values, corners):
    entries = values.get(row["name"], {})
    return [corner for corner in row_corners(row, corners) if corner not in entries]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def list_table(rows, corners, values, status, benches):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 26 10 12 " +
             " ".join(["12"] * len(corners)) + " 12 14", ""]
    heading = ["Row", "Testbench", "Limit"] + corners + ["Netlist", "Status"]
    lines.append("   * - " + heading[0])
    lines += [f"     - {cell}" for cell in heading[1:]]
    for row in rows:
        entries = values.get(row["name"], {})
        cells = [row.get("about", row["name"]), row["figure"].split(".", 1)[0], limit_text(row)]
        for corner in corners:
            if corner not in row_corners(row, corners):
                cells.append("")
            elif corner in entries:
                cells.append(corner_text(entries[corner]))
            else:
                cells.append("not measured")
        cells.append(source_text(row, entries, benches))
        label = status.get(row["name"], "not in the run's table")
        # signoff judged the row over every corner that the run covered
        extra = [corner for corner in entries if corner not in row_corners(row, corners)]
        if extra:
            label = f"not judged here, because the run also covered {', '.join(extra)}"
        if row.get("stretch") and "stretch" not in label:
            label += " (stretch)"
        if row["name"] in ROW_NOTES:
            label += f", {ROW_NOTES[row['name']]}"
        cells.append(label)
        lines.append(f"   * - {row['name']}: {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def write(out, run, folder, config, rows, corners, values, status, benches, layouts, report,
          partial):
    relative_folder = os.path.relpath(os.path.abspath(folder), ROOT)
    locked = [row for row in rows if row["locked"]]
    own = [row for row in rows if not row["locked"]]
    text = [f"The figures below come from {run}."]
    if report is not None:
        text[0] = text[0][:-1] + f", whose verdict was {report['verdict']}."
    notes = [] if report is None else report.get("checks", {}).get("spec", {}).get("notes", [])
    simulated = [note.split(":", 1)[0] for note in notes
                 if "simulated from the SPICE netlist" in note]
    if simulated:
        cells = []
        for group in simulated:
            for cell in group.split(","):
                if cell.strip() and cell.strip() not in cells:
                    cells.append(cell.strip())
        text.append(f"In that run {', '.join(layouts) if layouts else 'the drawn blocks'} "
                    "were simulated from their extracted layouts (capacitance only), and "
                    f"{', '.join(cells)} from their schematics wherever a testbench used them.")
    elif layouts:
        text.append(f"The configuration gives layouts for {', '.join(layouts)}, which are "
                    "simulated from their extraction (capacitance only), and the other "
                    "blocks from their schematics.")
    text.append("Each value is the one signoff recorded at that corner, with its condition in "
                "parentheses, and a corner with several runs gives their range. The netlist is "
                "as signoff labels the row, which reads schematic when any block of the "
                "testbench is simulated from its schematic. The status is signoff's own, "
                "except for a row that the run also measured at corners beyond its own.")
    if partial:
        text.append("This table is partial, because the run did not measure every binding "
                    "row at each of its corners.")
    lines = [
        ".. " + "-" * 76,
        ".. electrical_table.rst  electrical characteristics, generated",
        ".. " + "-" * 76,
        f".. Generated by doc/plots/electrical_table.py from {relative_folder}/spec/values.csv",
        f".. and spec/table.md with the rows of {config}. Do not edit by hand.",
        "",
        textwrap.fill(" ".join(text), 78),
    ]
    lines += ["", "The rows of the specification are listed below.", ""]
    lines += list_table(locked, corners, values, status, benches)
    lines += ["", "The project's own rows are listed below.", ""]
    lines += list_table(own, corners, values, status, benches)
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet electrical table from a sign-off run")
    parser.add_argument("--run", required=True, help="words naming the run, for the document")
    parser.add_argument("--folder", default="build/signoff/leap_bounce")
    parser.add_argument("--config", default="signoff/leap_bounce.toml")
    parser.add_argument("--root", default=ROOT)
    parser.add_argument("--out", default="doc/electrical_table.rst")
    parser.add_argument("--partial", action="store_true",
                        help="allow binding rows with no value, and say so")
    options = parser.parse_args(argv)
    try:
        rows, corners, benches, layouts = load_config(options.config, options.root)
        values = read_values(os.path.join(options.folder, "spec", "values.csv"), rows, corners)
        status = read_status(os.path.join(options.folder, "spec", "table.md"), rows)
        report = read_report(os.path.join(options.folder, "report.json"))
        missing = [f"{row['name']} at {', '.join(missing_corners(row, values, corners))}"
                   for row in rows
                   if not row.get("stretch") and missing_corners(row, values, corners)]
        if missing and not options.partial:
            raise TableError("binding rows with no value: " + "; ".join(missing))
        write(options.out, options.run, options.folder, options.config, rows, corners,
              values, status, benches, layouts, report, bool(missing))
    except (OSError, KeyError, TableError) as problem:
        print(f"electrical_table.py: {problem}", file=sys.stderr)
        return 1
    print(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
