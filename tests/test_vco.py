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
    figures = vco.band_figures(VOLTS, freqs, vco.WINDOW)
    assert figures["low"] == 4.0e9
    assert figures["high"] == 6.0e9
    assert figures["mid"] == pytest.approx(5.0e9)
    assert figures["shape_pct"] == pytest.approx(2.06, abs=0.01)
    assert figures["gain_mid"] == pytest.approx(2e9 / 0.3, rel=1e-9)


# band window: the plan's window and the pump's own

@pytest.mark.parametrize("pump, expected", [
    ((0.25, 0.45), (0.25, 0.45)),
    ((0.138, 0.598), (0.20, 0.50)),
    ((0.199, 0.445), (0.20, 0.445)),
    ((0.30, 0.62), (0.30, 0.50)),
])
def test_band_window_is_the_intersection_in_both_orders(pump, expected):
    assert vco.band_window(pump) == pytest.approx(expected)
    assert vco.band_window(vco.WINDOW, pump) == pytest.approx(expected)


@pytest.mark.parametrize("pump", [(0.52, 0.60), (0.10, 0.20), (0.45, 0.25), (float("nan"), 0.4)])
def test_band_window_without_overlap_fails(pump):
    with pytest.raises(ValueError):
        vco.band_window(pump)


BENT = [5.0e9, 5.3e9, 5.75e9, 6.2e9, 6.8e9]  # 4, 6, 6 and 8 GHz/V from 0.20 V up


def test_band_figures_read_at_the_window_ends():
    figures = vco.band_figures(VOLTS, BENT, (0.20, 0.445))
    assert figures["low"] == pytest.approx(5.0e9)
    assert figures["high"] == pytest.approx(6.2e9 + 8e9 * 0.02)
    assert figures["mid"] == pytest.approx(5.3e9 + 6e9 * 0.0475)
    assert figures["shape_pct"] == pytest.approx(vco.shape_pct(5.0e9, 5.585e9, 6.36e9))
    assert figures["gain_lo"] == pytest.approx(4e9)
    assert figures["gain_hi"] == pytest.approx(8e9)
    # chord from 0.26125 to 0.38375 V
    assert figures["gain_mid"] == pytest.approx((5.9525e9 - 5.245e9) / 0.1225)

    lower = vco.band_figures(VOLTS, BENT, (0.24, 0.50))
    assert (lower["low"], lower["high"]) == (pytest.approx(5.16e9), pytest.approx(6.8e9))


def test_band_gains_take_the_segment_inside_the_window():
    # a window that ends on a grid point takes the segment below it at the top
    figures = vco.band_figures(VOLTS, BENT, (0.20, 0.425))
    assert (figures["gain_lo"], figures["gain_hi"]) == (pytest.approx(4e9), pytest.approx(6e9))
    narrow = vco.band_figures(VOLTS, BENT, (0.21, 0.26))
    assert [narrow[key] for key in ("gain_lo", "gain_mid", "gain_hi")] == \
        pytest.approx([4e9, 4e9, 4e9])
    assert vco.gains(VOLTS, BENT) == vco.gains(VOLTS, BENT, vco.WINDOW)


@pytest.mark.parametrize("window", [(0.15, 0.45), (0.25, 0.55), (0.45, 0.25)])
def test_band_figures_refuse_a_window_beyond_the_curve(window):
    with pytest.raises(ValueError):
        vco.band_figures(VOLTS, BENT, window)


def test_window_curve_keeps_the_points_inside_and_adds_the_ends():
    volts, freqs = vco.window_curve(VOLTS, BENT, (0.25, 0.445))
    assert list(volts) == pytest.approx([0.25, 0.275, 0.35, 0.425, 0.445])
    assert list(freqs) == pytest.approx([5.2e9, 5.3e9, 5.75e9, 6.2e9, 6.36e9])


def test_band_order_is_judged_inside_the_window():
    # band 1 falls below band 0 at 0.50 V only, which the pump does not reach at ss
    bands = {0: (VOLTS, [4.0e9, 4.2e9, 4.4e9, 4.6e9, 5.0e9]),
             1: (VOLTS, [4.1e9, 4.3e9, 4.5e9, 4.7e9, 4.9e9])}
    assert vco.band_order_faults(bands) == [(1, 0.5)]
    inside = {code: vco.window_curve(*curve, (0.20, 0.445)) for code, curve in bands.items()}
    assert vco.band_order_faults(inside) == []


