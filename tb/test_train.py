import copy
import json
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from logic_bench import thresholds, unknown_count  # noqa: E402

IDLE, CALIBRATE, CTLE, TAP, DATA, FAIL = range(6)
STEP_NAMES = {CALIBRATE: "calibrate", CTLE: "ctle", TAP: "tap"}
ADAPT_LIMIT = 4000
WORD_LIMIT = 4600
POWER_FLOOR = 16

# target ratio in 1/32 and dead band in 1/16, found on the model at the typical corner
RATIO = int(os.environ.get("TRAIN_RATIO", "40"))
BAND = int(os.environ.get("TRAIN_BAND", "2"))

OUTPUTS = ["ctle_code", "tap_code", "dlev_code", "det_trim", "det_tone", "det_lf", "thr_hi", "thr_lo",
           "step", "trained", "fail_cal", "fail_signal", "timeout_cal", "timeout_ctle", "timeout_tap",
           "tone_peak", "low_power"]


def record(name, values):
    results = Path(os.environ.get("TRAIN_RESULTS", ROOT / "build" / "work" / "logic"))
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{name}.json").write_text(json.dumps(values, indent=1) + "\n")


class Bench:
    def __init__(self):
        from model.params import load_params
        self.channel = int(os.environ.get("TRAIN_CHANNEL", "16"))
        params_path = os.environ.get("TRAIN_PARAMS", "")
        if not params_path:
            raise RuntimeError("TRAIN_PARAMS is not set")
        self.params = load_params(params_path)

    def link(self, params, seed=1, searched=True):
        from model.link import Link
        if searched:
            return Link(params, channel_db=self.channel, seed=seed)

        # the clock phase search is skipped where it does not matter or is made by the case
        return Link(params, channel_db=self.channel, seed=seed, phase_ps=0.0)

    def best(self, link):
        # the link has already searched every code for its clock phase, as model.search.best does
        if getattr(link, "best", None) is not None:
            return link.best
        from model.search import best
        return best(self.params, self.channel)

    def tone_peak(self, params):
        tone = params["detector"]["tone_mv"]
        return max(range(16), key=lambda trim: tone[trim])

    def tone_at_end(self, params):
        params = copy.deepcopy(params)
        params["detector"]["tone_mv"] = sorted(params["detector"]["tone_mv"])
        return params

    def no_signal(self, params):
        params = copy.deepcopy(params)
        params["source"]["emf_mv"] = 0.0
        return params


def read(dut, name):
    return int(getattr(dut, name).value)


def unknown_bits(dut):
    return sum(unknown_count(getattr(dut, name).value) for name in OUTPUTS)


