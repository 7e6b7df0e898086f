import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from logic_bench import BenchError, model_env, outcomes, thresholds, unknown_count  # noqa: E402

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
    # 100 * 40/32 * (1 + 2/16) = 140.6 and 100 * 40/32 * (1 - 2/16) = 109.4
    assert thresholds(100, 40, 2) == (141, 109)
    assert thresholds(36, 23, 4) == (32, 19)


def test_thresholds_order_and_clamp():
    high, low = thresholds(200, 40, 6)
    assert high > low
    assert high == 255
    assert thresholds(255, 63, 15) == (255, 31)
    assert thresholds(0, 40, 2) == (0, 0)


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
