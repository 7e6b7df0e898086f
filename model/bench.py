import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import eye as measure
from model.detector import read_code
from model.link import Link
from model.params import CTLE_CODES, DATA, STATES, TAP2_LIMIT, TAP_CODES, TRAINING, check_tap2, validate
from model.landing import FINE_STEPS, target_fine
from model.search import best_link, best_taps, pick, pick_two

IDLE_US = 100.0
RESUME_WORDS = 1000
LEAD_WORDS = 64
RELOCK_WORDS = 3
WORD_NS = 10.0
IDLE_FIGURES = ("resume_words", "resume_errors", "resume_bits")
IDLE_SUFFIXES = {"prbs": "", "zero": "_zero"}

# the logic measures the low band at its reset code, before the CTLE loop starts
START_CTLE = 7
SETTLE_WORDS = 48
LOW_BAND_WORDS = 128
BAND_STEPS = 64
THRESHOLD_FULL_SCALE = 255
ONE_DB = 10 ** (-1 / 20)
TRAINING_STEPS = ("wake", "calibrate", "ctle", "tap")
MODES = {"two taps": True, "one tap": False}
TARGET_KEYS = ("trim", "ratio", "band", "slope", "peak_offset", "tilt_corner", "tilt_loss")


TRAINED_KEYS = ("ctle", "tap", "tap2", "tap2_off", "dlev", "trim", "thr_hi", "thr_lo", "pd", "det_pd", "words")
ROOT = Path(__file__).resolve().parents[1]


class TrainingError(RuntimeError):
    pass


def train_mode(params_path, channel_db, folder, two_taps=True):
    """Codes that the logic finds on the model in one tap mode, through the cocotb bench in Icarus; the one-tap
    run writes its codes and log beside the two-tap run's with _one_tap in their names."""
    suffix = "" if two_taps else "_one_tap"
    out = Path(folder) / f"codes_{channel_db:02d}db{suffix}.json"
    log = Path(folder) / f"train_{channel_db:02d}db{suffix}.log"
    command = [sys.executable, str(ROOT / "tb" / "train.py"), "--params", str(params_path),
               "--channel", str(channel_db), "--out", str(out), *(() if two_taps else ("--tap2-off",))]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1200)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not out.is_file():
        raise TrainingError(f"training on the {channel_db} dB channel{suffix.replace('_', ' ')} failed; see {log.name}")
    codes = json.loads(out.read_text())
    missing = [key for key in TRAINED_KEYS if key not in codes]
    if missing:
        raise TrainingError(f"training result {out.name} has no {', '.join(missing)}")
    return codes


def word_errors(out):
    return bin(out["d_e"] ^ out["sent_e"]).count("1") + bin(out["d_o"] ^ out["sent_o"]).count("1")


def worst(values):
    """Key and value of the largest entry of a dict, the first key on a tie."""
    if not values:
        raise ValueError("worst: no channels")
    keys = list(values)
    index = measure.best_index([values[key] for key in keys])
    return keys[index], values[keys[index]]


def fewest(values):
    if not values:
        raise ValueError("fewest: no channels")
    keys = list(values)
    index = measure.best_index([-values[key] for key in keys])
    return keys[index], values[keys[index]]


def idle_case(params, channel_db, codes, far_end="prbs", idle_us=IDLE_US, resume_words=RESUME_WORDS, seed=1,
              phase_ps=None, search_words=200):
    """Data, then idle with the far end on prbs, zero or ones, then data again with the stored codes.

    Returns the words after pd falls until the first of RELOCK_WORDS clean words, the bit errors in the
    resume_words that follow and the bits compared there, all counted against the bits sent.
    """
    link = Link(params, channel_db, seed=seed, phase_ps=phase_ps, state=DATA)
    settings = dict(ctle=int(codes["ctle"]), tap=int(codes["tap"]), dlev=int(codes.get("dlev", 20)),
                    tap2=int(codes.get("tap2", 0)))
    for _ in range(LEAD_WORDS):
        link.step(**settings)
    link.set_source(far_end)
    for _ in range(int(round(idle_us * 1e3 / WORD_NS))):
        link.step(pd=1, **settings)
    link.set_source("prbs")

    history = []
    resumed = None
    limit = int(params["wake_ns"] / WORD_NS) + search_words
    while resumed is None and len(history) < limit:
        history.append(word_errors(link.step(**settings)))
        if len(history) >= RELOCK_WORDS and not any(history[-RELOCK_WORDS:]):
            resumed = len(history) - RELOCK_WORDS + 1
    if resumed is None:
        # never clean within the search, so the next words count from its end
        resumed = len(history) + 1
    errors = sum(history[resumed - 1:])
    compared = len(history) - resumed + 1
    while compared < resume_words:
        errors += word_errors(link.step(**settings))
        compared += 1
    return {"resume_words": resumed, "resume_errors": errors, "resume_bits": 16 * compared}


