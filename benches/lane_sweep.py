import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel.line import LOSSES_DB  # noqa: E402

CONFIG = "signoff/lane.toml"
CORNER = "tt"
OUTPUT = Path("build/sweep")
DOC = Path("doc/sweep.rst")
WORKERS = 2
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURES = ("clock_phase_ps", "errors", "bits", "eye_height_mv", "eye_width_ui", "margin_mv", "model_eye_height_mv",
           "model_margin_mv", "model_eye_error_pct", "model_margin_error_pct", "error_slicer_disagreements",
           "error_slicer_near", "error_slicer_compared", "error_slicer_unresolved", "dlev_update_lane",
           "dlev_update_model", "tap_update_lane", "tap_update_model", "tap2_update_lane", "tap2_update_model",
           "lane_cpu_s")
RECORD = ("channel_db", "corner", "commit", "changed", "command", "exit_code", "wall_s", "cpu_s", "output")


class SweepError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_folder(output, channel_db):
    return Path(output) / f"{channel_db:02d}db"


def bench_folder(folder):
    return Path(folder) / "signoff" / "spec" / "lane" / CORNER


def command(channel_db, folder):
    return ["signoff", "sim", CONFIG, "lane", "--corner", CORNER, "-D", f"lane_channel={channel_db}",
            "--out", str(Path(folder) / "signoff"), "-j", "1"]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                            text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise SweepError(f"git can't name the commit: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip(), bool(status.stdout.strip())


def run_channel(channel_db, output, revision):
    """One lane run through signoff in a folder of its own, recorded in run.json beside signoff's folder."""
    folder = run_folder(output, channel_db)
    folder.mkdir(parents=True, exist_ok=True)
    record_path = folder / "run.json"
    record_path.unlink(missing_ok=True)
    argv = command(channel_db, folder)
    log_path = folder / "signoff.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(argv, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives the CPU time of signoff and everything under it, whatever else runs beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = dict(channel_db=channel_db, corner=CORNER, commit=revision[0], changed=revision[1], command=argv,
                  exit_code=process.returncode, wall_s=round(time.monotonic() - start, 1),
                  cpu_s=round(usage.ru_utime + usage.ru_stime, 1), output=log_path.read_text())
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def parse_figures(text):
    """Figures printed as name = number, and the other non-empty lines; comment lines are skipped."""
    figures, others = {}, []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            others.append(line.strip())
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SweepError(f"unreadable figure: {line.strip()}")
        if name in figures:
            raise SweepError(f"figure {name} printed twice")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise SweepError(f"figure {name} is not finite")
    return figures, others


def read_record(folder):
    path = Path(folder) / "run.json"
    if not path.is_file():
        raise SweepError(f"no run record {shown(path)}")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise SweepError(f"{shown(path)} is not a run record: {error}") from None
    if not isinstance(record, dict) or any(key not in record for key in RECORD):
        raise SweepError(f"{shown(path)} is not a run record")
    return record


def read_run(folder):
    """Figures of one run folder; a run that failed or left a garbled record raises SweepError."""
    record = read_record(folder)
    channel_db = record["channel_db"]
    if record["corner"] != CORNER:
        raise SweepError(f"the run was made at {record['corner']}, not {CORNER}")
    log = bench_folder(folder) / "command.log"
    if not log.is_file():
        lines = [line.strip() for line in str(record["output"]).splitlines() if line.strip()]
        raise SweepError(f"signoff exited {record['exit_code']} without a bench log: {lines[0] if lines else 'no output'}")
    figures, others = parse_figures(log.read_text())
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        reason = others[-1] if others else f"no {', '.join(missing)}"
        raise SweepError(f"the lane bench failed: {reason}")
    if others:
        raise SweepError(f"unparsed line in {log.name}: {others[0]}")
    # signoff exits 1 when a row of the 16 dB channel is missed, and the figures still stand
    if record["exit_code"] not in (0, 1):
        raise SweepError(f"signoff exited {record['exit_code']}")

    deck = bench_folder(folder) / "lane.sp"
    if not deck.is_file():
        raise SweepError(f"no lane deck {shown(deck)}")
    title = deck.read_text().split("\n", 1)[0]
    if f" {channel_db} dB channel," not in title:
        raise SweepError(f"the deck is not on the {channel_db} dB channel: {title}")
    codes_path = bench_folder(folder) / f"codes_{channel_db:02d}db.json"
    if not codes_path.is_file():
        raise SweepError(f"no training result {codes_path.name}")
    try:
        codes = json.loads(codes_path.read_text())
    except ValueError as error:
        raise SweepError(f"{codes_path.name} is garbled: {error}") from None
    if not all(isinstance(codes.get(key), int) for key in ("ctle", "tap", "tap2", "dlev")):
        raise SweepError(f"{codes_path.name} has no ctle, tap, tap2 or dlev code")
    if figures["bits"] <= 0:
        raise SweepError("no bits were compared")

    result = {name: figures[name] for name in FIGURES}
    result.update(channel_db=channel_db, commit=record["commit"], changed=record["changed"], ctle=codes["ctle"],
                  tap=codes["tap"], tap2=codes["tap2"], dlev=codes["dlev"], bench_cpu_s=record["cpu_s"], wall_s=record["wall_s"])
    return result


