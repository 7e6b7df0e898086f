import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from clock_measure import (  # noqa: E402
    MeasureError, crossings, edge_delays, empty_cells, mean_between, pair_skew, settle_time,
    tone_amplitude, transition_times, worst,
)


def ramp(time, start, width, low=0.0, high=1.8):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def square(time, period, delay, edge, vdd=1.8):
    # trapezoid clock with linear edges, high for the first half of each period
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 1e-9, 1001)
    value = ramp(time, 200e-12, 100e-12)
    assert crossings(time, value, 0.9, "rise") == pytest.approx([250e-12], abs=1e-15)
    assert crossings(time, 1.8 - value, 0.9, "fall") == pytest.approx([250e-12], abs=1e-15)
    assert crossings(time, value, 0.9, "fall").size == 0


def test_delay_of_a_known_edge_both_polarities():
    time = np.linspace(0, 5e-9, 50001)
    source = square(time, 1.25e-9, 0.3e-9, 50e-12)
    target = square(time, 1.25e-9, 0.3e-9 + 160e-12, 40e-12)
    rise = edge_delays(time, source, target, 0.9, "rise")
    fall = edge_delays(time, source, target, 0.9, "fall")
    # mid-rail sits half an edge into each ramp, 25 ps and 20 ps
    assert rise == pytest.approx(np.full(rise.size, 155e-12), abs=0.2e-12)
    assert fall == pytest.approx(np.full(fall.size, 155e-12), abs=0.2e-12)
    inverted = edge_delays(time, source, 1.8 - target, 0.9, "rise")
    assert inverted.mean() > 700e-12


def clock(time, rises, falls, edge=40e-12, vdd=1.8):
    # linear edges centred on the given instants, low before the first edge
    points = [(moment, 0.0, vdd) for moment in rises] + [(moment, vdd, 0.0) for moment in falls]
    knots, levels = [time[0]], [0.0 if min(rises) < min(falls) else vdd]
    for moment, before, after in sorted(points):
        knots += [moment - edge / 2, moment + edge / 2]
        levels += [before, after]
    knots.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, knots, levels)


def test_delay_to_the_opposite_edge():
    time = np.linspace(0, 6e-9, 60001)
    source = clock(time, [0.5e-9, 1.75e-9, 3.0e-9], [1.125e-9, 2.375e-9, 3.625e-9])
    # rises 0.9 ns after each source rise and falls 0.92 ns after each source fall
    target = clock(time, [1.4e-9, 2.65e-9, 3.9e-9], [0.795e-9, 2.045e-9, 3.295e-9, 4.545e-9])
    expected = {("rise", "rise"): 0.9e-9, ("fall", "fall"): 0.92e-9,
                ("rise", "fall"): 0.295e-9, ("fall", "rise"): 0.275e-9}
    for (direction, target_direction), delay in expected.items():
        measured = edge_delays(time, source, target, 0.9, direction, target_direction=target_direction)
        assert measured == pytest.approx([delay] * 3, abs=0.1e-12)
    with pytest.raises(MeasureError, match="no fall edge"):
        edge_delays(time, source, np.zeros(time.size), 0.9, "rise", target_direction="fall")
    with pytest.raises(MeasureError, match="direction"):
        edge_delays(time, source, target, 0.9, "rise", target_direction="down")


def test_pair_skew_takes_the_larger_offset_either_way():
    time = np.linspace(0, 6e-9, 60001)
    value = clock(time, [1e-9, 3e-9, 5e-9], [2e-9, 4e-9])
    late_fall = clock(time, [2.03e-9, 4.03e-9], [1.01e-9, 3.01e-9, 5.01e-9])
    late_rise = clock(time, [2.01e-9, 4.01e-9], [1.03e-9, 3.03e-9, 5.03e-9])
    early = clock(time, [1.98e-9, 3.98e-9], [0.99e-9, 2.99e-9, 4.99e-9])
    assert pair_skew(time, value, late_fall, 0.9) == pytest.approx(30e-12, abs=0.1e-12)
    assert pair_skew(time, value, late_rise, 0.9) == pytest.approx(30e-12, abs=0.1e-12)
    assert pair_skew(time, value, early, 0.9) == pytest.approx(20e-12, abs=0.1e-12)
    assert pair_skew(time, value, 1.8 - value, 0.9) == pytest.approx(0.0, abs=0.1e-12)
    with pytest.raises(MeasureError, match="complement"):
        pair_skew(time, value, np.zeros(time.size), 0.9)
    with pytest.raises(MeasureError, match="no edge"):
        pair_skew(time, value, late_fall, 0.9, start=5.5e-9)


