# ------------------------------------------------------------------------------
# test_logic.py  RTL sequence and count checks in Icarus
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")
SOURCES = ["logic/clock_gate.sv", "logic/conversion_timer.sv", "logic/bounce_counter.sv", "logic/bounce_logic.sv",
           "tests/logic/tb_bounce_logic.sv"]


def test_bounce_logic_sequence_and_counts(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + SOURCES, cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    summary = re.search(r"^(\d+) checks, (\d+) failures$", result.stdout, re.M)
    assert summary, "the testbench printed no summary:\n" + result.stdout
    checks, failures = int(summary.group(1)), int(summary.group(2))
    assert checks == 57, result.stdout
    assert failures == 0, result.stdout
