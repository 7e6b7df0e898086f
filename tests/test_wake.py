import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import wake_post  # noqa: E402
from clock_measure import MeasureError  # noqa: E402
from netlist_text import instances, joined, subckt_ports  # noqa: E402
from sim.spice import SimulationError  # noqa: E402
from wake_measure import decisions_resume, levels_settle  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
DECK = (ROOT / "benches" / "wake.sp").read_text()
TIME = np.linspace(0, 400e-9, 40001)


def word_clock(start, period=PERIOD):
    # high for the first half of each period from start, 0.1 ns edges, low before start
    phase = np.mod(TIME - start, period)
    level = VDD * (np.clip(phase / 0.1e-9, 0, 1) - np.clip((phase - period / 2) / 0.1e-9, 0, 1))
    return np.where(TIME >= start, level, 0.0)


def comparator(differential, clock):
    # output takes the sign of the differential at each rising clock edge and holds it
    output = np.zeros_like(TIME)
    state = 0.0
    rising = np.flatnonzero((clock[:-1] < VDD / 2) & (clock[1:] >= VDD / 2))
    marks = list(rising) + [TIME.size]
    for index, edge in enumerate(rising):
        state = VDD if differential[edge] > 0 else 0.0
        output[edge:marks[index + 1]] = state
    return output


def test_levels_settle_of_a_known_exponential_and_step():
    start = 20e-9
    instants = np.arange(25e-9, 400e-9, PERIOD)
    decay = 0.5 + 0.1 * np.exp(-np.clip(TIME - start, 0, None) / 40e-9)
    step = np.where(TIME < 123e-9, 0.3, 0.2)
    times = levels_settle(TIME, {"decay": decay, "step": step}, start, instants, 2e-3, 8)
    # 0.1 e^(-t/40 ns) falls below 2 mV 156 ns after the start, and the first instant after that is at 185 ns
    assert times["decay"] == pytest.approx(185e-9 - start, abs=1e-12)
    assert times["step"] == pytest.approx(125e-9 - start, abs=1e-12)
    rising = levels_settle(TIME, {"rise": 1 - decay}, start, instants, 2e-3, 8)
    assert rising["rise"] == pytest.approx(times["decay"], abs=1e-12)


def test_levels_settle_fails_on_a_level_still_moving_or_garbled():
    instants = np.arange(25e-9, 400e-9, PERIOD)
    ramp = TIME * 1e5
    with pytest.raises(MeasureError, match="still moves"):
        levels_settle(TIME, {"ramp": ramp}, 20e-9, instants, 1e-3, 8)
    with pytest.raises(MeasureError, match="too few"):
        levels_settle(TIME, {"flat": np.ones_like(TIME)}, 350e-9, instants, 1e-3, 8)
    with pytest.raises(MeasureError):
        levels_settle(TIME, {"short": np.ones(10)}, 20e-9, instants, 1e-3, 8)
    with pytest.raises(MeasureError, match="tolerance"):
        levels_settle(TIME, {"flat": np.ones_like(TIME)}, 20e-9, instants, 0, 8)


def test_decisions_resume_after_the_preamplifier_wakes():
    start = 20e-9
    clock = word_clock(start + 2.5e-9)
    # the preamplifier output grows from zero to -60 mV with a 30 ns time constant, and the comparator holds a
    # wrong decision from before its power-down until 45 ns
    differential = -0.06 * (1 - np.exp(-np.clip(TIME - start, 0, None) / 30e-9))
    output = np.where(TIME < 45e-9, VDD, comparator(differential, clock))
    found = decisions_resume(TIME, clock, differential, output, VDD, start)
    # half the settled size is reached 20.8 ns after the start, so the edge at 42.55 ns is the first right one
    assert found == pytest.approx(42.55e-9 - start, abs=0.01e-9)

    # a wrong decision held longer moves the answer to the first right one after it
    late = np.where(TIME < 83e-9, VDD, output)
    assert decisions_resume(TIME, clock, differential, late, VDD, start) == pytest.approx(
        82.55e-9 - start, abs=0.01e-9)

    # the opposite sign with the output low is the same case mirrored
    mirrored = np.where(TIME < 45e-9, 0.0, comparator(-differential, clock))
    assert decisions_resume(TIME, clock, -differential, mirrored, VDD, start) == pytest.approx(found, abs=1e-12)


