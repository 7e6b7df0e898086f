import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from clock_measure import (  # noqa: E402
    MeasureError, edge_delays, empty_cells, mean_between, pair_skew, tone_amplitude, transition_times, worst,
)
from sim.spice import SimulationError, environment, header_lines, measured, read_wrdata, run_ngspice  # noqa: E402

PERIOD = 1.25e-9
FIRST_EDGE = 0.5e-9
EDGE = 50e-12
CYCLES = 6
SKIP = 2
POWER_DOWN = FIRST_EDGE + CYCLES * PERIOD
STOP = POWER_DOWN + 2 * PERIOD
LINES = ("ctle", "sum", "tap", "det")
UNIT_DRAINS = {"low": 0.4, "high": 1.0}
LADDER_CURRENT = 3.3e-6
COLUMNS = ("clk0", "clk180", "ck_e", "ck_o", "ckd", "ckdb", "i(vclock)", "i(vbias)")


def deck(vdd):
    slicers = []
    for phase in ("e", "o"):
        # even slicers decide alike and odd ones apart, the worst case for load skew
        for index in range(2):
            sign = -1 if phase == "o" and index else 1
            slicers.append(
                f"xslicer{phase}{index} in{phase}{index}p in{phase}{index}n ref ref ck_{phase} "
                f"q{phase}{index} qb{phase}{index} vddslicer 0 slicer\n"
                f"vin{phase}{index}p in{phase}{index}p 0 {1.2 + sign * 0.01:.3f}\n"
                f"vin{phase}{index}n in{phase}{index}n 0 {1.2 - sign * 0.01:.3f}\n"
                f"cwq{phase}{index} q{phase}{index} 0 5f\n"
                f"cwqb{phase}{index} qb{phase}{index} 0 5f"
            )
    probes = []
    for line in LINES:
        for label, drain in UNIT_DRAINS.items():
            probes.append(
                f"vunit{line}{label} drain{line}{label} 0 {drain}\n"
                f"xunit{line}{label} drain{line}{label} vbn_{line} 0 0 sky130_fd_pr__nfet_01v8 "
                f"w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
            )
    prints = " ".join(f"i(vunit{line}{label})" for line in LINES for label in UNIT_DRAINS)
    pulse = f"{EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e}"
    return f"""* clock buffer and bias bench
{header_lines()}
vdd VDD 0 {vdd}
vclock vddclock VDD 0
vbias vddbias VDD 0
vslicer vddslicer VDD 0

* bench clock pair through 50 ohm
vclk0 clk0source 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {pulse})
rclk0 clk0source clk0 50
vclk180 clk180source 0 pulse(0 {vdd} {FIRST_EDGE + PERIOD / 2 - EDGE / 2:.4e} {pulse})
rclk180 clk180source clk180 50
vpd pd 0 pwl(0 0 {POWER_DOWN:.4e} 0 {POWER_DOWN + EDGE:.4e} {vdd})
xbuffer clk0 clk180 ck_e ck_o ckd ckdb pd vddclock 0 clk_buf

* two slicers on each phase
vref ref 0 1.2
{chr(10).join(slicers)}

* wire load estimate
cwcke ck_e 0 30f
cwcko ck_o 0 30f
cwckd ckd 0 20f
cwckdb ckdb 0 20f
* flop clock pin estimate
cflopckd ckd 0 5f
cflopckdb ckdb 0 5f

* bias from the bench reference
iref vddbias iref 50u
vpdbias pdbias 0 0
* dlev ladder current, switched on for a second operating point
iladder vr_hi vr_lo 0
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pdbias vddbias 0 bias

* unit tail probes
{chr(10).join(probes)}

.control
set num_threads=1
op
print {prints}
print v(vr_lo) v(vr_hi)
alter iladder dc={LADDER_CURRENT}
op
let loaded_lo = v(vr_lo)
let loaded_hi = v(vr_hi)
print loaded_lo loaded_hi
alter iladder dc=0
tran 1p {STOP:.4e}
wrdata clock.txt {" ".join(f"v({name})" if not name.startswith("i(") else name for name in COLUMNS)}
.endc
.end
"""


