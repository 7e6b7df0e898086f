import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim.spice import SimulationError, environment, header_lines, measured, read_wrdata, run_ngspice  # noqa: E402

from model.detector import CODE_DELAY_PS  # noqa: E402
from model.params import (CHANNELS_DB, CTLE_CODES, CTLE_TABLES, DATA, DLEV_CODES, FREQUENCY_POINTS,  # noqa: E402
                          FREQUENCY_STEP, LOW_FREQUENCY, SUMMER_MAIN, TAP_CODES, TRAINING, TRIM_CODES, UI_PS,
                          WAKE_NS_DEFAULT, pack, save_params)

CELLS = ("rx_term", "ctle_stage", "dfe_half", "dfe_summer", "tap_dac", "tap2_dac", "slicer", "vdac", "thr_dac",
         "det_bpf", "det_power", "bias", "clk_buf")
GENERATOR = "python -m model.characterise (block benches through the corner's header and netlist)"
CLOCK_PERIOD = 1.25e-9
SOURCE_RESISTANCE = 50.0
CLOCK_EDGE = 50e-12
TAP_STEP_EDGE = 30e-12
# dLev drives the upper six bits of its vdac, and the error slicer's threshold pair sits between the vdac
# output and vr_lo
DLEV_BITS = (2, 3, 4, 5, 6, 7)
RESOLUTION_MV = (1.0, 3.0, 10.0, 30.0, 100.0, 300.0)
OFFSET_RAMP_MV = 12.0
THRESHOLD_REFERENCE_MV = 60.0
RAMP_CYCLES = 24
SQUARER_MV = (40.0, 120.0, 250.0)
# pad sweep of the chain's compression, each pad 0.5 V either side of the common mode: at 0.4 V the ss_hot
# chain had not lost 1 dB by the sweep's end
COMPRESSION_SPAN = 1.0
COMPRESSION_POINTS = 75
# the tap codes and the compression ramp share one transient, because every operating point of that deck
# ends in gmin stepping
SETTLE = 20e-9
COMPRESSION_RAMP = 400e-9
# each tap code is held 12 ns: with 10 ns a summer of ten times its degeneration still moved 0.32 mV in the
# last 4 ns at ff_cold, over the settling check's 0.3 mV
CODE_HOLD = 12e-9
CODE_EDGE = 30e-12
SAMPLE_BEFORE = 0.5e-9
SETTLE_CHECK = 4e-9
SETTLE_LIMIT_MV = 0.3
AC_POINTS_PER_DECADE = 40
# the band squarer is driven at the tone, where the band-pass passes about a third of its input (the gain below
# sizes the drive only), and the low one at 100 MHz with the low band selected
SQUARER_HZ = 100e6
TONE_HZ = 800e6
SQUARER_GAIN = {"bp": 0.31, "lp": 0.34}
SQUARER_BANDS = (("bp", 0, "gband", TONE_HZ), ("lp", 1, "glow", SQUARER_HZ))
SQUARER_TIME = {"bp": 70e-9, "lp": 150e-9}
SQUARER_STEPS = 20
SQUARER_START = 10e-9
SQUARER_MIN_PERIODS = 6
SQUARER_WINDOW = 40e-9
SQUARER_TRIM = 8
THRESHOLD_PROBES = (0, 64, 128, 192, 255)


class CharacterisationError(RuntimeError):
    pass


def bits(code, count):
    return [(code >> i) & 1 for i in range(count)]


def thermometer(code):
    return (1 << code) - 1


# the ctle stages take the lines that rx_logic decodes from the code
THERM_NODES = [f"therm{i}" for i in range(CTLE_CODES - 1)]
THERM_PORTS = " ".join(THERM_NODES)
TRIM_PORTS = " ".join(f"trim{i}" for i in range(4))
THRESHOLD_PORTS = " ".join([f"high{i}" for i in range(8)] + [f"low{i}" for i in range(8)])


def check_cells(netlist):
    """Every cell must hold at least one device, so an unfilled stub fails here and not in a fit."""
    bodies = {}
    current = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies[current] = 0
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] not in "*.+;$":
            bodies[current] += 1
    missing = [cell for cell in CELLS if cell not in bodies]
    empty = [cell for cell in CELLS if bodies.get(cell) == 0]
    if missing:
        raise CharacterisationError(f"cells missing from {netlist}: {', '.join(missing)}")
    if empty:
        raise CharacterisationError(f"cells are empty stubs in {netlist}: {', '.join(empty)}")


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.corner = environment("SIGNOFF_CORNER")
        self.temp = float(environment("SIGNOFF_TEMP"))
        check_cells(environment("SIGNOFF_NETLIST"))
        self.header = header_lines()

    def deck(self, title, body, control, newton=False):
        # the direct Newton solve of the block decks never converges and every operating point ends in gmin
        # stepping, so those decks go to it at once; the noise decks try Newton first, since it converges there
        # at some corners
        start = "" if newton else "option noopiter\n"
        return (f"* {title}\n{self.header}.include {ROOT / 'analog' / 'detector.sp'}\n"
                f"vsupply VDD 0 {self.vdd}\n{body}\n"
                f".control\nset num_threads=1\n{start}{control}\n.endc\n.end\n")

    def run(self, name, title, body, control, newton=False):
        return run_ngspice(self.deck(title, body, control, newton), self.folder, name)

    def data(self, name, columns=None):
        return read_wrdata(self.folder / name, columns)

    def level(self, code):
        return self.vdd if code else 0.0

    def code_sources(self, prefix, nodes, code):
        return "\n".join(f"v{prefix}{i} {node} 0 {self.level(bit)}"
                         for i, (node, bit) in enumerate(zip(nodes, bits(code, len(nodes)))))

    def code_alters(self, prefix, count, code):
        return "\n".join(f"alter v{prefix}{i} dc={self.level(bit)}" for i, bit in enumerate(bits(code, count)))

    def code_steps(self, prefix, nodes, codes, hold, start=0.0):
        """Sources that hold each code in turn for hold, the first from time zero to start + hold."""
        lines = []
        for i, node in enumerate(nodes):
            level = self.level((codes[0] >> i) & 1)
            points = [(0.0, level)]
            for k, code in enumerate(codes[1:], start=1):
                new = self.level((code >> i) & 1)
                if new != level:
                    points += [(start + k * hold, level), (start + k * hold + CODE_EDGE, new)]
                    level = new
            lines.append(f"v{prefix}{i} {node} 0 pwl({' '.join(f'{t:.9g} {v:g}' for t, v in points)})")
        return "\n".join(lines)


# det_pd is released while rx_logic trains and asserted in data
DETECTOR_PD = {TRAINING: 0, DATA: 1}


# shared netlist pieces
def bias_lines(pd="pdoff"):
    return f"""
* bias from the bench reference
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi {pd} VDD 0 bias
iref VDD iref 50u
v{pd} {pd} 0 0
"""


def detector_line(name, inputs, lfsel, tone="tonep tonen", tsel="tsel"):
    """One instance of the lane's detector, comparator clock stopped, on the shared trim and threshold lines."""
    return (f"x{name} {inputs} {tone} {tsel} {lfsel} {TRIM_PORTS} {THRESHOLD_PORTS} wck {name}hi {name}lo pdoff detpd "
            f"vbn_det VDD 0 detector")


def detector_sources(vdd, state=TRAINING, trim=8, lfsel=0):
    trim_sources = "\n".join(f"vtrim{i} trim{i} 0 {vdd if bit else 0}" for i, bit in enumerate(bits(trim, 4)))
    threshold_sources = "\n".join(f"v{node} {node} 0 0" for node in THRESHOLD_PORTS.split())
    return f"""
vdetpd detpd 0 {vdd if DETECTOR_PD[state] else 0}
vtsel tsel 0 0
vlfsel lfsel 0 {lfsel:g}
vwck wck 0 0
{trim_sources}
{threshold_sources}
"""


def receiver_lines(vdd, tap_code=0, trim=8, state=DATA):
    taps = " ".join(f"tap{i}" for i in range(5))
    tap_sources = "\n".join(f"vtap{i} tap{i} 0 {vdd if bit else 0}" for i, bit in enumerate(bits(tap_code, 5)))
    return f"""
* termination and the two ctle stages, code shared
xterm padp padn vcm cmfast VDD 0 rx_term
vcmfast cmfast 0 0
xstage1 padp padn midp midn {THERM_PORTS} vbn_ctle VDD 0 ctle_stage
xstage2 midp midn ctlep ctlen {THERM_PORTS} vbn_ctle VDD 0 ctle_stage

* both half-rate paths as load, tap inputs held, slicer clocks low
xeven ctlep ctlen fbp fbn clkoff vr_lo vr_lo vbn_sum itape itap2e 0 qe qbe ee eeb VDD 0 dfe_half
xodd ctlep ctlen fbp fbn clkoff vr_lo vr_lo vbn_sum itapo itap2o 0 qo qbo eo eob VDD 0 dfe_half
xtape itape {taps} vbn_tap VDD 0 tap_dac
xtapo itapo {taps} vbn_tap VDD 0 tap_dac
xtap2e itap2e 0 0 0 0 0 vbn_tap VDD 0 tap2_dac
xtap2o itap2o 0 0 0 0 0 vbn_tap VDD 0 tap2_dac
{tap_sources}
vclkoff clkoff 0 0
vfbp fbp 0 {vdd}
vfbn fbn 0 0

* the lane's own detector on the same output, its comparator clock stopped
{detector_line("det", "ctlep ctlen", "lfsel")}
vtonep tonep 0 0
vtonen tonen 0 0
{detector_sources(vdd, state, trim)}"""


