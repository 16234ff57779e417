"""ngspice check of the Verilated modulator through its bridges and output drivers."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from model.mash import k_sequence  # noqa: E402

FOLDER = Path(os.environ.get("QS_COSIM_DIR", ROOT / "build" / "cosim" / "check"))
PERIOD = 1.25e-9
FIRST_EDGE = 1.0e-9
RELEASE = 0.6e-9
EDGES = 50
K_NODES = ["k0", "k1", "k2"]

# a word whose dithered sequence leaves the plain one at the 19th edge after its clear
DITHER_K_INT = 3
DITHER_FRAC = 0x2461


@pytest.fixture(scope="module")
def library():
    return cosim.build(FOLDER / "lib")


def at_edge(count):
    return FIRST_EDGE + count * PERIOD


def reset_points(again):
    """rst_n low until RELEASE, and low again over the span `again` (edge counts)."""
    points = [(0, "0"), (RELEASE, "0"), (RELEASE + 20e-12, "{vdd}")]
    if again is not None:
        low, high = at_edge(again[0]), at_edge(again[1])
        points += [(low, "{vdd}"), (low + 20e-12, "0"), (high, "0"), (high + 20e-12, "{vdd}")]
    return " ".join(f"{t:.4e} {v}" for t, v in points)


def deck(library, k_int, frac, frac_en, name, reset_again=None, dither=0, reset=True):
    stop = FIRST_EDGE + (EDGES - 0.25) * PERIOD
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE - 10e-12} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})
Rclk clk_src clk 200
Cclk clk vss 0.5f
Vrst rst 0 PWL({reset_points(reset_again)})
{cosim.netlist(library, "clk", K_NODES, k_int, frac, frac_en, dither=dither,
                reset_node="rst" if reset else None)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 {PERIOD / 50}
wrdata {name}.dat v(clk) v(k0) v(k1) v(k2)
.endc
.end
"""
    spice.run(body, FOLDER, name, include_cells=False, title=f"* cosim check {name}")
    data = np.loadtxt(FOLDER / f"{name}.dat", skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1], data[:, 2:5]


def words(time, clock, bits, vdd):
    """Rising clock edges, and k sampled half a period after each."""
    edges = waveform.crossings(time, clock, vdd / 2, "rise")
    samples = np.array([[np.interp(t + PERIOD / 2, time, bits[:, i]) for i in range(3)]
                        for t in edges])
    assert np.all((samples < 0.1 * vdd) | (samples > 0.9 * vdd)), "k is not at a rail"
    values = ((samples > vdd / 2) * [1, 2, 4]).sum(axis=1)
    return edges, [int(v) for v in values]


def test_integer_word_every_edge(library):
    vdd = spice.corner()["vdd"]
    time, clock, bits = deck(library, 4, 0x5A5B, False, "integer")
    edges, seen = words(time, clock, bits, vdd)
    assert len(edges) == EDGES
    assert seen == [4] * EDGES

    # held in reset before the first edge
    before = np.array([np.interp(FIRST_EDGE - 0.1e-9, time, bits[:, i]) for i in range(3)])
    assert np.all(before < 0.1 * vdd)

    # k2 rises one clock-to-output delay after the first edge
    rise = waveform.crossings(time, bits[:, 2], vdd / 2, "rise")[0]
    assert 30e-12 < rise - edges[0] < 100e-12


def test_fractional_matches_model(library):
    vdd = spice.corner()["vdd"]
    time, clock, bits = deck(library, 3, 0x9E37, True, "fractional")
    edges, seen = words(time, clock, bits, vdd)
    assert len(edges) == EDGES
    assert seen == k_sequence(3, 0x9E37, EDGES)
    assert len(set(seen)) >= 3


def test_reset_restarts_sequence(library):
    # asserted between edges 19 and 20, released between edges 21 and 22
    vdd = spice.corner()["vdd"]
    time, clock, bits = deck(library, 3, 0x9E37, True, "reset", reset_again=(19.75, 21.75))
    _, seen = words(time, clock, bits, vdd)
    expected = k_sequence(3, 0x9E37, EDGES)
    assert seen == expected[:20] + [0, 0] + expected[:EDGES - 22]


@pytest.mark.parametrize("reset", [True, False], ids=["reset", "tied_high"])
def test_dithered_matches_model(library, reset):
    # tied high, the LFSR starts at zero and takes its seed at the first edge's clear
    vdd = spice.corner()["vdd"]
    name = f"dithered_{'reset' if reset else 'tied_high'}"
    time, clock, bits = deck(library, DITHER_K_INT, DITHER_FRAC, True, name, dither=1,
                             reset=reset)
    edges, seen = words(time, clock, bits, vdd)
    assert len(edges) == EDGES
    assert seen == k_sequence(DITHER_K_INT, DITHER_FRAC, EDGES, dither=True)
    plain = k_sequence(DITHER_K_INT, DITHER_FRAC, EDGES - 1)
    assert seen[0] == DITHER_K_INT and seen[1:] != plain


def test_netlist_rejects_bad_word(library):
    with pytest.raises(ValueError):
        cosim.netlist(library, "clk", K_NODES, 8, 0, False)
    with pytest.raises(ValueError):
        cosim.netlist(library, "clk", K_NODES, 3, 0x10000, True)
    with pytest.raises(ValueError):
        cosim.netlist(library, "clk", K_NODES[:2], 3, 0, True)
    with pytest.raises(ValueError):
        cosim.netlist(library, "clk", K_NODES, 3, 0, True, dither=2)
    with pytest.raises(cosim.BuildError):
        cosim.netlist(FOLDER / "missing.so", "clk", K_NODES, 3, 0, True)


def test_build_refuses_source_tree():
    with pytest.raises(cosim.BuildError):
        cosim.build(ROOT / "rtl")
