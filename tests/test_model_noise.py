import re

import numpy as np
import pytest

from model import characterise
from model.characterise import CharacterisationError
from sim.spice import SimulationError, run_ngspice

FREQUENCY = np.logspace(6, 10, 41)


def test_flat_density_integrates_to_its_band():
    density = np.full(FREQUENCY.size, 4e-9)
    assert characterise.band_power(FREQUENCY, density, 1e6, 1e9) == pytest.approx(16e-18 * (1e9 - 1e6), rel=1e-9)
    assert characterise.rms_mv(FREQUENCY, density, 1e6, 1e9) == pytest.approx(0.126428, rel=1e-5)

    # a band ending between two sweep points
    assert characterise.band_power(FREQUENCY, density, 2e6, 3.3e9) == pytest.approx(16e-18 * (3.3e9 - 2e6), rel=1e-9)


def test_flicker_and_roll_off_integrate_exactly():
    flicker = np.sqrt(1e-12 / FREQUENCY)
    assert characterise.band_power(FREQUENCY, flicker, 1e6, 1e8) == pytest.approx(1e-12 * np.log(100), rel=1e-9)
    pole = np.sqrt(1e-16 * (1e8 / FREQUENCY) ** 2)
    assert characterise.band_power(FREQUENCY, pole, 1e8, 1e10) == pytest.approx(1e-16 * 1e8 * (1 - 1e-2), rel=1e-9)


def test_garbled_or_short_density_fails():
    density = np.full(FREQUENCY.size, 4e-9)
    for bad in (np.where(FREQUENCY > 1e8, 0.0, density), np.where(FREQUENCY > 1e8, np.nan, density), density[:-1]):
        with pytest.raises(CharacterisationError):
            characterise.band_power(FREQUENCY, bad, 1e6, 1e9)
    with pytest.raises(CharacterisationError, match="does not cover"):
        characterise.band_power(FREQUENCY, density, 1e6, 2e10)
    with pytest.raises(CharacterisationError, match="rising"):
        characterise.band_power(FREQUENCY[::-1], density, 1e6, 1e9)


def test_noise_sweep_reaches_its_end():
    words = characterise.noise_sweep(20e9).split()
    points = int(words[1])
    start, stop = float(words[2]), float(words[3])
    last = start * 10 ** (np.floor(np.log10(stop / start) * points + 1e-9) / points)
    assert words[0] == "dec" and start == characterise.NOISE_LOW and 20e9 <= last < 20e9 * 10 ** (1 / points)


def test_jitter_is_noise_over_slope_added_in_power():
    # 3 mV over 0.05 V/ps is 60 fs
    assert characterise.chain_jitter([3.0], [0.05e12]) == pytest.approx(0.06, rel=1e-12)
    assert characterise.chain_jitter([3.0, 2.0], [0.05e12, 0.025e12]) == pytest.approx(0.1, rel=1e-12)
    assert characterise.chain_jitter([2.0, 3.0], [0.025e12, 0.05e12]) == pytest.approx(0.1, rel=1e-12)
    for noise, slopes in (([3.0], [-0.05e12]), ([3.0, 1.0], [0.05e12]), ([np.nan], [1e10]), ([], [])):
        with pytest.raises(CharacterisationError):
            characterise.chain_jitter(noise, slopes)


def test_slope_is_read_on_the_edge_asked_for():
    # rises at 0.06 V/ps from 100 ps, falls at 0.02 V/ps from 500 ps
    t = np.arange(0, 1000e-12, 1e-12)
    v = np.clip((t - 100e-12) * 0.06e12, 0, 1.8) - np.clip((t - 500e-12) * 0.02e12, 0, 1.8)
    assert characterise.crossing_slope(t, v, 0.9, True) == pytest.approx(0.06e12, rel=1e-6)
    assert characterise.crossing_slope(t, v, 0.9, False) == pytest.approx(0.02e12, rel=1e-6)
    with pytest.raises(CharacterisationError, match="no rising"):
        characterise.crossing_slope(t, v, 0.9, True, after=200e-12)


def test_integration_time_from_clock_to_regeneration():
    t = np.arange(0, 400e-12, 1e-12)
    clock = np.clip((t - 75e-12) * 0.036e12, 0, 1.8)
    # clock at mid-swing at 100 ps, outputs fall from 110 ps at 10 mV/ps and pass 1.8 - 0.7 V at 180 ps
    outputs = 1.8 - np.clip((t - 110e-12) * 0.01e12, 0, 1.8)
    assert characterise.integration_time(t, clock, outputs, 1.8, 0.7) == pytest.approx(80e-12, abs=0.01e-12)
    with pytest.raises(CharacterisationError, match="never fall"):
        characterise.integration_time(t, clock, np.full(t.size, 1.8), 1.8, 0.7)
    with pytest.raises(CharacterisationError, match="never rises"):
        characterise.integration_time(t, np.zeros(t.size), outputs, 1.8, 0.7)


