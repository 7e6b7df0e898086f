import numpy as np
import pytest

from model import eye as measure
from model.bench import fewest, worst
from model.search import best_codes, best_taps, eye_tables, pick

UI = 625.0


def test_pulse_of_flat_response_is_the_launched_bit():
    points = 8192
    step = 1e12 / 25e6 / points
    pulse = measure.pulse_from_response(np.ones(513), 25e6, points, 800.0, 80.0, UI)
    t = np.arange(points) * step
    assert np.interp(UI / 2, t, pulse) == pytest.approx(800.0, rel=0.03)
    assert np.interp(40.0, t, pulse) == pytest.approx(400.0, rel=0.1)
    assert np.interp(1.5 * UI, t, pulse) == pytest.approx(0.0, abs=25.0)
    assert pulse.sum() * step == pytest.approx(800.0 * UI, rel=0.01)


def test_samples_of_known_cursors():
    per_ui = 16
    pulse = np.zeros(64 * per_ui)
    main = 10 * per_ui
    pulse[main] = 100.0
    pulse[main + per_ui] = 30.0
    pulse[main - per_ui] = -10.0
    symbols = np.array([1, -1, -1, 1, 1, -1, 1], dtype=float)
    values = measure.isi_samples(pulse, per_ui, [main], symbols, 8, 64)[0]
    expected = 100 * symbols + 30 * np.roll(symbols, 1) - 10 * np.roll(symbols, -1)
    assert np.allclose(values, expected)


def test_opening_and_margin_of_a_synthetic_eye():
    symbols = np.array([1, 1, 1, -1, -1, -1], dtype=float)
    values = np.array([80.0, 100.0, 120.0, -90.0, -100.0, -130.0])
    assert measure.openings(values, symbols)[0] == pytest.approx(170.0)
    assert measure.margin(values, symbols) == pytest.approx(80.0)
    assert measure.margin(values, symbols, threshold=20.0) == pytest.approx(60.0)
    values[0] = -5.0
    assert measure.margin(values, symbols) == pytest.approx(-5.0)
    assert measure.openings(values, symbols)[0] == pytest.approx(85.0)


def test_eye_height_width_and_best_point():
    # a triangle peaking at 120 mV three points right of centre, open over 11 points of 10 ps
    offsets = np.arange(-32, 33)
    opening = 120.0 - 24.0 * np.abs(offsets - 3)
    height, width, best = measure.eye_figures(opening, 10.0, 100.0)
    assert height == pytest.approx(120.0)
    assert offsets[best] == 3
    assert width == pytest.approx(0.9)


def test_closed_eye_has_no_width():
    height, width, _ = measure.eye_figures(np.full(9, -3.0), 10.0, 100.0)
    assert height == -3.0 and width == 0.0


def test_pattern_without_zeros_fails():
    with pytest.raises(measure.EyeError):
        measure.openings(np.ones(4), np.ones(4))


def test_best_codes_either_order():
    table = np.zeros((16, 32))
    table[3, 7] = 50.0
    table[12, 20] = 40.0
    assert pick(table) == (3, 7)
    table[3, 7], table[12, 20] = 40.0, 50.0
    assert pick(table) == (12, 20)


def test_tie_goes_to_the_lowest_codes():
    table = np.zeros((16, 32))
    table[12, 20] = table[3, 7] = 50.0
    assert pick(table) == (3, 7)
    table[3, 2] = 50.0
    assert pick(table) == (3, 2)
    assert best_taps(table)[3] == 2 and best_taps(table)[12] == 20 and best_taps(table)[0] == 0


def test_pick_refuses_a_garbled_table():
    with pytest.raises(ValueError):
        pick(np.zeros(32))
    table = np.zeros((16, 32))
    table[4, 4] = np.nan
    with pytest.raises(measure.EyeError):
        pick(table)


class TableLink:
    """Stands in for a link: every CTLE code's row of a made-up table, with the detector asleep (data) or awake
    (training)."""

    def __init__(self, height, level, training=None):
        self.tables = {"data": (np.asarray(height, dtype=float), np.asarray(level, dtype=float))}
        self.tables["training"] = self.tables["data"] if training is None else training

    def openings(self, ctle, state):
        height, level = self.tables[state]
        return {"height_mv": height[ctle], "level_mv": level[ctle], "ratio": height[ctle] / level[ctle]}


def test_best_eye_is_by_ratio_not_by_millivolts():
    # the opening grows with the code past code 9 only because the level grows faster
    codes = np.arange(16)[:, None]
    taps = np.arange(32)[None, :]
    level = 150.0 + 20.0 * codes + 0 * taps
    height = level * (1.6 - 0.02 * np.abs(codes - 9) - 0.01 * np.abs(taps - 5))
    link = TableLink(height, level)
    tables = eye_tables(link)
    assert pick(tables["height_mv"]) == (15, 5)
    assert best_codes(link) == (9, 5)
    assert pick(tables["ratio"]) == (9, 5)
    assert tables["level_mv"][9, 5] == pytest.approx(330.0)


def test_best_eye_takes_the_data_state():
    codes = np.arange(16)[:, None]
    taps = np.arange(32)[None, :]
    level = 200.0 + 0 * codes + 0 * taps
    asleep = level * (1.6 - 0.02 * np.abs(codes - 9) - 0.01 * np.abs(taps - 5))
    awake = level * (1.6 - 0.02 * np.abs(codes - 11) - 0.01 * np.abs(taps - 2))
    for data, training, expected in ((asleep, awake, (9, 5)), (awake, asleep, (11, 2))):
        link = TableLink(data, level, training=(training, level))
        assert best_codes(link) == expected
        assert pick(eye_tables(link)["ratio"]) == expected
        assert pick(eye_tables(link, "training")["ratio"]) != expected


def test_worst_and_fewest_channel_either_order():
    assert worst({6: 0, 16: 2}) == (16, 2)
    assert worst({6: 2, 16: 0}) == (6, 2)
    assert fewest({6: 16000, 16: 800}) == (16, 800)
    assert fewest({6: 800, 16: 16000}) == (6, 800)
