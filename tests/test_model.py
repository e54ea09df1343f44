# ------------------------------------------------------------------------------
# test_model.py  known answers of the real-number model in Icarus
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rebuild  # noqa: E402
import model_bench  # noqa: E402

IDEAL = os.path.join(HERE, "cases", "model_ideal.params")
TYPICAL = os.path.join(HERE, "cases", "model_tt.params")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return model_bench.compile_model(str(tmp_path_factory.mktemp("model")))


def variant(tmp_path, name, **changes):
    lines = []
    with open(IDEAL) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] in changes:
                line = f"{fields[0]} {changes.pop(fields[0])}\n"
            lines.append(line)
    assert not changes, f"no such parameter {changes}"
    path = tmp_path / f"{name}.params"
    path.write_text("".join(lines))
    return str(path)


def convert(binary, parameters, folder, *conversions):
    return model_bench.run_model(binary, parameters, list(conversions), str(folder))


def rebuilt_na(record):
    return rebuild.rebuilt_current(record) * 1e9


# ------------------------------------------------------------------------------
# Ideal channel
# ------------------------------------------------------------------------------
def test_ideal_even_count(binary, tmp_path):
    records = convert(binary, IDEAL, tmp_path, ("a", 105e-9, 0))
    assert records["a"]["k"] == 10
    assert records["a"]["vhold"] - records["a"]["vref"] == pytest.approx(0.5, abs=1e-4)
    assert rebuilt_na(records["a"]) == pytest.approx(105.0, rel=1e-4)


def test_ideal_odd_count(binary, tmp_path):
    # 15 nA: up 1 V, then down 0.5 V
    records = convert(binary, IDEAL, tmp_path, ("a", 15e-9, 0))
    assert records["a"]["k"] == 1
    assert records["a"]["vhold"] == pytest.approx(0.9, abs=1e-4)
    assert rebuilt_na(records["a"]) == pytest.approx(15.0, rel=1e-4)


def test_ideal_residue_only(binary, tmp_path):
    records = convert(binary, IDEAL, tmp_path, ("a", 1e-9, 0), ("b", 0.0, 0))
    assert records["a"]["k"] == 0
    assert records["a"]["vhold"] - records["a"]["vref"] == pytest.approx(0.1, abs=1e-5)
    assert records["b"]["k"] == 0
    assert records["b"]["vhold"] == pytest.approx(records["b"]["vref"], abs=1e-9)


def test_overrange_sets_max(binary, tmp_path):
    records = convert(binary, IDEAL, tmp_path, ("a", 2.505e-6, 0), ("b", 3e-6, 0), ("c", 100e-6, 0))
    assert records["a"]["max"] == 0 and records["a"]["k"] == 250
    for tag in ("b", "c"):
        assert records[tag]["max"] == 1 and records[tag]["k"] == 255


def test_test_mode_takes_atest(binary, tmp_path):
    records = convert(binary, IDEAL, tmp_path, ("a", 20e-9, 1))
    assert records["a"]["ipin"] == pytest.approx(20e-9)
    assert records["a"]["idiode"] == 0.0
    assert rebuild.rebuilt_current(records["a"]) == pytest.approx(20e-9, rel=1e-4)


# ------------------------------------------------------------------------------
# Each parameter moves the result as its equation says
# ------------------------------------------------------------------------------
def test_capacitance_scales_the_ramp(binary, tmp_path):
    records = convert(binary, variant(tmp_path, "c", c_int="2.0e-12"), tmp_path, ("a", 105e-9, 0))
    assert rebuilt_na(records["a"]) == pytest.approx(52.5, rel=1e-4)


def test_fall_copy_ratio(binary, tmp_path):
    # 15 nA: 1 V up in 66.7 us, then 33.3 us down at half the rate
    records = convert(binary, variant(tmp_path, "f", a_fall="0.5"), tmp_path, ("a", 15e-9, 0))
    assert records["a"]["k"] == 1
    assert records["a"]["vhold"] == pytest.approx(1.15, abs=1e-4)


