import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from detector_measure import (  # noqa: E402
    MeasurementError,
    corner_frequency,
    dac_linearity,
    decided_level,
    exponential_settling,
    period_means,
    power_ratio_db,
    resonance,
    response_at,
    settled_mean,
)
from channel.source import BIT_RATE, SOURCE_RESISTANCE, prbs7, waveform  # noqa: E402
from model.detector import interpolated_peak  # noqa: E402
from sim.spice import SimulationError, environment, header_lines, measured, read_wrdata, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = ROOT / "analog" / "detector.sp"

TONE_HZ = 800e6
# the CTLE output common mode at tt
INPUT_CM = 1.25
SQUARER_CM = 1.3
SQUARER_AMPLITUDES = (0.0, 0.1, 0.2)
SQUARER_END = 250e-9
OFFSET_WINDOW = (200e-9, 250e-9)
TONE_FIT_END = 130e-9
POWER_WINDOW = (90e-9, 130e-9)
# word clock rises at 2.5 ns + k * 10 ns, so vint is sampled 0.1 ns before each comparator decision
WORD_PERIOD = 10e-9
WORD_SAMPLE = 2.4e-9
# comparator phases after the tone has raised vint, as
# (code change, decision window start, window end, thr_hi code, thr_lo code);
# a full-scale code step takes the 120 kohm ladder some 50 ns to settle, so each window waits 60 ns
PHASES = ((130e-9, 190e-9, 210e-9, 0, 0), (210e-9, 270e-9, 290e-9, 255, 255))
STOP = 290e-9
DECISION_MARGIN = 2e-3

# fixed data input for the band ratio, the same at every corner: PRBS7 behind the bench source's 50 ohm a
# side, then a passive shelf (series 100 ohm across 4 pF, 50 ohm to the common mode) that puts it near an
# equalised CTLE output in level and in ratio
SHELF_SERIES = 100.0
SHELF_CAPACITANCE = 4e-12
SHELF_SHUNT = 50.0
PATTERN = 127 / BIT_RATE
DATA_START = 2e-9
# the integrator loads the squarer output, so its mean settles to 1 % in about 2.8 time constants
RATIO_LEAD = 280e-9
RATIO_PERIODS = 2
RATIO_STOP = DATA_START + RATIO_LEAD + RATIO_PERIODS * PATTERN
SETTLED = 0.01
RATIO_STEP = 30e-12
HALF = 0.5
# ratio change per band-pass trim code near the tone peak, which det_cal applies to r for the interpolated offset
RATIO_SLOPE_DB = 0.37
# det_pd of each copy in the supply deck, low in training and tracking, high in the data state
STATES = {"awake": 0, "asleep": 1}
MID_THRESHOLDS = "low low low low low low low high"
# the supply is averaged over whole word periods once the bias filters have settled
SUPPLY_WINDOW = (100e-9, 180e-9)
SUPPLY_STEP = 50e-12


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def trim_sources(vdd, code):
    return "\n".join(f"vt{bit} t{bit} 0 {vdd * level}" for bit, level in enumerate(bits(code, 4)))


def common_sources(vdd):
    period = 1 / TONE_HZ
    return f"""vdd VDD 0 {vdd}
vdet vddet 0 {vdd}
iref VDD iref 50u
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias
vpd pd 0 0
vdetpd det_pd 0 0
vclk0 clk0drive 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12} {period})
vclk180 clk180drive 0 pulse({vdd} 0 0 50p 50p {period / 2 - 50e-12} {period})
rclk0 clk0drive clk0 50
rclk180 clk180drive clk180 50
xclock clk0 clk180 ck_e ck_o ckd ckdb pd VDD 0 clk_buf
"""


def detector_instance():
    return """xdet inp inn ckd ckdb tsel lfsel t0 t1 t2 t3 h0 h1 h2 h3 h4 h5 h6 h7 l0 l1 l2 l3 l4 l5 l6 l7
+ wck det_hi det_lo pd det_pd vbn_det vddet 0 detector
"""


