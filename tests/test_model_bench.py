import copy

import numpy as np
import pytest

from model.bench import (THRESHOLD_FULL_SCALE, compression_point_mv, detector_code, dlev_full_scale_mv, model_rows,
                         report_lines, state_shift_pct, target)
from model.nominal import nominal_params
from model.search import best_link

# output of a chain whose gain falls as 1 / sqrt(1 + (x / a)^2) is 1 dB down at 0.45351 a
ONE_DB_POINT = np.sqrt(10 ** 0.1 - 1) * 10 ** (-1 / 20)


def softened(positive_mv, negative_mv):
    linear = np.linspace(-800.0, 800.0, 2001)
    corner = np.where(linear > 0, positive_mv, negative_mv)
    return {"linear_mv": linear.tolist(), "actual_mv": (linear / np.sqrt(1 + (linear / corner) ** 2)).tolist()}


@pytest.fixture(scope="module")
def params():
    params = nominal_params()
    params["summer"]["compression"] = softened(900.0, 900.0)
    return params


@pytest.fixture(scope="module")
def best(params):
    # 6 dB (4, 2, 6) and 16 dB (9, 2, 8) with two taps, 6 dB (4, 2) and 16 dB (10, 0) with one
    return {db: best_link(params, db).best for db in (6, 16)}


@pytest.fixture(scope="module")
def best_one(params):
    return {db: best_link(params, db, two_taps=False).best for db in (6, 16)}


def settled_tones():
    # the codes that a settled successive approximation reads from the nominal tone at trims 7 to 9
    levels = {trim: detector_code(nominal_params(), 16, trim, 0.0, source="tone") for trim in (7, 8, 9)}
    return {str(trim): int(np.ceil(level)) - 1 for trim, level in levels.items()}


SETTLED_TONES = settled_tones()


def trained_codes(best, ctle_offsets, words=(3000, 3100), resume=(21, 21), tap2_offsets=(0, 0), readings=None):
    trained = {}
    for (db, (ctle, tap, tap2)), offset, count, resumed, tap2_offset in zip(best.items(), ctle_offsets, words,
                                                                            resume, tap2_offsets):
        idle = {"resume_words": resumed, "resume_errors": 0, "resume_bits": 16000, "checker_errors": 0}
        trained[db] = {"ctle": ctle + offset, "tap": tap, "tap2": tap2 + tap2_offset, "tap2_off": False, "dlev": 40,
                       "trim": 8, "words": count, "ratio": 40, "band": 8, "slope": -67, "peak_offset": 0,
                       "tilt_corner": 16, "tilt_loss": 0,
                       "state_words": {"wake": 95, "calibrate": 1928, "ctle": 403, "tap": 1202},
                       "idle": {"prbs": dict(idle), "zero": dict(idle, resume_bits=15984)},
                       "tone_readings": dict(SETTLED_TONES if readings is None else readings[db])}
    return trained


def one_tap_codes(best_one, ctle_offsets=(0, 0), words=(2500, 2600), readings=None):
    trained = {}
    for (db, (ctle, tap, _)), offset, count in zip(best_one.items(), ctle_offsets, words):
        trained[db] = {"ctle": ctle + offset, "tap": tap, "tap2": 0, "tap2_off": True, "words": count,
                       "state_words": {"wake": 95, "calibrate": 1928, "ctle": 403, "tap": 70},
                       "tone_readings": dict(SETTLED_TONES if readings is None else readings[db])}
    return trained


def shifted_tones(shift):
    return {trim: code + shift.get(trim, 0) for trim, code in SETTLED_TONES.items()}


def test_tone_reading_error_is_the_largest_of_every_channel_and_mode(params, best, best_one):
    assert model_rows(params, trained_codes(best, (0, 0)), one_tap_codes(best_one))[0]["tone_reading_error_codes"] == 0
    # a reading 3 codes low in one place and 1 code high in another, in either mode and channel order
    cases = (({6: shifted_tones({"8": -3}), 16: shifted_tones({"9": 1})}, None),
             ({6: shifted_tones({"7": 1}), 16: shifted_tones({"8": -3})}, None),
             (None, {6: shifted_tones({"9": 1}), 16: shifted_tones({"7": -3})}),
             (None, {6: shifted_tones({"8": -3}), 16: shifted_tones({"8": 1})}))
    for two, one in cases:
        figures, _, _ = model_rows(params, trained_codes(best, (0, 0), readings=two),
                                   one_tap_codes(best_one, readings=one))
        assert figures["tone_reading_error_codes"] == 3


