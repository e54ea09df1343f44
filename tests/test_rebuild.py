# ------------------------------------------------------------------------------
# test_rebuild.py  known answers for the rebuilt current
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rebuild  # noqa: E402

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "benches", "rebuild.py")


def record(tag, k, vref, vhold, idiode, maximum=0, idd=80e-6, ipin=0.0, up=None, down=None,
           sw=None):
    # by default every edge has its pulse: SW starts low, so UP explains the odd edges
    edges = k if sw is None else sw
    up = (edges + 1) // 2 if up is None else up
    down = edges // 2 if down is None else down
    return (f"conversion {tag} k={k} max={maximum} vref={vref} vhold={vhold} "
            f"idiode={idiode} idd={idd} ipin={ipin} up={up} down={down} sw={edges}")


# ------------------------------------------------------------------------------
# Rebuild formula
# ------------------------------------------------------------------------------
def test_even_count_adds_residue():
    assert rebuild.rebuilt_voltage(10, 0.25) == pytest.approx(10.25)


def test_odd_count_subtracts_residue():
    # one bounce, INT on its way down at 1.1 V: 1 V up, 0.3 V down
    assert rebuild.rebuilt_voltage(1, 0.7) == pytest.approx(1.3)
    assert rebuild.rebuilt_voltage(3, 0.3) == pytest.approx(3.7)


def test_rebuild_is_continuous_at_a_bounce():
    assert rebuild.rebuilt_voltage(0, 1.0) == pytest.approx(rebuild.rebuilt_voltage(1, 1.0))
    assert rebuild.rebuilt_voltage(1, 0.0) == pytest.approx(rebuild.rebuilt_voltage(2, 0.0))


def test_residue_is_hold_less_reference():
    # 101 nA integrates 10.1 V: ten bounces and 0.1 V above the reference
    values = rebuild.parse([record("a", 10, 0.40, 0.50, 101e-9)])["a"]
    assert rebuild.rebuilt_current(values) == pytest.approx(101e-9, rel=1e-9)
    assert rebuild.gain(values) == pytest.approx(1.0, rel=1e-9)


def test_residue_sign_against_swapped_reads():
    values = rebuild.parse([record("a", 10, 0.50, 0.40, 101e-9)])["a"]
    assert rebuild.rebuilt_current(values) == pytest.approx(99e-9, rel=1e-9)


def test_negative_count_fails():
    with pytest.raises(rebuild.RecordError):
        rebuild.rebuilt_voltage(-1, 0.2)


def test_overrange_is_no_current():
    values = rebuild.parse([record("a", 255, 0.4, 0.9, 3e-6, maximum=1)])["a"]
    with pytest.raises(rebuild.RecordError):
        rebuild.rebuilt_current(values)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_linearity_errors_against_the_100n_line():
    lines = [
        record("100n", 10, 0.4, 0.4, 100e-9),
        record("1n", 0, 0.4, 0.5102, 1e-9),        # reads 1.102 nA against 1.000: +10.2 %
        record("10n", 0, 0.4, 1.3898, 10e-9),       # 0.9898 V just short of a bounce: -1.02 %
        record("1u", 100, 0.4, 0.4, 1.01e-6),       # 100 V for 1.01 uA: -0.990 %
    ]
    out = rebuild.figures("linearity", rebuild.parse(lines))
    assert out["error_1n_pct"] == pytest.approx(10.2, abs=1e-6)
    assert out["error_10n_pct"] == pytest.approx(-1.02, abs=1e-6)
    assert out["error_1u_pct"] == pytest.approx(100 / 101 * 100 - 100, abs=1e-6)
    assert out["idd_1u_ua"] == pytest.approx(80.0)


def test_overrange_reports_flag_count_and_current():
    lines = [record("bright", 255, 0.4, 0.9, 4e-6, maximum=1)]
    out = rebuild.figures("overrange", rebuild.parse(lines))
    assert out["max_flag"] == 1
    assert out["count_bright"] == 255
    assert out["bright_ua"] == pytest.approx(4.0)
    lines = [record("bright", 249, 0.4, 0.9, 3e-6, maximum=0)]
    assert rebuild.figures("overrange", rebuild.parse(lines))["max_flag"] == 0


