# ------------------------------------------------------------------------------
# test_crossings_table.py  corner crossing tables from row lines
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc", "plots"))
import crossings_table  # noqa: E402


def write_build(folder, drop_corner=None, garble=False):
    crossings = folder / "crossings"
    crossings.mkdir(parents=True)
    for corner in crossings_table.BLOCK_CORNERS:
        (crossings / f"settle.{corner}.log").write_text(
            f"settle {corner}: settle_us=1.1\n"
            f"row settle_time, met on the schematic: 1.15 us (at most 2) at {corner}\n")
    rows = {"error_1n": ("%", 0.25, "at least -3, at most 3"),
            "error_10n": ("%", -0.5, "at least -3, at most 3"),
            "error_1u": ("%", 3.4, "at least -3, at most 3"),
            "vg_offset_rise_1u": ("mV", -22, "at least -35, at most 35"),
            "vg_offset_fall_1u": ("mV", 21, "at least -35, at most 35"),
            "unexplained_turns_linearity": ("", 0, "at most 0")}
    log, csv = [], ["row,where,value,unit,netlist"]
    for name, (unit, value, limit) in rows.items():
        log.append(f"row {name}, met on the schematic: {value} {unit} ({limit}) at tt; "
                   f"14 values from {value} to {value}".replace("  (", " ("))
        for corner in crossings_table.LINEARITY_CORNERS:
            if corner != drop_corner:
                csv.append(f"{name},{corner},{value},{unit},schematic")
    if garble:
        csv.append("error_1n,tt,about right,%,schematic")
    (crossings / "linearity.log").write_text("\n".join(log) + "\n")
    (crossings / "linearity" / "spec").mkdir(parents=True)
    (crossings / "linearity" / "spec" / "values.csv").write_text("\n".join(csv) + "\n")
    solver = folder / "solver"
    solver.mkdir()
    (solver / "harness.log").write_text(
        "lone_1u ff_cold_passives_high: k=92, current_1u_na=925.42, gain_1u=0.92542, unexplained_turns=0\n")
    (solver / "reltol.log").write_text(
        "lone_1u ff_cold_passives_high: k=92, current_1u_na=925.37, gain_1u=0.92537, unexplained_turns=0\n")


def test_tables_from_row_lines(tmp_path):
    write_build(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    assert crossings_table.main(["--run", "commit abc1234", "--build", str(tmp_path),
                                 "--doc", str(doc)]) == 0
    text = "".join((doc / name).read_text() for name in
                   ("crossings_blocks.rst", "crossings_linearity.rst", "crossings_solver.rst"))
    assert "settle_time (settle), us" in text
    assert "     - 1.15\n" in text
    # a missed figure carries its asterisk
    assert "     - 3.4 *\n" in text
    # 925.42 against 925.37 nA is +0.005 %
    assert "+0.005 %" in text
    assert "commit abc1234" in text


def test_missing_corner_fails(tmp_path):
    write_build(tmp_path, drop_corner="ff_cold_passives_high")
    with pytest.raises(crossings_table.TableError):
        crossings_table.linearity_rows(str(tmp_path))


def test_unparsed_row_fails(tmp_path):
    write_build(tmp_path, garble=True)
    with pytest.raises(crossings_table.TableError):
        crossings_table.linearity_rows(str(tmp_path))


def test_log_without_rows_fails(tmp_path):
    write_build(tmp_path)
    (tmp_path / "crossings" / "settle.ss_hot.log").write_text("settle ss_hot: the run failed\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.block_rows(str(tmp_path))


def test_solver_runs_at_two_corners_fail(tmp_path):
    write_build(tmp_path)
    (tmp_path / "solver" / "reltol.log").write_text(
        "lone_1u tt: k=100, current_1u_na=1006.3, gain_1u=1.0063, unexplained_turns=0\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.solver_record(str(tmp_path))


def test_block_run_named_apart(tmp_path):
    write_build(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    assert crossings_table.main(["--run", "commit abc1234", "--block-run", "commit def5678",
                                 "--build", str(tmp_path), "--doc", str(doc)]) == 0
    assert "commit def5678" in (doc / "crossings_blocks.rst").read_text()
    assert "commit def5678" not in (doc / "crossings_linearity.rst").read_text()
    assert "commit abc1234" in (doc / "crossings_solver.rst").read_text()


def test_unmeasured_row_is_a_miss_with_no_value(tmp_path):
    write_build(tmp_path)
    (tmp_path / "crossings" / "settle.ss_hot.log").write_text(
        "row settle_time, not measured: 1 of 1 runs gave no value: at ss_hot, the post of "
        "bench settle exited with 1: the copy never settles; see post.log\n")
    blocks = crossings_table.block_rows(str(tmp_path))
    assert blocks[("settle_time", "settle")]["ss_hot"] == (None, "", False)
    text = "".join(crossings_table.render_blocks("commit abc1234", blocks))
    assert "     - no value *" in text
    assert "settle_time (settle), us" in text


def test_unmeasured_row_at_another_corner_fails(tmp_path):
    write_build(tmp_path)
    (tmp_path / "crossings" / "settle.ss_hot.log").write_text(
        "row settle_time, not measured: 1 of 1 runs gave no value: at tt, the run failed\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.block_rows(str(tmp_path))


def test_blocks_only_needs_no_linearity_or_solver_logs(tmp_path):
    write_build(tmp_path)
    for name in ("linearity.log",):
        (tmp_path / "crossings" / name).unlink()
    (tmp_path / "solver" / "harness.log").unlink()
    doc = tmp_path / "doc"
    doc.mkdir()
    assert crossings_table.main(["--run", "commit abc1234", "--blocks-only",
                                 "--build", str(tmp_path), "--doc", str(doc)]) == 0
    assert sorted(os.listdir(doc)) == ["crossings_blocks.rst"]
    assert "commit abc1234" in (doc / "crossings_blocks.rst").read_text()
    # the whole set still needs them
    assert crossings_table.main(["--run", "commit abc1234", "--build", str(tmp_path),
                                 "--doc", str(doc)]) == 1