def columns(data):
    if data.shape[1] != 2 * len(COLUMNS):
        raise SimulationError(f"clock.txt has {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    folder = Path(environment("SIGNOFF_DIR"))
    missing = empty_cells(Path(environment("SIGNOFF_NETLIST")).read_text(), ["clk_buf", "slicer", "bias"])
    if missing:
        raise SimulationError(f"cell {', '.join(missing)} is still an empty stub")

    log = run_ngspice(deck(vdd), folder, "clock")
    time, wave = columns(read_wrdata(folder / "clock.txt"))

    half = vdd / 2
    start = FIRST_EDGE + SKIP * PERIOD
    window = time <= POWER_DOWN
    time_run = time[window]
    run = {name: values[window] for name, values in wave.items()}

    delay = {}
    for phase, source in (("e", "clk0"), ("o", "clk180")):
        for direction in ("rise", "fall"):
            delay[phase, direction] = edge_delays(
                time_run, run[source], run[f"ck_{phase}"], half, direction, start)
    skews = {direction: float(abs(delay["e", direction].mean() - delay["o", direction].mean()))
             for direction in ("rise", "fall")}

    edges = {}
    for name in ("ck_e", "ck_o"):
        for direction in ("rise", "fall"):
            edges[name, direction] = float(transition_times(
                time_run, run[name], 0.2 * vdd, 0.8 * vdd, direction, start).max())
    digital = {}
    for name in ("ckd", "ckdb"):
        for direction in ("rise", "fall"):
            digital[name, direction] = float(transition_times(
                time_run, run[name], 0.2 * vdd, 0.8 * vdd, direction, start).max())

    # deserialiser clock against each slicer clock
    sampling = {
        "rise": edge_delays(time_run, run["ck_e"], run["ckd"], half, "rise", start),
        "fall": edge_delays(time_run, run["ck_o"], run["ckd"], half, "rise", start, "fall"),
    }
    sampling_all = np.concatenate(list(sampling.values()))
    pair = pair_skew(time_run, run["ckd"], run["ckdb"], half, start)

    stop = FIRST_EDGE + CYCLES * PERIOD - PERIOD / 4
    first = stop - (CYCLES - SKIP) * PERIOD
    clock_power = -mean_between(time, wave["i(vclock)"], first, stop) * vdd
    bias_power = -mean_between(time, wave["i(vbias)"], first, stop) * vdd

    tone = tone_amplitude(time, wave["ckd"] - wave["ckdb"], 1 / PERIOD, first, stop)

    held = time >= POWER_DOWN + PERIOD
    if not held.any():
        raise MeasureError("no samples after power-down")
    gated_peak = max(wave["ck_e"][held].max(), wave["ck_o"][held].max())
    idle_swing = min(np.ptp(wave["ckd"][held]), np.ptp(wave["ckdb"][held]))

    units = {}
    for line in LINES:
        for label in UNIT_DRAINS:
            units[line, label] = -measured(log, f"i(vunit{line}{label})") * 1e6

    print(f"clk_delay_e_ps = {delay['e', 'rise'].mean() * 1e12:.2f}")
    print(f"clk_delay_o_ps = {delay['o', 'rise'].mean() * 1e12:.2f}")
    print(f"clk_delay_fall_e_ps = {delay['e', 'fall'].mean() * 1e12:.2f}")
    print(f"clk_delay_fall_o_ps = {delay['o', 'fall'].mean() * 1e12:.2f}")
    print(f"clk_skew_ps = {worst(skews)[1] * 1e12:.2f}")
    print(f"clk_edge_ps = {worst(edges)[1] * 1e12:.2f}")
    print(f"clk_dig_edge_ps = {worst(digital)[1] * 1e12:.2f}")
    print(f"ckd_rise_delay_ps = {sampling['rise'].mean() * 1e12:.2f}")
    print(f"ckd_fall_delay_ps = {sampling['fall'].mean() * 1e12:.2f}")
    print(f"ckd_delay_min_ps = {sampling_all.min() * 1e12:.2f}")
    print(f"ckd_delay_max_ps = {sampling_all.max() * 1e12:.2f}")
    print(f"ckd_pair_skew_ps = {pair * 1e12:.2f}")
    print(f"ckd_tone_mv = {tone * 1e3:.1f}")
    print(f"clk_gated_peak_mv = {gated_peak * 1e3:.2f}")
    print(f"ckd_idle_swing_mv = {idle_swing * 1e3:.1f}")
    print(f"clk_power_mw = {clock_power * 1e3:.3f}")
    print(f"bias_power_mw = {bias_power * 1e3:.3f}")
    low, high = measured(log, "v(vr_lo)"), measured(log, "v(vr_hi)")
    shift = max(abs(measured(log, "loaded_lo") - low), abs(measured(log, "loaded_hi") - high))
    print(f"vr_lo_v = {low:.4f}")
    print(f"vr_hi_v = {high:.4f}")
    print(f"vr_load_shift_mv = {shift * 1e3:.2f}")
    print(f"unit_current_ua_min = {worst(units, min)[1]:.2f}")
    print(f"unit_current_ua_max = {worst(units, max)[1]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