def ac_deck(vdd, folder):
    steps = []
    for code in range(16):
        for bit, level in enumerate(bits(code, 4)):
            steps.append(f"alter vt{bit} dc = {vdd * level}")
        steps += [
            "ac dec 100 1meg 5g",
            "let band = mag(v(xdet.bandp) - v(xdet.bandn)) / mag(v(inp) - v(inn))",
            "let low = mag(v(xdet.xpower.lowp) - v(xdet.xpower.lown)) / mag(v(inp) - v(inn))",
            "let tone = mag(v(tonebandp) - v(tonebandn))",
            f"wrdata {folder}/ac_{code}.txt band low tone",
        ]
    control = "\n".join(steps)
    # a second band-pass in tone mode reads the tone as det_cal does, clock pins around mid-supply behind 50 ohm
    return f"""* detector band-pass and low-pass at every trim code
{header_lines()}.include {DETECTOR}
{common_sources(vdd)}
vinp inpdrive 0 dc {INPUT_CM} ac 0.5
vinn inndrive 0 dc {INPUT_CM} ac -0.5
rinp inpdrive inp 300
rinn inndrive inn 300
vtsel tsel 0 0
vlfsel lfsel 0 0
vwck wck 0 0
vcm cm 0 {INPUT_CM}
vtoneacp tonedrivep 0 dc {vdd / 2:.4g} ac 0.5
vtoneacn tonedriven 0 dc {vdd / 2:.4g} ac -0.5
rtonep tonedrivep toneinp 50
rtonen tonedriven toneinn 50
vtonesel tonesel 0 {vdd}
xtonepass cm cm toneinp toneinn tonesel t0 t1 t2 t3 tonebandp tonebandn pd vddet 0 det_bpf
xtonepower cm cm tonebandp tonebandn lfsel t0 t1 t2 t3 tonevint tonevidle tonevtop vbn_det vddet 0 det_power
{trim_sources(vdd, 0)}
{chr(10).join(f"vh{bit} h{bit} 0 0" for bit in range(8))}
{chr(10).join(f"vl{bit} l{bit} 0 0" for bit in range(8))}
{detector_instance()}
.control
set num_threads=1
{control}
.endc
.end
"""


def shelf_source(label, scale):
    """PRBS7 pair through the fixed shelf, out on label_p and label_n."""
    count = 127 * math.ceil((RATIO_STOP - DATA_START) * BIT_RATE / 127)
    times, values = waveform(prbs7(count, 1), start=DATA_START, rest=True)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = " ".join(f"{t:.6g} {INPUT_CM + sign * scale * v / 2:.6g}" for t, v in zip(times, values))
        lines += [f"v{label}{side} {label}emf{side} 0 pwl({points})",
                  f"r{label}source{side} {label}emf{side} {label}shelf{side} {SOURCE_RESISTANCE:g}",
                  f"r{label}series{side} {label}shelf{side} {label}_{side} {SHELF_SERIES:g}",
                  f"c{label}series{side} {label}shelf{side} {label}_{side} {SHELF_CAPACITANCE:g}",
                  f"r{label}shunt{side} {label}_{side} cm {SHELF_SHUNT:g}"]
    return "\n".join(lines)


def ratio_copies(code):
    """(name, input label, trim code, low band) for every detector copy of the ratio deck."""
    return [("band", "full", code, 0), ("low", "full", code, 1), ("bandhalf", "half", code, 0),
            ("lowhalf", "half", code, 1)]


def ratio_deck(vdd, code, folder):
    lines = []
    for name, source, trim, low in ratio_copies(code):
        trims = " ".join(f"{name}t{bit}" for bit in range(4))
        lines += [f"v{name}t{bit} {name}t{bit} 0 {vdd * level}" for bit, level in enumerate(bits(trim, 4))]
        lines += [f"x{name}pass {source}_p {source}_n cm cm low {trims} {name}bp {name}bn pd vddet 0 det_bpf",
                  f"x{name}power {source}_p {source}_n {name}bp {name}bn {'high' if low else 'low'} {trims} "
                  f"{name}vint {name}vidle {name}vtop vbn_det vddet 0 det_power"]
    probes = []
    for name, _, _, low in ratio_copies(code):
        gate = "glow" if low else "gband"
        probes += [f"v(x{name}power.square)-v({name}vidle)",
                   f"v(x{name}power.{gate}p)-v(x{name}power.{gate}n)"]
    # the tone pairs are off, so the clock is left out and their inputs sit at the common mode
    return f"""* detector band ratio for a fixed PRBS7 input
{header_lines()}.include {DETECTOR}
vdd VDD 0 {vdd}
vdet vddet 0 {vdd}
iref VDD iref 50u
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias
vpd pd 0 0
vcm cm 0 {INPUT_CM}
vlow low 0 0
vhigh high 0 {vdd}
{shelf_source("full", 1.0)}
{shelf_source("half", HALF)}
{chr(10).join(lines)}
.control
set num_threads=1
tran {RATIO_STEP:.4g} {RATIO_STOP:.4e}
linearize
wrdata {folder}/ratio.txt {" ".join(probes)}
.endc
.end
"""


