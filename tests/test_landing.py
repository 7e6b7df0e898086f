import numpy as np
import pytest

from model.landing import fit, land, misses, peak_offset_code, target_fine, thresholds


class LinearDetector:
    """A detector whose threshold code reads its level in mV, with no offset."""

    comparator_offset_mv = 0.0

    def threshold_mv(self, code):
        return float(code)

    def code_of(self, level_mv):
        return int(np.clip(np.floor(level_mv), 0, 255))


def corner_levels(trim, best_codes, gain=1.0):
    # the Nyquist band rises 1.25 times a code, from a low band of 100 codes
    nyquist = 10.0 * gain * 1.25 ** np.arange(16)
    # the best tap is 0 at every code but the best one, where it is 2
    channels = {}
    for k, (db, best) in enumerate(best_codes.items()):
        ratio = np.zeros((16, 32))
        ratio[:, 0] = 1.0
        ratio[best, 2] = 2.0
        channels[db] = {"best": (best, 2), "nyquist_mv": nyquist / 1.3 ** k, "low_mv": 100.5, "ratio": ratio}
    return {"corner": "made", "trim": trim, "offset": 0.0, "peak_offset": 0, "detector": LinearDetector(),
            "channels": channels}


def test_target_in_fine_steps_with_each_correction():
    assert target_fine(20) == 320
    assert target_fine(20, peak_offset=8, slope=-67) == 320 - 33
    assert target_fine(20, peak_offset=-8, slope=-67) == 320 + 34
    assert target_fine(20, trim=11, corner=16) == 320 + 48
    assert target_fine(20, trim=5, corner=16) == 320 - 48
    assert target_fine(20, trim=5, corner=-16) == 320 + 48
    assert target_fine(20, trim=8, peak_offset=4, corner=16, slope=0) == 320 + 4
    assert target_fine(1, trim=0, corner=127) == 0
    for arguments in ((0,), (64,), (20, 9), (20, 0, 16), (20, 0, 8, 128)):
        with pytest.raises(ValueError):
            target_fine(*arguments)


def test_thresholds_with_the_loss_term_either_sign_and_at_the_limits():
    assert thresholds(100, 40, 8, slope=0) == (141, 109)
    # N t adds to P r before the window: (100 * 640 + 50 * 64) * 72 / 32768
    assert thresholds(100, 40, 8, loss=64, nyquist=50, slope=0) == (148, 115)
    assert thresholds(100, 40, 8, loss=-64, nyquist=50, slope=0) == (134, 104)
    assert thresholds(10, 1, 8, loss=-128, nyquist=255, slope=0) == (0, 0)
    assert thresholds(255, 63, 15, loss=127, nyquist=255, slope=0) == (255, 255)
    for arguments in ({"loss": 128}, {"loss": -129}, {"nyquist": 256}, {"nyquist": -1}):
        with pytest.raises(ValueError):
            thresholds(100, 40, 8, **arguments)


def test_peak_offset_in_sixteenths_held_within_half_a_code():
    assert peak_offset_code(0.25) == 4
    assert peak_offset_code(-0.25) == -4
    assert peak_offset_code(0.9) == 8 and peak_offset_code(-0.9) == -8


def test_landing_follows_the_target_and_the_loss_term():
    levels = corner_levels(8, {6: 5, 10: 7})
    # thresholds 46..67 codes: the first channel reads 47.7 at code 7, the second 45.9 at code 8 and 57.3 at 9
    rows = land(levels, 18, 12)
    assert [(rows[db]["thr_lo"], rows[db]["thr_hi"]) for db in (6, 10)] == [(46, 67), (46, 67)]
    assert [rows[db]["landed"] for db in (6, 10)] == [7, 9]
    assert misses([levels], 18, 12) == [(2, -2), (2, -2)]

    # the loss term moves the target by N t: 36 codes at -64/512 give 42..61, 47 codes at +64/512 give 50..74
    lower = land(levels, 18, 12, loss=-64)
    assert (lower[10]["nyquist"], lower[10]["thr_lo"], lower[10]["thr_hi"], lower[10]["landed"]) == (36, 42, 61, 8)
    higher = land(levels, 18, 12, loss=64)
    assert (higher[6]["nyquist"], higher[6]["thr_lo"], higher[6]["thr_hi"], higher[6]["landed"]) == (47, 50, 74, 8)


def test_fit_lands_two_corners_of_different_trim():
    # the second corner reads its band-pass trim 6 codes lower and wants codes 2 lower
    corners = [corner_levels(8, {6: 6, 10: 7}), corner_levels(2, {6: 4, 10: 5}, gain=1.0)]
    found = fit(corners, 12, ratios=range(8, 40), corner_terms=range(-32, 33, 4), loss_terms=range(-32, 33, 8))
    assert found["worst"] == 0
    assert found["corner"] > 0
    assert found["outside"] == 0
    assert misses(corners, found["ratio"], 12, found["corner"], found["loss"]) == [(0, 0)] * 4


def two_tap_levels(best_codes, taps_elsewhere):
    # the one-tap corner with three-dimensional tables: best taps (2, -3) at the best code and taps_elsewhere
    # (first tap, second tap) at every other code
    levels = corner_levels(8, best_codes)
    for db, channel in levels["channels"].items():
        best = channel["best"][0]
        ratio = np.zeros((16, 32, 63))
        ratio[:, taps_elsewhere[0], taps_elsewhere[1] + 31] = 1.0
        ratio[best, 2, -3 + 31] = 2.0
        channel.update(best=(best, 2, -3), ratio=ratio)
    return levels


@pytest.mark.parametrize("taps_elsewhere, miss", [((2, 1), 4), ((7, -2), 5), ((0, -3), -2), ((2, -3), 0)])
def test_two_tap_miss_is_the_larger_of_the_two_taps(taps_elsewhere, miss):
    levels = two_tap_levels({6: 5, 10: 7}, taps_elsewhere)
    assert misses([levels], 18, 12) == [(2, miss), (2, miss)]
    # landed on the best code, both taps are the best
    assert misses([two_tap_levels({6: 7, 10: 9}, taps_elsewhere)], 18, 12) == [(0, 0), (0, 0)]
