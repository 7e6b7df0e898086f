import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lane_measure import (  # noqa: E402
    MeasureError, align, decisions_at, energy_per_bit, error_disagreements, error_slicer_comparison, eye_opening,
    figure_line, relative_error_pct, rising_edges, sampling_margin, sign_sign_updates, slicer_edges,
)

UI = 625e-12


def test_rising_edges_finds_upward_crossings_only():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.9 - 0.9 * np.cos(2 * np.pi * 0.5e9 * t)
    edges = rising_edges(t, v, 0.9)
    assert np.allclose(edges, [0.5e-9, 2.5e-9], atol=2e-12)
    assert np.allclose(rising_edges(t, 1.8 - v, 0.9), [1.5e-9, 3.5e-9], atol=2e-12)


def test_decisions_read_latch_and_reject_midrail():
    t = np.array([0, 1e-9, 1.01e-9, 2e-9])
    q = np.array([0, 0, 1.8, 1.8])
    qb = 1.8 - q
    assert list(decisions_at(t, q, qb, [0.5e-9, 1.5e-9])) == [0, 1]
    assert list(decisions_at(t, qb, q, [0.5e-9, 1.5e-9])) == [1, 0]
    with pytest.raises(MeasureError):
        decisions_at(t, q, qb, [1.005e-9])
    with pytest.raises(MeasureError):
        decisions_at(t, q, qb, [3e-9])


def test_decisions_mark_an_unresolved_latch_on_request():
    t = np.array([0, 1e-9, 1.01e-9, 2e-9])
    q = np.array([0, 0, 1.8, 1.8])
    assert list(decisions_at(t, q, 1.8 - q, [0.5e-9, 1.005e-9, 1.5e-9], unresolved=True)) == [0, -1, 1]
    with pytest.raises(MeasureError):
        decisions_at(t, np.zeros(4), np.zeros(4), [0.5e-9], unresolved=True)


def test_decisions_need_read_instants():
    t = np.array([0, 1e-9, 1.01e-9, 2e-9])
    q = np.array([0, 0, 1.8, 1.8])
    with pytest.raises(MeasureError):
        decisions_at(t, q, 1.8 - q, [])


def test_slicer_edges_keep_the_readable_edges():
    t = np.linspace(0, 10e-9, 10001)
    clock = 0.9 - 0.9 * np.cos(2 * np.pi * 0.8e9 * t)
    edges = slicer_edges(t, clock, 0.9, 2e-9, 1e-9)
    assert edges[0] > 2e-9 and edges[-1] + 1e-9 < 10e-9
    assert np.allclose(np.diff(edges), 1.25e-9, atol=2e-12)
    assert len(edges) == 5
    with pytest.raises(MeasureError):
        slicer_edges(t, np.full_like(t, 0.2), 0.9, 2e-9, 1e-9)
    with pytest.raises(MeasureError):
        slicer_edges(t, clock, 0.9, 8.5e-9, 1e-9)


def test_error_disagreements_split_at_five_millivolts():
    model = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    distance = np.array([12.0, -8.0, 4.9, 30.0, -5.1, -2.0, 0.5, -40.0])
    assert error_disagreements(model, model, distance) == (0, 0, 8)
    lane = model.copy()
    lane[[2, 4]] ^= 1
    assert error_disagreements(lane, model, distance) == (1, 1, 8)
    lane[[0, 6]] ^= 1
    assert error_disagreements(lane, model, distance) == (2, 2, 8)
    assert error_disagreements(lane, model, distance, near_mv=10.0) == (1, 3, 8)


def test_error_disagreements_count_an_unresolved_decision():
    model = np.array([1, 0, 1, 1])
    distance = np.array([12.0, -8.0, 4.9, 30.0])
    assert error_disagreements([1, -1, -1, 1], model, distance) == (1, 1, 4)
    with pytest.raises(MeasureError):
        error_disagreements(model, [1, -1, 1, 1], distance)


def test_error_disagreements_count_a_swapped_sign():
    model = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    distance = np.array([12.0, -8.0, 4.9, 30.0, -5.1, -2.0, 0.5, -40.0])
    assert error_disagreements(1 - model, model, distance) == (5, 3, 8)


def test_error_disagreements_refuse_garbled_records():
    model = np.array([1, 0, 1, 1])
    distance = np.array([12.0, -8.0, 4.9, 30.0])
    with pytest.raises(MeasureError):
        error_disagreements(model[:3], model, distance)
    with pytest.raises(MeasureError):
        error_disagreements(model, model, distance[:3])
    with pytest.raises(MeasureError):
        error_disagreements([], [], [])
    with pytest.raises(MeasureError):
        error_disagreements(model, [1, 0, 2, 1], distance)
    with pytest.raises(MeasureError):
        error_disagreements(model, model, [12.0, np.nan, 4.9, 30.0])


