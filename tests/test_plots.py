# ------------------------------------------------------------------------------
# test_plots.py  known answers for the datasheet plot measurements
# ------------------------------------------------------------------------------
import os
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc", "plots"))
import common  # noqa: E402
import supply  # noqa: E402
import transfer  # noqa: E402
import turn  # noqa: E402

HEADING = ("time v(integ) v(sw) v(xdut.int) v(xdut.fb) v(xdut.vg) v(xdut.up) v(xdut.down) "
           "v(vtl) v(vth)")


# ------------------------------------------------------------------------------
# Turn waveforms
# ------------------------------------------------------------------------------
def synthetic_turns(delay_high=30e-9, delay_low=40e-9, lead=0.035):
    """INTEG rises at 1 us, INT ramps at 1 V/us from VTL, crosses VTH at 2 us
    and turns delay_high later, then falls through VTL and turns delay_low
    after that crossing. FB lies the lead under INT; VG sits 20 mV below VTL on
    the rising ramp and 20 mV above on the falling one."""
    time = numpy.arange(0.0, 4.5e-6, 1e-9)
    integ = numpy.where(time >= 1e-6, 1.8, 0.0)
    turn_high = 2e-6 + delay_high
    peak = 0.4 + (turn_high - 1e-6) * 1e6
    cross_low = turn_high + (peak - 0.4) * 1e-6
    turn_low = cross_low + delay_low
    rising = (time >= 1e-6) & (time < turn_high)
    falling = (time >= turn_high) & (time < turn_low)
    after = time >= turn_low
    wave = numpy.full_like(time, 0.4)
    wave[rising] = 0.4 + (time[rising] - 1e-6) * 1e6
    wave[falling] = peak - (time[falling] - turn_high) * 1e6
    wave[after] = 0.4 - delay_low * 1e6 + (time[after] - turn_low) * 1e6
    fb = wave - lead
    vg = numpy.where(falling, 0.42, 0.38)
    sw = numpy.where(falling, 1.8, 0.0)
    columns = {"time": time, "integ": integ, "sw": sw, "int": wave, "fb": fb, "vg": vg,
               "up": numpy.zeros_like(time), "down": numpy.zeros_like(time),
               "vtl": numpy.full_like(time, 0.4), "vth": numpy.full_like(time, 1.4)}
    return columns


def test_turn_delays_and_offsets():
    _, edges, out = turn.figures(synthetic_turns())
    assert [rising for _, rising in edges] == [True, False]
    assert out["vth_int_to_sw_ns"] == pytest.approx(30.0, abs=1.0)
    assert out["vtl_int_to_sw_ns"] == pytest.approx(40.0, abs=1.0)
    assert out["vth_vg_before_mv"] == pytest.approx(-20.0, abs=0.1)
    assert out["vtl_vg_before_mv"] == pytest.approx(20.0, abs=0.1)


def test_turn_delays_are_not_swapped():
    _, _, out = turn.figures(synthetic_turns(delay_high=60e-9, delay_low=15e-9))
    assert out["vth_int_to_sw_ns"] == pytest.approx(60.0, abs=1.0)
    assert out["vtl_int_to_sw_ns"] == pytest.approx(15.0, abs=1.0)


def test_turn_lead_shortfall():
    _, _, out = turn.figures(synthetic_turns(lead=0.035))
    # FB is 35 mV under INT, which is 30 mV past VTH at the edge
    assert out["vth_fb_short_mv"] == pytest.approx(5.0, abs=1.5)


def test_turn_needs_two_edges():
    waves = synthetic_turns()
    waves["sw"] = numpy.zeros_like(waves["time"])
    with pytest.raises(common.PlotError):
        turn.figures(waves)


def test_turn_needs_integ():
    waves = synthetic_turns()
    waves["integ"] = numpy.zeros_like(waves["time"])
    with pytest.raises(common.PlotError):
        turn.figures(waves)


def write_turn_file(path, waves, heading=HEADING):
    names = ("time", "integ", "sw", "int", "fb", "vg", "up", "down", "vtl", "vth")
    data = numpy.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + heading + "\n")
        numpy.savetxt(handle, data)


def test_turn_file_round_trip(tmp_path):
    path = tmp_path / "turn.txt"
    write_turn_file(path, synthetic_turns())
    written = synthetic_turns()
    waves = turn.load(str(path))
    for name in ("time", "sw", "int", "vg"):
        assert numpy.allclose(waves[name], written[name])


