from pathlib import Path

import numpy as np
import pytest

from model import characterise
from model.characterise import CharacterisationError
from sim.spice import SimulationError
from netlist_text import joined, subckt_ports


def test_stub_cell_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    body = "".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n" for cell in characterise.CELLS if cell != "slicer")
    netlist.write_text(body + ".subckt slicer inp inn refp refn clk q qb VDD VSS\n.ends slicer\n")
    with pytest.raises(CharacterisationError, match="empty stubs.*slicer"):
        characterise.check_cells(netlist)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt bias a b\nr1 a b 1k\n.ends bias\n")
    with pytest.raises(CharacterisationError, match="missing"):
        characterise.check_cells(netlist)


def test_step_timing_of_a_known_exponential():
    t = np.arange(0, 2e-9, 1e-12)
    launch, delay, tau = 0.5e-9, 80e-12, 60e-12
    v = np.where(t > launch + delay, 1 - np.exp(-(t - launch - delay) / tau), 0.0) * 0.2 - 0.1
    found_delay, found_tau = characterise.step_timing(t, v, launch)
    assert found_delay == pytest.approx(delay, abs=3e-12)
    assert found_tau == pytest.approx(tau, rel=0.05)


def test_step_that_never_moves_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(CharacterisationError):
        characterise.step_timing(t, np.zeros_like(t), 0.2e-9)


def test_flip_point_of_a_ramp():
    inputs = np.linspace(-2, 2, 17)
    assert characterise.flip_point(inputs, inputs > 0.6, "offset") == pytest.approx(0.625)
    with pytest.raises(CharacterisationError):
        characterise.flip_point(inputs, inputs < 0.6, "offset")


def test_integrator_tau_from_a_one_pole_response():
    frequency = np.logspace(5, 10, 101)
    tau = 95e-9
    response = 0.9 / (1 + 2j * np.pi * frequency * tau)
    assert characterise.integrator_tau(frequency, response) == pytest.approx(tau, rel=0.03)
    with pytest.raises(CharacterisationError):
        characterise.integrator_tau(frequency, np.ones(101))


def test_squarer_table_matches_a_square_law():
    amplitudes = np.array([30.0, 60.0, 120.0, 200.0, 300.0])
    levels = 0.004 * amplitudes**2 / 2
    table = characterise.squarer_table(amplitudes, levels)
    vin = np.asarray(table["vin_mv"])
    assert np.interp(100.0, vin, table["vout_mv"]) == pytest.approx(40.0, rel=0.02)
    assert np.interp(-100.0, vin, table["vout_mv"]) == pytest.approx(40.0, rel=0.02)
    with pytest.raises(CharacterisationError):
        characterise.squarer_table(amplitudes, -levels)


def test_clock_delay_folds_whole_periods():
    period = characterise.CLOCK_PERIOD
    edges = 0.3e-9 + 140e-12 + period * np.arange(2, 6)
    assert characterise.clock_delay(edges, 0.3e-9) == pytest.approx(140e-12)
    assert characterise.clock_delay(edges - 150e-12, 0.3e-9) == pytest.approx(-10e-12)


def test_compression_table_of_a_limiting_chain():
    half = np.linspace(-0.4, 0.4, 61)
    for sign in (1, -1):
        vout = 1.2 + sign * 0.5 * np.tanh(2.4 * half)
        table = characterise.compression_table(np.column_stack([half, vout]))
        linear = np.asarray(table["linear_mv"])
        actual = np.asarray(table["actual_mv"])
        assert np.all(np.diff(linear) > 0)
        assert np.interp(100.0, linear, actual) == pytest.approx(100.0, rel=0.02)
        assert np.interp(400.0, linear, actual) == pytest.approx(500 * np.tanh(0.8), rel=0.01)


