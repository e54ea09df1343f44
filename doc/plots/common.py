# ------------------------------------------------------------------------------
# common.py  runs and figure style for the datasheet plots
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
PLOTS = "benches/plots/plots.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e9a", "ss_cold": "#2a9d3a", "ff_hot": "#c0392b"}


class PlotError(RuntimeError):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 1.0, "savefig.dpi": 100})
    return plt


def sim_folder(bench, config=PLOTS):
    name = os.path.splitext(os.path.basename(config))[0]
    return os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench}", "spec", bench)


def simulate(bench, corners=CORNERS, config=PLOTS, jobs=2):
    """signoff sim of one bench at the corners; fails when the run fails."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(jobs)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed: {(result.stderr or result.stdout).strip()[-400:]}")
    return sim_folder(bench, config)


def run_file(folder, corner, name):
    path = os.path.join(folder, corner, name)
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing; run the plot without --reuse")
    return path


def save(figure, target):
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, target))
    print(target)
