#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup.py  start-up time against the chosen reference current
# ------------------------------------------------------------------------------
"""Prints settle_ms from the log of the startup testbench.

    startup.py diode|final

The channel's row takes the time until the rise copy is within 1% of the diode
current (settle_diode_ms), the input stage's row the time until it is within
1% of its own final current (settle_final_ms).
"""

import os
import re
import sys

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
NAMES = ("rise_ratio_end", "settle_final_ms", "settle_diode_ms")
BAND = 0.01


class StartupError(ValueError):
    pass


def figures(lines):
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        name, text = match.groups()
        if name in found:
            raise StartupError(f"{name} is printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise StartupError(f"{name} is not a number: '{text}'")
    return found


def settle_ms(found, reference):
    for name in ("rise_ratio_end", "settle_final_ms"):
        if name not in found:
            raise StartupError(f"the log has no {name}")
    if reference == "final":
        return found["settle_final_ms"]

    # the deck prints no diode time for a copy that ends outside the band
    error = found["rise_ratio_end"] - 1.0
    if "settle_diode_ms" in found:
        if abs(error) >= BAND:
            raise StartupError(f"a diode time is printed, but the copy ends "
                               f"{100 * error:+.2f}% from the diode current")
        return found["settle_diode_ms"]
    if abs(error) < BAND:
        raise StartupError("the copy ends within 1% of the diode current, "
                           "but the log has no settle_diode_ms")
    raise StartupError(f"the rise copy ends {100 * error:+.2f}% from the diode current, "
                       f"so it never comes within 1% of it")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("diode", "final"):
        print("usage: startup.py diode|final", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            print(f"settle_ms = {settle_ms(figures(handle), argv[0]):.5g}")
    except (OSError, StartupError) as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
