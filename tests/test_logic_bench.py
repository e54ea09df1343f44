# ------------------------------------------------------------------------------
# test_logic_bench.py  log readers and known answers of the logic bench
# ------------------------------------------------------------------------------
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNNER = os.path.join(ROOT, "tests", "logic", "logic_bench.py")

spec = importlib.util.spec_from_file_location("logic_bench", RUNNER)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------
def test_unknown_outputs_read():
    assert logic_bench.unknown_outputs("reset samples = 120\nunknown outputs = 7\n") == 7
    assert logic_bench.unknown_outputs("reset samples = 120\nunknown outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset samples = 120\n",
    "unknown outputs = 0\n",
    "reset samples = 0\nunknown outputs = 0\n",
    "reset samples = 120\nunknown outputs = x\n",
    "reset samples = 120\nunknown outputs = -1\n",
    "reset samples = 120\nunknown outputs = 0\nunknown outputs = 0\n",
])
def test_unknown_outputs_refuses_garbled_log(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.unknown_outputs(text)


def test_bench_failures_read():
    assert logic_bench.bench_failures("bench checks = 90\nbench failures = 3\n") == 3


@pytest.mark.parametrize("text", [
    "",
    "bench checks = 90\n",
    "bench checks = 0\nbench failures = 0\n",
    "bench checks = 2\nbench failures = 3\n",
    "bench checks = 90\nbench failures = 1.5\n",
])
def test_bench_failures_refuses_garbled_log(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_failures(text)


# ------------------------------------------------------------------------------
# Known answers in Icarus
# ------------------------------------------------------------------------------
# A stand-in for bounce_logic with a given number of output bits stuck
# unknown: the reset test must count exactly that many on every sample.
STAND_IN = """
`timescale 1ns/1ps
module bounce_logic (input logic CLK, input logic START, input logic RST_N, input logic SW,
                     output logic RST, output logic INTEG, output logic DONE, output logic MAX,
                     output logic [7:0] COUNT);
    logic [1:0] phase = 2'b00;
    always @(posedge CLK) phase <= phase + 1'b1;
    assign RST   = 1'b0;
    assign INTEG = (phase == 2'b01);
    assign DONE  = (phase == 2'b11);
    assign MAX   = STUCK > 1 ? 1'bz : 1'b0;
    assign COUNT = {7'd0, STUCK > 0 ? 1'bx : 1'b0};
endmodule
"""


def run_reset_test(tmp_path, stuck):
    stand_in = tmp_path / "stand_in.sv"
    stand_in.write_text(STAND_IN.replace("STUCK", str(stuck)))
    image = tmp_path / "reset"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(stand_in),
                    os.path.join(ROOT, "tests", "logic", "tb_reset.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("stuck", [1, 2])
def test_reset_test_counts_each_unknown_bit(tmp_path, stuck):
    result = run_reset_test(tmp_path, stuck)
    assert result.returncode == 0, result.stdout
    samples = logic_bench.one_count(result.stdout, "reset samples")
    assert logic_bench.unknown_outputs(result.stdout) == stuck * samples


def test_reset_test_fails_without_a_conversion(tmp_path):
    # the stand-in never raises DONE for long when DONE is tied low
    stand_in = STAND_IN.replace("assign DONE  = (phase == 2'b11);", "assign DONE  = 1'b0;")
    (tmp_path / "stand_in.sv").write_text(stand_in.replace("STUCK", "0"))
    image = tmp_path / "reset"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tmp_path / "stand_in.sv"),
                    os.path.join(ROOT, "tests", "logic", "tb_reset.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0


def copy_project(tmp_path):
    for folder in ("logic", "model", "tests/logic", "tests/cases"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def run_runner(root):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, os.path.join(root, "tests", "logic", "logic_bench.py")],
                          capture_output=True, text=True, timeout=600, env=env)


def test_logic_bench_passes_the_design():
    result = run_runner(ROOT)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_logic_bench_catches_an_early_overflow(tmp_path):
    root = copy_project(tmp_path)
    counter = root / "logic" / "bounce_counter.sv"
    text = counter.read_text()
    assert "else if (rises == 8'd128)" in text
    counter.write_text(text.replace("else if (rises == 8'd128)", "else if (rises == 8'd127)"))
    result = run_runner(str(root))
    assert result.returncode == 0, result.stderr
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert any("255 edges, then dark: INTEGRATE lasts 2000 CLK" in line for line in failed), \
        result.stdout
    assert any("256 edges, then dark: INTEGRATE lasts 2000 CLK" in line for line in failed), \
        result.stdout
    assert not any("255.3 traversals" in line for line in failed), result.stdout
    assert "failures = 0" not in result.stdout.splitlines()


def test_logic_bench_fails_without_the_model(tmp_path):
    root = copy_project(tmp_path)
    os.remove(root / "model" / "leap_bounce_model.sv")
    result = run_runner(str(root))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_logic_bench_fails_on_other_parameters(tmp_path):
    root = copy_project(tmp_path)
    params = root / "tests" / "cases" / "logic_design_values.txt"
    params.write_text(params.read_text().replace("a_fall        1.0", "a_fall        0.98"))
    result = run_runner(str(root))
    assert result.returncode != 0
