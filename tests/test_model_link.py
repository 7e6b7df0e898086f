import copy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import eye as measure
from model.bench import idle_case, word_errors
from model.detector import Detector
from model.link import Link
from model.nominal import nominal_params
from model.params import ParamsError, frequencies, pack, validate
from model.search import best_link


@pytest.fixture(scope="module")
def params():
    return nominal_params()


@pytest.fixture(scope="module")
def link(params):
    return best_link(params, 16, seed=1, two_taps=False)


def test_step_returns_the_binding_fields(params):
    link = Link(params, 16, seed=1, phase_ps=200.0)
    out = link.step(ctle=7, tap=0, dlev=20, trim=8, tone=0, lf=0, thr_hi=200, thr_lo=100, pd=0)
    for key in ("d_e", "d_o", "e_e", "e_o", "sent"):
        assert isinstance(out[key], int)
    assert all(0 <= out[key] < 256 for key in ("d_e", "d_o", "e_e", "e_o"))
    assert 0 <= out["sent"] < 1 << 16
    assert out["det_hi"] in (0, 1) and out["det_lo"] in (0, 1)


def test_sent_bits_follow_prbs7(params):
    from channel.source import prbs7
    link = Link(params, 16, seed=1, phase_ps=200.0)
    bits = prbs7(64, 1)
    for word in range(4):
        sent = link.step()["sent"]
        assert [(sent >> i) & 1 for i in range(16)] == bits[16 * word:16 * word + 16]


def test_best_codes_are_error_free(link):
    ctle, tap, _ = link.best
    errors = sum(word_errors(link.step(ctle=ctle, tap=tap)) for _ in range(200))
    assert errors == 0


def test_eye_at_best_codes(link):
    ctle, tap, _ = link.best
    eye = link.eye(ctle, tap)
    assert eye["height_mv"] > 0
    assert 0 < eye["width_ui"] <= 1
    assert 0 < eye["margin_mv"] <= eye["height_mv"] / 2 + 1e-9
    assert eye["height_mv"] / 2 < eye["level_mv"]
    assert 0 <= eye["phase_ps"] < 1250
    assert link.clock_phase_ps(ctle, tap) == pytest.approx(eye["phase_ps"])
    assert link.clock_phase == pytest.approx(eye["phase_ps"])


def test_tables_match_single_eyes(link):
    for ctle in (0, 9, 15):
        table = link.openings(ctle)
        for tap in (0, 13, 31):
            eye = link.eye(ctle, tap)
            samples = link.eye_samples(ctle, tap)
            centre = int(np.flatnonzero(samples["offsets_ps"] == 0)[0])
            at_clock = min(measure.openings(samples["even"][centre], link.symbols)[0],
                           measure.openings(samples["odd"][centre], link.symbols)[0])
            assert samples["clock"] == table["clock"][tap]
            assert table["height_mv"][tap] == pytest.approx(at_clock)
            assert table["height_mv"][tap] <= eye["height_mv"] + 1e-9
            assert table["level_mv"][tap] == pytest.approx(eye["level_mv"])
    assert np.array_equal(link.tables["height_mv"][9], link.heights(9))


def test_unsearched_link_has_no_best(params):
    link = Link(params, 16, seed=1)
    assert link.best is None and link.tables is None
    assert link.clock_phase == pytest.approx(link.eye(8, 0)["phase_ps"])
    with pytest.raises(ValueError, match="no codes"):
        link.clock_phase_ps()


def flat_params(params):
    # a lossless channel into flat blocks: every bit is a 400 mV trapezoid with no intersymbol interference
    flat = copy.deepcopy(params)
    half = {"re": [0.5] * len(params["summer"]["main"]["re"]), "im": [0.0] * len(params["summer"]["main"]["re"])}
    one = {"re": [1.0] * len(half["re"]), "im": [0.0] * len(half["re"])}
    flat["channels"] = {"16": half}
    flat["ctle"]["codes"] = [one] * 16
    flat["ctle"]["codes_training"] = [one] * 16
    flat["summer"]["main"] = one
    flat["summer"]["main_training"] = one
    flat["summer"].pop("compression", None)
    return flat


def awake_scaled(params, scale):
    # the flat link with the CTLE as loaded in training scaled, the data state left flat
    flat = flat_params(params)
    flat["ctle"]["codes_training"] = [{"re": [scale] * len(entry["re"]), "im": [0.0] * len(entry["re"])}
                                      for entry in flat["ctle"]["codes"]]
    return flat


