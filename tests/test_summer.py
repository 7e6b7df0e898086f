import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from summer_measure import (CODES, MeasureError, bandwidth, code_points, compression_point, crossing,  # noqa: E402
                            decision_pairs, difference, largest, second_tap_weight, settle_time, smallest,
                            tap_figures, tap_weights, window_mean)
import summer_post  # noqa: E402
from sim.spice import SimulationError  # noqa: E402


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


VDD = 1.8


def points_table(step=3e-3, sign=1, skip=None, swap=None, level=VDD, common=1.22, current=(7.0e-4, 0.0)):
    # rows of b0 to b4, fbp, diff, common and current, in the order of the deck's sweep
    rows = []
    for code in range(CODES):
        for state, feedback, polarity in (("low", 0.0, 1), ("high", level, -1)):
            if (code, state) == skip:
                continue
            bits = [level * (code >> index & 1) for index in range(5)]
            if (code, state) == swap:
                bits[0] = level - bits[0]
            rows.append(bits + [feedback, sign * polarity * step * code, common + 1e-4 * code,
                                current[0] + current[1] * code])
    return np.array(rows)


def test_tap_figures_from_points():
    rows = code_points(points_table(), VDD)
    step, full, dnl = tap_figures(tap_weights(rows))
    assert step == pytest.approx(3e-3)
    assert full == pytest.approx(93e-3)
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert rows[5, "high"][1] == pytest.approx(1.2205)


def test_points_follow_the_bits_not_the_row_order():
    table = points_table()
    rows = code_points(table[::-1], VDD)
    assert rows[31, "low"][0] == pytest.approx(93e-3)
    assert rows[31, "high"][0] == pytest.approx(-93e-3)
    assert code_points(points_table(level=1.71), 1.71)[16, "low"][0] == pytest.approx(48e-3)


def test_tap_with_wrong_polarity_is_negative():
    step, full, _ = tap_figures(tap_weights(code_points(points_table(sign=-1), VDD)))
    assert step == pytest.approx(-3e-3)
    assert full < 0


def test_tap_dnl_of_missing_code_step():
    weights = 3e-3 * np.arange(CODES, dtype=float)
    weights[16:] -= 3e-3
    weights[-1] = 93e-3
    _, _, dnl = tap_figures(weights)
    assert dnl > 0.9


def test_points_missing_repeated_or_garbled_fail():
    with pytest.raises(MeasureError, match="missing"):
        code_points(points_table(skip=(7, "low")), VDD)
    with pytest.raises(MeasureError, match="twice"):
        code_points(points_table(swap=(6, "high")), VDD)
    with pytest.raises(MeasureError, match="between the rails"):
        code_points(points_table(level=0.9), VDD)
    with pytest.raises(MeasureError, match="columns"):
        code_points(points_table()[:, :8], VDD)
    garbled = points_table()
    garbled[3, 6] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        code_points(garbled, VDD)
    with pytest.raises(MeasureError):
        code_points([], VDD)


def test_window_mean_of_known_wave():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time < 0.5e-9, 0.1, -0.3)
    assert window_mean(time, value, 0.1e-9, 0.4e-9) == pytest.approx(0.1)
    assert window_mean(time, value, 0.6e-9, 0.9e-9) == pytest.approx(-0.3)
    with pytest.raises(MeasureError, match="no samples"):
        window_mean(time, value, 2e-9, 3e-9)
    with pytest.raises(MeasureError):
        window_mean(time, value[:-1], 0.1e-9, 0.4e-9)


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


def wrdata(path, columns):
    # the layout of ngspice's wrdata, a scale column ahead of every vector
    scale = columns[0]
    np.savetxt(path, np.column_stack([part for vector in columns[1:] for part in (scale, vector)]))


def pairs_table(first, second, commons, level=VDD):
    # rows of fbp, d, diff and common, in the order of the deck's sweep
    rows = []
    for fbp in (0, 1):
        for d in (0, 1):
            rows.append([level * fbp, level * d, first * (1 - 2 * fbp) + second * (1 - 2 * d), commons[fbp][d]])
    return np.array(rows)


