import numpy as np
from scipy.special import log_ndtr, logsumexp

from model.link import Link
from model.params import DATA, noise_at

TARGET_LOG10 = -12.0
LN10 = np.log(10)


class BathtubError(ValueError):
    pass


def q_log10(x):
    """log10 Q(x), the unit Gaussian's tail beyond x, exact far into the tail."""
    return log_ndtr(-np.asarray(x, dtype=float)) / LN10


def error_log10(values, symbols, thresholds, slopes, noise_mv, jitter_ps):
    """log10 of each sample's error probability.

    P = Q(s (y - θ) / σ), σ² = σv² + (σt y')², where y' is the waveform's slope at the sample, so the jitter
    spreads each sample along its own slope. This holds while the jitter is short against the time over
    which the waveform bends.
    """
    values = np.asarray(values, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if values.shape != slopes.shape or values.shape[-1] != symbols.size:
        raise BathtubError("bathtub: one value and one slope are needed for every bit")
    if not np.all(np.abs(symbols) == 1):
        raise BathtubError("bathtub: symbols must be +1 or -1")
    if not (np.isfinite(noise_mv) and noise_mv > 0 and np.isfinite(jitter_ps) and jitter_ps >= 0):
        raise BathtubError(f"bathtub: noise {noise_mv} mV and jitter {jitter_ps} ps must be finite, the noise "
                           f"positive")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(slopes))):
        raise BathtubError("bathtub: the waveform holds a value that is not finite")
    sigma = np.sqrt(noise_mv ** 2 + (jitter_ps * slopes) ** 2)
    return q_log10(symbols * (values - thresholds) / sigma)


def mean_log10(logs, axis=-1):
    """log10 of the mean of 10**logs, for probabilities far below the floating-point range."""
    logs = np.asarray(logs, dtype=float)
    return logsumexp(logs * LN10, axis=axis) / LN10 - np.log10(logs.shape[axis])


def path_ber_log10(offsets_ps, values, symbols, thresholds, noise_mv, jitter_ps):
    """log10 of the bit error ratio at each offset of one path, values holding offsets by bits."""
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] != offsets_ps.size or offsets_ps.size < 3:
        raise BathtubError("bathtub: the waveform needs three or more offsets, each with every bit")
    if np.any(np.diff(offsets_ps) <= 0):
        raise BathtubError("bathtub: offsets must rise")
    slopes = np.gradient(values, offsets_ps, axis=0)
    return mean_log10(error_log10(values, symbols, thresholds, slopes, noise_mv, jitter_ps), axis=1)


def width_ps(offsets_ps, ber_log10, centre, target_log10=TARGET_LOG10):
    """Span of offsets around centre where the error ratio stays at or below the target, each end interpolated
    in log10 of the ratio."""
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    ber_log10 = np.asarray(ber_log10, dtype=float)
    if ber_log10[centre] > target_log10:
        return 0.0
    ends = []
    for step in (-1, 1):
        i = centre
        while 0 <= i + step < ber_log10.size and ber_log10[i + step] <= target_log10:
            i += step
        if not 0 <= i + step < ber_log10.size:
            raise BathtubError("bathtub: the error ratio stays below the target to the end of the offsets")
        inside, outside = ber_log10[i], ber_log10[i + step]
        fraction = (target_log10 - inside) / (outside - inside)
        ends.append(offsets_ps[i] + fraction * (offsets_ps[i + step] - offsets_ps[i]))
    return float(ends[1] - ends[0])


def thresholds(link):
    """The data slicer's threshold for each bit: its offset, and its hysteresis towards the path's last
    decision, two bits earlier."""
    return link.offset_mv + link.hysteresis_mv * np.roll(link.symbols, 2)


def bathtub(link, ctle, tap, noise_mv, jitter_ps, state=DATA, tap2=0):
    """Bit error ratio against the sampling offset from the eye's clock at the given codes, both paths, over
    one UI either side so that both walls of the eye are in view.

    noise_mv is the Gaussian noise at the summer output and jitter_ps holds the rms jitter of ck_e and ck_o.
    """
    samples = link.eye_samples(ctle, tap, state, reach_ui=1.0, tap2=tap2)
    offsets = samples["offsets_ps"]
    levels = thresholds(link)
    paths = [path_ber_log10(offsets, samples[name], link.symbols, levels, noise_mv, jitter)
             for name, jitter in zip(("even", "odd"), jitter_ps)]

    # each path decides half of the bits
    ber = mean_log10(np.stack(paths), axis=0)
    centre = int(np.argmin(np.abs(offsets)))
    return {"offsets_ps": offsets, "ber_log10": ber, "paths_log10": paths, "centre": centre,
            "ber_log10_centre": float(ber[centre]),
            "bathtub_width_ui": width_ps(offsets, ber, centre) / link.ui}


def lane_bathtub(params, channel_db, codes, state=DATA):
    """Bathtub of one channel at its trained codes, with the noise and jitter of the params."""
    ctle, tap, tap2 = int(codes["ctle"]), int(codes["tap"]), int(codes.get("tap2", 0))
    noise = noise_at(params, ctle)
    total_mv = float(np.hypot(noise["summer_mv"], noise["slicer_mv"]))
    link = Link(params, channel_db, state=state)
    result = bathtub(link, ctle, tap, total_mv, noise["jitter_ps"], state, tap2)
    return dict(result, channel_db=int(channel_db), ctle=ctle, tap=tap, tap2=tap2, noise_rms_mv=total_mv,
                summer_mv=noise["summer_mv"], slicer_mv=noise["slicer_mv"], jitter_e_ps=noise["jitter_ps"][0],
                jitter_o_ps=noise["jitter_ps"][1], jitter_rms_ps=max(noise["jitter_ps"]),
                phase_ps=link.eye(ctle, tap, state=state, tap2=tap2)["phase_ps"])
