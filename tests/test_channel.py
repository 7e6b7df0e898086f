import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim.spice import read_wrdata, run_ngspice
from channel import generate, line, measure, source

LOSSES = line.LOSSES_DB


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    names = [path.name for path in generate.write(folder)]
    return folder, names


@pytest.fixture(scope="module")
def ac(decks):
    folder, names = decks
    run_ngspice(measure.ac_deck(names, LOSSES), folder, "ac")
    return measure.responses(read_wrdata(folder / "ac.txt"), len(LOSSES))


@pytest.fixture(scope="module")
def pulse(decks, ac):
    folder, names = decks
    run_ngspice(measure.pulse_deck(names, LOSSES), folder, "pulse")
    return read_wrdata(folder / "pulse.txt", 1 + len(LOSSES))


# channels in ngspice

@pytest.mark.parametrize("index", range(len(LOSSES)))
def test_loss_at_nyquist(ac, index):
    frequency, responses = ac
    assert measure.loss_at(frequency, 2 * responses[index]) == pytest.approx(LOSSES[index], abs=0.02)


@pytest.mark.parametrize("index", range(len(LOSSES)))
def test_s21_follows_rlgc_formula(ac, index):
    # the fit misses the formula by under 1e-4, and the pads add reflections the fit leaves out
    frequency, responses = ac
    band = frequency <= 10e9
    expected = line.s21(frequency[band], line.length_for(LOSSES[index]))
    assert np.max(np.abs(2 * responses[index][band] - expected)) < 1e-3


@pytest.mark.parametrize("index", range(len(LOSSES)))
def test_pulse_matches_inverse_fft(ac, pulse, index):
    # measured 0.04 % of the peak at 16 dB, from the tail past the 80 ns FFT period and the
    # dc sample, while a 2 ps shift of an edge (0.38 % at 16 dB) or a 1 % gain error exceeds 0.2 %
    frequency, responses = ac
    times, expected = measure.pulse_from_response(frequency, responses[index])
    window = times <= measure.PULSE_STOP
    simulated = np.interp(times[window], pulse[:, 0], pulse[:, 1 + index])
    peak = np.max(expected)
    assert np.max(np.abs(simulated - expected[window])) < 0.002 * peak
    assert times[np.argmax(expected)] > line.delay(line.length_for(LOSSES[index]))


def test_pulse_shrinks_with_loss(ac):
    frequency, responses = ac
    peaks = [np.max(measure.pulse_from_response(frequency, response)[1]) for response in responses]
    assert all(later < earlier for earlier, later in zip(peaks, peaks[1:]))


def test_ladder_is_the_same_line(tmp_path):
    (tmp_path / "ch06db.sp").write_text(generate.channel(6, "ladder"))
    run_ngspice(measure.ac_deck(["ch06db.sp"], [6], points=64), tmp_path, "ladder")
    frequency, responses = measure.responses(read_wrdata(tmp_path / "ac.txt"), 1)
    expected = line.s21(frequency, line.length_for(6))
    assert measure.loss_at(frequency, 2 * responses[0]) == pytest.approx(6, abs=0.1)
    assert np.max(np.abs(np.abs(2 * responses[0]) - np.abs(expected))) < 0.005


# generated decks

def test_deck_holds_pads_and_coupling(decks):
    folder, names = decks
    assert names == [f"ch{loss:02d}db.sp" for loss in LOSSES]
    text = (folder / "ch16db.sp").read_text()
    assert ".subckt channel_16db txp txn padp padn" in text
    for element in ("ctxp txp 0 2e-13", "ctxn txn 0 2e-13", "cacp farp padp 1e-07", "cacn farn padn 1e-07",
                    "cpadp padp 0 2e-13", "cpadn padn 0 2e-13"):
        assert element in text
    assert "rel=10" in text