def read_ratio(path, code):
    """Settled squarer level and gate rms of every copy, keyed by copy name."""
    copies = ratio_copies(code)
    data = read_wrdata(path, columns=4 * len(copies))
    time = data[:, 0]
    start = DATA_START + RATIO_LEAD
    levels = {}
    for index, (name, _, _, _) in enumerate(copies):
        level = settled_mean(period_means(time, data[:, 4 * index + 1], start, PATTERN, RATIO_PERIODS), SETTLED)
        gate = period_means(time, data[:, 4 * index + 3] ** 2, start, PATTERN, RATIO_PERIODS)[-1]
        levels[name] = (level, np.sqrt(gate))
    return levels


def supply_deck(vdd, code, folder):
    """Supply current of the whole detector awake and asleep, PRBS7 at the data rate on its inputs."""
    lines = []
    for state, det_pd in STATES.items():
        trims = " ".join(f"{state}t{bit}" for bit in range(4))
        lines += [f"v{state}t{bit} {state}t{bit} 0 {vdd * level}" for bit, level in enumerate(bits(code, 4))]
        lines += [f"v{state}supply {state}vdd 0 {vdd}",
                  f"v{state}pd {state}pd 0 {vdd * det_pd}",
                  f"x{state} full_p full_n cm cm low low {trims} {MID_THRESHOLDS} {MID_THRESHOLDS}",
                  f"+ wck {state}hi {state}lo pd {state}pd vbn_det {state}vdd 0 detector"]
    window = f"from={SUPPLY_WINDOW[0]:.4e} to={SUPPLY_WINDOW[1]:.4e}"
    measures = "\n".join(f"meas tran {state}_current avg i(v{state}supply) {window}" for state in STATES)
    return f"""* detector supply current awake and asleep
{header_lines()}.include {DETECTOR}
vdd VDD 0 {vdd}
iref VDD iref 50u
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias
vpd pd 0 0
vcm cm 0 {INPUT_CM}
vlow low 0 0
vhigh high 0 {vdd}
vwck wck 0 pulse(0 {vdd} {WORD_SAMPLE + 0.1e-9:.4e} 50p 50p {WORD_PERIOD / 2 - 50e-12:.4e} {WORD_PERIOD:.4e})
{shelf_source("full", 1.0)}
{chr(10).join(lines)}
.control
set num_threads=1
tran {SUPPLY_STEP:.4g} {SUPPLY_WINDOW[1]:.4e}
{measures}
.endc
.end
"""


def code_waveform(name, node, vdd, bit, codes):
    points = []
    level = None
    for change, code in codes:
        new = vdd * ((code >> bit) & 1)
        if level is None:
            points.append(f"0 {new}")
        elif new != level:
            points.append(f"{change - 50e-12:.4e} {level}")
            points.append(f"{change:.4e} {new}")
        level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def squarer_deck(vdd, code, folder):
    squarers = []
    for index, amplitude in enumerate(SQUARER_AMPLITUDES):
        squarers += [
            f"vsqp{index} sqp{index} 0 sin({SQUARER_CM} {amplitude / 2} {TONE_HZ})",
            f"vsqn{index} sqn{index} 0 sin({SQUARER_CM} {-amplitude / 2} {TONE_HZ})",
            f"xsquare{index} inp inn sqp{index} sqn{index} lfsel t0 t1 t2 t3 sqint{index} sqidle{index} sqtop{index} "
            f"vbn_det VDD 0 det_power",
        ]
    differences = " ".join(f"v(sqint{index}) - v(sqidle{index})" for index in range(len(SQUARER_AMPLITUDES)))
    return f"""* detector squarer against the idle squarer, amplitudes as differential peak
{header_lines()}vdd VDD 0 {vdd}
iref VDD iref 50u
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias
vpd pd 0 0
vinp inp 0 {INPUT_CM}
vinn inn 0 {INPUT_CM}
vlfsel lfsel 0 0
{trim_sources(vdd, code)}
{chr(10).join(squarers)}
.control
set num_threads=1
tran 50p {SQUARER_END:.4e}
linearize {" ".join(f"v(sqint{index}) v(sqidle{index})" for index in range(len(SQUARER_AMPLITUDES)))}
wrdata {folder}/squarer.txt {differences}
.endc
.end
"""


