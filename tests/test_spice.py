import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim.spice import ERROR_PATTERNS, SimulationError, measured, read_wrdata, run_ngspice  # noqa: E402


@pytest.mark.parametrize("line", [
    "Error on line 69 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-12",
    "Error: unknown subckt: xdut.xr y",
    "vector td is not available or has zero length.",
    "run simulation(s) aborted",
])
def test_error_lines_are_caught(line):
    assert ERROR_PATTERNS.search(line)


@pytest.mark.parametrize("line", [
    "xhalf.xerror.tail                          1.2",
    "Note: No compatibility mode selected!",
    "No. of Data Rows : 74",
])
def test_healthy_lines_pass(line):
    assert not ERROR_PATTERNS.search(line)


def test_read_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    data = read_wrdata(path, columns=4)
    assert np.allclose(data[:, 3], [2, 4])
    with pytest.raises(SimulationError):
        read_wrdata(path, columns=2)
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "missing.txt")
    path.write_text("0 1 x\n")
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_measured_reads_value_and_fails_when_absent():
    log = "delay               =  1.234000e-10 targ= 2e-9\n"
    assert measured(log, "delay") == pytest.approx(1.234e-10)
    with pytest.raises(SimulationError):
        measured(log, "rise")


def test_ngspice_failure_raises(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxbad a 0 nosuch\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path, "broken", timeout=60)


def test_ngspice_runs_a_divider(tmp_path):
    deck = ("* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nset num_threads=1\nop\n"
            "wrdata divider.txt v(b)\n.endc\n.end\n")
    run_ngspice(deck, tmp_path, "divider", timeout=60)
    assert read_wrdata(tmp_path / "divider.txt")[0, 1] == pytest.approx(1.2)


def test_deck_without_single_thread_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice("* t\nv1 a 0 1\n.end\n", tmp_path, "threads")