def test_generator_command(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "channel" / "generate.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"ch{loss:02d}db.sp" for loss in LOSSES]
    result = subprocess.run([sys.executable, str(ROOT / "channel" / "generate.py")], capture_output=True, text=True)
    assert result.returncode != 0 and "usage" in result.stderr


def test_lengths_rise_with_loss():
    lengths = [line.length_for(loss) for loss in LOSSES]
    assert all(later > earlier for earlier, later in zip(lengths, lengths[1:]))
    assert line.loss_db(line.NYQUIST, lengths[-1]) == pytest.approx(16, abs=1e-6)
    assert 1.5 < lengths[-1] < 3


def test_fit_is_stable_and_close():
    length = line.length_for(16)
    delay, poles, residues, constant = generate.fit.fit_line(length)
    assert np.all(poles.real < 0)
    frequency = generate.fit.FREQUENCIES
    target = generate.fit.line_s21(frequency, length) * np.exp(2j * np.pi * frequency * delay)
    assert np.max(np.abs(generate.fit.evaluate(frequency, poles, residues, constant) - target)) < 2e-4


# source

def test_source_levels_and_edges():
    times, values = source.waveform([0, 1, 1, 0])
    period = 1 / source.BIT_RATE
    assert values[0] == pytest.approx(-0.8)
    expected_times = [0, period, period + 80e-12, 3 * period, 3 * period + 80e-12, 4 * period]
    assert times == pytest.approx(expected_times)
    assert values == pytest.approx([-0.8, -0.8, 0.8, 0.8, -0.8, -0.8])


def test_source_at_rest_starts_balanced():
    period = 1 / source.BIT_RATE
    times, values = source.waveform([1, 0], start=2 * period, rest=True)
    assert times == pytest.approx([0, 2 * period, 2 * period + 80e-12, 3 * period, 3 * period + 80e-12,
                                   4 * period])
    assert values == pytest.approx([0, 0, 0.8, 0.8, -0.8, -0.8])
    with pytest.raises(ValueError):
        source.waveform([1, 0], rest=True)


def test_source_lines_split_the_swing():
    lines = source.source_lines([1, 0], common_mode=0.9)
    assert lines[0].startswith("vtxp tx_emfp 0 pwl(0 1.3 ")
    assert lines[1] == "rtxp tx_emfp txp 50"
    assert lines[2].startswith("vtxn tx_emfn 0 pwl(0 0.5 ")
    assert lines[3] == "rtxn tx_emfn txn 50"


@pytest.mark.parametrize("bits", [[], [0, 2, 1], ["x"]])
def test_source_rejects_bad_pattern(bits):
    with pytest.raises(ValueError):
        source.source_lines(bits)


def test_prbs7_period_and_balance():
    bits = source.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(len(run) for run in "".join(map(str, bits[:127])).split("0")) == 7
    with pytest.raises(ValueError):
        source.prbs7(10, seed=0)


# measurement functions

def test_loss_at_known_answer():
    frequency = np.array([400e6, 800e6, 1200e6])
    s21 = np.array([0.5, 10 ** (-16 / 20) * np.exp(1j), 0.1])
    assert measure.loss_at(frequency, s21) == pytest.approx(16.0, abs=1e-9)
    assert measure.loss_at(frequency, 2 * s21) == pytest.approx(16.0 - 6.0206, abs=1e-3)


@pytest.mark.parametrize("frequency, s21", [
    ([400e6, 900e6], [0.5, 0.4]),
    ([800e6], [0.5, 0.4]),
    ([], []),
    ([800e6], [0.0]),
    ([800e6], [np.nan]),
])
def test_loss_at_rejects_bad_input(frequency, s21):
    with pytest.raises(measure.MeasurementError):
        measure.loss_at(np.array(frequency), np.array(s21))


def test_worst_error_both_orders():
    assert measure.worst_error({6: 6.05, 16: 15.7}) == pytest.approx(0.3)
    assert measure.worst_error({16: 15.7, 6: 6.05}) == pytest.approx(0.3)
    assert measure.worst_error({6: 6.3, 16: 15.95}) == pytest.approx(0.3)
    assert measure.worst_error({16: 15.95, 6: 6.3}) == pytest.approx(0.3)


@pytest.mark.parametrize("measured", [{}, {6: np.nan}])
def test_worst_error_rejects_bad_input(measured):
    with pytest.raises(measure.MeasurementError):
        measure.worst_error(measured)


def test_responses_known_table():
    table = np.array([[1e6, 0.5, -0.1, 0.2, 0.3], [2e6, 0.4, -0.2, 0.1, 0.0]])
    frequency, responses = measure.responses(table, 2)
    assert frequency == pytest.approx([1e6, 2e6])
    assert responses[0] == pytest.approx([0.5 - 0.1j, 0.4 - 0.2j])
    assert responses[1] == pytest.approx([0.2 + 0.3j, 0.1])


@pytest.mark.parametrize("table", [
    [[1e6, 0.5, -0.1], [2e6, 0.4, -0.2]],
    [[1e6, 0.5, -0.1, 0.2, 0.3]],
    [[2e6, 0.5, -0.1, 0.2, 0.3], [1e6, 0.4, -0.2, 0.1, 0.0]],
    [[1e6, 0.5, -0.1, 0.2, np.inf], [2e6, 0.4, -0.2, 0.1, 0.0]],
])
def test_responses_reject_garbled_table(table):
    with pytest.raises(measure.MeasurementError):
        measure.responses(np.array(table), 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(Exception, match="missing"):
        read_wrdata(tmp_path / "ac.txt")


def test_pulse_of_flat_response_is_the_source_pulse():
    frequency = measure.AC_STEP * np.arange(1, measure.AC_POINTS + 1)
    times, waveform = measure.pulse_from_response(frequency, np.ones(frequency.size, dtype=complex))
    period = 1 / source.BIT_RATE
    start = measure.PULSE_START
    assert np.interp(start + period / 2, times, waveform) == pytest.approx(1.6, abs=0.01)
    assert np.interp(start + 40e-12, times, waveform) == pytest.approx(0.8, abs=0.02)
    assert np.interp(start + period + 40e-12, times, waveform) == pytest.approx(0.8, abs=0.02)
    assert abs(np.interp(start - 100e-12, times, waveform)) < 0.01
    assert abs(np.interp(start + period + 200e-12, times, waveform)) < 0.01


def test_pulse_of_delay_and_gain():
    frequency = measure.AC_STEP * np.arange(1, measure.AC_POINTS + 1)
    response = -0.5 * np.exp(-2j * np.pi * frequency * 10e-9)
    times, waveform = measure.pulse_from_response(frequency, response)
    middle = measure.PULSE_START + 10e-9 + 0.5 / source.BIT_RATE
    assert np.interp(middle, times, waveform) == pytest.approx(-0.8, abs=0.01)
    assert abs(np.interp(middle - 10e-9, times, waveform)) < 0.01


@pytest.mark.parametrize("frequency", [
    np.array([0.0, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6]),
    np.array([1e6, 2e6, 3e6, 5e6, 6e6, 7e6, 8e6, 9e6]),
    np.array([1e6, 2e6, 3e6]),
])
def test_pulse_rejects_bad_grid(frequency):
    with pytest.raises(measure.MeasurementError):
        measure.pulse_from_response(frequency, np.ones(frequency.size, dtype=complex))


# bench

def test_bench_needs_signoff_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "loss_error_db" not in result.stdout


def test_bench_fails_without_ngspice(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel_bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "loss_error_db" not in result.stdout
