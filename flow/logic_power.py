import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from front_end_sta import TimingError, liberty, synthesise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
WORDS = 512
COLUMNS = ("internal_mw", "switching_mw", "leakage_mw", "total_mw")
GROUPS = ("Sequential", "Combinational", "Clock")
BLOCKS = ("deserialiser", "calibration", "equaliser", "feedback", "pattern_check", "registers", "sequencer")
DATA_STATE = 6
WORD_CLOCK_DENSITY = 2e8
TRAINING_FLAGS = 0x7C0


class PowerError(RuntimeError):
    pass


def row(line):
    fields = line.split()
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise PowerError(f"unreadable power line: {line.strip()}")
    try:
        values = [float(text) * 1e3 for text in fields[1:5]]
    except ValueError:
        raise PowerError(f"unreadable power line: {line.strip()}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise PowerError(f"unreadable power line: {line.strip()}")
    return dict(zip(COLUMNS, values))


def power_mw(report):
    """Internal, switching, leakage and total power in mW from OpenSTA's report_power, with its groups."""
    lines = report.splitlines()
    heading = [index for index, line in enumerate(lines)
               if line.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]]
    if not heading:
        raise PowerError("the power report has no group table")
    first = heading[0]
    if first + 1 >= len(lines) or not lines[first + 1].rstrip().endswith("(Watts)"):
        raise PowerError("the power report does not give its unit as Watts")
    found = {}
    for line in lines[first + 2:]:
        name = line.split()[:1]
        if name and name[0] in (*GROUPS, "Total"):
            found[name[0]] = row(line)
        if name == ["Total"]:
            break
    missing = [name for name in (*GROUPS, "Total") if name not in found]
    if missing:
        raise PowerError(f"the power report has no {', '.join(missing)} line")

    # four printed digits round each figure by at most 5e-4 of itself
    total = found["Total"]
    parts = total["internal_mw"] + total["switching_mw"] + total["leakage_mw"]
    groups = sum(found[name]["total_mw"] for name in GROUPS)
    for label, value in (("internal, switching and leakage", parts), ("the groups", groups)):
        if abs(value - total["total_mw"]) > 1e-3 * total["total_mw"]:
            raise PowerError(f"{label} add up to {value:.4g} mW against a total of {total['total_mw']:.4g} mW")
    return {**total, "groups": {name: found[name]["total_mw"] for name in GROUPS}}


def block_mw(report):
    """Total power in mW of each module instance under rx_logic, from report_power -instances."""
    found = {}
    for line in report.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[4] in BLOCKS:
            try:
                value = float(fields[3]) * 1e3
            except ValueError:
                raise PowerError(f"unreadable instance power line: {line.strip()}") from None
            if not math.isfinite(value) or value < 0:
                raise PowerError(f"unreadable instance power line: {line.strip()}")
            found[fields[4]] = value
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise PowerError(f"the instance report has no {', '.join(missing)}")
    return found