def transient_deck(vdd, code, folder):
    high_codes = [(0.0, 128)] + [(change, high) for change, _, _, high, _ in PHASES]
    low_codes = [(0.0, 128)] + [(change, low) for change, _, _, _, low in PHASES]
    sources = [code_waveform(f"vh{bit}", f"h{bit}", vdd, bit, high_codes) for bit in range(8)]
    sources += [code_waveform(f"vl{bit}", f"l{bit}", vdd, bit, low_codes) for bit in range(8)]
    window = f"from={POWER_WINDOW[0]:.4e} to={POWER_WINDOW[1]:.4e}"
    # tsel is high from the operating point on, so the tone starts with the clock at zero time
    return f"""* detector tone power and comparators
{header_lines()}.include {DETECTOR}
{common_sources(vdd)}
vinp inp 0 {INPUT_CM}
vinn inn 0 {INPUT_CM}
vtsel tsel 0 {vdd}
vlfsel lfsel 0 0
vwck wck 0 pulse(0 {vdd} {WORD_SAMPLE + 0.1e-9:.4e} 50p 50p {WORD_PERIOD / 2 - 50e-12:.4e} {WORD_PERIOD:.4e})
{trim_sources(vdd, code)}
{chr(10).join(sources)}
{detector_instance()}
.control
set num_threads=1
tran 50p {STOP:.4e}
meas tran supply avg i(vdet) {window}
linearize v(xdet.vint) v(xdet.vidle) v(xdet.vtop) v(det_hi) v(det_lo)
wrdata {folder}/transient.txt v(xdet.vint) v(xdet.vidle) v(xdet.vtop) v(det_hi) v(det_lo)
.endc
.end
"""


def dac_deck(vdd, low, high):
    steps = []
    previous = None
    for code in range(256):
        for bit in range(8):
            level = (code >> bit) & 1
            if previous is None or level != (previous >> bit) & 1:
                steps.append(f"alter vb{bit} dc = {vdd * level}")
        steps += ["op", f"print v(out) > dac_{code}.txt"]
        previous = code
    control = "\n".join(steps)
    return f"""* threshold dac at every code
{header_lines()}vdd VDD 0 {vdd}
vlo vlo 0 {low}
vhi vhi 0 {high}
{chr(10).join(f"vb{bit} b{bit} 0 0" for bit in range(8))}
xdac b0 b1 b2 b3 b4 b5 b6 b7 vlo vhi out VDD 0 vdac
.control
set num_threads=1
set numdgt=12
{control}
.endc
.end
"""


