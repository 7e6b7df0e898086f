import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim.spice import SimulationError, environment, header_lines, read_wrdata, run_ngspice  # noqa: E402
from summer_measure import (CODES, MeasureError, bandwidth, compression_point, crossing,  # noqa: E402
                            parse_points, settle_time, smallest, largest, tap_figures, tap_weights)

INPUT_CM = 1.4
PERIOD = 2.5e-9
EDGE = 50e-12
SWEEP = 1.6
SWEEP_STEP = 0.01


def bits(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


def circuit(vdd):
    return f"""
* supplies and bias
vdd VDD 0 {vdd}
vhalf VHALF 0 {vdd}
iref VDD iref 50u
vpd pd 0 0
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias

* summer with its two slicers, held in reset while the tap settles
xhalf inp inn fbp fbn clk dlevp dlevn vbn_sum itap d db e eb VHALF 0 dfe_half
xdac itap b0 b1 b2 b3 b4 vbn_tap VDD 0 tap_dac
vclk clk 0 0
vdlevp dlevp 0 1.25
vdlevn dlevn 0 1.2

* wire load estimate
cwfbp fbp 0 25f
cwfbn fbn 0 25f
"""


def static_deck(vdd):
    lines = ["* summer operating points and ac", header_lines().rstrip(), circuit(vdd)]
    lines += [
        f"vcommon common 0 {INPUT_CM}",
        "vinp inpsource common dc 0 ac 0.5",
        "einn innsource common inpsource common -1",
        "rinp inpsource inp 50",
        "rinn innsource inn 50",
        f"vfbp fbp 0 {vdd}",
        "vfbn fbn 0 0",
    ]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(5)]
    lines += [".control", "set num_threads=1"]
    for code in range(CODES):
        for bit, level in enumerate(bits(code, vdd)):
            lines.append(f"alter vb{bit} dc={level}")
        for state, (high, low) in (("high", (vdd, 0.0)), ("low", (0.0, vdd))):
            lines += [
                f"alter vfbp dc={high}",
                f"alter vfbn dc={low}",
                "op",
                "let diff = v(xhalf.outp) - v(xhalf.outn)",
                "let common = (v(xhalf.outp) + v(xhalf.outn)) / 2",
                "let supply = -i(vhalf)",
                f"echo point {code} {state} $&diff $&common $&supply",
            ]
    # large-signal sweep with no tap current
    for bit, level in enumerate(bits(0, vdd)):
        lines.append(f"alter vb{bit} dc={level}")
    lines += [
        f"alter vfbp dc={vdd}",
        "alter vfbn dc=0",
        f"dc vinp {-SWEEP / 2:g} {SWEEP / 2:g} {SWEEP_STEP / 2:g}",
        "wrdata compression.txt v(xhalf.outp) - v(xhalf.outn)",
    ]
    for bit, level in enumerate(bits(16, vdd)):
        lines.append(f"alter vb{bit} dc={level}")
    lines += [
        "ac dec 40 1e7 3e10",
        "let gain = db(v(xhalf.outp) - v(xhalf.outn))",
        "wrdata gain_reset.txt gain",
        f"alter vclk dc={vdd}",
        "ac dec 40 1e7 3e10",
        "let gain = db(v(xhalf.outp) - v(xhalf.outn))",
        "wrdata gain_evaluate.txt gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_source(name, node, vdd, rises, stop):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {vdd}",
                   f"{rise + PERIOD / 2:.4e} {vdd}", f"{rise + PERIOD / 2 + EDGE:.4e} 0"]
    points.append(f"{stop:.4e} 0")
    return f"{name} {node}source 0 pwl({' '.join(points)})\nr{name} {node}source {node} 50\n"


