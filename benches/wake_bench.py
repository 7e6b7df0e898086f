import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from clock_measure import MeasureError, crossings, empty_cells, mean_between, settle_time, worst  # noqa: E402
from sim.spice import SimulationError, environment, header_lines, read_wrdata, run_ngspice  # noqa: E402
from wake_measure import READ_GUARD, decisions_resume, levels_settle  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = ROOT / "analog" / "detector.sp"
CELLS = ["bias", "ctle_stage", "dfe_summer", "tap_dac", "rx_term", "det_bpf", "det_power", "vdac", "slicer"]
POWER_DOWN = 20e-9
WAKE = 320e-9
EDGE = 50e-12
STOP = 720e-9
# the detector deck starts asleep from its operating point
DETECTOR_WAKE = 20e-9
DETECTOR_STOP = 1220e-9
# band select (lfsel) and whether pd falls with det_pd; rx_logic holds lfsel low from reset through the wake
DETECTOR_CASES = {"low": ("high", False), "band": ("low", False), "powerup": ("low", True)}
FINAL_DECISIONS = 8
WORD_PERIOD = 10e-9
WORD_SOURCE_RESISTANCE = 1000.0
MID_CODE = 128
TRIM_CODE = 8
# a wake is usable once every level seen by the comparators is within 1 % of the threshold full scale
# (vtop - vidle), about 2 % of the Nyquist target on the lane's channels
REFERENCE_FRACTION = 0.01
LINES = ("ctle", "sum", "tap", "det")
BIAS_FRACTION = 0.01
COMMON_MODE_TOLERANCE = 5e-3
TAIL_FRACTION = 0.02
COLUMNS = (
    "pd", "vbn_ctle", "vbn_sum", "vbn_tap", "vbn_det",
    "stage1p", "stage1n", "stage2p", "stage2n", "i(vtail1)", "i(vtail2)",
    "evenp", "evenn", "oddp", "oddn",
)
DETECTOR_COLUMNS = (
    "xdet.vint", "xdet.vidle", "xdet.vtop", "xdet.thr_hi", "xdet.thr_lo", "xdet.ckcomp",
    "xdet.hiplus", "xdet.himinus", "xdet.loplus", "xdet.lominus", "det_hi", "det_lo",
)


def code_nodes(code, width):
    return " ".join("high" if (code >> bit) & 1 else "low" for bit in range(width))


def front_end(vdd, pd, det_pd, lfsel="high"):
    """Bias, termination, both ctle stages, the detector and both summers, with the pd and det_pd sources and
    the detector's band select given."""
    return f"""{header_lines()}.include {DETECTOR}
vdd VDD 0 {vdd}
vpd pd 0 {pd}
vlow low 0 0
vhigh high 0 {vdd}

* bias from the bench reference
iref VDD iref 50u
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias

* termination, pads idle
vcmfast cmfast 0 0
xterm padp padn vcm cmfast VDD 0 rx_term
cpadp padp 0 200f
cpadn padn 0 200f

* two ctle stages at code 7, tails measured at their VSS pins
xstage1 padp padn stage1p stage1n high high high high high high high low low low low low low low low
+ vbn_ctle VDD vss1 ctle_stage
vtail1 vss1 0 0
xstage2 stage1p stage1n stage2p stage2n high high high high high high high low low low low low low low low
+ vbn_ctle VDD vss2 ctle_stage
vtail2 vss2 0 0

* detector on the ctle outputs, trim and thresholds at mid code, tone inputs quiet
xdet stage2p stage2n low low low {lfsel} {code_nodes(TRIM_CODE, 4)}
+ {code_nodes(MID_CODE, 8)} {code_nodes(MID_CODE, 8)}
+ wck det_hi det_lo pd det_pd vbn_det VDD 0 detector
vdetpd det_pd 0 {det_pd}
* word clock through about the output resistance of a small clock buffer in the logic
vwck wckdrive 0 pulse(0 {vdd} {WORD_PERIOD / 4:.4e} 100p 100p {WORD_PERIOD / 2 - 100e-12:.4e} {WORD_PERIOD:.4e})
rwck wckdrive wck {WORD_SOURCE_RESISTANCE:g}

* even and odd summers, taps at mid code, static decisions
xeven stage2p stage2n high low evenp evenn vbn_sum itapeven VDD 0 dfe_summer
xtapeven itapeven low low low low high vbn_tap VDD 0 tap_dac
xodd stage2p stage2n low high oddp oddn vbn_sum itapodd VDD 0 dfe_summer
xtapodd itapodd low low low low high vbn_tap VDD 0 tap_dac
* wire load estimate and two slicer inputs
cwevenp evenp 0 50f
cwevenn evenn 0 50f
cwoddp oddp 0 50f
cwoddn oddn 0 50f
"""


def deck(vdd):
    # det_pd stays high, as in the data state
    pd = f"pwl(0 0 {POWER_DOWN:.4e} 0 {POWER_DOWN + EDGE:.4e} {vdd} {WAKE:.4e} {vdd} {WAKE + EDGE:.4e} 0)"
    return f"""* wake from power-down
{front_end(vdd, pd, vdd)}
.control
set num_threads=1
tran 0.2n {STOP:.4e} 0 0.5n
wrdata wake.txt {" ".join(name if name.startswith("i(") else f"v({name})" for name in COLUMNS)}
.endc
.end
"""


def detector_deck(vdd, case):
    lfsel, powerup = DETECTOR_CASES[case]
    det_pd = f"pwl(0 {vdd} {DETECTOR_WAKE:.4e} {vdd} {DETECTOR_WAKE + EDGE:.4e} 0)"
    pd = det_pd if powerup else 0
    title = "with pd, as at power-up" if powerup else "pd low"
    return f"""* detector wake from its own power-down, {title}
{front_end(vdd, pd, det_pd, lfsel)}
.control
set num_threads=1
tran 0.2n {DETECTOR_STOP:.4e} 0 0.5n
wrdata detector_{case}.txt {" ".join(f"v({name})" for name in DETECTOR_COLUMNS)}
.endc
.end
"""


