import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from logic_bench import (BenchError, bit_errors, calibration_trim, logic_outputs, model_env, outcomes,  # noqa: E402
                         peak_offset, resume_figures, signed_tap2, thresholds, unknown_count)

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="test_reset" classname="test_train" file="tb/test_train.py" lineno="1" time="0.1"/>
    <testcase name="test_training" classname="test_train" file="tb/test_train.py" lineno="2" time="5.0">
      <failure message="ctle 9 against best 13"/>
    </testcase>
    <testcase name="test_fail_no_signal" classname="test_train" file="tb/test_train.py" lineno="3" time="1.0">
      <error message="model crashed"/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_thresholds_known_values():
    # 100 * 40/32 * (1 + 8/64) = 140.6 and 100 * 40/32 * (1 - 8/64) = 109.4
    assert thresholds(100, 40, 8, 0) == (141, 109)
    # 36 * 23/32 * (1 +- 15/64) = 31.9 and 19.8
    assert thresholds(36, 23, 15, 0) == (32, 20)


def test_thresholds_correction_sign_and_size():
    # offset 8/16 at -34/512 per code lowers r by 17/512: 100 * (640 - 17)/512 * 72/64 = 136.9
    assert thresholds(100, 40, 8, 8, -34) == (137, 106)
    # the same offset below the chosen code raises r by as much
    assert thresholds(100, 40, 8, -8, -34) == (144, 112)
    assert thresholds(100, 40, 8, 4, 0) == thresholds(100, 40, 8, 0, 0)


def test_thresholds_tilt_terms():
    # trim 10 lies 32/16 above code 8, so 16/512 per code raises r by 32/512: 100 * 368/512 * 76/64 = 85.4
    assert thresholds(100, 21, 12, 0, trim=10, corner=16) == (85, 58)
    # below code 8 the same term lowers r, rounded down from -31.5/512
    assert thresholds(100, 21, 12, 0, trim=6, corner=16) == (71, 48)
    assert thresholds(100, 21, 12, 0, trim=10, corner=-16) == (71, 48)
    # N = 100 at 64/512 adds or takes 6400/512 from P r = 33600/512
    assert thresholds(100, 21, 12, 0, loss=64, nyquist=100) == (93, 63)
    assert thresholds(100, 21, 12, 0, loss=-64, nyquist=100) == (63, 43)
    assert thresholds(100, 21, 12, 0, trim=6, corner=16, loss=-8, nyquist=50) == (70, 48)
    # r held at zero before the loss term is added, and the sum held at zero
    assert thresholds(100, 21, 12, 0, trim=1, corner=127, loss=64, nyquist=100) == (15, 10)
    assert thresholds(10, 21, 12, 0, loss=-128, nyquist=255) == (0, 0)


def test_thresholds_order_and_clamp():
    high, low = thresholds(200, 40, 15)
    assert high > low
    assert high == 255
    assert thresholds(255, 63, 15) == (255, 255)
    assert thresholds(120, 63, 15) == (255, 181)
    assert thresholds(0, 40, 8) == (0, 0)
    assert thresholds(100, 1, 8, 8, -200) == (0, 0)
    assert thresholds(255, 63, 15, -7, trim=1, corner=-128, loss=127, nyquist=255) == (255, 255)


def test_thresholds_outside_the_register_fields():
    for band in (16, -1):
        with pytest.raises(ValueError):
            thresholds(100, 40, band)
    for corner, loss in ((128, 0), (0, -129)):
        with pytest.raises(ValueError):
            thresholds(100, 40, 8, corner=corner, loss=loss, nyquist=10)


def test_peak_offset_known_parabolas():
    # readings of 220.5 - 12 (x - 7.3)^2 at codes 6, 7 and 8
    assert peak_offset(200, 219, 214) == 5
    # readings of 220.5 - 12 (x - 8.6)^2 at codes 8, 9 and 10, the vertex below the middle code
    assert peak_offset(216, 218, 196) == -7
    assert peak_offset(150, 200, 150) == 0
    assert peak_offset(200, 200, 200) == 0


def test_peak_offset_limits():
    assert peak_offset(200, 200, 100) == -8
    assert peak_offset(100, 200, 200) == 8
    with pytest.raises(ValueError):
        peak_offset(210, 200, 100)
    with pytest.raises(ValueError):
        peak_offset(100, 200, 201)


