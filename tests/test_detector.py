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

import detector_post  # noqa: E402
from detector_measure import (  # noqa: E402
    MeasurementError,
    corner_frequency,
    dac_linearity,
    decided_level,
    exponential_settling,
    period_means,
    power_ratio_db,
    resonance,
    response_at,
    settled_mean,
    window_mean,
)
from model.detector import interpolated_peak, square_law, window_db  # noqa: E402
from model.landing import adaptation, loop_code, pattern_samples, thresholds  # noqa: E402
from model.link import Link  # noqa: E402
from model.nominal import nominal_params  # noqa: E402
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


def test_dac_levels_fail_on_missing_garbled_and_short_sweeps(tmp_path):
    path = tmp_path / "dac.txt"
    with pytest.raises(SimulationError, match="missing"):
        detector_post.dac_levels(path)
    codes = np.arange(256.0)
    np.savetxt(path, np.column_stack([codes, 1.1 + codes * 1e-3]))
    assert detector_post.dac_levels(path)[255] == pytest.approx(1.355)
    assert detector_post.dac_figures(tmp_path)["vdac_lsb_mv"] == pytest.approx(1.0)
    np.savetxt(path, np.column_stack([codes[:200], 1.1 + codes[:200] * 1e-3]))
    with pytest.raises(SimulationError, match="codes 0 to 255"):
        detector_post.dac_levels(path)
    path.write_text("0 garbage\n")
    with pytest.raises(SimulationError, match="unreadable"):
        detector_post.dac_levels(path)


@pytest.mark.parametrize("arguments", [["ratio"], ["tone"], ["supply"], ["dac"]])
def test_post_outside_signoff_fails_clearly(arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "detector_post.py"), *arguments],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("arguments", [[], ["ratios"], ["ratio", "tone"]])
def test_post_refuses_an_unknown_deck(arguments, tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "detector_post.py"), *arguments],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "ratio, tone, supply or dac" in result.stderr


def test_supply_figures_of_known_currents_in_either_column(tmp_path):
    time = np.linspace(0, 180e-9, 3601)
    awake = np.where(time < 100e-9, -2e-3, -954e-6)
    asleep = np.full(time.size, -237e-6)
    # awake until 40 ns, then 474 uA, twice the asleep current, inside the window
    slept = np.where(time < 40e-9, -954e-6, -474e-6)
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time, awake, time, asleep, time, slept]))
    assert detector_post.supply_figures(tmp_path) == pytest.approx(
        {"supply_awake_ua": 954, "supply_asleep_ua": 237, "supply_slept_ua": 474, "sleep_excess_pct": 100})
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time, asleep, time, slept, time, awake]))
    assert detector_post.supply_figures(tmp_path) == pytest.approx(
        {"supply_awake_ua": 237, "supply_asleep_ua": 474, "supply_slept_ua": 954,
         "sleep_excess_pct": 100 * (954 / 474 - 1)})
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time, awake, time, np.zeros(time.size), time, slept]))
    with pytest.raises(MeasurementError, match="not positive"):
        detector_post.supply_figures(tmp_path)
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time, awake, time, asleep]))
    with pytest.raises(SimulationError):
        detector_post.supply_figures(tmp_path)
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time[:1000], awake[:1000]] * 3))
    with pytest.raises(MeasurementError, match="cover"):
        detector_post.supply_figures(tmp_path)


def test_window_mean_of_a_step_on_uneven_samples():
    time = np.concatenate([np.linspace(0, 50e-9, 11), np.linspace(50.1e-9, 200e-9, 3001)])
    value = np.where(time < 100e-9, 1e-3, 3e-3)
    assert window_mean(time, value, 60e-9, 140e-9) == pytest.approx(2e-3, rel=1e-3)
    assert window_mean(time, value, 0.0, 40e-9) == pytest.approx(1e-3)
    with pytest.raises(MeasurementError, match="cover"):
        window_mean(time, value, 150e-9, 250e-9)
    with pytest.raises(MeasurementError, match="after"):
        window_mean(time, value, 140e-9, 60e-9)
    with pytest.raises(MeasurementError, match="finite"):
        window_mean(time, np.full(time.size, np.nan), 60e-9, 140e-9)


def test_trim_code_reads_the_lines_and_refuses_a_level_between_the_rails():
    assert detector_post.trim_code([0.0, 1.8, 1.8, 0.0], 1.8) == 6
    assert detector_post.trim_code([1.71, 0.0, 0.0, 1.71], 1.71) == 9
    with pytest.raises(MeasurementError, match="between the rails"):
        detector_post.trim_code([0.0, 0.9, 1.8, 0.0], 1.8)
    with pytest.raises(MeasurementError, match="four"):
        detector_post.trim_code([0.0, 1.8], 1.8)


