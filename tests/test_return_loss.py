import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from ctle_measure import MeasurementError, extrapolated_settle, return_loss_db, settle_time  # noqa: E402


def test_matched_load_has_no_reflection():
    assert return_loss_db([100.0 + 0j])[0] > 100


def test_return_loss_of_known_mismatches():
    # 150 and 66.7 ohm both reflect a fifth
    loss = return_loss_db([150.0, 200.0 / 3])
    assert loss == pytest.approx([20 * np.log10(5)] * 2)


def test_return_loss_of_a_capacitive_load():
    impedance = 100 / (1 + 1j)
    assert return_loss_db([impedance])[0] == pytest.approx(-20 * np.log10(abs(-1j / (2 + 1j))))


def test_reversed_probe_is_refused():
    with pytest.raises(MeasurementError, match="reversed"):
        return_loss_db([-100.0 + 0j])


def test_garbled_impedance_is_refused():
    with pytest.raises(MeasurementError):
        return_loss_db([])
    with pytest.raises(MeasurementError):
        return_loss_db([np.nan])


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 200e-6, 20001)
    deviation = 1.3 * np.exp(-time / 20e-6)
    expected = 20e-6 * np.log(1.3 / 10e-3)
    assert settle_time(time, deviation, 0.0, 10e-3) == pytest.approx(expected, abs=2e-8)


def test_settle_time_uses_the_last_excursion():
    time = np.linspace(0, 10, 11)
    signal = np.array([1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0], dtype=float)
    assert settle_time(time, signal, 0.0, 0.5) == pytest.approx(4)


def test_settle_time_is_none_when_the_record_ends_outside():
    time = np.linspace(0, 1e-3, 101)
    assert settle_time(time, np.exp(-time / 1e-3), 0.0, 10e-3) is None


def test_extrapolated_settle_recovers_the_time_constant():
    time = np.linspace(0, 1.2e-3, 1201)
    deviation = 1.3 * np.exp(-time / 0.75e-3)
    settle, tau = extrapolated_settle(time, deviation, 0.0, 10e-3, 0.4e-3)
    assert tau == pytest.approx(0.75e-3, rel=1e-6)
    assert settle == pytest.approx(0.75e-3 * np.log(130), rel=1e-6)


def test_extrapolation_refuses_a_growing_signal():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError, match="decay"):
        extrapolated_settle(time, np.exp(time / 1e-3), 0.0, 10e-3, 0.0)


def test_extrapolation_refuses_too_few_samples():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError, match="too few"):
        extrapolated_settle(time, np.exp(-time / 1e-4), 0.0, 10e-3, 2e-3)