class RecordingBench(characterise.Bench):
    """A bench that keeps each deck and answers every wrdata with a flat density of 10 nV/sqrt(Hz), or with
    the data and log it is given."""

    def __init__(self, folder, files=None, log=""):
        self.folder = folder
        self.vdd = 1.8
        self.decks = {}
        self.files = files or {}
        self.log = log

    def run(self, name, title, body, control, newton=False):
        self.decks[name] = (body, control, newton)
        for file_name in re.findall(r"(?m)^wrdata (\S+)", control):
            frequency = np.logspace(6, 11, 51)
            data = self.files.get(file_name, np.column_stack([frequency, np.full(frequency.size, 10e-9)]))
            np.savetxt(self.folder / file_name, data)
        return self.log


def test_receiver_noise_deck_reads_every_code_asleep_on_sparse(tmp_path):
    bench = RecordingBench(tmp_path)
    summer, ctle = characterise.receiver_noise(bench)
    expected = 10e-9 * np.sqrt(characterise.NOISE_HIGH - characterise.NOISE_LOW) * 1000
    assert summer == pytest.approx([expected] * 16, rel=1e-9) and ctle == pytest.approx(expected, rel=1e-9)

    body, control, newton = bench.decks["noise"]
    assert "klu" not in (body + control).lower() and control.splitlines()[0] == "option sparse"
    sources = {words[0]: words[3] for words in (line.split() for line in body.splitlines()) if len(words) == 4}
    assert float(sources["vdetpd"]) == 1.8 and float(sources["vcmfast"]) == 0.0
    assert control.count("noise v(xeven.outp,xeven.outn) vline") == 16
    assert control.count("noise v(ctlep,ctlen) vline") == 1
    plots = re.findall(r"wrdata \S+ noise(\d+)\.onoise_spectrum", control)
    assert plots == [str(2 * k + 1) for k in range(17)]


def test_receiver_noise_fails_on_a_missing_spectrum(tmp_path):
    bench = RecordingBench(tmp_path)
    run = bench.run

    def lose_one(name, title, body, control, newton=False):
        log = run(name, title, body, control, newton)
        (tmp_path / "noise_summer_9.txt").unlink()
        return log

    bench.run = lose_one
    with pytest.raises(SimulationError, match="noise_summer_9"):
        characterise.receiver_noise(bench)


def chain_edges():
    """Every node rises at 0.04 V/ps and then falls at 0.01 V/ps after its pin's edge."""
    t = np.arange(0, 1.6e-9, 1e-12)
    columns = []
    for side, (_, nodes) in characterise.CLOCK_CHAINS.items():
        start = 0.7e-9 if side == "e" else 1.3e-9
        wave = np.clip((t - start) * 0.04e12, 0, 1.8) - np.clip((t - start - 0.1e-9) * 0.01e12, 0, 1.8)
        columns += [np.column_stack([t, wave]) for _ in nodes]
    return np.hstack(columns)


def test_clock_jitter_reads_each_stage_on_the_edge_that_raises_the_slicer_clock(tmp_path):
    log = "\n".join(f"trip_{side}{i} = 0.85" for side in "eo" for i in range(4))
    bench = RecordingBench(tmp_path, {"clock_edges.txt": chain_edges()}, log)
    result = characterise.clock_jitter(bench, {"summer_cm": 1.24})

    # 10 nV/sqrt(Hz) to 100 GHz, falling stages first and third
    noise_mv = 10e-9 * np.sqrt(characterise.CLOCK_NOISE_HIGH - characterise.NOISE_LOW) * 1000
    expected = np.sqrt(2 * (noise_mv / 0.01e12) ** 2 + 2 * (noise_mv / 0.04e12) ** 2) * 1e9
    for side in "eo":
        assert result[side]["jitter_ps"] == pytest.approx(expected, rel=1e-6)
        assert result[side]["stage_slope_v_per_ps"] == pytest.approx([0.01, 0.04, 0.01, 0.04], rel=1e-6)
    body, control, newton = bench.decks["clock_noise"]
    assert "klu" not in (body + control).lower() and control.splitlines()[0] == "option sparse"
    assert "rclk0 clk0source clk0 50 noisy=0" in body and "bias" not in body


def test_clock_jitter_fails_without_a_trip_point(tmp_path):
    log = "\n".join(f"trip_{side}{i} = 0.85" for side in "eo" for i in range(4) if (side, i) != ("o", 2))
    with pytest.raises(SimulationError, match="trip_o2"):
        characterise.clock_jitter(RecordingBench(tmp_path, {"clock_edges.txt": chain_edges()}, log),
                                  {"summer_cm": 1.24})