def test_seeds_run_at_the_band_window_ends(monkeypatch, tmp_path):
    points = []
    monkeypatch.setattr(vco.spice, "netlist", lambda cells: CELL)
    monkeypatch.setattr(vco, "single_point", lambda folder, band, volts, *rest: (
        points.append((band, volts)) or 1e9 * (band + 1)))
    ends = vco.seed_ends(tmp_path, 3, {}, 1.5e9, (0.20, 0.445))
    assert points == [(0, 0.20), (vco.BANDS - 1, 0.445)]
    assert ends == [1e9, 8e9]


def test_gain_at_takes_the_segment_that_holds_the_voltage():
    freqs = [5e9, 5.3e9, 5.9e9, 6.2e9, 6.3e9]
    assert vco.gain_at(VOLTS, freqs, 0.20) == pytest.approx(0.3e9 / 0.075)
    assert vco.gain_at(VOLTS, freqs, 0.30) == pytest.approx(0.6e9 / 0.075)
    assert vco.gain_at(VOLTS, freqs, 0.40) == pytest.approx(0.3e9 / 0.075)
    assert vco.gain_at(VOLTS, freqs, 0.50) == pytest.approx(0.1e9 / 0.075)
    with pytest.raises(ValueError):
        vco.gain_at(VOLTS, freqs, 0.55)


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


# power and hold margin

def test_mean_power_of_a_known_current():
    t = np.linspace(0, 1e-9, 1001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 10e9 * t))
    edges = np.array([0.1e-9, 0.2e-9, 0.3e-9, 0.9e-9])
    assert vco.mean_power(t, current, 0.7, edges) == pytest.approx(0.7e-3, rel=1e-3)


def test_mean_power_needs_edges():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        vco.mean_power(t, -np.ones_like(t), 0.7, np.array([0.5e-9]))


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


def test_hold_margin_keeps_the_band_of_the_trim_point():
    # mids 4.7 and 5.7 GHz: 5.21 GHz is nearer band B by mids, but it trims at 5.0 GHz, so
    # band search keeps band A for it (10.9 % below A's top); B's tightest target is then
    # 5.25 GHz, which trims at 5.5 GHz, 4.4 % above B's floor (5.21 GHz would be 3.6 %)
    bands = [(4.1e9, 4.7e9, 5.78e9), (5.02e9, 5.7e9, 6.93e9)]
    assert vco.hold_margin_pct(bands, 5.0e9, 6.0e9) == pytest.approx(100 * (1 - 5.02 / 5.25))
    assert vco.trim_point(5.24e9) == pytest.approx(5.0e9)
    assert vco.trim_point(5.25e9) == pytest.approx(5.5e9)
    assert vco.trim_point(7.3e9) == pytest.approx(7.0e9)


def test_hold_margin_negative_when_a_target_is_outside():
    bands = [(4.2e9, 5.0e9, 6.0e9), (5.17e9, 6.0e9, 7.35e9)]
    assert vco.hold_margin_pct(bands) < 0


@pytest.mark.parametrize("bands", [[(4e9, 5e9, 6e9)], [(4e9, 6e9, 5e9), (5e9, 6e9, 7e9)],
                                   [(float("nan"), 5e9, 6e9), (5e9, 6e9, 7e9)]])
def test_hold_margin_garbled_fails(bands):
    with pytest.raises(ValueError):
        vco.hold_margin_pct(bands)


# lock voltages against the pump window

def straight(low, high):
    return (VOLTS, [low + (high - low) * (v - 0.2) / 0.3 for v in VOLTS])


def test_lock_points_take_the_nearest_mid_and_interpolate():
    # mids 5.0 and 6.0 GHz, so 5.4 GHz stays in band 0 and 5.6 GHz moves to band 1
    bands = {0: straight(4.4e9, 5.6e9), 1: straight(5.4e9, 6.6e9)}
    locks = vco.lock_points(bands, 0.35, [5.4e9, 5.6e9])
    assert [code for _, code, _ in locks] == [0, 1]
    assert locks[0][2] == pytest.approx(0.2 + 0.3 * 1.0 / 1.2)
    assert locks[1][2] == pytest.approx(0.2 + 0.3 * 0.2 / 1.2)


