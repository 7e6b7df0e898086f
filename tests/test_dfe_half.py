import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dfe_half_post  # noqa: E402
import lane  # noqa: E402
from model import characterise  # noqa: E402
from netlist_text import instances, joined, subckt_ports  # noqa: E402

CODES = dict(ctle=6, tap=5, tap2=-3, dlev=33, trim=9, thr_hi=0, thr_lo=0, pd=0, det_pd=1)
DECK = ROOT / "benches" / "dfe_half.sp"


def includes(deck):
    return [line.split(None, 1)[1].strip() for line in deck.splitlines() if line.lower().startswith(".include")]


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n" for cell in characterise.CELLS))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return netlist


def test_schematic_holds_no_ideal_element():
    body = joined((ROOT / "analog" / "dfe_half.sp").read_text())
    elements = [line.split()[0] for line in body.splitlines() if line.strip() and line[0] not in "*."]
    assert elements and all(name[0].lower() == "x" for name in elements)


def test_configurations_give_the_schematic_ports_in_order():
    ports = subckt_ports(ROOT / "analog" / "dfe_half.sp", "dfe_half")
    entry = next(cell for cell in tomllib.loads((ROOT / "signoff" / "dfe_half.toml").read_text())["cell"]
                 if cell["name"] == "dfe_half")
    assert entry["ports"].split() == ports
    lane_entry = next(cell for cell in tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())["cell"]
                      if cell["name"] == "dfe_half")
    assert lane_entry["layout"] == entry["layout"] == "build/gds/dfe_half.gds"
    assert lane_entry["schematic"] == entry["schematic"]


def test_lane_deck_takes_dfe_half_from_the_netlist(signoff_files, tmp_path):
    deck, _ = lane.lane_deck(tmp_path, 1.8, CODES, 900.0, [0, 1] * 4)
    found = includes(deck)

    # the deck takes the signoff netlist with its parallel fingers merged, every cell kept
    merged = tmp_path / "cells_merged.spice"
    assert str(merged) in found
    assert merged.read_text().count(".subckt") == signoff_files.read_text().count(".subckt")
    assert any(path.endswith("analog/detector.sp") for path in found)
    assert not any(path.endswith("dfe_half.sp") for path in found)


def test_characterisation_deck_takes_dfe_half_from_the_netlist(signoff_files, tmp_path):
    deck = characterise.Bench(tmp_path / "run").deck("half", "xhalf a b dfe_half", "op")
    found = includes(deck)
    assert str(signoff_files) in found
    assert any(path.endswith("analog/detector.sp") for path in found)
    assert not any(path.endswith("dfe_half.sp") for path in found)


def test_characterisation_refuses_a_netlist_without_dfe_half(signoff_files, tmp_path):
    signoff_files.write_text("".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n"
                                     for cell in characterise.CELLS if cell != "dfe_half"))
    with pytest.raises(characterise.CharacterisationError, match="missing.*dfe_half"):
        characterise.Bench(tmp_path / "run")


def test_deck_connects_every_port_of_both_paths():
    ports = subckt_ports(ROOT / "analog" / "dfe_half.sp", "dfe_half")
    paths = {}
    for line in joined(DECK.read_text()).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "dfe_half":
            paths[words[0]] = dict(zip(ports, words[1:-1]))
            assert len(words) == len(ports) + 2, words[0]
    assert set(paths) == {"xdut", "xopposite"}
    dut, opposite = paths["xdut"], paths["xopposite"]
    assert (dut["fbp"], dut["fbn"]) == (opposite["d"], opposite["db"])
    assert (opposite["fbp"], opposite["fbn"]) == (dut["d"], dut["db"])
    assert dut["dlevn"] == "vr_lo" and dut["dlevp"] == "dlevp"
    # both second taps at code 0 with the sign low, as the first taps are held
    for path in (dut, opposite):
        assert path["sign"] == "0"
        assert [path["itap2"], "0", "0", "0", "0", "0"] in [words[:6] for words in
                                                             instances(DECK.read_text(), "tap2_dac")]


def summer_devices():
    devices = {}
    body = joined((ROOT / "analog" / "dfe_summer.sp").read_text())
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and len(words) > 5 and "fet" in words[5]:
            devices[words[0]] = (words[1], words[2], words[3], "p" if "pfet" in words[5] else "n")
    return devices


def mux_path(devices, gate_node, sign):
    """decision input that reaches gate_node with sign at 0 or 1, through the transmission gates that conduct"""
    level = {"sign": sign, "signb": 1 - sign}
    reached = set()
    for drain, gate, source, kind in devices.values():
        if gate not in level or gate_node not in (drain, source):
            continue
        if level[gate] == (1 if kind == "n" else 0):
            reached.add(source if drain == gate_node else drain)
    return reached


def test_second_tap_takes_its_own_decision_and_the_sign_swaps_only_its_gates():
    ports = subckt_ports(ROOT / "analog" / "dfe_half.sp", "dfe_half")
    assert ports == "inp inn fbp fbn clk dlevp dlevn vbn itap itap2 sign d db e eb VDD VSS".split()
    (summer,) = instances((ROOT / "analog" / "dfe_half.sp").read_text(), "dfe_summer")
    connected = dict(zip(subckt_ports(ROOT / "analog" / "dfe_summer.sp", "dfe_summer"), summer))
    assert (connected["f2p"], connected["f2n"], connected["sign"]) == ("d", "db", "sign")

    devices = summer_devices()
    pair = {drain: gate for drain, gate, source, kind in devices.values() if source == "itap2"}
    assert set(pair) == {"outp", "outn"}
    # sign low: d on f2p pulls outp down, as the first tap's fbp does; sign high swaps the gates
    assert mux_path(devices, pair["outp"], 0) == {"f2p"} and mux_path(devices, pair["outn"], 0) == {"f2n"}
    assert mux_path(devices, pair["outp"], 1) == {"f2n"} and mux_path(devices, pair["outn"], 1) == {"f2p"}
    inverter = {kind: (drain, source) for drain, gate, source, kind in devices.values() if gate == "sign"
                and "signb" in (drain, source) and source in ("VDD", "VSS")}
    assert inverter == {"n": ("signb", "VSS"), "p": ("signb", "VDD")}


def seconds(word):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_deck_pattern_is_the_one_the_post_script_expects():
    text = joined(DECK.read_text())
    points = re.search(r"(?m)^vpattern pattern 0 pwl\(([^)]*)\)", text)[1].split()
    times = [seconds(word) for word in points[::2]]
    values = [float(word) for word in points[1::2]]
    clock = re.search(r"(?m)^vclk0 clk0source 0 pulse\(0 \{vdd\} (\S+) (\S+) \S+ \S+ (\S+)\)", text)
    first_edge, period = seconds(clock[1]) + seconds(clock[2]) / 2, seconds(clock[3])
    bits = []
    for cycle in range(len(dfe_half_post.PATTERN)):
        edge = first_edge + cycle * period
        level = [value for time, value in zip(times, values) if time <= edge][-1]
        bits.append(1 if level > 0 else 0)
    assert bits == dfe_half_post.PATTERN
