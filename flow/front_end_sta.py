import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}


class TimingError(RuntimeError):
    pass


def liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TimingError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise TimingError(f"Liberty file {path} not found")
    return path


def synthesise(library, netlist, top="rx_deser", sources=("rx_deser.sv", "clock_gate.sv")):
    # the clock gate becomes the library's integrated cell, the rest is mapped as the flow would
    sources = " ".join(str(ROOT / "rtl" / name) for name in sources)
    script = (f"read_slang --keep-hierarchy {sources}; read_liberty -lib {library}; synth -top {top}; "
              f"chtype -set clock_gate t:clock_gate*; techmap -map {ROOT / 'flow' / 'clock_gate_map.v'} t:clock_gate; hierarchy -top {top}; "
              f"dfflibmap -liberty {library}; abc -liberty {library} -dont_use *lpflow*; "
              f"opt_clean -purge; write_verilog -noattr -noexpr {netlist}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"}, timeout=300)
    if result.returncode != 0 or not netlist.is_file():
        raise TimingError(f"yosys failed: {result.stderr.strip()[-400:]}")


def slacks(report):
    """Worst setup and hold slack in ns from the report of front_end_sta.tcl."""
    found = {}
    for name, kind in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        match = re.search(rf"^worst slack {kind} (-?[0-9.]+)$", report, re.MULTILINE)
        if match is None:
            raise TimingError(f"the timing report has no worst {kind} slack")
        found[name] = float(match.group(1))
    return found


def run(corner, folder):
    library = liberty(corner)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"rx_deser_{corner}.v"
    synthesise(library, netlist)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "front_end_sta.tcl")],
                            capture_output=True, text=True, timeout=300,
                            env={**os.environ, "STA_LIBERTY": str(library), "STA_NETLIST": str(netlist)})
    (folder / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"sta failed, see {folder / f'sta_{corner}.log'}")
    return slacks(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="time the 800 MHz front end with OpenSTA")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    args = parser.parse_args()
    try:
        figures = {corner: run(library, args.out) for corner, library in CORNERS.items()}
    except (TimingError, subprocess.TimeoutExpired) as error:
        print(f"front end timing: {error}", file=sys.stderr)
        return 2
    for corner, library in CORNERS.items():
        print(f"# {corner}: {library}, ck_dig 1.25 ns, derate 0.95 early and 1.05 late")
        print(f"{corner}_setup_slack = {figures[corner]['setup_slack_ns']:.3f}")
        print(f"{corner}_hold_slack = {figures[corner]['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
