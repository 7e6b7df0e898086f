import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI_PS = 625.0
FLOOR_LOG10 = -30.0
KEYS = ("corner", "channel_db", "ctle", "tap", "offsets_ps", "ber_log10", "ber_log10_centre", "bathtub_width_ui",
        "noise_rms_mv", "jitter_rms_ps", "offset_mv")


def read_record(folder):
    path = Path(folder) / "bathtub.json"
    if not path.is_file():
        raise ValueError(f"{path} not found: run the model bench first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    missing = [key for key in KEYS if key not in record]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if len(record["offsets_ps"]) != len(record["ber_log10"]) or len(record["offsets_ps"]) < 3:
        raise ValueError(f"{path}: offsets and error ratios differ in length")
    return record


def bathtub_plot(record, out):
    offsets = np.asarray(record["offsets_ps"], dtype=float) / UI_PS
    ber = np.asarray(record["ber_log10"], dtype=float)
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(offsets, np.maximum(ber, FLOOR_LOG10), color="tab:blue")
    axis.axhline(-12, color="gray", linestyle="--", linewidth=0.8)
    axis.text(offsets[0], -11.5, "1e-12", color="gray", fontsize=8)
    axis.set_ylim(FLOOR_LOG10, 1)
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_xlabel("sampling offset from the slicer clock (UI)")
    axis.set_ylabel("log10 BER")
    beyond = " (off scale)" if record["ber_log10_centre"] < FLOOR_LOG10 else ""
    axis.text(0.0, FLOOR_LOG10 + 2, f"log10 BER at the centre {record['ber_log10_centre']:.0f}{beyond}\n"
              f"width at 1e-12 {record['bathtub_width_ui']:.3f} UI", ha="center", fontsize=8)
    axis.set_title(f"Model estimate, {record['channel_db']} dB channel, {record['corner']}, CTLE {record['ctle']} "
                   f"tap {record['tap']} second tap {record['tap2']:+d}\nGaussian noise {record['noise_rms_mv']:.2f} mV rms at the summer output, "
                   f"random jitter {record['jitter_rms_ps']:.2f} ps rms,\nslicer offset {record['offset_mv']:.1f} mV",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_bathtub.py RUN_FOLDER OUT_PNG", file=sys.stderr)
        return 2
    try:
        record = read_record(arguments[0])
    except ValueError as error:
        print(f"plot_bathtub.py: {error}", file=sys.stderr)
        return 1
    bathtub_plot(record, Path(arguments[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
