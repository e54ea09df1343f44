# ------------------------------------------------------------------------------
# test_startup.py  reader of the startup testbench
# ------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "benches", "startup.py")

spec = importlib.util.spec_from_file_location("startup_bench", SCRIPT)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

LOG = """Total analysis time (seconds) = 1.08
final               =  2.004800e-10 from=  7.500000e-02 to=  8.000000e-02
rise_ratio_end = 1.0014
settle_final_ms = 42.975
settle_diode_ms = 43.214
"""


def run(folder, reference):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, reference], env=environment,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_each_reference_takes_its_own_time():
    found = startup.figures(LOG.splitlines())
    assert startup.settle_ms(found, "diode") == 43.214
    assert startup.settle_ms(found, "final") == 42.975


def test_copy_outside_the_band_has_only_a_final_time():
    found = startup.figures(["rise_ratio_end = 1.0147", "settle_final_ms = 45.56"])
    assert startup.settle_ms(found, "final") == 45.56
    with pytest.raises(startup.StartupError, match=r"\+1.47% .* never"):
        startup.settle_ms(found, "diode")


# ------------------------------------------------------------------------------
# Faulty logs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("lines, message", [
    (["settle_final_ms = 42.9", "settle_diode_ms = 43.2"], "no rise_ratio_end"),
    (["rise_ratio_end = 1.001", "settle_diode_ms = 43.2"], "no settle_final_ms"),
    (["rise_ratio_end = 1.001", "settle_final_ms = 42.9"], "no settle_diode_ms"),
    (["rise_ratio_end = 1.02", "settle_final_ms = 42.9", "settle_diode_ms = 43.2"],
     "a diode time is printed"),
])
def test_inconsistent_logs_fail(lines, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.settle_ms(startup.figures(lines), "diode")


def test_garbled_and_repeated_figures_fail():
    with pytest.raises(startup.StartupError, match="not a number"):
        startup.figures(["settle_final_ms = 4x.2"])
    with pytest.raises(startup.StartupError, match="twice"):
        startup.figures(["rise_ratio_end = 1.0", "rise_ratio_end = 1.0"])


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------
def test_script_prints_the_figure(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run(tmp_path, "diode")
    assert result.returncode == 0
    assert result.stdout == "settle_ms = 43.214\n"


def test_script_fails_without_a_log_or_a_reference(tmp_path):
    assert run(tmp_path, "diode").returncode == 1
    (tmp_path / "run.log").write_text(LOG)
    assert run(tmp_path, "own").returncode == 2
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT, "diode"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_script_fails_when_the_copy_misses_the_band(tmp_path):
    (tmp_path / "run.log").write_text("rise_ratio_end = 0.981\nsettle_final_ms = 40.1\n")
    result = run(tmp_path, "diode")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "-1.90%" in result.stderr