def test_eye_reads_the_state_it_is_given(params):
    link = Link(awake_scaled(params, 0.25), 16, phase_ps=0.0)
    for state, level in (("data", 400.0), ("training", 100.0)):
        eye = link.eye(4, 0, state=state)
        assert eye["level_mv"] == pytest.approx(level, rel=0.01)
        assert eye["height_mv"] == pytest.approx(2 * level, rel=0.01)
    assert link.eye(4, 0)["level_mv"] == pytest.approx(400.0, rel=0.01)
    with pytest.raises(ValueError, match="detector state"):
        link.eye(4, 0, state="asleep")


def test_step_runs_in_the_link_state(params):
    # dLev code 60 puts the error slicer at 162 mV, between the awake (100 mV) and the asleep (400 mV) data
    flat = awake_scaled(params, 0.25)
    for state, ones_above in (("training", 0), ("data", 1)):
        link = Link(flat, 16, seed=1, phase_ps=0.0, state=state)
        for _ in range(8):
            out = link.step(ctle=4, tap=0, dlev=60)
        assert out["d_e"] == out["sent_e"] and out["d_o"] == out["sent_o"]
        expected = (out["sent_e"], out["sent_o"]) if ones_above else (0, 0)
        assert (out["e_e"], out["e_o"]) == expected
    link = Link(flat, 16, seed=1, phase_ps=0.0, state="training")
    for _ in range(4):
        link.step(ctle=4, tap=0, dlev=60)
    link.set_state("data")
    out = link.step(ctle=4, tap=0, dlev=60)
    assert (out["e_e"], out["e_o"]) == (out["sent_e"], out["sent_o"])
    with pytest.raises(ValueError, match="detector state"):
        link.set_state("asleep")


def test_ratio_of_a_flat_channel(params):
    link = Link(flat_params(params), 16, phase_ps=0.0)
    table = link.openings(4)
    weights = np.asarray(params["summer"]["tap_mv"])
    assert table["level_mv"] == pytest.approx(np.full(32, 400.0), rel=0.01)
    assert table["ratio"] == pytest.approx(2 * (1 - weights / 400.0), rel=0.01)
    assert table["height_mv"] == pytest.approx(2 * (400.0 - weights), rel=0.01)


def test_ratio_ignores_gain(params):
    louder = copy.deepcopy(params)
    for entry in louder["ctle"]["codes"]:
        entry["re"] = [1.5 * x for x in entry["re"]]
        entry["im"] = [1.5 * x for x in entry["im"]]
    link = Link(params, 16, phase_ps=0.0)
    other = Link(louder, 16, phase_ps=0.0)
    for ctle in (3, 12):
        table, scaled = link.openings(ctle), other.openings(ctle)
        assert scaled["ratio"][0] == pytest.approx(table["ratio"][0], rel=1e-6)
        assert scaled["height_mv"][0] == pytest.approx(1.5 * table["height_mv"][0], rel=1e-6)
        assert scaled["level_mv"][0] == pytest.approx(1.5 * table["level_mv"][0], rel=1e-6)


def test_no_equalisation_closes_the_long_channel(link):
    assert link.eye(0, 0)["height_mv"] < link.eye(*link.best[:2])["height_mv"]


def test_wrong_tap_sign_costs_eye(params):
    flipped = nominal_params()
    flipped["summer"]["tap_mv"] = [-x for x in flipped["summer"]["tap_mv"]]
    link = Link(params, 16, phase_ps=0.0)
    other = Link(flipped, 16, phase_ps=0.0)
    assert link.eye(2, 20)["height_mv"] > link.eye(2, 0)["height_mv"] + 30
    assert other.eye(2, 20)["height_mv"] < link.eye(2, 0)["height_mv"] - 30


def test_idle_holds_then_wakes(params, link):
    ctle, tap, _ = link.best
    local = Link(params, 16, seed=1, phase_ps=link.clock_phase)
    for _ in range(10):
        last = local.step(ctle=ctle, tap=tap)
    held = [local.step(ctle=ctle, tap=tap, pd=1) for _ in range(5)]
    assert all(out["d_e"] in (0, 255) and out["d_o"] in (0, 255) for out in held)
    assert held[0]["d_e"] == (255 if last["d_e"] & 0x80 else 0)
    errors = [word_errors(local.step(ctle=ctle, tap=tap)) for _ in range(40)]
    wake_words = int(params["wake_ns"] / 10)
    assert sum(errors[:wake_words]) > 0
    assert sum(errors[wake_words + 1:]) == 0


