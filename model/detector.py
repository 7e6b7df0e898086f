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
