import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.bathtub import (BathtubError, bathtub, error_log10, lane_bathtub, mean_log10, path_ber_log10, q_log10,
                           width_ps)
from model.link import Link
from model.nominal import nominal_params
from model.params import ParamsError, noise_at, validate
from model.search import best_link

ROOT = Path(__file__).resolve().parents[1]


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def tail_log10(x):
    """Q(x) = exp(-x^2 / 2) / (x sqrt(2 pi)) (1 - 1/x^2 + 3/x^4) far out."""
    return (-x ** 2 / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(1 - 1 / x ** 2 + 3 / x ** 4)) / math.log(10)


def noise_params(jitter_e=0.2, jitter_o=0.2):
    params = nominal_params()
    params["noise"] = {"summer_mv": [1.0 + 0.05 * code for code in range(16)], "slicer_mv": 0.5,
                       "jitter_e_ps": jitter_e, "jitter_o_ps": jitter_o}
    return params


def test_tail_probability_far_below_floating_point():
    assert q_log10(0.0) == pytest.approx(math.log10(0.5), abs=1e-12)
    assert q_log10(7.0) == pytest.approx(math.log10(q(7.0)), abs=1e-9)
    assert q_log10(100.0) == pytest.approx(tail_log10(100.0), abs=1e-6)
    assert mean_log10([q_log10(100.0), q_log10(100.0) + 1.0]) == pytest.approx(q_log10(100.0) + math.log10(5.5),
                                                                               abs=1e-9)


def test_clean_eye_of_known_opening_gives_q_values():
    # ones at +12 and +10 mV, zeros at -10 mV, threshold 1 mV, noise 2 mV, no slope
    symbols = np.array([1, 1, -1, -1])
    values = np.array([[12.0, 10.0, -10.0, -10.0]] * 5)
    offsets = np.arange(5) * 5.0
    expected = math.log10((q(11 / 2) + q(9 / 2) + 2 * q(11 / 2)) / 4)
    ber = path_ber_log10(offsets, values, symbols, 1.0, 2.0, 3.0)
    assert ber == pytest.approx([expected] * 5, abs=1e-9)
    assert path_ber_log10(offsets, values[:, ::-1], symbols[::-1], 1.0, 2.0, 3.0) == pytest.approx(ber, abs=1e-12)

    # a bit on the wrong side of the threshold errs more often than not
    assert 10 ** error_log10([-1.0], [1], 0.0, [0.0], 1.0, 0.0)[0] == pytest.approx(q(-1.0), rel=1e-9)


def test_jitter_on_a_linear_edge_adds_to_the_noise_along_the_slope():
    # a rising edge of 2 mV/ps for a one and a falling one for a zero, 1 mV noise and 1 ps jitter
    offsets = np.arange(0.0, 21.0)
    values = np.column_stack([2.0 * offsets, -2.0 * offsets])
    ber = path_ber_log10(offsets, values, np.array([1, -1]), 0.0, 1.0, 1.0)
    assert ber[10] == pytest.approx(math.log10(q(20 / math.sqrt(5))), abs=1e-9)
    assert path_ber_log10(offsets, values, np.array([1, -1]), 0.0, 1.0, 0.0)[10] == pytest.approx(
        math.log10(q(20.0)), abs=1e-9)


def test_width_at_the_target_either_side():
    offsets = np.arange(-10.0, 11.0)
    left_steep = np.where(offsets < 0, -20 + 4 * np.abs(offsets), -20 + 2 * offsets)
    assert width_ps(offsets, left_steep, 10) == pytest.approx(6.0)
    assert width_ps(offsets, left_steep[::-1], 10) == pytest.approx(6.0)
    assert width_ps(offsets, np.full(offsets.size, -5.0), 10) == 0.0
    with pytest.raises(BathtubError, match="end of the offsets"):
        width_ps(offsets, -30 + np.abs(offsets), 10)


def test_missing_or_garbled_inputs_fail():
    offsets = np.arange(5) * 5.0
    values = np.zeros((5, 2))
    for noise, jitter in ((0.0, 1.0), (np.nan, 1.0), (1.0, -1.0)):
        with pytest.raises(BathtubError):
            path_ber_log10(offsets, values, np.array([1, -1]), 0.0, noise, jitter)
    with pytest.raises(BathtubError, match="symbols"):
        path_ber_log10(offsets, values, np.array([1, 0]), 0.0, 1.0, 1.0)
    with pytest.raises(BathtubError, match="every bit"):
        path_ber_log10(offsets, values, np.array([1, -1, 1]), 0.0, 1.0, 1.0)
    with pytest.raises(BathtubError, match="rise"):
        path_ber_log10(offsets[::-1], values, np.array([1, -1]), 0.0, 1.0, 1.0)
    with pytest.raises(BathtubError, match="not finite"):
        path_ber_log10(offsets, np.full((5, 2), np.nan), np.array([1, -1]), 0.0, 1.0, 1.0)