def compression_point_mv(params):
    """Summer output where the chain's gain has fallen by 1 dB, the smaller side, and whether the sweep got there.

    A side that never compresses by 1 dB within the sweep gives its largest output as a lower bound.
    """
    compression = params["summer"].get("compression")
    if not compression:
        raise ValueError("params hold no summer.compression curve")
    linear = np.asarray(compression["linear_mv"], dtype=float)
    actual = np.asarray(compression["actual_mv"], dtype=float)
    sides = []
    for sign in (1, -1):
        chosen = sign * linear > 0
        if not chosen.any():
            raise ValueError("summer.compression holds no point on one side of zero")
        order = np.argsort(np.abs(linear[chosen]))
        drive = np.abs(linear[chosen][order])
        output = sign * actual[chosen][order]
        gain = output / drive
        below = np.nonzero(gain <= ONE_DB)[0]
        if below.size == 0:
            sides.append((float(np.max(output)), False))
            continue
        i = below[0]
        if i == 0:
            sides.append((float(output[0]), True))
            continue
        fraction = (gain[i - 1] - ONE_DB) / (gain[i - 1] - gain[i])
        sides.append((float(output[i - 1] + fraction * (output[i] - output[i - 1])), True))
    return min(sides, key=lambda side: side[0])


def dlev_full_scale_mv(params):
    """Largest data level that the error slicer can match, referred to the summer output."""
    return params["slicer"]["threshold_gain"] * params["dlev"]["mv"][-1] + params["slicer"]["offset_mv"]


def detector_code(params, channel_db, trim, phase_ps, source="lowpass", seed=1):
    """Detector output in threshold DAC codes, unclamped, as the majority of the comparator reads it.

    source is lowpass (the low-band power P of the data), bandpass (the Nyquist band N of the data) or tone
    (the calibration tone). Each is read in calibration at the start code, with the detector awake.
    """
    if source not in ("lowpass", "bandpass", "tone"):
        raise ValueError(f"detector_code: unknown source {source}")
    link = Link(params, channel_db, seed=seed, phase_ps=phase_ps, state=TRAINING)
    settings = dict(ctle=START_CTLE, trim=int(trim), lf=int(source == "lowpass"), tone=int(source == "tone"))
    for _ in range(SETTLE_WORDS):
        link.step(**settings)
    levels = []
    for _ in range(LOW_BAND_WORDS):
        link.step(**settings)
        levels.append(link.detector.level_mv)
    detector = link.detector
    level = float(np.median(levels)) - detector.comparator_offset_mv - detector.offset_mv
    return level * 256 / (detector.gain * detector.span_mv)


def target(codes):
    """r with det_cal's peak-offset correction and corner term, the loss term and d, as fractions.

    The thresholds are (P r + N t)(1 +- d), with N the Nyquist band's code at the start code.
    """
    missing = [key for key in TARGET_KEYS if key not in codes]
    if missing:
        raise ValueError(f"target: the trained codes hold no {', '.join(missing)}")
    fine = target_fine(int(codes["ratio"]), int(codes["peak_offset"]), int(codes["trim"]), int(codes["tilt_corner"]),
                       int(codes["slope"]))
    return fine / FINE_STEPS, int(codes["tilt_loss"]) / FINE_STEPS, int(codes["band"]) / BAND_STEPS


def logic_idle(channel_db, codes):
    """Idle figures that the logic measured with pd, for the far end on balanced data and at zero."""
    idle = codes.get("idle")
    result = {}
    for far_end in IDLE_SUFFIXES:
        entry = idle.get(far_end) if isinstance(idle, dict) else None
        missing = [name for name in IDLE_FIGURES if not isinstance(entry, dict) or name not in entry]
        if missing:
            raise ValueError(f"model_rows: the trained codes of the {channel_db} dB channel hold no idle "
                             f"{far_end} {', '.join(missing)} from the logic")
        result[far_end] = {name: int(entry[name]) for name in IDLE_FIGURES}
        if "checker_errors" in entry:
            result[far_end]["checker_errors"] = int(entry["checker_errors"])
    return result


