import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from clock_measure import MeasureError, crossings, empty_cells, mean_between, settle_time, worst  # noqa: E402
from sim.spice import SimulationError, environment, read_wrdata  # noqa: E402
from wake_measure import READ_GUARD, decisions_resume, levels_settle  # noqa: E402

CELLS = ["bias", "ctle_stage", "dfe_summer", "tap_dac", "tap2_dac", "rx_term", "det_bpf", "det_power", "thr_dac", "slicer"]

# timing of benches/wake.sp
POWER_DOWN = 20e-9
WAKE = 320e-9
EDGE = 50e-12
DETECTOR_WAKE = 20e-9
DETECTOR_STOP = 1220e-9
DETECTOR_CASES = ("low", "band", "powerup")
COLUMNS = (
    "pd", "vbn_ctle", "vbn_sum", "vbn_tap", "vbn_det",
    "stage1p", "stage1n", "stage2p", "stage2n", "i(vtail1)", "i(vtail2)",
    "evenp", "evenn", "oddp", "oddn",
)
DETECTOR_COLUMNS = (
    "vint", "vidle", "vtop", "thr_hi", "thr_lo", "ckcomp",
    "hiplus", "himinus", "loplus", "lominus", "det_hi", "det_lo",
)

FINAL_DECISIONS = 8
# a wake is usable once every level seen by the comparators is within 1 % of the threshold full scale
# (vtop - vidle), about 2 % of the Nyquist target on the lane's channels
REFERENCE_FRACTION = 0.01
LINES = ("ctle", "sum", "tap", "det")
BIAS_FRACTION = 0.01
COMMON_MODE_TOLERANCE = 5e-3
TAIL_FRACTION = 0.02


def front_end_wake(path):
    """Settling times of the bias lines, both ctle stages and both summers after pd falls."""
    data = read_wrdata(path, columns=2 * len(COLUMNS))
    time = data[:, 0]
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    for node in ("stage1", "stage2", "even", "odd"):
        wave[f"{node}cm"] = (wave[f"{node}p"] + wave[f"{node}n"]) / 2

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
    for side in ("even", "odd"):
        summer[side] = settle_time(time, wave[f"{side}cm"], released, steady(f"{side}cm"), COMMON_MODE_TOLERANCE)

    return {
        "wake_bias_ns": worst(bias)[1] * 1e9,
        "wake_ctle_ns": worst(ctle)[1] * 1e9,
        "wake_summer_ns": worst(summer)[1] * 1e9,
        "wake_tail_ua": min(steady("i(vtail1)"), steady("i(vtail2)")) * 1e6,
    }


def detector_wake(path, vdd):
    """Wake times of the detector after det_pd falls: vint against vidle, the references and the comparators."""
    data = read_wrdata(path, columns=2 * len(DETECTOR_COLUMNS))
    time = data[:, 0]
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(DETECTOR_COLUMNS)}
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

    figures = front_end_wake(folder / "wake.txt")
    figures |= detector_figures({case: detector_wake(folder / f"detector_{case}.txt", vdd)
                                 for case in DETECTOR_CASES})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:{'.1f' if name == 'wake_tail_ua' else '.2f'}}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
