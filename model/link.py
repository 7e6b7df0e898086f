import math

import numpy as np

from channel.source import prbs7
from model import eye as measure
from model.detector import Detector
from model.params import (CTLE_CODES, DATA, DLEV_CODES, FREQUENCY_STEP, STATES, TAP2_LIMIT, TAP_CODES, TRIM_CODES,
                          ParamsError, check_state, ctle_responses, has_tap2, summer_response, unpack, validate)

POINTS = 8192
PRE = 8
CURSORS = 64
WORD_BITS = 16
DETECTOR_SUBSAMPLES = 8
NYQUIST_HZ = 800e6
# the lane deck's source rests at zero differential for two clock periods before its first bit
REST_BITS = 4


class Link:
    """Bit-by-bit model of one lane over one channel, one 100 MHz word a step.

    state is the detector state that step() runs in: training (detector awake) or data (asleep). The eye
    figures take their own state, the data state unless told otherwise.
    """

    def __init__(self, params, channel_db=16, seed=1, phase_ps=None, state=DATA):
        validate(params)
        self.state = check_state(state)
        self.params = params
        key = str(int(channel_db))
        if key not in params["channels"]:
            raise ParamsError(f"params hold no channel of {channel_db} dB (have {sorted(params['channels'])})")
        self.channel_db = int(channel_db)
        self.ui = float(params["ui_ps"])
        self.step_ps = 1e12 / FREQUENCY_STEP / POINTS
        self.per_ui = self.ui / self.step_ps

        # frequency responses
        self.channel = unpack(params["channels"][key], f"channels.{key}")
        self.ctle = {name: ctle_responses(params, name) for name in STATES}
        self.summer = {name: summer_response(params, name) for name in STATES}
        self.bandpass = [unpack(entry, "detector.bandpass") for entry in params["detector"]["bandpass"]]
        self.lowpass = [unpack(entry, "detector.lowpass") for entry in params["detector"]["lowpass"]]
        self.emf_mv = params["source"]["emf_mv"]
        self.edge_ps = params["source"]["edge_ps"]
        self._pulses = {}

        # blocks
        self.tap_mv = np.asarray(params["summer"]["tap_mv"], dtype=float)
        self.tap_delay_ps = params["summer"]["tap_delay_ps"]
        self.tap_tau_ps = params["summer"]["tap_tau_ps"]
        if has_tap2(params):
            summer = params["summer"]
            self.tap2_mv = np.asarray(summer["tap2_mv"], dtype=float)
            self.tap2_mv_negative = np.asarray(summer["tap2_mv_negative"], dtype=float)
            self.tap2_delay_ps = summer["tap2_delay_ps"]
            self.tap2_tau_ps = summer["tap2_tau_ps"]
        else:
            self.tap2_mv = None
        compression = params["summer"].get("compression")
        if compression:
            self.compression = (np.asarray(compression["linear_mv"], dtype=float),
                                np.asarray(compression["actual_mv"], dtype=float))
        else:
            self.compression = None
        slicer = params["slicer"]
        self.offset_mv = slicer["offset_mv"]
        self.hysteresis_mv = slicer.get("hysteresis_mv", 0.0)
        self.threshold_gain = slicer["threshold_gain"]
        self.clk_to_q_ps = slicer["clk_to_q_ps"]
        self.resolve_in = np.log(np.asarray(slicer["resolution"]["vin_mv"], dtype=float))
        self.resolve_t = np.asarray(slicer["resolution"]["t_ps"], dtype=float)
        self.dlev_mv = np.asarray(params["dlev"]["mv"], dtype=float)
        self.delay_e = params["clock"]["delay_e_ps"]
        self.delay_o = params["clock"]["delay_o_ps"]
        self.coupling_decay = math.exp(-self.ui / (params["coupling"]["tau_us"] * 1e6))
        self.wake_bits = math.ceil(params["wake_ns"] * 1e3 / self.ui)
        self.detector = Detector(params)

        # source
        if not 0 < int(seed) < 128:
            raise ValueError(f"seed must be 1..127 for PRBS7, got {seed}")
        self.pattern = np.asarray(prbs7(127, int(seed)), dtype=int)
        self.symbols = 2.0 * self.pattern - 1
        self._previous = (np.roll(self.symbols, 1), np.roll(self.symbols, 3))
        self._own = (np.roll(self.symbols, 2), np.roll(self.symbols, 4))
        self.source = "prbs"
        self._buffer = np.zeros(1 << 15)
        self._history = CURSORS
        self._buffer[:self._history] = [self._prbs_symbol(m) for m in range(-self._history, 0)]
        self._generated = 0
        self.baseline = float(np.mean(self.symbols))

        # state
        self.word = 0
        self.last = [(1.0, 0.0), (1.0, 0.0)]
        self.before = [1.0, 1.0]
        self.error_state = [1.0, 1.0]
        self.powered = True
        self.valid_from = 0
        self.det_hi = 0
        self.det_lo = 0
        self.codes = None
        self.rng = np.random.default_rng(int(seed))
        self.best = None
        self.tables = None

        # without a phase the clock goes to the eye of mid code and tap 0, and model.search.best_link moves it
        # to the best eye
        if phase_ps is None:
            phase_ps = self.eye(CTLE_CODES // 2, 0)["phase_ps"]
        self.set_clock_phase(phase_ps, CTLE_CODES // 2)

    def set_state(self, state):
        """Detector state for the words that follow, as det_pd sets it."""
        self.state = check_state(state)

    # pulses
    def pulse(self, kind, ctle, trim=0, state=DATA):
        key = (kind, ctle, trim, check_state(state))
        if key not in self._pulses:
            response = self.channel * self.ctle[state][ctle]
            if kind == "summer":
                response = response * self.summer[state]
            elif kind == "bandpass":
                response = response * self.bandpass[trim]
            elif kind == "lowpass":
                response = response * self.lowpass[trim]
            elif kind != "ctle":
                raise ValueError(f"unknown pulse {kind}")
            self._pulses[key] = measure.pulse_from_response(
                response, FREQUENCY_STEP, POINTS, self.emf_mv, self.edge_ps, self.ui)
        return self._pulses[key]

    def _cursors(self, kind, ctle, phase_ps, trim=0, state=DATA):
        return measure.cursor_matrix(self.pulse(kind, ctle, trim, state), self.per_ui, [phase_ps / self.step_ps],
                                     PRE, CURSORS)[0]

    # clock
    def set_clock_phase(self, phase_ps, reference_ctle=CTLE_CODES // 2, state=DATA):
        """Place clk0 rising edges at phase_ps + 2 ui * j, t = 0 being the start of even bit 0's edge at the source."""
        self.phase_e, self.phase_o = self._sampling(phase_ps, reference_ctle, state)
        self.clock_phase = phase_ps % (2 * self.ui)

    def _sampling(self, phase_ps, reference_ctle, state):
        """Sampling instants of the even and odd paths from the start of their own bit, in the clock period
        nearest the summer pulse's peak."""
        period = 2 * self.ui
        peak = np.argmax(self.pulse("summer", reference_ctle, state=state)) * self.step_ps
        sample = phase_ps + self.delay_e
        even = sample + period * round((peak - sample) / period)
        return even, even + self.delay_o - self.delay_e

    def clock_phase_ps(self, ctle=None, tap=None, state=DATA, tap2=0):
        """Bench clock phase of the eye at the given codes, else at the last codes stepped or the best codes."""
        if ctle is None or tap is None:
            if self.codes is not None:
                ctle, tap, tap2 = self.codes
            elif self.best is not None:
                ctle, tap, tap2 = self.best
            else:
                raise ValueError("clock_phase_ps: no codes given, none stepped and no best codes searched")
        return self.eye(ctle, tap, state=state, tap2=tap2)["phase_ps"]

    def compress(self, values):
        """Static large-signal curve of the chain, applied to the linear summer output."""
        if self.compression is None:
            return values
        return np.interp(values, *self.compression)

    # slicer
    def resolve_time(self, overdrive_mv):
        overdrive = abs(overdrive_mv)
        if overdrive <= 0:
            return math.inf
        x = math.log(overdrive)
        if x <= self.resolve_in[0]:
            slope = (self.resolve_t[1] - self.resolve_t[0]) / (self.resolve_in[1] - self.resolve_in[0])
            return float(self.resolve_t[0] + slope * (x - self.resolve_in[0]))
        return float(np.interp(x, self.resolve_in, self.resolve_t))

    def tap_fraction(self, elapsed_ps):
        return 1 - math.exp(-elapsed_ps / self.tap_tau_ps) if elapsed_ps > 0 else 0.0

    def tap2_fraction(self, elapsed_ps):
        return 1 - math.exp(-elapsed_ps / self.tap2_tau_ps) if elapsed_ps > 0 else 0.0

    def tap2_weight(self, tap2):
        """Second tap at the summer output in mV, signed as the model's codes: a positive code subtracts d(n-2)
        as the first tap subtracts d(n-1), a negative one adds it."""
        _check_signed("tap2", tap2, TAP2_LIMIT)
        if self.tap2_mv is None:
            if tap2 == 0:
                return 0.0
            raise ParamsError("params hold no second tap (summer.tap2_mv); characterise the summer with it")
        return float(self.tap2_mv[tap2] if tap2 >= 0 else -self.tap2_mv_negative[-tap2])

    def tap2_weights(self):
        """Signed second-tap weight at every code from -TAP2_LIMIT to TAP2_LIMIT."""
        return np.array([self.tap2_weight(code) for code in range(-TAP2_LIMIT, TAP2_LIMIT + 1)])

    # eye
    def _eye_arrays(self, ctle, state=DATA):
        key = ("eye", ctle, check_state(state))
        if key not in self._pulses:
            pulse = self.pulse("summer", ctle, state=state)
            peak = int(np.argmax(pulse))
            span = int(round(2 * self.per_ui))
            phases = peak + np.arange(-span, span)
            skew = (self.delay_o - self.delay_e) / self.step_ps
            even = self.compress(measure.isi_samples(pulse, self.per_ui, phases, self.symbols, PRE, CURSORS))
            odd = self.compress(measure.isi_samples(pulse, self.per_ui, phases + skew, self.symbols, PRE, CURSORS))
            self._pulses[key] = (phases, even, odd)
        return self._pulses[key]

    def _tap_terms(self, tap, offsets_ps=(0.0,), tap2=0):
        """Each tap at the summer output for each path, offsets_ps from its own clock edge, with right decisions,
        as (first, second) a path.

        The first tap follows the other path's decision of one bit before, the second the path's own decision
        of two bits before, which its slicer made one clock period earlier.
        """
        weight = self.tap_mv[tap]
        weight2 = self.tap2_weight(tap2)
        previous, older = self._previous
        own, own_older = self._own
        offsets_ps = np.asarray(offsets_ps, dtype=float)
        elapsed = 2 * self.ui + offsets_ps - self.clk_to_q_ps - (self.tap2_delay_ps if weight2 else 0.0)
        fraction = np.array([self.tap2_fraction(time) for time in elapsed]) if weight2 else np.ones(elapsed.size)
        second = weight2 * (fraction[:, None] * own + (1 - fraction[:, None]) * own_older)
        terms = []
        for skew in (self.delay_e - self.delay_o, self.delay_o - self.delay_e):
            elapsed = self.ui + skew + offsets_ps - self.clk_to_q_ps - self.tap_delay_ps
            fraction = np.array([self.tap_fraction(time) for time in elapsed])
            terms.append((weight * (fraction[:, None] * previous + (1 - fraction[:, None]) * older), second))
        return terms

    def _less_taps(self, even, odd, tap, offsets_ps=(0.0,), tap2=0):
        """Summer output of each path less both taps, the second subtracted first, as the class search does."""
        (first_even, second_even), (first_odd, second_odd) = self._tap_terms(tap, offsets_ps, tap2)
        return (even - second_even) - first_even, (odd - second_odd) - first_odd

    def heights(self, ctle, state=DATA):
        """Eye height at every tap code for one CTLE code, the same figure as eye() gives."""
        return self.openings(ctle, state)["height_mv"]

    def _windows(self):
        """Slices of the phase grid within half a UI and within one UI either side of the main cursor."""
        peak = int(round(2 * self.per_ui))
        span = int(round(self.per_ui))
        return slice(peak - span // 2, peak + span // 2 + 1), slice(peak - span, peak + span + 1)

    def openings(self, ctle, state=DATA):
        """Height, data level, opening ratio and clock index at every tap code for one CTLE code, each at the
        centre of its own eye.

        The centre is the middle of the eye's width, the span of phases over which the smaller of the two
        paths' inner openings is positive, taken on the span that holds the largest opening within half a UI
        of the main cursor and kept within that half UI. A closed eye takes the phase of its largest opening.
        Height is the opening at the centre, the data level the mean summer output for a one there, and the
        ratio the smaller path's opening over its own data level at the same instant.
        """
        _check_code("ctle", ctle, CTLE_CODES)
        key = ("openings", ctle, check_state(state))
        if key in self._pulses:
            return self._pulses[key]
        phases, even, odd = self._eye_arrays(ctle, state)
        centre, reach = self._windows()
        weights = self.tap_mv[:, None, None]

        # ones first, so that each symbol class is a slice rather than a masked copy
        order = np.argsort(self.symbols < 0, kind="stable")
        count = int(np.sum(self.symbols > 0))
        even, odd = even[reach][:, order], odd[reach][:, order]
        previous, older = (pattern[order] for pattern in self._previous)

        def opening(values):
            return values[..., :count].min(axis=-1) - values[..., count:].max(axis=-1)

        def tap_shape(skew):
            elapsed = self.ui + skew - self.clk_to_q_ps - self.tap_delay_ps
            fraction = self.tap_fraction(elapsed)
            return fraction * previous + (1 - fraction) * older

        # clock sweep, tap timing tied to the clock
        values_even = even[None] - weights * tap_shape(self.delay_e - self.delay_o)
        values_odd = odd[None] - weights * tap_shape(self.delay_o - self.delay_e)
        open_even, open_odd = opening(values_even), opening(values_odd)
        smaller = np.minimum(open_even, open_odd)
        first, last = centre.start - reach.start, centre.stop - 1 - reach.start
        clocks = np.array([eye_centre(row, first, last) for row in smaller])

        taps = np.arange(TAP_CODES)
        open_even, open_odd = open_even[taps, clocks], open_odd[taps, clocks]
        level_even = values_even[taps, clocks, :count].mean(axis=-1)
        level_odd = values_odd[taps, clocks, :count].mean(axis=-1)

        # a level at or below zero lies outside the bit, where a ratio means nothing
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.minimum(np.where(level_even > 0, open_even / level_even, -np.inf),
                               np.where(level_odd > 0, open_odd / level_odd, -np.inf))
        self._pulses[key] = {"height_mv": np.minimum(open_even, open_odd),
                             "level_mv": 0.5 * (level_even + level_odd), "ratio": ratio,
                             "clock": reach.start + clocks}
        return self._pulses[key]

    def openings_two(self, ctle, state=DATA):
        """The figures of openings() for every first tap (rows) and second tap (columns, from -TAP2_LIMIT up),
        each at the centre of its own eye.

        Both taps subtract the same value from every bit that shares d(n-1), d(n-2), d(n-3) and d(n-4), so
        each of those 16 classes keeps its lowest one, its highest zero and the sum of its ones at every
        phase, and every tap pair's openings and levels come from the classes instead of the bits. The
        openings and clocks are exactly those of the bits; the levels differ only by rounding.
        """
        _check_code("ctle", ctle, CTLE_CODES)
        key = ("openings_two", ctle, check_state(state))
        if key in self._pulses:
            return self._pulses[key]
        phases, even, odd = self._eye_arrays(ctle, state)
        centre, reach = self._windows()
        ones = self.symbols > 0
        history = [pattern > 0 for pattern in (*self._previous, *self._own)]
        first_class = 2 * history[0] + history[1]
        second_class = 2 * history[2] + history[3]
        signs = 2.0 * ((np.arange(4)[:, None] >> np.array([1, 0])) & 1) - 1
        weights2 = self.tap2_weights()
        fraction2 = 0.0
        if self.tap2_mv is not None:
            fraction2 = self.tap2_fraction(2 * self.ui - self.clk_to_q_ps - self.tap2_delay_ps)
        second = weights2[:, None] * (fraction2 * signs[:, 0] + (1 - fraction2) * signs[:, 1])

        paths = []
        for samples, skew in ((even, self.delay_e - self.delay_o), (odd, self.delay_o - self.delay_e)):
            fraction = self.tap_fraction(self.ui + skew - self.clk_to_q_ps - self.tap_delay_ps)
            first = self.tap_mv[:, None] * (fraction * signs[:, 0] + (1 - fraction) * signs[:, 1])
            values = samples[reach]

            # class extremes by the first tap's class (rows) and the second's, an empty class left at infinity
            lowest = np.full((4, 4, values.shape[0]), np.inf)
            highest = np.full((4, 4, values.shape[0]), -np.inf)
            total = np.zeros(values.shape[0])
            count = np.zeros((4, 4))
            for row in range(4):
                for column in range(4):
                    group = (first_class == row) & (second_class == column)
                    one, zero = group & ones, group & ~ones
                    if one.any():
                        lowest[row, column] = values[:, one].min(axis=1)
                        total += values[:, one].sum(axis=1)
                        count[row, column] = one.sum()
                    if zero.any():
                        highest[row, column] = values[:, zero].max(axis=1)

            # the second tap first, then the first, each a constant of its own class
            low = (lowest[None] - second[:, None, :, None]).min(axis=2)
            high = (highest[None] - second[:, None, :, None]).max(axis=2)
            low = (low[None] - first[:, None, :, None]).min(axis=2)
            high = (high[None] - first[:, None, :, None]).max(axis=2)
            shift = (first @ count.sum(axis=1))[:, None] + (second @ count.sum(axis=0))[None, :]
            paths.append((low - high, total / count.sum(), shift / count.sum()))

        (open_even, base_even, shift_even), (open_odd, base_odd, shift_odd) = paths
        smaller = np.minimum(open_even, open_odd)
        first, last = centre.start - reach.start, centre.stop - 1 - reach.start
        clocks = eye_centres(smaller.reshape(-1, smaller.shape[-1]), first, last).reshape(smaller.shape[:2])
        taps, columns = np.indices(clocks.shape)
        open_even, open_odd = open_even[taps, columns, clocks], open_odd[taps, columns, clocks]
        level_even = base_even[clocks] - shift_even
        level_odd = base_odd[clocks] - shift_odd
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.minimum(np.where(level_even > 0, open_even / level_even, -np.inf),
                               np.where(level_odd > 0, open_odd / level_odd, -np.inf))
        self._pulses[key] = {"height_mv": np.minimum(open_even, open_odd),
                             "level_mv": 0.5 * (level_even + level_odd), "ratio": ratio,
                             "clock": reach.start + clocks}
        return self._pulses[key]

    def _clock_index(self, ctle, tap, tap2, state):
        if tap2 == 0:
            return int(self.openings(ctle, state)["clock"][tap])
        return int(self.openings_two(ctle, state)["clock"][tap, tap2 + TAP2_LIMIT])

    def eye_samples(self, ctle, tap, state=DATA, reach_ui=0.5, tap2=0):
        """Summer output of every PRBS7 bit on each path at waveform offsets of up to reach_ui from the clock
        at the centre of the eye, with correct decisions in both taps.

        Returns the offsets in ps and one array a path, offsets by bits, with the clock's index into the
        phase grid and that grid. The first tap's timing holds for offsets within one UI.
        """
        _check_code("ctle", ctle, CTLE_CODES)
        _check_code("tap", tap, TAP_CODES)
        _check_signed("tap2", tap2, TAP2_LIMIT)
        if not 0 < reach_ui <= 1:
            raise ValueError(f"eye_samples: reach of {reach_ui} UI outside 0 to 1")
        phases, even, odd = self._eye_arrays(ctle, state)
        span = int(round(self.per_ui))
        clock = self._clock_index(ctle, tap, tap2, state)

        # fixed clock, waveform offsets within reach
        half = int(span * reach_ui)
        offsets = np.arange(-half, half + 1)
        values_even, values_odd = self._less_taps(even[clock + offsets], odd[clock + offsets], tap,
                                                  offsets * self.step_ps, tap2)
        return {"offsets_ps": offsets * self.step_ps, "even": values_even, "odd": values_odd, "clock": clock,
                "phases": phases}

    def first_post_cursor(self, ctle, state=None):
        """h1 of the summer output at the even path's clock, in mV."""
        state = self.state if state is None else state
        return float(self._cursors("summer", ctle, self.phase_e, state=state)[PRE + 1])

    def eye(self, ctle, tap, dlev=None, state=DATA, tap2=0):
        """Summer output eye over a PRBS7 period, the smaller of the two paths."""
        samples = self.eye_samples(ctle, tap, state, tap2=tap2)
        phases, clock = samples["phases"], samples["clock"]
        even, odd = self._eye_arrays(ctle, state)[1:]
        opening = np.minimum(measure.openings(samples["even"], self.symbols),
                             measure.openings(samples["odd"], self.symbols))
        height, width, best = measure.eye_figures(opening, self.step_ps, self.ui)

        samples_even, samples_odd = (values[0] for values in self._less_taps(even[clock], odd[clock], tap,
                                                                              tap2=tap2))
        margin = min(measure.margin(samples_even, self.symbols, self.offset_mv),
                     measure.margin(samples_odd, self.symbols, self.offset_mv))
        ones = self.symbols > 0
        level = 0.5 * (np.mean(samples_even[ones]) + np.mean(samples_odd[ones]))
        sample_ps = phases[clock] * self.step_ps
        result = {"height_mv": height, "width_ui": width, "margin_mv": margin, "level_mv": float(level),
                  "phase_ps": float((sample_ps - self.delay_e) % (2 * self.ui)),
                  "offset_ps": float(samples["offsets_ps"][best])}
        if dlev is not None:
            _check_code("dlev", dlev, DLEV_CODES)
            threshold = self.threshold_gain * self.dlev_mv[dlev] + self.offset_mv
            result["dlev_margin_mv"] = float(min(np.min(np.abs(samples_even[ones] - threshold)),
                                                 np.min(np.abs(samples_odd[ones] - threshold))))
        return result

    # source
    def _prbs_symbol(self, m):
        return self.symbols[m % 127]

    def set_source(self, mode):
        """Far-end data from now on: prbs, zero (no differential, common mode unchanged) or ones."""
        if mode not in ("prbs", "zero", "ones"):
            raise ValueError(f"unknown source mode {mode}")
        self.source = mode

    def _generate(self, upto):
        while upto + self._history >= self._buffer.size:
            self._buffer = np.concatenate([self._buffer, np.zeros(self._buffer.size)])
        for m in range(self._generated, upto + 1):
            if self.source == "prbs":
                value = self._prbs_symbol(m)
            elif self.source == "ones":
                value = 1.0
            else:
                value = 0.0
            self._buffer[m + self._history] = value
        self._generated = max(self._generated, upto + 1)

    def _baselines(self, first):
        values = np.empty(WORD_BITS)
        baseline = self.baseline
        for i in range(WORD_BITS):
            values[i] = baseline
            baseline = self.coupling_decay * baseline + (1 - self.coupling_decay) * self._buffer[first + i + self._history]
        self.baseline = baseline
        return values

    # one word
    def step(self, ctle=7, tap=0, dlev=20, trim=8, tone=0, lf=0, thr_hi=200, thr_lo=100, pd=0, tap2=0):
        _check_code("ctle", ctle, CTLE_CODES)
        _check_code("tap", tap, TAP_CODES)
        weight2 = self.tap2_weight(tap2)
        _check_code("dlev", dlev, DLEV_CODES)
        _check_code("trim", trim, TRIM_CODES)
        _check_code("thr_hi", thr_hi, 256)
        _check_code("thr_lo", thr_lo, 256)
        first = self.word * WORD_BITS
        self._generate(first + WORD_BITS + PRE)
        baselines = self._baselines(first)
        sent = self._buffer[first + self._history:first + WORD_BITS + self._history] > 0
        self.word += 1
        if pd:
            self.powered = False
            self.detector.relax(WORD_BITS * self.ui)
            self.detector.sleep()
            held = [self.last[i % 2][0] > 0 for i in range(WORD_BITS)]
            held_errors = [self.error_state[i % 2] > 0 for i in range(WORD_BITS)]
            return self._result(held, held_errors, sent)
        if not self.powered:
            self.powered = True
            self.valid_from = first + self.wake_bits
        self.codes = (ctle, tap, tap2)

        # main path at the sampling instants
        bits = first + np.arange(WORD_BITS)
        k = np.arange(CURSORS) - PRE
        windows = self._buffer[bits[:, None] - k[None, :] + self._history]
        main = self._main(windows, bits, baselines, ctle, (self.phase_e, self.phase_o), self.state)

        # slicers and taps, bit by bit
        phases = (self.phase_e, self.phase_o)
        weight = self.tap_mv[tap]
        level = self.threshold_gain * self.dlev_mv[dlev] + self.offset_mv
        decisions = np.zeros(WORD_BITS, dtype=bool)
        errors = np.zeros(WORD_BITS, dtype=bool)
        for i in range(WORD_BITS):
            path = i % 2
            value = main[i] - self._feedback(path, phases, weight, weight2, self.last, self.before)
            if first + i < self.valid_from:
                decision, time = float(self.rng.choice((-1.0, 1.0))), self.clk_to_q_ps
                error = float(self.rng.choice((-1.0, 1.0)))
            else:
                held = self.last[path][0]
                decision, time = self._slice(value - self.offset_mv - self.hysteresis_mv * held, held)
                error, _ = self._slice(value - level - self.hysteresis_mv * self.error_state[path],
                                       self.error_state[path])
            self.before[path] = self.last[path][0]
            self.last[path] = (decision, time)
            self.error_state[path] = error
            decisions[i] = decision > 0
            errors[i] = error > 0

        self._detect(ctle, trim, tone, lf, bits, windows, baselines)
        self.det_hi, self.det_lo = self.detector.decide(thr_hi, thr_lo, WORD_BITS * self.ui, tone)
        return self._result(decisions, errors, sent)

    def _main(self, windows, bits, baselines, ctle, phases, state):
        """Summer output without the taps at each bit's sampling instant, its window of symbols given."""
        cursors_e = self._cursors("summer", ctle, phases[0], state=state)
        cursors_o = self._cursors("summer", ctle, phases[1], state=state)
        main = np.where(bits % 2 == 0, windows @ cursors_e, windows @ cursors_o)
        main -= baselines * np.where(bits % 2 == 0, cursors_e.sum(), cursors_o.sum())
        return self.compress(main)

    def _feedback(self, path, phases, weight, weight2, last, before):
        """Both taps at one path's sampling instant from the decisions held so far, each settling from the
        moment its slicer resolved."""
        other = 1 - path
        latest, clk_to_q = last[other]
        fraction = self.tap_fraction(self.ui + phases[path] - phases[other] - clk_to_q - self.tap_delay_ps)
        term = weight * (fraction * latest + (1 - fraction) * before[other])
        if weight2:
            # the path's own bit n-2, decided one clock period before this sample
            own, clk_to_q = last[path]
            fraction = self.tap2_fraction(2 * self.ui - clk_to_q - self.tap2_delay_ps)
            term += weight2 * (fraction * own + (1 - fraction) * before[path])
        return term

    def error_record(self, bits, ctle, tap, tap2, dlev, phase_ps, state=DATA):
        """Each path's summer output, decisions and error slicer input for a given sent bit sequence, as the
        lane deck sends it: the source at zero differential for REST_BITS bits, then bits[0] onwards, holding
        the last bit after the end.

        Entry k of every list belongs to bits[k], the bit launched k UI after the rest, which the even path
        samples for even k. The clock is placed as set_clock_phase places it, and the slicers start from the
        state that a new link holds, deciding through the rest as the deck's slicers do. The link's own state
        is left untouched. error_mv is the error slicer's input less its threshold, the threshold being the
        dLev level with the slicer offset (no hysteresis).
        """
        _check_code("ctle", ctle, CTLE_CODES)
        _check_code("tap", tap, TAP_CODES)
        _check_code("dlev", dlev, DLEV_CODES)
        weight2 = self.tap2_weight(tap2)
        check_state(state)
        sent = np.asarray(bits)
        if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
            raise ValueError("error_record: bits must be a non-empty list of 0 and 1")

        # symbols at rest, sent, then the last one held for the pre-cursors
        count = sent.size
        symbols = np.concatenate([np.zeros(CURSORS + REST_BITS), 2.0 * sent - 1, np.full(PRE, 2.0 * sent[-1] - 1)])
        origin = CURSORS + REST_BITS
        indices = np.arange(-REST_BITS, count)
        k = np.arange(CURSORS) - PRE
        windows = symbols[indices[:, None] - k[None, :] + origin]
        baselines = np.empty(indices.size)
        baseline = 0.0
        for position, index in enumerate(indices):
            baselines[position] = baseline
            baseline = self.coupling_decay * baseline + (1 - self.coupling_decay) * symbols[index + origin]
        phases = self._sampling(phase_ps, ctle, state)
        main = self._main(windows, indices, baselines, ctle, phases, state)

        # slicers from a new link's state
        weight = self.tap_mv[tap]
        threshold = self.threshold_gain * self.dlev_mv[dlev] + self.offset_mv
        last = [(1.0, 0.0), (1.0, 0.0)]
        before = [1.0, 1.0]
        error_state = [1.0, 1.0]
        record = {"path": [], "summer_mv": [], "data": [], "error": [], "error_mv": []}
        for position, index in enumerate(indices):
            path = index % 2
            value = main[position] - self._feedback(path, phases, weight, weight2, last, before)
            held = last[path][0]
            decision, time = self._slice(value - self.offset_mv - self.hysteresis_mv * held, held)
            error, _ = self._slice(value - threshold - self.hysteresis_mv * error_state[path], error_state[path])
            before[path] = held
            last[path] = (decision, time)
            error_state[path] = error
            if index >= 0:
                record["path"].append("odd" if path else "even")
                record["summer_mv"].append(float(value))
                record["data"].append(int(decision > 0))
                record["error"].append(int(error > 0))
                record["error_mv"].append(float(value - threshold))
        record["threshold_mv"] = float(threshold)
        record["sample_ps"] = tuple(float(phase) for phase in phases)
        return record

    def _slice(self, overdrive, held):
        time = self.resolve_time(overdrive)
        if time > self.ui:
            return held, 0.0
        return (1.0 if overdrive > 0 else -1.0), time

    def _detect(self, ctle, trim, tone, lf, bits, windows, baselines):
        sub = np.arange(DETECTOR_SUBSAMPLES) / DETECTOR_SUBSAMPLES
        if lf:
            kind = "lowpass"
        elif tone:
            times = (bits[:, None] + sub[None, :]).ravel() * self.ui * 1e-12
            samples = self.detector.tone_mv[trim] * np.sin(2 * np.pi * NYQUIST_HZ * times)
            self.detector.integrate(self.detector.square(samples, False), self.ui / DETECTOR_SUBSAMPLES)
            return
        else:
            kind = "bandpass"
        key = ("detector", kind, ctle, trim, self.state)
        if key not in self._pulses:
            phases = (self.phase_e + sub * self.ui) / self.step_ps
            matrix = measure.cursor_matrix(self.pulse(kind, ctle, trim, self.state), self.per_ui, phases, PRE,
                                           CURSORS)
            self._pulses[key] = matrix.T
        matrix = self._pulses[key]
        samples = windows @ matrix - baselines[:, None] * matrix.sum(axis=0)[None, :]
        self.detector.integrate(self.detector.square(samples.ravel(), bool(lf)), self.ui / DETECTOR_SUBSAMPLES)

    def _result(self, decisions, errors, sent):
        decisions = np.asarray(decisions, dtype=bool)
        errors = np.asarray(errors, dtype=bool)
        return {
            "d_e": _pack(decisions[0::2]), "d_o": _pack(decisions[1::2]),
            "e_e": _pack(errors[0::2]), "e_o": _pack(errors[1::2]),
            "det_hi": self.det_hi, "det_lo": self.det_lo,
            "sent": _pack(sent), "sent_e": _pack(sent[0::2]), "sent_o": _pack(sent[1::2]),
        }


def eye_centre(opening, first, last):
    """Index of the eye's centre: the middle of the positive span that holds the largest opening between first
    and last (the earliest on a tie), kept between them, or that largest opening where the eye is closed."""
    opening = np.asarray(opening, dtype=float)
    if opening.ndim != 1 or not np.all(np.isfinite(opening)):
        raise measure.EyeError("eye_centre: the openings must be one finite row")
    if not 0 <= first <= last < opening.size:
        raise measure.EyeError(f"eye_centre: window {first}..{last} outside {opening.size} phases")
    peak = first + measure.best_index(opening[first:last + 1])
    if opening[peak] <= 0:
        return peak
    closed = np.flatnonzero(opening <= 0)
    low = closed[closed < peak]
    high = closed[closed > peak]
    start = low[-1] + 1 if low.size else 0
    stop = high[0] - 1 if high.size else opening.size - 1
    return int(min(max((start + stop) // 2, first), last))


def _pack(bits):
    return int(sum(1 << i for i, bit in enumerate(bits) if bit))


def eye_centres(rows, first, last):
    """eye_centre of every row of a table of openings."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0 or not np.all(np.isfinite(rows)):
        raise measure.EyeError("eye_centres: the openings must be a finite table")
    if not 0 <= first <= last < rows.shape[1]:
        raise measure.EyeError(f"eye_centres: window {first}..{last} outside {rows.shape[1]} phases")
    count = rows.shape[1]
    lines = np.arange(rows.shape[0])
    peaks = first + np.argmax(rows[:, first:last + 1], axis=1)
    closed = rows <= 0
    index = np.arange(count)
    below = np.maximum.accumulate(np.where(closed, index, -1), axis=1)[lines, peaks]
    above = np.minimum.accumulate(np.where(closed, index, count)[:, ::-1], axis=1)[:, ::-1][lines, peaks]
    centres = np.clip((below + 1 + above - 1) // 2, first, last)
    return np.where(closed[lines, peaks], peaks, centres)


def _check_signed(name, value, limit):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not -limit <= value <= limit:
        raise ValueError(f"{name} code {value!r} outside -{limit}..{limit}")


def _check_code(name, value, count):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ValueError(f"{name} code {value!r} outside 0..{count - 1}")