def test_decisions_resume_fails_without_a_decision():
    start = 20e-9
    clock = word_clock(start + 2.5e-9)
    differential = np.full(TIME.size, -0.06)
    with pytest.raises(MeasureError, match="too small"):
        decisions_resume(TIME, clock, differential * 0.01, np.zeros_like(TIME), VDD, start)
    with pytest.raises(MeasureError, match="still not deciding"):
        decisions_resume(TIME, clock, differential, np.full(TIME.size, VDD), VDD, start)
    with pytest.raises(MeasureError, match="too few"):
        decisions_resume(TIME, np.zeros_like(TIME), differential, np.zeros_like(TIME), VDD, start)
    with pytest.raises(MeasureError):
        decisions_resume(TIME, clock, differential[:-1], np.zeros_like(TIME), VDD, start)


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))


def test_every_detector_instance_connects_every_port(signoff_files, tmp_path):
    ports = subckt_ports(ROOT / "analog" / "detector.sp", "detector")
    decks = {
        "wake": DECK,
        "ctle": (ROOT / "benches" / "ctle.sp").read_text(),
        **{name: (ROOT / "benches" / f"{name}.sp").read_text() for name in ("detector_tone", "detector_supply")},
    }
    for name, deck in decks.items():
        found = instances(deck, "detector")
        assert found, name
        assert all(len(nodes) == len(ports) for nodes in found), name


def test_decks_hold_det_pd_as_each_state_needs(signoff_files, tmp_path):
    position = subckt_ports(ROOT / "analog" / "detector.sp", "detector").index("det_pd")
    ctle = (ROOT / "benches" / "ctle.sp").read_text()
    assert {nodes[position] for nodes in instances(ctle, "detector")} == {"det_pd"}
    assert "vdetpd det_pd 0 0" in ctle and "foreach state awake asleep" in ctle
    tone = (ROOT / "benches" / "detector_tone.sp").read_text()
    assert [nodes[position] for nodes in instances(tone, "detector")] == ["det_pd"]
    assert "vdetpd det_pd 0 0" in tone
    supply = (ROOT / "benches" / "detector_supply.sp").read_text()
    assert [nodes[position] for nodes in instances(supply, "detector")] == ["low", "high", "sleep"]
    assert "vsleep sleep 0 pwl(0 0 40n 0 40.1n {vdd})" in supply
    assert "vlow low 0 0" in supply and "vhigh high 0 {vdd}" in supply


def case_states():
    """Source settings of the wake deck at each file it writes, following its alter lines in order."""
    text = joined(DECK)
    state = {
        "pd": re.search(r"(?m)^vpd pd 0 pwl\((.*)\)$", text)[1].split(),
        "det_pd": re.search(r"(?m)^vdetpd det_pd 0 pwl\((.*)\)$", text)[1].split(),
        "lfsel": re.search(r"(?m)^vlfsel lfsel 0 (\S+)$", text)[1],
        "tsel": re.search(r"(?m)^vtsel tsel 0 pwl\((.*)\)$", text)[1].split(),
    }
    names = {"vpd": "pd", "vdetpd": "det_pd", "vtsel": "tsel"}
    states = {}
    control = text.split(".control", 1)[1]
    for line in control.splitlines():
        if match := re.match(r"alter @(\w+)\[pwl\] = \[ (.*) \]$", line):
            state[names[match[1]]] = match[2].split()
        elif match := re.match(r"alter vlfsel dc = (\S+)$", line):
            state["lfsel"] = match[1]
        elif match := re.match(r"wrdata (\S+)\.txt", line):
            states[match[1]] = {key: list(value) if isinstance(value, list) else value for key, value in state.items()}
    return states


def levels(points):
    # a pwl's level before the first change and at its end, high as 1 and low as 0
    def level(word):
        return 1 if word in ("{vdd}", "$&supply") else 0 if float(word) == 0 else None
    return level(points[1]), level(points[-1])


def test_deck_cases_select_the_band_and_power_up():
    states = case_states()
    assert list(states) == ["wake", "detector_low", "detector_band", "detector_powerup"]
    assert [states[case]["lfsel"] for case in states] == ["{vdd}", "{vdd}", "0", "0"]
    assert levels(states["wake"]["pd"]) == (0, 0) and levels(states["wake"]["det_pd"]) == (1, 1)
    for case in ("detector_low", "detector_band"):
        assert levels(states[case]["pd"]) == (0, 0)
        assert levels(states[case]["det_pd"]) == (1, 0)
    assert levels(states["detector_powerup"]["pd"]) == (1, 0)
    assert levels(states["detector_powerup"]["det_pd"]) == (1, 0)
    # the tone is selected in the wake ahead of training alone, on the detector's own tsel pin
    position = subckt_ports(ROOT / "analog" / "detector.sp", "detector").index("tsel")
    assert [nodes[position] for nodes in instances(DECK, "detector")] == ["tsel"]
    for case in ("wake", "detector_low", "detector_band"):
        assert levels(states[case]["tsel"]) == (0, 0)
    assert levels(states["detector_powerup"]["tsel"]) == (0, 1)


