#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rebuild.py  rebuilt current and figures from conversion records
# ------------------------------------------------------------------------------
"""Turns the conversion records that a channel testbench prints into figures.

A record is one line of the ngspice log:

    conversion TAG k=5 max=0 vref=0.40012 vhold=0.73104 idiode=5.1e-08 idd=8.2e-05 ipin=0 up=3 down=2 sw=5

k and max are read from COUNT and MAX, vref is RES at the end of SETTLE, vhold
is RES in hold, idiode the diode current with its dark current averaged over
the integration, idd the supply current and ipin the ATEST pin current over
the same window. up counts the UP pulses that began while SW was low, down the
DOWN pulses that began while SW was high, and sw the SW edges, all during
INTEGRATE. The model's records carry no pulses.
"""

import math
import os
import re
import sys

CAPACITANCE = 1.0e-12
INTEGRATION = 100.0e-6
STEP = 1.0

FIELDS = ("k", "max", "vref", "vhold", "idiode", "idd", "ipin")
TURN_FIELDS = ("up", "down", "sw")
RECORD = re.compile(r"^conversion\s+(\S+)\s+(.*)$")
PSEUDO_OPERATING_POINT = "Transient op started"


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def parse(lines, fields=FIELDS + TURN_FIELDS):
    records = {}
    for line in lines:
        # a pseudo-transient operating point can leave the input stage unsettled
        if PSEUDO_OPERATING_POINT in line:
            raise RecordError("the operating point fell back to a pseudo-transient, "
                              "so the channel need not have started settled")
        match = RECORD.match(line.strip())
        if not match:
            continue
        tag, rest = match.groups()
        values = {}
        for item in rest.split():
            if "=" not in item:
                raise RecordError(f"unparsed field '{item}' in record {tag}")
            name, text = item.split("=", 1)
            try:
                values[name] = float(text)
            except ValueError:
                raise RecordError(f"field {name} of record {tag} is not a number: '{text}'")
            if not math.isfinite(values[name]):
                raise RecordError(f"field {name} of record {tag} is not finite")
        missing = [name for name in fields if name not in values]
        if missing:
            raise RecordError(f"record {tag} lacks {', '.join(missing)}")
        if tag in records:
            raise RecordError(f"record {tag} appears twice")
        records[tag] = values
    return records


def need(records, *tags):
    missing = [tag for tag in tags if tag not in records]
    if missing:
        raise RecordError(f"no conversion record for {', '.join(missing)}")
    return [records[tag] for tag in tags]


# ------------------------------------------------------------------------------
# Rebuild
# ------------------------------------------------------------------------------
def rebuilt_voltage(k, residue):
    """VR = k + r for even k, k + 1 - r for odd k, in units of the 1 V step."""
    k = int(round(k))
    if k < 0:
        raise RecordError(f"negative count {k}")
    if k % 2 == 0:
        return STEP * k + residue
    return STEP * (k + 1) - residue


def rebuilt_current(record):
    if record["max"] > 0.5:
        raise RecordError("the conversion is over range (MAX set)")
    residue = record["vhold"] - record["vref"]
    return CAPACITANCE * rebuilt_voltage(record["k"], residue) / INTEGRATION


def gain(record, reference="idiode"):
    """Rebuilt current over the diode current, or over the ATEST pin current."""
    if record[reference] <= 0.0:
        raise RecordError(f"{reference} is not positive")
    return rebuilt_current(record) / record[reference]


def error_pct(record, reference, source="idiode"):
    """Error against the line through the origin and the reference result."""
    return 100.0 * (gain(record, source) / gain(reference) - 1.0)


# ------------------------------------------------------------------------------
# Turns
# ------------------------------------------------------------------------------
def whole(record, name):
    value = record[name]
    count = int(round(value))
    if count < 0 or abs(value - count) > 1e-3:
        raise RecordError(f"{name}={value} is not a count")
    return count


