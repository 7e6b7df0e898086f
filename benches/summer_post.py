import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from summer_measure import (CODES, MeasureError, bandwidth, code_points, compression_point, crossing,  # noqa: E402
                            decision_pairs, difference, largest, second_tap_weight, settle_time, smallest,
                            tap_figures, tap_weights, window_mean)
from sim.spice import SimulationError, environment, read_wrdata  # noqa: E402

# driver clock rises of benches/summer.sp
PERIOD = 2.5e-9
RISES = [1e-9 + index * PERIOD for index in range(4)]

# the second tap's value is read where the same path would sample its next bit, 2 UI after its edge
NEXT_SAMPLE = 1.25e-9


def static_figures(folder, vdd):
    points = read_wrdata(Path(folder) / "points.txt", columns=18)
    rows = code_points(points[:, 1::2], vdd)
    step, full, dnl = tap_figures(tap_weights(rows))
    common = [rows[key][1] for key in rows]

    points = read_wrdata(Path(folder) / "points2.txt", columns=18)
    rows2 = code_points(points[:, 1::2], vdd)
    step2, full2, dnl2 = tap_figures(tap_weights(rows2))
    common += [rows2[key][1] for key in rows2]
    power2 = vdd * (rows2[CODES - 1, "high"][2] + rows2[CODES - 1, "low"][2]
                    - rows2[0, "high"][2] - rows2[0, "low"][2]) / 2

    # both taps at full code, with either sign
    both = {}
    for sign in ("low", "high"):
        table = read_wrdata(Path(folder) / f"both_{sign}.txt", columns=8)
        both[sign] = decision_pairs(table[:, 1::2], vdd)
    weight_low, weight_high = (second_tap_weight(both[sign]) for sign in ("low", "high"))
    if weight_low <= 0 or weight_high >= 0:
        raise MeasureError(f"second tap weighs {weight_low:.4g} V with sign low and {weight_high:.4g} V with sign "
                           "high, so the sign does not swap it")
    common_both = [pair[1] for sign in both for pair in both[sign].values()]
    common += common_both

    sweep = read_wrdata(Path(folder) / "compression.txt", columns=2)
    compression = compression_point(2 * sweep[:, 0], sweep[:, 1])

    # slicers load the summer most while they evaluate, so the slower of the two phases counts
    poles, gains = [], []
    for phase in ("reset", "evaluate"):
        gain = read_wrdata(Path(folder) / f"gain_{phase}.txt", columns=2)
        poles.append(bandwidth(gain[:, 0], gain[:, 1]))
        gains.append(float(gain[0, 1]))
    pole = smallest(poles)

    return {
        "summer_gain_db": gains[1],
        "summer_pole_ghz": pole / 1e9,
        "summer_tau_ps": 1e12 / (2 * math.pi * pole),
        "tap_step_mv": step * 1e3,
        "tap_full_mv": full * 1e3,
        "tap_dnl_lsb": dnl,
        "compression_1db_mv": compression * 1e3,
        "output_cm_v": (rows[16, "high"][1] + rows[16, "low"][1]) / 2,
        "output_cm_min_v": min(common),
        "output_cm_max_v": max(common),
        "summer_power_mw": vdd * (rows[16, "high"][2] + rows[16, "low"][2]) / 2 * 1e3,
        "tap2_step_mv": step2 * 1e3,
        "tap2_full_mv": full2 * 1e3,
        "tap2_full_negative_mv": -weight_high * 1e3,
        "tap2_dnl_lsb": dnl2,
        "tap2_power_mw": power2 * 1e3,
        "output_cm_both_min_v": smallest(common_both),
        "output_cm_both_max_v": largest(common_both),
    }


def settle_figure(folder, vdd):
    wave = read_wrdata(Path(folder) / "tap.txt", columns=4)
    time, feedback, diff = wave[:, 0], wave[:, 1], wave[:, 3]
    settles, steps = [], []
    for rise in RISES[2:]:
        edge = crossing(time, feedback, vdd / 2, start=rise)
        if edge - rise > PERIOD / 2:
            raise MeasureError(f"feedback edge {edge - rise:.3g} s after the clock edge")
        before = window_mean(time, diff, rise - 200e-12, rise - 20e-12)
        after = window_mean(time, diff, rise + PERIOD - 200e-12, rise + PERIOD - 20e-12)
        settles.append(settle_time(time, diff, edge, before, after))
        steps.append(after - before)
    if steps[0] * steps[1] >= 0:
        raise MeasureError("the tap did not toggle with the driver slicer")
    return largest(settles)


def second_settle_figure(folder, vdd):
    full = read_wrdata(Path(folder) / "tap2_full.txt", columns=4)
    zero = read_wrdata(Path(folder) / "tap2_zero.txt", columns=4)
    time, decision = full[:, 0], full[:, 1]
    tap = difference(time, full[:, 3], zero[:, 0], zero[:, 3])
    settles, steps = [], []
    for rise in RISES[1:3]:
        edge = crossing(time, decision, vdd / 2, start=rise)
        if edge - rise > NEXT_SAMPLE / 2:
            raise MeasureError(f"data slicer moved {edge - rise:.3g} s after its clock edge")
        before = window_mean(time, tap, rise - 200e-12, rise - 20e-12)
        after = window_mean(time, tap, rise + NEXT_SAMPLE - 200e-12, rise + NEXT_SAMPLE - 20e-12)
        settles.append(settle_time(time, tap, edge, before, after))
        steps.append(after - before)
    if steps[0] * steps[1] >= 0:
        raise MeasureError("the second tap did not toggle with the data slicer")
    return largest(settles)


def figures(folder, vdd):
    values = static_figures(folder, vdd)
    values["tap_settle_ps"] = settle_figure(folder, vdd) * 1e12
    values["tap2_settle_ps"] = second_settle_figure(folder, vdd) * 1e12
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return values


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    for name, value in figures(folder, vdd).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"summer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
