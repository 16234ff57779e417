import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402

VOLTS = [0.20, 0.275, 0.35, 0.425, 0.50]


# shape

def test_shape_of_a_geometric_band_is_zero():
    assert vco.shape_pct(4e9, math.sqrt(4e9 * 9e9), 9e9) == pytest.approx(0.0, abs=1e-9)


def test_shape_of_a_linear_band():
    # 4 to 6 GHz in a straight line: mid 5 GHz against sqrt(24) GHz
    expected = 100 * (5 / math.sqrt(24) - 1)
    assert vco.shape_pct(4e9, 5e9, 6e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.06, abs=0.01)


def test_shape_sign_follows_the_middle():
    assert vco.shape_pct(4e9, 4.4e9, 6e9) < 0
    assert vco.shape_pct(4e9, 5.4e9, 6e9) > 0


def test_shape_of_a_band_that_sits_on_its_floor():
    # the failing case of a bare control device: the middle only 1.09x above the floor
    assert vco.shape_pct(4e9, 4.36e9, 6e9) == pytest.approx(-11.0, abs=0.1)


@pytest.mark.parametrize("low, mid, high", [
    (0.0, 5e9, 6e9), (4e9, -5e9, 6e9), (4e9, float("nan"), 6e9), (4e9, 5e9, float("inf")),
])
def test_shape_rejects_garbled_frequencies(low, mid, high):
    with pytest.raises(ValueError):
        vco.shape_pct(low, mid, high)


# gain

def test_gains_of_a_straight_line():
    freqs = [5e9 + 5e9 * (v - 0.2) for v in VOLTS]
    low, mid, high = vco.gains(VOLTS, freqs)
    assert (low, mid, high) == pytest.approx((5e9, 5e9, 5e9), rel=1e-9)


def test_gains_follow_a_bend_in_the_right_order():
    # 4 GHz/V at the bottom of the window rising to 8 GHz/V at the top
    freqs = [5e9]
    slopes = [4e9, 6e9, 6e9, 8e9]
    for step, slope in zip(np.diff(VOLTS), slopes):
        freqs.append(freqs[-1] + step * slope)
    low, mid, high = vco.gains(VOLTS, freqs)
    assert low == pytest.approx(4e9, rel=1e-9)
    assert mid == pytest.approx(6e9, rel=1e-9)
    assert high == pytest.approx(8e9, rel=1e-9)
    reverse = vco.gains(VOLTS, [2 * freqs[-1] - f for f in freqs][::-1])
    assert reverse == pytest.approx((8e9, 6e9, 4e9), rel=1e-9)


def test_falling_curve_gives_a_negative_gain():
    freqs = [6e9 - 5e9 * (v - 0.2) for v in VOLTS]
    assert vco.gains(VOLTS, freqs)[1] == pytest.approx(-5e9, rel=1e-9)


@pytest.mark.parametrize("volts, freqs", [
    (VOLTS[:2], [5e9, 6e9]),
    (VOLTS, [5e9, 5.3e9, 5.6e9]),
    ([0.2, 0.35, 0.3, 0.4, 0.5], [5e9, 5.1e9, 5.2e9, 5.3e9, 5.4e9]),
    (VOLTS, [5e9, 5.1e9, float("nan"), 5.3e9, 5.4e9]),
    (VOLTS, [5e9, 5.1e9, 0.0, 5.3e9, 5.4e9]),
])
def test_gains_reject_garbled_curves(volts, freqs):
    with pytest.raises(ValueError):
        vco.gains(volts, freqs)


def test_band_figures_of_a_known_band():
    freqs = [4.0e9, 4.5e9, 5.0e9, 5.5e9, 6.0e9]
    figures = vco.band_figures(VOLTS, freqs)
    assert figures["low"] == 4.0e9
    assert figures["high"] == 6.0e9
    assert figures["mid"] == pytest.approx(5.0e9)
    assert figures["shape_pct"] == pytest.approx(2.06, abs=0.01)
    assert figures["gain_mid"] == pytest.approx(2e9 / 0.3, rel=1e-9)


def test_local_gain_at_the_ends_and_inside():
    freqs = [5e9, 5.3e9, 5.9e9, 6.2e9, 6.3e9]
    assert vco.local_gain(VOLTS, freqs, 0) == pytest.approx(0.3e9 / 0.075)
    assert vco.local_gain(VOLTS, freqs, 2) == pytest.approx(0.9e9 / 0.15)
    assert vco.local_gain(VOLTS, freqs, 4) == pytest.approx(0.1e9 / 0.075)


# overlap

def test_overlap_of_two_known_bands():
    # spans of 2.0 and 1.0 GHz sharing 0.5 GHz: half the narrower one
    assert vco.least_overlap_pct([(4.0e9, 6.0e9), (5.5e9, 6.5e9)]) == pytest.approx(50.0)