def test_rise_copy_ratio(binary, tmp_path):
    records = convert(binary, variant(tmp_path, "r", a_rise="1.1"), tmp_path, ("a", 1e-9, 0))
    assert records["a"]["vhold"] - records["a"]["vref"] == pytest.approx(0.11, abs=1e-5)


def test_upper_delay_is_not_the_lower(binary, tmp_path):
    # 15 nA turns once, at VTH: 50 ns there overshoots 0.75 mV
    upper = variant(tmp_path, "u", t_vth_slow="50e-9", t_vth_fast="50e-9")
    lower = variant(tmp_path, "l", t_vtl_slow="50e-9", t_vtl_fast="50e-9")
    at_upper = convert(binary, upper, tmp_path, ("a", 15e-9, 0))["a"]
    at_lower = convert(binary, lower, tmp_path, ("a", 15e-9, 0))["a"]
    assert at_upper["vhold"] == pytest.approx(0.9015, abs=2e-5)
    assert at_lower["vhold"] == pytest.approx(0.9, abs=2e-5)


def test_delay_follows_the_slope(binary, tmp_path):
    # 1 uA: every traversal runs 2 x 1 V/us x 10 ns past its 1 V, so about 98
    # bounces are counted instead of 100; at 0.1 V/us the slow delay applies
    parameters = variant(tmp_path, "d", t_vth_slow="100e-9", t_vth_fast="10e-9",
                         t_vtl_slow="100e-9", t_vtl_fast="10e-9")
    fast = convert(binary, parameters, tmp_path, ("a", 1e-6, 0))["a"]
    slow = convert(binary, parameters, tmp_path, ("a", 105e-9, 0))["a"]
    assert rebuilt_na(fast) == pytest.approx(1000.0 * (1 - 2 * 0.01 * 98 / 100), rel=2e-3)
    assert rebuilt_na(slow) == pytest.approx(105.0 - 2 * 0.1 * 0.1 * 10 * 10, rel=2e-3)


def test_lead_cancels_the_delay(binary, tmp_path):
    parameters = variant(tmp_path, "lead", t_vth_slow="20e-9", t_vth_fast="20e-9",
                         t_vtl_slow="20e-9", t_vtl_fast="20e-9", r_lead="20e3")
    record = convert(binary, parameters, tmp_path, ("a", 1e-6, 0))["a"]
    assert rebuilt_na(record) == pytest.approx(1000.0, rel=2e-4)


def test_integrator_delay_opposes_the_lead(binary, tmp_path):
    parameters = variant(tmp_path, "int", t_vth_fast="10e-9", t_vtl_fast="10e-9",
                         t_vth_slow="10e-9", t_vtl_slow="10e-9", r_lead="20e3",
                         t_integrator="10e-9")
    record = convert(binary, parameters, tmp_path, ("a", 1e-6, 0))["a"]
    assert rebuilt_na(record) == pytest.approx(1000.0, rel=2e-4)


def test_trip_offsets_and_reset_level(binary, tmp_path):
    # 15 nA: the turn comes at 1.41 V, so INT ends 10 mV higher
    record = convert(binary, variant(tmp_path, "oh", v_oh="0.01"), tmp_path, ("a", 15e-9, 0))["a"]
    assert record["vhold"] == pytest.approx(0.92, abs=1e-4)
    record = convert(binary, variant(tmp_path, "os", v_offset="0.005"), tmp_path, ("a", 1e-9, 0))["a"]
    assert record["vref"] == pytest.approx(0.405, abs=1e-6)
    assert record["vhold"] - record["vref"] == pytest.approx(0.1, abs=1e-5)


def test_switch_charges_lower_int(binary, tmp_path):
    parameters = variant(tmp_path, "q", q_reset="2e-15", q_hold="10e-15")
    record = convert(binary, parameters, tmp_path, ("a", 1e-9, 0))["a"]
    assert record["vref"] == pytest.approx(0.398, abs=1e-6)
    assert record["vhold"] - record["vref"] == pytest.approx(0.09, abs=1e-5)


