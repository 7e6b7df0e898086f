import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from summer_measure import (CODES, MeasureError, bandwidth, compression_point, crossing, largest,  # noqa: E402
                            parse_points, settle_time, smallest, tap_figures, tap_weights)


def exponential_step(tau, before, after, edge):
    time = np.linspace(0, 2e-9, 20001)
    value = np.where(time < edge, before, after + (before - after) * np.exp(-(time - edge) / tau))
    return time, value


def test_settle_of_known_exponential():
    time, value = exponential_step(40e-12, 0.05, -0.05, 0.5e-9)
    settle = settle_time(time, value, 0.5e-9, 0.05, -0.05)
    assert settle == pytest.approx(40e-12 * math.log(10), rel=0.01)


def test_settle_rising_step_and_other_fraction():
    time, value = exponential_step(30e-12, -0.02, 0.08, 0.4e-9)
    assert settle_time(time, value, 0.4e-9, -0.02, 0.08) == pytest.approx(30e-12 * math.log(10), rel=0.01)
    assert settle_time(time, value, 0.4e-9, -0.02, 0.08, 0.5) == pytest.approx(30e-12 * math.log(2), rel=0.01)


def test_settle_with_swapped_sign_never_arrives():
    time, value = exponential_step(40e-12, 0.05, -0.05, 0.5e-9)
    with pytest.raises(MeasureError):
        settle_time(time, value, 0.5e-9, -0.05, 0.05)


def test_settle_rejects_flat_step():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.zeros_like(time), 0.2e-9, 0.01, 0.01)


def test_crossing_interpolates_and_respects_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(time, value, 0.25) == pytest.approx(0.25)
    assert crossing(time, value, 0.25, start=1.5) == pytest.approx(2.25)


def test_crossing_garbled_input():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5)
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError):
        crossing([], [], 0.5)


def test_bandwidth_of_single_pole():
    frequency = np.logspace(7, 10.5, 400)
    pole = 4e9
    gain_db = 1.5 - 10 * np.log10(1 + (frequency / pole) ** 2)
    assert bandwidth(frequency, gain_db) == pytest.approx(pole, rel=0.01)


def test_bandwidth_needs_a_roll_off():
    frequency = np.logspace(7, 8, 20)
    with pytest.raises(MeasureError):
        bandwidth(frequency, np.zeros_like(frequency))


def points_log(step=3e-3, sign=1, skip=None, garble=None):
    lines = ["Circuit: * summer operating points"]
    for code in range(CODES):
        for state, polarity in (("high", -1), ("low", 1)):
            if (code, state) == skip:
                continue
            diff = sign * polarity * step * code
            line = f"point {code} {state} {diff:.6e} 1.22 7.0e-4"
            if (code, state) == garble:
                line = f"point {code} {state} 1.2.3 1.22 7.0e-4"
            lines.append(line)
    return "\n".join(lines)


def test_tap_figures_from_points():
    step, full, dnl = tap_figures(tap_weights(parse_points(points_log())))
    assert step == pytest.approx(3e-3)
    assert full == pytest.approx(93e-3)
    assert dnl == pytest.approx(0.0, abs=1e-9)


def test_tap_with_wrong_polarity_is_negative():
    step, full, _ = tap_figures(tap_weights(parse_points(points_log(sign=-1))))
    assert step == pytest.approx(-3e-3)
    assert full < 0


def test_tap_dnl_of_missing_code_step():
    weights = 3e-3 * np.arange(CODES, dtype=float)
    weights[16:] -= 3e-3
    weights[-1] = 93e-3
    _, _, dnl = tap_figures(weights)
    assert dnl > 0.9


def test_points_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="missing"):
        parse_points(points_log(skip=(7, "low")))
    with pytest.raises(MeasureError, match="garbled"):
        parse_points(points_log(garble=(3, "high")))
    with pytest.raises(MeasureError, match="missing"):
        parse_points("")


def test_tap_figures_wrong_length():
    with pytest.raises(MeasureError):
        tap_figures(np.arange(31, dtype=float))


def test_largest_and_smallest_in_both_orders():
    assert largest([98e-12, 136e-12]) == pytest.approx(136e-12)
    assert largest([136e-12, 98e-12]) == pytest.approx(136e-12)
    assert smallest([3.0e9, 4.8e9]) == pytest.approx(3.0e9)
    assert smallest([4.8e9, 3.0e9]) == pytest.approx(3.0e9)
    with pytest.raises(MeasureError):
        largest([])


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(time, value, 0.5, direction=-1) == pytest.approx(1.5)
    assert crossing(time, value, 0.5, start=1.6, direction=1) == pytest.approx(2.5)


def test_compression_of_tanh():
    vin = np.linspace(-1.0, 1.0, 2001)
    vout = 0.4 * np.tanh(vin / 0.3)
    # tanh(x) / x falls to 10^(-1/20) at x = 0.61246
    expected = 0.4 * math.tanh(0.61246)
    assert compression_point(vin, vout) == pytest.approx(expected, rel=0.01)
    assert compression_point(vin, -vout) == pytest.approx(expected, rel=0.01)


def test_compression_takes_the_earlier_polarity():
    vin = np.linspace(-1.0, 1.0, 2001)
    early = np.where(vin < 0, 0.2 * np.tanh(vin / 0.15), 0.4 * np.tanh(vin / 0.3))
    expected = 0.2 * math.tanh(0.61246)
    assert compression_point(vin, early) == pytest.approx(expected, rel=0.01)
    assert compression_point(vin, -early[::-1]) == pytest.approx(expected, rel=0.01)


def test_compression_offset_output_and_garbled_sweeps():
    vin = np.linspace(-1.0, 1.0, 2001)
    vout = 1.2 + 0.4 * np.tanh(vin / 0.3)
    assert compression_point(vin, vout) == pytest.approx(0.4 * math.tanh(0.61246), rel=0.01)
    with pytest.raises(MeasureError):
        compression_point(vin, 0.5 * vin)
    with pytest.raises(MeasureError):
        compression_point(vin[::-1], vout)
    with pytest.raises(MeasureError):
        compression_point(vin[1000:], vout[1000:])
    with pytest.raises(MeasureError):
        compression_point(vin, np.where(vin > 0.5, np.nan, vout))
