import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402

CODES = dict(ctle=12, tap=10, tap2=-5, dlev=20, trim=8, thr_hi=0, thr_lo=0, pd=0, det_pd=1)
STAND_INS = Path(lane.ROOT) / "benches" / "dev" / "stand_ins.sp"


def source(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    return [float(word) for word in line.split("pulse(")[1].rstrip(")").split()]


@pytest.mark.parametrize("phase_ps", [0.0, 35.9, 212.345678, 1249.0])
def test_clock_edges_coincide(tmp_path, phase_ps):
    deck, _ = lane.lane_deck(tmp_path, 1.8, CODES, phase_ps, [0, 1] * 8, cells=STAND_INS)
    clk0 = source(deck, "vclk0")
    clk180 = source(deck, "vclk180")
    delay0, rise, fall, width, period = clk0[2:]

    # every clk180 edge breakpoint lands exactly on a clk0 one
    assert clk180[2] == delay0 + lane.UI
    assert delay0 + rise + width == pytest.approx(clk180[2], rel=0, abs=1e-24)
    assert clk180[3:] == clk0[3:]
    assert period == pytest.approx(2 * lane.UI, rel=1e-12)


def test_clock_phase_moves_the_edge(tmp_path):
    early, _ = lane.lane_deck(tmp_path, 1.8, CODES, 100.0, [0, 1] * 8, cells=STAND_INS)
    late, _ = lane.lane_deck(tmp_path, 1.8, CODES, 300.0, [0, 1] * 8, cells=STAND_INS)
    assert source(late, "vclk0")[2] - source(early, "vclk0")[2] == pytest.approx(200e-12, abs=1e-18)


def test_data_state_levels(tmp_path):
    deck, _ = lane.lane_deck(tmp_path, 1.8, CODES, 0.0, [0, 1] * 8, cells=STAND_INS)
    assert "vdet_pd det_pd 0 1.8" in deck
    assert "vpd pd 0 0" in deck
    with pytest.raises(KeyError):
        lane.code_sources(1.8, {key: value for key, value in CODES.items() if key != "det_pd"})


@pytest.mark.parametrize("tap2, magnitude, sign", [(-5, [1, 0, 1, 0, 0], 1), (12, [0, 0, 1, 1, 0], 0),
                                                   (-31, [1, 1, 1, 1, 1], 1), (0, [0, 0, 0, 0, 0], 0)])
def test_second_tap_levels(tap2, magnitude, sign):
    lines = lane.code_sources(1.8, dict(CODES, tap2=tap2))
    assert [f"vtq{bit} tq{bit} 0 {1.8 if level else 0}" in lines for bit, level in enumerate(magnitude)] == [True] * 5
    assert f"vtqs tqs 0 {1.8 if sign else 0}" in lines


def test_second_tap_code_is_checked():
    for tap2 in (32, -32):
        with pytest.raises(ValueError):
            lane.code_sources(1.8, dict(CODES, tap2=tap2))
    with pytest.raises(KeyError):
        lane.code_sources(1.8, {key: value for key, value in CODES.items() if key != "tap2"})


def test_second_tap_ports_follow_the_first(tmp_path):
    deck, _ = lane.lane_deck(tmp_path, 1.8, CODES, 0.0, [0, 1] * 8, cells=STAND_INS)
    instance = next(line for line in deck.splitlines() if line.startswith("xlane "))
    assert " tp3 tp4 tq0 tq1 tq2 tq3 tq4 tqs dl0 dl1 " in instance
    assert "tap2 -5" in deck.splitlines()[0]


def test_deck_takes_the_channel(tmp_path):
    default, _ = lane.lane_deck(tmp_path, 1.8, CODES, 0.0, [0, 1] * 8, cells=STAND_INS)
    short, _ = lane.lane_deck(tmp_path, 1.8, CODES, 0.0, [0, 1] * 8, cells=STAND_INS, channel_db=8)
    assert default.splitlines()[0].startswith("* jolt-board-rx lane, 16 dB channel,")
    assert short.splitlines()[0].startswith("* jolt-board-rx lane, 8 dB channel,")
    assert any(line.startswith(".include") and line.endswith("ch08db.sp") for line in short.splitlines())
    assert not any(line.endswith("ch16db.sp") for line in short.splitlines())


def test_unknown_channel_is_refused(capsys):
    assert lane.main(["lane", "--channel", "7"]) == 2
    assert "no 7 dB channel" in capsys.readouterr().err
    assert lane.main(["lane", "--channel"]) == 2
    assert lane.main(["model", "--channel", "8"]) == 2
