import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ctle_measure import (  # noqa: E402
    MeasurementError, boost_summary, compression_db, gain_at, plateau_swing, pole_frequency,
)
from sim.spice import SimulationError, environment, header_lines, measured, read_wrdata, run_ngspice  # noqa: E402

CODES = range(16)
BOOST_FREQUENCY = 800e6
SQUARE_PERIOD = 20e-9
LARGE_SWING = 0.7
SMALL_SWING = 0.02
EDGE = 0.5e-9
STUB_LOADS = {"dfe_summer": 10e-15, "det_bpf": 5e-15, "det_power": 5e-15}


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


def output_loads(stubs):
    text = """
* second stage loads: both summers, band-pass and low-pass detector inputs
xsummereven outp outn VDD 0 sumevenp sumevenn vbn_sum itapeven VDD 0 dfe_summer
xsummerodd outp outn 0 VDD sumoddp sumoddn vbn_sum itapodd VDD 0 dfe_summer
xbandpass outp outn 0 0 0 0 0 0 0 bandp bandn 0 VDD 0 det_bpf
xpower outp outn bandp bandn 0 0 0 0 0 vint vidle vtop vbn_det VDD 0 det_power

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
    return "\n".join(f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))


def ac_deck(vdd, stubs):
    runs = []
    for code in CODES:
        alters = "\n".join(f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4))
        runs.append(f"""{alters}
ac lin 1 1k 1k
wrdata dc{code}.txt v(outp)-v(outn) v(midp)-v(midn)
ac dec 40 10meg 3g
wrdata ac{code}.txt v(outp)-v(outn) v(midp)-v(midn)""")
    runs.append("\n".join(f"alter vcode{bit} dc=0" for bit in range(4)))
    runs_text = "\n".join(runs)
    return f"""* ctle cascade ac response at every code
{header_lines()}
vsupply VDD 0 {vdd}
vctle ctlesupply 0 {vdd}
{BIAS}
* input at 0.72 vdd common mode
vcommon common 0 {0.72 * vdd:.4f}
vinp inp common dc 0 ac 0.5
vinn inn common dc 0 ac -0.5
{code_sources(0, vdd)}
xfirst inp inn midp midn code0 code1 code2 code3 vbn_ctle ctlesupply 0 ctle_stage
xsecond midp midn outp outn code0 code1 code2 code3 vbn_ctle ctlesupply 0 ctle_stage
{output_loads(stubs)}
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


def compression_deck(vdd, periods):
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
xfirst{name} in{name}p in{name}n mid{name}p mid{name}n 0 0 0 0 vbn_ctle VDD 0 ctle_stage
xsecond{name} mid{name}p mid{name}n out{name}p out{name}n 0 0 0 0 vbn_ctle VDD 0 ctle_stage

* wire load estimate
cwmid{name}p mid{name}p 0 10f
cwmid{name}n mid{name}n 0 10f
cwout{name}p out{name}p 0 50f
cwout{name}n out{name}n 0 50f
""")
    return f"""* ctle first stage compression at {LARGE_SWING * 1e3:.0f} mVppd
{header_lines()}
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


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    stubs = [cell for cell in STUB_LOADS if not cell_has_devices(netlist, cell)]
    if stubs:
        print(f"note: {', '.join(stubs)} empty, so 30 fF a side stands in for the loads", file=sys.stderr)

    log = run_ngspice(ac_deck(vdd, stubs), folder, "ctle_ac")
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
    summary = boost_summary(boosts)
    # each stage's share of the dc gain, from stage one and the cascade
    dc_second = [cascade - first for cascade, first in zip(dc_cascade, dc_first)]
    stage_gains = dc_first + dc_second

    poles = []
    for name in ("zout", "zmid"):
        frequency, (impedance,) = read_complex(folder / f"{name}.txt", 1)
        poles.append(pole_frequency(frequency, np.abs(impedance)))

    periods = 4
    run_ngspice(compression_deck(vdd, periods), folder, "ctle_compression")
    data = read_wrdata(folder / "swing.txt", columns=8)
    time = data[:, 0]
    swings = [plateau_swing(time, data[:, 2 * index + 1], SQUARE_PERIOD) for index in range(4)]
    compression = compression_db(*swings)

    for name, value in summary.items():
        print(f"{name} = {value:.3f}")
    print(f"dc_gain_stage1_db = {np.mean(dc_first):.3f}")
    print(f"dc_gain_stage2_db = {np.mean(dc_second):.3f}")
    print(f"dc_gain_db_min = {min(stage_gains):.3f}")
    print(f"dc_gain_db_max = {max(stage_gains):.3f}")
    print(f"pole_ghz = {min(poles) / 1e9:.3f}")
    print(f"pole_second_ghz = {poles[0] / 1e9:.3f}")
    print(f"pole_first_ghz = {poles[1] / 1e9:.3f}")
    print(f"output_cm_min_v = {min(common_modes):.3f}")
    print(f"output_cm_max_v = {max(common_modes):.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"stage1_compression_db = {compression:.3f}")
    for code, boost in zip(CODES, boosts):
        print(f"boost_code{code}_db = {boost:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"ctle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
