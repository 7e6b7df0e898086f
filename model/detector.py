import numpy as np

from model.params import DATA, TRAINING, ParamsError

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


# adaptation on the model
RATIO_STEPS = 32
BAND_STEPS = 64
START_CODE = 7
PATTERN_SUBSAMPLES = 16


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


def thresholds(power, ratio, band, correction_db=0.0):
    """thr_hi and thr_lo codes for the low-band code P: P r (1 + d) and P r (1 - d), r moved by correction_db."""
    if not 0 < ratio < 64:
        raise ValueError(f"target ratio {ratio} outside 1..63")
    window_db(band)
    target = power * ratio / RATIO_STEPS * 10 ** (correction_db / 10)
    high = int(np.floor(target * (BAND_STEPS + band) / BAND_STEPS + 0.5))
    low = int(np.floor(target * (BAND_STEPS - band) / BAND_STEPS + 0.5))
    return min(high, VDAC_STEPS - 1), min(low, VDAC_STEPS - 1)


def loop_code(levels, above, below, start=START_CODE):
    """Code where the CTLE loop stops, given settled decisions above(level) and below(level) for each code.

    The loop steps down while above thr_hi and up while below thr_lo, stops inside the window, and at the
    first reversal stops on the higher of the two codes."""
    levels = np.asarray(levels, dtype=float)
    if not 0 <= start < levels.size:
        raise ValueError(f"start code {start} outside the {levels.size} codes")
    code, direction = start, 0
    for _ in range(levels.size + 1):
        if above(levels[code]):
            step = -1
        elif below(levels[code]):
            step = 1
        else:
            return code
        if direction and step != direction:
            return max(code, code + step)
        if not 0 <= code + step < levels.size:
            return code
        direction = step
        code += step
    raise ValueError("the CTLE loop did not stop")


def pattern_samples(link, kind, ctle, trim=0, state=DATA):
    """Waveform of one band at the squarer gates (mV) over one PRBS7 period, several samples a bit."""
    from model import eye as measure
    from model.link import CURSORS, PRE

    pulse = link.pulse(kind, ctle, trim, state)
    phases = np.arange(PATTERN_SUBSAMPLES) * link.per_ui / PATTERN_SUBSAMPLES
    return measure.isi_samples(pulse, link.per_ui, phases, link.symbols, PRE, CURSORS).ravel()


def square_law(curve):
    """Coefficients c2 and c4 of an even squarer curve given as (vin, vout)."""
    vin, vout = (np.asarray(values, dtype=float) for values in curve)
    (c2, c4), *_ = np.linalg.lstsq(np.column_stack([vin ** 2, vin ** 4]), vout, rcond=None)
    if not c2 > 0:
        raise ValueError("the squarer curve does not rise with the square of its input")
    return float(c2), float(c4)