def test_overlap_picks_the_worst_pair_wherever_it_sits():
    # 40 % then 10 %, and 10 % then 40 %, each given in both orders
    poor_on_top = [(4.0e9, 5.0e9), (4.6e9, 5.6e9), (5.5e9, 6.5e9)]
    poor_below = [(4.0e9, 5.0e9), (4.9e9, 5.9e9), (5.5e9, 6.5e9)]
    for bands in (poor_on_top, poor_below):
        assert vco.least_overlap_pct(bands) == pytest.approx(10.0)
        assert vco.least_overlap_pct(bands[::-1]) == pytest.approx(10.0)


def test_overlap_uses_the_narrower_span():
    # 0.3 GHz shared by a 1.0 GHz and a 1.5 GHz band is 30 %, not 20 %
    assert vco.least_overlap_pct([(4.0e9, 5.0e9), (4.7e9, 6.2e9)]) == pytest.approx(30.0)
    assert vco.least_overlap_pct([(4.0e9, 5.5e9), (5.2e9, 6.2e9)]) == pytest.approx(30.0)


def test_overlap_orders_bands_by_frequency():
    # codes that run downwards in frequency give the same answer
    up = [(4.0e9, 5.0e9), (4.75e9, 5.75e9), (5.5e9, 6.5e9)]
    assert vco.least_overlap_pct(up) == pytest.approx(25.0)
    assert vco.least_overlap_pct(up[::-1]) == pytest.approx(25.0)


def test_gap_between_bands_is_negative():
    assert vco.least_overlap_pct([(4.0e9, 5.0e9), (5.2e9, 6.2e9)]) == pytest.approx(-20.0)


@pytest.mark.parametrize("bands", [
    [],
    [(4.0e9, 5.0e9)],
    [(4.0e9, 5.0e9), (6.0e9, 5.5e9)],
    [(4.0e9, 5.0e9), (float("nan"), 5.5e9)],
])
def test_overlap_rejects_garbled_bands(bands):
    with pytest.raises(ValueError):
        vco.least_overlap_pct(bands)


# power and the 6 GHz point

def test_mean_power_of_a_known_current():
    t = np.linspace(0, 1e-9, 1001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 10e9 * t))
    edges = np.array([0.1e-9, 0.2e-9, 0.3e-9, 0.9e-9])
    assert vco.mean_power(t, current, 0.7, edges) == pytest.approx(0.7e-3, rel=1e-3)


def test_mean_power_needs_edges():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        vco.mean_power(t, -np.ones_like(t), 0.7, np.array([0.5e-9]))


def test_nearest_point_picks_the_closest_in_either_direction():
    table = {0: (VOLTS, [5.0e9, 5.5e9, 5.97e9, 6.4e9, 6.9e9]),
             1: (VOLTS, [5.6e9, 6.02e9, 6.5e9, 7.0e9, 7.4e9])}
    assert vco.nearest_point(table, 6.0e9) == (1, 1, 6.02e9)
    table[0][1][2] = 5.99e9
    assert vco.nearest_point(table, 6.0e9) == (0, 2, 5.99e9)
    with pytest.raises(ValueError):
        vco.nearest_point({}, 6.0e9)


def test_hold_margin_of_known_bands():
    # mids 5 and 6 split at 5.5 GHz: band A keeps 4.0 to 5.5 (top 6.05 is 10% above 5.5),
    # band B keeps 5.5 to 7.0 (floor 5.17 is 6% below 5.5, top 7.35 is 5% above 7.0)
    bands = [(3.6e9, 5.0e9, 6.05e9), (5.17e9, 6.0e9, 7.35e9)]
    assert vco.hold_margin_pct(bands) == pytest.approx(5.0)
    assert vco.hold_margin_pct(bands[::-1]) == pytest.approx(5.0)


def test_hold_margin_finds_the_tight_side():
    bands = [(3.6e9, 5.0e9, 5.6e9), (5.17e9, 6.0e9, 7.7e9)]
    # band A's top is only 1.8% above the 5.5 GHz split
    assert vco.hold_margin_pct(bands) == pytest.approx(100 * (5.6 / 5.5 - 1))


def test_hold_margin_negative_when_a_target_is_outside():
    bands = [(4.2e9, 5.0e9, 6.0e9), (5.17e9, 6.0e9, 7.35e9)]
    assert vco.hold_margin_pct(bands) < 0


@pytest.mark.parametrize("bands", [[(4e9, 5e9, 6e9)], [(4e9, 6e9, 5e9), (5e9, 6e9, 7e9)],
                                   [(float("nan"), 5e9, 6e9), (5e9, 6e9, 7e9)]])
def test_hold_margin_garbled_fails(bands):
    with pytest.raises(ValueError):
        vco.hold_margin_pct(bands)