def tone_levels(peak):
    return [1.0 - 0.002 * (code - peak) ** 2 for code in range(16)]


def test_tone_peak_on_either_side_and_near_an_end():
    for peak in (6.3, 5.7, 9.0):
        code, offset = detector_post.tone_peak(tone_levels(peak))
        assert code == round(peak)
        assert code + offset == pytest.approx(peak, abs=0.05)
    with pytest.raises(MeasurementError, match="too near an end"):
        detector_post.tone_peak(tone_levels(1.2))


def write_tone_levels(folder, levels, frequency=800e6):
    for code, level in enumerate(levels):
        np.savetxt(folder / f"tone{code}.txt", [[frequency, level]])


def test_tone_levels_fail_on_a_missing_code_or_another_frequency(tmp_path):
    write_tone_levels(tmp_path, tone_levels(6.3))
    assert detector_post.tone_levels(tmp_path) == pytest.approx(tone_levels(6.3))
    np.savetxt(tmp_path / "tone7.txt", [[810e6, 1.0]])
    with pytest.raises(SimulationError, match="800 MHz"):
        detector_post.tone_levels(tmp_path)
    np.savetxt(tmp_path / "tone7.txt", [[800e6, 1.0], [800e6, 1.0]])
    with pytest.raises(SimulationError, match="one point"):
        detector_post.tone_levels(tmp_path)
    (tmp_path / "tone7.txt").unlink()
    with pytest.raises(SimulationError, match="missing"):
        detector_post.tone_levels(tmp_path)


def test_comparator_failures_tell_a_swapped_output():
    time = np.linspace(0, 300e-9, 3001)
    rise = np.full(time.size, 12e-3)
    vidle = np.full(time.size, 0.95)
    vtop = vidle + 40e-3
    # vint lies above the threshold at code 0 and below it at code 255
    high = np.where(time < 250e-9, 1.8, 0.0)
    low = np.where(time < 250e-9, 0.0, 1.8)
    assert detector_post.comparator_failures(time, rise, vtop, vidle, high, low, 1.8) == []
    failures = detector_post.comparator_failures(time, rise, vtop, vidle, low, high, 1.8)
    assert len(failures) == 4 and failures[0].startswith("det_hi 0")
    with pytest.raises(MeasurementError, match="too close"):
        detector_post.comparator_failures(time, np.full(time.size, 1e-3), vtop, vidle, high, low, 1.8)


def test_period_means_of_offset_sine_and_step():
    time = np.linspace(0, 400e-9, 40001)
    value = 0.012 + 0.005 * np.sin(2 * np.pi * time / 80e-9)
    assert period_means(time, value, 20e-9, 80e-9, 4) == pytest.approx([0.012] * 4, rel=1e-4)
    step = np.where(time < 100e-9, 0.0, 0.01)
    assert period_means(time, step, 20e-9, 80e-9, 2) == pytest.approx([0.0, 0.01], abs=1e-5)


def test_period_means_rejects_short_or_garbled_waveforms():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasurementError, match="cover"):
        period_means(time, time, 20e-9, 80e-9, 3)
    broken = np.ones_like(time)
    broken[50] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        period_means(time, broken, 20e-9, 80e-9, 2)
    with pytest.raises(MeasurementError):
        period_means(time[:-1], time, 20e-9, 80e-9, 2)


def test_settled_mean_takes_the_last_and_checks_the_one_before():
    assert settled_mean([0.5, 1.0, 1.004], 0.01) == pytest.approx(1.004)
    assert settled_mean([1.004, 1.0], 0.01) == pytest.approx(1.0)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_mean([0.9, 1.0], 0.01)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_mean([1.0, 0.9], 0.01)
    with pytest.raises(MeasurementError, match="two or more"):
        settled_mean([1.0], 0.01)


def test_power_ratio_in_both_orders_and_bad_levels():
    assert power_ratio_db(2e-3, 1e-3) == pytest.approx(3.0103, abs=1e-4)
    assert power_ratio_db(1e-3, 2e-3) == pytest.approx(-3.0103, abs=1e-4)
    for nyquist, low in ((0.0, 1e-3), (1e-3, -1e-3), (float("nan"), 1e-3)):
        with pytest.raises(MeasurementError, match="positive"):
            power_ratio_db(nyquist, low)


def parabola(vertex, count=16):
    codes = np.arange(count)
    return 50.0 - 3.0 * (codes - vertex) ** 2


def test_interpolated_peak_finds_the_vertex_on_either_side():
    assert interpolated_peak(parabola(5.3)) == (5, pytest.approx(0.3, abs=1e-9))
    assert interpolated_peak(parabola(5.7)) == (6, pytest.approx(-0.3, abs=1e-9))