def adaptation(params, ratio, band, slope_db, channels=(6, 8, 10, 12, 14, 16)):
    """Best code, detector ratio and landed code of every channel at one corner of the model.

    The band-pass trim is the tone peak, the thresholds follow det_cal with r corrected by slope_db per
    trim code for the interpolated offset, and the loop runs on settled levels. The detector reads the CTLE
    as loaded in training, and the best code is that of the data state."""
    from model.params import CTLE_CODES
    from model.search import best_link

    detector = Detector(params)
    trim, offset = interpolated_peak(detector.tone_mv ** 2)
    # the reading at the peak code lies slope * offset below the reading at the true peak
    correction = -slope_db * offset
    law = {name: square_law(detector.curves[name]) for name in ("squarer_bp", "squarer_lp")}
    rows = {}
    for db in channels:
        link = best_link(params, db, state=TRAINING)
        best = int(link.best[0])
        waves = {kind: [pattern_samples(link, kind, code, trim, TRAINING) for code in range(CTLE_CODES)]
                 for kind in ("bandpass", "lowpass")}
        nyquist = np.array([np.mean(detector.square(wave, False)) for wave in waves["bandpass"]])
        low = float(np.mean(detector.square(waves["lowpass"][START_CODE], True)))
        power = detector.code_of(low)
        high_code, low_code = thresholds(power, ratio, band, correction)
        offset_mv = detector.comparator_offset_mv
        landed = loop_code(nyquist, lambda level: level - detector.threshold_mv(high_code) - offset_mv > 0,
                           lambda level: detector.threshold_mv(low_code) - level - offset_mv > 0)
        ratio_db = 10 * np.log10(nyquist / low) - correction
        beside = []
        for neighbour in (trim - 1, trim + 1):
            band_level = np.mean(detector.square(pattern_samples(link, "bandpass", best, neighbour, TRAINING),
                                                 False))
            low_level = np.mean(detector.square(pattern_samples(link, "lowpass", START_CODE, neighbour, TRAINING),
                                                True))
            beside.append(10 * np.log10(band_level / low_level))
        steps = np.diff(ratio_db)
        near = steps[max(best - 1, 0):best + 1]
        deviation = {}
        for kind, name in (("bandpass", "squarer_bp"), ("lowpass", "squarer_lp")):
            wave = waves[kind][landed]
            c2, c4 = law[name]
            deviation[kind] = float(c4 * np.mean(wave ** 4) / (c2 * np.mean(wave ** 2)))
        rows[db] = {
            "best": best, "landed": landed, "ratio_best_db": float(ratio_db[best]),
            "step_db": float(np.mean(near)), "ratio_db": [float(x) for x in ratio_db],
            "slope_db": float((beside[1] - beside[0]) / 2),
            "power": power, "thr_hi": high_code, "thr_lo": low_code,
            "band_rms_mv": float(np.sqrt(np.mean(waves["bandpass"][landed] ** 2))),
            "low_rms_mv": float(np.sqrt(np.mean(waves["lowpass"][landed] ** 2))),
            "band_law_error": deviation["bandpass"], "low_law_error": deviation["lowpass"],
        }
    return {"trim": trim, "offset": offset, "channels": rows}


def main(arguments):
    import argparse
    import json

    parser = argparse.ArgumentParser(description="CTLE landing of every channel on the model at one corner")
    parser.add_argument("params", nargs="+")
    parser.add_argument("--ratio", type=int, required=True, help="target r in 1/32")
    parser.add_argument("--band", type=int, required=True, help="dead band d in 1/64")
    parser.add_argument("--slope", type=float, required=True, help="ratio change per trim code, dB")
    args = parser.parse_args(arguments)
    print(f"r = {args.ratio}/32 ({10 * np.log10(args.ratio / RATIO_STEPS):.2f} dB), d = {args.band}/64 "
          f"(window {window_db(args.band):.2f} dB), slope {args.slope:.3f} dB per trim code")
    for path in args.params:
        params = json.loads(open(path).read())
        result = adaptation(params, args.ratio, args.band, args.slope)
        detector = Detector(params)
        print(f"{params.get('corner', path)}: tone peak at trim {result['trim']}{result['offset']:+.2f}, "
              f"threshold full scale {detector.span_mv:.1f} mV")
        for db, row in result["channels"].items():
            print(f"  {db:2d} dB  best {row['best']:2d}  landed {row['landed']:2d}  ratio at best "
                  f"{row['ratio_best_db']:6.2f} dB  step {row['step_db']:.2f} dB  slope {row['slope_db']:.2f} dB  "
                  f"P {row['power']:3d}  "
                  f"thr {row['thr_lo']:3d}..{row['thr_hi']:3d}  gates {row['band_rms_mv']:5.1f} and "
                  f"{row['low_rms_mv']:5.1f} mV rms  law error {100 * row['band_law_error']:+.1f} and "
                  f"{100 * row['low_law_error']:+.1f} %")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv[1:]))
