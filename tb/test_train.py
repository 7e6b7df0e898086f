import copy
import json
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from logic_bench import (SLOPE, bit_errors, calibration_trim, logic_outputs, peak_offset,  # noqa: E402
                         resume_figures, signed_tap2, thresholds, unknown_count)
from model.detector import read_code  # noqa: E402
from model.landing import loop_code, target_fine  # noqa: E402

RESET, PRECHARGE, WAKE, CALIBRATE, CTLE, TAP, DATA, IDLE, FAIL = range(9)
STATE_NAMES = {WAKE: "wake", CALIBRATE: "calibrate", CTLE: "ctle", TAP: "tap"}
CTRL, STATUS, CTLE_CODE, TAP_CODE, DLEV_CODE, TRIM_CODE, TARGET, ERRORS, TIMERS, TILT, TAP2_CODE = range(11)
RUN, TRAIN, IDLE_REQUEST, CTLE_TRACK, TAP_TRACK, HOLD, TAP2_OFF = (1 << bit for bit in range(7))

CLOCK_PS = 1250
WORD_PS = 8 * CLOCK_PS
PRECHARGE_WORDS = 12800
WAKE_WORDS = 24
TRAIN_WAKE_WORDS = 96
# the tap loop's fast phase, after which the clock follows the tap, and in the two-tap mode the words of the
# tap loop at which the clock moves again until it moves less than a model phase step
TAP_FAST_WORDS = 400
CLOCK_MOVE_WORDS = (400, 700, 1000, 1300)
ADAPT_LIMIT = 4000
WORD_LIMIT = 4600
RESUME_LIMIT = 32
RESUME_SPAN = 1000
IDLE_WORDS = 10000
POWER_FLOOR = 16
DETECTOR_WAKE_WORDS = 128
# the wake bench's longest detector wake, 1072.5 ns at ss_hot with pd and det_pd falling together and the tone
# selected a word later
DETECTOR_SETTLE_WORDS = 108

# reset values of TARGET and TILT in each tap mode (ratio in 1/32, dead band in 1/64, corner term in 1/512 per
# trim code, loss term in 1/512), as rx_logic's parameters hold them
ONE_TAP_RESET = (20, 12, 14, 12)
TWO_TAP_RESET = (18, 12, 2, -12)

# the mode that the cases train in, and the target written to TARGET and TILT where it differs from that mode's
# reset values
ONE_TAP = os.environ.get("TRAIN_TAP2_OFF", "0") == "1"
MODE = TAP2_OFF if ONE_TAP else 0
RATIO_RESET, BAND_RESET, CORNER_RESET, LOSS_RESET = ONE_TAP_RESET if ONE_TAP else TWO_TAP_RESET
RATIO = int(os.environ.get("TRAIN_RATIO", str(RATIO_RESET)))
BAND = int(os.environ.get("TRAIN_BAND", str(BAND_RESET)))
CORNER = int(os.environ.get("TRAIN_CORNER", str(CORNER_RESET)))
LOSS = int(os.environ.get("TRAIN_LOSS", str(LOSS_RESET)))
START_CODE = 7

# the cases shorten the precharge through TIMERS, except the precharge case itself
SHORT_PRECHARGE = 8

CODES = ["ctle_code", "tap_code", "tap2_code", "tap2_sign", "dlev_code", "det_trim", "det_tone", "det_lf", "thr_hi",
         "thr_lo", "pd", "det_pd", "cm_fast"]
TRACES = {"ctle_trace": "ctle_code", "tap_trace": "tap_code", "tap2_trace": "tap2", "dlev_trace": "dlev_code"}


def record(name, values):
    results = Path(os.environ.get("TRAIN_RESULTS", ROOT / "build" / "work" / "logic"))
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{name}.json").write_text(json.dumps(values, indent=1) + "\n")


def params_channels():
    from model.params import load_params
    path = os.environ.get("TRAIN_PARAMS", "")
    if not path:
        return []
    return sorted(int(key) for key in load_params(path)["channels"])


class Bench:
    def __init__(self):
        from model.params import load_params
        self.channel = int(os.environ.get("TRAIN_CHANNEL", "16"))
        path = os.environ.get("TRAIN_PARAMS", "")
        if not path:
            raise RuntimeError("TRAIN_PARAMS is not set")
        self.params = load_params(path)

    def link(self, params=None, channel=None, searched=True, seed=1):
        from model.link import Link
        from model.params import TRAINING
        params = self.params if params is None else params
        channel = self.channel if channel is None else channel
        if searched:
            # the search runs once on its own link, so the training link keeps its own clock
            from model.search import best_link
            link = Link(params, channel_db=channel, seed=seed, state=TRAINING)
            link.best = best_link(params, channel, seed=seed, two_taps=not ONE_TAP).best
            return link

        # the clock phase search is skipped where it does not matter or is made by the case
        return Link(params, channel_db=channel, seed=seed, phase_ps=0.0, state=TRAINING)

    def best(self, link, channel=None):
        """CTLE code, tap and second tap of the best model eye in the bench's tap mode."""
        if getattr(link, "best", None) is not None:
            return tuple(link.best)
        from model.search import best
        return best(self.params, self.channel if channel is None else channel, two_taps=not ONE_TAP)

    def tone_peak(self, params=None):
        tone = (self.params if params is None else params)["detector"]["tone_mv"]
        return max(range(16), key=lambda trim: tone[trim])

    def tone_at_end(self):
        params = copy.deepcopy(self.params)
        params["detector"]["tone_mv"] = sorted(params["detector"]["tone_mv"])
        return params

    def no_signal(self):
        params = copy.deepcopy(self.params)
        params["source"]["emf_mv"] = 0.0
        return params


def model_response(link, log=None, clock=None):
    def respond(lane):
        codes = lane.codes
        if clock is not None:
            clock(lane)
        out = link.step(ctle=codes["ctle_code"], tap=codes["tap_code"], dlev=codes["dlev_code"],
                        trim=codes["det_trim"], tone=codes["det_tone"], lf=codes["det_lf"],
                        thr_hi=codes["thr_hi"], thr_lo=codes["thr_lo"], pd=codes["pd"], tap2=codes["tap2"])
        if log is not None:
            log.append(out)
        return out
    return respond


class ClockRecovery:
    """The bench's clock placement during training, at the centre of the eye of the codes in use.

    The clock sits at the start code's eye with both taps at 0 through calibration and the CTLE loop, and moves
    to the landed code's eye with the taps at 0 when the tap loop starts. With one tap it moves to the eye of
    the landed code and the tap in use when the tap loop leaves its fast phase, following the tap from then on.
    With two taps it moves to the eye of the codes in use at each of CLOCK_MOVE_WORDS of the tap loop, until a
    move is shorter than the model's phase step. In the data state the detector sleeps, and the clock takes the
    centre of the trained codes' eye as the data state loads the CTLE.
    """

    def __init__(self, link, start_code=7, two_taps=True):
        from model.params import TRAINING
        self.link = link
        self.two_taps = two_taps
        self.moves = []
        self.tap_words = 0
        self.placed = None
        self.settled = False
        self.word = 0
        self.place(start_code, 0, 0, TRAINING)

    def place(self, ctle, tap, tap2, state):
        """Moves the clock to the eye of the given codes and returns the length of the move in ps."""
        if self.placed == (ctle, tap, tap2, state):
            return 0.0
        phase = self.link.eye(ctle, tap, state=state, tap2=tap2)["phase_ps"]
        period = 2 * self.link.ui
        move = abs((phase - self.link.clock_phase + period / 2) % period - period / 2)
        self.link.set_clock_phase(phase, ctle, state)
        self.placed = (ctle, tap, tap2, state)
        self.moves.append({"word": self.word, "phase_ps": round(phase, 1), "ctle": ctle, "tap": tap, "tap2": tap2,
                           "state": state})
        return move

    def __call__(self, lane):
        from model.params import DATA as DATA_STATE, TRAINING
        state, codes = lane.state, lane.codes
        if state == TAP:
            self.tap_words += 1
            if not self.two_taps:
                tap = codes["tap_code"] if self.tap_words > TAP_FAST_WORDS else 0
                self.place(codes["ctle_code"], tap, 0, TRAINING)
            elif self.tap_words == 1:
                self.place(codes["ctle_code"], 0, 0, TRAINING)
            elif self.tap_words in CLOCK_MOVE_WORDS and not self.settled:
                move = self.place(codes["ctle_code"], codes["tap_code"], codes["tap2"], TRAINING)
                self.settled = move < self.link.step_ps
        elif state == DATA and self.tap_words:
            self.link.set_state(DATA_STATE)
            self.place(codes["ctle_code"], codes["tap_code"], codes["tap2"], DATA_STATE)
        self.word += 1


def prbs7_words(count, seed=0x7F):
    from channel.source import prbs7
    bits = prbs7(16 * count, seed)
    return [sum(bit << i for i, bit in enumerate(bits[16 * n:16 * n + 16])) for n in range(count)]


def split(word):
    even = sum(((word >> (2 * i)) & 1) << i for i in range(8))
    odd = sum(((word >> (2 * i + 1)) & 1) << i for i in range(8))
    return even, odd


def synthetic(nyquist=None, tone=None, power=100.5, words=None, slicers=None):
    """Detector levels in threshold DAC codes, and slicer data from a list of 16-bit words (zeros by default)
    or from a SyntheticSlicers."""
    position = [0]

    def respond(lane):
        codes = lane.codes
        if codes["det_tone"]:
            level = tone(codes["det_trim"]) if tone else 0.5
        elif codes["det_lf"]:
            level = power
        else:
            level = nyquist(codes["ctle_code"]) if nyquist else 0.5
        comparators = {"det_hi": int(level > codes["thr_hi"]), "det_lo": int(level < codes["thr_lo"])}
        if slicers is not None:
            return {**slicers(codes), **comparators}
        data = 0
        if words:
            data = words[position[0] % len(words)]
            position[0] += 1
        even, odd = split(data)
        return {"d_e": even, "d_o": odd, "e_e": 0, "e_o": 0, **comparators}
    return respond


