import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from parallel_fets import NetlistError, count_fets, reduce_parallel  # noqa: E402

CELL = """* cell
.subckt pair a b g VDD VSS
X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2 l=0.15
X2 b g a VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=0.3 ps=2 w=2 l=0.15
X3 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.15
X4 a b VSS sky130_fd_pr__res_high_po_0p35 l=10
X5 a g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3
X6 a
+ g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends pair
"""


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def params(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words if "=" in word)}


def test_fingers_merge_with_exact_diffusion():
    reduced = reduce_parallel(CELL)
    merged = params(instance(reduced, "X1"))
    assert merged["m"] == 2
    assert merged["w"] == 2 and merged["l"] == 0.15

    # X2 is drawn with drain and source swapped, so its source area lands on node a
    assert merged["ad"] == pytest.approx((0.3 + 0.3) / 2)
    assert merged["as"] == pytest.approx((0.6 + 0.9) / 2)
    assert merged["pd"] == pytest.approx((2 + 2) / 2)
    assert merged["ps"] == pytest.approx((4 + 6) / 2)
    assert not any(line.startswith("X2 ") for line in reduced.splitlines())


def test_other_widths_and_devices_stay():
    reduced = reduce_parallel(CELL)
    assert params(instance(reduced, "X3"))["w"] == 1
    assert instance(reduced, "X4")[-1] == "l=10"


def test_multipliers_add():
    reduced = reduce_parallel(CELL)
    assert params(instance(reduced, "X5"))["m"] == 4
    assert "ad" not in params(instance(reduced, "X5"))
    assert count_fets(CELL) == 5
    assert count_fets(reduced) == 3


def test_garbled_input_fails():
    with pytest.raises(NetlistError):
        reduce_parallel(CELL.replace("w=1 l=0.15", "w=one l=0.15"))
    with pytest.raises(NetlistError):
        reduce_parallel(CELL.replace("w=1 l=0.15", "l=0.15"))
    with pytest.raises(NetlistError):
        reduce_parallel(CELL.replace(".ends pair\n", ""))
