import copy

import numpy as np
import pytest

from model.link import Link, eye_centre, eye_centres
from model.nominal import nominal_params
from model.params import CTLE_CODES, TAP2_LIMIT, TAP_CODES, ParamsError, frequencies, pack
from model.search import best, best_link, best_taps, eye_tables, eye_tables_two, pick, pick_two


@pytest.fixture(scope="module")
def params():
    return nominal_params()


@pytest.fixture(scope="module")
def link(params):
    return Link(params, 16, phase_ps=0.0)


@pytest.fixture(scope="module")
def tables(link):
    return eye_tables(link)


@pytest.mark.parametrize("opening, first, last, centre", [
    ([-1, -1, 1, 2, 3, 2, 1, -1, -1], 0, 8, 4),
    ([-1, 9, 4, 3, 2, 1, 1, 1, -1, -1], 0, 9, 4),
    ([-1, -1, 1, 1, 1, 2, 3, 4, 9, -1], 0, 9, 5),
    ([1, 2, 3, 4, 5, 4, 3, 2, 1, -1], 5, 8, 5),
    ([1, 2, 3, 4, 5, 4, 3, 2, 1, -1], 0, 2, 2),
    ([-1, 2, 3, 2, -1, -1, 5, 6, 5, -1], 0, 9, 7),
    ([-1, 5, 6, 5, -1, -1, 2, 3, 2, -1], 0, 9, 2),
    ([-1, 2, 3, 2, -1, 1, 9, 1, -1], 0, 5, 2),
    ([-3, -1, -2, -0.5, -4], 0, 4, 3),
    ([-4, -0.5, -2, -1, -3], 0, 4, 1),
    ([-3, -1, -2, -1, -4], 0, 4, 1),
    ([-0.1, -3, -1, -2, -5], 1, 4, 2),
])
def test_eye_centre_of_known_openings(opening, first, last, centre):
    assert eye_centre(np.array(opening, dtype=float), first, last) == centre
    assert eye_centres(np.array([opening], dtype=float), first, last).tolist() == [centre]


def test_eye_centres_agree_with_eye_centre_row_by_row():
    rows = np.random.default_rng(7).normal(0.5, 1.0, (400, 40)).round(1)
    for first, last in ((0, 39), (10, 30), (5, 5)):
        assert eye_centres(rows, first, last).tolist() == [eye_centre(row, first, last) for row in rows]


@pytest.mark.parametrize("opening, first, last", [
    ([1, 2, 1], 0, 3),
    ([1, 2, 1], -1, 1),
    ([1, 2, 1], 2, 1),
    ([], 0, 0),
    ([1, np.nan, 1], 0, 2),
    ([1, np.inf, 1], 0, 2),
    ([1, np.nan, 1, 2, 1, -1], 2, 4),
])
def test_eye_centre_refuses_garbled_input(opening, first, last):
    with pytest.raises(ValueError):
        eye_centre(np.array(opening, dtype=float), first, last)
    with pytest.raises(ValueError):
        eye_centres(np.array([opening], dtype=float), first, last)


def copies(*terms):
    # one copy of the launched bit a term, as gain and delay in ps, a negative delay leading the bit
    frequency = frequencies()
    return pack(sum(gain * np.exp(-2j * np.pi * frequency * delay_ps * 1e-12) for gain, delay_ps in terms))


def lossless(params, codes):
    flat = copy.deepcopy(params)
    size = len(params["summer"]["main"]["re"])
    one = {"re": [1.0] * size, "im": [0.0] * size}
    flat["channels"] = {"16": {"re": [0.5] * size, "im": [0.0] * size}}
    flat["ctle"]["codes"] = codes
    flat["ctle"]["codes_training"] = codes
    flat["summer"]["main"] = one
    flat["summer"]["main_training"] = one
    flat["summer"].pop("compression", None)
    return flat


@pytest.mark.parametrize("wanted", [2, 13])
def test_centre_rule_picks_the_code_with_the_better_centre(params, wanted):
    # The bit is a 400 mV trapezoid (80 ps edges, flat from 80 to 625 ps), and PRBS7 holds as many ones as
    # zeros at any distance from a one, so the data level stays 400 mV. Code A adds a copy of 0.25 leading by
    # 0.75 UI. Its eye is open from 30 to 655 ps with the centre at 342.5 ps, where only the next bit's copy
    # is left (ratio 2 * 0.75 = 1.5), while from 80 to 156 ps the copy adds to the bit itself (ratio 2).
    # Code B adds a copy of 0.125 leading by one UI, a ratio of 2 * 0.875 = 1.75 from 80 to 625 ps. Neither
    # has a post-cursor at its centre, so any tap only lowers the ratio.
    leading = copies((1.0, 0.0), (0.25, -468.75))
    codes = [leading] * CTLE_CODES
    codes[wanted] = copies((1.0, 0.0), (0.125, -625.0))
    other = 15 - wanted
    link = Link(lossless(params, codes), 16, phase_ps=0.0)
    ratio = eye_tables(link)["ratio"]
    assert pick(ratio) == (wanted, 0)
    assert ratio[wanted, 0] == pytest.approx(1.75, rel=0.01)
    assert ratio[other, 0] == pytest.approx(1.5, rel=0.01)
    assert link.openings(other)["level_mv"][0] == pytest.approx(400.0, rel=0.01)

    # off centre, code A beats code B
    samples = link.eye_samples(other, 0)
    early = np.argmin(np.abs(samples["offsets_ps"] - (118.0 - 342.5)))
    ones = link.symbols > 0
    ratios = [(values[early, ones].min() - values[early, ~ones].max()) / values[early, ones].mean()
              for values in (samples["even"], samples["odd"])]
    assert min(ratios) == pytest.approx(2.0, rel=0.01)

    assert best_link(lossless(params, codes), 16).best == (wanted, 0, 0)
    assert best_link(lossless(params, codes), 16, two_taps=False).best == (wanted, 0, 0)