class SyntheticSlicers:
    """Data and error slicers of a half-rate DFE on PRBS7, without the link model.

    A one sits at level_mv at the summer output, and the first and second post-cursors h1_mv and h2_mv are
    taken off by the taps at TAP_MV and TAP2_MV a code. The error slicer compares with dLev at DLEV_MV a code,
    moved by hysteresis_mv towards its own path's previous decision, and Gaussian noise of noise_mv is added to
    every sample. The data decisions carry no errors at these levels.
    """

    TAP_MV = 3.0
    TAP2_MV = 2.0
    DLEV_MV = 5.0

    def __init__(self, h1_mv=0.0, h2_mv=0.0, level_mv=150.0, noise_mv=4.0, hysteresis_mv=0.0, seed=1):
        import numpy as np
        from channel.source import prbs7
        self.h1_mv, self.h2_mv = h1_mv, h2_mv
        self.level_mv, self.noise_mv, self.hysteresis_mv = level_mv, noise_mv, hysteresis_mv
        self.pattern = [2 * bit - 1 for bit in prbs7(127, 0x7F)]
        self.rng = np.random.default_rng(seed)
        self.index = 0
        self.last_error = [0, 0]

    def __call__(self, codes):
        words = {"d_e": 0, "d_o": 0, "e_e": 0, "e_o": 0}
        noise = self.rng.normal(0.0, self.noise_mv, 16)
        residual_1 = self.h1_mv - self.TAP_MV * codes["tap_code"]
        residual_2 = self.h2_mv - self.TAP2_MV * codes["tap2"]
        for bit in range(16):
            n = self.index + bit
            symbol = self.pattern[n % 127]
            value = (self.level_mv * symbol + residual_1 * self.pattern[(n - 1) % 127]
                     + residual_2 * self.pattern[(n - 2) % 127] + noise[bit])
            path = bit % 2
            threshold = self.DLEV_MV * codes["dlev_code"] - self.hysteresis_mv * (2 * self.last_error[path] - 1)
            error = int(value > threshold)
            self.last_error[path] = error
            suffix = "o" if path else "e"
            words["d_" + suffix] |= int(symbol > 0) << (bit // 2)
            words["e_" + suffix] |= error << (bit // 2)
        self.index = (self.index + 16) % 127
        return words


def tilt(corner, loss):
    """TILT word of a corner term and a loss term, each a signed byte."""
    return ((loss & 0xFF) << 8) | (corner & 0xFF)


def calibrated(lane):
    """Codes that det_cal measured, with the trim it chose."""
    calibration = lane.dut.receiver.calibration
    return {"low_power": int(calibration.low_power.value), "nyquist_power": int(calibration.nyquist_power.value),
            "tone_peak": int(calibration.tone_peak.value), "peak_offset": calibration.peak_offset.value.to_signed(),
            "det_trim": lane.codes["det_trim"]}


def window(level, power=100, trim=START_CODE, offset=0):
    """thr_hi and thr_lo of a synthetic detector whose Nyquist level level(code, high, low) is given against
    the window that it sets, through the Nyquist code read at the start code, and the level at every code.

    A level that moves by more than a code for one code of the window can step over every consistent reading,
    so the level is moved by a quarter of a code at a time, up to a code and a half either way, until one
    reads back.
    """
    for shift in sorted((0.25 * k for k in range(-6, 7)), key=abs):
        for nyquist in range(256):
            high, low = thresholds(power, RATIO, BAND, offset, trim=trim, corner=CORNER, loss=LOSS, nyquist=nyquist)
            if read_code(level(START_CODE, high, low) + shift) == nyquist:
                return high, low, lambda code, high=high, low=low, shift=shift: level(code, high, low) + shift
    raise AssertionError("no Nyquist code reads back the window that it sets")


def parabola(vertex):
    def level(trim):
        return 220.5 - 12 * (trim - vertex) ** 2
    return level


def tied_peak(lower, upper):
    # codes 8 and 9 share the top, codes 7 and 10 at lower and upper, 25 LSB down per code beyond them
    def level(trim):
        if trim in (8, 9):
            return 200.5
        return lower - 25 * (7 - trim) if trim < 8 else upper - 25 * (trim - 10)
    return level


def tone_shape(first, last):
    # flat top from first to last, 25 LSB down per code outside it
    def level(trim):
        return 200.5 - 25 * max(first - trim, trim - last, 0)
    return level


def clock_edge(dut):
    """Waits for the bench's own ck_dig, which runs from time zero."""
    return RisingEdge(dut.ck_dig)


class Comparators:
    """The detector comparators behind pd and det_pd.

    While either is high their clock is stopped and they hold their last decision. Their decisions in the
    first DETECTOR_SETTLE_WORDS words after the detector wakes are not valid. They are the opposite of the
    detector's level by default, so that a loop which votes early steps the wrong way, or the held ones
    with waking="hold".
    """

    def __init__(self, waking="wrong"):
        if waking not in ("wrong", "hold"):
            raise ValueError(f"unknown waking behaviour {waking}")
        self.waking = waking
        self.held = (0, 0)
        self.awake_words = 0

    def __call__(self, codes, out):
        if codes["pd"] or codes["det_pd"]:
            self.awake_words = 0
            decision = self.held
        else:
            self.awake_words += 1
            level = (int(out["det_hi"]), int(out["det_lo"]))
            if self.awake_words > DETECTOR_SETTLE_WORDS:
                decision = level
            elif self.waking == "wrong":
                decision = (1 - level[0], 1 - level[1])
            else:
                decision = self.held
        self.held = decision
        return {**out, "det_hi": decision[0], "det_lo": decision[1]}


class Lane:
    def __init__(self, dut, waking="wrong", mode=None):
        self.dut = dut
        self.codes = {}
        self.word = 0
        self.visits = {}
        self.trace = []
        self.traces = {}
        self.start_word = 0
        self.mode = MODE if mode is None else mode
        self.comparators = Comparators(waking)
        self.tone_trims = set()

    @property
    def state(self):
        return int(self.dut.receiver.state.value)

    async def start(self, respond, precharge_shift=SHORT_PRECHARGE, timeout_shift=0, settle=48):
        dut = self.dut
        dut.reset.value = 1
        dut.write.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.det_hi.value = 0
        dut.det_lo.value = 0
        for name in ("feed_d_e", "feed_d_o", "feed_e_e", "feed_e_o"):
            getattr(dut, name).value = 0

        # reset for two words with ck_dig running, released inside a high phase
        for _ in range(16):
            await RisingEdge(dut.ck_dig)
        await Timer(CLOCK_PS // 4, unit="ps")
        dut.reset.value = 0
        if self.mode:
            await self.write(CTRL, RUN | TRAIN, respond)
        timers = (precharge_shift << 12) | (timeout_shift << 8) | settle
        if timers != 48:
            await self.write(TIMERS, timers, respond)
        if (RATIO, BAND) != (RATIO_RESET, BAND_RESET):
            await self.write(TARGET, (BAND << 8) | RATIO, respond)
        if (CORNER, LOSS) != (CORNER_RESET, LOSS_RESET):
            await self.write(TILT, tilt(CORNER, LOSS), respond)

    async def restart(self, respond):
        """Clears run and sets it again, so the lane goes through the precharge and trains afresh."""
        await self.write(CTRL, 0, respond)
        await self.write(CTRL, RUN | TRAIN, respond)

    def read_codes(self):
        self.codes = {name: int(getattr(self.dut, name).value) for name in CODES}
        self.codes["tap2"] = signed_tap2(self.codes["tap2_code"], self.codes["tap2_sign"])
        return self.codes

    async def step(self, respond, bus=None):
        dut = self.dut
        await FallingEdge(dut.wck)
        self.read_codes()
        state = self.state
        self.visits[state] = self.visits.get(state, 0) + 1
        if self.codes["det_tone"]:
            self.tone_trims.add(self.codes["det_trim"])
        if not self.trace or self.trace[-1][1] != self.codes["ctle_code"]:
            self.trace.append((self.word, self.codes["ctle_code"]))
        for name, code in TRACES.items():
            trace = self.traces.setdefault(name, [])
            if not trace or trace[-1][1] != self.codes[code]:
                trace.append([self.word - self.start_word, self.codes[code]])
        if bus is None:
            dut.write.value = 0
        else:
            dut.address.value, dut.write_data.value, dut.write.value = bus
        out = self.comparators(self.codes, respond(self))
        dut.feed_d_e.value = out["d_e"]
        dut.feed_d_o.value = out["d_o"]
        dut.feed_e_e.value = out["e_e"]
        dut.feed_e_o.value = out["e_o"]
        dut.det_hi.value = out["det_hi"]
        dut.det_lo.value = out["det_lo"]
        self.word += 1
        return out

    async def write(self, address, value, respond):
        """Writes a register. A CTRL write carries the lane's tap mode."""
        if address == CTRL:
            value |= self.mode
        await self.step(respond, bus=(address, value, 1))
        await self.step(respond)

    async def read(self, address, respond):
        await self.step(respond, bus=(address, 0, 0))
        await self.step(respond)
        return int(self.dut.read_data.value)

    async def run_until(self, respond, states, limit):
        """Steps until the state is one of states, returning the words taken, or None after limit words."""
        for count in range(limit):
            if self.state in states:
                return count
            await self.step(respond)
        return None

    async def train(self, respond):
        """Brings the lane up and trains it, counting words from the start of training after the precharge."""
        await self.start(respond)
        if await self.run_until(respond, (WAKE,), PRECHARGE_WORDS) is None:
            raise AssertionError("the precharge did not end")
        self.visits = {}
        self.traces = {}
        self.tone_trims = set()
        self.start_word = self.word
        words = await self.run_until(respond, (DATA, FAIL), WORD_LIMIT)
        codes = dict(self.read_codes())
        codes["state"] = self.state
        codes["words"] = words
        codes["state_words"] = {STATE_NAMES[key]: value for key, value in self.visits.items() if key in STATE_NAMES}
        codes.update({name: list(trace) for name, trace in self.traces.items()})
        codes["tap2_off"] = int(bool(self.mode & TAP2_OFF))
        for name in ("fail_cal", "fail_signal", "timeout_cal", "timeout_ctle", "timeout_tap", "trained"):
            codes[name] = int(getattr(self.dut.receiver, name).value)
        calibration = self.dut.receiver.calibration
        codes["low_power"] = int(calibration.low_power.value)
        codes["nyquist_power"] = int(calibration.nyquist_power.value)
        codes["tone_peak"] = int(calibration.tone_peak.value)
        codes["tone_readings"] = {str(trim): int(calibration.tone[trim].value) for trim in sorted(self.tone_trims)}
        codes["peak_offset"] = calibration.peak_offset.value.to_signed()
        codes["tilt_corner"] = self.dut.receiver.tilt_corner.value.to_signed()
        codes["tilt_loss"] = self.dut.receiver.tilt_loss.value.to_signed()
        return codes


def export(codes):
    names = {"ctle_code": "ctle", "tap_code": "tap", "dlev_code": "dlev", "det_trim": "trim"}
    return {names.get(key, key): value for key, value in codes.items() if key not in ("tap2_code", "tap2_sign")}


def expected_thresholds(codes):
    return thresholds(codes["low_power"], RATIO, BAND, codes["peak_offset"], SLOPE, trim=codes["det_trim"],
                      corner=CORNER, loss=LOSS, nyquist=codes["nyquist_power"])


async def idle_resume(lane, link, respond, log, source):
    """Data, 100 us of idle requested through CTRL, release, then the resume figures against the bits sent."""
    for _ in range(8):
        await lane.step(respond)
    await lane.write(CTRL, RUN | TRAIN | IDLE_REQUEST, respond)
    if await lane.run_until(respond, (IDLE,), 64) is None:
        raise AssertionError(f"idle was not entered from state {lane.state}")
    link.set_source(source)

    # nothing in the logic moves in idle, so the model steps through it on its own while the simulator
    # runs the same words. the wait ends half a word early so that the next step finds its own edge.
    codes = lane.codes
    for _ in range(IDLE_WORDS - 1):
        link.step(ctle=codes["ctle_code"], tap=codes["tap_code"], dlev=codes["dlev_code"], trim=codes["det_trim"],
                  tone=codes["det_tone"], lf=codes["det_lf"], thr_hi=codes["thr_hi"], thr_lo=codes["thr_lo"], pd=1,
                  tap2=codes["tap2"])
    await Timer((IDLE_WORDS - 1) * WORD_PS - WORD_PS // 2, unit="ps")
    await lane.step(respond)
    if lane.state != IDLE or not lane.codes["pd"]:
        raise AssertionError(f"idle left on its own, state {lane.state}")
    link.set_source("prbs")
    await lane.write(CTRL, RUN | TRAIN, respond)

    # pd falls when the sequencer leaves idle for the wake
    while lane.codes["pd"]:
        await lane.step(respond)
    fall = len(log) - 1
    for _ in range(RESUME_LIMIT + 8):
        await lane.step(respond)
    errors = [bit_errors(word) for word in log]
    resume_words, _, _ = resume_figures(errors, fall, span=1, clean_run=3)

    # the checker's count is cleared once its words are clean, and read after the same span
    await lane.write(ERRORS, 0, respond)
    first = len(log) - 1
    for _ in range(RESUME_SPAN - 4):
        await lane.step(respond)
    checker_errors = await lane.read(ERRORS, respond)
    lock = int(lane.dut.receiver.lock.value)
    errors = [bit_errors(word) for word in log]
    _, resume_errors, resume_bits = resume_figures(errors, fall, span=RESUME_SPAN, clean_run=3)
    return {"resume_words": resume_words, "resume_errors": resume_errors, "resume_bits": resume_bits,
            "checker_errors": checker_errors, "checker_lock": lock, "checker_from_word": first - fall}


@cocotb.test()
async def test_reset(dut):
    await clock_edge(dut)
    dut.reset.value = 1
    for name in ("address", "write_data", "write", "det_hi", "det_lo"):
        getattr(dut, name).value = 0
    outputs = logic_outputs()
    unknown = 0

    # reset takes effect within eight ck_dig cycles, the feed and so the slicer pins stay unknown
    for _ in range(8):
        await RisingEdge(dut.ck_dig)
    for _ in range(16):
        await FallingEdge(dut.ck_dig)
        unknown += sum(unknown_count(getattr(dut, name).value) for name in outputs)
    await Timer(CLOCK_PS // 4, unit="ps")
    dut.reset.value = 0
    for _ in range(64):
        await FallingEdge(dut.ck_dig)
        unknown += sum(unknown_count(getattr(dut, name).value) for name in outputs)
    record("reset", {"reset_unknowns": unknown, "outputs": outputs})
    assert unknown == 0, f"{unknown} output bits unknown in and after reset"
    assert int(dut.tap2_code.value) == 0 and int(dut.tap2_sign.value) == 0, "second tap not zero out of reset"
    assert int(dut.ctle_code.value) == 7 and int(dut.pd.value) == 1 and int(dut.det_pd.value) == 1
    assert int(dut.ctle_therm.value) == 0x7F, f"ctle lines {int(dut.ctle_therm.value):#06x} out of reset"


@cocotb.test()
async def test_precharge(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    respond = synthetic(tone=tone_shape(7, 7))
    await lane.start(respond, precharge_shift=0)
    problems = []
    if await lane.run_until(respond, (PRECHARGE,), 4) is None:
        problems.append(f"precharge not entered, state {lane.state}")
    if not (lane.codes["cm_fast"] and lane.codes["pd"]):
        problems.append("cm_fast or pd low at the start of the precharge")

    # the words of the precharge pass without the bench, timed by the fall of cm_fast
    started = get_sim_time("ps")
    pd_falls = []
    watch = cocotb.start_soon(watch_falls(dut.pd, pd_falls))
    await FallingEdge(dut.cm_fast)
    high = round((get_sim_time("ps") - started) / WORD_PS)
    watch.cancel()
    if pd_falls and pd_falls[0] < get_sim_time("ps"):
        problems.append("pd fell inside the precharge")
    if abs(high - PRECHARGE_WORDS) > 1:
        problems.append(f"precharge of {high} words")
    await lane.step(respond)
    wake = 0
    while lane.state == WAKE and wake < 2 * TRAIN_WAKE_WORDS:
        if lane.codes["cm_fast"] or lane.codes["pd"]:
            problems.append("cm_fast or pd high in the wake")
            break
        await lane.step(respond)
        wake += 1
    if abs(wake - TRAIN_WAKE_WORDS) > 1:
        problems.append(f"wake of {wake} words")
    if lane.state != CALIBRATE:
        problems.append(f"state {lane.state} after the wake")
    record("precharge", {"precharge_words": high, "wake_words": wake})
    assert not problems, "; ".join(problems)


async def watch_falls(signal, times):
    while True:
        await FallingEdge(signal)
        times.append(get_sim_time("ps"))


@cocotb.test()
async def test_registers(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: 0.5)
    await lane.start(respond)
    problems = []
    expected = {CTRL: RUN | TRAIN | lane.mode, TARGET: (BAND << 8) | RATIO, TIMERS: (SHORT_PRECHARGE << 12) | 48,
                TILT: tilt(CORNER, LOSS), ERRORS: 0, CTLE_CODE: 7, TAP_CODE: 0, DLEV_CODE: 16, TAP2_CODE: 0}
    for address, value in expected.items():
        found = await lane.read(address, respond)
        if found != value:
            problems.append(f"register {address} reads {found:#x}, expected {value:#x}")

    # writable fields read back, other bits read as zero
    for address, value, back in ((TARGET, 0xFFFF, 0x0F3F), (TARGET, 0x0521, 0x0521), (TIMERS, 0x8130, 0x8130),
                                 (TILT, 0xFFFF, 0xFFFF), (TILT, 0x807F, 0x807F), (TILT, 0x0000, 0x0000)):
        await lane.write(address, value, respond)
        found = await lane.read(address, respond)
        if found != back:
            problems.append(f"register {address} written {value:#x} reads {found:#x}, expected {back:#x}")
    await lane.write(TARGET, (BAND << 8) | RATIO, respond)
    await lane.write(TIMERS, (SHORT_PRECHARGE << 12) | 48, respond)
    await lane.write(TILT, tilt(CORNER, LOSS), respond)

    # codes are read-only without hold
    await lane.write(CTLE_CODE, 12, respond)
    if await lane.read(CTLE_CODE, respond) != 7 or lane.codes["ctle_code"] != 7:
        problems.append("CTLE written without hold")
    await lane.write(TAP2_CODE, 0x25, respond)
    if await lane.read(TAP2_CODE, respond) != 0 or lane.codes["tap2"] != 0:
        problems.append("TAP2 written without hold")

    status = await lane.read(STATUS, respond)
    if status & 0xF != lane.state:
        problems.append(f"STATUS state {status & 0xF} against {lane.state}")

    # ERRORS counts in data and clears on write
    await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    counting = synthetic(words=prbs7_words(127))
    for _ in range(16):
        await lane.step(counting)
    await lane.step(synthetic(words=[0x5555]))
    for _ in range(8):
        await lane.step(counting)
    errors = await lane.read(ERRORS, counting)
    if errors == 0:
        problems.append("a corrupted word left ERRORS at zero")
    await lane.write(ERRORS, 0, counting)
    if await lane.read(ERRORS, counting) != 0:
        problems.append("ERRORS not cleared by a write")
    status = await lane.read(STATUS, counting)
    if not status & (1 << 5):
        problems.append(f"no lock in STATUS {status:#x}")
    record("registers", {"errors_after_corruption": errors, "status": status})
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_hold_mode(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: 0.5)
    await lane.start(respond)
    await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    problems = []
    names = ("ctle_code", "tap_code", "tap2", "dlev_code", "det_trim")
    trained = {name: lane.codes[name] for name in names}
    await lane.write(CTRL, RUN | TRAIN | HOLD, respond)
    for address, value in ((CTLE_CODE, 3), (TAP_CODE, 21), (TAP2_CODE, 0x2D), (DLEV_CODE, 40), (TRIM_CODE, 11)):
        await lane.write(address, value, respond)
    await lane.step(respond)
    held = {name: lane.codes[name] for name in names}
    if held != {"ctle_code": 3, "tap_code": 21, "tap2": -13, "dlev_code": 40, "det_trim": 11}:
        problems.append(f"hold mode drives {held}")
    if await lane.read(TAP_CODE, respond) != 21:
        problems.append("TAP does not read back in hold")
    if await lane.read(TAP2_CODE, respond) != 0x2D:
        problems.append("TAP2 does not read back in hold")

    # both signs of the second tap, and a negative zero written as zero
    for value, signed in ((0x0B, 11), (0x3F, -31), (0x20, 0), (0x1F, 31)):
        await lane.write(TAP2_CODE, value, respond)
        await lane.step(respond)
        back = await lane.read(TAP2_CODE, respond)
        if lane.codes["tap2"] != signed or back != (value if value & 0x1F else 0):
            problems.append(f"TAP2 written {value:#x} drives {lane.codes['tap2']} and reads {back:#x}")

    # the ctle lines follow every held code, rising and falling
    for code in [*range(16), *range(15, -1, -1)]:
        await lane.write(CTLE_CODE, code, respond)
        await lane.step(respond)
        lines = int(dut.ctle_therm.value)
        if lane.codes["ctle_code"] != code or lines != (1 << code) - 1:
            problems.append(f"code {code} drives ctle {lane.codes['ctle_code']} with lines {lines:#06x}")
    await lane.write(CTRL, RUN | TRAIN, respond)
    await lane.step(respond)
    released = {name: lane.codes[name] for name in names}
    if released != trained:
        problems.append(f"after hold the codes are {released}, trained {trained}")
    record("hold_mode", {"trained": trained, "held": held})
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_deserialiser_order(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    pattern = prbs7_words(127)
    respond = synthetic(tone=tone_shape(7, 7), words=pattern)
    await lane.start(respond, precharge_shift=14)
    await lane.write(CTRL, RUN, respond)
    await lane.run_until(respond, (DATA,), 200)
    words = {}
    for _ in range(64):
        await lane.step(respond)
        if int(dut.word_valid.value):
            words[lane.word - 1] = int(dut.word.value)

    # the words leave in the order sent, a fixed number of words later
    matches = [delay for delay in range(1, 12)
               if all(word == pattern[(index - delay) % len(pattern)] for index, word in words.items())]
    record("deserialiser", {"delays": matches, "words": len(words)})
    assert len(words) > 32, f"only {len(words)} valid words"
    assert len(matches) == 1, f"the word stream matches the fed one at delays {matches}"


@cocotb.test()
async def test_checker_zero_stream(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    respond = synthetic(tone=tone_shape(7, 7))
    await lane.start(respond, precharge_shift=14)
    await lane.write(CTRL, RUN, respond)
    await lane.run_until(respond, (DATA,), 200)
    locked = 0
    for _ in range(200):
        await lane.step(respond)
        locked += int(dut.receiver.lock.value)
    pattern = synthetic(words=prbs7_words(127))
    for _ in range(12):
        await lane.step(pattern)
    prbs_lock = int(dut.receiver.lock.value)
    for _ in range(16):
        await lane.step(respond)
    after = int(dut.receiver.lock.value)
    record("checker_zero_stream", {"locked_words_on_zeros": locked, "prbs_lock": prbs_lock, "lock_after_zeros": after})
    assert locked == 0, f"locked for {locked} words of an all-zero stream"
    assert prbs_lock == 1, "no lock on PRBS7"
    assert after == 0, "lock kept on an all-zero stream"


@cocotb.test()
async def test_threshold_range(dut):
    await clock_edge(dut)
    problems = []
    cases = [((6, 6), 36.5, 6), ((6, 6), 64.5, 6), ((9, 9), 128.5, 9), ((6, 6), 180.5, 6), ((6, 6), 254.5, 6),
             ((7, 9), 100.5, 8), ((6, 6), 12.5, None), ((0, 0), 80.5, None), ((15, 15), 80.5, None),
             ((14, 15), 80.5, None), ((0, 2), 80.5, None)]
    lane = Lane(dut)
    for (first, last), power, trim in cases:
        respond = synthetic(tone=tone_shape(first, last), power=power, nyquist=lambda code: 0.5)
        if not lane.codes:
            await lane.start(respond)
        else:
            await lane.restart(respond)
        await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
        name = f"tone {first}-{last} power {power}"
        calibration = dut.receiver.calibration
        measured = int(calibration.low_power.value)
        fail_cal = int(dut.receiver.fail_cal.value)
        fail_signal = int(dut.receiver.fail_signal.value)
        low_signal = trim is not None and int(power) < POWER_FLOOR
        if fail_cal != (trim is None or low_signal):
            problems.append(f"{name}: fail_cal {fail_cal}")
        if fail_signal != (int(power) < POWER_FLOOR and first > 0 and last < 15):
            problems.append(f"{name}: fail_signal {fail_signal}")
        if lane.state != (FAIL if fail_cal else CTLE):
            problems.append(f"{name}: state {lane.state}")
        if trim is not None and not low_signal:
            codes = lane.codes
            if codes["det_trim"] != trim:
                problems.append(f"{name}: trim {codes['det_trim']}")
            if int(calibration.tone_peak.value) != 200:
                problems.append(f"{name}: tone peak {int(calibration.tone_peak.value)}")
            if measured != int(power):
                problems.append(f"{name}: measured {measured}")
            found = calibrated(lane)
            if found["peak_offset"] != 0:
                problems.append(f"{name}: peak offset {found['peak_offset']} on a symmetric tone")
            if found["nyquist_power"] != 0:
                problems.append(f"{name}: Nyquist code {found['nyquist_power']} on a level of 0.5")
            high, low = expected_thresholds(found)
            if (codes["thr_hi"], codes["thr_lo"]) != (high, low):
                problems.append(f"{name}: thresholds {codes['thr_hi']} {codes['thr_lo']} against {high} {low}")
            if high < 255 and high - low < 4:
                problems.append(f"{name}: dead band of {high - low} LSB")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_interpolation(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    problems = []
    found = []

    # parabolic tone peaks between codes, on both sides of the chosen code
    for vertex in (7.3, 8.6, 6.9):
        tone = parabola(vertex)
        # a low band near the top of the DAC, so that a peak offset of 1/16 code moves the thresholds by a code
        respond = synthetic(tone=tone, power=240.5, nyquist=lambda code: 0.5)
        if not lane.codes:
            await lane.start(respond)
        else:
            await lane.restart(respond)
        await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
        centre = round(vertex)
        readings = [int(tone(centre + k)) for k in (-1, 0, 1)]
        offset = peak_offset(*readings)
        codes = calibrated(lane)
        measured = codes["peak_offset"]
        high, low = expected_thresholds({**codes, "peak_offset": offset, "det_trim": centre})
        found.append({"vertex": vertex, "trim": lane.codes["det_trim"], "offset": measured, "expected": offset,
                      "thr_hi": lane.codes["thr_hi"], "thr_lo": lane.codes["thr_lo"]})
        if lane.codes["det_trim"] != centre:
            problems.append(f"vertex {vertex}: trim {lane.codes['det_trim']}")
        if measured != offset or abs(offset / 16 - (vertex - centre)) > 1 / 16:
            problems.append(f"vertex {vertex}: offset {measured}/16 against {offset}/16")
        if (lane.codes["thr_hi"], lane.codes["thr_lo"]) != (high, low):
            problems.append(f"vertex {vertex}: thresholds {lane.codes['thr_hi']} {lane.codes['thr_lo']}"
                            f" against {high} {low}")
        if (high, low) == expected_thresholds({**codes, "peak_offset": 0, "det_trim": centre}):
            problems.append(f"vertex {vertex}: the correction does not move the thresholds")

    # two codes tied for the largest reading, the trim on the side of the larger outer neighbour either way
    for lower, upper, trim, offset in ((180.5, 190.5, 9, -8), (190.5, 180.5, 8, 8)):
        tone = tied_peak(lower, upper)
        respond = synthetic(tone=tone, power=240.5, nyquist=lambda code: 0.5)
        await lane.restart(respond)
        await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
        codes = calibrated(lane)
        chosen, around = calibration_trim([read_code(tone(code)) for code in range(16)])
        found.append({"tie": [lower, upper], "trim": lane.codes["det_trim"], "offset": codes["peak_offset"],
                      "expected": [trim, offset]})
        if (chosen, peak_offset(*around)) != (trim, offset):
            problems.append(f"tie {lower} {upper}: the reference chose trim {chosen}")
        if (lane.codes["det_trim"], codes["peak_offset"]) != (trim, offset):
            problems.append(f"tie {lower} {upper}: trim {lane.codes['det_trim']} offset {codes['peak_offset']}/16"
                            f" against {trim} {offset}/16")
    record("interpolation", found)
    assert not problems, "; ".join(problems)


# tone, low-band level, Nyquist level at the start code, TARGET's r and d, and TILT's corner and loss terms
TILT_CASES = {
    "corner up, peak low": (tone_shape(1, 2), 120.5, 80.5, 21, 12, 40, 20),
    "corner down, peak low": (parabola(1.3), 120.5, 80.5, 21, 12, -40, -20),
    "corner up, peak high": (tone_shape(13, 14), 120.5, 80.5, 21, 12, 40, -20),
    "corner down, peak high": (parabola(13.6), 120.5, 80.5, 21, 12, -40, 20),
    "r' held at zero": (parabola(1.3), 200.5, 200.5, 21, 12, 127, 127),
    "sum held at zero": (tone_shape(7, 7), 30.5, 250.5, 21, 12, CORNER_RESET, -128),
    "both held at zero": (parabola(0.6), 255.5, 255.5, 1, 15, 127, -128),
    "thr_hi at full scale": (parabola(13.6), 150.5, 100.5, 21, 15, 127, 64),
    "full scale, corner down, peak low": (parabola(0.6), 255.5, 255.5, 63, 15, -128, 127),
    "full scale, corner up, peak high": (parabola(14.4), 255.5, 255.5, 63, 15, 127, -128),
}


def tilt_expectation(name, codes, ratio, band, corner, loss):
    """What the case is meant to reach, checked on the model so that each case keeps its purpose."""
    fine = target_fine(ratio, codes["peak_offset"], codes["det_trim"], corner)
    power, nyquist = codes["low_power"], codes["nyquist_power"]
    common = dict(trim=codes["det_trim"], nyquist=nyquist)
    high, low = thresholds(power, ratio, band, codes["peak_offset"], **common, corner=corner, loss=loss)
    without_corner = thresholds(power, ratio, band, codes["peak_offset"], **common, corner=0, loss=loss)
    without_loss = thresholds(power, ratio, band, codes["peak_offset"], **common, corner=corner, loss=0)
    if name == "r' held at zero":
        return fine == 0 and 0 < low < high < 255
    if name == "sum held at zero":
        return fine > 0 and power * fine + nyquist * loss < 0
    if name == "both held at zero":
        return fine == 0 and nyquist * loss < 0
    if name == "thr_hi at full scale":
        return high == 255 and low < 255 and without_corner[0] < 255
    if name.startswith("full scale"):
        return (high, low) == (255, 255) and power == nyquist == 255
    return (high, low) != without_corner and (high, low) != without_loss and 0 < low < high < 255


@cocotb.test()
async def test_tilt_thresholds(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    problems = []
    found = {}
    for name, (tone, power, level, ratio, band, corner, loss) in TILT_CASES.items():
        respond = synthetic(tone=tone, power=power, nyquist=lambda code, level=level: level)
        if not lane.codes:
            await lane.start(respond)
        else:
            await lane.restart(respond)
        await lane.write(TARGET, (band << 8) | ratio, respond)
        await lane.write(TILT, tilt(corner, loss), respond)
        await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
        codes = calibrated(lane)
        centre, around = calibration_trim([read_code(tone(trim)) for trim in range(16)])
        offset = peak_offset(*around)
        high, low = thresholds(codes["low_power"], ratio, band, codes["peak_offset"], trim=codes["det_trim"],
                               corner=corner, loss=loss, nyquist=codes["nyquist_power"])
        found[name] = {**codes, "thr_hi": lane.codes["thr_hi"], "thr_lo": lane.codes["thr_lo"],
                       "expected": [high, low]}
        if lane.state != CTLE:
            problems.append(f"{name}: state {lane.state} after the calibration")
        measured = (codes["det_trim"], codes["peak_offset"], codes["low_power"], codes["nyquist_power"])
        if measured != (centre, offset, read_code(power), read_code(level)):
            problems.append(f"{name}: trim, offset, P and N {measured} against"
                            f" {(centre, offset, read_code(power), read_code(level))}")
        if (lane.codes["thr_hi"], lane.codes["thr_lo"]) != (high, low):
            problems.append(f"{name}: thresholds {lane.codes['thr_hi']} {lane.codes['thr_lo']} against {high} {low}")
        if not tilt_expectation(name, {**codes, "det_trim": centre, "peak_offset": offset}, ratio, band, corner,
                                loss):
            problems.append(f"{name}: the case does not reach its limit, thresholds {high} {low}")
    record("tilt_thresholds", found)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_tilt_ctle_end_codes(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    problems = []
    found = {}

    # Nyquist levels that land near mid-range without TILT. the loop ends on the end code that the tilted
    # window pushes it to, with done and no time-out, as it does on a level outside the window at every code.
    def nyquist(code):
        return 40.5 + 6 * code

    tone = tone_shape(13, 14)
    power = 100
    trim, offset = 13, peak_offset(175, 200, 200)
    levels = [nyquist(code) for code in range(16)]
    for name, corner, loss, final in (("below the range", -32, -8, 0), ("above the range", 127, 64, 15)):
        high, low = thresholds(power, RATIO, BAND, offset, trim=trim, corner=corner, loss=loss,
                               nyquist=read_code(nyquist(START_CODE)))
        plain_high, plain_low = thresholds(power, RATIO, BAND, offset, trim=trim)
        landed = loop_code(levels, lambda level: level > high, lambda level: level < low)
        plain = loop_code(levels, lambda level: level > plain_high, lambda level: level < plain_low)
        if landed != final or not 0 < plain < 15:
            problems.append(f"{name}: the model lands on {landed} with TILT and {plain} without")
        words, codes, timeout, used = await ctle_run(lane, dut, nyquist, not found, tone=tone,
                                                     writes=((TILT, tilt(corner, loss)),))
        read = int(dut.receiver.calibration.nyquist_power.value)
        found[name] = {"words": words, "codes": codes, "timeout": timeout, "thresholds": used,
                       "expected": [high, low], "without_tilt": plain, "nyquist_power": read}

        # N is read at the start code, also after the first case's loop ended on code 0
        if read != read_code(nyquist(START_CODE)):
            problems.append(f"{name}: Nyquist code {read} against {read_code(nyquist(START_CODE))}")
        if used != (high, low):
            problems.append(f"{name}: thresholds {used} against {high} {low}")
        if lane.codes["ctle_code"] != final or codes[-1] != final:
            problems.append(f"{name}: code {lane.codes['ctle_code']} against {final}")
        if timeout or int(dut.receiver.timeout_ctle.value):
            problems.append(f"{name}: timeout_ctle")
        if lane.state != TAP or not int(dut.receiver.equaliser.done.value):
            problems.append(f"{name}: state {lane.state} without the loop's done")
        if codes != list(range(START_CODE, final - 1, -1)) and codes != list(range(START_CODE, final + 1)):
            problems.append(f"{name}: steps {codes}")

    # a training requested in data, with the code still on 15, reads N at the start code as well
    respond = synthetic(tone=tone, nyquist=nyquist)
    await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    await lane.write(CTRL, RUN, respond)
    await lane.write(CTRL, RUN | TRAIN, respond)
    await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
    read = int(dut.receiver.calibration.nyquist_power.value)
    found["training from data"] = {"state": lane.state, "nyquist_power": read}
    if lane.state != CTLE or read != read_code(nyquist(START_CODE)):
        problems.append(f"training from data: state {lane.state}, Nyquist code {read}")
    record("tilt_ctle_end_codes", found)
    assert not problems, "; ".join(problems)


async def ctle_run(lane, dut, nyquist, fresh, tone=None, writes=()):
    """Calibration and the CTLE loop on a synthetic detector, returning the loop's words, its codes, its
    time-out flag and the thresholds that it used."""
    respond = synthetic(tone=tone or tone_shape(7, 7), nyquist=nyquist)
    if fresh:
        await lane.start(respond)
    else:
        await lane.restart(respond)
    for address, value in writes:
        await lane.write(address, value, respond)
    await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
    used = (lane.codes["thr_hi"], lane.codes["thr_lo"])
    lane.trace = []
    words = await lane.run_until(respond, (TAP, FAIL), 2000)
    codes = [code for _, code in lane.trace]
    return words, codes, int(dut.receiver.timeout_ctle.value), used


@cocotb.test()
async def test_ctle_cases(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    problems = []

    # levels in steps of half the window
    cases = {
        "climb into the window": (lambda code, high, low: low - 1.5 * (high - low) + (high - low) / 2 * (code - 7)
                                  + 0.5, 10),
        "in the window at the start": (lambda code, high, low: (high + low) / 2 + 0.5, 7),
        "below at every code": (lambda code, high, low: 2.5, 15),
        "above at every code": (lambda code, high, low: 250.5, 0),
        "fall into the window": (lambda code, high, low: high + (high - low) - (high - low) / 2 * (7 - code) + 0.5,
                                 4),
    }
    for index, (name, (level, final)) in enumerate(cases.items()):
        high, low, nyquist = window(level)
        words, codes, timeout, used = await ctle_run(lane, dut, nyquist, index == 0)
        if used != (high, low):
            problems.append(f"{name}: thresholds {used} against {high} {low}")
        if lane.codes["ctle_code"] != final:
            problems.append(f"{name}: code {lane.codes['ctle_code']} against {final}")
        if timeout:
            problems.append(f"{name}: timeout_ctle")
        if words is None or words > 750:
            problems.append(f"{name}: {words} words")
        if any(abs(b - a) != 1 for a, b in zip(codes, codes[1:])):
            problems.append(f"{name}: steps {codes}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_ctle_between_codes(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    problems = []
    found = {}

    # below thr_lo at the lower code and above thr_hi at the higher one, reached from below and from above
    for name, lower in (("from below", 9), ("from above", 6)):
        def level(code, high, low, lower=lower):
            return low - 5.5 if code <= lower else high + 5.5
        high, low, nyquist = window(level)
        words, codes, timeout, used = await ctle_run(lane, dut, nyquist, not found)
        found[name] = {"words": words, "codes": codes, "timeout": timeout}
        if used != (high, low):
            problems.append(f"{name}: thresholds {used} against {high} {low}")
        final = lane.codes["ctle_code"]
        if final != lower + 1:
            problems.append(f"{name}: ends on code {final}, not the higher code {lower + 1}")
        if timeout:
            problems.append(f"{name}: timeout_ctle")
        reversals = sum(1 for a, b, c in zip(codes, codes[1:], codes[2:]) if (b - a) * (c - b) < 0)
        if reversals > 1:
            problems.append(f"{name}: {reversals} reversals in {codes}")
    record("ctle_between_codes", found)
    assert not problems, "; ".join(problems)


async def timeout_case(dut, shift, settle, flag, state, ctle_settle=None, waking="wrong"):
    lane = Lane(dut, waking)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: 2.5)
    await lane.start(respond, timeout_shift=shift, settle=settle)
    if ctle_settle is not None:
        await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
        await lane.write(TIMERS, (SHORT_PRECHARGE << 12) | (shift << 8) | ctle_settle, respond)
    words = await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    flags = {name: int(getattr(dut.receiver, name).value)
             for name in ("timeout_cal", "timeout_ctle", "timeout_tap", "fail_cal")}
    record(f"timeout_{flag}", {"words": words, "state": lane.state, **flags})
    assert words is not None, "training did not end"
    assert flags[f"timeout_{flag}"] == 1, f"no timeout_{flag}: {flags}"
    assert lane.state == state, f"ended in state {lane.state}"
    others = [name for name, value in flags.items() if value and name not in (f"timeout_{flag}", "fail_cal")]
    assert not others, f"also {others}"


@cocotb.test()
async def test_timeout_calibration(dut):
    await clock_edge(dut)
    # a longer settle makes the calibration outlast its time-out
    await timeout_case(dut, 0, 128, "cal", FAIL)


@cocotb.test()
async def test_timeout_ctle(dut):
    await clock_edge(dut)
    # a settle of 100 words from the CTLE step on stops the climb from code 7 to 15 on its way
    await timeout_case(dut, 0, 48, "ctle", DATA, ctle_settle=100)


@cocotb.test()
async def test_timeout_tap(dut):
    await clock_edge(dut)
    # halved time-outs leave the tap loop 808 of its 1,600 words, the one-word settle keeps the rest inside theirs.
    # that settle starts the trim search inside the detector's wake, so the comparators hold through the wake
    # rather than report a false peak at trim code 0.
    await timeout_case(dut, 1, 1, "tap", DATA, waking="hold")


@cocotb.test()
async def test_codes_kept_across_idle(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    # the Nyquist level is the same at every code below the target, the start code included
    high, low, _ = window(lambda code, high, low: low - 20.5)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: low - 20.5 if code < 11 else (high + low) / 2,
                        words=prbs7_words(127))
    await lane.start(respond)
    await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    before = {name: lane.codes[name] for name in ("ctle_code", "tap_code", "dlev_code", "det_trim", "thr_hi", "thr_lo")}
    await lane.write(CTRL, RUN | TRAIN | IDLE_REQUEST, respond)
    await lane.run_until(respond, (IDLE,), 16)
    pd_idle = lane.codes["pd"]
    for _ in range(200):
        await lane.step(respond)
    await lane.write(CTRL, RUN | TRAIN, respond)
    lane.visits = {}
    words = await lane.run_until(respond, (DATA,), 64)
    after = {name: lane.codes[name] for name in before}
    record("codes_kept_across_idle", {"before": before, "after": after, "resume_words": words})
    assert before["ctle_code"] == 11, f"trained to CTLE {before['ctle_code']}"
    assert pd_idle == 1, "pd low in idle"
    assert after == before, f"codes {after} after idle, {before} before"
    assert CALIBRATE not in lane.visits, "training ran again after idle"
    assert words is not None and abs(words - WAKE_WORDS) <= 2, f"data {words} words after the release"


@cocotb.test()
async def test_tracking(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    # the Nyquist level is the same at every code below the target, the start code included
    high, low, _ = window(lambda code, high, low: low - 20.5)
    target = {"code": 11}

    def nyquist(code):
        if code < target["code"]:
            return low - 20.5
        return (high + low) / 2 if code == target["code"] else high + 20.5

    respond = synthetic(tone=tone_shape(7, 7), nyquist=nyquist, words=prbs7_words(127))
    await lane.start(respond)
    await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    trained = lane.codes["ctle_code"]

    # with tracking the CTLE code follows a target that moves in data, without it the code stays
    target["code"] = 13
    for _ in range(400):
        await lane.step(respond)
    untracked = lane.codes["ctle_code"]
    await lane.write(CTRL, RUN | TRAIN | CTLE_TRACK | TAP_TRACK, respond)
    for _ in range(400):
        await lane.step(respond)
    tracked = lane.codes["ctle_code"]
    state = lane.state
    record("tracking", {"trained": trained, "untracked": untracked, "tracked": tracked})
    assert (trained, untracked, tracked) == (11, 11, 13), f"codes {trained}, {untracked}, {tracked}"
    assert state == DATA, f"tracking left the data state for {state}"


DET_PD_EXPECTED = {"reset": 1, "precharge": 1, "wake before training": 0, "calibrate": 0, "ctle": 0, "tap": 0,
                   "data": 1, "data, tracking": 0, "idle": 1, "wake after idle": 1, "fail": 1}
LOOP_IDLE, LOOP_SETTLE, LOOP_VOTE, LOOP_FINISHED = range(4)


def detector_phase(lane):
    receiver = lane.dut.receiver
    state = lane.state
    if state == WAKE:
        return "wake after idle" if int(receiver.trained.value) else "wake before training"
    if state == DATA and int(receiver.ctle_track.value):
        return "data, tracking"
    names = {RESET: "reset", PRECHARGE: "precharge", CALIBRATE: "calibrate", CTLE: "ctle", TAP: "tap",
             DATA: "data", IDLE: "idle", FAIL: "fail"}
    return names.get(state, f"state {state}")


@cocotb.test()
async def test_detector_power_down(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    # the Nyquist level is the same at every code below the target, the start code included
    high, low, _ = window(lambda code, high, low: low - 20.5)
    target = {"code": 11}

    def nyquist(code):
        if code < target["code"]:
            return low - 20.5
        return (high + low) / 2 if code == target["code"] else high + 20.5

    respond = synthetic(tone=tone_shape(7, 7), nyquist=nyquist, words=prbs7_words(127))
    seen = {}
    problems = []

    async def step(respond=respond, bus=None):
        await lane.step(respond, bus)
        seen.setdefault(detector_phase(lane), set()).add(lane.codes["det_pd"])

    async def write(address, value):
        await step(bus=(address, value | (lane.mode if address == CTRL else 0), 1))
        await step()

    async def status():
        await step(bus=(STATUS, 0, 0))
        await step()
        return int(dut.read_data.value)

    # training from the precharge on, then data without tracking
    await lane.start(respond)
    for _ in range(WORD_LIMIT):
        await step()
        if lane.state in (DATA, FAIL):
            break
    for _ in range(16):
        await step()
    if lane.state != DATA or lane.codes["ctle_code"] != 11:
        problems.append(f"trained to state {lane.state}, ctle {lane.codes['ctle_code']}")
    if not (await status()) & (1 << 11):
        problems.append("STATUS shows det_pd low in data")

    # a one-word settle would let the loop vote within a few words of the wake without the wait
    await write(TIMERS, (SHORT_PRECHARGE << 12) | 1)
    target["code"] = 13
    await step(bus=(CTRL, RUN | TRAIN | CTLE_TRACK | lane.mode, 1))
    await step()
    if lane.codes["det_pd"]:
        problems.append("det_pd still high in the word after the ctle_track write")
    early = []
    equaliser = dut.receiver.equaliser
    for awake in range(1, DETECTOR_WAKE_WORDS + 1):
        loop_state = int(equaliser.state.value)
        if lane.codes["det_pd"] or loop_state == LOOP_VOTE or lane.codes["ctle_code"] != 11:
            early.append((awake, lane.codes["det_pd"], loop_state, lane.codes["ctle_code"]))
        await step()
    if early:
        problems.append(f"det_pd, loop state and code within the detector wake: {early[:4]}")

    # tracking then climbs to the new target and stays on it
    trace = [lane.codes["ctle_code"]]
    first_vote = None
    for count in range(400):
        if first_vote is None and int(equaliser.state.value) == LOOP_VOTE:
            first_vote = DETECTOR_WAKE_WORDS + count + 1
        await step()
        if lane.codes["ctle_code"] != trace[-1]:
            trace.append(lane.codes["ctle_code"])
    if trace != [11, 12, 13]:
        problems.append(f"tracking codes {trace}")
    if (await status()) & (1 << 11):
        problems.append("STATUS shows det_pd high while tracking")

    # clearing ctle_track in the middle of a dwell keeps the code in use
    target["code"] = 15
    for _ in range(200):
        await step()
        if lane.codes["ctle_code"] == 14:
            break
    for _ in range(8):
        await step()
    stopped = lane.codes["ctle_code"]
    await step(bus=(CTRL, RUN | TRAIN | lane.mode, 1))
    await step()
    raised = lane.codes["det_pd"]
    for _ in range(200):
        await step()
        if lane.codes["ctle_code"] != stopped or int(equaliser.state.value) != LOOP_IDLE:
            problems.append(f"loop still running after ctle_track was cleared, ctle {lane.codes['ctle_code']}")
            break
    if stopped != 14 or not raised:
        problems.append(f"tracking stopped on code {stopped} with det_pd {raised}")

    # idle and the wake after it
    await write(CTRL, RUN | TRAIN | IDLE_REQUEST)
    for _ in range(40):
        await step()
    await write(CTRL, RUN | TRAIN)
    for _ in range(WAKE_WORDS + 8):
        await step()
    after_idle = lane.state

    # reset while run is clear, then a tone peak at the end code ends training in fail
    await write(TIMERS, (SHORT_PRECHARGE << 12) | 48)
    await write(CTRL, 0)
    for _ in range(4):
        await step()
    failing = synthetic(tone=tone_shape(15, 15), nyquist=nyquist)
    await write(CTRL, RUN | TRAIN)
    for _ in range(WORD_LIMIT):
        await step(failing)
        if lane.state == FAIL:
            break
    for _ in range(16):
        await step(failing)

    found = {phase: sorted(values) for phase, values in seen.items()}
    record("detector_power_down", {"det_pd": found, "tracking_codes": trace, "first_vote_word": first_vote,
                                   "stopped_code": stopped})
    if after_idle != DATA:
        problems.append(f"state {after_idle} after the wake that follows idle")
    for phase, value in DET_PD_EXPECTED.items():
        if phase not in found:
            problems.append(f"{phase} not visited")
        elif found[phase] != [value]:
            problems.append(f"det_pd {found[phase]} in {phase}, expected {value}")
    unexpected = sorted(set(found) - set(DET_PD_EXPECTED))
    if unexpected:
        problems.append(f"unexpected phases {unexpected}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_tone_through_the_training_wake(dut):
    """det_tone rises one word after det_pd falls in the wake ahead of each training and holds without a gap
    into calibration; a wake that resumes data after idle leaves it low."""
    await clock_edge(dut)
    lane = Lane(dut)
    high, low, _ = window(lambda code, high, low: low - 20.5)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: low - 20.5 if code < 11 else (high + low) / 2,
                        words=prbs7_words(127))
    problems = []

    async def wake_record(limit):
        """(state, det_pd, det_tone) of every word up to the end of the tone readings or limit words."""
        words = []
        for _ in range(limit):
            await lane.step(respond)
            words.append((lane.state, lane.codes["det_pd"], lane.codes["det_tone"]))
            if lane.state not in (PRECHARGE, WAKE, CALIBRATE) or (lane.state == CALIBRATE and not words[-1][2]):
                break
        return words

    def check(words, name):
        awake = [index for index, (state, det_pd, _) in enumerate(words) if state == WAKE and not det_pd]
        toned = [index for index, (_, _, tone) in enumerate(words) if tone]
        calibrate = [index for index, (state, _, _) in enumerate(words) if state == CALIBRATE]
        if not awake or not toned or not calibrate:
            problems.append(f"{name}: wake words {len(awake)}, tone words {len(toned)}, calibration words "
                            f"{len(calibrate)}")
            return None
        if toned[0] != awake[0] + 1:
            problems.append(f"{name}: det_tone rose {toned[0] - awake[0]} words after det_pd fell, not 1")
        gap = [index for index in range(toned[0], min(calibrate[0] + 48, len(words))) if not words[index][2]]
        if gap:
            problems.append(f"{name}: det_tone low at words {gap[:4]} between the wake and the tone readings")
        return calibrate[0] - toned[0]

    # training from the precharge on
    await lane.start(respond)
    lead = check(await wake_record(PRECHARGE_WORDS), "power-up")
    await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    trained = lane.state

    # a wake after idle, which resumes data without training
    await lane.write(CTRL, RUN | TRAIN | IDLE_REQUEST, respond)
    await lane.run_until(respond, (IDLE,), 16)
    await lane.write(CTRL, RUN | TRAIN, respond)
    resumed = []
    for _ in range(WAKE_WORDS + 8):
        await lane.step(respond)
        resumed.append(lane.codes["det_tone"])

    # a new training requested in data: TRAIN cleared, then set again
    await lane.write(CTRL, RUN, respond)
    await lane.step(respond, bus=(CTRL, RUN | TRAIN | lane.mode, 1))
    retrain = check(await wake_record(TRAIN_WAKE_WORDS + 64), "new training")
    record("tone_through_the_training_wake", {"tone_lead_words": lead, "retrain_lead_words": retrain,
                                              "tone_after_idle": max(resumed)})
    if trained != DATA:
        problems.append(f"state {trained} after training")
    if any(resumed):
        problems.append("det_tone high in the wake after idle")
    for name, words in (("power-up", lead), ("new training", retrain)):
        if words != TRAIN_WAKE_WORDS - 1:
            problems.append(f"{name}: the tone led calibration by {words} words, not {TRAIN_WAKE_WORDS - 1}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_idle_during_training(dut):
    await clock_edge(dut)
    lane = Lane(dut)
    # the Nyquist level is the same at every code below the target, the start code included
    high, low, _ = window(lambda code, high, low: low - 20.5)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: low - 20.5 if code < 11 else (high + low) / 2)
    await lane.start(respond)
    await lane.run_until(respond, (CALIBRATE,), 200)
    for _ in range(1000):
        await lane.step(respond)
    await lane.write(CTRL, RUN | TRAIN | IDLE_REQUEST, respond)
    states = []
    for _ in range(WORD_LIMIT):
        await lane.step(respond)
        if not states or states[-1] != lane.state:
            states.append(lane.state)
        if lane.state == IDLE:
            break
    codes = dict(lane.codes)
    record("idle_during_training", {"states": states, "codes": codes})
    assert states[-1] == IDLE, f"idle not entered, states {states}"
    assert DATA in states and states.index(DATA) < states.index(IDLE), f"idle entered before data: {states}"
    assert states[:states.index(DATA)] == sorted(states[:states.index(DATA)]), f"training interrupted: {states}"
    assert codes["ctle_code"] == 11 and codes["pd"] == 1, f"idle holds {codes}"


def training_check(codes, best_ctle, best_tap, best_tap2, tone_peak):
    problems = []
    if codes["fail_cal"] or codes["state"] != DATA:
        problems.append(f"training ended in state {codes['state']} with fail_cal {codes['fail_cal']}")
    if codes["words"] is None or codes["words"] > ADAPT_LIMIT:
        problems.append(f"training took {codes['words']} words")
    if abs(codes["ctle_code"] - best_ctle) > 1:
        problems.append(f"ctle {codes['ctle_code']} against best {best_ctle}")
    if abs(codes["tap_code"] - best_tap) > 1:
        problems.append(f"tap {codes['tap_code']} against best {best_tap}")
    if abs(codes["tap2"] - best_tap2) > 1:
        problems.append(f"tap2 {codes['tap2']} against best {best_tap2}")
    if ONE_TAP and codes["tap2"] != 0:
        problems.append(f"tap2 {codes['tap2']} in the one-tap mode")
    if abs(codes["det_trim"] - tone_peak) > 1:
        problems.append(f"trim {codes['det_trim']} against tone peak {tone_peak}")
    if (codes["thr_hi"], codes["thr_lo"]) != expected_thresholds(codes):
        problems.append(f"thresholds {codes['thr_hi']} {codes['thr_lo']} from power {codes['low_power']}")
    return problems


async def train_channel(dut, bench, channel):
    lane = Lane(dut)
    started = time.process_time()
    link = bench.link(channel=channel)
    clock = ClockRecovery(link, two_taps=not ONE_TAP)
    codes = await lane.train(model_response(link, clock=clock))
    # the detector sleeps from the data state on, with the clock at the trained codes' eye
    await lane.step(model_response(link, clock=clock))
    codes["cpu_s"] = round(time.process_time() - started, 2)
    best_ctle, best_tap, best_tap2 = bench.best(link, channel)
    first_word = lane.word - codes["words"] - 1 if codes["words"] is not None else 0
    codes.update(best_ctle=int(best_ctle), best_tap=int(best_tap), best_tap2=int(best_tap2),
                 tone_peak_trim=bench.tone_peak(),
                 channel_db=channel, ratio=RATIO, band=BAND, slope=SLOPE,
                 clock_moves=[dict(move, word=move["word"] - first_word) for move in clock.moves],
                 clock_phase_ps=round(link.clock_phase, 1),
                 h1_mv=round(link.first_post_cursor(codes["ctle_code"]), 2))
    return lane, link, codes


@cocotb.test()
async def test_training(dut):
    await clock_edge(dut)
    bench = Bench()
    channels = params_channels()
    problems = []
    found = {}
    for channel in channels:
        _, _, codes = await train_channel(dut, bench, channel)
        found[str(channel)] = export(codes)
        problems += [f"{channel} dB: {text}" for text in
                     training_check(codes, codes["best_ctle"], codes["best_tap"], codes["best_tap2"],
                                    codes["tone_peak_trim"])]
    record("training", found)
    assert channels, "the parameter file holds no channel"
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_train_channel(dut):
    """The training and idle cases of one channel for tb/train.py."""
    await clock_edge(dut)
    bench = Bench()
    lane, link, codes = await train_channel(dut, bench, bench.channel)
    problems = training_check(codes, codes["best_ctle"], codes["best_tap"], codes["best_tap2"], codes["tone_peak_trim"])
    result = export(codes)
    # the idle rows are judged in the default two-tap mode, so the one-tap run leaves them out
    if codes["state"] == DATA and not ONE_TAP:
        idle = {}
        for source in ("prbs", "zero"):
            log = []
            started = time.process_time()
            idle[source] = await idle_resume(lane, link, model_response(link, log), log, source)
            idle[source]["cpu_s"] = round(time.process_time() - started, 2)
        result["idle"] = idle
    result["cpu_s"] = round(time.process_time(), 2)
    out = os.environ.get("TRAIN_OUT")
    if out:
        Path(out).write_text(json.dumps(result, indent=1) + "\n")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_idle_resume(dut):
    await clock_edge(dut)
    bench = Bench()
    lane, link, codes = await train_channel(dut, bench, bench.channel)
    assert codes["state"] == DATA, f"training ended in state {codes['state']}"
    log = []
    figures = await idle_resume(lane, link, model_response(link, log), log, "prbs")
    record("idle_resume", figures)
    problems = []
    if figures["resume_words"] > RESUME_LIMIT:
        problems.append(f"resumed after {figures['resume_words']} words")
    if figures["resume_errors"] or figures["checker_errors"]:
        problems.append(f"{figures['resume_errors']} model errors, {figures['checker_errors']} checker errors")
    if not figures["checker_lock"]:
        problems.append("the checker is not locked")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_tap_held_ctle(dut):
    await clock_edge(dut)
    bench = Bench()
    # the first tap alone, so that the one-tap eye heights give its best
    lane = Lane(dut, mode=TAP2_OFF)

    # the model is held at the CTLE code whose best tap lies nearest mid-scale, so the tap has work to do
    from model.search import eye_heights
    link = bench.link(searched=False)
    heights = eye_heights(link)
    best_taps = [int(max(range(32), key=lambda tap: heights[code][tap])) for code in range(16)]
    held = min(range(16), key=lambda code: abs(best_taps[code] - 16))
    best_tap = best_taps[held]
    link.set_clock_phase(link.eye(held, best_tap)["phase_ps"], held)

    def held_response(lane):
        codes = lane.codes
        return link.step(ctle=held, tap=codes["tap_code"], dlev=codes["dlev_code"], trim=codes["det_trim"],
                         tone=codes["det_tone"], lf=codes["det_lf"], thr_hi=codes["thr_hi"], thr_lo=codes["thr_lo"],
                         pd=codes["pd"], tap2=codes["tap2"])

    codes = await lane.train(held_response)
    codes.update(best_tap=best_tap, held_ctle=held)
    record("tap_held_ctle", codes)
    assert codes["state"] == DATA, f"ended in state {codes['state']}"
    assert abs(codes["tap_code"] - best_tap) <= 1, f"tap {codes['tap_code']} against best {best_tap} at ctle {held}"
    assert 0 < codes["dlev_code"] < 63, f"dlev {codes['dlev_code']} at the end of its range"


@cocotb.test()
async def test_fail_tone_end(dut):
    await clock_edge(dut)
    bench = Bench()
    codes = await Lane(dut).train(model_response(bench.link(bench.tone_at_end(), searched=False)))
    record("fail_tone_end", codes)
    assert codes["state"] == FAIL and codes["fail_cal"] == 1, f"ended in state {codes['state']}"
    assert codes["fail_signal"] == 0, "a tone failure reported as low signal"
    assert (codes["ctle_code"], codes["tap_code"], codes["tap2"]) == (7, 0, 0), "loops ran after a failed calibration"


@cocotb.test()
async def test_fail_no_signal(dut):
    await clock_edge(dut)
    bench = Bench()
    codes = await Lane(dut).train(model_response(bench.link(bench.no_signal(), searched=False)))
    record("fail_no_signal", codes)
    assert codes["state"] == FAIL and codes["fail_cal"] == 1, f"ended in state {codes['state']}"
    assert codes["fail_signal"] == 1, "low-band power below the floor not flagged"
    assert (codes["ctle_code"], codes["tap_code"], codes["tap2"]) == (7, 0, 0), "loops ran after a failed calibration"


@cocotb.test()
async def test_tap2_sign(dut):
    await clock_edge(dut)
    lane = Lane(dut, mode=0)
    slicers = SyntheticSlicers(h1_mv=9.0, h2_mv=-9.0)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: 0.5, slicers=slicers)
    await lane.start(respond)
    await lane.run_until(respond, (DATA, FAIL), WORD_LIMIT)
    trained = lane.codes["tap2"]

    # the second post-cursor turns over in data, and tracking takes the tap through zero
    slicers.h2_mv = 9.0
    await lane.write(CTRL, RUN | TRAIN | TAP_TRACK, respond)
    path = [lane.codes["tap2"]]
    for _ in range(1000):
        await lane.step(respond)
        if lane.codes["tap2"] != path[-1]:
            path.append(lane.codes["tap2"])
    record("tap2_sign", {"trained": trained, "path": path})
    problems = []
    if not -5 <= trained <= -4:
        problems.append(f"trained to tap2 {trained} against a second post-cursor of 4.5 steps below zero")
    if not 4 <= path[-1] <= 5:
        problems.append(f"tracked to tap2 {path[-1]} against 4.5 steps above zero")
    if any(abs(after - before) != 1 for before, after in zip(path, path[1:])):
        problems.append(f"tap2 steps {path}")
    if 0 not in path:
        problems.append(f"tap2 never at zero on its way, {path}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_tap2_hysteresis(dut):
    await clock_edge(dut)
    bench = Bench()
    best_ctle, best_tap, best_tap2 = bench.best(bench.link())
    landed = {}

    # the model held at the best eye's CTLE code and clock, with the error slicer's hysteresis at 0 and 4 mV
    for hysteresis in (0.0, 4.0):
        params = copy.deepcopy(bench.params)
        params["slicer"]["hysteresis_mv"] = hysteresis
        link = bench.link(params=params, searched=False)
        link.set_clock_phase(link.eye(best_ctle, best_tap, tap2=best_tap2)["phase_ps"], best_ctle)

        def held_response(lane, link=link):
            codes = lane.codes
            return link.step(ctle=best_ctle, tap=codes["tap_code"], dlev=codes["dlev_code"], trim=codes["det_trim"],
                             tone=codes["det_tone"], lf=codes["det_lf"], thr_hi=codes["thr_hi"],
                             thr_lo=codes["thr_lo"], pd=codes["pd"], tap2=codes["tap2"])

        codes = await Lane(dut, mode=0).train(held_response)
        landed[str(hysteresis)] = {"state": codes["state"], "tap": codes["tap_code"], "tap2": codes["tap2"],
                                   "dlev": codes["dlev_code"]}
    record("tap2_hysteresis", {"best": [best_ctle, best_tap, best_tap2], "landed": landed})
    plain, shifted = landed["0.0"], landed["4.0"]
    assert plain["state"] == DATA and shifted["state"] == DATA, f"training ended in {landed}"
    assert plain["tap2"] == shifted["tap2"], f"tap2 {plain['tap2']} without hysteresis, {shifted['tap2']} with 4 mV"
    assert abs(plain["tap2"] - best_tap2) <= 1, f"tap2 {plain['tap2']} against best {best_tap2}"


@cocotb.test()
async def test_target_modes(dut):
    await clock_edge(dut)
    lane = Lane(dut, mode=0)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: 60.5)
    await lane.start(respond)
    problems = []

    async def select(mode):
        lane.mode = mode
        await lane.write(CTRL, RUN | TRAIN, respond)

    async def check(name, mode, values):
        await select(mode)
        ratio, band, corner, loss = values
        found = (await lane.read(TARGET, respond), await lane.read(TILT, respond))
        if found != ((band << 8) | ratio, tilt(corner, loss)):
            problems.append(f"{name}: TARGET and TILT read {found[0]:#06x} {found[1]:#06x} against {values}")

    # the reset sets by tap2_off, in both orders
    for name, mode, values in (("two taps", 0, TWO_TAP_RESET), ("one tap", TAP2_OFF, ONE_TAP_RESET),
                               ("two taps again", 0, TWO_TAP_RESET)):
        await check(f"{name} after reset", mode, values)

    # a write overrides the selected set and leaves the other
    written = {0: (33, 9, -20, 30), TAP2_OFF: (17, 14, 6, -10)}
    for mode in (0, TAP2_OFF):
        await select(mode)
        ratio, band, corner, loss = written[mode]
        await lane.write(TARGET, (band << 8) | ratio, respond)
        await lane.write(TILT, tilt(corner, loss), respond)
        if mode == 0:
            await check("one tap after a two-tap write", TAP2_OFF, ONE_TAP_RESET)
    await check("two taps written", 0, written[0])
    await check("one tap written", TAP2_OFF, written[TAP2_OFF])

    # the calibration takes the selected set
    found = {}
    for mode in (0, TAP2_OFF):
        await select(mode)
        await lane.restart(respond)
        await lane.run_until(respond, (CTLE, FAIL), WORD_LIMIT)
        codes = calibrated(lane)
        ratio, band, corner, loss = written[mode]
        expected = thresholds(codes["low_power"], ratio, band, codes["peak_offset"], trim=codes["det_trim"],
                              corner=corner, loss=loss, nyquist=codes["nyquist_power"])
        found[mode] = (lane.codes["thr_hi"], lane.codes["thr_lo"])
        if lane.state != CTLE or found[mode] != expected:
            problems.append(f"mode {mode}: state {lane.state}, thresholds {found[mode]} against {expected}")
    if found[0] == found[TAP2_OFF]:
        problems.append(f"the two sets give the same thresholds {found[0]}")
    record("target_modes", {"thresholds": {str(mode): value for mode, value in found.items()}})
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_tap2_off(dut):
    await clock_edge(dut)
    lane = Lane(dut, mode=TAP2_OFF)
    slicers = SyntheticSlicers(h1_mv=9.0, h2_mv=-12.0)
    respond = synthetic(tone=tone_shape(7, 7), nyquist=lambda code: 0.5, slicers=slicers)
    nonzero = []

    async def steps(count, respond=respond):
        for _ in range(count):
            await lane.step(respond)
            if int(dut.tap2_code.value) or int(dut.tap2_sign.value):
                nonzero.append((lane.word, lane.state))

    # training, tracking and a hold-mode write, all with tap2_off set
    await lane.start(respond)
    while lane.state not in (DATA, FAIL) and lane.word < PRECHARGE_WORDS + WORD_LIMIT:
        await steps(1)
    trained = lane.state
    await lane.write(CTRL, RUN | TRAIN | TAP_TRACK, respond)
    await steps(400)
    await lane.write(CTRL, RUN | TRAIN | HOLD, respond)
    await lane.write(TAP2_CODE, 0x2D, respond)
    await steps(4)
    held = await lane.read(TAP2_CODE, respond)
    await lane.write(CTRL, RUN | TRAIN | TAP_TRACK, respond)
    await steps(4)
    off = list(nonzero)

    # cleared, tracking moves the tap, and set again it returns to zero
    lane.mode = 0
    await lane.write(CTRL, RUN | TRAIN | TAP_TRACK, respond)
    await steps(600)
    moved = lane.codes["tap2"]
    lane.mode = TAP2_OFF
    await lane.write(CTRL, RUN | TRAIN | TAP_TRACK, respond)
    returned = lane.codes["tap2"]
    nonzero = []
    await steps(200)
    record("tap2_off", {"trained_state": trained, "nonzero_words": len(off), "held_read": held, "moved": moved,
                        "returned": returned, "nonzero_after": len(nonzero)})
    assert trained == DATA, f"training ended in state {trained}"
    assert not off, f"tap2 off zero with tap2_off set, first at {off[:4]}"
    assert held == 0, f"TAP2 reads {held:#x} after a write in hold with tap2_off set"
    assert moved <= -4, f"tap2 {moved} after tracking without tap2_off"
    assert returned == 0 and not nonzero, f"tap2 {returned} after tap2_off was set again"
