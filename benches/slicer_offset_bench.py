import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slicer_measure import MeasureError, binary_search, decisions, mismatch_enabled  # noqa: E402
from sim.spice import SimulationError, environment, header_lines, read_wrdata, run_ngspice  # noqa: E402

PERIOD = 1.25e-9
FIRST_EDGE = 0.6e-9
EDGE = 50e-12
CYCLES = 3
COMMON_MODE = 1.2
BOUND = 40e-3
STEPS = 10


def deck(difference, vdd):
    stop = FIRST_EDGE + CYCLES * PERIOD
    pulse = f"pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"
    return f"""* slicer offset, differential input {difference * 1e3:.4f} mV
{header_lines()}
vsupply VDD 0 {vdd}

* summer outputs, 500 ohm a side
* plain resistors here, because a mismatch of the source legs would show up as slicer offset through the kickback
vsourcep sourcep 0 {COMMON_MODE + difference / 2:.7f}
vsourcen sourcen 0 {COMMON_MODE - difference / 2:.7f}
rsourcep sourcep inp 500
rsourcen sourcen inn 500
vreference reference 0 {COMMON_MODE}

* bench clock through 50 ohm
vclk clksource 0 {pulse}
rclk clksource clk 50

xslicer inp inn reference reference clk q qb VDD 0 slicer

* wire load estimate
cwinp inp 0 10f
cwinn inn 0 10f
cwq q 0 10f
cwqb qb 0 10f

.control
set num_threads=1
tran 1p {stop:.4e} 0 2p
wrdata offset.txt v(clk) v(q) v(qb)
.endc
.end
"""


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    if not mismatch_enabled(header):
        raise MeasureError("the header does not switch mismatch on (MC_MM_SWITCH), so no offset can be read")

    runs = []

    def decide(difference):
        name = f"offset_{len(runs):02d}"
        run_ngspice(deck(difference, vdd), folder, name)
        data = read_wrdata(folder / "offset.txt", columns=6)
        (folder / "offset.txt").rename(folder / f"{name}.txt")
        # an input at the threshold may leave the pair unresolved, so only the sign counts here
        bits = decisions(data[:, 0], data[:, 1], data[:, 3], data[:, 5], vdd, margin=0)
        if len(bits) < CYCLES:
            raise MeasureError(f"{len(bits)} decisions read in run {name}, expected {CYCLES}")
        runs.append((difference, bits[-1]))
        return bits[-1] == 1

    offset = binary_search(decide, -BOUND, BOUND, STEPS)
    print(f"offset_mv = {offset * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"slicer offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