def test_lone_conversion_current():
    # 92 bounces (even) and 0.54 V of residue: 92.54 V, 925.4 nA
    out = rebuild.figures("lone_1u", rebuild.parse([record("1u", 92, 0.4, 0.94, 1e-6)]))
    assert out["count_1u"] == 92
    assert out["current_1u_na"] == pytest.approx(925.4)
    assert out["gain_1u"] == pytest.approx(0.9254)
    with pytest.raises(rebuild.RecordError):
        rebuild.figures("lone_1u", rebuild.parse([record("100n", 9, 0.4, 0.9, 1e-7)]))


def test_overrange_without_its_record_fails():
    with pytest.raises(rebuild.RecordError):
        rebuild.figures("overrange", rebuild.parse([record("3u", 255, 0.4, 0.9, 3e-6, maximum=1)]))


def test_errors_follow_the_reference_gain():
    # a common gain error of 10 % cancels against the 100 nA line
    lines = [
        record("100n", 10, 0.4, 1.4, 100e-9),
        record("200p", 0, 0.4, 0.422, 200e-12),
    ]
    out = rebuild.figures("dim", rebuild.parse(lines))
    assert out["error_200p_pct"] == pytest.approx(0.0, abs=1e-9)


def test_testmode_divides_by_the_pin_current():
    lines = [
        record("100n", 10, 0.4, 0.4, 100e-9),
        record("20n", 2, 0.4, 0.8, 1e-6, ipin=24e-9),
        record("500n", 50, 0.4, 0.4, 1e-6, ipin=500e-9),
    ]
    out = rebuild.figures("testmode", rebuild.parse(lines))
    assert out["error_20n_pct"] == pytest.approx(0.0, abs=1e-9)
    assert out["error_500n_pct"] == pytest.approx(0.0, abs=1e-9)
    assert out["atest_shunt_na"] == pytest.approx(4.0)


def test_darkness_excess_on_the_100n_line():
    # the 100 nA result reads 10 % high, so 110 pA rebuilt is 100 pA on its line
    lines = [
        record("dark", 0, 0.4, 0.411, 50e-12),
        record("100n", 10, 0.4, 1.4, 100e-9),
    ]
    out = rebuild.figures("darkness", rebuild.parse(lines))
    assert out["count_dark"] == 0
    assert out["dark_excess_pa"] == pytest.approx(50.0, abs=1e-6)
    # the same records in the other order give the same figure
    swapped = rebuild.figures("darkness", rebuild.parse(lines[::-1]))
    assert swapped["dark_excess_pa"] == pytest.approx(50.0, abs=1e-6)


def test_darkness_without_its_reference_fails():
    with pytest.raises(rebuild.RecordError):
        rebuild.figures("darkness", rebuild.parse([record("dark", 0, 0.4, 0.411, 50e-12)]))


def test_ripple_shift_sign():
    lines = [
        record("clean", 10, 0.4, 0.4, 100e-9),
        record("ripple", 10, 0.4, 0.5, 100e-9),
    ]
    out = rebuild.figures("ripple", rebuild.parse(lines))
    assert out["shift_pct"] == pytest.approx(1.0)


def test_back_to_back_dim_known_answer():
    # 24 mV of residue for 240 pA fresh; 25.2 mV after the bright result reads 5 % high
    lines = [
        record("fresh_200p", 0, 0.4, 0.424, 240e-12),
        record("bright_1u", 100, 0.4, 0.4, 1e-6),
        record("after_1u_200p", 0, 0.4, 0.4252, 240e-12),
    ]
    out = rebuild.figures("back_to_back_dim", rebuild.parse(lines))
    assert out["b2b_200p_pct"] == pytest.approx(5.0, abs=1e-9)


def test_back_to_back_dim_both_orders():
    fresh = record("fresh_200p", 0, 0.4, 0.424, 240e-12)
    low = record("after_1u_200p", 0, 0.4, 0.4228, 240e-12)
    out = rebuild.figures("back_to_back_dim", rebuild.parse([fresh, low]))
    assert out["b2b_200p_pct"] == pytest.approx(-5.0, abs=1e-9)
    # the log order of the records does not matter
    swapped = rebuild.figures("back_to_back_dim", rebuild.parse([low, fresh]))
    assert swapped["b2b_200p_pct"] == pytest.approx(out["b2b_200p_pct"], abs=1e-12)