def read_sweep(output, channels=LOSSES_DB):
    """Each channel's figures, or the reason why its run has none."""
    runs = {}
    for channel_db in channels:
        folder = run_folder(output, channel_db)
        try:
            runs[channel_db] = read_run(folder)
            if runs[channel_db]["channel_db"] != channel_db:
                raise SweepError(f"the run in {shown(folder)} is on the {runs[channel_db]['channel_db']} dB channel")
        except SweepError as error:
            runs[channel_db] = str(error)
    return runs


def commit_text(runs):
    revisions = {}
    for channel_db, run in runs.items():
        if isinstance(run, dict):
            name = run["commit"] + (" with uncommitted changes" if run["changed"] else "")
            revisions.setdefault(name, []).append(channel_db)
    if not revisions:
        return "No run left a record."
    if len(revisions) == 1:
        return f"Every run that completed was made on commit {next(iter(revisions))}."
    parts = [f"{name} ({', '.join(str(channel) for channel in channels)} dB)" for name, channels in revisions.items()]
    return f"The runs were made on commits {', '.join(parts[:-1])} and {parts[-1]}."


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def paragraph(text):
    # a number keeps its unit on its line
    joined = re.sub(r"(\d) (V|°C|dB|%|mV|UI|ps)(?!\w)", "\\1\u00a0\\2", text)
    wrapped = textwrap.fill(joined, width=110, break_long_words=False, break_on_hyphens=False)
    return wrapped.replace("\u00a0", " ").split("\n") + [""]


