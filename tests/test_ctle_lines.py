import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import characterise  # noqa: E402
from netlist_text import instances, subckt_ports  # noqa: E402

STAGE_PORTS = ["inp", "inn", "outp", "outn", *(f"t{k}" for k in range(1, 16)), "vbn", "VDD", "VSS"]
CODES = dict(ctle=6, tap=5, tap2=-3, dlev=33, trim=9, thr_hi=0, thr_lo=0, pd=0, det_pd=1)


def levels(lines):
    return {words[1]: float(words[3]) for words in (line.split() for line in lines)}


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))


def test_stage_takes_fifteen_lines():
    assert subckt_ports(ROOT / "analog" / "ctle_stage.sp", "ctle_stage") == STAGE_PORTS
    assert subckt_ports(ROOT / "benches" / "dev" / "stand_ins.sp", "ctle_stage") == STAGE_PORTS
    text = (ROOT / "analog" / "ctle_stage.sp").read_text()
    for k in range(1, 16):
        assert len(re.findall(rf"(?m)^xsw[pn]{k} plate[pn]{k} t{k} VSS VSS ", text)) == 2


def test_every_deck_connects_every_port(signoff_files, tmp_path):
    decks = {
        "lane.sp": (ROOT / "analog" / "lane.sp").read_text(),
        "ctle": (ROOT / "benches" / "ctle.sp").read_text(),
        "return loss": (ROOT / "benches" / "return_loss.sp").read_text(),
        "wake": (ROOT / "benches" / "wake.sp").read_text(),
        "characterisation": characterise.receiver_lines(1.8),
    }
    for name, deck in decks.items():
        stages = instances(deck, "ctle_stage")
        assert len(stages) >= 2, name
        assert all(len(nodes) == len(STAGE_PORTS) for nodes in stages), name

    deck, _ = lane.lane_deck(tmp_path, 1.8, CODES, 900.0, [0, 1] * 4)
    (nodes,) = instances(deck, "lane")
    assert len(nodes) == len(subckt_ports(ROOT / "analog" / "lane.sp", "lane"))


def test_lane_lines_follow_the_code():
    for code in (0, 1, 6, 15):
        found = levels(lane.code_sources(1.8, {**CODES, "ctle": code}))
        assert [found[f"ct{k}"] for k in range(1, 16)] == [1.8] * code + [0] * (15 - code)
    found = levels(lane.code_sources(1.8, CODES))
    assert [found[f"tp{k}"] for k in range(5)] == [1.8, 0, 1.8, 0, 0]
    assert not any(name.startswith("c") and name[1:].isdigit() for name in found)
    with pytest.raises(KeyError):
        lane.code_sources(1.8, {name: value for name, value in CODES.items() if name != "ctle"})


def test_bench_lines_follow_the_code(signoff_files):
    (stage, _) = instances((ROOT / "benches" / "wake.sp").read_text(), "ctle_stage")
    assert stage[4:19] == ["high"] * 7 + ["low"] * 8


def test_characterisation_lines_follow_the_code():
    for code in (0, 4, 15):
        assert characterise.bits(characterise.thermometer(code), 15) == [1] * code + [0] * (15 - code)
    bench = object.__new__(characterise.Bench)
    bench.vdd = 1.8
    alters = bench.code_alters("therm", len(characterise.THERM_NODES), characterise.thermometer(4)).splitlines()
    assert alters[3] == "alter vtherm3 dc=1.8" and alters[4] == "alter vtherm4 dc=0.0"
    assert characterise.THERM_PORTS.split() == [f"therm{i}" for i in range(15)]