def test_back_to_back_dim_divides_by_each_diode_current():
    # the same rebuilt current over a 2 % larger diode current reads 2 % low
    lines = [
        record("fresh_200p", 0, 0.4, 0.424, 240e-12),
        record("after_1u_200p", 0, 0.4, 0.424, 244.8e-12),
    ]
    out = rebuild.figures("back_to_back_dim", rebuild.parse(lines))
    assert out["b2b_200p_pct"] == pytest.approx(100 * (1 / 1.02 - 1), abs=1e-9)


def test_back_to_back_dim_garbled_input_fails(tmp_path):
    with pytest.raises(rebuild.RecordError):
        rebuild.figures("back_to_back_dim", rebuild.parse([record("fresh_200p", 0, 0.4, 0.424, 240e-12)]))
    with pytest.raises(rebuild.RecordError):
        rebuild.parse(["conversion after_1u_200p k=0 max=0 vref=0.4 vhold=0.42x5 idiode=2.4e-10 idd=0 ipin=0"])
    text = (record("fresh_200p", 0, 0.4, 0.424, 240e-12) + "\n"
            + "conversion after_1u_200p k= max=0 vref= vhold= idiode=2.4e-10 idd=0 ipin=0\n")
    result = run(tmp_path, "back_to_back_dim", text)
    assert result.returncode != 0
    assert "b2b_200p_pct" not in result.stdout


def test_missing_record_fails():
    with pytest.raises(rebuild.RecordError):
        rebuild.figures("linearity", rebuild.parse([record("100n", 10, 0.4, 0.4, 100e-9)]))


def test_missing_field_fails():
    with pytest.raises(rebuild.RecordError):
        rebuild.parse(["conversion 100n k=10 max=0 vref=0.4 vhold=0.4 idiode=1e-7 idd=1e-5"])


def test_garbled_number_fails():
    with pytest.raises(rebuild.RecordError):
        rebuild.parse([record("100n", 10, 0.4, "0.4.1", 100e-9)])
    with pytest.raises(rebuild.RecordError):
        rebuild.parse([record("100n", 10, 0.4, 0.4, "nan")])


def test_empty_measure_fails():
    # a failed ngspice measure leaves the field empty
    with pytest.raises(rebuild.RecordError):
        rebuild.parse(["conversion 100n k= max= vref= vhold= idiode=1e-7 idd=0 ipin=0"])


def test_duplicate_record_fails():
    line = record("100n", 10, 0.4, 0.4, 100e-9)
    with pytest.raises(rebuild.RecordError):
        rebuild.parse([line, line])


# ------------------------------------------------------------------------------
# Turns against comparator pulses
# ------------------------------------------------------------------------------
def turns(line):
    return rebuild.unexplained_turns(rebuild.parse([line])["a"])


def test_every_edge_with_its_pulse():
    assert turns(record("a", 94, 0.4, 1.1, 1e-6)) == 0
    assert turns(record("a", 9, 0.4, 0.9, 95e-9)) == 0
    assert turns(record("a", 0, 0.4, 0.42, 200e-12)) == 0


def test_flip_adds_two_unexplained_edges():
    # the latch flips and returns between two true turns: 94 edges, 92 pulses
    line = record("a", 94, 0.4, 1.1, 1e-6, up=46, down=46, sw=94)
    assert turns(line) == 2
    lines = [record("100n", 10, 0.4, 0.4, 100e-9), line.replace("conversion a", "conversion 1u"),
             record("1n", 0, 0.4, 0.41, 1e-9), record("10n", 0, 0.4, 1.39, 10e-9)]
    assert rebuild.figures("linearity", rebuild.parse(lines))["unexplained_turns"] == 2


def test_flip_that_the_counter_took_alone():
    # COUNT holds an edge that the saved SW waveform does not show
    assert turns(record("a", 12, 0.4, 0.4, 1.2e-7, up=5, down=5, sw=10)) == 2


