import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ctle_measure import MeasurementError, extrapolated_settle, return_loss_db, settle_time  # noqa: E402
from sim.spice import SimulationError, environment, header_lines, measured, read_wrdata, run_ngspice  # noqa: E402

PAD_CAPACITANCE = "200f"
COUPLING = "100n"
TOLERANCE = 10e-3
FAST_STOP = 300e-6
# the divider alone settles in milliseconds, so the slow run stops early and the
# settling time is extrapolated from an exponential fitted to its tail
SLOW_STOP = 1.2e-3
SLOW_FIT_FROM = 0.4e-3


def front_end(vdd, code):
    codes = "\n".join(f"vct{k} ct{k} 0 {vdd if code >= k else 0}" for k in range(1, 16))
    lines = " ".join(f"ct{k}" for k in range(1, 16))
    return f"""
vsupply VDD 0 {vdd}
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pdbias VDD 0 bias
iref VDD iref 50u
vpdbias pdbias 0 0

* pad and esd capacitance
cpadp pad_p 0 {PAD_CAPACITANCE}
cpadn pad_n 0 {PAD_CAPACITANCE}

xterm pad_p pad_n vcm cm_fast VDD 0 rx_term
xfirst pad_p pad_n midp midn {lines} vbn_ctle VDD 0 ctle_stage
xsecond midp midn outp outn {lines} vbn_ctle VDD 0 ctle_stage
{codes}

* wire load estimate
cwmidp midp 0 10f
cwmidn midn 0 10f
cwoutp outp 0 50f
cwoutn outn 0 50f
"""


def return_loss_deck(vdd):
    # highest code, where the first stage shows its largest input capacitance
    return f"""* differential return loss at the pads
{header_lines()}
{front_end(vdd, 15)}
vfast cm_fast 0 0
iprobe pad_n pad_p dc 0 ac 1

.control
set num_threads=1
ac dec 40 10meg 800meg
wrdata impedance.txt v(pad_p)-v(pad_n)
.endc
.end
"""


def settle_deck(vdd, fast, stop, name):
    return f"""* common-mode settling from discharged coupling capacitors, cm_fast {'high' if fast else 'low'}
{header_lines()}
{front_end(vdd, 0)}
vfast cm_fast 0 {vdd if fast else 0}

* board coupling and a 50 ohm source a side at 0 V
vlaunch launch 0 0
rsourcep launch boardp 50
rsourcen launch boardn 50
ccouplep boardp pad_p {COUPLING}
ccouplen boardn pad_n {COUPLING}
.ic v(pad_p)=0 v(pad_n)=0 v(vcm)=0

.control
set num_threads=1
op
print v(vcm)
tran {stop / 2000:.3e} {stop:.3e} 0 {stop / 1000:.3e}
wrdata {name}.txt v(vcm) v(pad_p) v(pad_n)
.endc
.end
"""


def worst_deviation(data, final):
    return np.abs(data[:, [1, 3, 5]] - final).max(axis=1)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    run_ngspice(return_loss_deck(vdd), folder, "return_loss")
    data = read_wrdata(folder / "impedance.txt", columns=3)
    impedance = data[:, 1] + 1j * data[:, 2]
    loss = return_loss_db(impedance)

    settle = {}
    for name, fast, stop in (("fast", True, FAST_STOP), ("slow", False, SLOW_STOP)):
        log = run_ngspice(settle_deck(vdd, fast, stop, f"settle_{name}"), folder, f"settle_{name}")
        final = measured(log, "v(vcm)")
        data = read_wrdata(folder / f"settle_{name}.txt", columns=6)
        time = data[:, 0]
        worst = worst_deviation(data, final)
        settled = settle_time(time, worst, 0.0, TOLERANCE)
        if settled is None:
            settled, tau = extrapolated_settle(time, worst, 0.0, TOLERANCE, stop / 2 if fast else SLOW_FIT_FROM)
            print(f"cm_tau_us_{name} = {tau * 1e6:.1f}")
        settle[name] = settled

    print(f"rl_min_db = {loss.min():.2f}")
    print(f"zdiff_dc_ohm = {abs(impedance[0]):.1f}")
    print(f"cm_settle_us_fast = {settle['fast'] * 1e6:.1f}")
    print(f"cm_settle_us_slow = {settle['slow'] * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"return loss bench failed: {error}", file=sys.stderr)
        sys.exit(1)