def test_turn_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "turn.txt"
    write_turn_file(path, synthetic_turns(), heading=HEADING.replace("v(xdut.vg)", "v(vg)"))
    with pytest.raises(common.PlotError):
        turn.load(str(path))


def test_short_turn_file_fails(tmp_path):
    path = tmp_path / "turn.txt"
    path.write_text(" " + HEADING + "\n" + " ".join(["0"] * 10) + "\n")
    with pytest.raises(common.PlotError):
        turn.load(str(path))


# ------------------------------------------------------------------------------
# Supply records
# ------------------------------------------------------------------------------
def supply_log(folder, idd="9.0e-05", drop=None):
    (folder / "tt").mkdir()
    lines = []
    for tag, current in zip(supply.TAGS, ("1e-9", "1e-8", "1e-7", "1e-6", "2e-6")):
        if tag == drop:
            continue
        lines.append(f"conversion {tag} k=1 max=0 vref=0.4 vhold=0.5 idiode={current} "
                     f"idd={idd} ipin=0 up=1 down=0 sw=1")
    (folder / "tt" / "run.log").write_text("\n".join(lines) + "\n")


def test_supply_records_in_order(tmp_path):
    supply_log(tmp_path)
    rows = supply.records(str(tmp_path), "tt")
    assert [row["idiode"] for row in rows] == [1e-9, 1e-8, 1e-7, 1e-6, 2e-6]


def test_supply_missing_conversion_fails(tmp_path):
    supply_log(tmp_path, drop="2u")
    with pytest.raises(supply.rebuild.RecordError):
        supply.records(str(tmp_path), "tt")


def test_supply_without_current_fails(tmp_path):
    supply_log(tmp_path, idd="0")
    with pytest.raises(common.PlotError):
        supply.records(str(tmp_path), "tt")


def test_supply_missing_run_fails(tmp_path):
    with pytest.raises(common.PlotError):
        supply.records(str(tmp_path), "tt")


# ------------------------------------------------------------------------------
# Model range sweep and model testbench
# ------------------------------------------------------------------------------
RANGE_LINES = [
    "photocurrent_a,diode_current_a,count,max,residue_v,error_pct",
    "0.000000e+00,5.000000e-12,0,0,0.000500,0.5",
    "2.000000e-11,2.500000e-11,0,0,0.002500,-1.5",
    "1.000000e-08,1.000500e-08,0,0,0.999000,0.2",
    "1.500000e-08,1.500500e-08,1,0,0.495000,0.1",
    "1.000000e-07,1.000050e-07,10,0,0.000500,0",
    "1.000000e-06,1.000005e-06,99,0,0.020000,2.5",
    "2.000000e-06,2.000005e-06,196,0,0.100000,-2.9",
    "2.600000e-06,2.600005e-06,255,1,0.300000,",
    "3.000000e-06,3.000005e-06,255,1,0.700000,",
    "1.000000e-04,1.000000e-04,255,1,0.100000,",
]


def range_folder(folder, lines=RANGE_LINES, threshold="max_threshold_ua = 2.5123"):
    corner = folder / "tt"
    corner.mkdir()
    (corner / "range.csv").write_text("\n".join(lines) + "\n")
    (corner / "command.log").write_text(f"Circuit: copy\nrange_points = 9\n{threshold}\n")


def test_range_rebuilds_even_and_odd_counts(tmp_path):
    range_folder(tmp_path)
    points, threshold = transfer.read_range(str(tmp_path), "tt")
    assert threshold == pytest.approx(2.5123e-6)
    by_diode = {round(point[0] * 1e12): point for point in points}
    # k = 0: VR = r; k = 1: VR = 2 - r; k = 10: VR = 10 + r
    assert by_diode[25][1] == pytest.approx(1e-12 * 0.0025 / 100e-6)
    assert by_diode[15005][1] == pytest.approx(1e-12 * 1.505 / 100e-6)
    assert by_diode[100005][1] == pytest.approx(1e-12 * 10.0005 / 100e-6)
    assert by_diode[2600005][1] is None and by_diode[2600005][3] is None


def test_worst_error_in_either_order(tmp_path):
    range_folder(tmp_path)
    points, _ = transfer.read_range(str(tmp_path), "tt")
    assert transfer.worst_error(points, 200e-12, 1.01e-6) == 2.5
    assert transfer.worst_error(points, 1e-6, 1.0) == -2.9
    assert transfer.worst_error(list(reversed(points)), 1e-6, 1.0) == -2.9
    assert transfer.worst_error(points, 20e-12, 1e-10) == -1.5
    with pytest.raises(common.PlotError):
        transfer.worst_error(points, 2.5e-6, 1.0)