def test_tone_amplitude_of_known_waves():
    time = np.linspace(0, 10e-9, 100001)
    frequency = 800e6
    tone = 0.3 + 0.7 * np.sin(2 * np.pi * frequency * time + 0.4) + 0.2 * np.sin(4 * np.pi * frequency * time)
    assert tone_amplitude(time, tone, frequency, 1e-9, 6e-9) == pytest.approx(0.7, rel=1e-3)
    assert tone_amplitude(time, tone, 2 * frequency, 1e-9, 6e-9) == pytest.approx(0.2, rel=1e-3)
    square_wave = square(time, 1 / frequency, 0.1e-9, 1e-12, 1.8) - 0.9
    assert tone_amplitude(time, square_wave, frequency, 1e-9, 6e-9) == pytest.approx(4 / np.pi * 0.9, rel=2e-3)
    with pytest.raises(MeasureError, match="whole period"):
        tone_amplitude(time, tone, frequency, 1e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitude(time, tone, frequency, 8e-9, 12e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        tone_amplitude(time, np.full(time.size, np.nan), frequency, 1e-9, 6e-9)


def test_delay_ignores_edges_before_start():
    time = np.linspace(0, 5e-9, 50001)
    source = square(time, 1.25e-9, 0.3e-9, 50e-12)
    target = square(time, 1.25e-9, 0.3e-9 + 100e-12, 50e-12)
    assert edge_delays(time, source, target, 0.9, "rise", start=2e-9).size == 2


def test_transition_time_of_known_edges():
    time = np.linspace(0, 5e-9, 50001)
    value = square(time, 1.25e-9, 0.3e-9, 100e-12)
    rise = transition_times(time, value, 0.36, 1.44, "rise")
    fall = transition_times(time, value, 0.36, 1.44, "fall")
    assert rise == pytest.approx(np.full(rise.size, 60e-12), abs=0.2e-12)
    assert fall == pytest.approx(np.full(fall.size, 60e-12), abs=0.2e-12)
    with pytest.raises(MeasureError):
        transition_times(time, value, 1.44, 0.36, "rise")


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 10e-9
    start = 20e-9
    value = np.where(time < start, 0.0, 0.84 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * np.log(100)
    assert settle_time(time, value, start, 0.84, 0.0084) == pytest.approx(expected, rel=1e-3)
    falling = 1.2 + 0.3 * np.exp(-np.clip(time - start, 0, None) / tau)
    assert settle_time(time, falling, start, 1.2, 0.003) == pytest.approx(expected, rel=1e-3)
    assert settle_time(time, np.full(time.size, 0.84), start, 0.84, 0.0084) == 0.0


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 100e-9, 1001)
    value = 0.84 * (1 - np.exp(-time / 50e-9))
    with pytest.raises(MeasureError, match="still outside"):
        settle_time(time, value, 0.0, 0.84, 0.0084)


def test_mean_of_known_waves():
    time = np.linspace(0, 4e-9, 4001)
    assert mean_between(time, square(time, 1e-9, 0, 1e-15), 0, 4e-9) == pytest.approx(0.9, abs=2e-3)
    assert mean_between(time, 2 * time / 4e-9, 1e-9, 3e-9) == pytest.approx(1.0, abs=1e-9)


def test_worst_picks_in_either_order():
    assert worst({"e": 12.0, "o": 30.0}) == ("o", 30.0)
    assert worst({"o": 30.0, "e": 12.0}) == ("o", 30.0)
    assert worst({"low": 47.1, "high": 50.5}, min) == ("low", 47.1)
    assert worst({"high": 50.5, "low": 47.1}, min) == ("low", 47.1)
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"e": float("nan")})


def test_garbled_traces_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="time points"):
        crossings(time, np.zeros(10), 0.9, "rise")
    with pytest.raises(MeasureError, match="non-finite"):
        crossings(time, np.full(11, np.nan), 0.9, "rise")
    with pytest.raises(MeasureError, match="does not increase"):
        crossings(time[::-1], np.zeros(11), 0.9, "rise")
    with pytest.raises(MeasureError, match="direction"):
        crossings(time, np.zeros(11), 0.9, "up")
    with pytest.raises(MeasureError, match="no rise edge"):
        edge_delays(time, ramp(time, 0.2e-9, 0.1e-9), np.zeros(11), 0.9, "rise")
    with pytest.raises(MeasureError, match="outside the trace"):
        settle_time(time, np.zeros(11), 2e-9, 0.0, 0.01)


def test_empty_cells_finds_stubs_and_missing_cells():
    netlist = """* cells
.subckt rx_term pad_p pad_n vcm cm_fast VDD VSS
.ends rx_term
.subckt bias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD VSS
* reference diode
xref iref iref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends bias
"""
    assert empty_cells(netlist, ["bias", "rx_term", "slicer"]) == ["rx_term", "slicer"]
    assert empty_cells(netlist, ["bias"]) == []