def read_dac(folder):
    levels = []
    for code in range(256):
        path = Path(folder) / f"dac_{code}.txt"
        if not path.is_file():
            raise SimulationError(f"missing dac result {path}")
        text = path.read_text()
        values = [line.split("=")[-1] for line in text.splitlines() if "v(out)" in line and "=" in line]
        if len(values) != 1:
            raise SimulationError(f"unparsed dac result {path}")
        try:
            levels.append(float(values[0]))
        except ValueError as error:
            raise SimulationError(f"unparsed dac result {path}: {values[0]!r}") from error
    return np.array(levels)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    run_ngspice(ac_deck(vdd, folder), folder, "detector_ac")
    band, low, tone, frequency = [], [], [], None
    for code in range(16):
        data = read_wrdata(folder / f"ac_{code}.txt", columns=6)
        frequency = data[:, 0]
        band.append(data[:, 1])
        low.append(data[:, 3])
        tone.append(data[:, 5])
    at_tone = [response_at(frequency, response, TONE_HZ) for response in tone]
    try:
        code, tone_offset = interpolated_peak(np.square(at_tone))
    except ValueError as error:
        raise MeasurementError(f"tone peak: {error}") from error
    if not 2 <= code <= 13:
        raise MeasurementError(f"tone peak on trim code {code}, too near an end to read the ratio beside it")
    centre, quality = resonance(frequency, band[code])
    lowpass = corner_frequency(frequency, low[code])

    run_ngspice(squarer_deck(vdd, code, folder), folder, "detector_squarer")
    data = read_wrdata(folder / "squarer.txt", columns=2 * len(SQUARER_AMPLITUDES))
    fits = [exponential_settling(data[:, 0], data[:, 2 * index + 1], 0.0, SQUARER_END)
            for index in range(1, len(SQUARER_AMPLITUDES))]
    squarer = [final for final, _ in fits]
    tau = float(np.mean([constant for _, constant in fits]))
    quiet = (data[:, 0] >= OFFSET_WINDOW[0]) & (data[:, 0] <= OFFSET_WINDOW[1])
    offset = float(np.mean(data[quiet, 1]))

    log = run_ngspice(transient_deck(vdd, code, folder), folder, "detector_transient")
    supply = measured(log, "supply")
    data = read_wrdata(folder / "transient.txt", columns=10)
    time = data[:, 0]
    vint, vidle, vtop, high, low_decision = (data[:, 2 * index + 1] for index in range(5))
    rise = vint - vidle
    samples = np.arange(WORD_SAMPLE, TONE_FIT_END, WORD_PERIOD)
    tone_power, _ = exponential_settling(samples, np.interp(samples, time, rise), samples[0], TONE_FIT_END, tau=tau)
    settled = (time >= POWER_WINDOW[0]) & (time <= POWER_WINDOW[1])
    idle = float(np.mean(vidle[settled]))
    top = float(np.mean(vtop[settled]))

    failures = []
    for _, begin, end, high_code, low_code in PHASES:
        inside = (time >= begin) & (time <= end)
        level = float(np.mean(rise[inside]))
        span = float(np.mean(vtop[inside] - vidle[inside]))
        threshold_high = high_code / 256 * span
        threshold_low = low_code / 256 * span
        if min(abs(level - threshold_high), abs(level - threshold_low)) < DECISION_MARGIN:
            raise MeasurementError(f"vint lies within {DECISION_MARGIN * 1e3:g} mV of a threshold, too close to check")
        want_high = int(level > threshold_high)
        want_low = int(level < threshold_low)
        got_high = decided_level(time, high, begin, end, vdd)
        got_low = decided_level(time, low_decision, begin, end, vdd)
        if got_high != want_high:
            failures.append(f"det_hi {got_high} with vint {level * 1e3:.1f} mV over vidle and thr_hi code {high_code},"
                            f" expected {want_high}")
        if got_low != want_low:
            failures.append(f"det_lo {got_low} with vint {level * 1e3:.1f} mV over vidle and thr_lo code {low_code},"
                            f" expected {want_low}")

    run_ngspice(ratio_deck(vdd, code, folder), folder, "detector_ratio")
    levels = read_ratio(folder / "ratio.txt", code)

    raw = power_ratio_db(levels["band"][0], levels["low"][0])
    half = power_ratio_db(levels["bandhalf"][0], levels["lowhalf"][0])

    log = run_ngspice(supply_deck(vdd, code, folder), folder, "detector_supply")
    currents = {state: -measured(log, f"{state}_current") for state in STATES}

    run_ngspice(dac_deck(vdd, idle, top), folder, "detector_dac")
    step, dnl = dac_linearity(read_dac(folder))

    print(f"tone_peak_code = {code}")
    print(f"tone_margin_codes = {min(code, 15 - code)}")
    print(f"tone_offset_codes = {tone_offset:.3f}")
    print(f"bpf_centre_mhz = {centre / 1e6:.1f}")
    print(f"bpf_q = {quality:.3f}")
    print(f"bpf_gain_db = {20 * np.log10(max(band[code])):.2f}")
    print(f"lowpass_mhz = {lowpass / 1e6:.1f}")
    print(f"integrator_tau_ns = {tau * 1e9:.1f}")
    print(f"idle_offset_mv = {offset * 1e3:.2f}")
    print(f"squarer_mv_at_100mv = {squarer[0] * 1e3:.2f}")
    print(f"squarer_mv_at_200mv = {squarer[1] * 1e3:.2f}")
    print(f"tone_power_mv = {tone_power * 1e3:.2f}")
    print(f"band_gate_mv = {levels['band'][1] * 1e3:.1f}")
    print(f"low_gate_mv = {levels['low'][1] * 1e3:.1f}")
    print(f"band_power_mv = {levels['band'][0] * 1e3:.3f}")
    print(f"low_power_mv = {levels['low'][0] * 1e3:.3f}")
    print(f"ratio_raw_db = {raw:.3f}")
    print(f"ratio_db = {raw + RATIO_SLOPE_DB * tone_offset:.3f}")
    print(f"ratio_half_amplitude_db = {half - raw:.3f}")
    print(f"vidle_v = {idle:.4f}")
    print(f"vtop_v = {top:.4f}")
    print(f"vdac_lsb_mv = {step * 1e3:.4f}")
    print(f"vdac_dnl_lsb = {dnl:.3f}")
    print(f"detector_power_mw = {-supply * vdd * 1e3:.3f}")
    for state, current in currents.items():
        print(f"supply_{state}_ua = {current * 1e6:.1f}")
    print(f"comparator_failures = {len(failures)}")
    if failures:
        for failure in failures:
            print(f"comparator check failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"detector bench: {error}", file=sys.stderr)
        sys.exit(1)
