# ------------------------------------------------------------------------------
# test_supply.py  readers of the supply testbench
# ------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# doc/plots has a supply.py of its own, so the testbench script is loaded by path
spec = importlib.util.spec_from_file_location("supply_bench",
                                              os.path.join(ROOT, "benches", "supply.py"))
supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply)

REPORT = """[WARNING STA-1452] something
Annotated 812 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.000000e-05 5.000000e-07 5.000000e-10 1.050050e-05  60.0%
Combinational        1.000000e-06 1.000000e-06 5.000000e-10 2.000500e-06  11.4%
Clock                4.000000e-06 1.000000e-06 1.000000e-10 5.000100e-06  28.6%
------------------------------------------------------------------------
Total                1.500000e-05 2.500000e-06 1.100000e-09 1.750110e-05 100.0%
                            85.7%        14.3%         0.0%
"""


def wrdata(rows):
    return "time v(sw) v(integ)\n" + "".join(f"{t:.9e} {sw} {integ}\n" for t, sw, integ in rows)


# ------------------------------------------------------------------------------
# Crossings and SW edges
# ------------------------------------------------------------------------------
def test_crossings_interpolate_both_ways():
    assert supply.crossings([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.5) == pytest.approx([0.25, 1.75])


def test_sw_edges_are_offsets_inside_integrate():
    rows = [(0.0, 0, 0), (1e-6, 0, 0), (1.1e-6, 0, 1.8), (2e-6, 0, 1.8), (2.2e-6, 1.8, 1.8),
            (3e-6, 1.8, 1.8), (3.4e-6, 0, 1.8), (5e-6, 0, 1.8), (5.2e-6, 0, 0), (6e-6, 1.8, 0)]
    edges, duration = supply.sw_edges(wrdata(rows), 1.8)
    assert edges == pytest.approx([2.1e-6 - 1.05e-6, 3.2e-6 - 1.05e-6])
    assert duration == pytest.approx(5.1e-6 - 1.05e-6)


@pytest.mark.parametrize("text", [
    "",
    "time v(integ) v(sw)\n0 0 0\n",
    "time v(sw) v(integ)\n0 0\n",
    "time v(sw) v(integ)\n0 zero 0\n",
])
def test_sw_edges_refuse_garbled_files(text):
    with pytest.raises(supply.SupplyError):
        supply.sw_edges(text, 1.8)


def test_sw_edges_need_one_conversion():
    rows = [(0.0, 0, 0), (1e-6, 0, 0), (2e-6, 0, 1.8), (3e-6, 0, 1.8)]
    with pytest.raises(supply.SupplyError):
        supply.sw_edges(wrdata(rows), 1.8)


def test_sw_edges_need_sw_low_when_integ_rises():
    rows = [(0.0, 1.8, 0), (1e-6, 1.8, 0), (2e-6, 1.8, 1.8), (3e-6, 1.8, 1.8), (4e-6, 1.8, 0)]
    with pytest.raises(supply.SupplyError):
        supply.sw_edges(wrdata(rows), 1.8)


# ------------------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------------------
def test_total_power_read():
    assert supply.total_power(REPORT) == pytest.approx(1.750110e-05)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Annotated 812", "Annotated 0"),
    REPORT.replace("Annotated 812 pin activities.\n", ""),
    REPORT + REPORT,
    REPORT.replace("Total                1.500000e-05", "Total                3.000000e-05"),
    REPORT.replace("1.750110e-05 100.0%", "nan 100.0%"),
])
def test_total_power_refuses_garbled_reports(text):
    with pytest.raises(supply.SupplyError):
        supply.total_power(text)


def test_liberty_only_at_its_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert supply.liberty_file("tt", 1.8, 27.0).endswith("sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert supply.liberty_file("ss", 1.62, 0.0) is None
    assert supply.liberty_file("tt", 1.8, 70.0) is None
    assert supply.liberty_file("tt", 1.98, 27.0) is None


# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------
def test_supply_fails_without_a_run_folder(tmp_path):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "supply.py")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "idd_channel_ua" not in result.stdout


def test_supply_fails_without_its_record(tmp_path):
    (tmp_path / "run.log").write_text("no records here\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
               SIGNOFF_PROCESS="tt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "supply.py")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "idd" not in result.stdout
