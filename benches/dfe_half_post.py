import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slicer_measure import MeasureError, check_levels, decisions, levels_before, resolve_time  # noqa: E402
from sim.spice import SimulationError, environment, read_wrdata  # noqa: E402

# the bits of vpattern in benches/dfe_half.sp
PATTERN = [0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0]
STEP = 15e-3
LEAD = 50e-12
TOLERANCE = 0.1


def resolve_figure(folder, vdd):
    data = read_wrdata(Path(folder) / "resolve.txt", columns=14)
    time, clock = data[:, 0], data[:, 1]
    data_q, data_qb, error_q, error_qb = data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    summer = data[:, 11] - data[:, 13]

    # the deck sets the summer input from the gain it found, so the output itself is checked at every edge
    # whose delay is timed
    changes = [cycle for cycle in range(1, len(PATTERN)) if PATTERN[cycle] != PATTERN[cycle - 1]]
    check_levels(levels_before(time, clock, summer, vdd, LEAD), PATTERN, STEP, TOLERANCE, changes)

    delay, _ = resolve_time(time, clock, data_q, data_qb, vdd, PATTERN)

    # the error slicer sees the data less dlev, so it must stay low, which checks the threshold pair polarity
    level = decisions(time, clock, error_q, error_qb, vdd)
    if len(level) < len(PATTERN) or any(level[: len(PATTERN)]):
        raise MeasureError(f"error slicer decided {level[: len(PATTERN)]} against a threshold above the data")
    return delay


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    print(f"resolve_ps = {resolve_figure(folder, vdd) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"dfe_half bench failed: {error}", file=sys.stderr)
        sys.exit(1)
