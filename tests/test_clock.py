import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from clock_measure import (  # noqa: E402
    MeasureError, crossings, edge_delays, empty_cells, mean_between, settle_time,
    transition_times, worst,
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
