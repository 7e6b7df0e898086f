import math

import numpy as np


class MeasureError(ValueError):
    pass


CODES = 32


def finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def crossing(time, value, level, start=None, direction=0):
    time = finite(time, "time")
    value = finite(value, "waveform")
    if time.shape != value.shape:
        raise MeasureError("time and waveform differ in length")
    first = 0 if start is None else int(np.searchsorted(time, start))
    above = value[first:] >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        changes = changes[above[changes + 1] == (direction > 0)]
    if changes.size == 0:
        raise MeasureError(f"waveform never crosses {level:g} after {start}")
    index = first + changes[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settle_time(time, value, edge, before, after, fraction=0.9):
    step = after - before
    if not math.isfinite(step) or abs(step) < 1e-6:
        raise MeasureError(f"output step of {step:g} V is too small to time")
    target = before + fraction * step
    return crossing(time, value, target, start=edge, direction=step) - edge


def bandwidth(frequency, gain_db):
    frequency = finite(frequency, "frequency")
    gain_db = finite(gain_db, "gain")
    if frequency.shape != gain_db.shape or frequency.size < 2:
        raise MeasureError("frequency and gain differ in length")
    level = gain_db[0] - 3.0
    below = np.flatnonzero(gain_db < level)
    if below.size == 0:
        raise MeasureError("gain never falls 3 dB below its low-frequency value")
    index = below[0]
    if index == 0:
        raise MeasureError("gain starts below its own -3 dB level")
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return math.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0))


def code_points(table, vdd, tolerance=0.05):
    """{(code, state): [diff, common, current]} from rows of the code bits b0 to b4, fbp, diff, common and current."""
    table = finite(table, "operating points")
    if table.ndim != 2 or table.shape[1] != 9:
        raise MeasureError(f"operating points need 9 columns, got shape {table.shape}")
    rows = {}
    for line in table:
        levels = line[:6] / vdd
        if np.any(np.minimum(np.abs(levels), np.abs(levels - 1)) > tolerance):
            raise MeasureError(f"a code bit or the feedback input lies between the rails: {line[:6]}")
        bits = np.rint(levels).astype(int)
        key = (int(sum(bit << index for index, bit in enumerate(bits[:5]))), "high" if bits[5] else "low")
        if key in rows:
            raise MeasureError(f"operating point {key} appears twice")
        rows[key] = line[6:]
    missing = [(code, state) for code in range(CODES) for state in ("high", "low") if (code, state) not in rows]
    if missing:
        raise MeasureError(f"{len(missing)} operating points missing, first {missing[0]}")
    return rows


def tap_weights(rows):
    # a positive weight subtracts the previous bit
    return np.array([(rows[code, "low"][0] - rows[code, "high"][0]) / 2 for code in range(CODES)])


def tap_figures(weights):
    weights = finite(weights, "tap weights")
    if weights.size != CODES:
        raise MeasureError(f"expected {CODES} tap weights, got {weights.size}")
    full = weights[-1] - weights[0]
    step = full / (CODES - 1)
    if step == 0:
        raise MeasureError("tap weight does not change with the code")
    dnl = np.max(np.abs(np.diff(weights) / step - 1.0))
    return step, full, dnl


def largest(values):
    return float(np.max(finite(values, "values")))


def smallest(values):
    return float(np.min(finite(values, "values")))


def compression_point(vin, vout, drop_db=1.0):
    """Smaller output magnitude, over both polarities, at which the gain has fallen drop_db below its slope at zero."""
    vin = finite(vin, "input sweep")
    vout = finite(vout, "output sweep")
    if vin.shape != vout.shape or vin.size < 5:
        raise MeasureError("input and output sweeps differ in length or are too short")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("input sweep must rise")
    if not vin[0] < 0 < vin[-1]:
        raise MeasureError("input sweep must straddle zero")
    centre = float(np.interp(0.0, vin, vout))
    # slope from the two samples either side of zero
    step = 2 * float(np.median(np.diff(vin)))
    slope = (np.interp(step, vin, vout) - np.interp(-step, vin, vout)) / (2 * step)
    if not abs(slope) > 0:
        raise MeasureError("output does not follow the input")
    limit = 10 ** (-drop_db / 20)
    points = []
    for side in (vin > step, vin < -step):
        x, y = vin[side], vout[side] - centre
        if x[0] < 0:
            x, y = x[::-1], y[::-1]
        ratio = y / (slope * x)
        below = np.flatnonzero(ratio < limit)
        if below.size == 0:
            raise MeasureError(f"gain never falls {drop_db:g} dB inside the sweep")
        index = below[0]
        if index == 0:
            raise MeasureError("gain is already compressed at the first point of the sweep")
        fraction = (ratio[index - 1] - limit) / (ratio[index - 1] - ratio[index])
        points.append(abs(y[index - 1] + fraction * (y[index] - y[index - 1])))
    return float(min(points))


def window_mean(time, value, start, stop):
    time = finite(time, "time")
    value = finite(value, "waveform")
    if time.shape != value.shape:
        raise MeasureError("time and waveform differ in length")
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(value[mask]))


def decision_pairs(table, vdd, tolerance=0.05):
    """{(fbp, d): (diff, common)} from rows of fbp, d, diff and common, with every pair of decisions once."""
    table = finite(table, "full-code points")
    if table.ndim != 2 or table.shape[1] != 4:
        raise MeasureError(f"full-code points need 4 columns, got shape {table.shape}")
    pairs = {}
    for line in table:
        levels = line[:2] / vdd
        if np.any(np.minimum(np.abs(levels), np.abs(levels - 1)) > tolerance):
            raise MeasureError(f"a decision lies between the rails: {line[:2]}")
        key = tuple(int(bit) for bit in np.rint(levels))
        if key in pairs:
            raise MeasureError(f"decisions {key} appear twice")
        pairs[key] = (float(line[2]), float(line[3]))
    if len(pairs) != 4:
        raise MeasureError(f"expected 4 pairs of decisions, got {len(pairs)}")
    return pairs


def second_tap_weight(pairs):
    # a positive weight subtracts a high decision d, as the first tap does
    return float(np.mean([(pairs[first, 0][0] - pairs[first, 1][0]) / 2 for first in (0, 1)]))


def difference(time, value, other_time, other_value):
    """value less the other run's waveform, taken at the first run's time points"""
    time, value = finite(time, "time"), finite(value, "waveform")
    other_time, other_value = finite(other_time, "time"), finite(other_value, "waveform")
    if time.shape != value.shape or other_time.shape != other_value.shape:
        raise MeasureError("time and waveform differ in length")
    if other_time[0] > time[0] or other_time[-1] < time[-1]:
        raise MeasureError("the two runs do not span the same time")
    return value - np.interp(time, other_time, other_value)
