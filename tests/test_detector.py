import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from detector_bench import read_dac  # noqa: E402
from detector_measure import (  # noqa: E402
    MeasurementError,
    corner_frequency,
    dac_linearity,
    decided_level,
    exponential_settling,
    peak_code,
    resonance,
    response_at,
)
from sim.spice import SimulationError  # noqa: E402


def band_pass(frequency, centre, quality):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * centre
    return np.abs(s * w0 / quality / (s * s + s * w0 / quality + w0 * w0))


FREQUENCY = np.logspace(np.log10(20e6), np.log10(5e9), 400)


def test_resonance_gives_centre_and_q():
    centre, quality = resonance(FREQUENCY, 0.8 * band_pass(FREQUENCY, 800e6, 2.0))
    assert centre == pytest.approx(800e6, rel=0.005)
    assert quality == pytest.approx(2.0, rel=0.01)


def test_resonance_tells_q_apart():
    _, narrow = resonance(FREQUENCY, band_pass(FREQUENCY, 650e6, 4.0))
    _, wide = resonance(FREQUENCY, band_pass(FREQUENCY, 650e6, 1.0))
    assert narrow == pytest.approx(4.0, rel=0.01)
    assert wide == pytest.approx(1.0, rel=0.01)


def test_resonance_rejects_peak_at_sweep_end():
    with pytest.raises(MeasurementError, match="end of the sweep"):
        resonance(FREQUENCY, band_pass(FREQUENCY, 8e9, 2.0))


def test_resonance_rejects_curve_without_half_power_points():
    flat = 1.0 + 0.01 * band_pass(FREQUENCY, 800e6, 2.0)
    with pytest.raises(MeasurementError, match="3 dB"):
        resonance(FREQUENCY, flat)


def test_response_at_interpolates_and_checks_range():
    magnitude = band_pass(FREQUENCY, 800e6, 2.0)
    assert response_at(FREQUENCY, magnitude, 800e6) == pytest.approx(1.0, rel=0.002)
    assert response_at(FREQUENCY, magnitude, 400e6) == pytest.approx(
        1 / math.sqrt(1 + (2.0 * (0.5 - 2.0)) ** 2), rel=0.01)
    with pytest.raises(MeasurementError, match="outside"):
        response_at(FREQUENCY, magnitude, 10e9)


def test_garbled_curves_fail():
    with pytest.raises(MeasurementError):
        resonance(FREQUENCY[:-1], band_pass(FREQUENCY, 800e6, 2.0))
    broken = band_pass(FREQUENCY, 800e6, 2.0)
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        resonance(FREQUENCY, broken)
    with pytest.raises(MeasurementError, match="rise"):
        resonance(FREQUENCY[::-1], band_pass(FREQUENCY, 800e6, 2.0))
    with pytest.raises(MeasurementError):
        response_at([], [], 800e6)


def test_corner_frequency_of_first_order_low_pass():
    frequency = np.logspace(6, np.log10(5e9), 400)
    magnitude = 1 / np.sqrt(1 + (frequency / 150e6) ** 2)
    assert corner_frequency(frequency, magnitude) == pytest.approx(150e6, rel=0.005)
    magnitude = 1 / np.sqrt(1 + (frequency / 75e6) ** 2)
    assert corner_frequency(frequency, magnitude) == pytest.approx(75e6, rel=0.005)
    with pytest.raises(MeasurementError, match="3 dB"):
        corner_frequency(FREQUENCY, np.ones_like(FREQUENCY))


def test_peak_code_both_orders():
    assert peak_code([0.2, 0.9, 0.5]) == 1
    assert peak_code([0.5, 0.2, 0.9]) == 2
    assert peak_code([0.9, 0.5]) == 0
    assert peak_code([0.5, 0.9]) == 1


def test_peak_code_rejects_missing_or_garbled():
    with pytest.raises(MeasurementError, match="non-empty"):
        peak_code([])
    with pytest.raises(MeasurementError, match="finite"):
        peak_code([0.1, float("nan"), 0.3])


def test_exponential_settling_of_known_step():
    time = np.linspace(0, 400e-9, 8001)
    start, tau, final = 60e-9, 100e-9, 0.017
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    fitted, fitted_tau = exponential_settling(time, value, start, 300e-9)
    assert fitted == pytest.approx(final, rel=0.01)
    assert fitted_tau == pytest.approx(tau, rel=0.01)
    value = np.where(time < start, 0.0, 2 * final * (1 - np.exp(-(time - start) / (tau / 2))))
    fitted, fitted_tau = exponential_settling(time, value, start, 300e-9)
    assert fitted == pytest.approx(2 * final, rel=0.01)
    assert fitted_tau == pytest.approx(tau / 2, rel=0.01)