def check_codes(channel_db, codes, two_taps=True):
    """The trained codes of one channel in one tap mode, which must be the mode they say they were trained in."""
    mode = "two-tap" if two_taps else "one-tap"
    for key in ("ctle", "tap", "tap2", "tap2_off", "words", "state_words", *(TARGET_KEYS if two_taps else ())):
        if key not in codes:
            raise ValueError(f"model_rows: the {mode} codes of the {channel_db} dB channel hold no {key}")
    missing = [step for step in TRAINING_STEPS if step not in codes["state_words"]]
    if missing:
        raise ValueError(f"model_rows: the {mode} codes of the {channel_db} dB channel hold no words of "
                         f"{', '.join(missing)}")
    if bool(codes["tap2_off"]) == two_taps:
        raise ValueError(f"model_rows: the {mode} codes of the {channel_db} dB channel were trained with tap2_off "
                         f"{codes['tap2_off']}")
    ctle, tap, tap2 = int(codes["ctle"]), int(codes["tap"]), int(codes["tap2"])
    if not (0 <= ctle < CTLE_CODES and 0 <= tap < TAP_CODES and -TAP2_LIMIT <= tap2 <= TAP2_LIMIT):
        raise ValueError(f"model_rows: {mode} codes ctle {ctle} tap {tap} tap2 {tap2} of the {channel_db} dB "
                         f"channel are out of range")
    if not two_taps and tap2 != 0:
        raise ValueError(f"model_rows: the one-tap codes of the {channel_db} dB channel left tap2 at {tap2}")


def mode_result(params, channel_db, codes, two_taps, seed=1):
    """The link at the best model eye of one tap mode, and the best and adapted codes with the opening ratio,
    opening and data level at each, the best codes by opening and the best taps at every CTLE code."""
    link = best_link(params, channel_db, seed=seed, state=DATA, two_taps=two_taps)
    tables = link.tables

    def at(ctle, tap, tap2=0):
        index = (ctle, tap, tap2 + TAP2_LIMIT) if two_taps else (ctle, tap)
        return {"ctle": ctle, "tap": tap, "tap2": tap2, "ratio": float(tables["ratio"][index]),
                "height_mv": float(tables["height_mv"][index]), "level_mv": float(tables["level_mv"][index])}

    def taps_by(table):
        if two_taps:
            return [pick_two(table[ctle:ctle + 1])[1:] for ctle in range(CTLE_CODES)]
        return [(tap, 0) for tap in best_taps(table)]

    choose = pick_two if two_taps else (lambda table: (*pick(table), 0))
    return link, {
        "best": at(*link.best),
        "best_mv": at(*choose(tables["height_mv"])),
        "adapted": at(int(codes["ctle"]), int(codes["tap"]), int(codes["tap2"])),
        "taps_by_ratio": taps_by(tables["ratio"]),
        "taps_by_mv": taps_by(tables["height_mv"]),
        "words": int(codes["words"]),
        "state_words": {step: int(codes["state_words"][step]) for step in TRAINING_STEPS},
    }


def state_shift_pct(data, training):
    """Relative change of eye height and sampling margin from the data state to the training state, and the
    larger of the two."""
    shift = {}
    for name in ("height_mv", "margin_mv"):
        if data[name] == 0:
            raise ValueError(f"state shift: the data-state {name} is zero")
        shift[name] = abs(training[name] - data[name]) / abs(data[name]) * 100
    shift["largest"] = max(shift["height_mv"], shift["margin_mv"])
    return shift


def channel_result(params, channel_db, codes, seed=1):
    """Best and adapted codes of one channel in the two-tap mode with their eyes, the data level and the
    low-band power."""
    link, result = mode_result(params, channel_db, codes, True, seed)
    ctle, tap, tap2 = (int(codes[key]) for key in ("ctle", "tap", "tap2"))

    # the trained codes' eye with the CTLE as loaded in each detector state
    eyes = {state: link.eye(ctle, tap, state=state, tap2=tap2) for state in STATES}
    power = detector_code(params, channel_db, codes["trim"], link.clock_phase, seed=seed)
    nyquist = detector_code(params, channel_db, codes["trim"], link.clock_phase, source="bandpass", seed=seed)
    ratio, loss, band = target(codes)

    # h1 at the trained codes' own clock, the phase that the data state holds
    link.set_clock_phase(eyes[DATA]["phase_ps"], ctle, DATA)
    h1 = link.first_post_cursor(ctle, DATA)
    return dict(result, **{
        "low_band_code": power,
        "nyquist_code": nyquist,
        "threshold_code": (power * ratio + nyquist * loss) * (1 + band),
        "ratio": ratio,
        "loss": loss,
        "band": band,
        "trim": int(codes["trim"]),
        "clock_phase_ps": float(eyes[DATA]["phase_ps"]),
        "h1_mv": h1,
        "states": {state: {name: float(eyes[state][name]) for name in ("height_mv", "margin_mv", "phase_ps")}
                   for state in STATES},
        "state_shift": state_shift_pct(eyes[DATA], eyes[TRAINING]),
    })