def test_rows_without_tone_readings_fail(params, best, best_one):
    trained = trained_codes(best, (0, 0))
    del trained[16]["tone_readings"]
    with pytest.raises(ValueError, match="tone readings"):
        model_rows(params, trained, one_tap_codes(best_one))
    one = one_tap_codes(best_one)
    one[6]["tone_readings"] = {}
    with pytest.raises(ValueError, match="tone readings"):
        model_rows(params, trained_codes(best, (0, 0)), one)


def test_compression_point_of_a_known_curve_either_side():
    for positive, negative in ((400.0, 300.0), (300.0, 400.0)):
        point, reached = compression_point_mv({"summer": {"compression": softened(positive, negative)}})
        assert reached
        assert point == pytest.approx(ONE_DB_POINT * 300.0, rel=1e-3)


def test_compression_beyond_the_sweep_is_a_lower_bound():
    point, reached = compression_point_mv({"summer": {"compression": softened(5000.0, 5000.0)}})
    assert not reached
    assert point == pytest.approx(800.0 / np.sqrt(1 + 0.16 ** 2), rel=1e-6)


def test_missing_or_one_sided_compression_fails():
    with pytest.raises(ValueError, match="compression"):
        compression_point_mv({"summer": {}})
    curve = softened(400.0, 400.0)
    curve["actual_mv"] = [x for x, y in zip(curve["actual_mv"], curve["linear_mv"]) if y >= 0]
    curve["linear_mv"] = [y for y in curve["linear_mv"] if y >= 0]
    with pytest.raises(ValueError, match="side"):
        compression_point_mv({"summer": {"compression": curve}})


def test_dlev_full_scale_at_the_summer_output():
    params = nominal_params()
    assert dlev_full_scale_mv(params) == pytest.approx(0.9 * 189.0)
    params["slicer"]["offset_mv"] = 2.0
    assert dlev_full_scale_mv(params) == pytest.approx(0.9 * 189.0 + 2.0)


def test_detector_code_of_a_constant_squarer():
    params = nominal_params()
    for name, level in (("squarer_lp", 150.0), ("squarer_bp", 90.0)):
        curve = params["detector"][name]
        curve["vout_mv"] = [level] * len(curve["vin_mv"])
    params["detector"]["vdac_offset_mv"] = 10.0
    params["detector"]["vdac_gain"] = 0.8
    params["slicer"]["offset_mv"] = 2.0
    scale = 256 / (0.8 * 300.0)
    assert detector_code(params, 16, trim=8, phase_ps=0.0) == pytest.approx((150.0 - 12.0) * scale, rel=1e-3)
    tone = detector_code(params, 16, trim=8, phase_ps=0.0, source="tone")
    assert tone == pytest.approx((90.0 - 12.0) * scale, rel=1e-3)
    band = detector_code(params, 16, trim=8, phase_ps=0.0, source="bandpass")
    assert band == pytest.approx((90.0 - 12.0) * scale, rel=1e-3)
    with pytest.raises(ValueError, match="source"):
        detector_code(params, 16, trim=8, phase_ps=0.0, source="band")


def test_target_as_det_cal_applies_it():
    codes = {"ratio": 40, "band": 8, "slope": -34, "peak_offset": 0, "trim": 8, "tilt_corner": 0, "tilt_loss": 0}
    assert target(codes) == (1.25, 0.0, 0.125)
    ratio, loss, band = target(dict(codes, peak_offset=8))
    assert band == 0.125 and loss == 0.0
    assert ratio == pytest.approx((640 - 17) / 512)
    assert target(dict(codes, peak_offset=-8))[0] == pytest.approx((640 + 17) / 512)

    # the corner term acts on the trim position from code 8, in either direction and with either sign
    assert target(dict(codes, trim=5, tilt_corner=16))[0] == pytest.approx((640 - 48) / 512)
    assert target(dict(codes, trim=11, tilt_corner=16))[0] == pytest.approx((640 + 48) / 512)
    assert target(dict(codes, trim=11, tilt_corner=-16))[0] == pytest.approx((640 - 48) / 512)
    assert target(dict(codes, tilt_loss=-8))[1] == pytest.approx(-8 / 512)
    for key in ("tilt_corner", "tilt_loss", "peak_offset"):
        garbled = dict(codes)
        del garbled[key]
        with pytest.raises(ValueError, match=key):
            target(garbled)


