#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply.py  supply current against light over the corners
# ------------------------------------------------------------------------------
"""Runs benches/plots/supply.sp (1 nA to 2 uA) at each corner through signoff
sim and draws doc/plot_supply.png. --reuse plots the runs already in build/."""

import argparse
import os
import sys

import common

sys.path.insert(0, os.path.join(common.ROOT, "benches"))
import rebuild  # noqa: E402

TAGS = ("1n", "10n", "100n", "1u", "2u")


def records(folder, corner):
    with open(common.run_file(folder, corner, "run.log")) as handle:
        found = rebuild.parse(handle)
    rows = rebuild.need(found, *TAGS)
    for tag, row in zip(TAGS, rows):
        if row["idd"] <= 0.0 or row["idiode"] <= 0.0:
            raise common.PlotError(f"{corner} {tag}: no supply or diode current")
    return rows


def plot(folder, target):
    plt = common.pyplot()
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    for corner in common.CORNERS:
        rows = records(folder, corner)
        light = [row["idiode"] * 1e9 for row in rows]
        supply = [row["idd"] * 1e6 for row in rows]
        print(corner, " ".join(f"{tag}:{value:.2f}uA" for tag, value in zip(TAGS, supply)))
        axis.semilogx(light, supply, marker="o", markersize=3, color=common.COLOURS[corner],
                      label=corner)
    axis.axhline(120.0, color="grey", linewidth=0.6)
    axis.text(1.2, 118.0, "120 uA at 1.8 V, 27 C and 1 uA", fontsize=6, va="top")
    axis.set_xlabel("diode current (nA)")
    axis.set_ylabel("VDD current over the integration (uA)")
    axis.legend(fontsize=7)
    common.save(figure, target)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="plot the runs already in build/")
    parser.add_argument("--out", default="doc/plot_supply.png")
    options = parser.parse_args(argv)
    try:
        folder = common.sim_folder("supply") if options.reuse else common.simulate("supply")
        plot(folder, options.out)
    except (OSError, ValueError, common.PlotError, rebuild.RecordError) as problem:
        print(f"supply.py: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