def test_channels_into_a_matched_load_follow_the_line_formula():
    from channel import line
    from model.params import frequencies
    frequency = frequencies()
    responses, tau = characterise.channels(np.full(frequency.size, 50.0 + 0j))
    for loss in (6, 16):
        expected = line.s21(frequency[32:33], line.length_for(loss))[0] / 2
        assert abs(responses[str(loss)][32]) == pytest.approx(abs(expected), rel=0.03)
    assert 20 * np.log10(abs(responses["6"][32]) / abs(responses["16"][32])) == pytest.approx(10.0, abs=0.3)
    assert tau == pytest.approx(100e-9 * (100 + line.RESISTANCE_DC * line.length_for(16)), rel=1e-6)


def test_log_sweep_onto_the_grid():
    from model.params import frequencies
    frequency = np.logspace(6, np.log10(12.8e9 * 1.01), 166)
    response = 1.2 * np.exp(-2j * np.pi * frequency * 30e-12) / (1 + 1j * frequency / 2e9)
    data = np.column_stack([frequency, response.real, response.imag])
    grid = frequencies()
    expected = 1.2 * np.exp(-2j * np.pi * grid * 30e-12) / (1 + 1j * grid / 2e9)
    assert np.max(np.abs(characterise.grid_response(data, 1) - expected)) < 0.005
    with pytest.raises(CharacterisationError, match="cover"):
        characterise.grid_response(data[:100], 1)


def test_code_steps_hold_each_code_in_turn():
    bench = object.__new__(characterise.Bench)
    bench.vdd = 1.8
    lines = bench.code_steps("b", ["n0", "n1"], [0, 1, 2, 3], 10e-9, start=5e-9).splitlines()
    edge = characterise.CODE_EDGE
    assert lines[0] == (f"vb0 n0 0 pwl(0 0 1.5e-08 0 {1.5e-08 + edge:.9g} 1.8 2.5e-08 1.8 {2.5e-08 + edge:.9g} 0 "
                        f"3.5e-08 0 {3.5e-08 + edge:.9g} 1.8)")
    assert lines[1] == f"vb1 n1 0 pwl(0 0 2.5e-08 0 {2.5e-08 + edge:.9g} 1.8)"
    assert bench.code_steps("b", ["n0"], [1, 1], 10e-9) == "vb0 n0 0 pwl(0 1.8)"


def test_tone_read_between_sweep_points():
    frequency = np.logspace(6, np.log10(1.3e10), 166)
    for centre in (800e6, 760e6, 850e6):
        s = 2j * np.pi * frequency
        omega = 2 * np.pi * centre
        response = 0.3 * s * omega / 2 / (s**2 + s * omega / 2 + omega**2)
        data = np.column_stack([frequency, response.real, response.imag])
        x = 800e6 / centre
        exact = 0.3 * (x / 2) / np.sqrt((1 - x**2) ** 2 + (x / 2) ** 2)
        assert characterise.magnitude_at(data, 1, 800e6) == pytest.approx(exact, rel=1e-3)
    with pytest.raises(characterise.CharacterisationError, match="800 MHz"):
        characterise.magnitude_at(data[:100], 1, 800e6)


def test_tone_sweep_brackets_the_tone():
    words = characterise.TONE_SWEEP.split()
    start, stop = float(words[3]), float(words[4])
    frequency = start * 10 ** (np.arange(int(words[2]) + 1) / int(words[2]))
    frequency = frequency[frequency <= stop]
    assert start < characterise.TONE_HZ < stop and frequency.size >= 3
    data = np.column_stack([frequency, 0.2 * frequency / 800e6, np.zeros_like(frequency)])
    assert characterise.magnitude_at(data, 1, characterise.TONE_HZ) == pytest.approx(0.2, rel=1e-6)


