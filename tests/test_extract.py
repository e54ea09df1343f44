# ------------------------------------------------------------------------------
# test_extract.py  known answers of the parameter extraction and noise
# ------------------------------------------------------------------------------
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import extract  # noqa: E402
import model_bench  # noqa: E402
import noise  # noqa: E402
import rebuild  # noqa: E402


def lines(values):
    return "\n".join(f"measure {name} = {value}" for name, value in values.items())


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def test_measures_read_back():
    values = extract.measures("junk\nmeasure a = 1.5E-06\nmeasure b = -2\n", ("a", "b"))
    assert values == {"a": 1.5e-6, "b": -2.0}


@pytest.mark.parametrize("text", [
    "measure a = 1\n",
    "measure a = 1\nmeasure b = x\n",
    "measure a = 1\nmeasure b = nan\n",
    "measure a = 1\nmeasure a = 1\nmeasure b = 1\n",
    "measure a = 1\nmeasure b = -99\n",
    "measure a = 1\nmeasure b = 2\nmeasure failed = 1\n",
])
def test_bad_measures_fail(text):
    with pytest.raises(extract.ExtractionError):
        extract.measures(text, ("a", "b"))


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
def loop(**changes):
    values = {"failed": 0, "i_rise": 1e-7, "i_fall": -1e-7, "trip_high": 1e-3, "trip_low": 1e-3,
              "slope_vth_slow": 1e5, "delay_vth_slow": 50e-9,
              "slope_vtl_slow": -1e5, "delay_vtl_slow": 50e-9,
              "slope_vth_fast": 1e6, "delay_vth_fast": 30e-9,
              "slope_vtl_fast": -1e6, "delay_vtl_fast": 30e-9}
    values.update(changes)
    return extract.measures(lines(values), extract.LOOP_MEASURES)


def test_delay_runs_from_the_trip_point():
    # 1 mV above VTH is met 10 ns after VTH on the way up; 1 mV above VTL is
    # met 10 ns before VTL on the way down
    out = extract.loop_parameters(loop())
    assert out["v_oh"] == pytest.approx(1e-3)
    assert out["v_ol"] == pytest.approx(1e-3)
    assert out["t_vth_slow"] == pytest.approx(40e-9)
    assert out["t_vtl_slow"] == pytest.approx(60e-9)
    assert out["t_vth_fast"] == pytest.approx(29e-9)
    assert out["t_vtl_fast"] == pytest.approx(31e-9)


@pytest.mark.parametrize("changes", [
    {"i_fall": 1e-7},
    {"slope_vth_slow": -1e5},
    {"slope_vtl_fast": 1e6},
    {"delay_vth_fast": 0.5e-9},
])
def test_impossible_loop_fails(changes):
    with pytest.raises(extract.ExtractionError):
        extract.loop_parameters(loop(**changes))


# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------
def integrator(**changes):
    values = {"failed": 0, "reset_level": -2e-5, "reset_step": -2e-5, "pulse_step": -1e-4,
              "up_slope": 1e6, "dn_slope": -1e6, "slope_step": 2e6, "vg_step": -0.04,
              "lead_step": 0.12, "ahead_step": 0.08, "cap_step": 0.7, "leak_step": -5e-6, "cap_time": 7e-6,
              "leak_time": 50e-6, "i_ramp": 1e-6, "i_cap": 1e-7, "i_diode": 1e-9,
              "pulse_copy": 0.0}
    values.update(changes)
    return extract.measures(lines(values), extract.INTEGRATOR_MEASURES)


def test_integrator_known_answers():
    out = extract.integrator_parameters(integrator())
    assert out["c_int"] == pytest.approx(1e-12)
    assert out["r_lead"] == pytest.approx(60e3)
    assert out["t_vg"] == pytest.approx(20e-9)
    # INT runs 40 ns ahead of the charge, 20 ns short of R C = 60 ns
    assert out["t_integrator"] == pytest.approx(20e-9)
    assert out["v_offset"] == pytest.approx(-2e-5)
    assert out["q_reset"] == pytest.approx(2e-17)
    assert out["q_hold"] == pytest.approx(1e-16)
    assert out["i_leak_vg"] == pytest.approx(1e-13)


def test_copy_charge_comes_off_the_hold_charge():
    # 50 fC of copy current during the pulse, and INT moved by 50 mV - 100 uV
    out = extract.integrator_parameters(integrator(pulse_step=0.05 - 1e-4, pulse_copy=50e-15))
    assert out["q_hold"] == pytest.approx(1e-16)