def test_detector_follows_thresholds_and_trim(params):
    link = Link(params, 10, phase_ps=0.0)
    for _ in range(100):
        out = link.step(ctle=7, tone=1, trim=8, thr_hi=1, thr_lo=1)
    centred = link.detector.level_mv
    assert out["det_hi"] == 1 and out["det_lo"] == 0
    # the decision on the new codes is taken at the next edge and reaches the logic one word later
    out = link.step(ctle=7, tone=1, trim=8, thr_hi=255, thr_lo=255)
    assert out["det_hi"] == 1 and out["det_lo"] == 0
    out = link.step(ctle=7, tone=1, trim=8, thr_hi=255, thr_lo=255)
    assert out["det_hi"] == 0 and out["det_lo"] == 1
    for _ in range(100):
        link.step(ctle=7, tone=1, trim=0)
    assert link.detector.level_mv < 0.8 * centred


def test_nyquist_power_rises_with_ctle_code(params):
    levels = []
    for code in (2, 12):
        link = Link(params, 16, phase_ps=0.0)
        for _ in range(60):
            link.step(ctle=code, trim=8)
        levels.append(link.detector.level_mv)
    assert levels[1] > 1.5 * levels[0]


def test_constant_one_idle_droops(params, link):
    codes = {"ctle": link.best[0], "tap": link.best[1]}
    balanced = idle_case(params, 16, codes, "prbs", idle_us=30, resume_words=50, phase_ps=link.clock_phase)
    ones = idle_case(params, 16, codes, "ones", idle_us=30, resume_words=50, phase_ps=link.clock_phase)
    assert balanced["resume_errors"] == 0 and balanced["resume_words"] <= 32
    assert ones["resume_words"] > balanced["resume_words"]


def test_bad_codes_and_channel_fail(params, link):
    with pytest.raises(ValueError, match="tap"):
        link.step(tap=32)
    with pytest.raises(ValueError, match="dlev"):
        link.step(dlev=64)
    with pytest.raises(ParamsError, match="7 dB"):
        Link(params, 7)


def test_characterise_without_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "model.characterise", str(tmp_path)],
                            cwd=Path(__file__).parent.parent, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_" in result.stderr


def test_idle_that_never_recovers_still_counts(params, link):
    codes = {"ctle": link.best[0], "tap": link.best[1]}
    case = idle_case(params, 16, codes, "ones", idle_us=30, resume_words=50, phase_ps=link.clock_phase,
                     search_words=0)
    assert case["resume_words"] == int(params["wake_ns"] / 10) + 1
    assert case["resume_errors"] > 0 and case["resume_bits"] == 800


def echo_params(params, gain, delay_ui=2):
    # the flat link with a copy of every bit delay_ui later, so h2 is gain times the 400 mV level
    echo = flat_params(params)
    frequency = frequencies()
    echo["channels"]["16"] = pack(0.5 * (1 + gain * np.exp(-2j * np.pi * frequency * delay_ui * 625e-12)))
    return echo


@pytest.mark.parametrize("gain, cancelling", [(0.05, 10), (-0.05, -10)])
def test_second_tap_cancels_its_own_sign(params, gain, cancelling):
    # h2 of +-20 mV and 2 mV a code: the matching code leaves a clean 800 mV eye, no tap 760 mV and the
    # opposite sign 720 mV
    link = Link(echo_params(params, gain), 16, phase_ps=0.0)
    assert link.eye(4, 0, tap2=cancelling)["height_mv"] == pytest.approx(800.0, abs=1.0)
    assert link.eye(4, 0)["height_mv"] == pytest.approx(760.0, abs=1.0)
    assert link.eye(4, 0, tap2=-cancelling)["height_mv"] == pytest.approx(720.0, abs=1.0)


def test_second_tap_settles_from_its_own_path_two_bits_back(params):
    # the tap's delay set so that it has settled halfway at the sample: half of d(n-2) and half of d(n-4)
    late = flat_params(params)
    summer = late["summer"]
    summer["tap2_delay_ps"] = 2 * 625.0 - late["slicer"]["clk_to_q_ps"] - summer["tap2_tau_ps"] * np.log(2)
    link = Link(late, 16, phase_ps=0.0)
    samples = link.eye_samples(4, 0, tap2=10)
    centre = int(np.flatnonzero(samples["offsets_ps"] == 0)[0])
    expected = 400 * link.symbols - 10 * np.roll(link.symbols, 2) - 10 * np.roll(link.symbols, 4)
    for path in ("even", "odd"):
        assert samples[path][centre] == pytest.approx(expected, abs=1.5)