@pytest.mark.parametrize("index, line, words", [
    (0, "photocurrent_a,count,max", "header"),
    (3, "1e-08,1e-08,0,0,0.999", "fields"),
    (3, "1e-08,1e-08,zero,0,0.999,0.2", "numeric"),
    (3, "1e-08,1e-08,0,2,0.999,0.2", "max"),
])
def test_garbled_range_fails(tmp_path, index, line, words):
    lines = list(RANGE_LINES)
    lines[index] = line
    range_folder(tmp_path, lines)
    with pytest.raises(common.PlotError, match=words):
        transfer.read_range(str(tmp_path), "tt")


def test_range_without_threshold_fails(tmp_path):
    range_folder(tmp_path, threshold="max_threshold_ua = nan")
    with pytest.raises(common.PlotError):
        transfer.read_range(str(tmp_path), "tt")


def test_missing_range_fails(tmp_path):
    with pytest.raises(common.PlotError):
        transfer.read_range(str(tmp_path), "tt")


def model_folder(folder, drop_tag=None, drop_figure=None):
    corner = folder / "tt"
    corner.mkdir()
    records = {"10n": "k=0 max=0 vref=0.4 vhold=1.395 idiode=1.0e-08 up=0 down=0 sw=0",
               "100n": "k=10 max=0 vref=0.4 vhold=0.4 idiode=1.0e-07 up=5 down=5 sw=10",
               "1u": "k=100 max=0 vref=0.4 vhold=0.5 idiode=1.0e-06 up=50 down=50 sw=100"}
    lines = [f"conversion {tag} {text} idd=0 ipin=0" for tag, text in records.items()
             if tag != drop_tag]
    (corner / "conversions.log").write_text("\n".join(lines) + "\n")
    figures = [f"{name} = 1.25" for name in transfer.BENCH_FIGURES if name != drop_figure]
    (corner / "command.log").write_text("\n".join(["Note = ok"] + figures) + "\n")


def test_transistor_errors_against_their_100n_line(tmp_path):
    model_folder(tmp_path)
    transistors, noise = transfer.read_model_bench(str(tmp_path), "tt")
    # 10 nA rebuilds 0.995 V (-0.5%), 1 uA rebuilds 100.1 V (+0.1%)
    assert transfer.transistor_error(transistors, "10n") == pytest.approx(-0.5)
    assert transfer.transistor_error(transistors, "1u") == pytest.approx(0.1)
    assert noise["noise_total_pa"] == 1.25


def test_missing_transistor_conversion_fails(tmp_path):
    model_folder(tmp_path, drop_tag="1u")
    with pytest.raises(transfer.rebuild.RecordError):
        transfer.read_model_bench(str(tmp_path), "tt")


def test_missing_noise_figure_fails(tmp_path):
    model_folder(tmp_path, drop_figure="noise_read_pa")
    with pytest.raises(common.PlotError, match="noise_read_pa"):
        transfer.read_model_bench(str(tmp_path), "tt")


SWEEP_OUTPUT = """signoff sim -j 2 --out build/model/range benches/model/sweeps.toml model_range
model_range tt: range_worst_error_pct=2.58, range_points=552
model_range ss_cold: range_worst_error_pct=6.37, range_points=552
model_range ff_hot: range_worst_error_pct=1.81, range_points=552
row range_error, missed on the schematic: 6.37483 % (at most 3) at ss_cold
row range_max_flag, met on the schematic: 0 (at most 0) at tt
"""


def test_sweep_with_a_missed_row_is_drawn():
    misses = transfer.sweep_misses(SWEEP_OUTPUT, ["tt", "ss_cold", "ff_hot"])
    assert misses == ["row range_error, missed on the schematic: 6.37483 % (at most 3) at ss_cold"]


@pytest.mark.parametrize("cut", ["model_range ff_hot", "row range_max_flag"])
def test_sweep_that_did_not_finish_fails(cut):
    output = "\n".join(line for line in SWEEP_OUTPUT.splitlines() if not line.startswith(cut))
    if cut.startswith("row"):
        output += "\nrow range_max_flag, not measured: no figure at tt"
    assert transfer.sweep_misses(output, ["tt", "ss_cold", "ff_hot"]) == []
