import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sim.spice import read_wrdata, run_ngspice
from channel import generate, line, measure


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot.py WORKDIR IMAGE", file=sys.stderr)
        return 2
    folder, image = Path(arguments[0]), Path(arguments[1])
    names = [path.name for path in generate.write(folder)]
    run_ngspice(measure.ac_deck(names, line.LOSSES_DB), folder, "plot_ac")
    frequency, responses = measure.responses(read_wrdata(folder / "ac.txt"), len(line.LOSSES_DB))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    smooth = np.linspace(10e6, 5e9, 400)
    marks = slice(15, np.searchsorted(frequency, 5e9), 32)
    for loss, response in zip(line.LOSSES_DB, responses):
        curve, = axes.plot(smooth / 1e9, line.loss_db(smooth, line.length_for(loss)), label=f"{loss} dB")
        simulated = -20 * np.log10(np.abs(2 * response[marks]))
        axes.plot(frequency[marks] / 1e9, simulated, "o", markersize=3, color=curve.get_color())
    axes.axvline(line.NYQUIST / 1e9, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential loss (dB)")
    axes.set_title("channel loss, RLGC formula (lines) and ngspice ac (dots)", fontsize=10)
    axes.set_xlim(0, 5)
    axes.set_ylim(0, 70)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
