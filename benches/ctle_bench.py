import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ctle_measure import (  # noqa: E402
    MeasurementError, boost_summary, compression_db, gain_at, plateau_swing, pole_frequency, worse_state,
)
from sim.spice import SimulationError, environment, header_lines, measured, read_wrdata, run_ngspice  # noqa: E402

CODES = range(16)
LINES = range(1, 16)
THERMOMETER = " ".join(f"ct{k}" for k in LINES)
ALL_LOW = " ".join("0" for _ in LINES)
BOOST_FREQUENCY = 800e6
SQUARE_PERIOD = 20e-9
LARGE_SWING = 0.7
SMALL_SWING = 0.02
EDGE = 0.5e-9
STUB_LOADS = {"dfe_summer": 10e-15, "det_bpf": 5e-15, "det_power": 5e-15}
ROOT = Path(__file__).resolve().parents[1]
DETECTOR = ROOT / "analog" / "detector.sp"
CONFIG = ROOT / "signoff" / "lane.toml"
# det_pd low in training and tracking, high in the data state
STATES = {"awake": 0, "asleep": 1}
# how each judged figure fares worse: against an upper limit, a lower limit, or a two-sided window
SENSES = {
    "boost_min_db": "max", "boost_max_db": "min", "step_max_db": "max", "step_min_db": "min",
    "dc_gain_stage1_db": "window", "dc_gain_stage2_db": "window", "dc_gain_db_min": "min",
    "dc_gain_db_max": "max", "pole_ghz": "min", "stage1_compression_db": "max",
}


def cell_has_devices(netlist_text, cell):
    match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\s*\.ends\b", netlist_text)
    if not match:
        raise SimulationError(f"cell {cell} is missing from the netlist")
    return any(line.strip() and not line.lstrip().startswith("*") for line in match[1].splitlines())


BIAS = """
* bias cell from the bench reference
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pdbias VDD 0 bias
iref VDD iref 50u
vpdbias pdbias 0 0
"""


def detector_load(outp, outn, det_pd, label=""):
    """The whole detector on a ctle output, trim and thresholds at mid code, band select, word clock held."""
    mid = " ".join(["0"] * 7 + ["VDD"])
    return f"""
* detector {'asleep' if det_pd else 'awake'} through its own power-down
xdetector{label} {outp} {outn} 0 0 0 0 0 0 0 VDD {mid} {mid}
+ 0 dethi{label} detlo{label} 0 {'VDD' if det_pd else '0'} vbn_det VDD 0 detector
"""


def output_loads(stubs, det_pd):
    text = """
* second stage loads: both summers and the detector inputs
xsummereven outp outn VDD 0 sumevenp sumevenn vbn_sum itapeven VDD 0 dfe_summer
xsummerodd outp outn 0 VDD sumoddp sumoddn vbn_sum itapodd VDD 0 dfe_summer
""" + detector_load("outp", "outn", det_pd) + """
* wire load estimate
cwmidp midp 0 10f
cwmidn midn 0 10f
cwoutp outp 0 20f
cwoutn outn 0 20f
"""
    if "dfe_summer" not in stubs:
        text += "\n* tap currents\nitapeven itapeven 0 50u\nitapodd itapodd 0 50u\n"
    stand_in = sum(STUB_LOADS[cell] * (2 if cell == "dfe_summer" else 1) for cell in stubs)
    if stand_in:
        # wire load estimate standing in for the input capacitance of empty load cells
        text += f"cwstubp outp 0 {stand_in * 1e15:.0f}f\ncwstubn outn 0 {stand_in * 1e15:.0f}f\n"
    return text


def code_sources(code, vdd):
    return "\n".join(f"vct{k} ct{k} 0 {vdd if code >= k else 0}" for k in LINES)