def test_sign_sign_updates_of_known_record():
    data = np.array([1, 0, 1, 1, 0, 1, 1, 1])
    errors = np.array([0, 0, 1, 0, 1, 1, 1, 0])
    # ones from the third bit on: n = 2, 3, 5, 6, 7
    updates = sign_sign_updates(data, errors)
    assert updates["dlev"] == pytest.approx((1 - 1 + 1 + 1 - 1) / 5)
    assert updates["tap"] == pytest.approx((-1 - 1 - 1 + 1 - 1) / 5)
    assert updates["tap2"] == pytest.approx((1 + 1 + 1 - 1 - 1) / 5)
    swapped = sign_sign_updates(data, 1 - errors)
    assert {key: -value for key, value in swapped.items()} == pytest.approx(updates)


def test_sign_sign_updates_skip_an_unresolved_error():
    data = np.array([1, 0, 1, 1, 0, 1, 1, 1])
    errors = np.array([0, 0, 1, -1, 1, 1, 1, 0])
    # n = 3 gives no vote, leaving n = 2, 5, 6, 7
    updates = sign_sign_updates(data, errors)
    assert updates["dlev"] == pytest.approx((1 + 1 + 1 - 1) / 4)
    assert updates["tap"] == pytest.approx((-1 - 1 + 1 - 1) / 4)
    with pytest.raises(MeasureError):
        sign_sign_updates([1, 0, 1, 1], [1, 0, -1, -1])


def test_sign_sign_updates_tell_the_taps_apart():
    data = np.array([1, 1, 0, 1, 0, 1, 1, 0, 1])
    # an error high exactly where d(n-1) is high
    errors = np.array([0, 0, 0, 0, 0, 0, 1, 0, 0])
    updates = sign_sign_updates(data, errors)
    assert updates["tap"] == pytest.approx(1.0)
    assert updates["dlev"] == pytest.approx(-0.5)
    assert updates["tap2"] == pytest.approx(-1.0)


def test_sign_sign_updates_refuse_garbled_records():
    with pytest.raises(MeasureError):
        sign_sign_updates([1, 0, 1, 1], [1, 0, 1])
    with pytest.raises(MeasureError):
        sign_sign_updates([1, 1], [1, 0])
    with pytest.raises(MeasureError):
        sign_sign_updates([1, 1, 0, 0], [1, 0, 1, 1])
    with pytest.raises(MeasureError):
        sign_sign_updates([1, 0, 1, 3], [1, 0, 1, 1])


def _model_record():
    data = [1, 0, 1, 1, 0, 1, 1, 1, 0, 1]
    error = [1, 0, 0, 1, 0, 1, 1, 0, 0, 1]
    error_mv = [20.0, -90.0, -3.0, 7.5, -80.0, 4.0, 12.0, -6.0, -70.0, 2.0]
    path = ["even", "odd"] * 5
    return dict(path=path, data=data, error=error, error_mv=error_mv)


def _lane_record(model, first, last):
    index = np.arange(first, last)
    return dict(index=index, odd=index % 2, data=np.array(model["data"])[index],
                error=np.array(model["error"])[index])


def test_error_slicer_comparison_of_known_records():
    model = _model_record()
    lane = _lane_record(model, 2, 10)
    figures = error_slicer_comparison(lane, model)
    assert (figures["error_slicer_disagreements"], figures["error_slicer_near"],
            figures["error_slicer_compared"]) == (0, 0, 8)
    assert figures["dlev_update_lane"] == figures["dlev_update_model"]
    assert figures["tap2_update_lane"] == figures["tap2_update_model"]

    # bits 3 (7.5 mV) and 8 (-70 mV) beyond, bit 5 (4 mV) near
    lane["error"][[1, 3, 6]] ^= 1
    figures = error_slicer_comparison(lane, model)
    assert (figures["error_slicer_disagreements"], figures["error_slicer_near"],
            figures["error_slicer_compared"]) == (2, 1, 8)
    assert figures["error_slicer_unresolved"] == 0
    assert figures["dlev_update_model"] == pytest.approx(0.5)
    assert figures["dlev_update_lane"] == pytest.approx(0.0)


def test_error_slicer_comparison_refuses_a_path_slip():
    model = _model_record()
    lane = _lane_record(model, 2, 10)
    lane["odd"] = 1 - lane["odd"]
    with pytest.raises(MeasureError):
        error_slicer_comparison(lane, model)


