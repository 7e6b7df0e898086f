import numpy as np

BIT_RATE = 1.6e9
EDGE = 80e-12
# open circuit, 800 mVppd into a matched 100 ohm load
EMF_PEAK = 0.8
SOURCE_RESISTANCE = 50.0


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit from the seed's top stage."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return bits


def waveform(bits, bit_rate=BIT_RATE, edge=EDGE, start=0.0, rest=False):
    """Corner points of the differential open-circuit voltage, +-EMF_PEAK for 1 and 0.

    With rest, the line sits at zero differential until start, as a balanced line would after a long idle,
    so the AC coupling starts charged to the data's own mean.
    """
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bit pattern must be a non-empty list of 0 and 1")
    period = 1 / bit_rate
    if not 0 < edge < period:
        raise ValueError(f"edge {edge} must lie inside one bit period {period}")
    level = [EMF_PEAK if bit else -EMF_PEAK for bit in bits]
    times, values = [0.0], [level[0]]
    if rest:
        if start <= 0:
            raise ValueError("a source at rest needs a start after t = 0")
        times, values = [0.0, start, start + edge], [0.0, 0.0, level[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = start + k * period
            times += [boundary, boundary + edge]
            values += [level[k - 1], level[k]]
    times.append(start + len(bits) * period)
    values.append(level[-1])
    return np.array(times), np.array(values)


def source_lines(bits, positive="txp", negative="txn", common_mode=0.0, bit_rate=BIT_RATE,
                 edge=EDGE, start=0.0, label="tx", rest=False):
    """PWL source pair behind 50 ohm a side, 800 mVppd into a 100 ohm differential load."""
    times, values = waveform(bits, bit_rate, edge, start, rest)
    lines = []
    for side, node, sign in (("p", positive, 1), ("n", negative, -1)):
        points = " ".join(f"{t:.6g} {common_mode + sign * v / 2:.6g}" for t, v in zip(times, values))
        lines.append(f"v{label}{side} {label}_emf{side} 0 pwl({points})")
        lines.append(f"r{label}{side} {label}_emf{side} {node} {SOURCE_RESISTANCE:g}")
    return lines