def ac_deck(vdd, stubs, det_pd):
    runs = []
    for code in CODES:
        alters = "\n".join(f"alter vct{k} dc={vdd if code >= k else 0}" for k in LINES)
        runs.append(f"""{alters}
ac lin 1 1k 1k
wrdata dc{code}.txt v(outp)-v(outn) v(midp)-v(midn)
ac dec 40 10meg 3g
wrdata ac{code}.txt v(outp)-v(outn) v(midp)-v(midn)""")
    runs.append("\n".join(f"alter vct{k} dc=0" for k in LINES))
    runs_text = "\n".join(runs)
    return f"""* ctle cascade ac response at every code
{header_lines()}.include {DETECTOR}
vsupply VDD 0 {vdd}
vctle ctlesupply 0 {vdd}
{BIAS}
* input at 0.72 vdd common mode
vcommon common 0 {0.72 * vdd:.4f}
vinp inp common dc 0 ac 0.5
vinn inn common dc 0 ac -0.5
{code_sources(0, vdd)}
xfirst inp inn midp midn {THERMOMETER} vbn_ctle ctlesupply 0 ctle_stage
xsecond midp midn outp outn {THERMOMETER} vbn_ctle ctlesupply 0 ctle_stage
{output_loads(stubs, det_pd)}
* test currents for the output impedance
iprobemid midp midn dc 0 ac 0
iprobeout outp outn dc 0 ac 0

.control
set num_threads=1
op
print v(midp) v(outp) i(vctle)
{runs_text}
alter vinp ac=0
alter vinn ac=0
alter iprobeout ac=1
ac dec 40 10meg 20g
wrdata zout.txt v(outp)-v(outn)
alter iprobeout ac=0
alter iprobemid ac=1
ac dec 40 10meg 20g
wrdata zmid.txt v(midp)-v(midn)
.endc
.end
"""


def square_points(swing, periods):
    points = []
    for cycle in range(periods):
        start = cycle * SQUARE_PERIOD
        half = SQUARE_PERIOD / 2
        points += [(start, -swing / 2), (start + EDGE, swing / 2), (start + half, swing / 2),
                   (start + half + EDGE, -swing / 2)]
    return points


def pwl(points, common, sign):
    return " ".join(f"{time:.4e} {common + sign * value / 2:.5f}" for time, value in points)


def compression_deck(vdd, periods, det_pd):
    common = 0.72 * vdd
    text = []
    for name, swing in (("small", SMALL_SWING), ("large", LARGE_SWING)):
        points = square_points(swing, periods)
        text.append(f"""
* {name} swing through 50 ohm a side
vsource{name}p source{name}p 0 pwl({pwl(points, common, 1)})
vsource{name}n source{name}n 0 pwl({pwl(points, common, -1)})
rsource{name}p source{name}p in{name}p 50
rsource{name}n source{name}n in{name}n 50
xfirst{name} in{name}p in{name}n mid{name}p mid{name}n {ALL_LOW} vbn_ctle VDD 0 ctle_stage
xsecond{name} mid{name}p mid{name}n out{name}p out{name}n {ALL_LOW} vbn_ctle VDD 0 ctle_stage

* wire load estimate
cwmid{name}p mid{name}p 0 10f
cwmid{name}n mid{name}n 0 10f
cwout{name}p out{name}p 0 50f
cwout{name}n out{name}n 0 50f
{detector_load(f"out{name}p", f"out{name}n", det_pd, name)}""")
    return f"""* ctle first stage compression at {LARGE_SWING * 1e3:.0f} mVppd
{header_lines()}.include {DETECTOR}
vsupply VDD 0 {vdd}
{BIAS}
{''.join(text)}
.control
set num_threads=1
tran 20p {periods * SQUARE_PERIOD:.4e} 0 50p
wrdata swing.txt v(insmallp)-v(insmalln) v(midsmallp)-v(midsmalln) v(inlargep)-v(inlargen) v(midlargep)-v(midlargen)
.endc
.end
"""


def read_complex(path, pairs):
    data = read_wrdata(path, columns=3 * pairs)
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(pairs)]


