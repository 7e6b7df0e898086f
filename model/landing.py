import numpy as np

from model import eye as measure
from model.detector import BAND_STEPS, Detector, interpolated_peak, square_law, window_db
from model.link import CURSORS, PRE, Link
from model.params import CTLE_CODES, DATA, TAP2_LIMIT, TRAINING
from model.search import best_link, pick_two

RATIO_STEPS = 32
START_CODE = 7
PATTERN_SUBSAMPLES = 16
CHANNELS = (6, 8, 10, 12, 14, 16)

# det_cal's arithmetic: the target r in 1/512, the peak offset in 1/16 trim code, SLOPE and the corner term in
# 1/512 per trim code, the loss term in 1/512 of the Nyquist code, referred to trim code 8
FINE_STEPS = 512
SLOPE = -67
TRIM_REFERENCE = 8
TILT_LIMIT = 127
THRESHOLD_TOP = 255


def target_fine(ratio, peak_offset=0, trim=TRIM_REFERENCE, corner=0, slope=SLOPE):
    """Target ratio in 1/512 as det_cal forms it: r, the peak-offset correction and the corner term, at least 0."""
    if not 0 < ratio < 64:
        raise ValueError(f"target ratio {ratio} outside 1..63")
    if not -8 <= peak_offset <= 8 or not 0 <= trim < 16:
        raise ValueError(f"trim {trim} with peak offset {peak_offset} outside the trim range")
    if not -TILT_LIMIT - 1 <= corner <= TILT_LIMIT:
        raise ValueError(f"corner term {corner} outside -128..127")
    position = 16 * (trim - TRIM_REFERENCE) + peak_offset
    fine = 16 * ratio + ((slope * peak_offset + 8) >> 4) + ((corner * position + 8) >> 4)
    return max(fine, 0)


def thresholds(power, ratio, band, peak_offset=0, trim=TRIM_REFERENCE, corner=0, loss=0, nyquist=0, slope=SLOPE):
    """thr_hi and thr_lo codes: (P r + N t) (1 +- d), r with its corrections, t the loss term, N the Nyquist
    code at the start code, rounded and held within 0..255."""
    window_db(band)
    if not -TILT_LIMIT - 1 <= loss <= TILT_LIMIT:
        raise ValueError(f"loss term {loss} outside -128..127")
    for name, code in (("P", power), ("N", nyquist)):
        if not 0 <= code <= THRESHOLD_TOP:
            raise ValueError(f"{name} code {code} outside 0..255")
    total = max(power * target_fine(ratio, peak_offset, trim, corner, slope) + nyquist * loss, 0)
    high = (total * (BAND_STEPS + band) + (1 << 14)) >> 15
    low = (total * (BAND_STEPS - band) + (1 << 14)) >> 15
    return min(high, THRESHOLD_TOP), min(low, THRESHOLD_TOP)


def peak_offset_code(offset):
    """Interpolated peak offset in 1/16 trim code, held within half a code as det_cal holds it."""
    return int(np.clip(np.floor(16 * offset + 0.5), -8, 8))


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
    pulse = link.pulse(kind, ctle, trim, state)
    phases = np.arange(PATTERN_SUBSAMPLES) * link.per_ui / PATTERN_SUBSAMPLES
    return measure.isi_samples(pulse, link.per_ui, phases, link.symbols, PRE, CURSORS).ravel()


def channel_levels(params, channel_db, trim, two_taps=True):
    """Settled detector levels of one channel: the Nyquist band at every CTLE code and the low band at the
    start code, with the CTLE as loaded in training, and the best model eye of the data state in one tap
    mode."""
    link = best_link(params, channel_db, state=TRAINING, two_taps=two_taps)
    detector = link.detector
    nyquist = np.array([np.mean(detector.square(pattern_samples(link, "bandpass", code, trim, TRAINING), False))
                        for code in range(CTLE_CODES)])
    low = float(np.mean(detector.square(pattern_samples(link, "lowpass", START_CODE, trim, TRAINING), True)))
    return {"best": tuple(int(code) for code in link.best), "nyquist_mv": nyquist, "low_mv": low,
            "ratio": link.tables["ratio"], "level_mv": link.tables["level_mv"]}


