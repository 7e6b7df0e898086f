from pathlib import Path

import numpy as np
import pytest

from model import characterise
from model.characterise import CharacterisationError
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
        assert characterise.tone_point(data, 1) == pytest.approx(exact, rel=1e-3)
    with pytest.raises(characterise.CharacterisationError, match="800 MHz"):
        characterise.tone_point(data[:100], 1)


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


def test_detector_state_check():
    characterise.check_detector_state("training", 1.79, 0.62, 1.8)
    characterise.check_detector_state("data", 0.01, 0.002, 1.8)
    for state, awake, tail in (("training", 0.01, 0.62), ("training", 1.79, 0.1), ("data", 1.79, 0.002),
                               ("data", 0.01, 0.62)):
        with pytest.raises(CharacterisationError, match=f"not in its {state} state"):
            characterise.check_detector_state(state, awake, tail, 1.8)
    with pytest.raises(CharacterisationError, match="unknown"):
        characterise.check_detector_state("asleep", 0.0, 0.0, 1.8)