def test_bit_errors():
    word = {"d_e": 0b1010_0101, "sent_e": 0b1010_0101, "d_o": 0b0000_0000, "sent_o": 0b0000_0000}
    assert bit_errors(word) == 0
    assert bit_errors({**word, "d_e": 0b1010_0100}) == 1
    assert bit_errors({**word, "d_o": 0b1100_0000}) == 2


def test_resume_figures():
    errors = [9, 9] + [5, 0, 0, 4] + [0] * 12 + [1] + [0] * 20
    # pd falls before word 2, the first of three clean words is word 6, the fifth after the fall
    assert resume_figures(errors, 2, span=20) == (5, 1, 320)
    assert resume_figures(errors, 6, span=10) == (1, 0, 160)


def test_resume_figures_failures():
    with pytest.raises(BenchError, match="no 3 clean words"):
        resume_figures([1, 0, 0, 1, 0, 0, 2], 0, span=1)
    with pytest.raises(BenchError, match="needed"):
        resume_figures([0] * 10, 0, span=20)
    with pytest.raises(BenchError, match="outside"):
        resume_figures([0] * 10, 12, span=1)


def test_unknown_count():
    assert unknown_count("01100101") == 0
    assert unknown_count("01xz") == 2
    assert unknown_count("XXXX") == 4
    assert unknown_count("0U1W") == 2
    assert unknown_count("1") == 0


def test_outcomes_pass_and_fail(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text(RESULTS)
    found = outcomes(xml)
    assert found == {"test_reset": True, "test_training": False, "test_fail_no_signal": False}


def test_outcomes_missing_file(tmp_path):
    with pytest.raises(BenchError, match="did not finish"):
        outcomes(tmp_path / "results.xml")


def test_outcomes_garbled_file(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text(RESULTS[:180])
    with pytest.raises(BenchError, match="not readable"):
        outcomes(xml)


def test_missing_parameters(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        model_env(tmp_path / "model_params_tt.json")


def test_signed_tap2():
    assert signed_tap2(13, 0) == 13
    assert signed_tap2(13, 1) == -13
    assert signed_tap2(0, 0) == 0
    assert signed_tap2(31, 1) == -31


def test_signed_tap2_refused():
    for magnitude, sign in ((0, 1), (32, 0), (-1, 0), (5, 2)):
        with pytest.raises(ValueError):
            signed_tap2(magnitude, sign)


HEADER = """module rx_logic #(
    parameter int WORDS = 4
) (
    input  logic        ck_dig,
    output logic [4:0]  tap2_code,
    output logic        tap2_sign,
    input  logic [3:0]  address,
    output logic [15:0] read_data
);
    logic [3:0] output_hold;
endmodule
"""


def test_logic_outputs_known_header():
    assert logic_outputs(HEADER) == ["tap2_code", "tap2_sign", "read_data"]


def test_logic_outputs_of_the_design():
    names = logic_outputs()
    assert {"tap_code", "tap2_code", "tap2_sign", "ctle_therm", "wck"} <= set(names)
    assert "ck_dig" not in names and len(names) == len(set(names))


def test_logic_outputs_missing_or_garbled():
    with pytest.raises(BenchError):
        logic_outputs("module rx_other (output logic a);\nendmodule\n")
    with pytest.raises(BenchError):
        logic_outputs("module rx_logic (input logic a);\nendmodule\n")
    with pytest.raises(BenchError):
        logic_outputs("")


def tied(lower, upper):
    # codes 8 and 9 share the top, 7 and 10 at lower and upper, 20 down per code beyond them
    return [lower - 20 * (7 - code) if code < 8 else 200 if code < 10 else upper - 20 * (code - 10)
            for code in range(16)]


def test_calibration_trim_of_a_single_peak():
    readings = [200 - 10 * abs(code - 6) for code in range(16)]
    assert calibration_trim(readings) == (6, [190, 200, 190])


def test_calibration_trim_takes_the_side_of_the_larger_neighbour_either_way():
    assert calibration_trim(tied(180, 190)) == (9, [200, 200, 190])
    assert calibration_trim(tied(190, 180)) == (8, [190, 200, 200])
    assert calibration_trim(tied(185, 185)) == (8, [185, 200, 200])


def test_calibration_trim_of_a_wrong_count_fails():
    with pytest.raises(ValueError):
        calibration_trim([100] * 15)