def test_second_tap_at_zero_changes_nothing(params):
    bare = copy.deepcopy(params)
    for key in ("tap2_mv", "tap2_mv_negative", "tap2_delay_ps", "tap2_tau_ps"):
        del bare["summer"][key]
    links = [Link(each, 16, seed=1, phase_ps=300.0) for each in (params, bare)]
    assert links[0].eye(9, 6, 20) == links[1].eye(9, 6, 20)
    for _ in range(40):
        outs = [link.step(ctle=9, tap=6) for link in links]
        assert outs[0] == outs[1]
    one, two = links[0].openings(9), links[0].openings_two(9)
    assert np.array_equal(one["clock"], two["clock"][:, 31])
    assert np.array_equal(one["height_mv"], two["height_mv"][:, 31])
    assert one["ratio"] == pytest.approx(two["ratio"][:, 31], rel=1e-12)
    with pytest.raises(ParamsError, match="second tap"):
        links[1].eye(9, 6, tap2=3)
    with pytest.raises(ParamsError, match="second tap"):
        links[1].step(ctle=9, tap=6, tap2=-1)


def test_second_tap_codes_outside_the_range_fail(params):
    link = Link(params, 16, phase_ps=0.0)
    for code in (32, -32, 1.0, True):
        with pytest.raises(ValueError, match="tap2"):
            link.step(tap2=code)
        with pytest.raises(ValueError, match="tap2"):
            link.eye(4, 0, tap2=code)


def test_step_slices_with_the_second_tap(params):
    # a 387 mV error threshold lies below every one only with the 20 mV h2 cancelled: without the tap the
    # ones read 380 or 420 mV
    echo = echo_params(params, 0.05)
    echo["dlev"]["mv"][60] = 430.0
    for tap2, above in ((10, True), (0, False)):
        link = Link(echo, 16, seed=1, phase_ps=link_phase(echo))
        outs = [link.step(ctle=4, tap=0, dlev=60, tap2=tap2) for _ in range(12)][4:]
        assert all(out["d_e"] == out["sent_e"] and out["d_o"] == out["sent_o"] for out in outs)
        ones_above = all(out["e_e"] == out["sent_e"] and out["e_o"] == out["sent_o"] for out in outs)
        assert ones_above == above


def link_phase(params):
    return Link(params, 16, phase_ps=0.0).eye(4, 0)["phase_ps"]


def test_error_record_of_a_flat_link(params):
    # a 400 mV bit, a 15 mV first tap and a 20 mV second tap, both settled: entry k is bits[k] less the taps
    # of bits k-1 and k-2, the even path on even k; dLev 20 sets the threshold at 54 mV
    from channel.source import prbs7
    flat = flat_params(params)
    link = Link(flat, 16, phase_ps=0.0)
    bits = prbs7(60, 0x7F)
    record = link.error_record(bits, 4, 5, 10, 20, link_phase(flat))
    sent = 2.0 * np.array(bits) - 1
    expected = 400 * sent[4:] - 15 * sent[3:-1] - 20 * sent[2:-2]
    assert record["summer_mv"][4:] == pytest.approx(expected, abs=1.5)
    assert record["data"] == bits
    assert record["error"] == [int(value > 54.0) for value in record["summer_mv"]]
    assert record["threshold_mv"] == pytest.approx(54.0)
    assert np.array(record["error_mv"]) == pytest.approx(np.array(record["summer_mv"]) - 54.0)
    assert record["path"][:4] == ["even", "odd", "even", "odd"] and len(record["path"]) == 60

    # the other sign of the second tap adds d(n-2)
    other = link.error_record(bits, 4, 5, -10, 20, link_phase(flat))
    assert other["summer_mv"][4:] == pytest.approx(expected + 40 * sent[2:-2], abs=1.5)


def test_error_record_follows_the_sent_bits_and_leaves_the_link(link):
    from channel.source import prbs7
    ctle, tap, _ = link.best
    bits = prbs7(127, 0x7F)
    before = (link.phase_e, link.phase_o, list(link.last), link.word)
    record = link.error_record(bits, ctle, tap, 0, 20, link.clock_phase)
    assert record["data"][8:] == bits[8:]
    assert record["sample_ps"] == pytest.approx((link.phase_e, link.phase_o))
    assert (link.phase_e, link.phase_o, list(link.last), link.word) == before


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [[0, 1], [1, 0]], "0101"])
def test_error_record_refuses_garbled_bits(link, bits):
    with pytest.raises(ValueError, match="bits"):
        link.error_record(bits, 4, 0, 0, 20, 0.0)