def test_integrator_capacitance_doubles():
    assert extract.integrator_parameters(integrator(cap_step=0.35))["c_int"] == pytest.approx(2e-12)


@pytest.mark.parametrize("changes", [{"cap_step": -0.7}, {"up_slope": -1e6}, {"lead_step": -0.12}])
def test_impossible_integrator_fails(changes):
    with pytest.raises(extract.ExtractionError):
        extract.integrator_parameters(integrator(**changes))


# ------------------------------------------------------------------------------
# Copies
# ------------------------------------------------------------------------------
def test_copy_known_answers():
    out = extract.copy_parameters({"rise_copy_100n": 101e-9, "rise_diode_100n": 100e-9,
                                   "fall_copy_100n": 98e-9, "fall_diode_100n": 100e-9,
                                   "rise_copy_0": 1.01e-12, "rise_diode_0": 0.2e-12})
    assert out["a_rise"] == pytest.approx(1.01)
    assert out["a_fall"] == pytest.approx(0.98)
    assert out["i_leak_in"] == pytest.approx(0.8e-12)
    assert out["i_dark"] == pytest.approx(0.2e-12)


def test_copy_ratio_out_of_reach_fails():
    with pytest.raises(extract.ExtractionError):
        extract.copy_parameters({"rise_copy_100n": 300e-9, "rise_diode_100n": 100e-9,
                                 "fall_copy_100n": 98e-9, "fall_diode_100n": 100e-9,
                                 "rise_copy_0": 0.0, "rise_diode_0": 0.0})


# ------------------------------------------------------------------------------
# Parameter file and decks
# ------------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(extract.NAMES)}
    path = tmp_path / "a.params"
    extract.write_parameters(str(path), values, "test")
    assert extract.read_parameters(str(path)) == values


def test_parameter_file_needs_every_name(tmp_path):
    values = {name: 1.0 for name in extract.NAMES if name != "q_hold"}
    with pytest.raises(extract.ExtractionError):
        extract.write_parameters(str(tmp_path / "a.params"), values, "test")


def test_deck_drops_the_leaves_and_keeps_the_rest(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt input_stage A B\n.ends\n.subckt updown_copy A\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    path = extract.write_deck("benches/model/copy.sp", str(header), str(netlist),
                              str(tmp_path), "copy")
    text = open(path).read()
    assert text.splitlines()[0].startswith("model copy")
    assert "cells/input_stage.sp" not in text and "cells/updown_copy.sp" not in text
    assert "$ROOT" not in text
    assert "VPDSENSE" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extract.ExtractionError):
        extract.write_deck("benches/model/copy.sp", str(tmp_path / "h"), str(tmp_path / "n"),
                           str(tmp_path), "copy")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def grid(density):
    return [(10 ** (k / 20.0), density(10 ** (k / 20.0))) for k in range(0, 161)]


def test_white_current_over_the_window():
    # one-sided white density S over a window T: variance of the charge S^2 T / 2
    points = grid(lambda f: 1e-15)
    charge = noise.integrate(points, noise.window_weight)
    assert charge == pytest.approx(1e-30 * noise.INTEGRATION / 2.0, rel=0.02)


def test_two_reads_of_a_one_pole_noise():
    # a one-pole spectrum has variance S^2 pi fc / 2 a sample; two reads far
    # apart differ by twice that
    corner = 1e6
    points = grid(lambda f: 1e-7 / math.sqrt(1.0 + (f / corner) ** 2))
    difference = noise.integrate(points, noise.difference_weight)
    assert difference == pytest.approx(2.0 * 1e-14 * math.pi * corner / 2.0, rel=0.03)


def test_slow_noise_cancels_between_reads():
    # below 10 Hz two reads 102 us apart see the same noise
    points = grid(lambda f: 1e-5 if f < 10.0 else 0.0)
    single = noise.integrate(points, lambda f: 1.0)
    assert noise.integrate(points, noise.difference_weight) < 1e-4 * single


def test_ktc_at_room_temperature():
    assert noise.ktc_sigma(1e-12, 26.85) * noise.INTEGRATION == pytest.approx(64.36e-18, rel=1e-3)
    assert noise.ktc_sigma(4e-12, 26.85) == pytest.approx(2.0 * noise.ktc_sigma(1e-12, 26.85))


def test_shot_noise_of_the_photocurrent():
    _, shot = noise.input_sigma(grid(lambda f: 0.0), 1.0, 20e-12)
    assert shot == pytest.approx(math.sqrt(noise.CHARGE * 20e-12 / noise.INTEGRATION))


