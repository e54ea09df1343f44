# ------------------------------------------------------------------------------
# logic_bench.py  bench around the model and reset test in Icarus
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
LOGIC = ["logic/clock_gate.sv", "logic/conversion_timer.sv", "logic/bounce_counter.sv", "logic/bounce_logic.sv"]
MODEL = "model/leap_bounce_model.sv"
PARAMS = "tests/cases/logic_design_values.txt"
RESET_BENCH = "tests/logic/tb_reset.sv"
MODEL_BENCH = "tests/logic/tb_model_logic.sv"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------
def one_count(text, label):
    found = re.findall(rf"^{label} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{label} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{label}' is not a count: {found[0]}")
    return int(found[0])


def unknown_outputs(text):
    if one_count(text, "reset samples") == 0:
        raise BenchError("the reset test sampled no output")
    return one_count(text, "unknown outputs")


def bench_failures(text):
    checks = one_count(text, "bench checks")
    failures = one_count(text, "bench failures")
    if checks == 0:
        raise BenchError("the bench made no check")
    if failures > checks:
        raise BenchError(f"{failures} failures out of {checks} checks")
    return failures


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------
def simulate(name, sources, work, plusargs=()):
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise BenchError(f"missing source: {source}")
    image = os.path.join(work, name)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + list(sources),
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", image] + list(plusargs), cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    with open(os.path.join(work, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"{name} stopped:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"missing tool: {tool}")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(work, exist_ok=True)

    reset_log = simulate("tb_reset", LOGIC + [RESET_BENCH], work)
    unknown = unknown_outputs(reset_log)

    if not os.path.isfile(os.path.join(ROOT, PARAMS)):
        raise BenchError(f"missing parameter file: {PARAMS}")
    bench_log = simulate("tb_model_logic", LOGIC + [MODEL, MODEL_BENCH], work,
                         [f"+params={PARAMS}"])
    for line in bench_log.splitlines():
        if line.startswith("FAIL"):
            print(line)
    failures = bench_failures(bench_log)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