@pytest.mark.parametrize("channel_db", [6, 16])
def test_best_eye_of_each_code_moves_smoothly(params, channel_db):
    link = Link(params, channel_db, phase_ps=0.0)
    tables = eye_tables(link)
    codes = np.arange(CTLE_CODES)
    taps = best_taps(tables["ratio"])
    level = tables["level_mv"][codes, taps]
    ratio = tables["ratio"][codes, taps]
    assert np.all(np.isfinite(ratio)) and np.all(level > 0)

    # a step to a neighbouring bit's eye moves the level by tens of per cent
    assert np.max(np.abs(np.diff(level))) < 0.12 * np.ptp(level)
    assert np.max(np.abs(np.diff(ratio))) < 0.2 * np.ptp(ratio)

    clocks = []
    for ctle, tap in zip(codes, taps):
        samples = link.eye_samples(int(ctle), int(tap))
        clocks.append(samples["phases"][samples["clock"]])
        assert abs(clocks[-1] - np.argmax(link.pulse("summer", int(ctle)))) <= 64
    assert np.max(np.abs(np.diff(clocks))) < 32


@pytest.mark.parametrize("table", [
    np.zeros(TAP_CODES),
    np.zeros((0, TAP_CODES)),
    np.zeros((CTLE_CODES, 0)),
    np.where(np.arange(CTLE_CODES * TAP_CODES).reshape(CTLE_CODES, TAP_CODES) == 300, np.nan, 1.0),
])
def test_pick_and_best_taps_refuse_a_garbled_table(table):
    with pytest.raises(ValueError):
        pick(table)
    with pytest.raises(ValueError):
        best_taps(table)


def test_tables_hold_every_code(tables):
    for name in ("height_mv", "level_mv", "ratio"):
        assert tables[name].shape == (CTLE_CODES, TAP_CODES)


def test_tables_agree_with_the_samples_at_the_clock(link, tables):
    ones = link.symbols > 0
    for ctle in (0, 7, 15):
        clocks = link.openings(ctle)["clock"]
        for tap in (0, 12, 31):
            samples = link.eye_samples(ctle, tap)
            centre = int(np.flatnonzero(samples["offsets_ps"] == 0)[0])
            paths = [samples[name][centre] for name in ("even", "odd")]
            openings = [values[ones].min() - values[~ones].max() for values in paths]
            levels = [values[ones].mean() for values in paths]
            assert samples["clock"] == clocks[tap]
            assert tables["height_mv"][ctle, tap] == pytest.approx(min(openings))
            assert tables["level_mv"][ctle, tap] == pytest.approx(np.mean(levels))
            assert tables["ratio"][ctle, tap] == pytest.approx(min(o / v for o, v in zip(openings, levels)))


def echo(params, gain):
    # a lossless channel with a copy of every bit two UI later, so h2 is gain times the 400 mV level
    flat = lossless(params, [copies((1.0, 0.0))] * CTLE_CODES)
    flat["channels"]["16"] = pack(0.5 * (1 + gain * np.exp(-2j * np.pi * frequencies() * 1250e-12)))
    return flat


@pytest.mark.parametrize("gain, tap2", [(0.05, 10), (-0.05, -10), (0.1, 20), (-0.03, -6)])
def test_best_second_tap_of_a_known_echo(params, gain, tap2):
    # every CTLE code alike and no h1, so the search rests on code 0 and tap 0 with the second tap that
    # matches h2 at 2 mV a code
    assert best(echo(params, gain), 16) == (0, 0, tap2)
    assert best(echo(params, gain), 16, two_taps=False) == (0, 0, 0)


def test_dead_second_tap_codes_tie_at_zero(params):
    # no h2 and no weight below code 4 of either sign: codes -3..3 tie and 0 wins
    dead = echo(params, 0.0)
    for name in ("tap2_mv", "tap2_mv_negative"):
        dead["summer"][name] = [0.0] * 4 + dead["summer"][name][4:]
    link = best_link(dead, 16)
    ratio = link.tables["ratio"][0, 0]
    assert np.all(ratio[TAP2_LIMIT - 3:TAP2_LIMIT + 4] == ratio[TAP2_LIMIT])
    assert link.best == (0, 0, 0)