def code_error(result):
    """Landed against best: the CTLE code's miss and the larger of the two taps' misses."""
    adapted, best = result["adapted"], result["best"]
    return (abs(adapted["ctle"] - best["ctle"]),
            max(abs(adapted["tap"] - best["tap"]), abs(adapted["tap2"] - best["tap2"])))


def model_rows(params, trained, trained_one_tap):
    """Figures of the model rows, worst over the channels, the result of each channel in the two-tap mode and
    that of each channel in the one-tap mode.

    trained maps each channel's loss in dB to the codes that the logic found on the model in the two-tap mode,
    with the idle figures that the logic measured beside them, and trained_one_tap to those of the one-tap
    mode. Every figure but the code errors and words of the one-tap mode and tap_spare_codes is taken in the
    two-tap mode.
    """
    validate(params)
    check_tap2(params)
    if not trained:
        raise ValueError("model_rows: no trained channels")
    if sorted(trained_one_tap) != sorted(trained):
        raise ValueError(f"model_rows: one-tap channels {sorted(trained_one_tap)} against two-tap channels "
                         f"{sorted(trained)}")
    compression_mv, _ = compression_point_mv(params)

    # every input is checked before the first search
    idle = {}
    for db, codes in trained.items():
        check_codes(int(db), codes, True)
        check_codes(int(db), trained_one_tap[db], False)
        idle[db] = logic_idle(int(db), codes)
    channels = {}
    one_tap = {}
    tones = {}
    for db, codes in trained.items():
        channels[db] = dict(channel_result(params, int(db), codes), idle=idle[db])
        one_tap[db] = mode_result(params, int(db), trained_one_tap[db], False)[1]
        trim = channels[db]["trim"]
        if trim not in tones:
            tones[trim] = detector_code(params, int(db), trim, 0.0, source="tone")
        channels[db]["tone_code"] = tones[trim]

    def over(function, results=channels):
        return {db: function(result) for db, result in results.items()}

    # each tone level that det_cal read against the code that a settled successive approximation reads
    settled_tones = {}
    reading_errors = {}
    for mode, results in (("", trained), ("_one_tap", trained_one_tap)):
        for db, codes in results.items():
            readings = codes.get("tone_readings")
            if not readings:
                raise ValueError(f"model_rows: the {db} dB training{mode.replace('_', ' ')} holds no tone readings")
            errors = []
            for trim, reading in readings.items():
                if int(trim) not in settled_tones:
                    level = detector_code(params, int(db), int(trim), 0.0, source="tone")
                    settled_tones[int(trim)] = read_code(level)
                errors.append(abs(int(reading) - settled_tones[int(trim)]))
            reading_errors[f"{db}{mode}"] = max(errors)

    level = over(lambda result: result["adapted"]["level_mv"])
    largest = worst(level)[1]
    if largest <= 0:
        raise ValueError(f"model_rows: the largest data level is {largest:.1f} mV")
    figures = {}
    for suffix, results in (("", channels), ("_one_tap", one_tap)):
        figures.update({
            f"ctle_code_error{suffix}": worst(over(lambda result: code_error(result)[0], results))[1],
            f"tap_code_error{suffix}": worst(over(lambda result: code_error(result)[1], results))[1],
            f"adapt_words{suffix}": worst(over(lambda result: result["words"], results))[1],
        })
    largest_tap = max(worst(over(lambda result: result["best"]["tap"], results))[1] for results in (channels, one_tap))
    for far_end, suffix in IDLE_SUFFIXES.items():
        figures[f"resume_words{suffix}"] = worst(over(lambda result: result["idle"][far_end]["resume_words"]))[1]
        figures[f"resume_errors{suffix}"] = worst(over(lambda result: result["idle"][far_end]["resume_errors"]))[1]
        figures[f"resume_bits{suffix}"] = fewest(over(lambda result: result["idle"][far_end]["resume_bits"]))[1]
    figures.update({
        "data_level_min_mv": fewest(level)[1],
        "data_level_max_mv": largest,
        "compression_ratio": compression_mv / largest,
        "dlev_headroom": dlev_full_scale_mv(params) / largest,
        "tap_spare_codes": TAP_CODES - 1 - largest_tap,
        "tap2_spare_codes": TAP2_LIMIT - worst(over(lambda result: abs(result["best"]["tap2"])))[1],
        "thr_headroom_pct": worst(over(lambda result: 100 * max(result["low_band_code"], result["threshold_code"])
                                       / THRESHOLD_FULL_SCALE))[1],
        "eye_state_shift_pct": worst(over(lambda result: result["state_shift"]["largest"]))[1],
        "tone_reading_error_codes": worst(reading_errors)[1],
    })
    return figures, channels, one_tap