def window_centres(path=CONFIG):
    """Centre of each two-sided ctle row's window, by figure name, from a configuration and what it includes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"configuration {path}: {error}") from error
    centres = window_centres(ROOT / data["include"]) if "include" in data else {}
    for row in data.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "ctle" and "min" in row and "max" in row:
            centres[figure] = (row["min"] + row["max"]) / 2
    return centres


def senses(centres):
    """Sense of every judged figure, with each window's centre in place of "window"."""
    resolved = {}
    for figure, sense in SENSES.items():
        if sense == "window":
            if figure not in centres:
                raise MeasurementError(f"no two-sided row on ctle.{figure} in the limits")
            sense = centres[figure]
        resolved[figure] = sense
    return resolved


def measure_state(folder, vdd, stubs, state, det_pd):
    """Every ctle figure with the detector in one state."""
    log = run_ngspice(ac_deck(vdd, stubs, det_pd), folder, f"ctle_ac_{state}")
    common_modes = [measured(log, "v(midp)"), measured(log, "v(outp)")]
    power = -measured(log, "i(vctle)") * vdd
    boosts, dc_first, dc_cascade = [], [], []
    for code in CODES:
        _, (dc_out, dc_mid) = read_complex(folder / f"dc{code}.txt", 2)
        frequency, (ac_out, _) = read_complex(folder / f"ac{code}.txt", 2)
        cascade_db = 20 * np.log10(np.abs(ac_out))
        cascade_dc = 20 * np.log10(abs(dc_out[0]))
        boosts.append(gain_at(frequency, cascade_db, BOOST_FREQUENCY) - cascade_dc)
        dc_first.append(20 * np.log10(abs(dc_mid[0])))
        dc_cascade.append(cascade_dc)
    figures = boost_summary(boosts)
    # each stage's share of the dc gain, from stage one and the cascade
    dc_second = [cascade - first for cascade, first in zip(dc_cascade, dc_first)]
    stage_gains = dc_first + dc_second

    poles = []
    for name in ("zout", "zmid"):
        frequency, (impedance,) = read_complex(folder / f"{name}.txt", 1)
        poles.append(pole_frequency(frequency, np.abs(impedance)))

    periods = 4
    run_ngspice(compression_deck(vdd, periods, det_pd), folder, f"ctle_compression_{state}")
    data = read_wrdata(folder / "swing.txt", columns=8)
    time = data[:, 0]
    swings = [plateau_swing(time, data[:, 2 * index + 1], SQUARE_PERIOD) for index in range(4)]

    figures.update({
        "dc_gain_stage1_db": float(np.mean(dc_first)),
        "dc_gain_stage2_db": float(np.mean(dc_second)),
        "dc_gain_db_min": float(min(stage_gains)),
        "dc_gain_db_max": float(max(stage_gains)),
        "pole_ghz": min(poles) / 1e9,
        "pole_second_ghz": poles[0] / 1e9,
        "pole_first_ghz": poles[1] / 1e9,
        "output_cm_min_v": min(common_modes),
        "output_cm_max_v": max(common_modes),
        "power_mw": power * 1e3,
        "stage1_compression_db": compression_db(*swings),
    })
    figures.update({f"boost_code{code}_db": boost for code, boost in zip(CODES, boosts)})
    return figures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    stubs = [cell for cell in STUB_LOADS if not cell_has_devices(netlist, cell)]
    if stubs:
        print(f"note: {', '.join(stubs)} empty, so 30 fF a side stands in for the loads", file=sys.stderr)
    judged = senses(window_centres())

    results = {state: measure_state(folder, vdd, stubs, state, det_pd) for state, det_pd in STATES.items()}

    # each judged figure from the state that fares worse against its row
    for figure, sense in judged.items():
        _, value = worse_state({state: results[state][figure] for state in STATES}, sense)
        print(f"{figure} = {value:.3f}")
    for state in STATES:
        for figure, value in results[state].items():
            print(f"{figure}_{state} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"ctle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
