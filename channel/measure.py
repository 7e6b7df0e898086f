import numpy as np

from channel import line, source

LOAD = 50.0
AC_STEP = 12.5e6
AC_POINTS = 1600
START_BITS = 2
PULSE_START = START_BITS / source.BIT_RATE
PULSE_STOP = 40e-9


class MeasurementError(ValueError):
    pass


def _loaded_channel(label):
    """The channel and its 50 ohm loads, driven at tp/tn."""
    return [
        f"x{label} tp{label} tn{label} pp{label} pn{label} channel_{label}",
        f"rlp{label} pp{label} 0 {LOAD:g}",
        f"rln{label} pn{label} 0 {LOAD:g}",
    ]


def _deck(title, paths, losses, sources, analysis, out):
    lines = [f"* channel {title}"]
    lines += [f".include {path}" for path in paths]
    for loss in losses:
        label = f"{loss:02d}db"
        lines += sources(label) + _loaded_channel(label)
    vectors = " ".join(f"v(pp{loss:02d}db)-v(pn{loss:02d}db)" for loss in losses)
    lines += [".control", "set num_threads=1", "set wr_singlescale", *analysis, f"wrdata {out} {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(paths, losses, points=AC_POINTS, step=AC_STEP):
    """Deck driving every channel with 1 V differential from 50 ohm a side into 50 ohm a side."""
    def sources(label):
        return [
            f"vp{label} sp{label} 0 dc 0 ac 0.5",
            f"vn{label} sn{label} 0 dc 0 ac 0.5 180",
            f"rsp{label} sp{label} tp{label} {source.SOURCE_RESISTANCE:g}",
            f"rsn{label} sn{label} tn{label} {source.SOURCE_RESISTANCE:g}",
        ]
    return _deck("ac", paths, losses, sources, [f"ac lin {points} {step:g} {step * points:g}"], "ac.txt")


def pulse_bits():
    stop_bits = int(np.ceil(PULSE_STOP * source.BIT_RATE))
    return [0] * START_BITS + [1] + [0] * (stop_bits - START_BITS)


def pulse_deck(paths, losses, step=2e-12):
    """Deck launching one bit into every channel through the bench source."""
    def sources(label):
        return source.source_lines(pulse_bits(), f"tp{label}", f"tn{label}", label=f"s{label}")
    return _deck("pulse", paths, losses, sources, [f"tran 1p {PULSE_STOP:g} 0 {step:g}", "linearize"],
                 "pulse.txt")


def _check_table(data, columns):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[0] < 2:
        raise MeasurementError(f"expected a table of rows, got shape {data.shape}")
    if data.shape[1] != columns:
        raise MeasurementError(f"expected {columns} columns, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError("table holds values that are not finite")
    return data


def responses(data, count):
    """Frequency and complex responses from an ngspice ac wrdata table with one scale column."""
    data = _check_table(data, 1 + 2 * count)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    return frequency, data[:, 1::2].T + 1j * data[:, 2::2].T


def loss_at(frequency, s21, target=line.NYQUIST):
    """Loss in dB at a frequency that must be on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21)
    if frequency.shape != s21.shape or frequency.size == 0:
        raise MeasurementError("frequency and S21 must be non-empty and of one length")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasurementError(f"no point at {target:g} Hz on the grid")
    magnitude = abs(s21[index])
    if not 0 < magnitude < np.inf:
        raise MeasurementError(f"S21 at {target:g} Hz is {magnitude}")
    return -20 * np.log10(magnitude)


def worst_error(measured):
    """Largest distance of a measured loss from its nominal, from {nominal: measured}."""
    if not measured:
        raise MeasurementError("no channel losses to judge")
    errors = [abs(value - nominal) for nominal, value in measured.items()]
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("a channel loss is not finite")
    return max(errors)


def pulse_spectrum(frequency, amplitude=2 * source.EMF_PEAK, width=1 / source.BIT_RATE,
                   edge=source.EDGE, start=PULSE_START):
    """Spectrum of a trapezoid pulse with linear edges that starts rising at start."""
    frequency = np.asarray(frequency, dtype=float)
    shape = np.sinc(frequency * width) * np.sinc(frequency * edge)
    return amplitude * width * shape * np.exp(-2j * np.pi * frequency * (start + (width + edge) / 2))


def pulse_from_response(frequency, response):
    """Times and pulse response by inverse FFT of a response on a uniform grid from its first step."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.size < 8 or response.shape != frequency.shape:
        raise MeasurementError("need a response of matching length on at least 8 points")
    step = frequency[0]
    if step <= 0 or np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise MeasurementError("frequencies must be a uniform grid starting one step above dc")

    # dc from the first point, far above the ac coupling corner
    dc = np.abs(response[0]) * np.sign(response[0].real)
    grid = np.concatenate([[0.0], frequency])
    spectrum = np.concatenate([[dc], response]) * pulse_spectrum(grid)
    period = 1 / step
    count = 2 * (len(grid) - 1)
    waveform = np.fft.irfft(spectrum, count) * count / period
    return np.arange(count) * period / count, waveform
