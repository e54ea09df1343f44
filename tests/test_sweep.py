# ------------------------------------------------------------------------------
# test_sweep.py  known answers of the long model sweeps
# ------------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import sweep  # noqa: E402


def record(k, residue, current, maximum=0):
    return {"k": k, "max": maximum, "vref": 0.4, "vhold": 0.4 + residue, "idiode": current,
            "idd": 0.0, "ipin": 0.0}


def ideal(current, full_scale=2.56e-6):
    volts = current * 1e-4 / 1e-12
    if current >= full_scale:
        return record(255, 0.0, current, maximum=1)
    k = int(volts)
    fraction = volts - k
    return record(k, fraction if k % 2 == 0 else 1.0 - fraction, current)


def run(currents, dark=0.0, threshold=2.56e-6, change=None):
    records = {"line": ideal(100e-9)}
    for index, current in enumerate(currents):
        records[sweep.tag(index)] = ideal(current + dark)
    if change:
        index, value = change
        records[sweep.tag(index)] = value
    return sweep.range_figures(currents, dark, records, threshold)[0]


def test_range_currents_cover_full_scale_and_overrange():
    currents = sweep.range_currents()
    assert currents[0] == 0.0
    assert max(currents) == pytest.approx(100e-6)
    assert any(abs(current - 2.55e-6) < 1e-12 for current in currents)
    assert all(b > a for a, b in zip(currents, currents[1:]))


def test_ideal_sweep_has_no_error_or_miss():
    figures = run([1e-9, 10e-9, 15e-9, 1e-6, 2e-6, 3e-6, 10e-6])
    assert figures["range_worst_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["range_misses"] == 0
    assert figures["range_falls"] == 0
    assert figures["max_threshold_ua"] == pytest.approx(2.56)


def test_a_point_two_percent_low_is_the_worst():
    low = record(10, 0.1 - 0.21, 101e-9)
    figures = run([1e-9, 101e-9, 1e-6], change=(1, low))
    assert figures["range_worst_error_pct"] == pytest.approx(2.079, abs=0.01)
    assert figures["range_falls"] == 0


def test_a_falling_step_is_counted():
    figures = run([1e-6, 1.01e-6, 1.02e-6], change=(1, record(99, 0.1, 1.01e-6)))
    assert figures["range_falls"] == 1


def test_max_on_either_side_of_the_threshold_is_a_miss():
    figures = run([1e-6, 3e-6], change=(1, record(255, 0.0, 3e-6, maximum=0)))
    assert figures["range_misses"] == 1
    figures = run([1e-6, 3e-6], change=(0, record(255, 0.0, 1e-6, maximum=1)))
    assert figures["range_misses"] == 1


def test_dim_points_are_judged_apart():
    figures = run([200e-12, 1e-9], change=(0, record(0, 0.024, 200e-12)))
    assert figures["range_worst_error_dim_pct"] == pytest.approx(20.0)
    assert figures["range_worst_error_pct"] == pytest.approx(0.0, abs=1e-9)