def test_interpolated_peak_fails_on_end_code_flat_or_garbled_levels():
    with pytest.raises(ValueError, match="end code"):
        interpolated_peak(parabola(15.2))
    with pytest.raises(ValueError, match="end code"):
        interpolated_peak(parabola(-0.4))
    with pytest.raises(ValueError, match="finite"):
        interpolated_peak([1.0, float("nan"), 2.0, 1.0])
    with pytest.raises(ValueError, match="three"):
        interpolated_peak([1.0, 2.0])


def test_window_and_thresholds_follow_the_registers():
    assert window_db(8) == pytest.approx(10 * math.log10(72 / 56))
    assert window_db(0) == 0.0
    assert thresholds(100, 40, 8, slope=0) == (141, 109)
    assert thresholds(100, 20, 8, slope=0) == (70, 55)
    assert thresholds(200, 40, 8, slope=0) == (255, 219)
    for ratio, band in ((0, 8), (64, 8), (40, 16), (40, -1)):
        with pytest.raises(ValueError):
            thresholds(100, ratio, band)


def test_loop_code_from_below_from_above_and_at_a_reversal():
    levels = np.arange(16) * 10.0

    def decide(low, high):
        return loop_code(levels, lambda level: level > high, lambda level: level < low)

    assert decide(105, 125) == 11
    assert decide(15, 35) == 3
    assert decide(70, 70) == 7
    assert decide(112, 118) == 12
    assert decide(32, 38) == 4
    assert decide(500, 600) == 15
    assert decide(-20, -10) == 0


def test_square_law_fit_and_rejection():
    vin = np.linspace(-300, 300, 61)
    c2, c4 = square_law((vin, 3e-3 * vin ** 2 - 2e-9 * vin ** 4))
    assert c2 == pytest.approx(3e-3, rel=1e-6)
    assert c4 == pytest.approx(-2e-9, rel=1e-6)
    with pytest.raises(ValueError, match="square"):
        square_law((vin, -3e-3 * vin ** 2))


def test_pattern_level_matches_the_stepped_detector():
    params = nominal_params()
    link = Link(params, 10, phase_ps=0.0)
    for kind, lowpass in (("bandpass", 0), ("lowpass", 1)):
        samples = pattern_samples(link, kind, 9, 8)
        expected = float(np.mean(link.detector.square(samples, bool(lowpass))))
        stepped = Link(params, 10, phase_ps=0.0)
        for _ in range(80):
            stepped.step(ctle=9, trim=8, lf=lowpass)
        levels = []
        for _ in range(127):
            stepped.step(ctle=9, trim=8, lf=lowpass)
            levels.append(stepped.detector.level_mv)
        assert np.mean(levels) == pytest.approx(expected, rel=0.03)


def test_threshold_code_of_a_steady_level():
    detector = Link(nominal_params(), 10, phase_ps=0.0).detector
    level = detector.threshold_mv(77) + 0.3 * (detector.threshold_mv(78) - detector.threshold_mv(77))
    assert detector.code_of(level + detector.comparator_offset_mv) == 77
    assert detector.code_of(detector.threshold_mv(255) + 10.0 + detector.comparator_offset_mv) == 255
    assert detector.code_of(-5.0) == 0


def test_adaptation_lands_every_channel_inside_the_codes():
    result = adaptation(nominal_params(), 32, 8, channels=(6, 16))
    assert 1 <= result["trim"] <= 14 and abs(result["offset"]) <= 0.5
    for row in result["channels"].values():
        assert 0 <= row["best"] <= 15 and 0 <= row["landed"] <= 15
        assert row["thr_lo"] <= row["thr_hi"]
        assert np.all(np.diff(row["ratio_db"]) > 0)


def write_ratio_run(folder, levels, peak=6.3, trim=6):
    write_tone_levels(folder, tone_levels(peak))
    time = np.linspace(0, 440.75e-9, 14693)
    bits = [1.8 * ((trim >> bit) & 1) for bit in range(4)]
    np.savetxt(folder / "trim.txt", np.column_stack([column for bit in bits for column in (time, np.full(time.size, bit))]))
    for name, level in levels.items():
        gate = 0.05 * np.sin(2 * np.pi * 800e6 * time)
        np.savetxt(folder / f"{name}.txt", np.column_stack([time, np.full(time.size, level), time, gate]))