def second_tap_runs(taus=(45e-12, 30e-12), toggle=True, weight=0.06):
    # the data slicer moves 200 ps after each clock rise, high, low, high, low; the main path and a kickback
    # spike are alike in both runs, and only the full-code run carries the second tap
    full_time = np.arange(0, 10e-9, 1e-12)
    zero_time = np.arange(0, 10e-9 + 1e-12, 1.5e-12)
    decision = np.zeros_like(full_time)

    def common_part(time):
        square = np.where((time // 2.5e-9) % 2 == 0, 0.16, -0.16)
        spike = sum(0.03 * np.exp(-np.clip(time - rise, 0, None) / 20e-12) * (time >= rise) for rise in summer_post.RISES)
        return square + spike

    tap = np.full_like(full_time, weight)
    for index, rise in enumerate(summer_post.RISES):
        edge = rise + 200e-12
        high = index % 2 == 0 or not toggle
        after = full_time >= edge
        decision[after] = VDD if high else 0.0
        target, tau = (-weight, taus[0]) if high else (weight, taus[1])
        start = tap[np.searchsorted(full_time, edge) - 1]
        tap[after] = target + (start - target) * np.exp(-(full_time[after] - edge) / tau)
    full = [full_time, decision, common_part(full_time) + tap]
    zero = [zero_time, np.interp(zero_time, full_time, decision), common_part(zero_time)]
    return full, zero


def write_summer_run(folder, taus=(40e-12, 30e-12), poles=(8e9, 6e9), toggle=True, second_taus=(45e-12, 30e-12),
                     high_weight=-0.06):
    table = points_table()
    scale = np.arange(len(table), dtype=float)
    wrdata(folder / "points.txt", [scale, *table.T])
    table = points_table(step=2e-3, common=1.21, current=(7.0e-4, 4e-6))
    wrdata(folder / "points2.txt", [scale, *table.T])
    for sign, weight, commons in (("low", 0.06, ((1.19, 1.195), (1.195, 1.19))),
                                  ("high", high_weight, ((1.185, 1.19), (1.19, 1.185)))):
        table = pairs_table(0.093, weight, commons)
        wrdata(folder / f"both_{sign}.txt", [np.arange(4.0), *table.T])
    for name, run in zip(("tap2_full", "tap2_zero"), second_tap_runs(second_taus, toggle)):
        wrdata(folder / f"{name}.txt", run)

    vin = np.linspace(-0.8, 0.8, 161)
    wrdata(folder / "compression.txt", [vin, 0.9 * np.tanh(2 * vin / 1.35)])

    frequency = np.logspace(7, np.log10(3e10), 140)
    for phase, pole in zip(("reset", "evaluate"), poles):
        wrdata(folder / f"gain_{phase}.txt", [frequency, -3.5 - 10 * np.log10(1 + (frequency / pole) ** 2)])

    # the feedback edge comes 150 ps after each driver clock rise and the summer settles after it
    time = np.arange(0, 11e-9, 1e-12)
    feedback = np.zeros_like(time)
    diff = np.full_like(time, -0.05)
    for index, rise in enumerate(summer_post.RISES):
        edge = rise + 150e-12
        high = index % 2 == 0 or not toggle
        after = time >= edge
        feedback[after] = VDD if high else 0.0
        target, tau = (0.05, taus[0]) if high else (-0.05, taus[1])
        start = diff[np.searchsorted(time, edge) - 1]
        diff[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
    wrdata(folder / "tap.txt", [time, feedback, diff])


@pytest.mark.parametrize("taus, poles", [((40e-12, 30e-12), (8e9, 6e9)), ((30e-12, 40e-12), (6e9, 8e9))])
def test_summer_figures_of_a_known_run(tmp_path, taus, poles):
    write_summer_run(tmp_path, taus, poles)
    figures = summer_post.figures(tmp_path, VDD)
    assert figures["tap_settle_ps"] == pytest.approx(40 * math.log(10), rel=0.01)
    assert figures["tap2_settle_ps"] == pytest.approx(45 * math.log(10), rel=0.01)
    assert figures["tap2_step_mv"] == pytest.approx(2.0)
    assert figures["tap2_full_mv"] == pytest.approx(62.0)
    assert figures["tap2_full_negative_mv"] == pytest.approx(60.0)
    assert figures["tap2_power_mw"] == pytest.approx(VDD * 31 * 4e-3)
    assert (figures["output_cm_both_min_v"], figures["output_cm_both_max_v"]) == pytest.approx((1.185, 1.195))
    assert figures["summer_pole_ghz"] == pytest.approx(6.0, rel=0.01)
    assert figures["summer_tau_ps"] == pytest.approx(1e12 / (2 * math.pi * 6e9), rel=0.01)
    assert figures["summer_gain_db"] == pytest.approx(-3.5, abs=0.01)
    assert figures["tap_step_mv"] == pytest.approx(3.0)
    assert figures["tap_full_mv"] == pytest.approx(93.0)
    assert figures["compression_1db_mv"] == pytest.approx(900 * math.tanh(0.61246), rel=0.01)
    assert figures["output_cm_v"] == pytest.approx(1.2216)
    assert (figures["output_cm_min_v"], figures["output_cm_max_v"]) == pytest.approx((1.185, 1.2231))
    assert figures["summer_power_mw"] == pytest.approx(VDD * 0.7)


def test_summer_figures_refuse_a_tap_that_does_not_toggle(tmp_path):
    write_summer_run(tmp_path, toggle=False)
    with pytest.raises(MeasureError):
        summer_post.figures(tmp_path, VDD)


@pytest.mark.parametrize("second_taus", [(45e-12, 30e-12), (30e-12, 45e-12)])
def test_second_tap_settle_takes_the_slower_edge(tmp_path, second_taus):
    write_summer_run(tmp_path, second_taus=second_taus)
    assert summer_post.second_settle_figure(tmp_path, VDD) == pytest.approx(45e-12 * math.log(10), rel=0.01)


def test_second_tap_that_does_not_toggle_or_keeps_its_sign_fails(tmp_path):
    full, zero = second_tap_runs(toggle=False)
    write_summer_run(tmp_path)
    wrdata(tmp_path / "tap2_full.txt", full)
    wrdata(tmp_path / "tap2_zero.txt", zero)
    with pytest.raises(MeasureError):
        summer_post.second_settle_figure(tmp_path, VDD)
    write_summer_run(tmp_path, high_weight=0.06)
    with pytest.raises(MeasureError, match="sign"):
        summer_post.figures(tmp_path, VDD)


def test_decision_pairs_and_second_tap_weight():
    pairs = decision_pairs(pairs_table(0.093, 0.06, ((1.19, 1.2), (1.21, 1.22)))[::-1], VDD)
    assert pairs[0, 1] == pytest.approx((0.093 - 0.06, 1.2))
    assert pairs[1, 0] == pytest.approx((-0.093 + 0.06, 1.21))
    assert second_tap_weight(pairs) == pytest.approx(0.06)
    assert second_tap_weight(decision_pairs(pairs_table(0.093, -0.04, ((1.2, 1.2), (1.2, 1.2))), VDD)) == \
        pytest.approx(-0.04)


def test_decision_pairs_missing_repeated_or_garbled_fail():
    table = pairs_table(0.093, 0.06, ((1.2, 1.2), (1.2, 1.2)))
    with pytest.raises(MeasureError, match="expected 4"):
        decision_pairs(table[:3], VDD)
    repeated = table.copy()
    repeated[1, :2] = repeated[0, :2]
    with pytest.raises(MeasureError, match="twice"):
        decision_pairs(repeated, VDD)
    with pytest.raises(MeasureError, match="between the rails"):
        decision_pairs(pairs_table(0.093, 0.06, ((1.2, 1.2), (1.2, 1.2)), level=0.9), VDD)
    with pytest.raises(MeasureError, match="columns"):
        decision_pairs(table[:, :3], VDD)
    garbled = table.copy()
    garbled[2, 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        decision_pairs(garbled, VDD)


def test_difference_of_two_runs_on_their_own_time_points():
    time = np.linspace(0, 1e-9, 101)
    other = np.linspace(0, 1e-9, 37)
    result = difference(time, 2 * time / 1e-9, other, other / 1e-9)
    assert result == pytest.approx(time / 1e-9)
    with pytest.raises(MeasureError, match="same time"):
        difference(time, time, other[:-3], other[:-3])
    with pytest.raises(MeasureError, match="length"):
        difference(time, time[:-1], other, other)
    with pytest.raises(MeasureError, match="not finite"):
        difference(time, np.where(time > 5e-10, np.nan, time), other, other)


def test_summer_figures_refuse_missing_or_garbled_files(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        summer_post.figures(tmp_path, VDD)
    write_summer_run(tmp_path)
    (tmp_path / "gain_evaluate.txt").write_text("1e7 -3.5\n1e8 nan nan\n")
    with pytest.raises(SimulationError, match="unreadable"):
        summer_post.figures(tmp_path, VDD)
    write_summer_run(tmp_path)
    (tmp_path / "tap.txt").unlink()
    with pytest.raises(SimulationError, match="missing"):
        summer_post.figures(tmp_path, VDD)
    for name in ("points2.txt", "both_high.txt", "tap2_zero.txt"):
        write_summer_run(tmp_path)
        (tmp_path / name).unlink()
        with pytest.raises(SimulationError, match="missing"):
            summer_post.figures(tmp_path, VDD)


def test_deck_driver_timing_is_the_one_the_post_script_expects():
    text = (Path(__file__).resolve().parents[1] / "benches" / "summer.sp").read_text()
    clock = re.search(r"(?m)^vdriveclk driveclksource 0 pulse\(0 \{vdd\} (\S+) (\S+) \S+ (\S+) (\S+)\)", text)
    delay, edge, width, period = (seconds(word) for word in clock.groups())
    assert period == pytest.approx(summer_post.PERIOD)
    assert [delay + index * period for index in range(4)] == pytest.approx(summer_post.RISES)
    # the driver input flips only while its clock is low, so every rise takes a new decision
    flips = re.search(r"(?m)^vdriveinp driveinpsource driveref pwl\(([^)]*)\)", re.sub(r"\n\+", " ", text))[1].split()
    for moment in [seconds(word) for word in flips[2::2]]:
        phase = (moment - delay) % period
        assert edge + width < phase < period


def seconds(word):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_deck_second_tap_timing_is_the_one_the_post_script_expects():
    text = re.sub(r"\n\+", " ", (Path(__file__).resolve().parents[1] / "benches" / "summer.sp").read_text())
    clock = [float(word) for word in re.search(r"alter @vclk\[pwl\] = \[([^]]*)\]", text)[1].replace(
        "$&supply", str(VDD)).split()]
    times, levels = clock[0::2], clock[1::2]
    rises = [times[index - 1] for index in range(1, len(times)) if levels[index - 1] == 0 and levels[index] == VDD]
    assert rises == pytest.approx(summer_post.RISES)
    falls = [times[index - 1] for index in range(1, len(times)) if levels[index - 1] == VDD and levels[index] == 0]
    # the value is read before the slicer resets, as a path samples its next bit 2 UI after the edge
    assert all(fall > rise + summer_post.NEXT_SAMPLE - 50e-12 for rise, fall in zip(rises, falls))
    # the input changes only after the read and well before the next rise
    words = [float(word) for word in re.search(r"alter @vinp\[pwl\] = \[([^]]*)\]", text)[1].split()]
    changes = [time for time, before, after in zip(words[2::2], words[1::2], words[3::2]) if before != after]
    for moment in changes:
        phase = (moment - summer_post.RISES[0]) % summer_post.PERIOD
        assert summer_post.NEXT_SAMPLE < phase < summer_post.PERIOD - 500e-12