def unexplained_turns(record):
    """SW edges that no comparator pulse explains.

    SW is low when INTEGRATE starts, so of n edges ceil(n / 2) rise and the
    rest fall. Each rise needs an UP pulse and each fall a DOWN pulse. COUNT
    saturates above 255, so there the edges seen on SW are taken.
    """
    edges = whole(record, "sw")
    if record["max"] < 0.5:
        edges = max(edges, whole(record, "k"))
    rises = (edges + 1) // 2
    falls = edges // 2
    return max(0, rises - whole(record, "up")) + max(0, falls - whole(record, "down"))


# ------------------------------------------------------------------------------
# Figures of each testbench
# ------------------------------------------------------------------------------
def figures(bench, records):
    out = {}
    if bench == "channel":
        (reference,) = need(records, "100n")
        out["gain_100n"] = gain(reference)
        out["count_100n"] = reference["k"]
        out["residue_100n_v"] = reference["vhold"] - reference["vref"]
        out["current_100n_na"] = rebuilt_current(reference) * 1e9
    elif bench == "lone_1u":
        (bright,) = need(records, "1u")
        out["count_1u"] = bright["k"]
        out["current_1u_na"] = rebuilt_current(bright) * 1e9
        out["gain_1u"] = gain(bright)
    elif bench == "linearity":
        reference, dim, mid, bright = need(records, "100n", "1n", "10n", "1u")
        out["error_1n_pct"] = error_pct(dim, reference)
        out["error_10n_pct"] = error_pct(mid, reference)
        out["error_1u_pct"] = error_pct(bright, reference)
        out["idd_1u_ua"] = bright["idd"] * 1e6
        out["count_1u"] = bright["k"]
    elif bench == "dim":
        reference, dim = need(records, "100n", "200p")
        out["error_200p_pct"] = error_pct(dim, reference)
    elif bench == "ripple":
        clean, rippled = need(records, "clean", "ripple")
        out["shift_pct"] = 100.0 * (gain(rippled) / gain(clean) - 1.0)
    elif bench == "testmode":
        reference, low, high = need(records, "100n", "20n", "500n")
        out["error_20n_pct"] = error_pct(low, reference, "ipin")
        out["error_500n_pct"] = error_pct(high, reference, "ipin")
        # pin current less programmed current, 20 nA run
        out["atest_shunt_na"] = (low["ipin"] - 20e-9) * 1e9
    elif bench == "odd_counts":
        reference, one, three = need(records, "100n", "15n", "35n")
        out["count_15n"] = one["k"]
        out["count_35n"] = three["k"]
        out["error_15n_pct"] = error_pct(one, reference)
        out["error_35n_pct"] = error_pct(three, reference)
    elif bench == "overrange":
        (bright,) = need(records, "bright")
        out["max_flag"] = bright["max"]
        out["count_bright"] = bright["k"]
        out["bright_ua"] = bright["idiode"] * 1e6
    elif bench == "darkness":
        dark, reference = need(records, "dark", "100n")
        out["count_dark"] = dark["k"]
        # rebuilt dark current on the 100 nA line, less the diode's own, in pA
        out["dark_excess_pa"] = (rebuilt_current(dark) / gain(reference) - dark["idiode"]) * 1e12
    elif bench == "back_to_back":
        fresh, after_bright = need(records, "fresh_1n", "after_1u_1n")
        out["b2b_1n_pct"] = 100.0 * (gain(after_bright) / gain(fresh) - 1.0)
    elif bench == "back_to_back_dim":
        fresh, after_bright = need(records, "fresh_200p", "after_1u_200p")
        out["b2b_200p_pct"] = 100.0 * (gain(after_bright) / gain(fresh) - 1.0)
    elif bench == "testmode_exit":
        fresh, test, after_test = need(records, "fresh_200p", "test_500n", "after_test_200p")
        out["exit_shift_pct"] = 100.0 * (gain(after_test) / gain(fresh) - 1.0)
        out["test_500n_ratio"] = gain(test, "ipin") / gain(fresh)
    else:
        raise RecordError(f"unknown testbench '{bench}'")
    out["unexplained_turns"] = sum(unexplained_turns(record) for record in records.values())
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: rebuild.py BENCH  (reads $SIGNOFF_DIR/run.log)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rebuild.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(folder, "run.log")) as log:
            records = parse(log)
        values = figures(argv[1], records)
    except (OSError, RecordError) as problem:
        print(f"rebuild.py: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
