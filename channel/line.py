import numpy as np
from scipy.optimize import brentq, nnls

LIGHT_SPEED = 299792458.0
NYQUIST = 800e6
LOSSES_DB = (6, 8, 10, 12, 14, 16)

# stripline, one line a side
IMPEDANCE = 50.0
PERMITTIVITY = 4.3
LOSS_TANGENT = 0.02
RESISTANCE_DC = 9.83
RESISTANCE_NYQUIST = 45.0

# pad, coupling and termination
PAD_CAPACITANCE = 200e-15
COUPLING_CAPACITANCE = 100e-9
TERMINATION = 50.0

# wideband Debye span of the laminate, log10 of hertz
DEBYE_LOW = 4.0
DEBYE_HIGH = 12.0

# band and poles of the branch fits
FIT_LOW = 1e6
FIT_HIGH = 20e9
POLES_PER_DECADE = 1.5


def _debye_shape(frequency):
    frequency = np.asarray(frequency, dtype=float)
    ratio = (10**DEBYE_HIGH + 1j * frequency) / (10**DEBYE_LOW + 1j * frequency)
    return np.log10(ratio) / (DEBYE_HIGH - DEBYE_LOW)


def permittivity(frequency):
    shape = _debye_shape(NYQUIST)
    step = PERMITTIVITY * LOSS_TANGENT / -shape.imag
    infinite = PERMITTIVITY - step * shape.real
    return infinite + step * _debye_shape(frequency)


def _skin_corner():
    target = RESISTANCE_NYQUIST / RESISTANCE_DC
    return brentq(lambda corner: np.sqrt(1 + 1j * NYQUIST / corner).real - target, 1.0, 1e9)


SKIN_CORNER = _skin_corner()
INDUCTANCE = IMPEDANCE * np.sqrt(PERMITTIVITY) / LIGHT_SPEED
CAPACITANCE = np.sqrt(PERMITTIVITY) / (IMPEDANCE * LIGHT_SPEED)


def series_impedance(frequency):
    frequency = np.asarray(frequency, dtype=float)
    internal = RESISTANCE_DC * np.sqrt(1 + 1j * frequency / SKIN_CORNER)
    return internal + 2j * np.pi * frequency * INDUCTANCE


def shunt_admittance(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return 2j * np.pi * frequency * CAPACITANCE * permittivity(frequency) / PERMITTIVITY


def line_abcd(frequency, length, impedance=series_impedance, admittance=shunt_admittance):
    z = impedance(frequency)
    y = admittance(frequency)
    gamma = np.sqrt(z * y)
    characteristic = np.sqrt(z / y)
    angle = gamma * length
    cosh, sinh = np.cosh(angle), np.sinh(angle)
    return np.array([[cosh, characteristic * sinh], [sinh / characteristic, cosh]])


def _shunt(admittance):
    one = np.ones_like(admittance)
    return np.array([[one, 0 * one], [admittance, one]])


def _series(impedance):
    one = np.ones_like(impedance)
    return np.array([[one, impedance], [0 * one, one]])


def _cascade(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ij...,jk...->ik...", total, matrix)
    return total


def channel_abcd(frequency, length, line=None):
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    pad = _shunt(1j * omega * PAD_CAPACITANCE)
    coupling = _series(1 / (1j * omega * COUPLING_CAPACITANCE))
    middle = line if line is not None else line_abcd(frequency, length)
    return _cascade(pad, middle, coupling, pad)


def transmission(abcd, reference=TERMINATION):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / reference + c * reference + d)


def s21(frequency, length):
    """Differential S21 of a channel, 100 ohm reference, from the line's RLGC formula."""
    return transmission(channel_abcd(frequency, length))


def loss_db(frequency, length):
    return -20 * np.log10(np.abs(s21(frequency, length)))


def length_for(loss):
    return brentq(lambda length: loss_db(NYQUIST, length) - loss, 0.01, 10.0, xtol=1e-9)


def delay(length):
    return length * np.sqrt(PERMITTIVITY) / LIGHT_SPEED


def _poles():
    decades = np.log10(FIT_HIGH / FIT_LOW)
    count = int(np.ceil(decades * POLES_PER_DECADE)) + 1
    return 2 * np.pi * np.logspace(np.log10(FIT_LOW), np.log10(FIT_HIGH), count)


def _fit_frequencies():
    return np.logspace(np.log10(FIT_LOW), np.log10(FIT_HIGH), 400)


def _fit(target, columns):
    weight = np.abs(target)
    basis = np.array(columns).T / weight[:, None]
    system = np.vstack([basis.real, basis.imag])
    normal = target / weight
    values, _ = nnls(system, np.concatenate([normal.real, normal.imag]))
    return values


def skin_branches():
    """Internal impedance per metre as R0 + L0 in series with parallel R-L pairs."""
    frequency = _fit_frequencies()
    s = 2j * np.pi * frequency
    target = RESISTANCE_DC * np.sqrt(1 + 1j * frequency / SKIN_CORNER)
    poles = _poles()
    values = _fit(target, [np.ones_like(s), s * 1e-9] + [s / (s + pole) for pole in poles])
    pairs = [(value, value / pole) for value, pole in zip(values[2:], poles) if value > 0]
    return values[0], values[1] * 1e-9, pairs


def dielectric_branches():
    """Shunt admittance per metre as C0 in parallel with series R-C branches."""
    frequency = _fit_frequencies()
    s = 2j * np.pi * frequency
    target = shunt_admittance(frequency)
    poles = _poles()
    values = _fit(target, [s * 1e-10] + [s / (1 + s / pole) * 1e-12 for pole in poles])
    branches = [(1 / (value * 1e-12 * pole), value * 1e-12)
                for value, pole in zip(values[1:], poles) if value > 0]
    return values[0] * 1e-10, branches


def branch_impedance(frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    resistance0, inductance0, pairs = skin_branches()
    total = resistance0 + s * (inductance0 + INDUCTANCE)
    for resistance, inductance in pairs:
        total = total + resistance * s * inductance / (resistance + s * inductance)
    return total


def branch_admittance(frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    capacitance0, branches = dielectric_branches()
    total = s * capacitance0
    for resistance, capacitance in branches:
        total = total + s * capacitance / (1 + s * resistance * capacitance)
    return total