def test_exponential_settling_keeps_the_sign_of_a_falling_step():
    time = np.linspace(0, 400e-9, 8001)
    value = 0.005 - 0.02 * (1 - np.exp(-time / 50e-9))
    fitted, fitted_tau = exponential_settling(time, value, 0.0, 300e-9)
    assert fitted == pytest.approx(-0.015, rel=0.01)
    assert fitted_tau == pytest.approx(50e-9, rel=0.01)


def test_exponential_settling_with_ripple():
    time = np.linspace(0, 400e-9, 40001)
    value = 0.02 * (1 - np.exp(-time / 100e-9)) + 0.001 * np.sin(2 * np.pi * 100e6 * time)
    fitted, fitted_tau = exponential_settling(time, value, 0.0, 300e-9)
    assert fitted == pytest.approx(0.02, rel=0.03)
    assert fitted_tau == pytest.approx(100e-9, rel=0.05)


def test_exponential_settling_with_known_time_constant():
    time = 42.4e-9 + 10e-9 * np.arange(16)
    value = 0.023 * (1 - np.exp(-(time - 40e-9) / 100e-9)) - 0.001
    fitted, _ = exponential_settling(time, value, 42.4e-9, 200e-9, tau=100e-9)
    assert fitted == pytest.approx(0.022, rel=0.01)
    with pytest.raises(MeasurementError, match="given time constant"):
        exponential_settling(time, value, 42.4e-9, 200e-9, tau=10e-9)
    with pytest.raises(MeasurementError, match="positive"):
        exponential_settling(time, value, 42.4e-9, 200e-9, tau=0.0)


def test_exponential_settling_rejects_bad_input():
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(MeasurementError, match="does not step"):
        exponential_settling(time, np.zeros_like(time), 0.0, 300e-9)
    with pytest.raises(MeasurementError, match="too few"):
        exponential_settling(time, time, 500e-9, 600e-9)
    with pytest.raises(MeasurementError, match="single-pole"):
        exponential_settling(time, np.where(time < 150e-9, 0.0, 1.0), 0.0, 300e-9)
    broken = time.copy()
    broken[7] = np.inf
    with pytest.raises(MeasurementError, match="finite"):
        exponential_settling(time, broken, 0.0, 300e-9)
    with pytest.raises(MeasurementError):
        exponential_settling(time[:-1], time, 0.0, 300e-9)


def test_dac_linearity_of_ideal_and_flawed_ramps():
    levels = 1.1 + np.arange(256) * 0.8e-3
    step, dnl = dac_linearity(levels)
    assert step == pytest.approx(0.8e-3, rel=1e-6)
    assert abs(dnl) < 1e-9
    wide = levels.copy()
    wide[128:] += 0.4e-3
    wide[64:] -= 0.2e-3
    _, dnl = dac_linearity(wide)
    assert dnl == pytest.approx(0.5, abs=0.02)
    narrow = levels.copy()
    narrow[128:] -= 0.4e-3
    narrow[64:] += 0.2e-3
    _, dnl = dac_linearity(narrow)
    assert dnl == pytest.approx(-0.5, abs=0.02)


def test_dac_linearity_rejects_bad_sweeps():
    with pytest.raises(MeasurementError, match="does not rise"):
        dac_linearity(1.3 - np.arange(256) * 1e-3)
    with pytest.raises(MeasurementError, match="at least three"):
        dac_linearity([1.0])
    with pytest.raises(MeasurementError, match="finite"):
        dac_linearity([1.0, float("nan"), 1.2])


def test_decided_level():
    time = np.linspace(0, 100e-9, 1001)
    high = np.full_like(time, 1.8)
    low = np.zeros_like(time)
    toggling = np.where(time < 50e-9, 0.0, 1.8)
    assert decided_level(time, high, 10e-9, 90e-9, 1.8) == 1
    assert decided_level(time, low, 10e-9, 90e-9, 1.8) == 0
    assert decided_level(time, toggling, 10e-9, 90e-9, 1.8) is None
    assert decided_level(time, toggling, 60e-9, 90e-9, 1.8) == 1
    with pytest.raises(MeasurementError, match="no samples"):
        decided_level(time, high, 200e-9, 300e-9, 1.8)


def test_read_dac_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_dac(tmp_path)
    for code in range(256):
        (tmp_path / f"dac_{code}.txt").write_text(f"v(out) = {1.1 + code * 1e-3}\n")
    assert read_dac(tmp_path)[255] == pytest.approx(1.355)
    (tmp_path / "dac_17.txt").write_text("v(out) = garbage\n")
    with pytest.raises(SimulationError, match="unparsed"):
        read_dac(tmp_path)


def test_bench_outside_signoff_fails_clearly():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "detector_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert " = " not in result.stdout