def test_rows_take_the_worst_channel_in_either_order(params, best, best_one):
    for offsets, words, resume in (((0, -2), (3000, 3100), (21, 24)), ((-2, 0), (3100, 3000), (24, 21))):
        figures, channels, one_tap = model_rows(params, trained_codes(best, offsets, words, resume),
                                                one_tap_codes(best_one, offsets[::-1], [w - 500 for w in words]))
        assert figures["ctle_code_error"] == 2 and figures["tap_code_error"] == 0
        assert figures["ctle_code_error_one_tap"] == 2 and figures["tap_code_error_one_tap"] == 0
        assert figures["adapt_words"] == 3100 and figures["adapt_words_one_tap"] == 2600
        assert figures["resume_words"] == 24 and figures["resume_words_zero"] == 24
        assert figures["resume_bits"] == 16000 and figures["resume_bits_zero"] == 15984
        assert figures["resume_errors"] == 0

        levels = [result["adapted"]["level_mv"] for result in channels.values()]
        assert figures["data_level_min_mv"] == pytest.approx(min(levels))
        assert figures["data_level_max_mv"] == pytest.approx(max(levels))
        assert min(levels) < max(levels)
        assert figures["compression_ratio"] == pytest.approx(ONE_DB_POINT * 900.0 / max(levels))
        assert figures["dlev_headroom"] == pytest.approx(0.9 * 189.0 / max(levels))
        assert figures["tap_spare_codes"] == 31 - 2
        assert figures["tap2_spare_codes"] == 31 - 8

        # trim 8 leaves the corner term out, so the thresholds are P r (1 + d)
        powers = [result["low_band_code"] for result in channels.values()]
        assert figures["thr_headroom_pct"] == pytest.approx(100 * max(powers) * 1.25 * 1.125 / THRESHOLD_FULL_SCALE)
        for db, (ctle, tap, tap2) in best.items():
            assert (channels[db]["best"]["ctle"], channels[db]["best"]["tap"], channels[db]["best"]["tap2"]) == \
                (ctle, tap, tap2)
        for db, (ctle, tap, _) in best_one.items():
            assert (one_tap[db]["best"]["ctle"], one_tap[db]["best"]["tap"], one_tap[db]["best"]["tap2"]) == \
                (ctle, tap, 0)


def test_tap_error_is_the_larger_miss_of_the_two_taps_either_order(params, best, best_one):
    # the second tap 3 codes off on one channel, the first tap 1 code off on the other
    for first, second in ((6, 16), (16, 6)):
        trained = trained_codes(best, (0, 0), tap2_offsets=(-3, 0) if first == 6 else (0, -3))
        trained[second]["tap"] += 1
        one = one_tap_codes(best_one)
        one[first]["tap"] += 4
        figures, channels, _ = model_rows(params, trained, one)
        assert figures["tap_code_error"] == 3 and figures["tap_code_error_one_tap"] == 4
        assert channels[first]["adapted"]["tap2"] == channels[first]["best"]["tap2"] - 3


def test_spare_codes_take_the_largest_best_tap_of_either_mode(params, best_one):
    # a first tap of 9 mV (code 3 at 3 mV) and no second post-cursor: the largest best tap comes from either mode
    figures, _, _ = model_rows(params, trained_codes({6: (4, 2, 6), 16: (9, 2, 8)}, (0, 0)), one_tap_codes(best_one))
    assert figures["tap_spare_codes"] == 29


def test_rows_refuse_codes_of_the_wrong_mode(params, best, best_one):
    one = one_tap_codes(best_one)
    one[16]["tap2"] = 1
    with pytest.raises(ValueError, match="one-tap codes of the 16 dB channel left tap2 at 1"):
        model_rows(params, trained_codes(best, (0, 0)), one)
    for codes, label in ((trained_codes(best, (0, 0)), "two-tap"), (one_tap_codes(best_one), "one-tap")):
        codes[6]["tap2_off"] = not codes[6]["tap2_off"]
        arguments = ((codes, one_tap_codes(best_one)) if label == "two-tap" else (trained_codes(best, (0, 0)), codes))
        with pytest.raises(ValueError, match=f"{label} codes of the 6 dB channel were trained with tap2_off"):
            model_rows(params, *arguments)
    two = trained_codes(best, (0, 0))
    del two[6]["tap2"]
    with pytest.raises(ValueError, match="hold no tap2"):
        model_rows(params, two, one_tap_codes(best_one))
    with pytest.raises(ValueError, match="one-tap channels"):
        model_rows(params, trained_codes(best, (0, 0)), {6: one_tap_codes(best_one)[6]})
    bare = copy.deepcopy(params)
    del bare["summer"]["tap2_mv"]
    with pytest.raises(ValueError, match="tap2"):
        model_rows(bare, trained_codes(best, (0, 0)), one_tap_codes(best_one))


def test_rows_without_the_logic_idle_figures_fail(params, best, best_one):
    trained = trained_codes(best, (0, 0))
    del trained[16]["idle"]
    with pytest.raises(ValueError, match="16 dB channel hold no idle prbs"):
        model_rows(params, trained, one_tap_codes(best_one))
    trained = trained_codes(best, (0, 0))
    del trained[6]["idle"]["zero"]["resume_bits"]
    with pytest.raises(ValueError, match="idle zero resume_bits"):
        model_rows(params, trained, one_tap_codes(best_one))