def codes_text(entry):
    return f"{entry['ctle']:2d}/{entry['tap']:2d}/{entry['tap2']:+3d}"


def adaptation_lines(db, result):
    adapted, best = result["adapted"], result["best"]
    return (f"  {db:2d} dB  landed {codes_text(adapted)} best {codes_text(best)}  ratio {adapted['ratio']:.3f} "
            f"against {best['ratio']:.3f}  level {adapted['level_mv']:.1f} against {best['level_mv']:.1f}")


def report_lines(params, channels, one_tap):
    """The model bench's log: each channel's codes in both tap modes, then its eyes, low-band power and idle
    figures in the two-tap mode, then the summer's compression point and the dLev full scale."""
    lines = ["adaptation with two taps: channel, CTLE code, tap and second tap landed and best, opening ratio "
             "and data level (mV) at each, clock phase (ps) and h1 (mV) at the landed codes"]
    for db, result in channels.items():
        lines.append(adaptation_lines(db, result) + f"  clock {result['clock_phase_ps']:.1f}  "
                                                    f"h1 {result['h1_mv']:+.1f}")
    lines.append("adaptation with one tap (tap2_off): channel, codes landed and best, opening ratio and data level "
                 "(mV) at each")
    for db, result in one_tap.items():
        lines.append(adaptation_lines(db, result))
    for mode, results in (("two taps", channels), ("one tap", one_tap)):
        lines.append(f"training words by step with {mode}: channel, " + ", ".join(TRAINING_STEPS) + ", total")
        for db, result in results.items():
            steps = result["state_words"]
            lines.append(f"  {db:2d} dB  " + " ".join(f"{steps[step]:5d}" for step in TRAINING_STEPS) +
                         f"  {result['words']:5d}")
    for db, result in channels.items():
        lines.append(f"channel {db} dB")
        for mode, entries in (("two taps", result), ("one tap", one_tap[db])):
            for name, label in (("best", "best by ratio"), ("best_mv", "best by opening"), ("adapted", "adapted")):
                entry = entries[name]
                lines.append(f"  {mode:8s} {label:16s} ctle {entry['ctle']:2d} tap {entry['tap']:2d} tap2 "
                             f"{entry['tap2']:+3d}  ratio {entry['ratio']:.3f}  opening {entry['height_mv']:.1f} mV  "
                             f"data level {entry['level_mv']:.1f} mV")
        for mode, entries in (("two taps", result), ("one tap", one_tap[db])):
            for name, label in (("taps_by_ratio", "ratio:  "), ("taps_by_mv", "opening:")):
                taps = entries[name]
                text = " ".join(f"{tap:2d}/{tap2:+3d}" for tap, tap2 in taps) if mode == "two taps" else \
                    " ".join(f"{tap:2d}" for tap, _ in taps)
                lines.append(f"  {mode:8s} best taps at ctle 0..15 by {label} {text}")
        lines.append(f"  low band P {result['low_band_code']:.1f} codes, Nyquist band N {result['nyquist_code']:.1f} "
                     f"codes at the start code, (P*r + N*t)*(1+d) {result['threshold_code']:.1f} codes (r "
                     f"{result['ratio']:.4f}, t {result['loss']:+.4f}, d {result['band']:.4f}, full scale "
                     f"{THRESHOLD_FULL_SCALE})")
        lines.append(f"  clock tone {result['tone_code']:.1f} codes at trim {result['trim']}")
        for state, label in ((DATA, "detector asleep (data)"), (TRAINING, "detector awake (training)")):
            entry = result["states"][state]
            lines.append(f"  trained-code eye, {label:25s} height {entry['height_mv']:.1f} mV  margin "
                         f"{entry['margin_mv']:.1f} mV  clock phase {entry['phase_ps']:.1f} ps")
        shift = result["state_shift"]
        lines.append(f"  awake against asleep: height {shift['height_mv']:.2f} %, margin {shift['margin_mv']:.2f} %")
        for far_end, entry in result["idle"].items():
            checker = f", checker {entry['checker_errors']}" if "checker_errors" in entry else ""
            lines.append(f"  idle from the logic, far end {far_end}: resumed at word {entry['resume_words']}, "
                         f"{entry['resume_errors']} errors in {entry['resume_bits']} bits{checker}")
    compression_mv, reached = compression_point_mv(params)
    bound = "" if reached else " (not reached within the sweep, a lower bound)"
    lines.append(f"summer 1 dB compression at {compression_mv:.1f} mV{bound}, "
                 f"dLev full scale {dlev_full_scale_mv(params):.1f} mV at the summer output")
    lines.append("every figure is the worst over the channels " + ", ".join(f"{db}" for db in channels) + " dB")
    return lines