def complex_column(data, column):
    return data[:, column] + 1j * data[:, column + 1]


def grid_response(data, column):
    """Complex response of a logarithmic AC sweep, interpolated onto the params grid in log magnitude and phase."""
    frequency = data[:, 0]
    response = complex_column(data, column)
    if frequency[0] > LOW_FREQUENCY * 1.001 or frequency[-1] < FREQUENCY_STEP * (FREQUENCY_POINTS - 1) * 0.999:
        raise CharacterisationError("AC sweep does not cover the params grid")
    if np.any(response == 0):
        raise CharacterisationError("AC response is exactly zero at some frequency")
    grid = np.arange(FREQUENCY_POINTS) * FREQUENCY_STEP
    grid[0] = LOW_FREQUENCY
    magnitude = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.abs(response))))
    phase = np.interp(np.log(grid), np.log(frequency), np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


TONE_SWEEP = f"ac dec {AC_POINTS_PER_DECADE} {0.85 * TONE_HZ:g} {1.15 * TONE_HZ:g}"
AC_SWEEP = f"ac dec {AC_POINTS_PER_DECADE} {LOW_FREQUENCY:g} {FREQUENCY_STEP * (FREQUENCY_POINTS - 1) * 1.01:g}"


# ctle, summer and operating points, with the detector awake and then asleep
def ctle_and_summer(bench):
    body = bias_lines() + receiver_lines(bench.vdd, state=TRAINING) + f"""
* pads driven around the termination's own common mode
vpadp padp vcm dc 0 ac 0.5
vpadn padn vcm dc 0 ac -0.5
{bench.code_sources("therm", THERM_NODES, 0)}
"""
    # the levels are read from the operating points that keepopinfo keeps beside the first and last ac analyses,
    # in the plot made just before each one's own, since an op of their own costs as much as a code; the
    # detector's are read awake at code 0, where it works, and the summer's in data at the top code.
    # keepopinfo is set for those two alone, because left on it slowed the deck by about 8 %.
    readings = {(TRAINING, 0): ["let ctle_cm = (v(ctlep) + v(ctlen)) / 2",
                                "let bandpass_cm = (v(xdet.bandp) + v(xdet.bandn)) / 2",
                                "let idle_level = v(xdet.vidle)", "let top_level = v(xdet.vtop)",
                                "let vr_low = v(vr_lo)", "let vr_high = v(vr_hi)",
                                "print ctle_cm bandpass_cm idle_level top_level vr_low vr_high"],
                (DATA, CTLE_CODES - 1): ["let summer_cm = (v(xeven.outp) + v(xeven.outn)) / 2", "print summer_cm"]}
    control = []
    for state in (TRAINING, DATA):
        control.append(f"alter vdetpd dc={bench.level(DETECTOR_PD[state])}")
        for code in range(CTLE_CODES):
            control.append(bench.code_alters("therm", len(THERM_NODES), thermometer(code)))
            kept = (state, code) in readings
            if kept:
                control.append("option keepopinfo")
            control += [AC_SWEEP, f"wrdata ctle_{state}_{code}.txt v(ctlep)-v(ctlen) v(xeven.outp)-v(xeven.outn)"]
            if code == CTLE_CODES // 2 and state == DATA:
                control.append("wrdata pad.txt i(vpadp)")
            if kept:
                control += ["option keepopinfo=0", "setplot previous", f"let awake_{state} = v(xdet.awake)",
                            f"let tail_{state} = v(xdet.xbandpass.nbias)", f"print awake_{state} tail_{state}",
                            *readings[state, code]]
    log = bench.run("ctle", "ctle cascade and summer, every code, detector awake and asleep, with their loads", body,
                    "\n".join(control))
    for state in (TRAINING, DATA):
        check_detector_state(state, measured(log, f"awake_{state}"), measured(log, f"tail_{state}"), bench.vdd)
    levels = {name: measured(log, name) for name in
              ("ctle_cm", "summer_cm", "bandpass_cm", "idle_level", "top_level", "vr_low", "vr_high")}
    ctle, summer = {}, {}
    for state in (TRAINING, DATA):
        ctle[state] = []
        for code in range(CTLE_CODES):
            data = bench.data(f"ctle_{state}_{code}.txt", 6)
            response = grid_response(data, 1)
            ctle[state].append(response)
            if code == CTLE_CODES // 2:
                summer[state] = grid_response(data, 4) / response
        if abs(ctle[state][0][0]) < 0.05:
            raise CharacterisationError(f"ctle DC gain {abs(ctle[state][0][0]):.3g} with the detector in its "
                                        f"{state} state is too small to be a working cascade")
    # the source sets padp 0.5 V above vcm, so the receiver draws -i(vpadp) at half the differential impedance
    current = grid_response(bench.data("pad.txt", 3), 1)
    levels["pad_impedance"] = 0.5 / -current
    return ctle, summer, levels


def check_detector_state(state, awake, tail, vdd):
    """The detector's own power-down must have taken the state that the deck claims, read on its awake line and
    on the band-pass tail bias, which the power-down clamps to ground."""
    if state == TRAINING:
        ok = awake > 0.9 * vdd and tail > 0.2
    elif state == DATA:
        ok = awake < 0.1 * vdd and tail < 0.05
    else:
        raise CharacterisationError(f"unknown detector state {state}")
    if not ok:
        raise CharacterisationError(f"detector not in its {state} state: awake {awake:.3f} V, band-pass tail "
                                    f"bias {tail:.3f} V")


# channels at the pads: the channel package's line with its ladder branches, into the receiver's own
# measured pad impedance, one side of the balanced pair
def channels(impedance):
    from channel import line
    frequency = np.arange(FREQUENCY_POINTS) * FREQUENCY_STEP
    frequency[0] = LOW_FREQUENCY
    responses = {}
    for loss in CHANNELS_DB:
        length = line.length_for(loss)
        middle = line.line_abcd(frequency, length, line.branch_impedance, line.branch_admittance)
        (a, b), (c, d) = line.channel_abcd(frequency, length, middle)
        responses[str(loss)] = impedance / (a * impedance + b + SOURCE_RESISTANCE * (c * impedance + d))
    # one-pole high-pass of the coupling capacitor into the source, the line and the termination
    resistance = SOURCE_RESISTANCE + line.RESISTANCE_DC * line.length_for(max(CHANNELS_DB)) + impedance[0].real
    return responses, line.COUPLING_CAPACITANCE * resistance


# summer tap weights and steps
def summer_tap(bench, levels):
    """Compression, the first tap's weight at every code and the second tap's at every magnitude of each sign,
    with the settling of each tap at its top code."""
    taps = [f"tap{i}" for i in range(5)]
    taps2 = [f"tq{i}" for i in range(5)]
    half = COMPRESSION_SPAN / 2
    ramp_end = SETTLE + COMPRESSION_RAMP
    start = ramp_end + SETTLE

    def body(pads, tap_sources, feedback):
        return bias_lines() + f"""
* pads around the termination's common mode, ctle at mid code
{pads}
epadn padn vcm padp vcm -1
{bench.code_sources("therm", THERM_NODES, thermometer(CTLE_CODES // 2))}
xterm padp padn vcm cmfast VDD 0 rx_term
vcmfast cmfast 0 0
xstage1 padp padn midp midn {THERM_PORTS} vbn_ctle VDD 0 ctle_stage
xstage2 midp midn ctlep ctlen {THERM_PORTS} vbn_ctle VDD 0 ctle_stage
xhalf ctlep ctlen fbp fbn clkoff vr_lo vr_lo vbn_sum itap itap2 tqs q qb e eb VDD 0 dfe_half
xtap itap {" ".join(taps)} vbn_tap VDD 0 tap_dac
xtap2 itap2 {" ".join(taps2)} vbn_tap VDD 0 tap2_dac
{tap_sources}
vclkoff clkoff 0 0
{feedback}
"""

    # the slicer is stopped, so its held decision is set from outside: d high on the second tap's pair
    held_high = f"vfbp fbp 0 {bench.vdd}\nvfbn fbn 0 0\nvfq q 0 {bench.vdd}\nvfqb qb 0 0"

    # a slow pad ramp at both taps' code 0, then every first-tap code, then every second-tap magnitude with its
    # sign low and then high, the pads at rest and d high on both pairs
    sweep_codes = list(range(TAP_CODES))
    tap_codes = sweep_codes + [0] * (2 * TAP_CODES)
    tap2_codes = [0] * TAP_CODES + sweep_codes + [TAP_CODES + code for code in sweep_codes]
    pads = f"vpadp padp vcm pwl(0 {-half:g} {SETTLE:g} {-half:g} {ramp_end:g} {half:g} {ramp_end + 1e-9:g} 0)"
    stop = start + len(tap_codes) * CODE_HOLD
    sources = "\n".join([bench.code_steps("tap", taps, tap_codes, CODE_HOLD, start),
                         bench.code_steps("tqb", taps2 + ["tqs"], tap2_codes, CODE_HOLD, start)])
    bench.run("tap", "summer compression and both taps' weights at every code", body(pads, sources, held_high),
              f"tran 1n {stop:g}\nwrdata tap.txt v(padp)-v(vcm) v(xhalf.outp)-v(xhalf.outn)")
    data = bench.data("tap.txt", 4)
    t, pad, output = data[:, 0], data[:, 1], data[:, 3]
    ramp = (t > SETTLE) & (t < ramp_end)
    if ramp.sum() < COMPRESSION_POINTS or np.any(np.diff(pad[ramp]) <= 0):
        raise CharacterisationError("tap: the pad ramp is missing or not rising in the transient")
    sweep = np.linspace(-half, half, COMPRESSION_POINTS)
    compression = compression_table(np.column_stack([sweep, np.interp(sweep, pad[ramp], output[ramp])]))
    ends = start + (np.arange(len(tap_codes)) + 1) * CODE_HOLD - SAMPLE_BEFORE
    held = np.interp(ends, t, output)
    earlier = np.interp(ends - SETTLE_CHECK, t, output)
    if np.max(np.abs(held - earlier)) * 1000 > SETTLE_LIMIT_MV:
        raise CharacterisationError(f"tap: the output still moves by {np.max(np.abs(held - earlier)) * 1000:.2f} mV "
                                    f"at the end of a code")
    first, low, high = (held[k * TAP_CODES:(k + 1) * TAP_CODES] for k in range(3))
    weights = tap_weights(first, 1, "tap")
    weights2 = tap_weights(low, 1, "tap2 with sign low")
    weights2_negative = tap_weights(high, -1, "tap2 with sign high")

    launch = 0.5e-9
    rising_edge = f"pwl(0 0 {launch:g} 0 {launch + TAP_STEP_EDGE:g} {bench.vdd})"
    falling_edge = f"pwl(0 {bench.vdd} {launch:g} {bench.vdd} {launch + TAP_STEP_EDGE:g} 0)"
    timing = []
    for name, tap_code, tap2_code, feedback in (
            ("tap_step", TAP_CODES - 1, 0,
             f"vfbp fbp 0 {rising_edge}\nvfbn fbn 0 {falling_edge}\nvfq q 0 {bench.vdd}\nvfqb qb 0 0"),
            ("tap2_step", 0, TAP_CODES - 1,
             f"vfbp fbp 0 {bench.vdd}\nvfbn fbn 0 0\nvfq q 0 {rising_edge}\nvfqb qb 0 {falling_edge}")):
        sources = "\n".join([bench.code_sources("tap", taps, tap_code),
                             bench.code_sources("tqb", taps2 + ["tqs"], tap2_code)])
        bench.run(name, f"summer {name.replace('_', ' ')} at the top code", body("vpadp padp vcm 0", sources, feedback),
                  f"tran 2p 2n\nwrdata {name}.txt v(xhalf.outp)-v(xhalf.outn)")
        data = bench.data(f"{name}.txt", 2)
        delay, tau = step_timing(data[:, 0], data[:, 1], launch + TAP_STEP_EDGE / 2)
        timing.append((delay * 1e12, tau * 1e12))
    (delay, tau), (delay2, tau2) = timing
    return {"tap_mv": weights, "tap_delay_ps": delay, "tap_tau_ps": tau,
            "tap2_mv": weights2, "tap2_mv_negative": weights2_negative, "tap2_delay_ps": delay2,
            "tap2_tau_ps": tau2, "compression": compression}


def tap_weights(held, sign, name):
    """Weights in mV from the held summer output at every code, each from code 0, with d high. A tap of sign 1
    lowers the output and one of sign -1 raises it; a top code of the other sense fails."""
    weights = sign * (held[0] - np.asarray(held, dtype=float)) * 1000
    if not weights[-1] > 0:
        raise CharacterisationError(f"{name}: the top code moves the output {weights[-1]:+.2f} mV the wrong way")
    return [float(x) for x in weights]


def compression_table(data):
    """Summer output against its small-signal straight line, for a pad sweep through the whole chain."""
    vin = 2 * data[:, 0]
    vout = data[:, 1]
    middle = np.argmin(np.abs(vin))
    slope = (vout[middle + 1] - vout[middle - 1]) / (vin[middle + 1] - vin[middle - 1])
    if not abs(slope) > 0.05:
        raise CharacterisationError(f"summer: chain gain {slope:.3g} at the pad sweep's centre is too small")
    linear = (slope * (vin - vin[middle])) * 1000
    actual = (vout - vout[middle]) * 1000
    order = np.argsort(linear)
    return {"linear_mv": [float(f"{x:.6g}") for x in linear[order]],
            "actual_mv": [float(f"{x:.6g}") for x in actual[order]]}


def step_timing(t, v, launch):
    """Delay and time constant of a settling step: exponential from (delay) fitted through its 50 and 90 % points."""
    before = np.interp(launch, t, v)
    after = v[-1]
    swing = after - before
    if abs(swing) < 1e-4:
        raise CharacterisationError("step: the output does not move")
    progress = (v - before) / swing
    later = t > launch

    def crossing(fraction):
        index = np.nonzero(later & (progress >= fraction))[0]
        if index.size == 0:
            raise CharacterisationError(f"step: the output never reaches {fraction:.0%}")
        i = index[0]
        return t[i - 1] + (fraction - progress[i - 1]) / (progress[i] - progress[i - 1]) * (t[i] - t[i - 1])

    half, most = crossing(0.5), crossing(0.9)
    tau = (most - half) / np.log(5)
    return half - launch - tau * np.log(2), tau


# slicer and clock buffer
def slicer_and_clock(bench, levels):
    offset, hysteresis, gain = slicer_ramps(bench, levels)
    cm = levels["summer_cm"]
    vdd = bench.vdd
    lines = [bias_lines(), f"vcm cm 0 {cm}",
             f"vclk clksource 0 {clock_pulse(vdd, CLOCK_PERIOD / 2)}",
             "rclk clksource clk 50"]

    # resolution: first cycle well on the wrong side, second the overdrive beyond the switching point
    for i, overdrive in enumerate(RESOLUTION_MV):
        wrong = (offset - 0.05) / 2
        right = (offset + hysteresis + overdrive / 1000) / 2
        switch = 1.2 * CLOCK_PERIOD
        lines += [f"vrp{i} rp{i} cm pwl(0 {wrong:g} {switch:g} {wrong:g} {switch + 20e-12:g} {right:g})",
                  f"ern{i} rn{i} cm rp{i} cm -1",
                  f"xres{i} rp{i} rn{i} cm cm clk rq{i} rqb{i} VDD 0 slicer",
                  f"xresload{i} cm cm rq{i} rqb{i} rq{i} rqb{i} 0 loadp{i} loadn{i} vbn_sum loadtap{i} "
                  f"loadtap2{i} VDD 0 dfe_summer",
                  f"xrestap{i} loadtap{i} VDD VDD VDD VDD VDD vbn_tap VDD 0 tap_dac",
                  f"xrestap2{i} loadtap2{i} VDD VDD VDD VDD VDD vbn_tap VDD 0 tap2_dac"]

    # clock buffer with both slicers of each path as load
    lines += [f"vclk0 clk0source 0 {clock_pulse(vdd, CLOCK_PERIOD / 2)}",
              "rclk0 clk0source clk0 50",
              f"vclk180 clk180source 0 {clock_pulse(vdd, CLOCK_PERIOD)}",
              "rclk180 clk180source clk180 50",
              "xbuffer clk0 clk180 cke cko ckd ckdb pdoff VDD 0 clk_buf"]
    for side, clock in (("e", "cke"), ("o", "cko")):
        lines += [f"xload{side}1 cm cm cm cm {clock} lq{side}1 lqb{side}1 VDD 0 slicer",
                  f"xload{side}2 cm cm cm cm {clock} lq{side}2 lqb{side}2 VDD 0 slicer"]
    # four periods hold the decisions after the second edge and two settled edges of each buffer output
    stop = 4 * CLOCK_PERIOD
    nodes = ["clk"] + [f"rq{i} rqb{i}" for i in range(len(RESOLUTION_MV))] + ["cke", "cko"]
    vectors = " ".join(["v(clk)"] + [f"v(rq{i})-v(rqb{i})" for i in range(len(RESOLUTION_MV))] + ["v(cke)", "v(cko)"])
    bench.run("slicer", "slicer resolution and clock buffer delay", "\n".join(lines),
              f"save {' '.join(nodes)}\ntran 5p {stop:g}\nwrdata slicer.txt {vectors}")
    count = len(RESOLUTION_MV) + 3
    data = bench.data("slicer.txt", 2 * count)
    t = data[:, 0]
    column = {i: data[:, 2 * i + 1] for i in range(count)}
    clock_edges = rising(t, column[0], vdd / 2)
    if clock_edges.size < 2:
        raise CharacterisationError("slicer: the bench clock has too few edges")

    # resolution curve, from the second clock edge to the latch output's mid swing
    times = []
    for i in range(len(RESOLUTION_MV)):
        edges = rising(t, column[i + 1], 0.0)
        after = edges[edges > clock_edges[1]]
        if after.size == 0 or after[0] > clock_edges[1] + CLOCK_PERIOD / 2:
            times.append(np.nan)
        else:
            times.append((after[0] - clock_edges[1]) * 1e12)
    times = np.asarray(times)
    resolved = np.isfinite(times)
    if resolved.sum() < 3 or not resolved[-1]:
        raise CharacterisationError(f"slicer: resolves only {resolved.sum()} of {resolved.size} overdrives")

    delays = []
    for index, start in ((len(RESOLUTION_MV) + 1, CLOCK_PERIOD / 2), (len(RESOLUTION_MV) + 2, CLOCK_PERIOD)):
        edges = rising(t, column[index], vdd / 2)
        late = edges[edges > 2 * CLOCK_PERIOD]
        if late.size < 2:
            raise CharacterisationError("clock buffer: too few output edges")
        delays.append(clock_delay(late, start + CLOCK_EDGE / 2) * 1e12)
    return {"offset_mv": offset * 1000, "hysteresis_mv": hysteresis * 1000, "threshold_gain": gain,
            "clk_to_q_ps": float(times[-1]),
            "resolution": {"vin_mv": [v for v, ok in zip(RESOLUTION_MV, resolved) if ok],
                           "t_ps": [float(x) for x in times[resolved]]}}, delays


def slicer_ramps(bench, levels):
    """Offset and threshold-pair gain from slow input ramps, one step a clock cycle."""
    cm = levels["summer_cm"]
    vdd = bench.vdd
    lines = [bias_lines(), f"vcm cm 0 {cm}",
             f"vclk clksource 0 {clock_pulse(vdd, CLOCK_PERIOD / 2)}",
             "rclk clksource clk 50"]
    ramp_time = (RAMP_CYCLES + 1) * CLOCK_PERIOD
    span = OFFSET_RAMP_MV / 1000
    reference = THRESHOLD_REFERENCE_MV / 1000
    lines += [f"vop op cm pwl(0 {-span / 2:g} {CLOCK_PERIOD:g} {-span / 2:g} {ramp_time:g} {span / 2:g})",
              "eon on cm op cm -1",
              "xoffset op on cm cm clk oq oqb VDD 0 slicer",
              f"vdp dp cm pwl(0 {span / 2:g} {CLOCK_PERIOD:g} {span / 2:g} {ramp_time:g} {-span / 2:g})",
              "edn dn cm dp cm -1",
              "xoffsetdown dp dn cm cm clk dq dqb VDD 0 slicer",
              f"vtp tp cm pwl(0 {reference / 3:g} {CLOCK_PERIOD:g} {reference / 3:g} {ramp_time:g} {5 * reference / 3:g})",
              "etn tn cm tp cm -1",
              f"vthp thp cm {reference / 2:g}", f"vthn thn cm {-reference / 2:g}",
              "xthreshold tp tn thp thn clk tq tqb VDD 0 slicer"]

    # only each cycle's decision is read, so the step may be twice as coarse as the resolution deck's
    stop = ramp_time + CLOCK_PERIOD
    bench.run("ramps", "slicer offset and threshold gain", "\n".join(lines),
              f"save clk oq oqb tq tqb dq dqb\ntran 10p {stop:g}\n"
              f"wrdata ramps.txt v(clk) v(oq)-v(oqb) v(tq)-v(tqb) v(dq)-v(dqb)")
    data = bench.data("ramps.txt", 8)
    t = data[:, 0]
    clock_edges = rising(t, data[:, 1], vdd / 2)
    if clock_edges.size < RAMP_CYCLES + 1:
        raise CharacterisationError("slicer ramps: the bench clock has too few edges")

    # ramps read at the end of every evaluation half
    def read(values, first):
        instants = clock_edges[first:first + RAMP_CYCLES] + CLOCK_PERIOD / 2 - CLOCK_EDGE
        return np.interp(instants, t, values) > 0, instants

    offset_decisions, instants = read(data[:, 3], 1)
    offset_input = np.interp(instants - CLOCK_PERIOD / 2, [CLOCK_PERIOD, ramp_time], [-span, span])
    rising_flip = flip_point(offset_input, offset_decisions, "offset")
    down_decisions, _ = read(data[:, 7], 1)
    falling_flip = -flip_point(offset_input, ~down_decisions, "offset")
    offset = (rising_flip + falling_flip) / 2
    hysteresis = (rising_flip - falling_flip) / 2
    threshold_decisions, instants = read(data[:, 5], 1)
    threshold_input = np.interp(instants - CLOCK_PERIOD / 2, [CLOCK_PERIOD, ramp_time],
                                [2 * reference / 3, 10 * reference / 3])
    gain = (flip_point(threshold_input, threshold_decisions, "threshold") - offset - hysteresis) / reference
    return offset, hysteresis, gain


def clock_delay(edges, source):
    """Median delay of output edges after the source's mid-swing, folded into -0.1 .. 0.9 of a period."""
    folded = (np.asarray(edges) - source + 0.1 * CLOCK_PERIOD) % CLOCK_PERIOD - 0.1 * CLOCK_PERIOD
    return float(np.median(folded))


def clock_pulse(vdd, delay):
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return f"pulse(0 {vdd} {delay:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:g} {CLOCK_PERIOD:g})"


def rising(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def flip_point(inputs, decisions, name):
    """Input where a rising ramp's decisions turn from 0 to 1 for good."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions[0] or not decisions[-1]:
        raise CharacterisationError(f"slicer {name}: the ramp does not cross the decision point")
    last_zero = np.nonzero(~decisions)[0][-1]
    return float((inputs[last_zero] + inputs[last_zero + 1]) / 2)


# noise and jitter, every deck on the Sparse solver, since ngspice's .noise fails under KLU
NOISE_LOW = 1e6
NOISE_HIGH = 20e9
CLOCK_NOISE_HIGH = 100e9
SLICER_NOISE_HIGH = 1e12
NOISE_POINTS_PER_DECADE = 10
# the slicer's integrating nodes are held near the supply by noiseless pull-ups, so its noise is read with the
# input pair saturated as it is while it integrates (400 ohm moved the figure by 4 % at tt)
SLICER_HOLD = 200.0
SLICER_STOP = 1.0e-9
# a coarse sweep brackets the trip point and the fine grid is swept inside the bracket alone, which reads the
# same two points as a fine sweep of the whole range; at ff_cold every point of a sweep ends in gmin stepping
TRIP_SWEEP = (0.6, 1.1, 0.02)
TRIP_COARSE_STEP = 0.1
CLOCK_STOP = 1.6e-9
# each stage of the slicer clock chains, from the bench pin to the slicer clock; the edge that raises the
# slicer clock falls at the outputs of the first and third stages
CLOCK_CHAINS = {"e": ("clk0", ("xbuffer.ne1", "xbuffer.ne2", "xbuffer.ne3", "cke")),
                "o": ("clk180", ("xbuffer.no1", "xbuffer.no2", "xbuffer.no3", "cko"))}


def noise_sweep(high):
    """A decade sweep from NOISE_LOW with one point at or beyond high, since it stops short of an end between
    its points."""
    return f"dec {NOISE_POINTS_PER_DECADE} {NOISE_LOW:g} {high * 10 ** (1.001 / NOISE_POINTS_PER_DECADE):.4g}"


def spectrum_plot(analysis):
    """ngspice names the plots of the n-th noise analysis of a run noise(2n-1), the density, and noise(2n)."""
    return f"noise{2 * analysis + 1}"


def band_power(frequency, density, low, high):
    """Integral of a one-sided noise density (V/sqrt(Hz)) from low to high, as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.size != power.size or frequency.size < 2:
        raise CharacterisationError("noise: the density needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(power)) and np.all(power > 0) and np.all(np.diff(frequency) > 0)):
        raise CharacterisationError("noise: the density must be positive and finite on rising frequencies")
    # a sweep's end points carry rounding in the last digits
    if not (frequency[0] <= low * (1 + 1e-6) and low < high <= frequency[-1] * (1 + 1e-6)):
        raise CharacterisationError(f"noise: the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not "
                                    f"cover {low:.3g} to {high:.3g} Hz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    log_f, log_p = np.log(frequency), np.log(power)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[np.log(low)], log_f[inside], [np.log(high)]])
    levels = np.interp(points, log_f, log_p)
    span = np.diff(points)
    exponent = np.diff(levels) / span + 1
    # a 1/f segment integrates to a logarithm
    flicker = np.abs(exponent) < 1e-9
    safe = np.where(flicker, 1.0, exponent)
    growth = np.where(flicker, span, np.expm1(safe * span) / safe)
    return float(np.sum(np.exp(levels[:-1] + points[:-1]) * growth))


def rms_mv(frequency, density, low, high):
    return np.sqrt(band_power(frequency, density, low, high)) * 1000


def receiver_noise(bench, newton=True):
    """Noise at the summer output at every CTLE code, and at the CTLE output at mid code, detector asleep."""
    from channel import line
    body = bias_lines() + receiver_lines(bench.vdd, state=DATA) + f"""
* the line seen from each pad: its impedance behind the coupling capacitor, pad capacitance at the die
vline linep 0 dc 0 ac 1
rlinep linep couplep {line.IMPEDANCE:g}
ccouplep couplep padp {line.COUPLING_CAPACITANCE:g}
cpadp padp 0 {line.PAD_CAPACITANCE:g}
rlinen linen 0 {line.IMPEDANCE:g}
ccouplen linen padn {line.COUPLING_CAPACITANCE:g}
cpadn padn 0 {line.PAD_CAPACITANCE:g}
{bench.code_sources("therm", THERM_NODES, 0)}
"""
    control = ["option sparse"]
    for code in range(CTLE_CODES):
        control += [bench.code_alters("therm", len(THERM_NODES), thermometer(code)),
                    f"noise v(xeven.outp,xeven.outn) vline {noise_sweep(NOISE_HIGH)}",
                    f"wrdata noise_summer_{code}.txt {spectrum_plot(code)}.onoise_spectrum"]
    middle = CTLE_CODES // 2
    control += [bench.code_alters("therm", len(THERM_NODES), thermometer(middle)),
                f"noise v(ctlep,ctlen) vline {noise_sweep(NOISE_HIGH)}",
                f"wrdata noise_ctle.txt {spectrum_plot(CTLE_CODES)}.onoise_spectrum"]
    bench.run("noise", "receiver noise at the summer output, every code, detector asleep, pads on the line",
              body, "\n".join(control), newton=newton)

    def read(name):
        data = bench.data(name, 2)
        return rms_mv(data[:, 0], data[:, 1], NOISE_LOW, NOISE_HIGH)

    return [read(f"noise_summer_{code}.txt") for code in range(CTLE_CODES)], read("noise_ctle.txt")


def slicer_noise(bench, levels):
    """Input-referred noise of the slicer over the noise bandwidth of its integration time.

    The integration time runs from the clock's mid-swing to the point where the latch outputs have fallen by
    one PMOS threshold and regeneration takes over. A boxcar of that length has a noise bandwidth of
    1 / (2 T). The third value is false where any operating point of the deck needed gmin stepping."""
    vdd = bench.vdd
    body = bias_lines() + f"""
vcm cm 0 {levels["summer_cm"]:.6g}
vinp inp cm dc 0 ac 1
einn inn cm inp cm -1
vclk clksource 0 {clock_pulse(vdd, CLOCK_PERIOD / 2)}
rclk clksource clk 50 noisy=0
xs inp inn cm cm clk q qb VDD 0 slicer
xload cm cm q qb q qb 0 loadp loadn vbn_sum loadtap loadtap2 VDD 0 dfe_summer
xloadtap loadtap VDD VDD VDD VDD VDD vbn_tap VDD 0 tap_dac
xloadtap2 loadtap2 VDD VDD VDD VDD VDD vbn_tap VDD 0 tap2_dac
rholdp VDD xs.dp 1e12 noisy=0
rholdn VDD xs.dm 1e12 noisy=0
"""
    control = ["option sparse", f"tran 1p {SLICER_STOP:g}",
               "wrdata slicer_edge.txt v(clk) v(xs.outp)+v(xs.outm)",
               f"alter vclk dc={vdd:g}", f"alter rholdp {SLICER_HOLD:g}", f"alter rholdn {SLICER_HOLD:g}", "op",
               "let latch_vth = abs(@m.xs.xlatchpm.msky130_fd_pr__pfet_01v8[vth])",
               "let hold_level = (v(xs.dp) + v(xs.dm)) / 2", "print latch_vth hold_level",
               f"noise v(xs.dp,xs.dm) vinp {noise_sweep(SLICER_NOISE_HIGH)}",
               f"wrdata slicer_noise.txt {spectrum_plot(0)}.inoise_spectrum"]
    log = bench.run("slicer_noise", "slicer noise in its evaluation phase and its integration time", body,
                    "\n".join(control), newton=True)
    threshold = measured(log, "latch_vth")
    hold = measured(log, "hold_level")
    if not 0.5 * vdd < hold < vdd:
        raise CharacterisationError(f"slicer noise: the held drains sit at {hold:.3f} V, outside the integration "
                                    f"phase")
    edge = bench.data("slicer_edge.txt", 4)
    integration = integration_time(edge[:, 0], edge[:, 1], edge[:, 3] / 2, vdd, threshold)
    data = bench.data("slicer_noise.txt", 2)
    # vinp drives half of the differential input
    direct = "gmin stepping" not in log
    return rms_mv(data[:, 0], 2 * data[:, 1], NOISE_LOW, 1 / (2 * integration)), integration, direct


def integration_time(t, clock, outputs, vdd, threshold):
    """From the clock's first rising mid-swing to the latch outputs' common mode falling by threshold."""
    edges = rising(t, clock, vdd / 2)
    if edges.size == 0:
        raise CharacterisationError("slicer noise: the clock never rises")
    after = (t > edges[0]) & (outputs < vdd - threshold)
    if not after.any():
        raise CharacterisationError("slicer noise: the latch outputs never fall by a threshold after the clock")
    i = np.nonzero(after)[0][0]
    level = vdd - threshold
    end = t[i - 1] + (level - outputs[i - 1]) / (outputs[i] - outputs[i - 1]) * (t[i] - t[i - 1])
    return float(end - edges[0])


def crossing_slope(t, v, level, rising_edge, after=0.0):
    """Magnitude of the slope at the first crossing of level in the given direction after a time."""
    above = v > level
    if rising_edge:
        index = np.nonzero(~above[:-1] & above[1:] & (t[1:] > after))[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:] & (t[1:] > after))[0]
    if index.size == 0:
        raise CharacterisationError(f"clock jitter: no {'rising' if rising_edge else 'falling'} crossing of "
                                    f"{level:.3g} V after {after * 1e12:.0f} ps")
    i = index[0]
    return float(abs(v[i + 1] - v[i]) / (t[i + 1] - t[i]))


def chain_jitter(noise_mv, slopes):
    """Timing noise of a chain of stages, each stage's output noise over its own slope, added in power."""
    noise_mv = np.asarray(noise_mv, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if noise_mv.shape != slopes.shape or noise_mv.size == 0:
        raise CharacterisationError("clock jitter: one noise and one slope are needed for each stage")
    if not (np.all(np.isfinite(noise_mv)) and np.all(noise_mv >= 0) and np.all(slopes > 0)):
        raise CharacterisationError("clock jitter: noise must be finite and slopes positive")
    # mV over V/s is 1e-3 s, so 1e9 ps
    return float(np.sqrt(np.sum((noise_mv / slopes) ** 2)) * 1e9)


def trip_search(source, output, level, name):
    """Control lines that leave in trip_NAME the source value at which the output crosses level, interpolated
    on the TRIP_SWEEP grid between its two points around the crossing."""
    low, high, step = TRIP_SWEEP
    coarse = TRIP_COARSE_STEP
    # each sweep starts a step early, because meas misreads a crossing in the first interval of a sweep
    return [f"dc {source} {low - coarse:g} {high:g} {coarse:g}",
            f"meas dc bracket_{name} when v({output})={level:g}",
            f"let from_{name} = {low:g} + {coarse:g} * floor((bracket_{name} - {low:g}) / {coarse:g}) - {step:g}",
            f"let to_{name} = from_{name} + {coarse + step:g}",
            f"dc {source} $&from_{name} $&to_{name} {step:g}",
            f"meas dc trip_{name} when v({output})={level:g}"]


def clock_jitter(bench, levels):
    """Random jitter of ck_e and ck_o: each stage of clk_buf's slicer clock chain at its own trip point in turn."""
    vdd = bench.vdd
    # no bias block, since neither clk_buf nor the slicers take one, and at ss_hot every operating point of
    # a deck with it went to gmin stepping
    lines = ["vpdoff pdoff 0 0", f"vcm cm 0 {levels['summer_cm']:.6g}",
             f"vclk0 clk0source 0 {clock_pulse(vdd, CLOCK_PERIOD / 2)}", "rclk0 clk0source clk0 50 noisy=0",
             f"vclk180 clk180source 0 {clock_pulse(vdd, CLOCK_PERIOD)}", "rclk180 clk180source clk180 50 noisy=0",
             "xbuffer clk0 clk180 cke cko ckd ckdb pdoff VDD 0 clk_buf"]
    # an inner stage's input is held by its own source through a resistor altered from open to a short
    for side, (_, nodes) in CLOCK_CHAINS.items():
        for i, node in enumerate(nodes[:-1]):
            lines += [f"vforce{side}{i} force{side}{i} 0 0", f"rforce{side}{i} force{side}{i} {node} 1e12 noisy=0"]
    for side, clock in (("e", "cke"), ("o", "cko")):
        lines += [f"xload{side}1 cm cm cm cm {clock} lq{side}1 lqb{side}1 VDD 0 slicer",
                  f"xload{side}2 cm cm cm cm {clock} lq{side}2 lqb{side}2 VDD 0 slicer"]
    probes = [node for _, nodes in CLOCK_CHAINS.values() for node in nodes]
    control = ["option sparse", f"tran 2p {CLOCK_STOP:g}",
               f"wrdata clock_edges.txt {' '.join(f'v({node})' for node in probes)}",
               "alter vclk0 dc=0", "alter vclk180 dc=0"]
    for side, (pin, nodes) in CLOCK_CHAINS.items():
        sources = [f"v{pin}"] + [f"vforce{side}{i}" for i in range(len(nodes) - 1)]
        for i, (source, output) in enumerate(zip(sources, nodes)):
            if i:
                control.append(f"alter rforce{side}{i - 1} 1m")
            name = f"{side}{i}"
            control += trip_search(source, output, vdd / 2, name)
            control += [f"alter {source} dc = $&trip_{name}", f"alter {source} acmag=1",
                        f"noise v({output}) {source} {noise_sweep(CLOCK_NOISE_HIGH)}",
                        "setplot previous", f"wrdata clock_noise_{name}.txt onoise_spectrum",
                        f"alter {source} acmag=0", f"alter {source} dc=0"]
            if i:
                control.append(f"alter rforce{side}{i - 1} 1e12")
    log = bench.run("clock_noise", "slicer clock chains, each stage at its trip point, and their edges",
                    "\n".join(lines), "\n".join(control), newton=True)
    edges = bench.data("clock_edges.txt", 2 * len(probes))
    t = edges[:, 0]
    wave = {node: edges[:, 2 * k + 1] for k, node in enumerate(probes)}
    result = {}
    for side, (pin, nodes) in CLOCK_CHAINS.items():
        start = CLOCK_PERIOD / 2 if pin == "clk0" else CLOCK_PERIOD
        noise_mv, slopes = [], []
        for i, node in enumerate(nodes):
            measured(log, f"trip_{side}{i}")
            data = bench.data(f"clock_noise_{side}{i}.txt", 2)
            noise_mv.append(rms_mv(data[:, 0], data[:, 1], NOISE_LOW, CLOCK_NOISE_HIGH))
            slopes.append(crossing_slope(t, wave[node], vdd / 2, (len(nodes) - 1 - i) % 2 == 0, start))
        result[side] = {"jitter_ps": chain_jitter(noise_mv, slopes), "stage_noise_mv": noise_mv,
                        "stage_slope_v_per_ps": [slope * 1e-12 for slope in slopes]}
    return result


def noise_and_jitter(bench, levels):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.process_time()
    # Newton's method solves every operating point of the slicer and receiver decks at tt and none at ff_cold,
    # ss_hot or ss_cold, where each failed attempt costs more than the gmin stepping after it, so the receiver
    # deck skips Newton where the slicer's small deck needed gmin stepping
    slicer, integration, direct = slicer_noise(bench, levels)
    summer, ctle = receiver_noise(bench, newton=direct)
    clocks = clock_jitter(bench, levels)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - started + after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)
    return {"summer_mv": summer, "ctle_mid_mv": ctle, "band_hz": [NOISE_LOW, NOISE_HIGH],
            "slicer_mv": slicer, "slicer_integration_ps": integration * 1e12,
            "jitter_e_ps": clocks["e"]["jitter_ps"], "jitter_o_ps": clocks["o"]["jitter_ps"],
            "clock_stages": {side: {key: value for key, value in clocks[side].items() if key != "jitter_ps"}
                             for side in clocks},
            "cpu_s": round(cpu, 1)}


# dLev dac
def dlev_levels(bench):
    dlev_nodes = [f"d{i}" for i in range(8)]
    body = bias_lines() + f"""
xdlev {" ".join(dlev_nodes)} vr_lo vr_hi dlev VDD 0 vdac
{bench.code_sources("d", dlev_nodes, 0)}
"""
    control = []
    for code in range(DLEV_CODES):
        full = sum(1 << position for i, position in enumerate(DLEV_BITS) if (code >> i) & 1)
        control += [bench.code_alters("d", 8, full), "op", f"let dlev_{code} = v(dlev) - v(vr_lo)",
                    f"print dlev_{code}"]
    log = bench.run("dlev", "dLev dac at every code", body, "\n".join(control))
    return [measured(log, f"dlev_{c}") * 1000 for c in range(DLEV_CODES)]


# detector: responses to the squarer gates at every trim, tone, integrator, threshold dacs and squarers, all read
# on one instance of the lane's detector awake, whose select lines and sources change between analyses, because
# each further instance in a deck costs more ngspice set-up time than the last.
# det_power AC-couples its squarer gates, so every response is read at the gates (glowp/glown, gbandp/gbandn)
# and the squarer is measured with sines, never at DC.
def detector(bench, levels):
    vdd = bench.vdd
    body = bias_lines() + detector_sources(vdd, trim=SQUARER_TRIM) + f"""
vcm cm 0 {levels["ctle_cm"]:.6g}
vinp inp cm dc 0 ac 0.5 0 sin(0 0 {TONE_HZ:g})
vinn inn cm dc 0 ac 0.5 180 sin(0 0 {TONE_HZ:g})
* clock pins around mid-supply through the bench's 50 ohm
vtoneacp tonesp 0 dc {vdd / 2:.4g} ac 0 0
vtoneacn tonesn 0 dc {vdd / 2:.4g} ac 0 180
rtonep tonesp tonep 50
rtonen tonesn tonen 50
{detector_line("det", "inp inn", "lfsel")}
"""
    control = []
    for code in THRESHOLD_PROBES:
        control += [bench.code_alters("high", 8, code), bench.code_alters("low", 8, code), "op",
                    f"let thr_hi_{code} = v(xdet.thr_hi) - v(xdet.vidle)",
                    f"let thr_lo_{code} = v(xdet.thr_lo) - v(xdet.vidle)", f"print thr_hi_{code} thr_lo_{code}"]
        if code == THRESHOLD_PROBES[0]:
            control += ["let awake = v(xdet.awake)", "let tail = v(xdet.xbandpass.nbias)", "print awake tail"]
    control += [bench.code_alters("high", 8, 0), bench.code_alters("low", 8, 0)]

    # band-pass with the band selected, low-pass with the low band selected, tone with tsel set
    for trim in range(TRIM_CODES):
        control += [bench.code_alters("trim", 4, trim),
                    AC_SWEEP, f"wrdata band_{trim}.txt v(xdet.xpower.gbandp)-v(xdet.xpower.gbandn)",
                    f"alter vlfsel dc={vdd}", AC_SWEEP, f"wrdata low_{trim}.txt v(xdet.xpower.glowp)-v(xdet.xpower.glown)",
                    "alter vlfsel dc=0", f"alter vtsel dc={vdd}", "alter vinp acmag=0", "alter vinn acmag=0",
                    "alter vtoneacp acmag=0.5", "alter vtoneacn acmag=0.5",
                    TONE_SWEEP, f"wrdata tone_{trim}.txt v(xdet.xpower.gbandp)-v(xdet.xpower.gbandn)",
                    "alter vtsel dc=0", "alter vinp acmag=0.5", "alter vinn acmag=0.5",
                    "alter vtoneacp acmag=0", "alter vtoneacn acmag=0"]
    # the integrator is read on a common-mode drive, which moves the squarer node
    control += [bench.code_alters("trim", 4, SQUARER_TRIM), "alter vinn acphase=0", "ac dec 20 1e5 1e10",
                "wrdata integrator.txt v(xdet.vint)/v(xdet.xpower.square)"]

    # squarers under sines, the band one at the tone and the low one at SQUARER_HZ with the low band selected
    nodes = ["xdet.vint", "xdet.vidle", "xdet.xpower.gbandp", "xdet.xpower.gbandn", "xdet.xpower.glowp",
             "xdet.xpower.glown"]
    control.append(f"save {' '.join(f'v({node})' for node in nodes)}")
    for band, select, gate, frequency in SQUARER_BANDS:
        step = 1 / (frequency * SQUARER_STEPS)
        control.append(f"alter vlfsel dc={select * vdd:g}")
        for i, amplitude in enumerate(SQUARER_MV):
            drive = amplitude / 2000 / SQUARER_GAIN[band]
            control += [f"alter @vinp[sin] = [ 0 {drive:.6g} {frequency:g} ]",
                        f"alter @vinn[sin] = [ 0 {-drive:.6g} {frequency:g} ]",
                        f"tran {step:.6g} {SQUARER_TIME[band]:.6g}",
                        f"wrdata squarer_{band}_{i}.txt v(xdet.vint)-v(xdet.vidle) "
                        f"v(xdet.xpower.{gate}p)-v(xdet.xpower.{gate}n)"]
    log = bench.run("detector", "detector at the squarer gates at every trim, integrator, threshold dacs and squarers",
                    body, "\n".join(control))
    check_detector_state(TRAINING, measured(log, "awake"), measured(log, "tail"), vdd)

    bandpass, lowpass, tone_response = [], [], []
    for trim in range(TRIM_CODES):
        bandpass.append(grid_response(bench.data(f"band_{trim}.txt", 3), 1))
        lowpass.append(grid_response(bench.data(f"low_{trim}.txt", 3), 1))
        tone_response.append(magnitude_at(bench.data(f"tone_{trim}.txt", 3), 1, TONE_HZ))
    integrator = bench.data("integrator.txt", 3)
    tau = integrator_tau(integrator[:, 0], complex_column(integrator, 1))
    vdac_gain, vdac_offset = threshold_fit(log, levels)
    curves = {}
    for band, _, _, frequency in SQUARER_BANDS:
        levels_mv, gates_mv = [], []
        for i in range(len(SQUARER_MV)):
            data = bench.data(f"squarer_{band}_{i}.txt", 4)
            levels_mv.append(settled_level(data[:, 0], data[:, 1], 1 / frequency) * 1000)
            gates_mv.append(sine_amplitude(data[:, 0], data[:, 3], frequency, SQUARER_WINDOW) * 1000)
        curves[f"squarer_{band}"] = squarer_table(np.asarray(gates_mv), np.asarray(levels_mv))
    # fundamental of the rail-to-rail clock pair, 2 VDD differential with 50 ps edges
    fundamental = 4 / np.pi * vdd * np.sinc(TONE_HZ * CLOCK_EDGE)
    tone = [float(response * fundamental * 1000) for response in tone_response]
    return {"bandpass": bandpass, "lowpass": lowpass, "tone_mv": tone, "tau_ns": tau * 1e9,
            "vdac_gain": vdac_gain, "vdac_offset_mv": vdac_offset, **curves}


# thr_hi steps through the first trials of a successive approximation with thr_lo held at mid code, as det_cal
# writes them, on the lane's detector awake with its inputs at the ctle common mode and the comparator clock
# stopped. the logic's flops move the code lines up to 1 ns after a word clock edge, so the decisions after a
# write fall 9 ns and 19 ns after the step, and det_cal's first vote carries the second.
THRESHOLD_TRIALS = (128, 64, 96, 80)
THRESHOLD_HOLD = 100e-9
THRESHOLD_VOTE = 2 * 8 * CLOCK_PERIOD - CODE_DELAY_PS * 1e-12
THRESHOLD_SETTLED = 20e-9


def threshold_settling(bench, levels):
    high = [f"high{i}" for i in range(8)]
    low = [f"low{i}" for i in range(8)]
    sources = "\n".join(line for line in detector_sources(bench.vdd).splitlines()
                         if not line.startswith(("vhigh", "vlow")))
    body = bias_lines() + sources + f"""
vcm cm 0 {levels["ctle_cm"]:.6g}
rinp cm inp 300
rinn cm inn 300
vtonep tonep 0 {bench.vdd / 2:.4g}
vtonen tonen 0 {bench.vdd / 2:.4g}
{bench.code_steps("high", high, THRESHOLD_TRIALS, THRESHOLD_HOLD)}
{bench.code_sources("low", low, 128)}
{detector_line("det", "inp inn", "lfsel")}
"""
    end = THRESHOLD_HOLD * len(THRESHOLD_TRIALS)
    control = ["save v(xdet.thr_hi) v(xdet.vidle) v(xdet.vtop)", f"tran 50p {end:.6g}", "linearize",
               "wrdata threshold.txt v(xdet.thr_hi) v(xdet.vidle) v(xdet.vtop)"]
    bench.run("threshold", "thr_hi through successive approximation trials", body, "\n".join(control))
    data = bench.data("threshold.txt", 6)
    return line_settling(data[:, 0], data[:, 1], data[:, 3], data[:, 5])


def line_settling(time, line, vidle, vtop):
    """Worst distance of the threshold line from its settled level at the decision that det_cal's first vote
    carries after each trial, in codes of vtop - vidle, and the time constant of one pole that leaves that
    distance after the largest trial step of 64 codes.

    Each trial's settled level is the mean over the last THRESHOLD_SETTLED of its hold, and its step is taken from
    the previous trial's settled level.
    """
    time, line, vidle, vtop = (np.asarray(values, dtype=float) for values in (time, line, vidle, vtop))
    if line.ndim != 1 or not (time.shape == line.shape == vidle.shape == vtop.shape):
        raise CharacterisationError("threshold: the record's columns differ in length")
    if not np.all(np.isfinite(line)) or np.any(np.diff(time) <= 0):
        raise CharacterisationError("threshold: the record is not finite or its time does not rise")
    if time[0] > 0 or time[-1] < THRESHOLD_HOLD * len(THRESHOLD_TRIALS) * (1 - 1e-6):
        raise CharacterisationError("threshold: the record does not cover every trial")
    lsb = float(np.mean(vtop - vidle)) / 256
    if not lsb > 0:
        raise CharacterisationError("threshold: vtop is not above vidle")
    settled = []
    for k in range(len(THRESHOLD_TRIALS)):
        end = (k + 1) * THRESHOLD_HOLD
        window = (time >= end - THRESHOLD_SETTLED) & (time <= end)
        if np.count_nonzero(window) < 8:
            raise CharacterisationError("threshold: too few samples where a trial has settled")
        settled.append(float(np.mean(line[window])))
    residual = 0.0
    for k in range(1, len(THRESHOLD_TRIALS)):
        step = abs(settled[k] - settled[k - 1])
        expected = abs(THRESHOLD_TRIALS[k] - THRESHOLD_TRIALS[k - 1]) * lsb
        if not 0.5 * expected < step < 2 * expected:
            raise CharacterisationError(f"threshold: trial {THRESHOLD_TRIALS[k]} moved the line by {step / lsb:.1f} "
                                        f"codes, not {expected / lsb:.0f}")
        distance = abs(float(np.interp(k * THRESHOLD_HOLD + THRESHOLD_VOTE, time, line)) - settled[k])
        if distance >= step:
            raise CharacterisationError(f"threshold: the line has not moved by the vote after trial "
                                        f"{THRESHOLD_TRIALS[k]}")
        residual = max(residual, distance / lsb)
    # a distance below a thousandth of a code is taken as that, so the time constant stays finite
    if residual >= 64:
        raise CharacterisationError(f"threshold: {residual:.1f} codes from the settled level at the vote")
    tau = THRESHOLD_VOTE / np.log(64 / max(residual, 1e-3))
    return {"threshold_tau_ns": float(tau * 1e9), "threshold_residual_codes": float(residual)}


# rx_seq wakes the lane's bias and detector for a training from power-up by letting pd and det_pd fall together
# after the wake edge, det_cal raises tsel on the next edge, with the trim at its reset code 8, and on the edge
# TRAIN_WAKE_WORDS + 1 after the wake edge it starts the calibration and moves the trim to 0. trim 0 is read from
# the word after the settle count (48 at reset) for eight decisions of LATENCY + TONE_VOTES words each. Every
# line moves CODE_DELAY_PS after its edge. The deck's inputs sit at the ctle common mode, the clock pair is
# driven rail to rail through the bench's 50 ohm, both thresholds hold code 128 and the comparator clock is
# stopped.
TRAIN_WAKE_WORDS = 96
TONE_SETTLE_WORDS = 48
TONE_READ_WORDS = 8 * (4 + 1)
WORD = 8 * CLOCK_PERIOD
WAKE_EDGE = 19e-9
TONE_EDGE = WAKE_EDGE + WORD
CALIBRATION_EDGE = WAKE_EDGE + (TRAIN_WAKE_WORDS + 1) * WORD
# words after the calibration's first edge
SWITCH_READ = (TONE_SETTLE_WORDS + 1, TONE_SETTLE_WORDS + 1 + TONE_READ_WORDS)
SWITCH_SETTLED = (120, 140)
SWITCH_STEP = 50e-12


def moving(edge, before, after):
    at = edge + CODE_DELAY_PS * 1e-12
    return f"pwl(0 {before:g} {at:.6g} {before:g} {at + CODE_EDGE:.6g} {after:g})"


def tone_switch(bench, levels, tau_ns):
    vdd = bench.vdd
    sources = "\n".join(line for line in detector_sources(vdd, trim=0).splitlines()
                        if not line.startswith(("vdetpd", "vtsel", "vtrim", "vhigh7", "vlow7")))
    wake = moving(WAKE_EDGE, vdd, 0)
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    body = bias_lines().replace("vpdoff pdoff 0 0", f"vpdoff pdoff 0 {wake}") + sources + f"""
vdetpd detpd 0 {wake}
vtsel tsel 0 {moving(TONE_EDGE, 0, vdd)}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {moving(CALIBRATION_EDGE, vdd, 0)}
vhigh7 high7 0 {vdd:g}
vlow7 low7 0 {vdd:g}
vcm cm 0 {levels["ctle_cm"]:.6g}
rinp cm inp 300
rinn cm inn 300
vclockp clockp 0 pulse(0 {vdd:g} 0 {CLOCK_EDGE:g} {CLOCK_EDGE:g} {half:.6g} {CLOCK_PERIOD:g})
vclockn clockn 0 pulse({vdd:g} 0 0 {CLOCK_EDGE:g} {CLOCK_EDGE:g} {half:.6g} {CLOCK_PERIOD:g})
rtonep clockp tonep 50
rtonen clockn tonen 50
{detector_line("det", "inp inn", "lfsel")}
"""
    end = CALIBRATION_EDGE + SWITCH_SETTLED[1] * WORD
    control = ["save v(xdet.vint) v(xdet.vidle) v(xdet.vtop)", f"tran {SWITCH_STEP:g} {end:.6g}", "linearize",
               "wrdata switch.txt v(xdet.vint) v(xdet.vidle) v(xdet.vtop)"]
    bench.run("switch", "training wake with the tone selected, then the calibration at trim 0", body,
              "\n".join(control))
    data = bench.data("switch.txt", 6)
    return switch_excess(data[:, 0], data[:, 1], data[:, 3], data[:, 5], tau_ns)


def switch_excess(time, vint, vidle, vtop, tau_ns=None):
    """vint's distance from its settled tone level at trim 0 over det_cal's first trim reading, in codes of
    vtop - vidle, and, given the integrator's time constant, vint's distance at each word from the edge that
    raises tsel to the start of the settled span from the one-pole settling that the model's integrator makes,
    in mV.

    The settled level is the mean of vint - vidle over SWITCH_SETTLED. The one-pole settling starts from
    vint - vidle at the edge that raises tsel, heads for the level over the last eight words before the
    calibration's first edge and from that edge for the settled level."""
    time, vint, vidle, vtop = (np.asarray(values, dtype=float) for values in (time, vint, vidle, vtop))
    if vint.ndim != 1 or not (time.shape == vint.shape == vidle.shape == vtop.shape):
        raise CharacterisationError("tone switch: the record's columns differ in length")
    if not np.all(np.isfinite(vint)) or np.any(np.diff(time) <= 0):
        raise CharacterisationError("tone switch: the record is not finite or its time does not rise")
    if time[0] > 0 or time[-1] < (CALIBRATION_EDGE + SWITCH_SETTLED[1] * WORD) * (1 - 1e-6):
        raise CharacterisationError("tone switch: the record does not reach the end of the settled span")
    level = vint - vidle

    def mean_over(first, last):
        span = (time >= first) & (time <= last)
        if np.count_nonzero(span) < 8:
            raise CharacterisationError("tone switch: too few samples in a span that it averages")
        return span, float(np.mean(level[span]))

    settled_span, settled = mean_over(*(CALIBRATION_EDGE + np.asarray(SWITCH_SETTLED) * WORD))
    lsb = float(np.mean((vtop - vidle)[settled_span])) / 256
    if not lsb > 0:
        raise CharacterisationError("tone switch: vtop is not above vidle")
    if not settled > 0:
        raise CharacterisationError(f"tone switch: the tone level {settled * 1000:.2f} mV is not above vidle")
    reading, _ = mean_over(*(CALIBRATION_EDGE + np.asarray(SWITCH_READ) * WORD))
    found = {"tone_switch_codes": float(np.max(np.abs(level[reading] - settled)) / lsb)}
    if tau_ns is not None:
        if not tau_ns > 0:
            raise CharacterisationError("tone switch: the integrator's time constant is not positive")
        _, wake_level = mean_over(CALIBRATION_EDGE - 8 * WORD, CALIBRATION_EDGE)
        lead = round((CALIBRATION_EDGE - TONE_EDGE) / WORD)
        words = np.arange(lead + SWITCH_SETTLED[0] + 1)
        decay = np.exp(-WORD / (tau_ns * 1e-9))
        pole = np.empty(words.size)
        pole[0] = float(np.interp(TONE_EDGE, time, level))
        for k in words[1:]:
            target = wake_level if k <= lead else settled
            pole[k] = target + (pole[k - 1] - target) * decay
        distance = np.interp(TONE_EDGE + words * WORD, time, level) - pole
        found["tone_switch_mv"] = [float(f"{x:.5g}") for x in distance * 1000]
    return found


def threshold_fit(log, levels):
    """Straight line through both threshold dacs at the probe codes, against code/256 of vtop - vidle."""
    span = levels["top_level"] - levels["idle_level"]
    if span <= 0:
        raise CharacterisationError(f"detector: vtop {levels['top_level']:.3f} V is not above vidle")
    ideal = [code / 256 * span for code in THRESHOLD_PROBES]
    measured_levels = [measured(log, f"thr_{side}_{code}") for side in ("hi", "lo") for code in THRESHOLD_PROBES]
    fit = np.polyfit(ideal * 2, measured_levels, 1)
    return float(fit[0]), float(fit[1] * 1000)


def magnitude_at(data, column, frequency):
    """Magnitude at one frequency from a parabola through the three nearest sweep points in log magnitude and log
    frequency, which reads a Q of 2 within 0.1 %."""
    swept = data[:, 0]
    nearest = np.argsort(np.abs(np.log(swept / frequency)))[:3]
    if nearest.size < 3 or np.max(np.abs(np.log(swept[nearest] / frequency))) > 0.2:
        raise CharacterisationError(f"detector: the AC sweep has too few points around {frequency / 1e6:g} MHz")
    magnitude = np.abs(complex_column(data, column)[nearest])
    fit = np.polyfit(np.log(swept[nearest]), np.log(magnitude), 2)
    return float(np.exp(np.polyval(fit, np.log(frequency))))


def integrator_tau(frequency, response):
    """Time constant of a one-pole response from its 3 dB point."""
    magnitude = np.abs(response) / np.abs(response[0])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0 or not np.isfinite(magnitude).all():
        raise CharacterisationError("detector: no 3 dB point in the integrator response")
    i = below[0]
    corner = np.exp(np.interp(1 / np.sqrt(2), [magnitude[i], magnitude[i - 1]],
                              [np.log(frequency[i]), np.log(frequency[i - 1])]))
    return float(1 / (2 * np.pi * corner))


def period_means(t, v, period, start):
    """Means over the whole periods from start, by trapezoids on the simulator's own time points."""
    if t.size < 3 or np.any(np.diff(t) <= 0):
        raise CharacterisationError("detector: the squarer record has no rising time axis")
    count = int(np.floor((t[-1] - start) / period * (1 + 1e-9)))
    if count < SQUARER_MIN_PERIODS:
        raise CharacterisationError(f"detector: the squarer record holds {max(count, 0)} whole periods after "
                                    f"{start * 1e9:g} ns")
    area = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))])
    edges = start + np.arange(count + 1) * period
    return edges[:-1] + period / 2, np.diff(np.interp(edges, t, area)) / period