async def reset(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.train.value = 0
    dut.ratio.value = RATIO
    dut.band.value = BAND
    for name in ("d_e", "d_o", "e_e", "e_o", "det_hi", "det_lo"):
        getattr(dut, name).value = 0
    for _ in range(4):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


def apply(dut, out):
    dut.d_e.value = out["d_e"]
    dut.d_o.value = out["d_o"]
    dut.e_e.value = out["e_e"]
    dut.e_o.value = out["e_o"]
    dut.det_hi.value = out["det_hi"]
    dut.det_lo.value = out["det_lo"]


async def train(dut, respond):
    dut.train.value = 1
    steps = {}
    trace = []
    finished = None
    for word in range(WORD_LIMIT):
        await FallingEdge(dut.clk)
        step = read(dut, "step")
        steps[step] = steps.get(step, 0) + 1
        if not trace or trace[-1][1] != read(dut, "ctle_code"):
            trace.append((word, read(dut, "ctle_code")))
        if step in (DATA, FAIL):
            finished = word
            break
        apply(dut, respond(dut))
    codes = {name: read(dut, name) for name in OUTPUTS}
    codes["words"] = finished
    codes["step_words"] = {STEP_NAMES[key]: value for key, value in steps.items() if key in STEP_NAMES}
    codes["ctle_trace"] = trace
    return codes


def model_response(link):
    def respond(dut):
        return link.step(ctle=read(dut, "ctle_code"), tap=read(dut, "tap_code"), dlev=read(dut, "dlev_code"),
                         trim=read(dut, "det_trim"), tone=read(dut, "det_tone"), lf=read(dut, "det_lf"),
                         thr_hi=read(dut, "thr_hi"), thr_lo=read(dut, "thr_lo"), pd=0)
    return respond


def export(codes):
    names = {"ctle_code": "ctle", "tap_code": "tap", "dlev_code": "dlev", "det_trim": "trim"}
    return {names.get(key, key): value for key, value in codes.items()}


def expected_thresholds(power):
    return thresholds(power, RATIO, BAND)


@cocotb.test()
async def test_reset(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    unknown = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    unknown += unknown_bits(dut)

    # out of reset with every data input still unknown and training off
    dut.rst_n.value = 1
    dut.train.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
        unknown += unknown_bits(dut)
    record("reset", {"reset_unknowns": unknown})
    assert unknown == 0, f"{unknown} output bits unknown after reset"
    assert read(dut, "ctle_code") == 7 and read(dut, "step") == IDLE


def tone_shape(first, last):
    # flat top from first to last, 25 LSB down per code outside it
    def level(trim):
        return 200.5 - 25 * max(first - trim, trim - last, 0)
    return level


@cocotb.test()
async def test_threshold_range(dut):
    await reset(dut)
    problems = []
    cases = [((6, 6), 36.5, 6), ((6, 6), 64.5, 6), ((9, 9), 128.5, 9), ((6, 6), 180.5, 6), ((6, 6), 254.5, 6),
             ((7, 9), 100.5, 8), ((6, 6), 12.5, None), ((0, 0), 80.5, None), ((15, 15), 80.5, None),
             ((14, 15), 80.5, None), ((0, 2), 80.5, None)]
    for (first, last), power, trim in cases:
        tone = tone_shape(first, last)

        def respond(dut, power=power, tone=tone):
            if read(dut, "det_tone"):
                level = tone(read(dut, "det_trim"))
            elif read(dut, "det_lf"):
                level = power
            else:
                level = 0.6 * power
            return {"d_e": 0, "d_o": 0, "e_e": 0, "e_o": 0,
                    "det_hi": int(level > read(dut, "thr_hi")), "det_lo": int(level < read(dut, "thr_lo"))}

        dut.train.value = 1
        for _ in range(1700):
            await FallingEdge(dut.clk)
            if read(dut, "step") in (CTLE, FAIL):
                break
            apply(dut, respond(dut))
        name = f"tone {first}-{last} power {power}"
        measured = read(dut, "low_power")
        low_signal = trim is not None and int(power) < POWER_FLOOR
        if read(dut, "fail_cal") != (trim is None or low_signal):
            problems.append(f"{name}: fail_cal {read(dut, 'fail_cal')}")
        if read(dut, "fail_signal") != (int(power) < POWER_FLOOR and first > 0 and last < 15):
            problems.append(f"{name}: fail_signal {read(dut, 'fail_signal')}")
        if read(dut, "step") != (FAIL if read(dut, "fail_cal") else CTLE):
            problems.append(f"{name}: step {read(dut, 'step')}")
        if trim is not None and not low_signal:
            if read(dut, "det_trim") != trim:
                problems.append(f"{name}: trim {read(dut, 'det_trim')}")
            if read(dut, "tone_peak") != 200:
                problems.append(f"{name}: tone peak {read(dut, 'tone_peak')}")
            if measured != int(power):
                problems.append(f"{name}: measured {measured}")
            high, low = expected_thresholds(measured)
            if (read(dut, "thr_hi"), read(dut, "thr_lo")) != (high, low):
                problems.append(f"{name}: thresholds {read(dut, 'thr_hi')} {read(dut, 'thr_lo')}"
                                f" against {high} {low}")
            if high < 255 and high - low < 4:
                problems.append(f"{name}: dead band of {high - low} LSB")
        dut.train.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_ctle_cases(dut):
    await reset(dut)
    problems = []
    tone = tone_shape(7, 7)
    power = 100.5
    high, low = expected_thresholds(int(power))
    step = (high - low) / 2
    cases = {
        "climb into band": (lambda code: low - 3 * step + step * (code - 7) + 0.5, 10, False),
        "in band at start": (lambda code: (high + low) / 2 + 0.5, 7, False),
        "below at every code": (lambda code: 2.5, 15, False),
        "above at every code": (lambda code: 250.5, 0, False),
        "band between two codes": (lambda code: low - 5.5 if code < 10 else high + 5.5, None, True),
    }
    for name, (nyquist, final, timeout) in cases.items():
        def respond(dut, nyquist=nyquist):
            if read(dut, "det_tone"):
                level = tone(read(dut, "det_trim"))
            elif read(dut, "det_lf"):
                level = power
            else:
                level = nyquist(read(dut, "ctle_code"))
            return {"d_e": 0, "d_o": 0, "e_e": 0, "e_o": 0,
                    "det_hi": int(level > read(dut, "thr_hi")), "det_lo": int(level < read(dut, "thr_lo"))}

        dut.train.value = 1
        words = 0
        for _ in range(3000):
            await FallingEdge(dut.clk)
            if read(dut, "step") == CTLE:
                words += 1
            if read(dut, "step") in (TAP, FAIL):
                break
            apply(dut, respond(dut))
        code = read(dut, "ctle_code")
        if final is not None and code != final:
            problems.append(f"{name}: code {code} against {final}")
        if final is None and code not in (9, 10):
            problems.append(f"{name}: code {code} outside 9 and 10")
        if read(dut, "timeout_ctle") != timeout:
            problems.append(f"{name}: timeout_ctle {read(dut, 'timeout_ctle')}")
        if words > 770:
            problems.append(f"{name}: {words} words")
        dut.train.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_training(dut):
    bench = Bench()
    await reset(dut)
    link = bench.link(bench.params)
    started = time.process_time()
    codes = await train(dut, model_response(link))
    codes["cpu_s"] = round(time.process_time() - started, 2)
    best_ctle, best_tap = bench.best(link)
    codes["best_ctle"] = int(best_ctle)
    codes["best_tap"] = int(best_tap)
    codes["tone_peak_trim"] = bench.tone_peak(bench.params)
    codes["channel_db"] = bench.channel
    codes["ratio"] = RATIO
    codes["band"] = BAND
    record("training", codes)
    out = os.environ.get("TRAIN_OUT")
    if out:
        Path(out).write_text(json.dumps(export(codes), indent=1) + "\n")

    problems = []
    if codes["fail_cal"] or codes["step"] != DATA:
        problems.append(f"training ended in step {codes['step']} with fail_cal {codes['fail_cal']}")
    if codes["words"] is None or codes["words"] > ADAPT_LIMIT:
        problems.append(f"training took {codes['words']} words")
    if abs(codes["ctle_code"] - best_ctle) > 1:
        problems.append(f"ctle {codes['ctle_code']} against best {best_ctle}")
    if abs(codes["tap_code"] - best_tap) > 1:
        problems.append(f"tap {codes['tap_code']} against best {best_tap}")
    if abs(codes["det_trim"] - codes["tone_peak_trim"]) > 1:
        problems.append(f"trim {codes['det_trim']} against tone peak {codes['tone_peak_trim']}")
    if (codes["thr_hi"], codes["thr_lo"]) != expected_thresholds(codes["low_power"]):
        problems.append(f"thresholds {codes['thr_hi']} {codes['thr_lo']} from power {codes['low_power']}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_tap_held_ctle(dut):
    bench = Bench()
    await reset(dut)

    # the model is held at the CTLE code whose best tap lies nearest mid-scale, so the tap has work to do
    from model.search import eye_heights
    link = bench.link(bench.params, searched=False)
    heights = eye_heights(link)
    best_taps = [int(max(range(32), key=lambda tap: heights[code][tap])) for code in range(16)]
    held = min(range(16), key=lambda code: abs(best_taps[code] - 16))
    best_tap = best_taps[held]
    link.set_clock_phase(link.eye(held, best_tap)["phase_ps"], held)

    def held_response(dut):
        return link.step(ctle=held, tap=read(dut, "tap_code"), dlev=read(dut, "dlev_code"),
                         trim=read(dut, "det_trim"), tone=read(dut, "det_tone"), lf=read(dut, "det_lf"),
                         thr_hi=read(dut, "thr_hi"), thr_lo=read(dut, "thr_lo"), pd=0)

    codes = await train(dut, held_response)
    codes["best_tap"] = best_tap
    codes["held_ctle"] = held
    record("tap_held_ctle", codes)
    assert codes["step"] == DATA, f"ended in step {codes['step']}"
    assert abs(codes["tap_code"] - best_tap) <= 1, f"tap {codes['tap_code']} against best {best_tap} at ctle {held}"
    assert 0 < codes["dlev_code"] < 63, f"dlev {codes['dlev_code']} at the end of its range"


@cocotb.test()
async def test_fail_tone_end(dut):
    bench = Bench()
    await reset(dut)
    codes = await train(dut, model_response(bench.link(bench.tone_at_end(bench.params), searched=False)))
    record("fail_tone_end", codes)
    assert codes["step"] == FAIL and codes["fail_cal"] == 1, f"ended in step {codes['step']}"
    assert codes["fail_signal"] == 0, "a tone failure reported as low signal"
    assert codes["ctle_code"] == 7 and codes["tap_code"] == 0, "loops ran after a failed calibration"


@cocotb.test()
async def test_fail_no_signal(dut):
    bench = Bench()
    await reset(dut)
    codes = await train(dut, model_response(bench.link(bench.no_signal(bench.params), searched=False)))
    record("fail_no_signal", codes)
    assert codes["step"] == FAIL and codes["fail_cal"] == 1, f"ended in step {codes['step']}"
    assert codes["fail_signal"] == 1, "low-band power below the floor not flagged"
    assert codes["ctle_code"] == 7 and codes["tap_code"] == 0, "loops ran after a failed calibration"