def corner_levels(params, channels=CHANNELS, two_taps=True):
    """Tone-peak trim with its offset and the settled levels of every channel at one corner, with the best
    eyes of one tap mode."""
    detector = Detector(params)
    trim, offset = interpolated_peak(detector.tone_mv ** 2)
    return {"corner": params.get("corner", "?"), "trim": trim, "offset": offset,
            "peak_offset": peak_offset_code(offset), "detector": detector,
            "channels": {db: channel_levels(params, db, trim, two_taps) for db in channels}}


def land(levels, ratio, band, corner=0, loss=0):
    """Landed CTLE code of every channel at one corner for a target, a dead band and both TILT terms."""
    detector = levels["detector"]
    offset_mv = detector.comparator_offset_mv
    rows = {}
    for db, channel in levels["channels"].items():
        power = detector.code_of(channel["low_mv"])
        nyquist = detector.code_of(channel["nyquist_mv"][START_CODE])
        high, low = thresholds(power, ratio, band, levels["peak_offset"], levels["trim"], corner, loss, nyquist)
        landed = loop_code(channel["nyquist_mv"],
                           lambda level: level - detector.threshold_mv(high) - offset_mv > 0,
                           lambda level: detector.threshold_mv(low) - level - offset_mv > 0)
        rows[db] = {"best": channel["best"][0], "landed": landed, "power": power, "nyquist": nyquist,
                    "thr_hi": high, "thr_lo": low}
    return rows


def best_taps_at(ratio, code):
    """Best taps at one CTLE code of a table of one tap mode: (tap,) for one tap, (tap, tap2) for two."""
    ratio = np.asarray(ratio, dtype=float)
    if ratio.ndim == 3:
        return pick_two(ratio[code:code + 1])[1:]
    return (measure.best_index(ratio[code]),)


def misses(corners, ratio, band, corner=0, loss=0):
    """Landed less best CTLE code, and the best taps at the landed code less the best taps (the larger miss of
    the two in the two-tap mode, with its sign), of every channel of the given corners."""
    found = []
    for levels in corners:
        for db, row in land(levels, ratio, band, corner, loss).items():
            channel = levels["channels"][db]
            taps = best_taps_at(channel["ratio"], row["landed"])
            errors = [tap - best for tap, best in zip(taps, channel["best"][1:])]
            found.append((row["landed"] - row["best"], max(errors, key=abs)))
    return found


def fit(corners, band, ratios=range(8, 64), corner_terms=range(-48, 49, 2), loss_terms=range(-64, 65, 4)):
    """Target r, corner term and loss term that land the given corners' channels nearest their best eyes.

    The tap that each channel would take is the best tap at its landed code. The score is the number of
    channels whose code or tap lies more than one step from the best eye, then the worst code miss, then the
    sum of the code misses. Of the settings that tie, the one nearest their centroid is taken (r in codes,
    the terms in their grid steps), so the fit sits in the middle of the region that lands every channel
    alike.
    """
    scored = []
    for ratio in ratios:
        for corner in corner_terms:
            for loss in loss_terms:
                found = np.abs(misses(corners, ratio, band, corner, loss))
                outside = int(np.sum(found.max(axis=1) > 1))
                scored.append((outside, int(found[:, 0].max()), int(found[:, 0].sum()), ratio, corner, loss))
    least = min(entry[:3] for entry in scored)
    ties = np.array([entry[3:] for entry in scored if entry[:3] == least], dtype=float)
    scale = np.array([1.0, corner_terms.step, loss_terms.step])
    centre = ties.mean(axis=0)
    ratio, corner, loss = (int(x) for x in ties[np.argmin((((ties - centre) / scale) ** 2).sum(axis=1))])
    return {"outside": least[0], "worst": least[1], "total": least[2], "ratio": ratio, "corner": corner,
            "loss": loss, "ties": len(ties)}