@pytest.mark.parametrize("text", ["", "1 2\n" * 5, "1 2\nx y\n" + "3 4\n" * 20,
                                  "".join(f"{20 - k} 1e-9\n" for k in range(20))])
def test_bad_spectrum_fails(tmp_path, text):
    path = tmp_path / "s.data"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(path))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(tmp_path / "none.data"))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def record(k, residue, idiode, maximum=0):
    return {"k": k, "max": maximum, "vref": 0.4, "vhold": 0.4 + residue, "idiode": idiode,
            "idd": 0.0, "ipin": 0.0}


def test_agreement_sign_and_size():
    transistors = {"10n": record(0, 1.0, 10e-9), "100n": record(10, 0.0, 100e-9),
                   "1u": record(100, 0.0, 1e-6)}
    model = {"agree_10n": record(0, 1.01, 10e-9), "agree_100n": record(10, 0.0, 100e-9),
             "agree_1u": record(98, 0.0, 1e-6),
             "line_100n": record(10, 0.0, 100e-9), "point_20p": record(0, 0.0021, 20e-12),
             "point_1n": record(0, 0.1, 1e-9), "point_10n": record(0, 0.98, 10e-9),
             "point_1u": record(102, 0.0, 1e-6)}
    out = model_bench.figures(transistors, model, 0.2e-12)
    assert out["agree_10n_pct"] == pytest.approx(1.0)
    assert out["agree_100n_pct"] == pytest.approx(0.0)
    assert out["agree_1u_pct"] == pytest.approx(-2.0)
    assert out["model_error_10n_pct"] == pytest.approx(-2.0)
    assert out["model_error_1u_pct"] == pytest.approx(2.0)
    assert out["error_20p_systematic_pct"] == pytest.approx(5.0)
    assert out["noise_20p_sigma_pct"] == pytest.approx(1.0)
    assert out["error_20p_pct"] == pytest.approx(8.0)


def test_noise_widens_a_negative_error():
    transistors = {tag: record(10, 0.0, 100e-9) for tag in ("10n", "100n", "1u")}
    model = {tag: record(10, 0.0, 100e-9) for tag in
             ("agree_10n", "agree_100n", "agree_1u", "line_100n", "point_1n", "point_10n",
              "point_1u")}
    model["point_20p"] = record(0, 0.0019, 20e-12)
    out = model_bench.figures(transistors, model, 0.2e-12)
    assert out["error_20p_pct"] == pytest.approx(-8.0)


def test_overrange_record_fails():
    transistors = {tag: record(10, 0.0, 100e-9) for tag in ("10n", "100n", "1u")}
    transistors["1u"] = record(255, 0.0, 1e-6, maximum=1)
    model = {tag: record(10, 0.0, 100e-9) for tag in
             ("agree_10n", "agree_100n", "agree_1u", "line_100n", "point_20p", "point_1n",
              "point_10n", "point_1u")}
    with pytest.raises(rebuild.RecordError):
        model_bench.figures(transistors, model, 0.0)


def test_cosim_image_gets_a_link_of_its_own(tmp_path):
    image = tmp_path / "bounce_logic"
    image.write_text("image")
    line = f'.model bounce_logic d_cosim simulation="ivlng" sim_args=["{image}"]'
    out = extract.local_cosim(line, str(tmp_path), "conversions")
    link = tmp_path / "cosim_conversions"
    assert out == '.model bounce_logic d_cosim simulation="ivlng" sim_args=["./cosim_conversions"]'
    assert os.path.realpath(link) == str(image)
    assert extract.local_cosim("R1 A B 1k", str(tmp_path), "conversions") == "R1 A B 1k"


def test_cosim_image_missing_fails(tmp_path):
    line = f'.model bounce_logic d_cosim sim_args=["{tmp_path / "none"}"]'
    with pytest.raises(extract.ExtractionError):
        extract.local_cosim(line, str(tmp_path), "conversions")


@pytest.mark.parametrize("line", [
    "/tmp/ci.aejy/main/build/cosim_conversions: Unable to open input file.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
])
def test_cosim_that_did_not_start_is_a_failure(line):
    assert extract.FAILURE.search(f"Doing analysis at TEMP = 27\n{line}\nNote: done\n")


def test_cosim_image_name_has_no_capitals(tmp_path):
    folder = tmp_path / "ci.AeJY"
    folder.mkdir()
    image = tmp_path / "bounce_logic"
    image.write_text("image")
    out = extract.local_cosim(f'.model x d_cosim sim_args=["{image}"]', str(folder), "conversions")
    assert out == out.lower()
    assert os.path.realpath(folder / "cosim_conversions") == str(image)
