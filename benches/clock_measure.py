import numpy as np


class MeasureError(ValueError):
    pass


def trace(time, value, name="trace"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError(f"{name}: time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"{name}: {time.size} time points against {value.size} values")
    if time.size < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, value


def crossings(time, value, level, direction):
    time, value = trace(time, value)
    if direction == "rise":
        index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    elif direction == "fall":
        index = np.flatnonzero((value[:-1] > level) & (value[1:] <= level))
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def edge_delays(time, source, target, level, direction, start=0.0, target_direction=None):
    """Delay from each source crossing after start to the next target crossing (same direction unless given)."""
    target_direction = target_direction or direction
    launch = crossings(time, source, level, direction)
    launch = launch[launch >= start]
    arrive = crossings(time, target, level, target_direction)
    delays = []
    for moment in launch:
        later = arrive[arrive > moment]
        if later.size:
            delays.append(later[0] - moment)
    if not delays:
        raise MeasureError(
            f"no {target_direction} edge of the target follows a {direction} source edge after {start:g} s")
    return np.array(delays)


def pair_skew(time, value, complement, level, start=0.0):
    """Largest offset between an edge of value after start and the nearest opposite edge of its complement."""
    offsets = []
    for direction, opposite in (("rise", "fall"), ("fall", "rise")):
        edges = crossings(time, value, level, direction)
        edges = edges[edges >= start]
        others = crossings(time, complement, level, opposite)
        if edges.size and not others.size:
            raise MeasureError(f"the complement has no {opposite} edge")
        offsets += [np.min(np.abs(others - moment)) for moment in edges]
    if not offsets:
        raise MeasureError(f"no edge after {start:g} s")
    return float(max(offsets))


def transition_times(time, value, low, high, direction, start=0.0):
    """Low-to-high crossing span of each edge (rise) or high-to-low (fall)."""
    if not low < high:
        raise MeasureError(f"low level {low} is not below high level {high}")
    first, last = (low, high) if direction == "rise" else (high, low)
    begins = crossings(time, value, first, direction)
    ends = crossings(time, value, last, direction)
    ends = ends[ends >= start]
    spans = []
    for moment in ends:
        earlier = begins[begins < moment]
        if earlier.size:
            spans.append(moment - earlier[-1])
    if not spans:
        raise MeasureError(f"no complete {direction} edge between {low} and {high} after {start:g} s")
    return np.array(spans)


def settle_time(time, value, start, final, tolerance, window_end=None):
    """Time from start until value stays within tolerance of final."""
    time, value = trace(time, value)
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the trace")
    keep = time >= start
    if window_end is not None:
        keep &= time <= window_end
    time, value = time[keep], value[keep]
    outside = np.abs(value - final) > tolerance
    if outside[-1]:
        raise MeasureError(f"value {value[-1]:.6g} is still outside {final:.6g} +- {tolerance:.3g} at the end")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    error_out = abs(value[last] - final) - tolerance
    error_in = abs(value[last + 1] - final) - tolerance
    moment = time[last] + error_out / (error_out - error_in) * (time[last + 1] - time[last])
    return moment - start


def mean_between(time, value, start, stop):
    time, value = trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the trace")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component at frequency over whole periods from start."""
    time, value = trace(time, value)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, not {frequency}")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period")
    stop = start + periods / frequency
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the trace")
    grid = np.linspace(start, stop, 200 * periods + 1)
    sampled = np.interp(grid, time, value)
    phase = np.exp(-2j * np.pi * frequency * grid)
    return float(2 * abs(np.trapezoid(sampled * phase, grid)) / (stop - start))


def worst(values, pick=max):
    """Name and value of the worst entry of a mapping."""
    if not values:
        raise MeasureError("nothing to pick from")
    for name, number in values.items():
        if not np.isfinite(number):
            raise MeasureError(f"{name} is not a finite number")
    name = pick(values, key=values.get)
    return name, values[name]


def empty_cells(netlist, names):
    """Cells among names whose subcircuit is missing or holds no element."""
    bodies = {}
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            bodies[current] = 0
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith(".") and not head.startswith("+"):
            bodies[current] += 1
    return [name for name in names if bodies.get(name, 0) == 0]