def test_params_without_or_with_garbled_noise_fail():
    params = nominal_params()
    validate(params)
    with pytest.raises(ParamsError, match="missing noise"):
        noise_at(params, 8)
    for change in (lambda noise: noise.update(summer_mv=[1.0] * 15), lambda noise: noise.update(slicer_mv=-0.1),
                   lambda noise: noise.pop("jitter_o_ps"), lambda noise: noise.update(jitter_e_ps="fast")):
        broken = noise_params()
        change(broken["noise"])
        with pytest.raises(ParamsError):
            validate(broken)
    assert noise_at(noise_params(), 4) == {"summer_mv": 1.2, "slicer_mv": 0.5, "jitter_ps": (0.2, 0.2)}


@pytest.fixture(scope="module")
def best():
    link = best_link(nominal_params(), 16, two_taps=False)
    return {"ctle": link.best[0], "tap": link.best[1]}


def test_lane_bathtub_of_the_nominal_link(best):
    params = noise_params()
    tub = lane_bathtub(params, 16, best)
    assert tub["noise_rms_mv"] == pytest.approx(math.hypot(1.0 + 0.05 * best["ctle"], 0.5))
    eye = Link(params, 16).eye(best["ctle"], best["tap"])

    # the worst bit at the clock sets the centre to within the bit count
    margin = eye["margin_mv"] / tub["noise_rms_mv"]
    assert tail_log10(margin) - math.log10(254) <= tub["ber_log10_centre"] <= tail_log10(margin) + 1e-9
    assert 0.3 < tub["bathtub_width_ui"] < 1.0
    assert tub["ber_log10"][0] > -1 and tub["ber_log10"][-1] > -1

    # more noise closes the bathtub
    louder = copy.deepcopy(params)
    louder["noise"]["summer_mv"] = [10.0] * 16
    closed = lane_bathtub(louder, 16, best)
    assert closed["ber_log10_centre"] > tub["ber_log10_centre"] and closed["bathtub_width_ui"] < tub["bathtub_width_ui"]


def test_jitter_figure_is_the_larger_of_the_paths_in_either_order(best):
    first = lane_bathtub(noise_params(0.3, 5.0), 16, best)
    second = lane_bathtub(noise_params(5.0, 0.3), 16, best)
    assert first["jitter_rms_ps"] == second["jitter_rms_ps"] == 5.0
    quiet = lane_bathtub(noise_params(0.3, 0.3), 16, best)
    for jittery in (first, second):
        assert jittery["bathtub_width_ui"] < quiet["bathtub_width_ui"]


def test_bathtub_paths_take_their_own_jitter(best):
    link = Link(noise_params(), 16)
    tub = bathtub(link, best["ctle"], best["tap"], 1.0, (0.0, 20.0))
    even, odd = tub["paths_log10"]
    offsets, centre = tub["offsets_ps"], tub["centre"]
    assert width_ps(offsets, odd, centre) < width_ps(offsets, even, centre) - 10
    swapped = bathtub(link, best["ctle"], best["tap"], 1.0, (20.0, 0.0))
    assert width_ps(offsets, swapped["paths_log10"][0], centre) < width_ps(offsets, swapped["paths_log10"][1], centre)
    assert tub["ber_log10"] == pytest.approx(mean_log10(np.stack([even, odd]), axis=0))


def test_plot_reads_the_run_folder_and_fails_without_it(tmp_path, best):
    from model.bench import bathtub_record
    params = noise_params()
    params["noise"].update(slicer_integration_ps=60.0, ctle_mid_mv=1.2, cpu_s=1.0)
    record = bathtub_record(params, lane_bathtub(params, 16, best))
    (tmp_path / "bathtub.json").write_text(json.dumps(record))
    out = tmp_path / "bathtub.png"
    command = [sys.executable, str(ROOT / "benches" / "plot_bathtub.py"), str(tmp_path), str(out)]
    assert subprocess.run(command, capture_output=True).returncode == 0 and out.stat().st_size < 100_000

    (tmp_path / "bathtub.json").write_text(json.dumps({key: value for key, value in record.items() if key != "tap"}))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "lacks tap" in result.stderr
    (tmp_path / "bathtub.json").unlink()
    assert subprocess.run(command, capture_output=True).returncode == 1