def seconds(word):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_deck_timing_is_the_one_the_post_script_expects():
    states = case_states()
    pd = [seconds(word) for word in states["wake"]["pd"][::2]]
    assert pd[1:] == pytest.approx([wake_post.POWER_DOWN, wake_post.POWER_DOWN + wake_post.EDGE,
                                    wake_post.WAKE, wake_post.WAKE + wake_post.EDGE])
    for case in ("detector_low", "detector_powerup"):
        det_pd = [seconds(word) for word in states[case]["det_pd"][::2]]
        assert det_pd[1:] == pytest.approx([wake_post.DETECTOR_WAKE, wake_post.DETECTOR_WAKE + wake_post.EDGE])
    # tsel rises one word clock period after det_pd falls
    tsel = [seconds(word) for word in states["detector_powerup"]["tsel"][::2]]
    assert tsel[1:] == pytest.approx([wake_post.DETECTOR_WAKE + 10e-9, wake_post.DETECTOR_WAKE + 10e-9 + wake_post.EDGE])
    stops = [seconds(word) for word in re.findall(r"(?m)^tran \S+ (\S+) ", DECK)]
    assert stops == pytest.approx([720e-9] + [wake_post.DETECTOR_STOP] * 3)


def detector_record(path, clock_start=22.5e-9, columns=None):
    # vint decays onto vidle + 20 mV with 100 ns from the release, full scale 40 mV, thresholds at 10 and 30 mV
    time = np.arange(0, wake_post.DETECTOR_STOP, 0.05e-9)
    released = wake_post.DETECTOR_WAKE + wake_post.EDGE / 2
    phase = np.mod(time - clock_start, PERIOD)
    clock = VDD * (np.clip(phase / 0.1e-9, 0, 1) - np.clip((phase - PERIOD / 2) / 0.1e-9, 0, 1))
    clock = np.where(time >= clock_start, clock, 0.0)
    vidle = np.full(time.size, 0.9)
    vint = vidle + 0.02 + 0.1 * np.exp(-np.clip(time - released, 0, None) / 100e-9)
    high = vidle + 0.03
    low = vidle + 0.01
    hi = 10 * (vint - high)
    lo = 10 * (low - vint)
    rising = np.flatnonzero((clock[:-1] < VDD / 2) & (clock[1:] >= VDD / 2))
    outputs = []
    for differential in (hi, lo):
        output = np.zeros(time.size)
        for index, edge in enumerate(rising):
            stop = rising[index + 1] if index + 1 < rising.size else time.size
            output[edge:stop] = VDD if differential[edge] > 0 else 0.0
        outputs.append(output)
    waves = [vint, vidle, vidle + 0.04, high, low, clock, hi, np.zeros(time.size), lo, np.zeros(time.size),
             *outputs]
    waves = waves[:columns] if columns else waves
    np.savetxt(path, np.column_stack([column for wave in waves for column in (time, wave)]))
    return path


def test_detector_wake_of_a_known_record(tmp_path):
    found = wake_post.detector_wake(detector_record(tmp_path / "detector.txt"), VDD)
    released = wake_post.DETECTOR_WAKE + wake_post.EDGE / 2
    # 0.1 e^(-t/100 ns) is within 0.4 mV after 552.1 ns, first read at 572.35 ns
    assert found["vint"] == pytest.approx(572.35e-9 - released, abs=0.05e-9)
    # the hi preamplifier reaches half its settled -100 mV 299.6 ns after the release, first edge at 322.55 ns
    assert found["comparators"] == pytest.approx(322.55e-9 - released, abs=0.05e-9)
    assert found["levels"] == pytest.approx(22.35e-9 - released, abs=0.05e-9)


def test_detector_wake_fails_on_a_garbled_record(tmp_path):
    with pytest.raises(SimulationError, match="columns"):
        wake_post.detector_wake(detector_record(tmp_path / "short.txt", columns=11), VDD)
    with pytest.raises(MeasureError, match="while det_pd was high"):
        wake_post.detector_wake(detector_record(tmp_path / "early.txt", clock_start=12.5e-9), VDD)
    with pytest.raises(SimulationError, match="missing"):
        wake_post.detector_wake(tmp_path / "absent.txt", VDD)


