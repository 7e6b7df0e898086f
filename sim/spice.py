import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# ngspice's own failure messages, anchored so that node names such as xerror.tail never match
ERROR_PATTERNS = re.compile(
    r"(?m)^\s*(Error\b.*|.*Error:.*|.*[Tt]imestep too small.*|.*[Ss]imulation interrupted.*|"
    r".*simulation\(s\) aborted.*|.*singular matrix.*|.*no such vector.*|.*[Uu]nknown subckt.*|"
    r".*could not find a valid modelname.*|.*is not available.*)$"
)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def header_lines():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    return f".include {header}\n.include {netlist}\n"


def run_ngspice(deck, folder, name, timeout=1800):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    if not deck.lstrip().startswith("*") and deck.split("\n", 1)[0].startswith("."):
        raise SimulationError(f"deck {name} has no title line")
    if "num_threads=1" not in deck:
        raise SimulationError(f"deck {name} must set num_threads=1")
    deck_path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice {name} ran past {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice {name} exited {result.returncode}; see {log_path}")
    bad = [match[0] for match in ERROR_PATTERNS.finditer(log) if "warning" not in match[0].lower()]
    if bad:
        raise SimulationError(f"ngspice {name}: {bad[0].strip()}; see {log_path}")
    return log


def read_wrdata(path, columns=None):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing result file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable result file {path}: {error}") from error
    if data.size == 0:
        raise SimulationError(f"empty result file {path}")
    if columns is not None and data.shape[1] != columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {columns}")
    return data


def measured(log, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationError(f"measure {name} missing from the ngspice log")
    return float(match[1])