def test_edges_past_full_scale_are_taken_from_sw():
    # COUNT saturates at 255, the 600 SW edges are still checked
    assert turns(record("a", 255, 0.4, 0.9, 6e-6, maximum=1, up=300, down=300, sw=600)) == 0
    assert turns(record("a", 255, 0.4, 0.9, 6e-6, maximum=1, up=299, down=299, sw=600)) == 2


def test_unequal_pulse_counts_in_both_orders():
    # three edges rise, fall, rise: two UP pulses and one DOWN pulse explain them
    assert turns(record("a", 3, 0.4, 0.9, 35e-9, up=2, down=1, sw=3)) == 0
    # swapped, a rise has no UP pulse
    assert turns(record("a", 3, 0.4, 0.9, 35e-9, up=1, down=2, sw=3)) == 1
    # chatter explains no more than the edges seen
    assert turns(record("a", 2, 0.4, 0.9, 25e-9, up=4, down=1, sw=2)) == 0


def test_record_without_its_pulse_counts_fails():
    line = record("a", 10, 0.4, 0.4, 100e-9)
    for name in ("up", "down", "sw"):
        shortened = " ".join(item for item in line.split() if not item.startswith(name + "="))
        with pytest.raises(rebuild.RecordError):
            rebuild.parse([shortened])


def test_pulse_count_that_is_no_count_fails():
    for text in ("up=2.5", "down=-1", "sw=9.4"):
        name = text.split("=")[0]
        line = " ".join(text if item.startswith(name + "=") else item
                        for item in record("a", 9, 0.4, 0.9, 95e-9).split())
        with pytest.raises(rebuild.RecordError):
            turns(line)


def test_model_records_need_no_pulses():
    line = "conversion a k=10 max=0 vref=0.4 vhold=0.4 idiode=1e-7 idd=0 ipin=0"
    assert rebuild.parse([line], fields=rebuild.FIELDS)["a"]["k"] == 10
    with pytest.raises(rebuild.RecordError):
        rebuild.parse([line])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def run(tmp_path, bench, text, with_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if with_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, SCRIPT, bench], env=env, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run(tmp_path, "channel", "noise line\n" + record("100n", 10, 0.4, 0.45, 100e-9) + "\n")
    assert result.returncode == 0
    assert "gain_100n = 1.005" in result.stdout
    # k = 10 (even), r = 0.05 V, so VR = 10.05 V and 1 pF x VR / 100 us = 100.5 nA
    assert "residue_100n_v = 0.05" in result.stdout
    assert "current_100n_na = 100.5" in result.stdout
    assert "unexplained_turns = 0" in result.stdout


def test_command_prints_unexplained_turns(tmp_path):
    text = record("100n", 11, 0.4, 0.55, 100e-9, up=5, down=4, sw=11) + "\n"
    result = run(tmp_path, "channel", text)
    assert result.returncode == 0
    assert "unexplained_turns = 2" in result.stdout


def test_command_fails_without_log(tmp_path):
    assert run(tmp_path, "channel", None).returncode != 0


def test_command_fails_without_folder(tmp_path):
    assert run(tmp_path, "channel", record("100n", 10, 0.4, 0.45, 100e-9), with_dir=False).returncode != 0


def test_command_fails_on_unknown_bench(tmp_path):
    assert run(tmp_path, "nokit", record("100n", 10, 0.4, 0.45, 100e-9)).returncode != 0


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
def test_pseudo_transient_operating_point_fails():
    lines = ["Note: Starting source stepping", "Warning: source stepping failed",
             "Note: Transient op started", "Note: Transient op finished successfully",
             record("a", 10, 0.40, 0.50, 101e-9)]
    with pytest.raises(rebuild.RecordError):
        rebuild.parse(lines)


def test_gmin_stepping_operating_point_passes():
    lines = ["Warning: Dynamic gmin stepping failed", "Note: True gmin stepping completed",
             record("a", 10, 0.40, 0.50, 101e-9)]
    assert rebuild.parse(lines)["a"]["k"] == 10