def test_detector_figures_take_the_worse_band_select():
    low = {"vint": 400e-9, "levels": 100e-9, "comparators": 50e-9}
    band = {"vint": 300e-9, "levels": 530e-9, "comparators": 10e-9}
    powerup = {"vint": 700e-9, "levels": 200e-9, "comparators": 90e-9}
    first = wake_post.detector_figures({"low": low, "band": band, "powerup": powerup})
    second = wake_post.detector_figures({"low": band, "band": low, "powerup": powerup})
    assert first["wake_detector_ns"] == pytest.approx(530)
    assert second["wake_detector_ns"] == pytest.approx(530)
    assert first["wake_detector_low_ns"] == pytest.approx(400)
    assert first["wake_detector_band_levels_ns"] == pytest.approx(530)
    assert first["wake_detector_powerup_ns"] == pytest.approx(700)
    with pytest.raises(MeasureError, match="powerup"):
        wake_post.detector_figures({"low": low, "band": band})
    with pytest.raises(MeasureError):
        wake_post.detector_figures({"low": low, "band": {**band, "vint": float("nan")}, "powerup": powerup})


def wake_record(path, pulled_down=True, even_odd=(8e-9, 14e-9)):
    # each level steady before power-down, parked during it, then exponential from the release with its own tau
    time = np.arange(0, 720e-9, 0.1e-9)
    released = wake_post.WAKE + wake_post.EDGE / 2

    def wave(steady, parked, tau):
        after = steady + (parked - steady) * np.exp(-np.clip(time - released, 0, None) / tau)
        asleep = (time >= wake_post.POWER_DOWN) & (time < released)
        return np.where(time < wake_post.POWER_DOWN, steady, np.where(asleep, parked, after))

    columns = {
        "pd": np.where((time >= wake_post.POWER_DOWN) & (time < released), VDD, 0.0),
        "vbn_ctle": wave(0.84, 0.0 if pulled_down else 0.84, 20e-9),
        "vbn_sum": wave(0.80, 0.0, 15e-9),
        "vbn_tap": wave(0.90, 0.0, 10e-9),
        "vbn_det": wave(0.85, 0.0, 5e-9),
        "stage1p": wave(1.3, 1.8, 10e-9), "stage1n": wave(1.3, 1.8, 10e-9),
        "stage2p": wave(1.3, 1.8, 12e-9), "stage2n": wave(1.3, 1.8, 12e-9),
        "i(vtail1)": wave(1.5e-3, 0.0, 15e-9), "i(vtail2)": wave(1.52e-3, 0.0, 5e-9),
        "evenp": wave(1.2, 1.8, even_odd[0]), "evenn": wave(1.2, 1.8, even_odd[0]),
        "oddp": wave(1.2, 1.8, even_odd[1]), "oddn": wave(1.2, 1.8, even_odd[1]),
    }
    assert tuple(columns) == wake_post.COLUMNS
    np.savetxt(path, np.column_stack([part for wave in columns.values() for part in (time, wave)]))
    return path


@pytest.mark.parametrize("even_odd", [(8e-9, 14e-9), (14e-9, 8e-9)])
def test_front_end_wake_of_a_known_record(tmp_path, even_odd):
    figures = wake_post.front_end_wake(wake_record(tmp_path / "wake.txt", even_odd=even_odd))
    assert figures["wake_bias_ns"] == pytest.approx(20 * np.log(100), abs=0.1)
    assert figures["wake_ctle_ns"] == pytest.approx(15 * np.log(50), abs=0.1)
    assert figures["wake_summer_ns"] == pytest.approx(14 * np.log(120), abs=0.1)
    assert figures["wake_tail_ua"] == pytest.approx(1500)


def test_front_end_wake_refuses_a_line_left_up_or_a_garbled_record(tmp_path):
    with pytest.raises(MeasureError, match="not pulled down"):
        wake_post.front_end_wake(wake_record(tmp_path / "wake.txt", pulled_down=False))
    np.savetxt(tmp_path / "short.txt", np.zeros((100, 28)))
    with pytest.raises(SimulationError, match="columns"):
        wake_post.front_end_wake(tmp_path / "short.txt")
    with pytest.raises(SimulationError, match="missing"):
        wake_post.front_end_wake(tmp_path / "absent.txt")