def test_leakage_into_vg_and_input(binary, tmp_path):
    # 100 pA out of VG over 2 us SETTLE, 100 us and 2 us HOLD; the reference
    # is read after SETTLE, so 102 us count
    record = convert(binary, variant(tmp_path, "vg", i_leak_vg="100e-12"), tmp_path, ("a", 1e-9, 0))["a"]
    assert record["vhold"] - record["vref"] == pytest.approx(0.1 - 0.0102, abs=2e-5)
    record = convert(binary, variant(tmp_path, "in", i_leak_in="100e-12"), tmp_path, ("a", 1e-9, 0))["a"]
    assert record["vhold"] - record["vref"] == pytest.approx(0.11, abs=2e-5)


# ------------------------------------------------------------------------------
# Parameter files that must stop the run
# ------------------------------------------------------------------------------
def broken(tmp_path, text):
    path = tmp_path / "broken.params"
    path.write_text(text)
    return str(path)


def ideal_text(drop=None, replace=None):
    out = []
    with open(IDEAL) as handle:
        for line in handle:
            name = line.split()[0] if line.split() else ""
            if name == drop:
                continue
            if replace and name == replace[0]:
                line = replace[1] + "\n"
            out.append(line)
    return "".join(out)


@pytest.mark.parametrize("text", [
    ideal_text(drop="a_fall"),
    ideal_text(replace=("a_rise", "a_rise one")),
    ideal_text(replace=("a_rise", "a_rise 1.0 1.0")),
    ideal_text(replace=("a_rise", "a_rise")),
    ideal_text(replace=("a_rise", "a_rise_typo 1.0")),
    ideal_text() + "c_int 1.0e-12\n",
    ideal_text(replace=("c_int", "c_int 0")),
    "",
])
def test_bad_parameter_file_fails(binary, tmp_path, text):
    with pytest.raises(model_bench.BenchError):
        convert(binary, broken(tmp_path, text), tmp_path, ("a", 1e-9, 0))


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(model_bench.BenchError):
        convert(binary, str(tmp_path / "none.params"), tmp_path, ("a", 1e-9, 0))


def test_typical_file_runs(binary, tmp_path):
    records = convert(binary, TYPICAL, tmp_path, ("a", 100e-9, 0))
    assert rebuilt_na(records["a"]) == pytest.approx(100.0, rel=0.01)


# ------------------------------------------------------------------------------
# Line errors and the command's arguments
# ------------------------------------------------------------------------------
def line_record(tag, k, vhold, idiode):
    line = f"conversion {tag} k={k} max=0 vref=0.4 vhold={vhold} idiode={idiode} idd=0 ipin=0"
    return model_bench.rebuild.parse([line], fields=model_bench.rebuild.FIELDS)[tag]


def test_line_errors_against_the_model_100n_line():
    model = {"line_100n": line_record("line_100n", 10, 0.4, 100e-9),
             "point_1n": line_record("point_1n", 0, 0.502, 1e-9),       # 1.02 nA: +2 %
             "point_10n": line_record("point_10n", 0, 1.39, 10e-9),     # 0.99 V: -1 %
             "point_1u": line_record("point_1u", 103, 0.4, 1e-6)}       # 104 V: +4 %
    out = model_bench.line_figures(model)
    assert out["model_error_1n_pct"] == pytest.approx(2.0, abs=1e-9)
    assert out["model_error_10n_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert out["model_error_1u_pct"] == pytest.approx(4.0, abs=1e-9)


def test_line_errors_need_every_point():
    model = {"line_100n": line_record("line_100n", 10, 0.4, 100e-9),
             "point_1n": line_record("point_1n", 0, 0.502, 1e-9)}
    with pytest.raises(KeyError):
        model_bench.line_figures(model)


def test_unknown_argument_is_refused():
    assert model_bench.main(["nokit"]) == 2
    assert model_bench.main(["line", "extra"]) == 2