def slicer_edge():
    """Clock at mid-swing at 100 ps, latch outputs passing 1.8 - 0.7 V at 160 ps."""
    t = np.arange(0, 400e-12, 1e-12)
    clock = np.clip((t - 75e-12) * 0.036e12, 0, 1.8)
    outputs = 1.8 - np.clip((t - 90e-12) * 0.01e12, 0, 1.8)
    return np.column_stack([t, clock, t, 2 * outputs])


def test_slicer_noise_over_the_bandwidth_of_its_integration_time(tmp_path):
    bench = RecordingBench(tmp_path, {"slicer_edge.txt": slicer_edge()}, "latch_vth = 0.7\nhold_level = 1.3\n")
    noise_mv, integration, direct = characterise.slicer_noise(bench, {"summer_cm": 1.24})
    assert integration == pytest.approx(60e-12, abs=0.01e-12) and direct

    # 10 nV/sqrt(Hz) at vinp is 20 nV/sqrt(Hz) across the differential input, up to 1 / (2 * 60 ps)
    assert noise_mv == pytest.approx(20e-9 * np.sqrt(1 / 120e-12 - characterise.NOISE_LOW) * 1000, rel=1e-6)
    body, control, newton = bench.decks["slicer_noise"]
    assert "einn inn cm inp cm -1" in body and "klu" not in (body + control).lower()


def test_slicer_noise_fails_outside_the_integration_phase(tmp_path):
    bench = RecordingBench(tmp_path, {"slicer_edge.txt": slicer_edge()}, "latch_vth = 0.7\nhold_level = 0.2\n")
    with pytest.raises(CharacterisationError, match="integration phase"):
        characterise.slicer_noise(bench, {"summer_cm": 1.24})
    with pytest.raises(SimulationError, match="latch_vth"):
        characterise.slicer_noise(RecordingBench(tmp_path, {"slicer_edge.txt": slicer_edge()}, "hold_level = 1.3\n"),
                                  {"summer_cm": 1.24})


NOISE_LOG = "latch_vth = 0.7\nhold_level = 1.3\n" + "".join(f"trip_{side}{i} = 0.85\n" for side in "eo" for i in range(4))


@pytest.mark.parametrize("note, newton", [("", True), ("Note: Starting dynamic gmin stepping\n", False)])
def test_receiver_noise_skips_newton_where_the_slicer_deck_needed_gmin_stepping(tmp_path, note, newton):
    files = {"slicer_edge.txt": slicer_edge(), "clock_edges.txt": chain_edges()}
    bench = RecordingBench(tmp_path, files, note + NOISE_LOG)
    result = characterise.noise_and_jitter(bench, {"summer_cm": 1.24})
    assert bench.decks["noise"][2] is newton
    assert bench.decks["slicer_noise"][2] and bench.decks["clock_noise"][2]
    assert list(bench.decks)[:2] == ["slicer_noise", "noise"] and len(result["summer_mv"]) == 16


def inverter_deck(transfer, control):
    return (f"* trip search\nvin in 0 0\nbout out 0 v = {transfer}\n.control\nset num_threads=1\n"
            + "\n".join(control) + "\nprint trip_x\n.endc\n.end\n")


def test_trip_search_reads_the_fine_grid_around_the_crossing(tmp_path):
    from sim.spice import measured
    low, high, step = characterise.TRIP_SWEEP

    # straight between grid points, so the interpolation is exact
    log = run_ngspice(inverter_deck("max(0, min(1.8, 0.9 - 20 * (v(in) - 0.8317)))",
                                    characterise.trip_search("vin", "out", 0.9, "x")), tmp_path, "line", timeout=60)
    assert measured(log, "trip_x") == pytest.approx(0.8317, abs=1e-9)

    # a curved transfer reads the same two points as one fine sweep of the whole range
    # crossings inside the coarse bracket, and in the first fine interval of one
    for centre in (0.655, 0.8049, 0.8317, 1.0433):
        offset = f"(v(in) - {centre})"
        transfer = f"0.9 - 0.9 * tanh(15 * {offset} + 300 * {offset} * abs({offset}))"
        whole = [f"dc vin {low:g} {high:g} {step:g}", "meas dc trip_x when v(out)=0.9"]
        reference = measured(run_ngspice(inverter_deck(transfer, whole), tmp_path, "whole", timeout=60), "trip_x")
        searched = run_ngspice(inverter_deck(transfer, characterise.trip_search("vin", "out", 0.9, "x")),
                               tmp_path, "searched", timeout=60)
        assert measured(searched, "trip_x") == pytest.approx(reference, abs=1e-9)
        assert abs(reference - centre) > 1e-4


def test_trip_search_fails_where_the_output_never_crosses(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(inverter_deck("1.8 - 0.1 * v(in)", characterise.trip_search("vin", "out", 0.9, "x")),
                    tmp_path, "never", timeout=60)
