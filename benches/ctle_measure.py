import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-d sequence")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name} has {array.size} points, expected {length}")
    return array


def gain_at(frequency, gain_db, target):
    frequency = _checked("frequency", frequency)
    gain_db = _checked("gain", gain_db, frequency.size)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(frequency), gain_db))


def boost_summary(boost_db):
    boost = _checked("boost", boost_db)
    if boost.size < 2:
        raise MeasurementError("boost needs at least two codes")
    steps = np.diff(boost)
    return {
        "boost_min_db": float(boost[0]),
        "boost_max_db": float(boost[-1]),
        "step_max_db": float(steps.max()),
        "step_min_db": float(steps.min()),
    }


def pole_frequency(frequency, magnitude):
    frequency = _checked("frequency", frequency)
    magnitude = _checked("magnitude", magnitude, frequency.size)
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasurementError("no -3 dB point inside the sweep")
    index = below[0]
    if index == 0:
        raise MeasurementError("response starts below its own -3 dB level")
    lower, upper = magnitude[index - 1], magnitude[index]
    fraction = (lower - level) / (lower - upper)
    log_frequency = np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])
    return float(np.exp(log_frequency))


def plateau_swing(time, signal, period, settle_fraction=0.5, periods=2):
    time = _checked("time", time)
    signal = _checked("signal", signal, time.size)
    if period <= 0:
        raise MeasurementError("period must be positive")
    if time[-1] - time[0] < periods * period:
        raise MeasurementError("record is shorter than the periods asked for")
    start = time[-1] - periods * period
    highs, lows = [], []
    for index in range(2 * periods):
        begin = start + index * period / 2
        window = (time >= begin + settle_fraction * period / 2) & (time <= begin + period / 2)
        if np.count_nonzero(window) < 3:
            raise MeasurementError("too few samples on a plateau")
        level = float(np.median(signal[window]))
        (highs if index % 2 == 0 else lows).append(level)
    return float(np.mean(highs) - np.mean(lows))


def compression_db(small_in, small_out, large_in, large_out):
    values = np.array([small_in, small_out, large_in, large_out], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasurementError("swings must be finite and non-zero")
    small_gain = abs(small_out / small_in)
    large_gain = abs(large_out / large_in)
    return float(20 * np.log10(small_gain / large_gain))


def settle_time(time, signal, final, tolerance):
    time = _checked("time", time)
    signal = _checked("signal", signal, time.size)
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    outside = np.nonzero(np.abs(signal - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        return None
    return float(time[last + 1])


def extrapolated_settle(time, signal, final, tolerance, fit_from):
    time = _checked("time", time)
    signal = _checked("signal", signal, time.size)
    deviation = np.abs(signal - final)
    window = (time >= fit_from) & (deviation > 0)
    if np.count_nonzero(window) < 5:
        raise MeasurementError("too few samples to fit the settling")
    slope, intercept = np.polyfit(time[window], np.log(deviation[window]), 1)
    if slope >= 0:
        raise MeasurementError("deviation does not decay")
    tau = -1 / slope
    settle = tau * (intercept - np.log(tolerance))
    return float(max(settle, time[0])), float(tau)


def return_loss_db(impedance, reference=100.0):
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.ndim != 1 or impedance.size == 0 or not np.all(np.isfinite(impedance)):
        raise MeasurementError("impedance must be a non-empty finite 1-d sequence")
    if np.any(impedance.real < 0):
        raise MeasurementError("impedance has a negative real part, so the probe is reversed")
    reflection = (impedance - reference) / (impedance + reference)
    with np.errstate(divide="ignore"):
        return -20 * np.log10(np.abs(reflection))


def worse_state(values, sense):
    """State and value that fare worse against a row: sense "max" for an upper limit (larger is worse), "min"
    for a lower limit (smaller is worse), or a number, the centre of a two-sided window (farther is worse)."""
    if len(values) < 2:
        raise MeasurementError("worst of fewer than two states")
    for state, value in values.items():
        if not np.isfinite(value):
            raise MeasurementError(f"state {state} holds a value that is not finite")
    if sense == "max":
        badness = dict(values)
    elif sense == "min":
        badness = {state: -value for state, value in values.items()}
    elif isinstance(sense, (int, float)) and np.isfinite(sense):
        badness = {state: abs(value - sense) for state, value in values.items()}
    else:
        raise MeasurementError(f"unknown sense {sense!r}")
    state = max(badness, key=badness.get)
    return state, float(values[state])
