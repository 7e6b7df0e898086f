import math

import numpy as np

from model.params import ParamsError

VDAC_STEPS = 256
# the logic's flops move the threshold code lines up to this long after the word clock edge
CODE_DELAY_PS = 1000.0


class Detector:
    """Squarer, integrator and the two threshold comparators of the Nyquist detector.

    The comparators decide at each rising edge of the word clock against the threshold lines as they have
    settled, one pole of threshold_tau_ns from each code written at an edge. A decision moves the comparator
    output after the edge, so the logic's first synchroniser flop takes it at the next edge.

    While the tone is selected, vint also carries tone_switch_mv: its distance, measured on the transistors at
    each word after the edge that raised tsel, from the one-pole settling that the integrator makes here.
    """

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
        self.threshold_tau_ps = detector["threshold_tau_ns"] * 1e3
        if not self.threshold_tau_ps > 0:
            raise ParamsError("params: detector.threshold_tau_ns must be positive")
        self.switch_mv = np.asarray(detector["tone_switch_mv"], dtype=float)
        if self.switch_mv.ndim != 1 or self.switch_mv.size < 2 or not np.all(np.isfinite(self.switch_mv)):
            raise ParamsError("params: detector.tone_switch_mv needs two or more finite values")
        self.tone_words = None
        self.level_mv = 0.0
        self.lines = None
        self.codes = None
        self.decisions = (0, 0)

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

    def switch(self, tone):
        """vint's distance in mV from the integrator's own settling at the edge that ends this word, with the
        tone selected for the word or not; the distance is zero past the end of the measured table."""
        if not tone:
            self.tone_words = None
            return 0.0
        self.tone_words = 1 if self.tone_words is None else self.tone_words + 1
        if self.tone_words >= self.switch_mv.size:
            return 0.0
        return float(self.switch_mv[self.tone_words])

    def decide(self, thr_hi, thr_lo, word_ps, tone=0):
        """Decisions (det_hi, det_lo) taken at the last edge, which the logic samples at the next one, after
        the lines have settled for a word towards the codes written at the last edge and the comparators have
        decided on them at the next, with the tone selected for the word or not."""
        codes = (thr_hi, thr_lo)
        targets = [self.threshold_mv(code) for code in codes]
        if self.lines is None:
            self.lines = targets
        else:
            self.lines = [target + (line - target) * np.exp(-(word_ps - (CODE_DELAY_PS if code != old else 0.0))
                                                              / self.threshold_tau_ps)
                          for target, line, code, old in zip(targets, self.lines, codes, self.codes)]
        self.codes = codes
        taken = self.decisions
        offset = self.comparator_offset_mv
        level = self.level_mv + self.switch(tone)
        self.decisions = (int(level - self.lines[0] - offset > 0), int(self.lines[1] - level - offset > 0))
        return taken

    def sleep(self):
        """Lines and decisions held while the comparator clock is stopped; the lines settle again on waking."""
        self.lines = None
        self.codes = None
        self.tone_words = None

    def threshold_mv(self, code):
        if not 0 <= code < VDAC_STEPS:
            raise ValueError(f"threshold code {code} outside 0..{VDAC_STEPS - 1}")
        return self.gain * code / VDAC_STEPS * self.span_mv + self.offset_mv

    def code_of(self, level_mv):
        """Threshold code that a successive approximation settles on for a steady level."""
        code = 0
        for bit in reversed(range(8)):
            trial = code | (1 << bit)
            if level_mv - self.threshold_mv(trial) - self.comparator_offset_mv > 0:
                code = trial
        return code


def read_code(level):
    """Code that the successive approximation reads from a steady level given in threshold codes."""
    return min(VDAC_STEPS - 1, max(0, math.ceil(level) - 1))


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
