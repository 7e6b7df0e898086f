import json

import pytest

from model.nominal import nominal_params
from model.params import ParamsError, ctle_responses, load_params, save_params


def test_round_trip(tmp_path):
    path = save_params(nominal_params(), tmp_path / "params.json")
    params = load_params(path)
    assert params["corner"] == "tt" and "generated_by" in params


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="not found"):
        load_params(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "ctle": [1, 2')
    with pytest.raises(ParamsError, match="not valid JSON"):
        load_params(path)


def test_missing_entry_fails(tmp_path):
    params = nominal_params()
    del params["slicer"]["offset_mv"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match="slicer.offset_mv"):
        load_params(path)


def test_short_response_fails(tmp_path):
    params = nominal_params()
    params["ctle"]["codes"][3]["re"] = params["ctle"]["codes"][3]["re"][:100]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match=r"ctle.codes\[3\]"):
        load_params(path)


def test_committed_set_loads():
    from pathlib import Path
    params = load_params(Path(__file__).parent / "cases" / "model_params_tt.json")
    assert params["generated_by"]


@pytest.mark.parametrize("table, name", [("ctle", "codes_training"), ("ctle", "codes"), ("summer", "main_training"),
                                         ("summer", "main")])
def test_missing_state_table_fails(tmp_path, table, name):
    params = nominal_params()
    del params[table][name]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match=rf"{table}\.{name}\b"):
        load_params(path)


def test_garbled_training_table_fails(tmp_path):
    params = nominal_params()
    params["ctle"]["codes_training"] = params["ctle"]["codes_training"][:15]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match="codes_training must hold 16"):
        load_params(path)
    params = nominal_params()
    params["ctle"]["codes_training"][9]["im"][40] = "x"
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match=r"ctle.codes_training\[9\]"):
        load_params(path)
    params = nominal_params()
    params["summer"]["main_training"]["re"] = params["summer"]["main_training"]["re"][:-1]
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match="summer.main_training"):
        load_params(path)


def test_state_tables_are_read_apart():
    params = nominal_params()
    params["ctle"]["codes_training"][5]["re"] = [2 * x for x in params["ctle"]["codes_training"][5]["re"]]
    data, training = ctle_responses(params), ctle_responses(params, "training")
    assert training[5] == pytest.approx(2 * data[5].real + 1j * data[5].imag)
    assert training[4] == pytest.approx(data[4])
    with pytest.raises(ValueError, match="detector state"):
        ctle_responses(params, "asleep")


@pytest.mark.parametrize("key, value, match", [
    ("tap2_mv", [2.0] * 31, "tap2_mv has 31"),
    ("tap2_mv_negative", [2.0] * 31 + [float("nan")], "not finite"),
    ("tap2_mv", [-2.0] * 32, "negative"),
    ("tap2_tau_ps", 0.0, "tap2_tau_ps"),
    ("tap2_delay_ps", "60", "tap2_delay_ps"),
    ("tap2_mv_negative", None, "tap2_mv_negative"),
])
def test_garbled_second_tap_fails(tmp_path, key, value, match):
    params = nominal_params()
    if value is None:
        del params["summer"][key]
    else:
        params["summer"][key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match=match):
        load_params(path)
