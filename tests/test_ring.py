import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

START = {"nbias": 0.39158, "pbias": 0.28475, "rbias": 0.36189, "xrb.diode": 0.36201}
VOLTAGES = [0.1, 0.35, 0.6]


def held(deck):
    """Node values of the deck's .ic lines."""
    lines = re.findall(r"^\.ic (.*)$", deck, re.MULTILINE)
    return {node: float(value)
            for line in lines for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line)}


def sine_file(path, freq, vdd=0.7, stop=4e-9):
    t = np.arange(0, stop, 1e-12)
    v = 0.5 * vdd * (1 + np.sin(2 * np.pi * freq * t))
    np.savetxt(path, np.column_stack([t, v]))


@pytest.fixture
def typical(monkeypatch):
    for key in ("SIGNOFF_CORNER", "QS_TEMP", "QS_VDD"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setenv("QS_CORNER", "tt")


# decks

def test_sweep_deck_holds_the_bias_lines_through_the_operating_point():
    deck = ring.ring_deck(5, VOLTAGES, "fit", START)
    assert held(deck) == {"osc": 0.0, **START}
    assert ".nodeset" not in deck
    assert "uic" not in deck
    control = deck[deck.index(".control"):]
    assert re.search(r"^foreach v 0\.1000 0\.3500 0\.6000$", control, re.MULTILINE)
    assert "wrdata ring_fit_{$&index}.txt v(osc)" in control
    # band 5 drives b0 and b2 high
    assert re.search(r"^Vlb0 b0_src 0 \{1\*vdd\}$", deck, re.MULTILINE)
    assert re.search(r"^Vlb1 b1_src 0 \{0\*vdd\}$", deck, re.MULTILINE)


def test_hold_follows_the_values_given():
    other = {"nbias": 0.41, "pbias": 0.25, "rbias": 0.33, "xrb.diode": 0.34}
    assert held(ring.ring_deck(0, VOLTAGES, "fit", other)) == {"osc": 0.0, **other}


def test_vco_circuit_takes_the_hold():
    bare = vco.circuit(4, 0.3)
    assert held(ring.hold_bias(bare, START)) == {"osc": 0.0, **START}
    with pytest.raises(ValueError):
        ring.hold_bias(bare.replace(".ic v(osc)=0", "*"), START)
    with pytest.raises(ValueError):
        ring.hold_bias(bare + "\n.ic v(osc)=0\n", START)


# sweeps

def test_bias_point_is_the_start_up_transient(monkeypatch, tmp_path):
    folders = []

    def line(folder, text=None):
        folders.append(Path(folder))
        return {"rbias_v": 0.36, "start": dict(START)}
    monkeypatch.setattr(ring.vco, "bias_line", line)
    assert ring.bias_point(tmp_path) == START
    assert folders == [tmp_path / "bias_line"]


def test_a_sweep_reads_each_point(monkeypatch, tmp_path, typical):
    decks = []

    def run(deck, folder, name, cells):
        decks.append((name, deck))
        for index, freq in enumerate((5.0e9, 6.0e9, 7.0e9)):
            sine_file(Path(folder) / f"ring_fit_{index}.txt", freq)
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring, "bias_point", lambda folder: pytest.fail("the seed was given"))
    table = ring.ring_frequencies(tmp_path, 3, VOLTAGES, "fit", START)
    assert [volts for volts, _ in table] == VOLTAGES
    assert [freq for _, freq in table] == pytest.approx([5.0e9, 6.0e9, 7.0e9], rel=1e-4)
    assert [name for name, _ in decks] == ["ring_fit"]
    assert held(decks[0][1]) == {"osc": 0.0, **START}


def test_a_sweep_without_a_seed_runs_the_start_up_transient(monkeypatch, tmp_path, typical):
    other = {"nbias": 0.40, "pbias": 0.27, "rbias": 0.35, "xrb.diode": 0.35}
    decks = []

    def run(deck, folder, name, cells):
        decks.append(deck)
        sine_file(Path(folder) / "ring_mid_0.txt", 6.0e9)
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring, "bias_point", lambda folder: dict(other))
    (volts, freq), = ring.ring_frequencies(tmp_path, 3, [0.35], "mid")
    assert volts == 0.35 and freq == pytest.approx(6.0e9, rel=1e-4)
    assert held(decks[0]) == {"osc": 0.0, **other}


def test_a_failed_sweep_falls_back_and_says_so(monkeypatch, tmp_path, capsys):
    def run(deck, folder, name, cells):
        raise spice.SimError("Transient op failed, timestep too small")
    calls = []

    def one_by_one(folder, band, voltages):
        calls.append((Path(folder), band, list(voltages)))
        return [4.0e9, 5.5e9, 7.5e9]
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring, "points_one_by_one", one_by_one)
    table = ring.ring_frequencies(tmp_path, 6, VOLTAGES, "fit", START)
    assert table == [(0.1, 4.0e9), (0.35, 5.5e9), (0.6, 7.5e9)]
    assert calls == [(tmp_path / "ring_fit_points", 6, VOLTAGES)]
    assert "ring sweep fit: no operating point, each point on its own" in capsys.readouterr().out


def test_a_sweep_that_fails_point_by_point_too_fails(monkeypatch, tmp_path):
    def run(deck, folder, name, cells):
        raise spice.SimError("Transient op failed")

    def one_by_one(folder, band, voltages):
        raise spice.SimError("point 0 did not converge")
    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring, "points_one_by_one", one_by_one)
    with pytest.raises(spice.SimError):
        ring.ring_frequencies(tmp_path, 6, VOLTAGES, "fit", START)


def test_band_search_runs_the_start_up_transient_once(monkeypatch, tmp_path):
    seeds = []
    monkeypatch.setattr(ring, "bias_point", lambda folder: seeds.append(folder) or dict(START))
    centres = {band: 4.0e9 * 1.2 ** band for band in range(8)}
    given = []

    def frequencies(folder, band, voltages, name, start=None):
        given.append(start)
        return [(voltages[0], centres[band])]
    monkeypatch.setattr(ring, "ring_frequencies", frequencies)
    assert ring.choose_band(tmp_path, 6.0e9) == 2
    assert seeds == [tmp_path]
    assert len(given) >= 3 and all(start == START for start in given)
