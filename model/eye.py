import numpy as np


class EyeError(ValueError):
    pass


def pulse_from_response(response, frequency_step, points, emf_mv, edge_ps, ui_ps):
    """Periodic response to one bit (a trapezoid of ui_ps with edge_ps ramps, starting at t=0) on points samples."""
    response = np.asarray(response, dtype=complex)
    frequency = np.arange(response.size) * frequency_step
    ui = ui_ps * 1e-12
    edge = edge_ps * 1e-12
    spectrum = (emf_mv * ui * np.sinc(frequency * ui) * np.exp(-1j * np.pi * frequency * ui)
                * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * edge))
    if points < 2 * (response.size - 1):
        raise EyeError(f"pulse: {points} points cannot hold {response.size} frequencies")
    return np.fft.irfft(response * spectrum, n=points) * points * frequency_step


def cursor_matrix(pulse, per_ui, phases, pre, count):
    """Rows of cursors c[k] = pulse[phase + k*per_ui] for k = -pre .. count-pre-1, cyclic in the pulse."""
    pulse = np.asarray(pulse, dtype=float)
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    offsets = (np.arange(count) - pre) * per_ui
    position = (phases[:, None] + offsets[None, :]) % pulse.size
    low = np.floor(position).astype(int)
    fraction = position - low
    return pulse[low] * (1 - fraction) + pulse[(low + 1) % pulse.size] * fraction


def symbol_matrix(symbols, pre, count):
    """Columns n hold symbols[n - k] for k = -pre .. count-pre-1, cyclic over the pattern."""
    symbols = np.asarray(symbols, dtype=float)
    n = np.arange(symbols.size)
    k = np.arange(count) - pre
    return symbols[(n[None, :] - k[:, None]) % symbols.size]


def isi_samples(pulse, per_ui, phases, symbols, pre, count):
    """Values y[phase, n] of the periodic pattern's waveform at n*ui + phase."""
    return cursor_matrix(pulse, per_ui, phases, pre, count) @ symbol_matrix(symbols, pre, count)


def openings(values, symbols):
    """Inner opening of each row: lowest one minus highest zero."""
    values = np.atleast_2d(np.asarray(values, dtype=float))
    symbols = np.asarray(symbols)
    ones = symbols > 0
    zeros = symbols < 0
    if values.shape[-1] != symbols.size:
        raise EyeError(f"openings: {values.shape[-1]} samples against {symbols.size} symbols")
    if not ones.any() or not zeros.any():
        raise EyeError("openings: the pattern needs both ones and zeros")
    return values[..., ones].min(axis=-1) - values[..., zeros].max(axis=-1)


def margin(values, symbols, threshold=0.0):
    """Smallest signed distance from the threshold, negative on a wrong decision."""
    values = np.asarray(values, dtype=float)
    symbols = np.asarray(symbols)
    if values.shape != symbols.shape or values.size == 0:
        raise EyeError("margin: one value a symbol is needed")
    if np.any(symbols == 0):
        raise EyeError("margin: symbols must be +1 or -1")
    return float(np.min((values - threshold) * np.sign(symbols)))


def best_index(values):
    """Index of the largest value, the first on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise EyeError("best_index: values must be finite and not empty")
    return int(np.argmax(values))


def open_span(opening, index):
    """Number of consecutive points around index whose opening is positive."""
    opening = np.asarray(opening, dtype=float)
    if opening[index] <= 0:
        return 0
    low = index
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = index
    while high < opening.size - 1 and opening[high + 1] > 0:
        high += 1
    return high - low + 1


def eye_figures(opening, step_ps, ui_ps):
    """Height at the best point, width as the open span in ui, and the best index."""
    opening = np.asarray(opening, dtype=float)
    index = best_index(opening)
    return float(opening[index]), open_span(opening, index) * step_ps / ui_ps, index