def settled_detector(tau_ns, level_mv):
    params = nominal_params()
    params["detector"]["threshold_tau_ns"] = tau_ns
    detector = Detector(params)
    detector.comparator_offset_mv = 0.0
    detector.level_mv = level_mv
    return detector


def test_comparators_decide_on_the_threshold_as_it_settles():
    # 300 mV of span, 1.17 mV a code, the level 10 codes above code 64 and 10 below code 192
    word_ps = 10000.0
    for tau_ns, first, second in ((2.0, 1, 1), (7.0, 0, 1), (16.0, 0, 0)):
        detector = settled_detector(tau_ns, 0.0)
        detector.level_mv = detector.threshold_mv(74)
        detector.decide(192, 192, word_ps)
        detector.decide(192, 192, word_ps)
        # trial 64 from 192: after 9 ns the line lies 128 exp(-9 / tau) codes above 64
        taken = [detector.decide(64, 64, word_ps)[0] for _ in range(3)]
        assert taken[0] == 0, "a decision reaches the logic one word after its edge"
        remaining = [128 * np.exp(-9.0 / tau_ns), 128 * np.exp(-19.0 / tau_ns)]
        assert [int(r < 10) for r in remaining] == [first, second]
        assert taken[1:] == [first, second]


def test_comparator_pair_senses_either_side():
    for level_code, expected in ((100, (1, 0)), (20, (0, 1))):
        detector = settled_detector(1.0, 0.0)
        detector.level_mv = detector.threshold_mv(level_code)
        for _ in range(2):
            taken = detector.decide(60, 60, 10000.0)
        assert taken == expected


def test_sleep_resettles_the_lines_at_the_codes():
    detector = settled_detector(50.0, 0.0)
    detector.level_mv = detector.threshold_mv(100)
    detector.decide(200, 200, 10000.0)
    detector.sleep()
    detector.decide(20, 20, 10000.0)
    assert detector.decide(20, 20, 10000.0) == (1, 0)


def test_threshold_time_constant_must_be_positive():
    params = nominal_params()
    for value in (0.0, -1.0):
        params["detector"]["threshold_tau_ns"] = value
        with pytest.raises(ParamsError):
            Detector(params)
    del params["detector"]["threshold_tau_ns"]
    with pytest.raises(KeyError):
        Detector(params)


def switch_detector(table_mv):
    params = nominal_params()
    params["detector"]["tone_switch_mv"] = table_mv
    detector = Detector(params)
    detector.comparator_offset_mv = 0.0
    return detector


def test_tone_switch_adds_its_table_from_the_edge_that_selects_the_tone():
    # 1.17 mV a code: the level sits 2 codes below code 100 and the table lifts it by 0, 5 and 1 codes
    detector = switch_detector([0.0, 5 * 300 / 256, 300 / 256])
    level = detector.threshold_mv(98)
    detector.level_mv = level
    for _ in range(2):
        detector.decide(100, 0, 10000.0)
    # a decision taken at the end of the first tone word carries the table's second entry, the one after it
    # the third, and the lift ends past the table
    taken = [detector.decide(100, 0, 10000.0, tone=1)[0] for _ in range(4)]
    assert taken == [0, 1, 0, 0]
    assert detector.switch(1) == 0.0


def test_tone_switch_keeps_the_sign_of_its_table():
    detector = switch_detector([0.0, -5 * 300 / 256])
    detector.level_mv = detector.threshold_mv(102)
    for _ in range(2):
        detector.decide(100, 0, 10000.0)
    taken = [detector.decide(100, 0, 10000.0, tone=1)[0] for _ in range(3)]
    assert taken == [1, 0, 1]


def test_tone_switch_starts_again_after_the_tone_or_a_sleep():
    detector = switch_detector([0.0, 7.0, 3.0])
    assert [detector.switch(1), detector.switch(1)] == [7.0, 3.0]
    assert detector.switch(0) == 0.0
    assert detector.switch(1) == 7.0
    detector.sleep()
    assert detector.switch(1) == 7.0


@pytest.mark.parametrize("table", [[0.0], [], [0.0, float("nan")], [[0.0, 1.0]]])
def test_tone_switch_table_must_be_a_finite_row(table):
    params = nominal_params()
    params["detector"]["tone_switch_mv"] = table
    with pytest.raises(ParamsError):
        Detector(params)


def test_tone_switch_table_is_required():
    params = nominal_params()
    del params["detector"]["tone_switch_mv"]
    with pytest.raises(KeyError):
        Detector(params)
    with pytest.raises(ParamsError, match="tone_switch_mv"):
        validate(params)
