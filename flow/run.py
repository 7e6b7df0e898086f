import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_power  # noqa: E402
from logic_power import PowerError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
FLOW_TIMEOUT = 3600
ENDPOINT = re.compile(r"^\S.*\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")


class FlowError(RuntimeError):
    pass


def corner_slacks(report):
    """Worst slack in ns for each check and corner, from the report that corner_slack.tcl adds to the flow."""
    blocks = {}
    current = None
    for line in report.splitlines():
        heading = re.fullmatch(r"corner (\S+) (\S+)", line.strip())
        if heading:
            current = (heading.group(2), heading.group(1))
            if current in blocks:
                raise FlowError(f"the corner report has two sections for {' '.join(current)}")
            blocks[current] = []
        elif current is not None:
            match = ENDPOINT.match(line.rstrip())
            if match:
                slack = float(match.group(3))
                if (match.group(4) == "VIOLATED" and slack > 0) or (match.group(4) == "MET" and slack < 0):
                    raise FlowError(f"unreadable endpoint line: {line.strip()}")
                blocks[current].append(slack)
            elif re.search(r"(MET|VIOLATED)\)\s*$", line) or "No paths found" in line:
                raise FlowError(f"unreadable endpoint line: {line.strip()}")
    found = {}
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in blocks:
                raise FlowError(f"the corner report has no {check} section for the {corner} corner")
            if not blocks[(check, corner)]:
                raise FlowError(f"the corner report times no {check} path at the {corner} corner")
            found[f"{check}_slack_{corner}_ns"] = min(blocks[(check, corner)])
    return found


def route_violations(metrics):
    """Violations left by the detailed router, from its stage's metrics."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not readable: {error}") from None
    count = values.get("detailedroute__route__drc_errors") if isinstance(values, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError("the routing metrics give no violation count")
    return count


def derate_pct(sdc):
    """The smaller of the early and late timing derates in per cent, from the constraints the flow wrote last."""
    factors = {"early": [], "late": []}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate\s+-(early|late)\s+(\S+)", line.strip())
        if match is None:
            raise FlowError(f"unreadable derate: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable derate: {line.strip()}") from None
        factors[match.group(1)].append(value)
    if not factors["early"] or not factors["late"]:
        raise FlowError("the constraints set no early and late derate")
    pct = min(min(100 * (1 - value) for value in factors["early"]), min(100 * (value - 1) for value in factors["late"]))
    if not math.isfinite(pct):
        raise FlowError("the derates are not finite")
    return pct


def change_pct(fresh, recorded):
    """Size of the change of the power from the recorded figure, in per cent of the recorded figure."""
    if not recorded > 0 or not math.isfinite(fresh):
        raise FlowError(f"no change can be taken from {recorded} to {fresh}")
    return abs(fresh - recorded) / recorded * 100


def folders(work):
    tail = Path("sky130hd") / "rx_logic" / "base"
    return {name: work / name / tail for name in ("results", "reports", "logs")}


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    # a fresh folder, since make would keep the results of an earlier run whose inputs it does not track
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=4", "finish"]

    # the flow runs in its own folder, so that nothing lands in FLOW_HOME or the project
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT,
                                    env={**os.environ, "TMPDIR": "/tmp"})
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow timed out after {FLOW_TIMEOUT} s, see {work / 'flow.log'}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow failed, see {work / 'flow.log'}")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "flow"], cwd=ROOT, capture_output=True,
                             text=True)
    if result.returncode != 0 or changed.returncode != 0:
        raise FlowError("git cannot name the commit")
    edits = [line for line in changed.stdout.splitlines() if not line.endswith(logic_power.RECORD.name)]
    if edits:
        raise FlowError("rtl/ or flow/ differ from the last commit, so the record could name no commit")
    return result.stdout.strip()


def record(power_mw, name):
    logic_power.RECORD.write_text(
        "# generated by flow/run.py --record from the routed logic of commit " + name + "\n"
        "# rx_logic in the data state, sky130hd tt_025C_1v80, extracted parasitics\n"
        f"logic_power_mw = {power_mw:.4f}\n"
        f'commit = "{name}"\n')


def main():
    parser = argparse.ArgumentParser(description="run rx_logic through the OpenROAD flow and report its timing, "
                                                 "routing and power")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    parser.add_argument("--record", action="store_true", help="write the typical power into "
                                                              f"{logic_power.RECORD.relative_to(ROOT)}")
    args = parser.parse_args()
    started = time.monotonic()
    work = args.out.resolve() / "orfs"
    try:
        name = commit() if args.record else None
        run_flow(work)
        paths = folders(work)
        figures = corner_slacks(read(paths["reports"] / "6_corner_slack.rpt"))
        figures["route_violations"] = route_violations(read(paths["logs"] / "5_2_route.json"))
        figures["derate_pct"] = derate_pct(read(paths["results"] / "6_final.sdc"))
        power = logic_power.routed_power(paths["results"], args.out.resolve() / "power")
        if args.record:
            record(power["total_mw"], name)
        recorded_mw, recorded_commit = logic_power.recorded_power()
    except (FlowError, PowerError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2

    print("# rx_logic through the OpenROAD flow, sky130hd ss_n40C_1v60 (slow) and ff_n40C_1v95 (fast),"
          " routed and extracted")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"# power at tt_025C_1v80 on the routed netlist and its parasitics, activity of all {power['pins']} pins"
          f" from a gate-level run of {logic_power.WORDS} words on PRBS7, STATUS {power['status']:#06x}")
    print(logic_power.summary(power))
    print(f"logic_power_mw = {power['total_mw']:.4f}")
    training = power["training"]
    print(f"# averaged over training, from the fall of det_pd to the first data word ({training['words']} words)")
    print(logic_power.summary(training))
    print(f"training_power_mw = {training['total_mw']:.4f}")
    print(f"# recorded {recorded_mw:.4f} mW from commit {recorded_commit}")
    print(f"power_record_change_pct = {change_pct(power['total_mw'], recorded_mw):.2f}")
    print(f"# {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
