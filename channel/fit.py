import numpy as np

from channel import line

FREQUENCIES = np.concatenate([np.logspace(5, 8, 60, endpoint=False), np.linspace(1e8, 20e9, 400)])
POLE_PAIRS = 8
REAL_POLES = 2
ITERATIONS = 10


def line_s21(frequency, length):
    """S21 of the bare line between 50 ohm references."""
    return line.transmission(line.line_abcd(frequency, length))


def removed_delay(length):
    """Group delay of the line at the top of the fit band, taken out before fitting."""
    top = np.array([FREQUENCIES[-1] * 0.999, FREQUENCIES[-1]])
    phase = np.unwrap(np.angle(line_s21(top, length)))
    return -(phase[1] - phase[0]) / (2 * np.pi * (top[1] - top[0]))


def _starting_poles():
    omega = 2 * np.pi * FREQUENCIES[-1]
    real = -2 * np.pi * np.logspace(7, 9.5, REAL_POLES)
    imaginary = np.linspace(omega / POLE_PAIRS, omega, POLE_PAIRS)
    return np.concatenate([real, -imaginary / 100 + 1j * imaginary])


def _basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _residues(values, poles):
    residues, k = [], 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(values[k])
            k += 1
        else:
            residues.append(values[k] + 1j * values[k + 1])
            k += 2
    return np.array(residues)


def _solve(matrix, target):
    system = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(system, axis=0)
    solution = np.linalg.lstsq(system / scale, right, rcond=None)[0]
    return solution / scale


def _relocate(s, response, poles):
    basis = _basis(s, poles)
    count = basis.shape[1]
    matrix = np.hstack([basis, np.ones((len(s), 1)), -response[:, None] * basis])
    solution = _solve(matrix, response)
    sigma = _residues(solution[count + 1:], poles)

    # zeros of sigma are the new poles, from its state-space form
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    state = np.zeros((size, size))
    input_vector = np.zeros(size)
    output_vector = np.zeros(size)
    k = 0
    for pole, residue in zip(poles, sigma):
        if pole.imag == 0:
            state[k, k] = pole.real
            input_vector[k] = 1
            output_vector[k] = residue.real
            k += 1
        else:
            state[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            input_vector[k:k + 2] = [2, 0]
            output_vector[k:k + 2] = [residue.real, residue.imag]
            k += 2
    zeros = np.linalg.eigvals(state - np.outer(input_vector, output_vector))

    # unstable zeros flipped into the left half plane
    zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
    real = np.sort(zeros[np.abs(zeros.imag) < 1e-6 * np.abs(zeros)].real)
    upper = zeros[zeros.imag >= 1e-6 * np.abs(zeros)]
    return np.concatenate([real, upper[np.argsort(upper.imag)]])


def vector_fit(frequency, response):
    """Poles and residues (stable, conjugate pairs given once) and constant of a rational fit."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    poles = _starting_poles()
    for _ in range(ITERATIONS):
        poles = _relocate(s, response, poles)
    basis = _basis(s, poles)
    solution = _solve(np.hstack([basis, np.ones((len(s), 1))]), response)
    return poles, _residues(solution[:-1], poles), solution[-1]


def evaluate(frequency, poles, residues, constant):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = np.full(s.shape, constant, dtype=complex)
    for pole, residue in zip(poles, residues):
        total = total + residue / (s - pole)
        if pole.imag != 0:
            total = total + residue.conjugate() / (s - pole.conjugate())
    return total


def fit_line(length):
    delay = removed_delay(length)
    response = line_s21(FREQUENCIES, length) * np.exp(2j * np.pi * FREQUENCIES * delay)
    poles, residues, constant = vector_fit(FREQUENCIES, response)
    return delay, poles, residues, constant