def test_threshold_fit_of_known_dacs():
    levels = {"idle_level": 0.946, "top_level": 0.986}
    span = 0.04
    lines = []
    for code in characterise.THRESHOLD_PROBES:
        lines.append(f"thr_hi_{code} = {0.98 * code / 256 * span + 0.0012:.9e}")
        lines.append(f"thr_lo_{code} = {0.98 * code / 256 * span + 0.0008:.9e}")
    gain, offset_mv = characterise.threshold_fit("\n".join(lines), levels)
    assert gain == pytest.approx(0.98, rel=1e-6)
    assert offset_mv == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(SimulationError, match="thr_lo_255"):
        characterise.threshold_fit("\n".join(lines[:-1]), levels)
    with pytest.raises(CharacterisationError, match="not above"):
        characterise.threshold_fit("\n".join(lines), {"idle_level": 0.99, "top_level": 0.98})


def jittered_time(stop, step, seed=1):
    steps = step * (1 + 0.3 * np.random.default_rng(seed).uniform(-1, 1, int(stop / step) + 10))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def test_settled_level_of_a_slow_settling_with_ripple():
    t = jittered_time(150e-9, 0.5e-9)
    period = 10e-9
    for final, tau in ((0.08, 90e-9), (0.002, 60e-9)):
        ripple = 0.1 * final * np.sin(4 * np.pi * t / period)
        v = final * (1 - np.exp(-np.maximum(t - 2e-9, 0) / tau)) + ripple
        assert characterise.settled_level(t, v, period) == pytest.approx(final, rel=2e-3)


def test_settled_level_that_never_settles_fails():
    t = jittered_time(150e-9, 0.5e-9)
    with pytest.raises(CharacterisationError, match="does not settle"):
        characterise.settled_level(t, 1e6 * t, 10e-9)
    with pytest.raises(CharacterisationError, match="whole periods"):
        characterise.settled_level(t[t < 50e-9], 1e6 * t[t < 50e-9], 10e-9)
    with pytest.raises(CharacterisationError, match="time axis"):
        characterise.settled_level(t[::-1], t, 10e-9)


def test_period_means_of_a_known_waveform():
    t = jittered_time(81e-9, 0.05e-9)
    centres, means = characterise.period_means(t, 0.3 + np.sin(2 * np.pi * 1e8 * t) + 1e7 * t, 10e-9, 0.0)
    assert centres == pytest.approx(np.arange(8) * 10e-9 + 5e-9)
    assert means == pytest.approx(0.3 + 1e7 * centres, abs=2e-4)


def test_sine_amplitude_with_offset_and_harmonics():
    t = jittered_time(70e-9, 62.5e-12)
    frequency = 800e6
    for amplitude in (0.02, 0.1):
        v = (0.5 + amplitude * np.sin(2 * np.pi * frequency * t + 0.4)
             + 0.1 * amplitude * np.cos(6 * np.pi * frequency * t) + 1e-3 * np.cos(4 * np.pi * frequency * t))
        assert characterise.sine_amplitude(t, v, frequency, 40e-9) == pytest.approx(amplitude, rel=1e-6)
    with pytest.raises(CharacterisationError, match="shorter"):
        characterise.sine_amplitude(t[t < 30e-9], np.sin(t), frequency, 40e-9)


def test_receiver_takes_the_lane_detector_in_either_state():
    ports = subckt_ports(Path(__file__).parent.parent / "analog" / "detector.sp", "detector")
    for state, level in (("data", 1.8), ("training", 0.0)):
        deck = joined(characterise.receiver_lines(1.8, state=state))
        (detector,) = [line.split() for line in deck.splitlines() if line.split()[-1:] == ["detector"]]
        assert len(detector) == len(ports) + 2
        connected = dict(zip(ports, detector[1:-1]))
        assert connected["inp"] == "ctlep" and connected["inn"] == "ctlen"
        sources = {words[1]: words[3] for words in (line.split() for line in deck.splitlines())
                   if words and words[0].startswith("v") and len(words) == 4}
        assert float(sources[connected["det_pd"]]) == level
        assert float(sources[connected["wck"]]) == 0.0
        assert "det_bpf" not in deck and "det_power" not in deck
    with pytest.raises(KeyError):
        characterise.receiver_lines(1.8, state="asleep")


