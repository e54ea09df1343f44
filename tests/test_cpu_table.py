# ------------------------------------------------------------------------------
# test_cpu_table.py  analysis time by testbench
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc", "plots"))
import cpu_table  # noqa: E402


def run_folder(root, bench, corner, logs):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)


def test_sums_every_log_of_every_run(tmp_path):
    run_folder(tmp_path, "linearity", "tt", {"run.log": "x\nTotal analysis time (seconds) = 300\n"})
    run_folder(tmp_path, "linearity", "ff_hot", {"run.log": "Total analysis time (seconds) = 60\n"})
    # a command testbench runs several decks, each with its own log
    run_folder(tmp_path, "model", "tt", {"loop.log": "Total analysis time (seconds) = 30\n",
                                         "conversions.log": "Total analysis time (seconds) = 90\n",
                                         "command.log": "model_error_1u_pct = 1.0\n"})
    times = cpu_table.bench_times(str(tmp_path))
    assert times["linearity"] == (2, 2, pytest.approx(360.0))
    assert times["model"] == (1, 1, pytest.approx(120.0))
    text = cpu_table.render("a test run", [str(tmp_path)])
    # longest first, and the sum of all in minutes
    assert text.index("linearity") < text.index("model")
    assert "     - 8.0\n" in text


def test_runs_that_print_no_time_are_said(tmp_path):
    run_folder(tmp_path, "settle", "tt", {"run.log": "settle_us = 1.1\n"})
    run_folder(tmp_path, "dim", "tt", {"run.log": "Total analysis time (seconds) = 60\n"})
    run_folder(tmp_path, "dim", "ff_hot", {"run.log": "error_200p_pct = 0.7\n"})
    text = cpu_table.render("a test run", [str(tmp_path)])
    assert "not printed" in text
    assert "1.0 (1 of 2 runs print it)" in text


def test_garbled_time_fails(tmp_path):
    run_folder(tmp_path, "dim", "tt", {"run.log": "Total analysis time (seconds) = soon\n"})
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(str(tmp_path))
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(str(tmp_path))