def test_rows_without_the_target_or_compression_fail(params, best, best_one):
    trained = trained_codes(best, (0, 0))
    del trained[6]["ratio"]
    with pytest.raises(ValueError, match="ratio"):
        model_rows(params, trained, one_tap_codes(best_one))
    trained = trained_codes(best, (0, 0))
    del trained[16]["state_words"]["ctle"]
    with pytest.raises(ValueError, match="words of ctle"):
        model_rows(params, trained, one_tap_codes(best_one))
    bare = copy.deepcopy(params)
    del bare["summer"]["compression"]
    with pytest.raises(ValueError, match="compression"):
        model_rows(bare, trained_codes(best, (0, 0)), one_tap_codes(best_one))
    with pytest.raises(ValueError, match="no trained"):
        model_rows(params, {}, {})


def test_log_names_every_channel_and_the_best_taps(params, best, best_one):
    _, channels, one_tap = model_rows(params, trained_codes(best, (0, 0)), one_tap_codes(best_one))
    text = "\n".join(report_lines(params, channels, one_tap))
    for db in (6, 16):
        assert f"channel {db} dB" in text
    assert text.count("two taps best taps at ctle 0..15 by ratio") == 2 and text.count("clock tone") == 2
    assert text.count("one tap  best taps at ctle 0..15 by ratio") == 2
    assert text.count("best by opening") == 4 and text.count("adapted  ") == 4
    assert "far end zero: resumed at word 21, 0 errors in 15984 bits" in text
    assert "worst over the channels 6, 16 dB" in text
    assert "lower bound" not in text
    assert text.count("  6 dB  landed") == 2 and text.count(" 16 dB  landed") == 2
    assert "  6 dB  landed  4/ 2/ +6 best  4/ 2/ +6" in text and " 16 dB  landed 10/ 0/ +0 best 10/ 0/ +0" in text
    assert "  6 dB     95  1928   403  1202   3000" in text and "  6 dB     95  1928   403    70   2500" in text


def test_state_shift_of_known_eyes_either_order():
    data = {"height_mv": 200.0, "margin_mv": 100.0}
    shift = state_shift_pct(data, {"height_mv": 210.0, "margin_mv": 90.0})
    assert shift == pytest.approx({"height_mv": 5.0, "margin_mv": 10.0, "largest": 10.0})
    shift = state_shift_pct(data, {"height_mv": 170.0, "margin_mv": 98.0})
    assert shift == pytest.approx({"height_mv": 15.0, "margin_mv": 2.0, "largest": 15.0})
    # the change is taken against the data state
    assert state_shift_pct({"height_mv": 210.0, "margin_mv": 90.0}, data)["height_mv"] == pytest.approx(100 / 21)
    with pytest.raises(ValueError, match="margin_mv is zero"):
        state_shift_pct({"height_mv": 200.0, "margin_mv": 0.0}, data)
    with pytest.raises(KeyError):
        state_shift_pct(data, {"height_mv": 200.0})


def awake_louder(params, scales):
    # the awake CTLE louder by a known factor at some codes, and a chain that never compresses
    louder = copy.deepcopy(params)
    for code, scale in scales.items():
        entry = louder["ctle"]["codes_training"][code]
        entry["re"] = [scale * x for x in entry["re"]]
        entry["im"] = [scale * x for x in entry["im"]]
    straight = np.linspace(-2000.0, 2000.0, 81).tolist()
    louder["summer"]["compression"] = {"linear_mv": straight, "actual_mv": straight}
    return louder


def test_rows_take_the_largest_state_shift_in_either_order(params, best, best_one):
    # at both taps 0 with no slicer offset the eye scales with the CTLE, so height and margin move by the factor
    codes = {6: 10, 16: 13}
    for scales, expected in (({10: 1.1, 13: 0.8}, 20.0), ({10: 0.75, 13: 1.05}, 25.0)):
        trained = trained_codes(best, (0, 0))
        for db, code in codes.items():
            trained[db].update(ctle=code, tap=0, tap2=0)
        figures, channels, one_tap = model_rows(awake_louder(params, scales), trained, one_tap_codes(best_one))
        for db, code in codes.items():
            shift = channels[db]["state_shift"]
            assert shift["height_mv"] == pytest.approx(100 * abs(scales[code] - 1), rel=1e-3)
            assert shift["margin_mv"] == pytest.approx(100 * abs(scales[code] - 1), rel=1e-3)
        assert figures["eye_state_shift_pct"] == pytest.approx(expected, rel=1e-3)
        text = "\n".join(report_lines(params, channels, one_tap))
        assert text.count("detector awake (training)") == 2 and text.count("awake against asleep") == 2