def test_detector_deck_instance_is_awake_on_its_select_lines():
    ports = subckt_ports(Path(__file__).parent.parent / "analog" / "detector.sp", "detector")
    words = characterise.detector_line("det", "inp inn", "lfsel").split()
    assert words[0] == "xdet" and words[-1] == "detector" and len(words) == len(ports) + 2
    connected = dict(zip(ports, words[1:-1]))
    assert (connected["inp"], connected["inn"], connected["lfsel"], connected["pd"]) == ("inp", "inn", "lfsel", "pdoff")
    deck = characterise.detector_sources(1.8, trim=8, lfsel=1.8)
    sources = {words[1]: float(words[3]) for words in (line.split() for line in deck.splitlines()) if len(words) == 4}
    assert sources[connected["det_pd"]] == 0.0 and sources["lfsel"] == 1.8 and sources[connected["tsel"]] == 0.0
    assert [sources[connected[f"t{i}"]] for i in range(4)] == [0.0, 0.0, 0.0, 1.8]


def test_detector_state_check():
    characterise.check_detector_state("training", 1.79, 0.62, 1.8)
    characterise.check_detector_state("data", 0.01, 0.002, 1.8)
    for state, awake, tail in (("training", 0.01, 0.62), ("training", 1.79, 0.1), ("data", 1.79, 0.002),
                               ("data", 0.01, 0.62)):
        with pytest.raises(CharacterisationError, match=f"not in its {state} state"):
            characterise.check_detector_state(state, awake, tail, 1.8)
    with pytest.raises(CharacterisationError, match="unknown"):
        characterise.check_detector_state("asleep", 0.0, 0.0, 1.8)


def test_ctle_levels_come_from_the_operating_points_of_the_ac_analyses(tmp_path):
    from test_model_noise import RecordingBench

    frequency = np.logspace(6, np.log10(1.3e10), 168)
    flat = np.column_stack([frequency, np.ones(frequency.size), np.zeros(frequency.size)])
    files = {f"ctle_{state}_{code}.txt": np.hstack([flat, flat]) for state in ("training", "data")
             for code in range(characterise.CTLE_CODES)}
    files["pad.txt"] = np.column_stack([frequency, np.full(frequency.size, -0.01), np.zeros(frequency.size)])
    log = ("awake_training = 1.79\ntail_training = 0.6\nawake_data = 0.01\ntail_data = 0.001\nctle_cm = 1.2\n"
           "summer_cm = 1.25\nbandpass_cm = 1.1\nidle_level = 0.9\ntop_level = 1.3\nvr_low = 0.8\nvr_high = 1.4\n")
    bench = RecordingBench(tmp_path, files, log)
    _, _, levels = characterise.ctle_and_summer(bench)
    assert levels["summer_cm"] == 1.25 and levels["pad_impedance"][0] == pytest.approx(50.0)

    # no op of its own: the first ac of the training state and the last of the data state keep theirs
    lines = bench.decks["ctle"][1].splitlines()
    analyses = [i for i, line in enumerate(lines) if line.startswith("ac ")]
    assert "op" not in lines and len(analyses) == 2 * characterise.CTLE_CODES
    kept = [i for i, line in enumerate(lines) if line == "option keepopinfo"]
    released = [i for i, line in enumerate(lines) if line == "option keepopinfo=0"]
    read = [i for i, line in enumerate(lines) if line == "setplot previous"]
    assert kept == [analyses[0] - 1, analyses[-1] - 1]
    assert released[0] < analyses[1] and released[1] > analyses[-1]
    assert [position - 1 for position in read] == released
    training = "\n".join(lines[read[0]:analyses[1]])
    assert "print awake_training tail_training" in training and "print ctle_cm" in training
    data = "\n".join(lines[read[1]:])
    assert "print awake_data tail_data" in data and "print summer_cm" in data
    detector_pd = [i for i, line in enumerate(lines) if line.startswith("alter vdetpd")]
    half = characterise.CTLE_CODES
    assert lines[detector_pd[0]] == "alter vdetpd dc=0.0" and lines[detector_pd[1]] == "alter vdetpd dc=1.8"
    assert detector_pd[0] < analyses[0] and analyses[half - 1] < detector_pd[1] < analyses[half]