def test_error_slicer_comparison_refuses_garbled_records():
    model = _model_record()
    with pytest.raises(MeasureError):
        error_slicer_comparison(_lane_record(model, 2, 10), dict(model, error_mv=model["error_mv"][:-1]))
    beyond = _lane_record(model, 2, 10)
    beyond["index"] = beyond["index"] + 1
    with pytest.raises(MeasureError):
        error_slicer_comparison(beyond, model)
    with pytest.raises(MeasureError):
        error_slicer_comparison(_lane_record(model, 2, 4), model)
    gap = _lane_record(model, 2, 10)
    gap["index"][4] += 1
    with pytest.raises(MeasureError):
        error_slicer_comparison(gap, model)


def test_align_finds_offset_and_counts_errors():
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 2, 200)
    received = sent[5:150].copy()
    assert align(received, sent, 20) == (0, 145, 5)
    received[50] ^= 1
    received[120] ^= 1
    assert align(received, sent, 20) == (2, 145, 5)
    assert align(~received.astype(bool) * 1, sent, 20)[0] > 40
    with pytest.raises(MeasureError):
        align([], sent, 8)
    with pytest.raises(MeasureError):
        align(received, [], 8)


def _eye(height, offset=0.0, count=64):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, count)
    bits[:2] = [0, 1]
    t = np.arange(count * 64 + 64) * (UI / 32)
    centres = (np.arange(count) * 2 + 1) * UI
    v = np.zeros_like(t)
    for centre, bit in zip(centres, bits):
        window = np.abs(t - centre - offset) < UI
        shape = np.cos(np.pi * (t[window] - centre - offset) / (2 * UI))
        v[window] += (1 if bit else -1) * (height / 2) * shape
    return t, v, centres, bits


def test_eye_height_and_width_of_known_eye():
    t, v, centres, bits = _eye(0.2)
    height, width, phase = eye_opening(t, v, centres, bits, UI)
    assert height == pytest.approx(0.2, rel=0.01)
    assert width == pytest.approx(1.0, abs=0.05)
    assert abs(phase) < UI / 32
    t, v, centres, bits = _eye(0.1, offset=UI / 4)
    height, _, phase = eye_opening(t, v, centres, bits, UI)
    assert height == pytest.approx(0.1, rel=0.01)
    assert phase == pytest.approx(UI / 4, abs=UI / 32)


def test_eye_inverted_polarity_is_closed():
    t, v, centres, bits = _eye(0.2)
    height, width, _ = eye_opening(t, -v, centres, bits, UI)
    assert height < 0 and width == 0


def test_eye_rejects_bad_input():
    t, v, centres, bits = _eye(0.2)
    with pytest.raises(MeasureError):
        eye_opening(t, v, centres, np.ones_like(bits), UI)
    with pytest.raises(MeasureError):
        eye_opening(t[:-1], v, centres, bits, UI)
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        eye_opening(t, garbled, centres, bits, UI)


def test_sampling_margin_signed_and_picks_worst_in_both_orders():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.05, -0.08, 0.02, -0.3])
    assert sampling_margin(t, v, [0, 1, 2, 3], [1, 0, 1, 0]) == pytest.approx(0.02)
    assert sampling_margin(t[::-1] * -1 + 3, v[::-1], [0, 1, 2, 3], [0, 1, 0, 1]) == pytest.approx(0.02)
    assert sampling_margin(t, v, [0, 1, 2, 3], [0, 0, 1, 0]) == pytest.approx(-0.05)


def test_energy_per_bit_of_known_current():
    t = np.linspace(0, 100e-9, 1001)
    current = np.full_like(t, 10e-3)
    assert energy_per_bit(t, current, 1.8, 1.6e9, 10e-9, 90e-9) == pytest.approx(11.25e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        energy_per_bit(t, -current, 1.8, 1.6e9, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        energy_per_bit(t, current, 1.8, 1.6e9, 10e-9, 200e-9)


def test_relative_error():
    assert relative_error_pct(90, 100) == pytest.approx(10)
    assert relative_error_pct(110, 100) == pytest.approx(10)
    assert relative_error_pct(100, 50) == pytest.approx(100)
    with pytest.raises(MeasureError):
        relative_error_pct(1, 0)


def test_figure_lines_keep_whole_numbers_whole():
    assert figure_line("resume_bits", 16000) == "resume_bits = 16000"
    assert figure_line("tap_spare_codes", np.int64(3)) == "tap_spare_codes = 3"
    assert figure_line("compression_ratio", 0.8926) == "compression_ratio = 0.893"
    assert figure_line("data_level_max_mv", np.float64(313.1361)) == "data_level_max_mv = 313.136"


def test_figure_line_refuses_a_non_figure():
    for value in (float("nan"), float("inf"), True):
        with pytest.raises(MeasureError):
            figure_line("dlev_headroom", value)