def test_ratio_figures_of_known_levels_in_both_orders(tmp_path):
    write_ratio_run(tmp_path, {"band": 2e-3, "low": 1e-3, "bandhalf": 0.5e-3, "lowhalf": 0.25e-3})
    found = detector_post.ratio_figures(tmp_path, 1.8)
    assert (found["tone_peak_code"], found["tone_margin_codes"]) == (6, 6)
    assert found["ratio_raw_db"] == pytest.approx(3.0103, abs=1e-4)
    assert found["ratio_db"] == pytest.approx(3.0103 + 0.37 * found["tone_offset_codes"], abs=1e-4)
    assert found["tone_offset_codes"] == pytest.approx(0.3, abs=0.05)
    assert found["ratio_half_amplitude_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["band_gate_mv"] == pytest.approx(50 / np.sqrt(2), rel=1e-3)
    write_ratio_run(tmp_path, {"band": 1e-3, "low": 2e-3, "bandhalf": 0.25e-3, "lowhalf": 0.25e-3})
    found = detector_post.ratio_figures(tmp_path, 1.8)
    assert found["ratio_raw_db"] == pytest.approx(-3.0103, abs=1e-4)
    assert found["ratio_half_amplitude_db"] == pytest.approx(3.0103, abs=1e-4)


def test_ratio_figures_refuse_a_transient_at_another_trim_or_a_missing_copy(tmp_path):
    write_ratio_run(tmp_path, {"band": 2e-3, "low": 1e-3, "bandhalf": 0.5e-3, "lowhalf": 0.25e-3}, trim=7)
    with pytest.raises(MeasurementError, match="trim 7"):
        detector_post.ratio_figures(tmp_path, 1.8)
    write_ratio_run(tmp_path, {"band": 2e-3, "low": 1e-3, "bandhalf": 0.5e-3})
    (tmp_path / "lowhalf.txt").unlink(missing_ok=True)
    with pytest.raises(SimulationError, match="missing"):
        detector_post.ratio_figures(tmp_path, 1.8)


def write_tone_run(folder, trim=6):
    write_tone_levels(folder, tone_levels(6.3))
    frequency = np.logspace(6, np.log10(5e9), 370)
    low = 0.8 / np.sqrt(1 + (frequency / 150e6) ** 2)
    np.savetxt(folder / "responses.txt", np.column_stack([frequency, 0.4 * band_pass(frequency, 800e6, 2.0),
                                                          frequency, low]))
    time = np.linspace(0, 290e-9, 5801)
    rise = 1 - np.exp(-time / 90e-9)
    np.savetxt(folder / "squarer.txt", np.column_stack([time, 0 * time, time, 0.012 * rise, time, 0.047 * rise]))
    high = np.where(time < 250e-9, 1.8, 0.0)
    bits = [1.8 * ((trim >> bit) & 1) for bit in range(4)]
    columns = [0.95 + 0.012 * rise, np.full(time.size, 0.95), np.full(time.size, 0.99), high, 1.8 - high]
    columns += [np.full(time.size, bit) for bit in bits]
    np.savetxt(folder / "transient.txt", np.column_stack([part for column in columns for part in (time, column)]))
    np.savetxt(folder / "supply.txt", np.column_stack([time, np.full(time.size, -1e-3)]))


def test_tone_figures_of_a_known_run(tmp_path):
    write_tone_run(tmp_path)
    found, failures = detector_post.tone_figures(tmp_path, 1.8)
    assert failures == [] and found["comparator_failures"] == 0
    assert found["tone_peak_code"] == 6
    assert found["bpf_centre_mhz"] == pytest.approx(800, rel=0.005)
    assert found["bpf_q"] == pytest.approx(2.0, rel=0.01)
    assert found["bpf_gain_db"] == pytest.approx(20 * np.log10(0.4), abs=0.01)
    assert found["lowpass_mhz"] == pytest.approx(150, rel=0.01)
    assert found["integrator_tau_ns"] == pytest.approx(90, rel=0.01)
    assert found["squarer_mv_at_100mv"] == pytest.approx(12, rel=0.01)
    assert found["squarer_mv_at_200mv"] == pytest.approx(47, rel=0.01)
    assert found["tone_power_mv"] == pytest.approx(12, rel=0.01)
    assert (found["vidle_v"], found["vtop_v"]) == pytest.approx((0.95, 0.99))
    assert found["detector_power_mw"] == pytest.approx(1.8)


def test_tone_figures_refuse_another_trim_and_count_a_stuck_comparator(tmp_path):
    write_tone_run(tmp_path, trim=5)
    with pytest.raises(MeasurementError, match="trim 5"):
        detector_post.tone_figures(tmp_path, 1.8)
    write_tone_run(tmp_path)
    data = np.loadtxt(tmp_path / "transient.txt")
    data[:, 7] = 1.8
    np.savetxt(tmp_path / "transient.txt", data)
    found, failures = detector_post.tone_figures(tmp_path, 1.8)
    assert found["comparator_failures"] == 1 and failures[0].startswith("det_hi 1")