def settled_level(t, v, period, start=None):
    """Final value of a one-pole settling, fitted with its own time constant to the means over whole periods.

    The squarer node's own resistance adds to the integrator's, so the mean settles more slowly than the
    integrator's response from that node, and the time constant is fitted rather than taken from it."""
    start = SQUARER_START if start is None else start
    centres, means = period_means(t, v, period, start)
    elapsed = centres - centres[0]
    span = elapsed[-1]

    def fit(log_tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / np.exp(log_tau))])
        coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - means) ** 2))

    bounds = (np.log(span / 50), np.log(span * 20))
    trials = np.linspace(*bounds, 141)
    best = int(np.argmin([fit(trial)[1] for trial in trials]))
    if best == trials.size - 1:
        raise CharacterisationError("detector: the squarer level does not settle within its record")
    low, high = trials[max(best - 1, 0)], trials[min(best + 1, trials.size - 1)]
    for _ in range(40):
        middle_low, middle_high = low + (high - low) / 3, high - (high - low) / 3
        if fit(middle_low)[1] < fit(middle_high)[1]:
            high = middle_high
        else:
            low = middle_low
    (final, _), _ = fit((low + high) / 2)
    return float(final)


def sine_amplitude(t, v, frequency, span):
    """Amplitude of the fundamental over the last span, fitted with its offset and next two harmonics on the
    simulator's own time points, so no interpolation between them is read."""
    window = t >= t[-1] - span
    if window.sum() < 8 or t[-1] - t[window][0] < 0.99 * span:
        raise CharacterisationError("detector: the squarer record is shorter than its window")
    phase = 2 * np.pi * frequency * t[window]
    basis = np.column_stack([np.ones_like(phase)] + [f(k * phase) for k in (1, 2, 3) for f in (np.cos, np.sin)])
    coefficients, *_ = np.linalg.lstsq(basis, v[window], rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


def squarer_table(amplitudes_mv, levels_mv):


    """Even curve c2 x^2 + c4 x^4 whose mean over a sine of each amplitude matches the level, as a table."""
    if np.any(amplitudes_mv <= 0):
        raise CharacterisationError("detector: a squarer gate does not move under its sine")
    basis = np.column_stack([amplitudes_mv**2 / 2, 3 * amplitudes_mv**4 / 8])
    (c2, c4), *_ = np.linalg.lstsq(basis, levels_mv, rcond=None)
    if c2 <= 0:
        raise CharacterisationError(f"detector: squarer gain {c2:.3g} is not positive")
    vin = np.linspace(-1.5 * amplitudes_mv.max(), 1.5 * amplitudes_mv.max(), 61)
    return {"vin_mv": [float(f"{x:.6g}") for x in vin],
            "vout_mv": [float(f"{x:.6g}") for x in c2 * vin**2 + c4 * vin**4]}


def run(folder, noise=True):
    """Characterise every block at the corner set in the environment and write folder/params.json, with the
    noise and jitter unless noise is false."""
    folder = Path(folder)
    started = time.process_time()
    bench = Bench(folder)
    ctle, summer, levels = ctle_and_summer(bench)
    channel_responses, coupling_tau = channels(levels.pop("pad_impedance"))
    taps = summer_tap(bench, levels)
    slicer, delays = slicer_and_clock(bench, levels)
    dlev = dlev_levels(bench)
    detector_params = detector(bench, levels)
    threshold = threshold_settling(bench, levels)
    switch = tone_switch(bench, levels, detector_params["tau_ns"])
    noise_params = noise_and_jitter(bench, levels) if noise else None
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    params = {
        "generated_by": GENERATOR,
        "corner": bench.corner, "vdd": bench.vdd, "temp": bench.temp,
        "ui_ps": UI_PS, "wake_ns": WAKE_NS_DEFAULT,
        "source": {"emf_mv": 800.0, "edge_ps": 80.0},
        "channels": {db: pack(response) for db, response in channel_responses.items()},
        "coupling": {"tau_us": coupling_tau * 1e6},
        "ctle": {CTLE_TABLES[state]: [pack(response) for response in ctle[state]] for state in (DATA, TRAINING)},
        "summer": {**{SUMMER_MAIN[state]: pack(summer[state]) for state in (DATA, TRAINING)}, **taps},
        "slicer": slicer,
        "clock": {"delay_e_ps": delays[0], "delay_o_ps": delays[1]},
        "dlev": {"mv": dlev},
        "detector": {
            "bandpass": [pack(r) for r in detector_params["bandpass"]],
            "lowpass": [pack(r) for r in detector_params["lowpass"]],
            "tone_mv": detector_params["tone_mv"],
            "squarer_bp": detector_params["squarer_bp"], "squarer_lp": detector_params["squarer_lp"],
            "tau_ns": detector_params["tau_ns"],
            "vidle_mv": levels["idle_level"] * 1000, "vtop_mv": levels["top_level"] * 1000,
            "vdac_gain": detector_params["vdac_gain"], "vdac_offset_mv": detector_params["vdac_offset_mv"],
            **threshold, **switch},
        "cpu_s": round(time.process_time() - started + children.ru_utime + children.ru_stime, 1),
    }
    if noise_params is not None:
        params["noise"] = noise_params
    return save_params(params, folder / "params.json")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m model.characterise OUTDIR", file=sys.stderr)
        return 2
    try:
        path = run(arguments[0])
    except (CharacterisationError, SimulationError, OSError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