def detector_wake(path, vdd):
    """Wake times of the detector after det_pd falls: vint against vidle, the references and the comparators."""
    data = read_wrdata(path)
    if data.shape[1] != 2 * len(DETECTOR_COLUMNS):
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, expected {2 * len(DETECTOR_COLUMNS)}")
    time = data[:, 0]
    wave = {name.removeprefix("xdet."): data[:, 2 * index + 1] for index, name in enumerate(DETECTOR_COLUMNS)}
    released = DETECTOR_WAKE + EDGE / 2

    edges = crossings(time, wave["ckcomp"], vdd / 2, "rise")
    if (edges < released).any():
        raise MeasureError("the comparator clock ran while det_pd was high")
    instants = edges - READ_GUARD
    full_scale = float(np.mean(np.interp(instants[-FINAL_DECISIONS:], time, wave["vtop"] - wave["vidle"])))
    if full_scale <= 0:
        raise MeasureError(f"vtop is not above vidle at the end ({full_scale * 1e3:.2f} mV)")
    relative = {name: wave[name] - wave["vidle"] for name in ("vint", "vtop", "thr_hi", "thr_lo")}
    settled = levels_settle(time, {**relative, "vidle": wave["vidle"]}, released, instants,
                            REFERENCE_FRACTION * full_scale, FINAL_DECISIONS)
    comparators = [decisions_resume(time, wave["ckcomp"], wave[f"{side}plus"] - wave[f"{side}minus"],
                                    wave[f"det_{side}"], vdd, released) for side in ("hi", "lo")]
    return {"vint": settled.pop("vint"), "levels": worst(settled)[1], "comparators": max(comparators)}


def detector_figures(wakes):
    """Printed figures in ns from the wake parts of each case: the worse band select woken by det_pd alone,
    the power-up case, and each case with its parts."""
    missing = [case for case in DETECTOR_CASES if case not in wakes]
    if missing:
        raise MeasureError(f"no detector wake for {', '.join(missing)}")
    totals = {case: worst(parts)[1] for case, parts in wakes.items()}
    figures = {
        "wake_detector_ns": worst({case: totals[case] for case in ("low", "band")})[1],
        "wake_detector_powerup_ns": totals["powerup"],
    }
    for case in DETECTOR_CASES:
        figures[f"wake_detector_{case}_ns"] = totals[case]
        for part in ("vint", "levels", "comparators"):
            figures[f"wake_detector_{case}_{part}_ns"] = wakes[case][part]
    return {name: value * 1e9 for name, value in figures.items()}


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    folder = Path(environment("SIGNOFF_DIR"))
    missing = empty_cells(Path(environment("SIGNOFF_NETLIST")).read_text(), CELLS)
    if missing:
        raise SimulationError(f"cell {', '.join(missing)} is still an empty stub, so the wake case cannot run")

    run_ngspice(deck(vdd), folder, "wake")
    data = read_wrdata(folder / "wake.txt")
    if data.shape[1] != 2 * len(COLUMNS):
        raise SimulationError(f"wake.txt has {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    time = data[:, 0]
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    wave["stage1cm"] = (wave["stage1p"] + wave["stage1n"]) / 2
    wave["stage2cm"] = (wave["stage2p"] + wave["stage2n"]) / 2
    wave["evencm"] = (wave["evenp"] + wave["evenn"]) / 2
    wave["oddcm"] = (wave["oddp"] + wave["oddn"]) / 2

    # the operating point before power-down is the settled value
    def steady(name):
        return mean_between(time, wave[name], POWER_DOWN / 4, POWER_DOWN * 0.9)

    released = WAKE + EDGE / 2
    if wave["vbn_ctle"][(time > WAKE - 10e-9) & (time < WAKE)].max() > 0.05:
        raise MeasureError("vbn_ctle was not pulled down during power-down")

    bias = {}
    for line in LINES:
        final = steady(f"vbn_{line}")
        bias[line] = settle_time(time, wave[f"vbn_{line}"], released, final, BIAS_FRACTION * abs(final))

    ctle = {}
    for stage in ("1", "2"):
        ctle[f"cm{stage}"] = settle_time(
            time, wave[f"stage{stage}cm"], released, steady(f"stage{stage}cm"), COMMON_MODE_TOLERANCE)
        final = steady(f"i(vtail{stage})")
        ctle[f"tail{stage}"] = settle_time(
            time, wave[f"i(vtail{stage})"], released, final, TAIL_FRACTION * abs(final))

    summer = {}
    for path in ("even", "odd"):
        summer[path] = settle_time(
            time, wave[f"{path}cm"], released, steady(f"{path}cm"), COMMON_MODE_TOLERANCE)

    wakes = {}
    for case in DETECTOR_CASES:
        run_ngspice(detector_deck(vdd, case), folder, f"wake_detector_{case}")
        wakes[case] = detector_wake(folder / f"detector_{case}.txt", vdd)
    detector = detector_figures(wakes)

    print(f"wake_bias_ns = {worst(bias)[1] * 1e9:.2f}")
    print(f"wake_ctle_ns = {worst(ctle)[1] * 1e9:.2f}")
    print(f"wake_summer_ns = {worst(summer)[1] * 1e9:.2f}")
    print(f"wake_tail_ua = {min(steady('i(vtail1)'), steady('i(vtail2)')) * 1e6:.1f}")
    for name, value in detector.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