def test_lock_points_count_at_the_preset():
    # at a preset of 0.30 V the centres are 4.8 and 5.8 GHz, so 5.4 GHz (split 5.3) moves to
    # band 1, which the mid of 0.35 V kept in band 0
    bands = {0: straight(4.4e9, 5.6e9), 1: straight(5.4e9, 6.6e9)}
    assert vco.band_centres(bands, 0.30) == {0: pytest.approx(4.8e9), 1: pytest.approx(5.8e9)}
    assert vco.lock_points(bands, 0.30, [5.4e9])[0][1] == 1
    assert vco.lock_points(bands, 0.35, [5.4e9])[0][1] == 0
    with pytest.raises(ValueError, match="preset"):
        vco.lock_points(bands, 0.55, [5.4e9])


def test_window_curve_ends_and_a_window_past_the_curve():
    volts, freqs = straight(4.4e9, 5.6e9)
    _, inside = vco.window_curve(volts, freqs, (0.25, 0.45))
    assert (inside[0], inside[-1]) == (pytest.approx(4.6e9), pytest.approx(5.4e9))
    with pytest.raises(ValueError):
        vco.window_curve(volts, freqs, (0.10, 0.60))
    with pytest.raises(ValueError):
        vco.window_curve(volts, freqs, (0.45, 0.25))


def test_lock_point_beyond_the_curve_has_no_voltage():
    bands = {0: straight(4.4e9, 5.6e9), 1: straight(5.4e9, 6.6e9)}
    assert vco.lock_points(bands, 0.35, [4.0e9, 7.0e9]) == [(4.0e9, 0, None), (7.0e9, 1, None)]


def test_lock_points_refuse_a_falling_band():
    bands = {0: straight(5.6e9, 4.4e9), 1: straight(5.4e9, 6.6e9)}
    with pytest.raises(ValueError):
        vco.lock_points(bands, 0.35, [5.0e9])


def test_outside_window_lists_every_miss():
    locks = [(4.0e9, 0, 0.21), (5.0e9, 1, None), (6.0e9, 2, 0.35), (7.0e9, 3, 0.49)]
    assert vco.outside_window(locks, (0.22, 0.48)) == [locks[0], locks[1], locks[3]]
    assert vco.outside_window(locks, (0.20, 0.50)) == [locks[1]]


@pytest.mark.parametrize("window", [(0.5, 0.2), (0.3, 0.3), (float("nan"), 0.5)])
def test_outside_window_refuses_a_garbled_window(window):
    with pytest.raises(ValueError):
        vco.outside_window([(5e9, 0, 0.3)], window)


# band order

def test_band_order_of_rising_bands_has_no_fault():
    bands = {code: straight(4e9 + 0.6e9 * code, 5e9 + 0.6e9 * code) for code in range(8)}
    assert vco.band_order_faults(bands) == []


def test_swapped_decoder_bit_is_caught():
    # b0 and b1 swapped: code 1 gives band 2's curve and code 2 gives band 1's
    bands = {code: straight(4e9 + 0.6e9 * code, 5e9 + 0.6e9 * code) for code in range(8)}
    bands[1], bands[2] = bands[2], bands[1]
    faults = vco.band_order_faults(bands)
    assert {code for code, _ in faults} == {2}
    assert len(faults) == len(VOLTS)


def test_band_order_fault_at_one_point_only():
    bands = {0: (VOLTS, [4.0e9, 4.2e9, 4.4e9, 4.6e9, 4.8e9]),
             1: (VOLTS, [4.1e9, 4.3e9, 4.4e9, 4.7e9, 4.9e9])}
    assert vco.band_order_faults(bands) == [(1, 0.35)]


def test_band_order_refuses_unequal_voltages():
    bands = {0: straight(4e9, 5e9), 1: ([0.2, 0.3, 0.35, 0.4, 0.5], [5e9, 5.2e9, 5.4e9, 5.6e9, 6e9])}
    with pytest.raises(ValueError):
        vco.band_order_faults(bands)


# gain from the bias line

def test_bias_gain_known_answer_and_sign():
    assert vco.bias_gain(5.9e9, 6.2e9, 5e-3) == pytest.approx(30e9)
    assert vco.bias_gain(6.2e9, 5.9e9, 5e-3) == pytest.approx(-30e9)


