import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slicer_measure import MeasureError, decisions, resolve_time  # noqa: E402
from sim.spice import SimulationError, environment, header_lines, measured, read_wrdata, run_ngspice  # noqa: E402

PERIOD = 1.25e-9
FIRST_EDGE = 0.6e-9
EDGE = 50e-12
STEP = 15e-3
DLEV = 60e-3
PATTERN = [0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0]
COMMON_MODES = (1.0, 1.45)


def input_waves(common_mode):
    # each bit settles in the reset half before its clock edge
    points = [(0.0, -STEP)]
    for cycle, bit in enumerate(PATTERN):
        change = FIRST_EDGE + cycle * PERIOD - 0.35e-9
        points.append((change, points[-1][1]))
        points.append((change + EDGE, STEP if bit else -STEP))
    positive = " ".join(f"{time:.4e} {common_mode + value / 2:.5f}" for time, value in points)
    negative = " ".join(f"{time:.4e} {common_mode - value / 2:.5f}" for time, value in points)
    return positive, negative


def clock_source(vdd):
    pulse = f"pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"
    opposite = f"pulse({vdd} 0 {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"
    return f"""
* bench clock pair through 50 ohm into the buffer
vclk0 clk0source 0 {pulse}
rclk0 clk0source clk0 50
vclk180 clk180source 0 {opposite}
rclk180 clk180source clk180 50
vpd pd 0 0
xbuffer clk0 clk180 clk clk_odd ckd ckdb pd VDD 0 clk_buf
"""


def tap_load(vdd):
    return f"""
* opposite summer, its tap pair on q and qb
xsummer summerinp summerinn q qb summeroutp summeroutn vbn_sum itap VDD 0 dfe_summer
vsummerinp summerinp 0 {0.78 * vdd:.4f}
vsummerinn summerinn 0 {0.78 * vdd:.4f}
xtapdac itap VDD VDD VDD VDD VDD vbn_tap VDD 0 tap_dac
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd_bias VDD 0 bias
iref iref 0 50u
vpdbias pd_bias 0 0
"""


def deck(common_mode, vdd, stop):
    positive, negative = input_waves(common_mode)
    return f"""* slicer resolution at input common mode {common_mode}
{header_lines()}
vsupply VDD 0 {vdd}
vslicer slicersupply 0 {vdd}

* summer outputs, 500 ohm a side
vsourcep sourcep 0 pwl({positive})
vsourcen sourcen 0 pwl({negative})
xloadp sourcep inp 0 sky130_fd_pr__res_high_po_1p41 l=1.0
xloadn sourcen inn 0 sky130_fd_pr__res_high_po_1p41 l=1.0

* threshold levels
vreference reference 0 {common_mode}
vdlevp dlevp 0 {common_mode + DLEV / 2}
vdlevn dlevn 0 {common_mode - DLEV / 2}
{clock_source(vdd)}
* data slicer under test and level slicer beside it
xdata inp inn reference reference clk q qb slicersupply 0 slicer
xlevel inp inn dlevp dlevn clk qlevel qblevel VDD 0 slicer

* deserialiser samplers, hd inverter size
xsamplenq sampleq q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepq sampleq q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplenqb sampleqb qb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepqb sampleqb qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplenqe sampleqe qlevel 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepqe sampleqe qlevel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplenqbe sampleqbe qblevel 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepqbe sampleqbe qblevel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
{tap_load(vdd)}
* wire load estimate
cwinp inp 0 10f
cwinn inn 0 10f
cwq q 0 10f
cwqb qb 0 10f
cwqlevel qlevel 0 10f
cwqblevel qblevel 0 10f
cwclk clk 0 10f

.control
set num_threads=1
tran 1p {stop:.4e} 0 2p
wrdata resolve.txt v(clk) v(q) v(qb) v(qlevel) v(qblevel)
meas tran supply_current avg i(vslicer) from={FIRST_EDGE + PERIOD:.4e} to={FIRST_EDGE + (len(PATTERN) - 1) * PERIOD:.4e}
.endc
.end
"""


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    stop = FIRST_EDGE + len(PATTERN) * PERIOD
    worst = 0.0
    powers = []
    for common_mode in COMMON_MODES:
        name = f"resolve_cm{round(common_mode * 100)}"
        log = run_ngspice(deck(common_mode, vdd, stop), folder, name)
        data = read_wrdata(folder / "resolve.txt", columns=10)
        (folder / "resolve.txt").rename(folder / f"{name}.txt")
        delay, _ = resolve_time(data[:, 0], data[:, 1], data[:, 3], data[:, 5], vdd, PATTERN)
        worst = max(worst, delay)

        # the level slicer sees the data minus dlev, so it must stay low, which checks the threshold pair polarity
        level = decisions(data[:, 0], data[:, 1], data[:, 7], data[:, 9], vdd)
        if any(level[: len(PATTERN)]):
            raise MeasureError(f"level slicer decided {level[: len(PATTERN)]} against a threshold above the data")
        powers.append(-measured(log, "supply_current") * vdd)

    print(f"resolve_ps = {worst * 1e12:.1f}")
    print(f"power_mw = {max(powers) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