def idle_variants(params, channel_db, codes):
    """The idle case with the far end on balanced data, at zero differential and at a constant one."""
    link = Link(params, channel_db, state=DATA)
    phase = link.clock_phase_ps(int(codes["ctle"]), int(codes["tap"]), state=DATA, tap2=int(codes.get("tap2", 0)))
    return {far_end: idle_case(params, channel_db, codes, far_end, phase_ps=phase, search_words=5000)
            for far_end in ("prbs", "zero", "ones")}


def bathtub_lines(params, tub):
    """The model bench's log of the bathtub: what it assumes and what it gives."""
    noise = params["noise"]
    slicer = params["slicer"]
    band_ghz = 1e3 / (2 * noise["slicer_integration_ps"])
    even, odd = (path[tub["centre"]] for path in tub["paths_log10"])
    return [
        f"bathtub, {tub['channel_db']} dB channel at ctle {tub['ctle']} tap {tub['tap']} tap2 {tub['tap2']:+d}, clock phase "
        f"{tub['phase_ps']:.1f} ps (model estimate)",
        f"  noise at the summer output {tub['noise_rms_mv']:.3f} mV rms: receiver {tub['summer_mv']:.3f} mV at "
        f"this code (line, termination, CTLE and summer), slicer {tub['slicer_mv']:.3f} mV input-referred over "
        f"{band_ghz:.2f} GHz (integration time {noise['slicer_integration_ps']:.1f} ps)",
        f"  receiver noise at ctle 0..15: " + " ".join(f"{value:.3f}" for value in noise["summer_mv"]) +
        f" mV; CTLE output at ctle {CTLE_CODES // 2}: {noise['ctle_mid_mv']:.3f} mV",
        f"  random jitter ck_e {tub['jitter_e_ps']:.3f} ps, ck_o {tub['jitter_o_ps']:.3f} ps rms",
        f"  slicer offset {slicer['offset_mv']:.2f} mV and hysteresis {slicer.get('hysteresis_mv', 0.0):.2f} mV "
        f"in the thresholds",
        f"  log10 BER at the eye centre {tub['ber_log10_centre']:.1f} (even path {even:.1f}, odd path {odd:.1f}), "
        f"width at 1e-12 {tub['bathtub_width_ui']:.3f} UI",
        f"  noise and jitter decks {noise['cpu_s']:.1f} CPU s",
    ]


def bathtub_record(params, tub):
    """The bathtub and its assumptions, for the plot."""
    return {
        "corner": params["corner"], "channel_db": tub["channel_db"], "ctle": tub["ctle"], "tap": tub["tap"],
        "tap2": tub["tap2"],
        "offsets_ps": [float(x) for x in tub["offsets_ps"]],
        "ber_log10": [float(f"{x:.6g}") for x in tub["ber_log10"]],
        "ber_log10_centre": tub["ber_log10_centre"], "bathtub_width_ui": tub["bathtub_width_ui"],
        "noise_rms_mv": tub["noise_rms_mv"], "summer_mv": tub["summer_mv"], "slicer_mv": tub["slicer_mv"],
        "jitter_e_ps": tub["jitter_e_ps"], "jitter_o_ps": tub["jitter_o_ps"], "jitter_rms_ps": tub["jitter_rms_ps"],
        "offset_mv": params["slicer"]["offset_mv"], "hysteresis_mv": params["slicer"].get("hysteresis_mv", 0.0),
    }
