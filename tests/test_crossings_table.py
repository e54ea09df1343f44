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
    lines = []
    for corner in crossings_table.LINEARITY_CORNERS:
        if corner == drop_corner:
            continue
        lines += [f"row error_1n, met on the schematic: 0.25 % (at least -3, at most 3) at {corner}",
                  f"row error_10n, met on the schematic: -0.5 % (at least -3, at most 3) at {corner}",
                  f"row error_1u, missed on the schematic: 3.4 % (at least -3, at most 3) at {corner}",
                  f"row vg_offset_rise_1u, met on the schematic: -22 mV (at least -35, at most 35) at {corner}",
                  f"row vg_offset_fall_1u, met on the schematic: 21 mV (at least -35, at most 35) at {corner}",
                  f"row unexplained_turns_linearity, met on the schematic: 0 (at most 0) at {corner}"]
    if garble:
        lines.append("row error_1n, met on the schematic: about right at tt")
    (crossings / "linearity.log").write_text("\n".join(lines) + "\n")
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