def tap_files(sign_high=0.0021, delays=(20e-12, 50e-12), taus=(30e-12, 40e-12)):
    # the summer output held at each code of the tap sweep: the first tap 3 mV a code, the second 2 mV a code
    # with its sign low and sign_high V a code the other way with it high
    start = characterise.SETTLE + characterise.COMPRESSION_RAMP + characterise.SETTLE
    codes = np.arange(characterise.TAP_CODES)
    held = np.concatenate([0.1 - 0.003 * codes, 0.1 - 0.002 * codes, 0.1 + sign_high * codes])
    t = np.arange(0.0, start + held.size * characterise.CODE_HOLD, 0.25e-9)
    pad = np.interp(t, [0, characterise.SETTLE, start - characterise.SETTLE, start - characterise.SETTLE + 1e-9],
                    [-0.5, -0.5, 0.5, 0.0])
    hold = np.clip(((t - start) // characterise.CODE_HOLD).astype(int), 0, held.size - 1)
    output = np.where(t < start, 0.6 * pad, held[hold])
    files = {"tap.txt": np.column_stack([t, pad, t, output])}
    step = np.arange(0.0, 2e-9, 1e-12)
    launch = 0.5e-9 + characterise.TAP_STEP_EDGE / 2
    for name, delay, tau in zip(("tap_step.txt", "tap2_step.txt"), delays, taus):
        files[name] = np.column_stack([step, np.where(step > launch + delay,
                                                      1 - np.exp(-(step - launch - delay) / tau), 0.0) * 0.1])
    return files


def test_summer_taps_of_known_weights_and_steps(tmp_path):
    from test_model_noise import RecordingBench

    bench = RecordingBench(tmp_path, tap_files())
    taps = characterise.summer_tap(bench, {})
    codes = np.arange(characterise.TAP_CODES)
    assert taps["tap_mv"] == pytest.approx(3.0 * codes, abs=1e-9)
    assert taps["tap2_mv"] == pytest.approx(2.0 * codes, abs=1e-9)
    assert taps["tap2_mv_negative"] == pytest.approx(2.1 * codes, abs=1e-9)
    assert (taps["tap_delay_ps"], taps["tap2_delay_ps"]) == pytest.approx((20.0, 50.0), abs=3.0)
    assert (taps["tap_tau_ps"], taps["tap2_tau_ps"]) == pytest.approx((30.0, 40.0), rel=0.05)

    # the second tap's pair follows the stopped slicer's own decision, held high in the sweep and stepped
    sources = {words[0]: " ".join(words[3:]) for words in (line.split() for line in bench.decks["tap"][0].splitlines())
               if words and words[0].startswith("v")}
    assert float(sources["vfq"]) == 1.8 and float(sources["vfqb"]) == 0.0
    assert sources["vtqb5"].startswith("pwl(0 0 ")
    step2 = {words[0]: " ".join(words[3:]) for words in (line.split() for line in
                                                         bench.decks["tap2_step"][0].splitlines()) if words}
    assert step2["vfq"].startswith("pwl(0 0 ") and float(step2["vfbp"]) == 1.8 and float(step2["vtqb5"]) == 0.0
    assert [float(step2[f"vtqb{i}"]) for i in range(5)] == [1.8] * 5


def test_second_tap_sign_that_does_not_swap_fails(tmp_path):
    from test_model_noise import RecordingBench

    with pytest.raises(CharacterisationError, match="sign high"):
        characterise.summer_tap(RecordingBench(tmp_path, tap_files(sign_high=-0.002)), {})


def test_decks_connect_every_port_of_the_tap_cells(tmp_path):
    from netlist_text import instances
    from test_model_noise import RecordingBench

    analog = Path(__file__).parent.parent / "analog"
    bench = RecordingBench(tmp_path, tap_files())
    characterise.summer_tap(bench, {})
    decks = [characterise.receiver_lines(1.8)] + [body for body, _, _ in bench.decks.values()]
    for cell in ("dfe_half", "tap_dac", "tap2_dac"):
        ports = subckt_ports(analog / f"{cell}.sp", cell)
        found = [words for deck in decks for words in instances(deck, cell)]
        assert found and all(len(words) == len(ports) for words in found)
    half = dict(zip(subckt_ports(analog / "dfe_half.sp", "dfe_half"), instances(bench.decks["tap"][0], "dfe_half")[0]))
    assert (half["itap2"], half["sign"], half["d"], half["db"]) == ("itap2", "tqs", "q", "qb")


def threshold_record(taus_ns, end=400e-9):
    # one-pole line between vidle 0.9 V and vtop 0.94 V, each trial settling with its own time constant
    time = np.arange(0.0, end + 1e-15, 50e-12)
    lsb = 0.04 / 256
    line = np.full(time.shape, 0.9 + characterise.THRESHOLD_TRIALS[0] * lsb)
    for k, tau in enumerate(taus_ns, start=1):
        start = k * characterise.THRESHOLD_HOLD
        after = time >= start
        previous = 0.9 + characterise.THRESHOLD_TRIALS[k - 1] * lsb
        target = 0.9 + characterise.THRESHOLD_TRIALS[k] * lsb
        line[after] = target + (previous - target) * np.exp(-(time[after] - start) / (tau * 1e-9))
    return time, line, np.full(time.shape, 0.9), np.full(time.shape, 0.94)


def test_line_settling_of_known_poles():
    found = characterise.line_settling(*threshold_record((2.0, 2.0, 2.0)))
    # the 64-code trial leaves 64 exp(-19 / 2) codes at the decision of the first vote
    assert found["threshold_residual_codes"] == pytest.approx(64 * np.exp(-9.5), rel=1e-3)
    assert found["threshold_tau_ns"] == pytest.approx(2.0, rel=1e-3)
    slow = characterise.line_settling(*threshold_record((8.0, 8.0, 8.0)))
    assert slow["threshold_tau_ns"] == pytest.approx(8.0, rel=1e-3)


def test_line_settling_takes_the_worst_trial_in_either_order():
    first = characterise.line_settling(*threshold_record((4.0, 2.0, 2.0)))
    last = characterise.line_settling(*threshold_record((2.0, 2.0, 4.0)))
    assert first["threshold_residual_codes"] == pytest.approx(64 * np.exp(-19 / 4), rel=1e-3)
    assert last["threshold_residual_codes"] == pytest.approx(16 * np.exp(-19 / 4), rel=1e-3)
    # the time constant leaves the worst distance after a 64-code step
    assert first["threshold_tau_ns"] == pytest.approx(4.0, rel=0.01)
    assert last["threshold_tau_ns"] == pytest.approx(19 / np.log(4 * np.exp(19 / 4)), rel=0.01)


def test_line_settling_of_a_garbled_record_fails():
    time, line, vidle, vtop = threshold_record((2.0, 2.0, 2.0))
    with pytest.raises(CharacterisationError):
        characterise.line_settling(time[:-1], line, vidle, vtop)
    broken = line.copy()
    broken[100] = np.nan
    with pytest.raises(CharacterisationError):
        characterise.line_settling(time, broken, vidle, vtop)
    with pytest.raises(CharacterisationError):
        characterise.line_settling(*threshold_record((2.0, 2.0, 2.0), end=300e-9))
    with pytest.raises(CharacterisationError):
        characterise.line_settling(time, np.full(time.shape, 0.92), vidle, vtop)
    with pytest.raises(CharacterisationError):
        characterise.line_settling(time, line, vtop, vidle)
    # a line that moves three times as far as the trials
    with pytest.raises(CharacterisationError):
        characterise.line_settling(time, 0.9 + 3 * (line - 0.9), vidle, vtop)


def switch_record(excess_codes=0.0, tau_ns=200.0, wake_codes=100.0, level_codes=30.0, integrator_ns=90.0,
                  end=None, bumps=()):
    # vint - vidle from 0: one pole of integrator_ns towards wake_codes from the edge that raises tsel and towards
    # level_codes from the calibration's first edge, plus an excess that decays with tau_ns from excess_codes
    # as tsel moves, and bumps (word after the calibration edge, codes) one word wide
    ch = characterise
    end = ch.CALIBRATION_EDGE + ch.SWITCH_SETTLED[1] * ch.WORD if end is None else end
    time = np.arange(0.0, end + 1e-15, 100e-12)
    lsb = 0.04 / 256
    pole = integrator_ns * 1e-9
    wake = wake_codes * (1 - np.exp(-np.clip(time - ch.TONE_EDGE, 0.0, None) / pole))
    at_calibration = wake_codes * (1 - np.exp(-(ch.CALIBRATION_EDGE - ch.TONE_EDGE) / pole))
    calibration = level_codes + (at_calibration - level_codes) * np.exp(
        -np.clip(time - ch.CALIBRATION_EDGE, 0.0, None) / pole)
    level = np.where(time < ch.CALIBRATION_EDGE, wake, calibration)
    moved = ch.TONE_EDGE + 1e-9
    level = level + np.where(time >= moved, excess_codes * np.exp(-np.clip(time - moved, 0.0, None) / (tau_ns * 1e-9)),
                             0.0)
    for word, codes in bumps:
        start = ch.CALIBRATION_EDGE + word * ch.WORD
        level = level + np.where((time >= start - 0.5 * ch.WORD) & (time < start + 0.5 * ch.WORD), codes, 0.0)
    vidle = np.full(time.shape, 0.9)
    return time, vidle + level * lsb, vidle, vidle + 0.04


def decay_mean(amplitude, tau, first, last):
    return amplitude * tau * (np.exp(-first / tau) - np.exp(-last / tau)) / (last - first)


def test_switch_excess_of_a_known_decay():
    ch = characterise
    assert ch.SWITCH_READ == (49, 89) and ch.SWITCH_SETTLED == (120, 140)
    found = ch.switch_excess(*switch_record(1000.0))
    # the worst distance is at the start of the first reading, where both the excess and the integrator's step
    # from the wake level lie above the settled level
    moved = ch.TONE_EDGE + 1e-9
    start = ch.CALIBRATION_EDGE + 49 * ch.WORD
    span = ch.CALIBRATION_EDGE + np.array([120, 140]) * ch.WORD
    step = 100.0 * (1 - np.exp(-(ch.CALIBRATION_EDGE - ch.TONE_EDGE) / 90e-9)) - 30.0
    expected = (1000.0 * np.exp(-(start - moved) / 200e-9) + step * np.exp(-49 * ch.WORD / 90e-9)
                - decay_mean(1000.0, 200e-9, *(span - moved))
                - decay_mean(step, 90e-9, *(span - ch.CALIBRATION_EDGE)))
    assert found["tone_switch_codes"] == pytest.approx(expected, rel=2e-3)
    assert "tone_switch_mv" not in found
    slower = ch.switch_excess(*switch_record(1000.0, tau_ns=400.0))
    assert slower["tone_switch_codes"] > 2 * found["tone_switch_codes"]


def test_switch_table_holds_what_the_model_integrator_does_not():
    ch = characterise
    lsb_mv = 0.04 / 256 * 1000
    # the integrator alone, at the model's own time constant, leaves nothing; at another one it does
    table = np.asarray(ch.switch_excess(*switch_record(), tau_ns=90.0)["tone_switch_mv"])
    assert table.size == 96 + 120 + 1
    assert np.max(np.abs(table)) < 0.01 * lsb_mv
    assert np.max(np.abs(ch.switch_excess(*switch_record(), tau_ns=180.0)["tone_switch_mv"])) > 10 * lsb_mv
    # a fast excess of either sign, from tsel's move one code delay after the edge
    for sign in (1.0, -1.0):
        table = ch.switch_excess(*switch_record(sign * 1000.0, tau_ns=20.0), tau_ns=90.0)["tone_switch_mv"]
        words = np.arange(1, 6)
        assert np.asarray(table)[words] == pytest.approx(
            sign * 1000.0 * lsb_mv * np.exp(-(words * 10 - 1) / 20.0), rel=1e-3)


def test_switch_excess_takes_the_worst_of_the_reading_in_either_order():
    ch = characterise
    for bumps in (((55, 1.0), (80, -2.0)), ((55, -2.0), (80, 1.0))):
        found = ch.switch_excess(*switch_record(integrator_ns=1.0, bumps=bumps))
        assert found["tone_switch_codes"] == pytest.approx(2.0, rel=1e-6)
    # a bump before the reading or after it is not read
    outside = ch.switch_excess(*switch_record(integrator_ns=1.0, bumps=((40, 5.0), (100, 5.0))))
    assert outside["tone_switch_codes"] == pytest.approx(0.0, abs=1e-6)


def test_switch_excess_of_a_garbled_record_fails():
    ch = characterise
    time, vint, vidle, vtop = switch_record(100.0)
    with pytest.raises(CharacterisationError):
        ch.switch_excess(time[:-1], vint, vidle, vtop)
    broken = vint.copy()
    broken[100] = np.nan
    with pytest.raises(CharacterisationError):
        ch.switch_excess(time, broken, vidle, vtop)
    with pytest.raises(CharacterisationError):
        ch.switch_excess(*switch_record(100.0, end=ch.CALIBRATION_EDGE + 130 * ch.WORD))
    with pytest.raises(CharacterisationError):
        ch.switch_excess(time, vint, vtop, vidle)
    with pytest.raises(CharacterisationError):
        ch.switch_excess(time, vidle - (vint - vidle), vidle, vtop)
    with pytest.raises(CharacterisationError):
        ch.switch_excess(time, vint, vidle, vtop, tau_ns=0.0)


def test_switch_deck_wakes_the_detector_with_the_tone_and_calibrates_at_trim_0(tmp_path):
    from test_model_noise import RecordingBench

    ch = characterise
    time, vint, vidle, vtop = switch_record(integrator_ns=1.0, bumps=((60, 3.0),))
    bench = RecordingBench(tmp_path, {"switch.txt": np.column_stack([time, vint, time, vidle, time, vtop])})
    found = ch.tone_switch(bench, {"ctle_cm": 1.3}, 1.0)
    assert found["tone_switch_codes"] == pytest.approx(3.0, rel=1e-6)
    body, control, _ = bench.decks["switch"]
    sources = {words[0]: " ".join(words[3:]) for words in (line.split() for line in body.splitlines())
               if words and words[0].startswith("v")}
    # pd and det_pd fall 20 ns in, tsel rises a word later and the trim falls from 8 to 0 after the 96-word wake
    wake = "pwl(0 1.8 2e-08 1.8 2.003e-08 0)"
    assert sources["vpdoff"] == wake and sources["vdetpd"] == wake
    assert sources["vtsel"] == "pwl(0 0 3e-08 0 3.003e-08 1.8)"
    assert sources["vtrim3"] == "pwl(0 1.8 9.9e-07 1.8 9.9003e-07 0)"
    assert all(float(sources[f"vtrim{i}"]) == 0 for i in range(3))
    assert float(sources["vhigh7"]) == 1.8 and float(sources["vlow7"]) == 1.8 and float(sources["vwck"]) == 0
    assert all(float(sources[f"v{side}{i}"]) == 0 for side in ("high", "low") for i in range(7))
    assert float(sources["vlfsel"]) == 0
    assert "tran 5e-11 2.389e-06" in control
