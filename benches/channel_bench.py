import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim.spice import SimulationError, read_wrdata, run_ngspice
from channel import generate, line, measure


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set: run this bench through signoff", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        paths = generate.write(folder)
        (folder / "ac.txt").unlink(missing_ok=True)
        run_ngspice(measure.ac_deck([path.name for path in paths], line.LOSSES_DB), folder, "channel_ac")
        frequency, responses = measure.responses(read_wrdata(folder / "ac.txt"), len(line.LOSSES_DB))

        # S21 is twice the load voltage for 1 V differential drive
        losses = {}
        for nominal, response in zip(line.LOSSES_DB, responses):
            losses[nominal] = measure.loss_at(frequency, 2 * response)
        error = measure.worst_error(losses)
    except (SimulationError, measure.MeasurementError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    for nominal, loss in losses.items():
        print(f"loss_{nominal:02d}db = {loss:.4f}")
    print(f"loss_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