def tap_deck(vdd, rises, stop):
    # the driver slicer's input flips sign while its clock is low, so q toggles on every rise
    level = 0.1
    points = [f"0 {level}"]
    for rise in rises:
        flip = rise + PERIOD / 2 + 2 * EDGE
        points += [f"{flip:.4e} {level}", f"{flip + EDGE:.4e} {-level}"]
        level = -level
    steps = " ".join(points)
    lines = ["* summer tap settling", header_lines().rstrip(), circuit(vdd)]
    lines += [
        f"vinp inpsource 0 {INPUT_CM}",
        f"vinn innsource 0 {INPUT_CM}",
        "rinp inpsource inp 50",
        "rinn innsource inn 50",
    ]
    lines += [f"vb{bit} b{bit} 0 {vdd}" for bit in range(5)]
    lines += [
        "* driver slicer standing in for the opposite path",
        "xdriver dinp dinn dref dref dclk fbp fbn VDD 0 slicer",
        "vdref dref 0 1.2",
        f"vdinp dinpsource dref pwl({steps})",
        "vdinn dinnsource 0 1.2",
        "rdinp dinpsource dinp 50",
        "rdinn dinnsource dinn 50",
        clock_source("vdclk", "dclk", vdd, rises, stop),
        ".option noinit",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.4e}",
        "let diff = v(xhalf.outp) - v(xhalf.outn)",
        "wrdata tap.txt v(fbp) diff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_mean(time, value, start, stop):
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(value[mask]))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    log = run_ngspice(static_deck(vdd), folder, "summer_static")
    rows = parse_points(log)
    step, full, dnl = tap_figures(tap_weights(rows))
    common = [rows[key][1] for key in rows]
    middle = (rows[16, "high"][1] + rows[16, "low"][1]) / 2
    power = vdd * (rows[16, "high"][2] + rows[16, "low"][2]) / 2

    sweep = read_wrdata(folder / "compression.txt", columns=2)
    compression = compression_point(2 * sweep[:, 0], sweep[:, 1])

    # slicers load the summer most while they evaluate, so the slower of the two phases counts
    poles, gains = [], []
    for phase in ("reset", "evaluate"):
        gain = read_wrdata(folder / f"gain_{phase}.txt", columns=2)
        poles.append(bandwidth(gain[:, 0], gain[:, 1]))
        gains.append(float(gain[0, 1]))
    pole = smallest(poles)
    low_gain = gains[1]

    rises = [1e-9 + index * PERIOD for index in range(4)]
    stop = rises[-1] + PERIOD
    run_ngspice(tap_deck(vdd, rises, stop), folder, "summer_tap")
    wave = read_wrdata(folder / "tap.txt", columns=4)
    time, feedback, diff = wave[:, 0], wave[:, 1], wave[:, 3]
    settles, steps = [], []
    for rise in rises[2:]:
        edge = crossing(time, feedback, vdd / 2, start=rise)
        if edge - rise > PERIOD / 2:
            raise MeasureError(f"feedback edge {edge - rise:.3g} s after the clock edge")
        before = window_mean(time, diff, rise - 200e-12, rise - 20e-12)
        after = window_mean(time, diff, rise + PERIOD - 200e-12, rise + PERIOD - 20e-12)
        settles.append(settle_time(time, diff, edge, before, after))
        steps.append(after - before)
    if steps[0] * steps[1] >= 0:
        raise MeasureError("the tap did not toggle with the driver slicer")

    figures = {
        "summer_gain_db": low_gain,
        "summer_pole_ghz": pole / 1e9,
        "summer_tau_ps": 1e12 / (2 * math.pi * pole),
        "tap_step_mv": step * 1e3,
        "tap_full_mv": full * 1e3,
        "tap_dnl_lsb": dnl,
        "tap_settle_ps": largest(settles) * 1e12,
        "compression_1db_mv": compression * 1e3,
        "output_cm_v": middle,
        "output_cm_min_v": min(common),
        "output_cm_max_v": max(common),
        "summer_power_mw": power * 1e3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as error:
        print(f"summer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
