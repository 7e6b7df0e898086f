import numpy as np

from clock_measure import MeasureError, crossings, trace

# a decision is read this long before the next clock edge, clear of the edge itself
READ_GUARD = 0.2e-9


def levels_settle(time, levels, start, instants, tolerance, final_count):
    """Time from start to the first decision instant from which each named level stays within tolerance of
    its mean over the last final_count instants."""
    if not levels:
        raise MeasureError("no level to settle")
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    instants = np.asarray(instants, dtype=float)
    instants = instants[instants > start]
    if instants.size < final_count + 2:
        raise MeasureError(f"{instants.size} decision instants after {start:g} s, too few to judge")
    times = {}
    for name, value in levels.items():
        time, value = trace(time, value, name)
        if instants[-1] > time[-1]:
            raise MeasureError(f"{name}: the decision instants run past the record")
        samples = np.interp(instants, time, value)
        final = float(np.mean(samples[-final_count:]))
        outside = np.abs(samples - final) > tolerance
        if outside[-final_count:].any():
            raise MeasureError(f"{name} still moves by more than {tolerance:.3g} over the last {final_count} decisions")
        first = np.flatnonzero(outside)[-1] + 1 if outside.any() else 0
        times[name] = float(instants[first] - start)
    return times


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def decisions_resume(time, clock, differential, output, vdd, start, fraction=0.5, least=0.01):
    """Time from start to the first comparator clock edge from which every decision is right.

    An edge counts once the preamplifier output at the edge has its settled sign and at least fraction of
    its settled size, and the comparator output read before the next edge shows that decision (high for a
    positive differential). The settled differential is the one at the last edge."""
    time, clock = trace(time, clock, "clock")
    _, differential = trace(time, differential, "differential")
    _, output = trace(time, output, "output")
    edges = crossings(time, clock, vdd / 2, "rise")
    edges = edges[edges > start]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} comparator clock edges after {start:g} s, too few to judge")
    period = float(np.median(np.diff(edges)))
    if edges[-1] + period - READ_GUARD > time[-1]:
        edges = edges[:-1]
    inputs = np.interp(edges, time, differential)
    settled = float(inputs[-1])
    if abs(settled) < least:
        raise MeasureError(f"settled preamplifier output {settled * 1e3:.2f} mV is too small to call a decision")
    expected = int(settled > 0)
    reads = np.interp(edges + period - READ_GUARD, time, output)
    right = [np.sign(value) == np.sign(settled) and abs(value) >= fraction * abs(settled)
             and logic_level(read, vdd) == expected for value, read in zip(inputs, reads)]
    if not right[-1]:
        raise MeasureError("the comparator is still not deciding at the end of the record")
    wrong = [index for index, good in enumerate(right) if not good]
    first = wrong[-1] + 1 if wrong else 0
    return float(edges[first] - start)
