import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from logic_power import (PowerError, annotated_pins, bench_status, block_mw, logic_power_mw,  # noqa: E402
                         power_mw, training_status, word_clock_density)

REPORT = """Clock                   Period          Waveform
----------------------------------------------------
ck_dig                    1.25        0.00      0.62
Annotated 19101 pin activities.
vcd         19101
unannotated     0
word clock activity 59 2.00000e+08 2.00000e+08
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.4000e-03 1.0000e-04 6.0000e-09 2.5000e-03  62.5%
Combinational        3.0000e-04 2.0000e-04 1.0000e-08 5.0001e-04  12.5%
Clock                3.0000e-04 7.0000e-04 0.0000e+00 1.0000e-03  25.0%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                3.0000e-03 1.0000e-03 1.6000e-08 4.0000e-03 100.0%
                          75.0%      25.0%       0.0%
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.0000e-03 5.0000e-04 1.0000e-09 1.5000e-03 deserialiser
 6.0000e-04 0.0000e+00 9.0000e-09 6.0000e-04 calibration
 2.0000e-04 1.0000e-04 3.0000e-09 3.0000e-04 feedback
 1.0000e-04 0.0000e+00 1.0000e-09 1.0000e-04 equaliser
 9.0000e-05 1.0000e-05 1.0000e-09 1.0000e-04 pattern_check
 2.0000e-04 0.0000e+00 1.0000e-09 2.0000e-04 registers
 7.0000e-05 0.0000e+00 1.0000e-09 7.0000e-05 sequencer
"""


def test_power_known_report():
    figures = power_mw(REPORT)
    assert figures["total_mw"] == pytest.approx(4.0, rel=1e-9)
    assert figures["internal_mw"] == pytest.approx(3.0, rel=1e-9)
    assert figures["switching_mw"] == pytest.approx(1.0, rel=1e-9)
    assert figures["leakage_mw"] == pytest.approx(1.6e-5, rel=1e-9)
    assert figures["groups"] == pytest.approx({"Sequential": 2.5, "Combinational": 0.50001, "Clock": 1.0}, rel=1e-9)


def test_power_missing_sections():
    with pytest.raises(PowerError, match="no group table"):
        power_mw(REPORT.replace("Group ", "Groups "))
    with pytest.raises(PowerError, match="no Total line"):
        power_mw("\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")))
    with pytest.raises(PowerError, match="no Clock line"):
        power_mw("\n".join(line for line in REPORT.splitlines() if not line.startswith("Clock ")))
    with pytest.raises(PowerError, match="Watts"):
        power_mw(REPORT.replace("(Watts)", "(mW)"))
    with pytest.raises(PowerError, match="no group table"):
        power_mw("")


def test_power_garbled_lines():
    with pytest.raises(PowerError, match="unreadable power line: Total"):
        power_mw(REPORT.replace("4.0000e-03 100.0%", "4.00OOe-03 100.0%"))
    with pytest.raises(PowerError, match="unreadable power line: Sequential"):
        power_mw(REPORT.replace("6.0000e-09 2.5000e-03", "6.0000e-09 nan"))
    with pytest.raises(PowerError, match="unreadable power line: Combinational"):
        power_mw(REPORT.replace("1.0000e-08 5.0001e-04  12.5%", "1.0000e-08 5.0001e-04"))


def test_power_columns_must_add_up():
    # a Total line whose internal power lost a factor of 2, and a group twice its size
    with pytest.raises(PowerError, match="add up"):
        power_mw(REPORT.replace("Total                3.0000e-03", "Total                1.5000e-03"))
    with pytest.raises(PowerError, match="the groups add up"):
        power_mw(REPORT.replace("Clock                3.0000e-04 7.0000e-04 0.0000e+00 1.0000e-03",
                                "Clock                3.0000e-04 7.0000e-04 0.0000e+00 2.0000e-03"))


def test_annotation():
    assert annotated_pins(REPORT) == 19101
    with pytest.raises(PowerError, match="12 pins without"):
        annotated_pins(REPORT.replace("unannotated     0", "unannotated     12"))
    with pytest.raises(PowerError, match="no activity annotation"):
        annotated_pins(REPORT.replace("vcd         19101\n", ""))


def test_bench_status():
    assert bench_status("status 0826\nwords 512\n", 512) == 0x0826
    with pytest.raises(PowerError, match="not data"):
        bench_status("status 0026\nwords 512\n", 512)
    with pytest.raises(PowerError, match="not data"):
        bench_status("status 0806\nwords 512\n", 512)
    with pytest.raises(PowerError, match="not data"):
        bench_status("status 0825\nwords 512\n", 512)
    with pytest.raises(PowerError, match="no STATUS"):
        bench_status("status 08x6\nwords 512\n", 512)
    with pytest.raises(PowerError, match="did not finish"):
        bench_status("status 0826\n", 512)


def test_missing_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(PowerError, match="Liberty file .* not found"):
        logic_power_mw(tmp_path / "power")


def test_blocks_known_report():
    blocks = block_mw(REPORT)
    assert blocks == pytest.approx({"deserialiser": 1.5, "calibration": 0.6, "feedback": 0.3, "equaliser": 0.1,
                                    "pattern_check": 0.1, "registers": 0.2, "sequencer": 0.07}, rel=1e-9)


def test_blocks_missing_and_garbled():
    with pytest.raises(PowerError, match="no sequencer"):
        block_mw(REPORT.replace(" sequencer", " sequence"))
    with pytest.raises(PowerError, match="unreadable instance power line"):
        block_mw(REPORT.replace("2.0000e-04 registers", "2.0000e-O4 registers"))


def test_word_clock_density():
    assert word_clock_density(REPORT) == 59
    assert word_clock_density(REPORT.replace("2.00000e+08 2.00000e+08", "1.99000e+08 2.01000e+08")) == 59


def test_word_clock_density_capped_or_missing():
    # the cap of an unbuffered clock net, a pin at half rate with the rest at full rate, and one at twice the rate
    for low, high in (("1.46929e+08", "1.46929e+08"), ("1.00000e+08", "2.00000e+08"), ("2.00000e+08", "4.00000e+08")):
        with pytest.raises(PowerError, match="word clock pins at"):
            word_clock_density(REPORT.replace("2.00000e+08 2.00000e+08", f"{low} {high}"))
    with pytest.raises(PowerError, match="no word clock pin"):
        word_clock_density(REPORT.replace("activity 59 ", "activity 0 "))
    with pytest.raises(PowerError, match="unreadable word clock activity"):
        word_clock_density(REPORT.replace("2.00000e+08 2.00000e+08", "2.0O000e+08 2.00000e+08"))
    with pytest.raises(PowerError, match="no word clock activity"):
        word_clock_density(REPORT.replace("word clock activity", "word clock"))


def test_training_status():
    assert training_status("status 0816\ncodes ctle 12\nwords 3315\n") == (0x0816, 3315)
    assert training_status("status 0836\nwords 12\n") == (0x0836, 12)


def test_training_status_refused():
    # tap state, not trained, det_pd low with tracking, and each failure or time-out flag
    for status in ("0815", "0806", "0016", *(f"{0x0816 | 1 << bit:04x}" for bit in range(6, 11))):
        with pytest.raises(PowerError, match="not data, trained"):
            training_status(f"status {status}\nwords 3315\n")
    with pytest.raises(PowerError, match="no word"):
        training_status("status 0816\nwords 0\n")
    with pytest.raises(PowerError, match="no STATUS or word count"):
        training_status("status 0816\n")
    with pytest.raises(PowerError, match="no STATUS or word count"):
        training_status("status 08G6\nwords 3315\n")