@pytest.mark.parametrize("low, high, step", [(5.9e9, 6.2e9, 0.0), (5.9e9, 6.2e9, -5e-3),
                                             (float("nan"), 6.2e9, 5e-3), (0.0, 6.2e9, 5e-3)])
def test_bias_gain_refuses_garbled_input(low, high, step):
    with pytest.raises(ValueError):
        vco.bias_gain(low, high, step)


# bias line transient

def rising(tau=20e-9, final=0.36, start=10e-9, stop=400e-9):
    t = np.linspace(0, stop, 40001)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_settle_time_of_an_exponential():
    t, v = rising()
    expected = 20e-9 * math.log(0.36 / 0.5e-3)
    assert vco.settle_time(t, v, 10e-9, 0.36, 0.5e-3) == pytest.approx(expected, rel=1e-3)
    assert vco.settle_time(t, v, 10e-9, 0.36, 5e-3) == pytest.approx(expected - 20e-9 * math.log(10),
                                                                     rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    t, v = rising()
    v = v + np.where((t > 300e-9) & (t < 310e-9), 2e-3, 0.0)
    assert vco.settle_time(t, v, 10e-9, 0.36, 0.5e-3) == pytest.approx(300e-9, abs=0.1e-9)


def test_settle_time_is_zero_when_already_settled():
    t = np.linspace(0, 1e-6, 101)
    assert vco.settle_time(t, np.full_like(t, 0.36), 0.1e-6, 0.36, 0.5e-3) == 0.0


def test_settle_time_fails_when_the_trace_ends_outside():
    t, v = rising(tau=200e-9)
    with pytest.raises(ValueError):
        vco.settle_time(t, v, 10e-9, 0.36, 0.5e-3)


@pytest.mark.parametrize("start", [-1e-9, 500e-9])
def test_settle_time_refuses_a_start_outside_the_trace(start):
    t, v = rising()
    with pytest.raises(ValueError):
        vco.settle_time(t, v, start, 0.36, 0.5e-3)


def test_settle_time_refuses_a_garbled_trace():
    t, v = rising()
    v[100] = float("nan")
    with pytest.raises(ValueError):
        vco.settle_time(t, v, 10e-9, 0.36, 0.5e-3)
    with pytest.raises(ValueError):
        vco.settle_time(t[::-1], v, 10e-9, 0.36, 0.5e-3)


def test_peak_step_keeps_the_sign_of_the_larger_excursion():
    t = np.linspace(0, 100e-9, 1001)
    up_first = 0.36 + np.where(t < 20e-9, 1e-3, 0) - np.where((t > 40e-9) & (t < 50e-9), 3e-3, 0)
    down_first = 0.36 - np.where(t < 20e-9, 1e-3, 0) + np.where((t > 40e-9) & (t < 50e-9), 3e-3, 0)
    assert vco.peak_step(t, up_first, 0, 100e-9, 0.36) == pytest.approx(-3e-3)
    assert vco.peak_step(t, down_first, 0, 100e-9, 0.36) == pytest.approx(3e-3)
    assert vco.peak_step(t, up_first, 0, 30e-9, 0.36) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        vco.peak_step(t, up_first, 200e-9, 300e-9, 0.36)


def test_mean_between_of_a_ramp():
    t = np.linspace(0, 1e-6, 1001)
    assert vco.mean_between(t, 0.3 + 0.1 * t / 1e-6, 0.5e-6, 1e-6) == pytest.approx(0.375)


# band ends with the seeds

def test_worst_floor_and_ceiling_in_both_orders():
    assert vco.worst_floor(3.6e9, [3.5e9, 3.9e9, 3.7e9]) == 3.9e9
    assert vco.worst_floor(3.6e9, [3.7e9, 3.9e9, 3.5e9][::-1]) == 3.9e9
    assert vco.worst_floor(4.1e9, [3.5e9, 3.9e9]) == 4.1e9
    assert vco.worst_ceiling(7.7e9, [7.9e9, 7.2e9, 7.5e9]) == 7.2e9
    assert vco.worst_ceiling(7.7e9, [7.5e9, 7.2e9, 7.9e9]) == 7.2e9
    assert vco.worst_ceiling(6.9e9, [7.9e9, 7.2e9]) == 6.9e9


@pytest.mark.parametrize("seeds", [[], [float("nan")], [0.0], [-3e9]])
def test_worst_ends_refuse_garbled_seeds(seeds):
    with pytest.raises(ValueError):
        vco.worst_floor(3.6e9, seeds)
    with pytest.raises(ValueError):
        vco.worst_ceiling(7.7e9, seeds)


# decks

CELL = """.subckt qs_vco vdd vss vctrl b0 b1 b2 rbias osc
Nctrl pg vctrl sdeg vss nmos_slvt l=40n nfin=32
Nbias pg rbias vss vss nmos_slvt l=40n nfin=18 asej=1e-15 $ fixed share
.ends qs_vco
"""


def test_fixed_share_load_copies_the_device():
    expected = "Nload1 load rbias 0 0 nmos_slvt l=40n nfin=18 asej=1e-15 $ fixed share"
    assert vco.fixed_share_load(CELL) == expected


def test_fixed_share_load_copies_every_instance():
    second = CELL.replace("Nbias pg", "Nbias2 pg").replace("nfin=18", "nfin=3")
    cell = CELL.replace("Nbias pg", "Nbias1 pg") + second
    assert vco.fixed_share_load(cell).splitlines() == [
        "Nload1 load rbias 0 0 nmos_slvt l=40n nfin=18 asej=1e-15 $ fixed share",
        "Nload2 load rbias 0 0 nmos_slvt l=40n nfin=3 asej=1e-15 $ fixed share"]


def test_fixed_share_load_keeps_the_multiplier():
    cell = CELL.replace("nfin=18", "nfin=2 m=9")
    assert vco.fixed_share_load(cell) == (
        "Nload1 load rbias 0 0 nmos_slvt l=40n nfin=2 m=9 asej=1e-15 $ fixed share")


def test_fixed_share_load_of_the_ring_itself_has_all_its_fins():
    load = vco.fixed_share_load(vco.spice.netlist(["qs_vco"]))
    fins = 0
    for line in load.splitlines():
        words = dict(word.split("=", 1) for word in line.split("$")[0].split() if "=" in word)
        fins += int(words["nfin"]) * int(words.get("m", "1"))
    assert fins == 180


def test_fixed_share_load_keeps_the_offset_of_the_mismatch_deck():
    text = vco.spice.mismatch(CELL.replace("nfin=18", "nfin=2 m=9"), 4)
    load = vco.fixed_share_load(text)
    assert "m=9" in load
    drawn = float(load.split("delvtrand=")[1].split()[0])
    assert drawn == pytest.approx(vco.spice.offset_volts(4, "qs_vco", "Nbias") / 3, abs=1e-6)


@pytest.mark.parametrize("text", [CELL.replace("Nbias", "Nfixed"), CELL.replace("pg rbias", "pg nbias"),
                                  CELL.replace("qs_vco", "qs_other")])
def test_fixed_share_load_refuses_a_cell_without_it(text):
    with pytest.raises(vco.spice.SimError):
        vco.fixed_share_load(text)


def test_ring_decks_hold_preset_high_or_hold_rbias():
    normal = vco.deck(5, [0.2, 0.35], "band5")
    assert "xrb vbiasd 0 pd preset pbias rbias qs_ringbias" in normal
    assert "Vin_preset preset_in 0 {0*vdd}" in normal
    assert "alterparam vc = $v" in normal
    held = vco.held_deck(5, 0.35, [0.353, 0.363], "kbias")
    assert "qs_ringbias" not in held
    assert "Vrb rbias 0 {rb}" in held and ".param rb=0.353000" in held
    assert "alterparam rb = $v" in held and ".param vc=0.3500" in held


# reading the ring transients

def write_ring(path, freq, stop=vco.STOP, vdd=0.7):
    t = np.arange(0, stop, 1e-12)
    v = 0.5 * vdd * (1 + np.sin(2 * np.pi * freq * t))
    current = np.full_like(t, -1e-3)
    np.savetxt(path, np.column_stack([t, v, current]))


def test_read_points_gives_the_frequency_and_marks_a_slow_point(tmp_path, monkeypatch):
    monkeypatch.setenv("QS_CORNER", "tt")
    write_ring(tmp_path / "x_0.txt", 6.0e9)
    write_ring(tmp_path / "x_1.txt", 1.5e9)
    freqs, powers = vco.read_points(tmp_path, "x", 2, vco.STOP)
    assert freqs[0] == pytest.approx(6.0e9, rel=1e-3)
    assert powers[0] == pytest.approx(0.7e-3, rel=1e-3)
    assert freqs[1] is None and powers[1] is None


def test_read_points_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("QS_CORNER", "tt")
    write_ring(tmp_path / "x_0.txt", 6.0e9)
    with pytest.raises(vco.spice.SimError):
        vco.read_points(tmp_path, "x", 2, vco.STOP)
    (tmp_path / "x_1.txt").write_text("0 0.1 nan\n1e-12 0.2 0.3\n")
    with pytest.raises(vco.spice.SimError):
        vco.read_points(tmp_path, "x", 2, vco.STOP)


def test_longer_stop_covers_the_slowest_point(tmp_path, monkeypatch):
    monkeypatch.setenv("QS_CORNER", "tt")
    write_ring(tmp_path / "x_0.txt", 1.5e9)
    write_ring(tmp_path / "x_1.txt", 2.0e9)
    expected = vco.SETTLE + (vco.EDGES + 0.5) * 1.1 / 1.5e9
    stop = vco.longer_stop(tmp_path, "x", [1, 0])
    assert expected <= stop < expected + 0.1e-9
    assert vco.longer_stop(tmp_path, "x", [1]) < stop


def test_longer_stop_falls_back_to_the_longest_run(tmp_path, monkeypatch):
    monkeypatch.setenv("QS_CORNER", "tt")
    write_ring(tmp_path / "x_0.txt", 0.4e9)
    assert vco.longer_stop(tmp_path, "x", [0]) == vco.LONG_STOP


def test_stop_for_a_known_frequency():
    assert vco.stop_for(1.5e9) == pytest.approx(vco.SETTLE + 4.5 * 1.1 / 1.5e9, abs=0.1e-9)
    assert vco.stop_for(20e9) == vco.STOP
    assert vco.stop_for(0.1e9) == vco.LONG_STOP
    with pytest.raises(ValueError):
        vco.stop_for(float("nan"))


# fastest band that band search meets

def test_search_bands_keep_and_visit():
    # 0.6 GHz apart from 3.0 GHz: 7.0 GHz keeps band 7 (7.2), 4.0 GHz band 2 (4.2, not 3.6)
    centres = {band: 3.0e9 + 0.6e9 * band for band in range(vco.BANDS)}
    kept, visited = vco.search_bands(centres, [4.0e9, 7.0e9])
    assert kept == [2, 7]
    assert visited == [1, 2, 4, 6, 7]
    assert vco.search_visits(centres, 7.0e9) == [4, 6, 7]
    assert vco.search_visits(centres, 4.0e9) == [4, 2, 1]


def test_search_aims_half_way_to_the_trim_point():
    # 4.6 GHz trims at 4.5 GHz and aims at 4.55, which band 1 reaches, so the search goes on
    # down to band 0 (against the target itself it would stop at band 1)
    centres = {band: 4.0e9 + 0.55e9 * band for band in range(vco.BANDS)}
    _, visited = vco.search_bands(centres, [4.6e9])
    assert visited == [0, 1, 2, 4]


def test_select_limit_is_the_lowest_of_three():
    assert vco.select_limit_hz(12.0e9) == pytest.approx(10.8e9)
    assert vco.select_limit_hz(17.0e9) == pytest.approx(16 / 1.1e-9)
    assert vco.select_limit_hz(24.5e9) == pytest.approx(16 / 1.1e-9)
    assert vco.COUNT_WRAP_HZ == pytest.approx(16.0e9)
    with pytest.raises(ValueError):
        vco.select_limit_hz(math.nan)
    with pytest.raises(ValueError):
        vco.select_limit_hz(0.0)


def test_fastest_in_both_orders():
    assert vco.fastest([(3, 9.1e9), (5, 10.2e9)]) == (5, 10.2e9)
    assert vco.fastest([(5, 10.2e9), (3, 9.1e9)]) == (5, 10.2e9)
    with pytest.raises(ValueError):
        vco.fastest([])
    with pytest.raises(ValueError):
        vco.fastest([(2, math.nan)])
