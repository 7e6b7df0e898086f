import numpy as np

from model.params import ParamsError

VDAC_STEPS = 256


class Detector:
    """Squarer, integrator and the two threshold comparators of the Nyquist detector."""

    def __init__(self, params):
        detector = params["detector"]
        self.curves = {}
        for name in ("squarer_bp", "squarer_lp"):
            vin = np.asarray(detector[name]["vin_mv"], dtype=float)
            vout = np.asarray(detector[name]["vout_mv"], dtype=float)
            if vin.size < 2:
                raise ParamsError(f"params: detector.{name} needs two or more points")
            self.curves[name] = (vin, vout)
        self.tau_ps = detector["tau_ns"] * 1e3
        self.span_mv = detector["vtop_mv"] - detector["vidle_mv"]
        self.gain = detector["vdac_gain"]
        self.offset_mv = detector["vdac_offset_mv"]
        self.comparator_offset_mv = params["slicer"]["offset_mv"]
        self.tone_mv = np.asarray(detector["tone_mv"], dtype=float)
        self.level_mv = 0.0

    def square(self, samples, lowpass):
        vin, vout = self.curves["squarer_lp" if lowpass else "squarer_bp"]
        return np.interp(samples, vin, vout)

    def integrate(self, squared, step_ps):
        # one-pole recursion in closed form, short blocks keep decay**-k well scaled
        decay = np.exp(-step_ps / self.tau_ps)
        squared = np.asarray(squared, dtype=float)
        powers = decay ** np.arange(1, squared.size + 1)
        self.level_mv = float(powers[-1] * (self.level_mv + (1 - decay) * np.sum(squared / powers)))
        return self.level_mv

    def relax(self, duration_ps):
        self.level_mv *= float(np.exp(-duration_ps / self.tau_ps))

    def threshold_mv(self, code):
        if not 0 <= code < VDAC_STEPS:
            raise ValueError(f"threshold code {code} outside 0..{VDAC_STEPS - 1}")
        return self.gain * code / VDAC_STEPS * self.span_mv + self.offset_mv

    def above(self, code):
        return int(self.level_mv - self.threshold_mv(code) - self.comparator_offset_mv > 0)

    def below(self, code):
        return int(self.threshold_mv(code) - self.level_mv - self.comparator_offset_mv > 0)

    def code_of(self, level_mv):
        """Threshold code that a successive approximation settles on for a steady level."""
        code = 0
        for bit in reversed(range(8)):
            trial = code | (1 << bit)
            if level_mv - self.threshold_mv(trial) - self.comparator_offset_mv > 0:
                code = trial
        return code


BAND_STEPS = 64


def interpolated_peak(levels):
    """Code of the largest level and the offset of the true peak from it, by a parabola through its neighbours."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("peak interpolation needs three or more levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("peak interpolation got a level that is not finite")
    code = int(np.argmax(levels))
    if code in (0, levels.size - 1):
        raise ValueError(f"the peak lies on end code {code}")
    below, peak, above = levels[code - 1:code + 2]
    curvature = below - 2 * peak + above
    if curvature >= 0:
        raise ValueError("the levels around the peak are flat")
    return code, float(0.5 * (below - above) / curvature)


def window_db(band):
    """Ratio of thr_hi to thr_lo in dB for a dead band d in 1/64."""
    if not 0 <= band < 16:
        raise ValueError(f"dead band {band} outside 0..15")
    return float(10 * np.log10((BAND_STEPS + band) / (BAND_STEPS - band)))


def square_law(curve):
    """Coefficients c2 and c4 of an even squarer curve given as (vin, vout)."""
    vin, vout = (np.asarray(values, dtype=float) for values in curve)
    (c2, c4), *_ = np.linalg.lstsq(np.column_stack([vin ** 2, vin ** 4]), vout, rcond=None)
    if not c2 > 0:
        raise ValueError("the squarer curve does not rise with the square of its input")
    return float(c2), float(c4)
