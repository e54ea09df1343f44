#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# turn.py  INT, FB, VG and SW at the first two turns
# ------------------------------------------------------------------------------
"""Runs benches/plots/turn.sp (1 uA) at each corner through signoff sim and
draws doc/plot_turn.png. --reuse plots the runs already in build/."""

import argparse
import sys

import numpy

import common

COLUMNS = ("integ", "sw", "int", "fb", "vg", "up", "down", "vtl", "vth")
WINDOW = 150e-9


def load(path):
    with open(path) as handle:
        heading = handle.readline().split()
    expected = ["time"] + [f"v({name})" for name in
                           ("integ", "sw", "xdut.int", "xdut.fb", "xdut.vg", "xdut.up",
                            "xdut.down", "vtl", "vth")]
    if heading != expected:
        raise common.PlotError(f"{path}: columns {heading}, not {expected}")
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(expected) or len(data) < 100:
        raise common.PlotError(f"{path}: too few points or columns")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, i + 1] for i, name in enumerate(COLUMNS)})
    return waves


def turns(waves):
    """INTEG's rise and the first SW edges after it, as (time, rising)."""
    time = waves["time"]
    high = waves["integ"] > 0.5 * waves["integ"].max()
    if not high.any():
        raise common.PlotError("INTEG never rises")
    start = time[numpy.argmax(high)]
    level = waves["sw"] > 0.5 * waves["sw"].max()
    edges = numpy.nonzero(numpy.diff(level.astype(int)))[0]
    edges = [(time[i + 1], bool(level[i + 1])) for i in edges if time[i] > start]
    if len(edges) < 2:
        raise common.PlotError(f"{len(edges)} SW edges after INTEG rises, not 2")
    return start, edges[:2]


def crossing(time, wave, level, rising, after):
    sign = 1 if rising else -1
    above = sign * (wave - level) > 0
    index = numpy.nonzero(~above[:-1] & above[1:] & (time[:-1] > after))[0]
    if len(index) == 0:
        raise common.PlotError("no threshold crossing before the turn")
    i = index[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def figures(waves):
    """Per turn: the SW edge less the crossings of INT and FB, and VG's swing."""
    start, edges = turns(waves)
    time = waves["time"]
    out = {}
    after = start
    for (edge, rising), name in zip(edges, ("vth", "vtl")):
        level = waves[name][0]
        # the ramp towards VTH is rising
        ramp_up = name == "vth"
        int_cross = crossing(time, waves["int"], level, ramp_up, after)
        after = edge
        out[f"{name}_int_to_sw_ns"] = (edge - int_cross) * 1e9
        at_edge = numpy.searchsorted(time, edge)
        out[f"{name}_fb_short_mv"] = abs(level - waves["fb"][at_edge]) * 1e3
        before = (time > edge - WINDOW) & (time < edge - WINDOW / 3)
        out[f"{name}_vg_before_mv"] = (waves["vg"][before] - waves["vtl"][before]).mean() * 1e3
        window = (time > edge - WINDOW) & (time < edge + WINDOW)
        out[f"{name}_vg_low_mv"] = (waves["vg"][window].min() - waves["vtl"][window].mean()) * 1e3
        out[f"{name}_vg_high_mv"] = (waves["vg"][window].max() - waves["vtl"][window].mean()) * 1e3
        out[f"{name}_int_peak_v"] = (waves["int"][window].max() if ramp_up
                                     else waves["int"][window].min())
    return start, edges, out


def plot(folder, target):
    plt = common.pyplot()
    figure, axes = plt.subplots(3, 2, figsize=(7.0, 5.0), sharex="col",
                                gridspec_kw={"height_ratios": [2, 1.3, 1]})
    for corner in common.CORNERS:
        waves = load(common.run_file(folder, corner, "turn.txt"))
        _, edges, out = figures(waves)
        print(corner, " ".join(f"{key}={value:.4g}" for key, value in out.items()))
        colour = common.COLOURS[corner]
        for column, (edge, _) in enumerate(edges):
            window = (waves["time"] > edge - WINDOW) & (waves["time"] < edge + WINDOW)
            t = (waves["time"][window] - edge) * 1e9
            axes[0][column].plot(t, waves["int"][window], color=colour, label=f"INT {corner}")
            axes[0][column].plot(t, waves["fb"][window], color=colour, linestyle="--",
                                 label=f"FB {corner}")
            axes[1][column].plot(t, waves["vg"][window] * 1e3, color=colour, label=corner)
            axes[2][column].plot(t, waves["sw"][window], color=colour, label=corner)
    for column, (title, level) in enumerate((("Turn at VTH", 1.4), ("Turn at VTL", 0.4))):
        axes[0][column].axhline(level, color="grey", linewidth=0.6)
        axes[0][column].set_title(f"{title}, 1 uA")
        axes[0][column].set_ylabel("INT, FB (V)")
        axes[1][column].axhline(400, color="grey", linewidth=0.6)
        axes[1][column].set_ylabel("VG (mV)")
        axes[2][column].set_ylabel("SW (V)")
        axes[2][column].set_xlabel("time from the SW edge (ns)")
    axes[0][0].legend(fontsize=6, ncol=2, loc="lower right")
    common.save(figure, target)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="plot the runs already in build/")
    parser.add_argument("--out", default="doc/plot_turn.png")
    options = parser.parse_args(argv)
    try:
        folder = common.sim_folder("turn") if options.reuse else common.simulate("turn")
        plot(folder, options.out)
    except (OSError, ValueError, common.PlotError) as problem:
        print(f"turn.py: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
