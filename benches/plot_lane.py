"""Writes the eye and training-trace plots of doc/img from one lane bench run folder."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import lane_measure as measure  # noqa: E402
from lane import LEAD, SETTLE_BITS, SIGNALS, UI  # noqa: E402
from sim.spice import read_wrdata  # noqa: E402


def eye_plot(folder, corner, out):
    data = read_wrdata(Path(folder) / "lane.txt", columns=2 * len(SIGNALS))
    t = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, side, clock in ((axes[0], "even", "v(xlane.ck_e)"), (axes[1], "odd", "v(xlane.ck_o)")):
        summer = wave[f"v(xlane.x{side}.outp)"] - wave[f"v(xlane.x{side}.outn)"]
        edges = measure.rising_edges(t, wave[clock], 0.5 * np.max(wave[clock]))
        edges = edges[(edges > LEAD + SETTLE_BITS * UI) & (edges + UI < t[-1])]
        offsets = np.linspace(-UI, UI, 201)
        for edge in edges:
            axis.plot(offsets * 1e12, np.interp(edge + offsets, t, summer) * 1e3, color="tab:blue",
                      linewidth=0.4, alpha=0.5)
        axis.axvline(0, color="black", linewidth=0.6)
        axis.set_title(f"{side} summer output")
        axis.set_xlabel("time from slicer clock edge (ps)")
    axes[0].set_ylabel("differential (mV)")
    figure.suptitle(f"Transistor lane, 16 dB channel, {corner} (dfe_half extracted, other blocks schematic)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def trace_steps(codes, key):
    """A trace of [word, code] at every change as step points, held to the last word of training."""
    trace = np.asarray(codes.get(key, []), dtype=float)
    if trace.ndim != 2 or trace.shape[0] == 0 or trace.shape[1] != 2:
        raise ValueError(f"the codes hold no {key}")
    if np.any(np.diff(trace[:, 0]) < 0) or trace[-1, 0] > codes["words"]:
        raise ValueError(f"the words of {key} run backwards or past the end of training")
    return np.append(trace[:, 0], codes["words"]), np.append(trace[:, 1], trace[-1, 1])


def training_plot(folder, corner, out):
    codes = json.loads((Path(folder) / "codes_16db.json").read_text())
    moves = [move["word"] for move in codes.get("clock_moves", []) if 0 <= move["word"] <= codes["words"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, height_ratios=(1, 1.4))

    words, steps = trace_steps(codes, "ctle_trace")
    upper.step(words, steps, where="post", color="tab:blue", label="CTLE")
    upper.axhline(codes["best_ctle"], color="tab:blue", linestyle=":", linewidth=0.8, label="best model eye")
    upper.set_ylabel("CTLE code")
    upper.set_ylim(-0.5, 15.5)
    upper.legend(loc="lower right", fontsize=8)

    for key, best, label, colour in (("tap_trace", "best_tap", "tap", "tab:orange"),
                                     ("tap2_trace", "best_tap2", "second tap", "tab:green"),
                                     ("dlev_trace", None, "dLev", "tab:purple")):
        words, steps = trace_steps(codes, key)
        lower.step(words, steps, where="post", color=colour, label=label)
        if best:
            lower.axhline(codes[best], color=colour, linestyle=":", linewidth=0.8)
    lower.axhline(0, color="black", linewidth=0.5)
    lower.set_ylabel("code (tap2 signed)")
    lower.set_xlabel("words from the start of training")
    lower.legend(loc="center left", fontsize=8, ncol=3)

    # clock moves as ticks along the top of each panel
    for axis in (upper, lower):
        axis.plot(moves, [1.0] * len(moves), "v", color="gray", markersize=4, transform=axis.get_xaxis_transform(),
                  clip_on=False, label=None)
    upper.set_title(f"Training on the model, 16 dB channel, {corner} (triangles: clock moves; dotted: best eye)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        print("usage: plot_lane.py RUN_FOLDER CORNER OUTDIR", file=sys.stderr)
        return 2
    folder, corner, out = Path(arguments[0]), arguments[1], Path(arguments[2])
    out.mkdir(parents=True, exist_ok=True)
    eye_plot(folder, corner, out / f"lane_eye_{corner}.png")
    training_plot(folder, corner, out / f"training_{corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