def document(runs):
    """Text of the channel sweep's page, from the figures of its runs."""
    done = {channel: run for channel, run in runs.items() if isinstance(run, dict)}
    failed = {channel: run for channel, run in runs.items() if not isinstance(run, dict)}
    lines = ["Channel sweep", "=============", ""]
    lines += paragraph(
        "The channel sweep runs the transistor lane of the lane bench on every channel at the typical corner (tt, "
        "1.80 V, 27 °C). Each run is ``signoff sim signoff/lane.toml lane --corner tt -D lane_channel=N`` in a "
        "folder of its own, so the blocks are characterised through the corner's own header and netlist, the logic "
        "trains on the model of that channel in the default two-tap mode, and the clock is placed at the phase "
        "that the model chose for the codes it found. ngspice then carries 220 bit times of PRBS7 through the "
        "channel and the lane with the detector asleep, as in the data state. dfe_half is simulated from its extraction and every other block "
        "from its schematic. The channel is the entry lane_channel of the configuration's [vars], 16 dB unless -D "
        "sets another, so CI runs the lane bench on the 16 dB channel alone.")
    lines += paragraph(
        "Bits are compared after 40 bit times of settling. Eye height is the inner opening of the summer output at "
        "its best phase, the smaller of the two paths, and eye width the span of phase over which it is open. The "
        "sampling margin is the smallest distance from the threshold at the slicer's own clock edge. The "
        "specification's rows on errors and on the eye hold on the 16 dB channel, so the other channels are "
        "recorded and not judged. A run of a few hundred bits proves no low error rate, because ngspice's devices "
        "carry no noise in transient.")
    lines += paragraph(
        "The error slicers are read at the same clock edges as the data slicers and compared bit by bit with the "
        "link model's error slicers at the same codes, clock phase and bits. A disagreement counts against the lane "
        "where the model puts the error slicer's input more than 5 mV from its threshold, and those closer are "
        "listed apart. An error slicer whose output is still between the rails when it is read is unresolved, "
        "which counts as a disagreement and gives no update. The updates are the mean sign-sign steps over the "
        "compared bits whose data decision is a one, each decision taken as +1 or -1: sign(e(n)) for dLev, "
        "sign(e(n)) d(n-1) for the tap and sign(e(n)) d(n-2) for the second tap.")
    lines += paragraph(
        "``make sweep`` runs ``benches/lane_sweep.py``, which makes the six runs two at a time in "
        "``build/sweep/NNdb``, each ngspice run on one thread, and writes this page from the run folders. "
        "``benches/lane_sweep.py --table`` writes the page again without running. The sweep is not part of CI.")
    lines += ["Results", "-------", ""]
    lines += paragraph(
        commit_text(runs) + " The figures come from the transistor lane (extracted dfe_half, other blocks "
        "schematic), and the model columns from the link model at the same codes and phase.")

    rows = []
    for channel, run in sorted(runs.items()):
        if channel in done:
            rows.append([channel, f"{run['ctle']}/{run['tap']}/{run['tap2']:+d}/{run['dlev']}",
                         f"{run['clock_phase_ps']:.1f}",
                         f"{run['bits']:.0f}", f"{run['errors']:.0f}", f"{run['eye_height_mv']:.2f}",
                         f"{run['eye_width_ui']:.3f}", f"{run['margin_mv']:.2f}", f"{run['lane_cpu_s']:.1f}",
                         f"{run['bench_cpu_s'] / 60:.1f}"])
        else:
            rows.append([channel, "failed"] + [""] * 8)
    lines += list_table("Transistor lane at tt", [
        "Channel (dB)", "CTLE/tap/tap2/dLev", "Clock phase (ps)", "Bits compared", "Errors", "Eye height (mV)",
        "Eye width (UI)", "Sampling margin (mV)", "Deck CPU (s)", "Run CPU (min)"], rows)
    rows = []
    for channel, run in sorted(done.items()):
        rows.append([channel, f"{run['eye_height_mv']:.2f}", f"{run['model_eye_height_mv']:.2f}",
                     f"{run['model_eye_error_pct']:.2f}", f"{run['margin_mv']:.2f}", f"{run['model_margin_mv']:.2f}",
                     f"{run['model_margin_error_pct']:.2f}"])
    if rows:
        lines += list_table("Model against transistors at tt", [
            "Channel (dB)", "Eye height, lane (mV)", "Eye height, model (mV)", "Difference (%)",
            "Margin, lane (mV)", "Margin, model (mV)", "Difference (%)"], rows)

    rows = []
    for channel, run in sorted(done.items()):
        rows.append([channel, f"{run['error_slicer_compared']:.0f}", f"{run['error_slicer_disagreements']:.0f}",
                     f"{run['error_slicer_near']:.0f}", f"{run['error_slicer_unresolved']:.0f}"]
                    + [f"{run[f'{loop}_update_{side}']:+.3f}" for loop in ("dlev", "tap", "tap2")
                       for side in ("lane", "model")])
    if rows:
        lines += list_table("Error slicers against the model at tt", [
            "Channel (dB)", "Bits compared", "Disagreements beyond 5 mV", "Within 5 mV", "Unresolved", "dLev, lane",
            "dLev, model", "Tap, lane", "Tap, model", "Tap2, lane", "Tap2, model"], rows)

    lines += paragraph(
        "The codes are those that the logic left after training on the model of each channel. Deck CPU is the "
        "time that the deck's own ngspice process used, and run CPU is that of the whole ``signoff sim`` run "
        "(characterisation, training, deck and the logic's power estimate). The difference is taken against the "
        "lane, and the specification holds it within 20 %.")
    for channel, reason in sorted(failed.items()):
        lines += paragraph(f"The run on the {channel} dB channel failed: {reason}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the transistor lane on every channel at tt, two runs at a time")
    parser.add_argument("--channel", type=int, action="append", choices=LOSSES_DB, help="run only this channel")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--table", action="store_true", help="write the page from the run folders without running")
    options = parser.parse_args(arguments)
    output = ROOT / options.output

    if not options.table:
        revision = commit()
        channels = options.channel or LOSSES_DB
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for record in pool.map(lambda channel: run_channel(channel, output, revision), channels):
                print(f"{record['channel_db']} dB: signoff exited {record['exit_code']} after {record['wall_s']:.0f} s",
                      file=sys.stderr, flush=True)

    runs = read_sweep(output)
    (ROOT / options.doc).write_text(document(runs))
    for channel, run in sorted(runs.items()):
        if isinstance(run, dict):
            print(f"{channel} dB: {run['errors']:.0f} errors in {run['bits']:.0f} bits, eye {run['eye_height_mv']:.2f} mV"
                  f" {run['eye_width_ui']:.3f} UI, margin {run['margin_mv']:.2f} mV, deck {run['lane_cpu_s']:.1f} s")
        else:
            print(f"{channel} dB: failed: {run}")
    return 0 if all(isinstance(run, dict) for run in runs.values()) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, OSError) as error:
        print(f"lane_sweep.py: {error}", file=sys.stderr)
        sys.exit(2)
