import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from clock_measure import MeasureError, empty_cells, mean_between, settle_time, worst  # noqa: E402
from sim.spice import SimulationError, environment, header_lines, read_wrdata, run_ngspice  # noqa: E402

CELLS = ["bias", "ctle_stage", "dfe_summer", "tap_dac", "rx_term"]
POWER_DOWN = 20e-9
WAKE = 320e-9
STOP = 720e-9
EDGE = 50e-12
LINES = ("ctle", "sum", "tap", "det")
BIAS_FRACTION = 0.01
COMMON_MODE_TOLERANCE = 5e-3
TAIL_FRACTION = 0.02
COLUMNS = (
    "pd", "vbn_ctle", "vbn_sum", "vbn_tap", "vbn_det",
    "stage1p", "stage1n", "stage2p", "stage2n", "i(vtail1)", "i(vtail2)",
    "evenp", "evenn", "oddp", "oddn",
)


def deck(vdd):
    return f"""* wake from power-down
{header_lines()}
vdd VDD 0 {vdd}
vpd pd 0 pwl(0 0 {POWER_DOWN:.4e} 0 {POWER_DOWN + EDGE:.4e} {vdd} {WAKE:.4e} {vdd} {WAKE + EDGE:.4e} 0)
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
* detector inputs
cwdetp stage2p 0 20f
cwdetn stage2n 0 20f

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

* det_power tails on vbn_det
vdetdrain detdrain 0 1.0
xdettail detdrain vbn_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 0.2n {STOP:.4e} 0 0.5n
wrdata wake.txt {" ".join(name if name.startswith("i(") else f"v({name})" for name in COLUMNS)}
.endc
.end
"""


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

    print(f"wake_bias_ns = {worst(bias)[1] * 1e9:.2f}")
    print(f"wake_ctle_ns = {worst(ctle)[1] * 1e9:.2f}")
    print(f"wake_summer_ns = {worst(summer)[1] * 1e9:.2f}")
    print(f"wake_tail_ua = {min(steady('i(vtail1)'), steady('i(vtail2)')) * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
