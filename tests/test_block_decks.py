import re
from pathlib import Path

import pytest

from netlist_text import instances, joined, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
CELLS = {
    "bias": "bias.sp", "clk_buf": "clk_buf.sp", "slicer": "slicer.sp", "tap_dac": "tap_dac.sp",
    "tap2_dac": "tap2_dac.sp",
    "dfe_half": "dfe_half.sp", "dfe_summer": "dfe_summer.sp", "ctle_stage": "ctle_stage.sp",
    "rx_term": "rx_term.sp", "detector": "detector.sp",
}
DECKS = {
    "summer.sp": {"bias": 1, "dfe_half": 1, "tap_dac": 1, "tap2_dac": 1, "slicer": 1},
    "clock.sp": {"bias": 1, "clk_buf": 1, "slicer": 4},
    "wake.sp": {"bias": 1, "rx_term": 1, "ctle_stage": 2, "detector": 1, "dfe_summer": 2, "tap_dac": 2,
                "tap2_dac": 2},
    "slicer_offset.sp": {"slicer": 1},
    "ctle.sp": {"dfe_summer": 4},
    "dfe_half.sp": {"bias": 1, "clk_buf": 1, "dfe_half": 2, "tap_dac": 2, "tap2_dac": 2},
}


@pytest.mark.parametrize("deck", DECKS)
def test_deck_connects_every_port(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert text.startswith("* "), "a deck begins with its title line"
    for cell, count in DECKS[deck].items():
        found = instances(text, cell)
        assert len(found) == count, (deck, cell)
        ports = subckt_ports(ROOT / "analog" / CELLS[cell], cell)
        assert all(len(nodes) == len(ports) for nodes in found), (deck, cell)


@pytest.mark.parametrize("deck", DECKS)
def test_deck_runs_on_one_thread_and_follows_the_corner_supply(deck):
    text = joined((ROOT / "benches" / deck).read_text())
    assert "set num_threads=1" in text
    supplies = re.findall(r"(?m)^v\w+ (VDD|VHALF) 0 (\S+)$", text)
    assert supplies and all(value == "{vdd}" for _, value in supplies)
