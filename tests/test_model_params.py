import json

import pytest

from model.nominal import nominal_params
from model.params import ParamsError, load_params, save_params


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
