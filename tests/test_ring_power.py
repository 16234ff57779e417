import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ring_power  # noqa: E402

DECK = (Path(__file__).resolve().parents[1] / "circuits" / "qs_vco.sp").read_text()


def test_diodes_move_to_their_own_supply():
    moved = ring_power.diodes_apart(DECK)
    assert "Npsum pg pg vdiode vdiode" in moved
    assert "Npcopy ng pg vdiode vdiode" in moved
    assert "Vdiode vdiode vss {vdd}\n.ends qs_vco" in moved
    assert moved.count("vdiode") == 5
    assert "Nptail1 sp1 pg vdd vdd" in moved


def test_a_missing_or_doubled_diode_fails():
    with pytest.raises(ValueError):
        ring_power.diodes_apart(DECK.replace("Npcopy ng pg vdd vdd", "Npcopy ng pg vdd x"))
    with pytest.raises(ValueError):
        ring_power.diodes_apart(DECK + "\nNpsum pg pg vdd vdd\n")