def table_with(*peaks, value=2.0):
    table = np.ones((CTLE_CODES, TAP_CODES, 2 * TAP2_LIMIT + 1))
    for ctle, tap, tap2 in peaks:
        table[ctle, tap, tap2 + TAP2_LIMIT] = value
    return table


@pytest.mark.parametrize("peaks, wanted", [
    (((5, 3, 4), (5, 3, -4)), (5, 3, 4)),
    (((5, 3, -4), (5, 3, 4)), (5, 3, 4)),
    (((5, 3, -2), (5, 3, 4)), (5, 3, -2)),
    (((5, 3, 9), (5, 2, -20)), (5, 2, -20)),
    (((6, 0, 0), (5, 31, 31)), (5, 31, 31)),
    (((2, 7, -1), (2, 7, 1), (2, 7, 0)), (2, 7, 0)),
])
def test_pick_two_breaks_a_tie_by_the_smaller_codes(peaks, wanted):
    assert pick_two(table_with(*peaks)) == wanted
    assert pick_two(table_with(*reversed(peaks))) == wanted


def test_pick_two_takes_the_larger_value_over_the_tie_order():
    table = table_with((0, 0, 1))
    table[0, 0, -1 + TAP2_LIMIT] = 2.5
    assert pick_two(table) == (0, 0, -1)


@pytest.mark.parametrize("table", [
    np.ones((CTLE_CODES, TAP_CODES)),
    np.ones((CTLE_CODES, TAP_CODES, 2 * TAP2_LIMIT)),
    np.ones((0, TAP_CODES, 2 * TAP2_LIMIT + 1)),
    np.where(np.arange(CTLE_CODES * TAP_CODES * 63).reshape(CTLE_CODES, TAP_CODES, 63) == 999, np.nan, 1.0),
    np.where(np.arange(CTLE_CODES * TAP_CODES * 63).reshape(CTLE_CODES, TAP_CODES, 63) == 5, np.inf, 1.0),
])
def test_pick_two_refuses_a_garbled_table(table):
    with pytest.raises(ValueError):
        pick_two(table)


def test_two_tap_search_needs_the_second_tap(params):
    bare = copy.deepcopy(params)
    for key in ("tap2_mv", "tap2_mv_negative", "tap2_delay_ps", "tap2_tau_ps"):
        del bare["summer"][key]
    with pytest.raises(ParamsError, match="tap2"):
        best_link(bare, 16)
    assert best_link(bare, 16, two_taps=False).best == best_link(params, 16, two_taps=False).best


def brute_force(link, ctle, tap, tap2):
    # the two-tap figures from every bit at every phase, as openings() forms them for one tap
    phases, even, odd = link._eye_arrays(ctle)
    centre, reach = link._windows()
    ones = link.symbols > 0
    paths = link._less_taps(even[reach], odd[reach], tap, tap2=tap2)
    openings = [values[:, ones].min(axis=1) - values[:, ~ones].max(axis=1) for values in paths]
    clock = eye_centre(np.minimum(*openings), centre.start - reach.start, centre.stop - 1 - reach.start)
    levels = [values[clock, ones].mean() for values in paths]
    return (reach.start + clock, min(opening[clock] for opening in openings), np.mean(levels),
            min(opening[clock] / level for opening, level in zip(openings, levels)))


@pytest.mark.parametrize("channel_db", [6, 16])
def test_class_search_is_exact(params, channel_db):
    link = Link(params, channel_db, phase_ps=0.0)
    tables = eye_tables_two(link)
    for ctle in (0, 9, 15):
        table = link.openings_two(ctle)
        for tap in (0, 5, 31):
            for tap2 in (-31, -7, 0, 3, 31):
                clock, height, level, ratio = brute_force(link, ctle, tap, tap2)
                column = tap2 + TAP2_LIMIT
                assert table["clock"][tap, column] == clock
                assert table["height_mv"][tap, column] == height
                assert tables["level_mv"][ctle, tap, column] == pytest.approx(level, rel=1e-12)
                assert tables["ratio"][ctle, tap, column] == pytest.approx(ratio, rel=1e-12)
                eye = link.eye_samples(ctle, tap, tap2=tap2)
                assert eye["clock"] == clock


def test_one_tap_search_is_the_two_tap_tables_at_zero(params):
    one = best_link(params, 16, two_taps=False)
    two = best_link(params, 16)
    assert one.tables["ratio"].shape == (CTLE_CODES, TAP_CODES)
    assert two.tables["ratio"].shape == (CTLE_CODES, TAP_CODES, 2 * TAP2_LIMIT + 1)
    assert np.array_equal(one.tables["height_mv"], two.tables["height_mv"][:, :, TAP2_LIMIT])
    assert one.tables["ratio"] == pytest.approx(two.tables["ratio"][:, :, TAP2_LIMIT], rel=1e-12)
    assert one.best == (*pick(one.tables["ratio"]), 0)
    assert two.tables["ratio"][two.best[0], two.best[1], two.best[2] + TAP2_LIMIT] >= np.max(one.tables["ratio"])