def annotated_pins(report):
    """Pins whose activity came from the simulation. Every pin must have one."""
    vcd = re.search(r"^vcd\s+(\d+)\s*$", report, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", report, re.MULTILINE)
    if vcd is None or unannotated is None:
        raise PowerError("the report has no activity annotation")
    if int(vcd.group(1)) == 0 or int(unannotated.group(1)) != 0:
        raise PowerError(f"{unannotated.group(1)} pins without simulated activity, {vcd.group(1)} with")
    return int(vcd.group(1))


def word_clock_density(report):
    """Transitions a second at the word-clock pins, which must be the clock's own two a period at every pin."""
    match = re.search(r"^word clock activity (\d+) (\S+) (\S+)$", report, re.MULTILINE)
    if match is None:
        raise PowerError("the report has no word clock activity")
    try:
        count, lowest, highest = int(match.group(1)), float(match.group(2)), float(match.group(3))
    except ValueError:
        raise PowerError(f"unreadable word clock activity: {match.group(0)}") from None
    if count == 0:
        raise PowerError("the report has no word clock pin")
    for value in (lowest, highest):
        if not abs(value - WORD_CLOCK_DENSITY) <= 0.01 * WORD_CLOCK_DENSITY:
            raise PowerError(f"word clock pins at {lowest:.4g} to {highest:.4g} transitions a second, not"
                             f" {WORD_CLOCK_DENSITY:.4g}")
    return count


def bench_status(output, words):
    """STATUS read by the bench before the activity window: data state, PRBS7 lock and det_pd high."""
    status = re.search(r"^status ([0-9a-fA-F]{4})$", output, re.MULTILINE)
    if status is None:
        raise PowerError("the gate-level bench read no STATUS")
    value = int(status.group(1), 16)
    if value & 0xF != DATA_STATE or not value & (1 << 5) or not value & (1 << 11):
        raise PowerError(f"STATUS {value:#06x} before the activity window, not data with lock and det_pd high")
    if re.search(rf"^words {words}$", output, re.MULTILINE) is None:
        raise PowerError("the gate-level bench did not finish its activity window")
    return value


def training_status(output):
    """STATUS and words of the training window: data reached, trained, no failure or time-out flag, det_pd high."""
    status = re.search(r"^status ([0-9a-fA-F]{4})$", output, re.MULTILINE)
    words = re.search(r"^words (\d+)$", output, re.MULTILINE)
    if status is None or words is None:
        raise PowerError("the gate-level bench read no STATUS or word count at the end of training")
    value = int(status.group(1), 16)
    if value & 0xF != DATA_STATE or not value & (1 << 4) or value & TRAINING_FLAGS or not value & (1 << 11):
        raise PowerError(f"STATUS {value:#06x} after the training window, not data, trained, without flags")
    if int(words.group(1)) == 0:
        raise PowerError("the training window holds no word")
    return value, int(words.group(1))


def tool(name):
    if shutil.which(name) is None:
        raise PowerError(f"{name} not found")
    return name


def call(command, folder, log, timeout=300, env=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                                env={**os.environ, **(env or {})})
    except subprocess.TimeoutExpired:
        raise PowerError(f"{command[0]} timed out after {timeout} s") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0 or re.search(r"^Error", text, re.MULTILINE):
        raise PowerError(f"{command[0]} failed, see {folder / log}")
    return result.stdout


def build(netlist, folder):
    """Gate-level bench in Icarus with the library's functional cell models."""
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise PowerError(f"cell models {', '.join(missing)} not found")
    call([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_power_bench", "-o",
          "logic_power.vvp", *map(str, cells), str(netlist), str(ROOT / "flow" / "logic_power_bench.v")],
         folder, "logic_power_build.log")


def simulate(folder, words=WORDS, training=False):
    """Run of the data state, or of training with +training, writing its activity file in folder."""
    vcd = folder / ("logic_training.vcd" if training else "logic_power.vcd")
    if vcd.exists():
        vcd.unlink()
    arguments = ["+training"] if training else [f"+words={words}"]
    log = "logic_training_sim.log" if training else "logic_power_sim.log"
    output = call([tool("vvp"), "-n", "logic_power.vvp", *arguments], folder, log)
    status = training_status(output) if training else bench_status(output, words)
    if not vcd.is_file():
        raise PowerError(f"the gate-level bench wrote no {vcd}")
    return vcd, status


def estimate(library, netlist, vcd, folder, log):
    report = call([tool("sta"), "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "logic_power.tcl")], folder,
                  log, env={"STA_LIBERTY": str(library), "STA_NETLIST": str(netlist), "STA_VCD": str(vcd)})
    figures = power_mw(report)
    figures["blocks"] = block_mw(report)
    if sum(figures["blocks"].values()) > figures["total_mw"] * 1.001:
        raise PowerError("the module instances take more than the whole design")
    figures["pins"] = annotated_pins(report)
    word_clock_density(report)
    return figures


def run(folder, words=WORDS, training=False):
    """Data-state figures, with the training figures under "training" when asked for."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"rx_logic_{CORNER}.v"
    sources = tuple(path.name for path in sorted((ROOT / "rtl").glob("*.sv")))
    if not sources:
        raise PowerError("no sources in rtl/")
    try:
        library = liberty(CORNER)
        synthesise(library, netlist, top="rx_logic", sources=sources)
    except TimingError as error:
        raise PowerError(str(error)) from None
    except subprocess.TimeoutExpired:
        raise PowerError("yosys timed out") from None
    build(netlist, folder)
    vcd, status = simulate(folder, words)
    figures = estimate(library, netlist, vcd, folder, f"logic_power_{CORNER}.log")
    figures["status"] = status
    if training:
        vcd, (status, window) = simulate(folder, training=True)
        figures["training"] = estimate(library, netlist, vcd, folder, f"logic_training_{CORNER}.log")
        figures["training"]["status"] = status
        figures["training"]["words"] = window
    return figures


def logic_power_mw(folder):
    """rx_logic's total power in the data state in mW, typical corner, synthesised netlist without wires."""
    return run(folder)["total_mw"]


def summary(figures):
    groups = figures["groups"]
    blocks = figures["blocks"]
    return [f"# sequential {groups['Sequential']:.4f} mW, combinational {groups['Combinational']:.4f} mW,"
            f" clock {groups['Clock']:.4f} mW",
            "# " + ", ".join(f"{name} {blocks[name]:.3f}" for name in BLOCKS)
            + f", top level {figures['total_mw'] - sum(blocks.values()):.3f} mW"]


def main():
    parser = argparse.ArgumentParser(description="estimate rx_logic's power in the data state and in training with "
                                                 "OpenSTA")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    args = parser.parse_args()
    started = time.monotonic()
    try:
        figures = run(args.out, training=True)
    except PowerError as error:
        print(f"logic power: {error}", file=sys.stderr)
        return 2
    print(f"# rx_logic in the data state, sky130hd {CORNER}, synthesised netlist without wires or clock tree")
    print(f"# activity of all {figures['pins']} pins from a gate-level run of {WORDS} words on PRBS7,"
          f" STATUS {figures['status']:#06x}")
    print("\n".join(summary(figures)))
    for name in COLUMNS:
        print(f"{name} = {figures[name]:.4g}")

    training = figures["training"]
    print(f"# estimate averaged over training, from the fall of det_pd to the first data word ({training['words']}"
          f" words, STATUS {training['status']:#06x} after it)")
    print("# bench comparators on a tone peak at trim 6, a low band of 60 and a CTLE level of 20 + 5 per code,"
          " with -3 to +4 codes of PRBS5 dither")
    print("\n".join(summary(training)))
    for name in COLUMNS:
        print(f"training_{name} = {training[name]:.4g}")
    print(f"# {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