def adaptation(params, ratio, band, corner=0, loss=0, channels=CHANNELS, two_taps=True):
    """Best code of one tap mode, detector ratio and landed code of every channel at one corner of the model,
    with the deviation of each band from square law at the landed code."""
    levels = corner_levels(params, channels, two_taps)
    detector = levels["detector"]
    law = {name: square_law(detector.curves[name]) for name in ("squarer_bp", "squarer_lp")}
    landed = land(levels, ratio, band, corner, loss)
    rows = {}
    for db, channel in levels["channels"].items():
        row = landed[db]
        ratio_db = 10 * np.log10(channel["nyquist_mv"] / channel["low_mv"])
        best = row["best"]
        link = Link(params, db, phase_ps=0.0, state=TRAINING)
        deviation = {}
        for kind, name in (("bandpass", "squarer_bp"), ("lowpass", "squarer_lp")):
            wave = pattern_samples(link, kind, row["landed"], levels["trim"], TRAINING)
            c2, c4 = law[name]
            deviation[kind] = float(c4 * np.mean(wave ** 4) / (c2 * np.mean(wave ** 2)))
        rows[db] = dict(row, ratio_best_db=float(ratio_db[best]), ratio_db=[float(x) for x in ratio_db],
                        band_law_error=deviation["bandpass"], low_law_error=deviation["lowpass"])
    return {"trim": levels["trim"], "offset": levels["offset"], "channels": rows}


def main(arguments):
    import argparse
    import json

    parser = argparse.ArgumentParser(description="CTLE landing of every channel on the model, and the target's fit")
    parser.add_argument("params", nargs="+")
    parser.add_argument("--ratio", type=int, help="target r in 1/32")
    parser.add_argument("--band", type=int, required=True, help="dead band d in 1/64")
    parser.add_argument("--corner", type=int, default=0, help="corner term in 1/512 per trim code")
    parser.add_argument("--loss", type=int, default=0, help="loss term in 1/512 of the Nyquist code")
    parser.add_argument("--fit", action="store_true", help="fit r and both terms over the corners given")
    parser.add_argument("--one-tap", action="store_true", help="against the one-tap best eye (tap2_off)")
    args = parser.parse_args(arguments)
    corners = [corner_levels(json.loads(open(path).read()), two_taps=not args.one_tap) for path in args.params]
    if args.fit:
        found = fit(corners, args.band)
        print(f"fit over {', '.join(levels['corner'] for levels in corners)}: r {found['ratio']}/32, corner term "
              f"{found['corner']}/512, loss term {found['loss']}/512, {found['outside']} channels more than a step "
              f"off, worst code miss {found['worst']}, {found['ties']} settings tie")
        ratio, corner, loss = found["ratio"], found["corner"], found["loss"]
    elif args.ratio is None:
        parser.error("--ratio or --fit is needed")
    else:
        ratio, corner, loss = args.ratio, args.corner, args.loss
    print(f"r = {ratio}/32, d = {args.band}/64 (window {window_db(args.band):.2f} dB), corner term {corner}/512, "
          f"loss term {loss}/512")
    for levels in corners:
        print(f"{levels['corner']}: tone peak at trim {levels['trim']}{levels['offset']:+.2f}")
        for (db, row), (_, tap) in zip(land(levels, ratio, args.band, corner, loss).items(),
                                       misses([levels], ratio, args.band, corner, loss)):
            print(f"  {db:2d} dB  best {row['best']:2d}  landed {row['landed']:2d}  tap miss {tap:+d}  "
                  f"P {row['power']:3d}  N {row['nyquist']:3d}  thr {row['thr_lo']:3d}..{row['thr_hi']:3d}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv[1:]))
