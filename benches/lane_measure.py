import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError(f"{name}: time and value must be equal 1-d arrays of two or more points")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError(f"{name}: waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return t, v


def rising_edges(t, v, level):
    """Times where v crosses level upwards, by linear interpolation."""
    t, v = _checked(t, v, "rising_edges")
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def slicer_edges(t, clock, level, start, hold):
    """Rising clock edges after start whose latch can still be read hold later inside the simulated time."""
    edges = rising_edges(t, clock, level)
    edges = edges[(edges > start) & (edges + hold < t[-1])]
    if edges.size < 2:
        raise MeasureError(f"slicer_edges: {edges.size} clock edges after {start * 1e9:.3f} ns")
    return edges


def decisions_at(t, q, qb, times, unresolved=False):
    """Latched decisions (1 where q is above qb) read at the given instants.

    An output between the rails fails, unless unresolved is set, which marks it -1.
    """
    t, q = _checked(t, q, "decisions q")
    _, qb = _checked(t, qb, "decisions qb")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError("decisions: no read instant")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("decisions: a read instant lies outside the simulated time")
    difference = np.interp(times, t, q) - np.interp(times, t, qb)
    swing = np.max(np.abs(q - qb))
    if swing == 0:
        raise MeasureError("decisions: the latch output never moves")
    between = np.abs(difference) < 0.5 * swing
    if np.any(between) and not unresolved:
        raise MeasureError("decisions: the latch output is not at a rail at a read instant")
    return np.where(between, -1, (difference > 0).astype(int))


def align(received, sent, max_offset):
    """Bit errors at the offset that gives the fewest; received[i] is compared with sent[offset + i].

    Returns (errors, bits compared, offset).
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0 or sent.size == 0:
        raise MeasureError("align: no bits to compare")
    best = None
    for offset in range(0, max_offset + 1):
        count = min(received.size, sent.size - offset)
        if count <= 0:
            break
        errors = int(np.sum(received[:count] != sent[offset:offset + count]))
        if best is None or errors < best[0]:
            best = (errors, count, offset)
    if best is None:
        raise MeasureError("align: the offset range leaves no overlap")
    return best


def _binary(values, name, unresolved=False):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name}: one decision a bit is needed")
    allowed = (values == 0) | (values == 1) | ((values == -1) if unresolved else False)
    if not np.all(allowed):
        raise MeasureError(f"{name}: a decision is neither 0 nor 1")
    return values.astype(int)


def error_disagreements(lane, model, distance_mv, near_mv=5.0):
    """Error decisions of the lane against the model's, bit by bit.

    distance_mv is the model's error slicer input minus its threshold. A disagreement counts as near where the
    model puts that input within near_mv of the threshold. A lane decision of -1 (unresolved when read)
    disagrees with either. Returns (beyond, near, compared).
    """
    lane = _binary(lane, "error_disagreements lane", unresolved=True)
    model = _binary(model, "error_disagreements model")
    distance_mv = np.asarray(distance_mv, dtype=float)
    if lane.shape != model.shape or distance_mv.shape != model.shape:
        raise MeasureError(f"error_disagreements: {lane.size} lane decisions, {model.size} model decisions and "
                           f"{distance_mv.size} distances")
    if not np.all(np.isfinite(distance_mv)):
        raise MeasureError("error_disagreements: a distance from the threshold is not finite")
    apart = lane != model
    near = apart & (np.abs(distance_mv) <= near_mv)
    return int(np.sum(apart & ~near)), int(np.sum(near)), int(lane.size)


def sign_sign_updates(data, errors):
    """Mean sign-sign LMS updates over the bits n from the third on whose data decision is a one.

    dLev takes sign(e(n)), the first tap sign(e(n)) d(n-1) and the second tap sign(e(n)) d(n-2), with each
    decision as +1 or -1. data and errors are in bit order, both paths merged. An error decision of -1
    (unresolved when read) gives no vote.
    """
    data = _binary(data, "sign_sign_updates data")
    errors = _binary(errors, "sign_sign_updates errors", unresolved=True)
    if data.shape != errors.shape:
        raise MeasureError(f"sign_sign_updates: {data.size} data and {errors.size} error decisions")
    if data.size < 3:
        raise MeasureError("sign_sign_updates: three bits or more are needed")
    signed_data = 2 * data - 1
    signed_errors = 2 * errors - 1
    ones = np.flatnonzero((data[2:] == 1) & (errors[2:] >= 0)) + 2
    if ones.size == 0:
        raise MeasureError("sign_sign_updates: no data decision is a one with a resolved error decision")
    return dict(dlev=float(np.mean(signed_errors[ones])),
                tap=float(np.mean(signed_errors[ones] * signed_data[ones - 1])),
                tap2=float(np.mean(signed_errors[ones] * signed_data[ones - 2])))


def error_slicer_comparison(lane, model, near_mv=5.0):
    """The lane's error slicers against the model's record of the same bits.

    lane holds, for each compared bit in time order, its index into the bits sent, its path (odd 0 or 1) and
    the data and error decisions. model holds lists over every bit sent (path, data, error, error_mv), entry k
    belonging to bit k.
    """
    index = np.asarray(lane["index"], dtype=int)
    count = len(model["path"])
    if any(len(model[key]) != count for key in ("data", "error", "error_mv")):
        raise MeasureError("error_slicer_comparison: the model's lists differ in length")
    if index.ndim != 1 or index.size < 3 or np.any(np.diff(index) != 1):
        raise MeasureError("error_slicer_comparison: the compared bits must be three or more in a row")
    if index[0] < 0 or index[-1] >= count:
        raise MeasureError(f"error_slicer_comparison: bits {index[0]}..{index[-1]} outside the model's {count}")
    paths = np.array([{"even": 0, "odd": 1}.get(path, -1) for path in model["path"]])[index]
    if not np.array_equal(paths, np.asarray(lane["odd"], dtype=int)):
        raise MeasureError("error_slicer_comparison: the model decides a bit on the other path")

    model_data = np.asarray(model["data"])[index]
    model_error = np.asarray(model["error"])[index]
    beyond, near, compared = error_disagreements(lane["error"], model_error, np.asarray(model["error_mv"])[index],
                                                 near_mv)
    figures = dict(error_slicer_disagreements=beyond, error_slicer_near=near, error_slicer_compared=compared,
                   error_slicer_unresolved=int(np.sum(np.asarray(lane["error"]) == -1)))
    for side, updates in (("lane", sign_sign_updates(lane["data"], lane["error"])),
                          ("model", sign_sign_updates(model_data, model_error))):
        for loop, value in updates.items():
            figures[f"{loop}_update_{side}"] = value
    return figures


def eye_opening(t, v, centres, bits, ui, points=65):
    """Inner opening of a differential waveform around its own sampling instants.

    centres are the nominal instants of the path's bits, bits the bits sent there.
    Returns height (best phase), width (span of phase with an open eye, in ui) and the best phase offset.
    """
    t, v = _checked(t, v, "eye_opening")
    centres = np.asarray(centres, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if centres.shape != bits.shape or centres.size == 0:
        raise MeasureError("eye_opening: one bit a sampling instant is needed")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("eye_opening: both ones and zeros are needed")
    offsets = np.linspace(-ui / 2, ui / 2, points)
    if centres.min() + offsets[0] < t[0] or centres.max() + offsets[-1] > t[-1]:
        raise MeasureError("eye_opening: the window leaves the simulated time")
    openings = np.array([
        np.min(np.interp(centres[bits == 1] + offset, t, v)) - np.max(np.interp(centres[bits == 0] + offset, t, v))
        for offset in offsets
    ])
    best = int(np.argmax(openings))
    width = np.count_nonzero(openings > 0) * (offsets[1] - offsets[0]) / ui
    return openings[best], width, offsets[best]


def sampling_margin(t, v, edges, bits, threshold=0.0):
    """Smallest signed distance from the threshold at the slicer's own clock edges (negative is a wrong side)."""
    t, v = _checked(t, v, "sampling_margin")
    edges = np.asarray(edges, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if edges.shape != bits.shape or edges.size == 0:
        raise MeasureError("sampling_margin: one bit a clock edge is needed")
    signed = (np.interp(edges, t, v) - threshold) * np.where(bits == 1, 1.0, -1.0)
    return float(np.min(signed))


def energy_per_bit(t, current, vdd, bit_rate, start, stop):
    """Supply energy per bit over [start, stop] from the current drawn out of the supply (positive)."""
    t, current = _checked(t, current, "energy_per_bit")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("energy_per_bit: window outside the simulated time")
    inside = (t >= start) & (t <= stop)
    charge = np.trapezoid(current[inside], t[inside])
    if charge <= 0:
        raise MeasureError("energy_per_bit: the supply delivers no charge; check the current's sign")
    return charge * vdd / ((stop - start) * bit_rate)


def relative_error_pct(model, measured):
    if measured == 0:
        raise MeasureError("relative error: the measured value is zero")
    return abs(model - measured) / abs(measured) * 100.0


def figure_line(name, value):
    """One "name = number" line, whole numbers exactly and the rest to three decimals."""
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"{name}: a truth value is no figure")
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value):d}"
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name}: {value} is not a finite figure")
    return f"{name} = {value:.3f}"
