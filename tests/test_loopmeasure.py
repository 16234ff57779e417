import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopmeasure as lm  # noqa: E402

T = 4e-9
PS = 1e-12


def edges(errors, count=40):
    """Reference edges every T and divider edges late by errors over the last cycles."""
    ref = (np.arange(count) + 1) * T
    offsets = np.zeros(count)
    offsets[-len(errors):] = errors
    return ref, ref + offsets


# pairing by reference index

def test_late_divider_gives_positive_error():
    ref, div = edges([30 * PS] * 16)
    _, errors = lm.reference_cycles(ref, div, T, 16)
    assert np.allclose(errors, 30 * PS, rtol=1e-6, atol=0)
    _, errors = lm.reference_cycles(ref, ref - 30 * PS, T, 16)
    assert np.allclose(errors, -30 * PS, rtol=1e-6, atol=0)


def test_first_or_last_cycles_by_index():
    ref = (np.arange(40) + 1) * T
    offsets = np.arange(40) * PS
    times, errors = lm.reference_cycles(ref, ref + offsets, T, 5)
    assert np.allclose(errors, np.arange(35, 40) * PS, rtol=0, atol=1e-18)
    assert np.array_equal(times, ref[-5:])
    _, errors = lm.reference_cycles(ref, ref + offsets, T, 5, last=False)
    assert np.allclose(errors, np.arange(5) * PS, rtol=0, atol=1e-18)


def test_extra_divider_edges_outside_the_window_are_ignored():
    ref, div = edges([0.0] * 16)
    div = np.sort(np.concatenate([div, [0.5 * T, 100.5 * T]]))
    _, errors = lm.reference_cycles(ref, div, T, 16)
    assert np.allclose(errors, 0.0, rtol=0, atol=1e-18)


def test_missing_divider_edge_mid_window_fails():
    ref, div = edges([5 * PS] * 16)
    gap = np.delete(div, 31)
    for call in (lambda: lm.reference_cycles(ref, gap, T, 16),
                 lambda: lm.phase_peak_to_peak(ref, gap, T),
                 lambda: lm.frequency_error_ppm(ref, gap, T)):
        with pytest.raises(ValueError, match="no divider edge"):
            call()
    # a gap before the window does not matter
    assert lm.phase_peak_to_peak(ref, np.delete(div, 5), T) == pytest.approx(0.0, abs=1e-18)


def test_missing_last_divider_edge_fails():
    ref, div = edges([200 * PS] * 16)
    with pytest.raises(ValueError):
        lm.reference_cycles(ref, div[:-1], T, 16)


# peak-to-peak and frequency error

@pytest.mark.parametrize("high, low", [(5, 9), (9, 5)])
def test_peak_to_peak_with_extremes_in_the_middle(high, low):
    window = np.zeros(16)
    window[high], window[low] = 3 * PS, -2 * PS
    ref, div = edges(np.concatenate([[500 * PS] * 8, window]))
    assert lm.phase_peak_to_peak(ref, div, T) == pytest.approx(5 * PS, abs=1e-18)


@pytest.mark.parametrize("ppm", [50.0, -120.0])
def test_frequency_error_is_the_slope_over_the_window(ppm):
    window = ppm * 1e-6 * T * np.arange(16)
    window[7] += 40 * PS
    window[8] += 40 * PS            # a bump centred in the window does not tilt the fit
    ref, div = edges(np.concatenate([[900 * PS, -900 * PS, 700 * PS], window]))
    assert lm.frequency_error_ppm(ref, div, T) == pytest.approx(abs(ppm), rel=1e-6)


def test_frequency_error_ignores_a_bump_with_equal_ends():
    window = np.zeros(16)
    window[6:10] = np.array([20, 70, 70, 20]) * PS
    ref, div = edges(window)
    assert lm.frequency_error_ppm(ref, div, T) == pytest.approx(0.0, abs=1e-6)


# settled

@pytest.mark.parametrize("sign", [1, -1])
def test_settled_compares_the_last_two_windows(sign):
    swing = 5 * PS * np.where(np.arange(16) % 2, 1, -1)
    before = np.full(16, 3 * PS) + swing
    errors = np.concatenate([[400 * PS] * 10, before, before + sign * 0.5 * PS])
    assert lm.settled(errors)
    errors = np.concatenate([[400 * PS] * 10, before, before + sign * 2 * PS])
    assert not lm.settled(errors)
    errors = np.concatenate([before + sign * 2 * PS, before])
    assert not lm.settled(errors)


def test_settled_needs_two_windows():
    with pytest.raises(ValueError):
        lm.settled(np.zeros(31))
    assert lm.settled(np.zeros(32))


# free-running residual

@pytest.mark.parametrize("residual", [3e-4, -1.5e-5])
def test_frequency_residual_of_free_edges(residual):
    div = 1.7e-9 + np.arange(4) * T * (1 + residual)
    assert lm.frequency_residual(div, 24, T) == pytest.approx(residual, rel=1e-6)


def test_frequency_residual_refuses_a_missed_edge():
    div = np.delete(np.arange(6) * T, 3)
    with pytest.raises(ValueError, match="ring cycles"):
        lm.frequency_residual(div, 24, T)
    # one ring cycle too many in one period is caught too
    div = np.arange(6) * T
    div[3:] += T / 24
    with pytest.raises(ValueError, match="ring cycles"):
        lm.frequency_residual(div, 24, T)


def free_ring(residual, periods=2, latency=47e-12, wander=(0.0,), pattern=0.0):
    """Ring and divider edges of a free-running pass: the divider edge of each period a
    latency (plus a wander that cycles through the given values) after the ring edge that
    ends it, and each ring edge moved by a pattern that repeats every divide period."""
    cycles = 24 * (periods + 1) + 5
    osc = 1.3e-9 + np.arange(cycles) * T / 24 * (1 + residual)
    osc = osc + pattern * np.where(np.arange(cycles) % 24 < 12, 1.0, -1.0)
    launch = osc[np.arange(periods + 1) * 24]
    div = launch + latency + np.resize(np.asarray(wander), periods + 1)
    return osc, div


@pytest.mark.parametrize("residual", [50e-6, -20e-6])
def test_ring_residual_of_free_edges(residual):
    osc, div = free_ring(residual)
    assert lm.ring_residual(osc, div, 24, T) == pytest.approx(residual, abs=1e-9)


def test_ring_residual_drops_the_divider_latency():
    # 0.2 ps of wander over two divider periods moves the divider's own reading by 25 ppm
    osc, div = free_ring(5e-6, wander=(0.1e-12, 0.0, -0.1e-12))
    assert lm.frequency_residual(div, 24, T) == pytest.approx(5e-6 - 25e-6, abs=1e-7)
    assert lm.ring_residual(osc, div, 24, T) == pytest.approx(5e-6, abs=1e-9)


def test_ring_residual_with_a_pattern_in_each_divide_period():
    osc, div = free_ring(5e-6, pattern=0.05e-12)
    assert lm.ring_residual(osc, div, 24, T) == pytest.approx(5e-6, abs=1e-9)
    osc, div = free_ring(5e-6, periods=4, pattern=0.05e-12, wander=(0.1e-12, 0.0, -0.1e-12))
    assert lm.ring_residual(osc, div, 24, T) == pytest.approx(5e-6, abs=1e-9)


def test_ring_residual_refuses_a_missed_or_extra_ring_edge():
    osc, div = free_ring(0.0)
    with pytest.raises(ValueError, match="ring edges"):
        lm.ring_residual(np.delete(osc, 30), div, 24, T)
    with pytest.raises(ValueError, match="ring edges"):
        lm.ring_residual(np.sort(np.append(osc, osc[30] + T / 96)), div, 24, T)


def test_ring_residual_refuses_short_or_garbled_edges():
    osc, div = free_ring(0.0)
    with pytest.raises(ValueError, match="ring edges"):
        lm.ring_residual(osc[osc < div[-1] - T / 48], div, 24, T)
    with pytest.raises(ValueError, match="three needed"):
        lm.ring_residual(osc, div[:2], 24, T)
    with pytest.raises(ValueError):
        lm.ring_residual(osc[::-1], div, 24, T)
    garbled = osc.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        lm.ring_residual(garbled, div, 24, T)
    with pytest.raises(ValueError):
        lm.ring_residual(osc, div, 24.5, T)


# corrections

def tiny_loop(kvco, cycles=12, step=2 / (24 * 250e6)):
    """A charge-pump loop with a series RC filter, one sample a reference cycle.

    The pump puts icp e into the filter just after each reference edge. The ring then runs
    at its free rate plus kvco times the capacitor's voltage, and the resistor's pulse adds
    kvco R q ring cycles. The reference comes `step` early from its second edge on.
    Returns reference edges, divider edges and the capacitor voltage at each reference edge.
    """
    ratio, icp, resistance, capacitance = 24, 60e-6, 1.0e3, 240e-12
    ref = np.array([0.0] + [n * T - step for n in range(1, cycles)])
    div = [0.0]
    volts = [0.0]
    for n in range(cycles - 1):
        charge = icp * (div[n] - ref[n])
        frequency = ratio / T + kvco * (volts[n] + charge / capacitance)
        div.append(div[n] + (ratio - kvco * resistance * charge) / frequency)
        volts.append(volts[n] + charge / capacitance)
    return ref, np.array(div), np.array(volts), icp, capacitance


@pytest.mark.parametrize("kvco, wrong", [(7e9, 0), (-7e9, 10)])
def test_wrong_sense_ring_is_caught(kvco, wrong):
    ref, div, volts, icp, capacitance = tiny_loop(kvco)
    times, errors = lm.reference_cycles(ref[1:], div[1:], T, 11, last=False)
    charges = lm.cycle_charges(ref[1:], times, [(capacitance, volts[1:])])
    assert errors[0] == pytest.approx(2 / (24 * 250e6), rel=1e-9, abs=0)
    # the pump follows the error in both loops; only the ring's sense differs
    assert np.allclose(charges, icp * errors[:-1], rtol=1e-9, atol=0)
    assert lm.wrong_corrections(errors, charges, icp) == wrong


def test_wrong_corrections_rule():
    errors = np.array([300, 200, 120, 60]) * PS
    icp = 60e-6
    charges = icp * errors[:-1]
    assert lm.wrong_corrections(errors, charges, icp) == 0
    assert lm.wrong_corrections(errors, 0.6 * charges, icp) == 0
    assert lm.wrong_corrections(errors, 1.9 * charges, icp) == 0
    assert lm.wrong_corrections(errors, 0.4 * charges, icp) == 3
    assert lm.wrong_corrections(errors, 2.5 * charges, icp) == 3
    assert lm.wrong_corrections(errors, -charges, icp) == 3
    assert lm.wrong_corrections(errors, charges * [1, -1, 1], icp) == 1
    # an error that grows, in either sign, fails however right the charge is
    assert lm.wrong_corrections([300 * PS, 310 * PS], [icp * 300 * PS], icp) == 1
    assert lm.wrong_corrections([-300 * PS, -310 * PS], [icp * -300 * PS], icp) == 1
    assert lm.wrong_corrections([-300 * PS, -290 * PS], [icp * -300 * PS], icp) == 0


# counts, charge and power

def test_count_errors_finds_a_short_period():
    osc = np.arange(0, 24 * 12 + 2) / 6e9
    div = osc[::24][:12].copy()
    div[5] = osc[5 * 24 + 1]          # one period of 25, the next of 23
    errors, counts = lm.count_errors(osc, div, 24)
    assert errors == 2
    assert sorted(counts[4:6]) == [23, 25]
    assert lm.count_errors(osc, osc[::24][:12], 24)[0] == 0
    assert lm.count_errors(osc, osc[::12][:20], 24)[0] == 19


def test_count_errors_needs_spanning_edges():
    with pytest.raises(ValueError):
        lm.count_errors(np.arange(5), np.array([0.0, 10.0]), 24)


def test_cycle_charges_sum_c_dv():
    t = np.linspace(0, 3 * T, 301)
    v1 = np.where(t < 1.5 * T, 0.30, 0.31)       # 10 mV step on 180 pF in cycle 1
    v2 = np.full_like(t, 0.3)
    charges = lm.cycle_charges(t, [0, T, 2 * T, 3 * T], [(180e-12, v1), (3.7e-12, v2)])
    assert charges == pytest.approx([0, 1.8e-12, 0], abs=1e-18)


def test_average_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert lm.average_power(t, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert lm.average_power(t, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)


# garbled input

REF, DIV = edges([2 * PS] * 16)


@pytest.mark.parametrize("call", [
    lambda: lm.reference_cycles([], DIV, T, 16),
    lambda: lm.reference_cycles(REF, [], T, 16),
    lambda: lm.reference_cycles(REF[::-1], DIV, T, 16),
    lambda: lm.reference_cycles(REF, np.where(DIV > 20 * T, math.nan, DIV), T, 16),
    lambda: lm.reference_cycles(REF[:10], DIV, T, 16),
    lambda: lm.reference_cycles(REF, DIV, 0.0, 16),
    lambda: lm.reference_cycles(REF, DIV, T, 0),
    lambda: lm.reference_cycles(REF, DIV, T, 2.5),
    lambda: lm.frequency_error_ppm(REF, DIV, T, cycles=1),
    lambda: lm.settled([]),
    lambda: lm.settled(np.r_[np.zeros(40), math.nan]),
    lambda: lm.frequency_residual([T], 24, T),
    lambda: lm.frequency_residual([2 * T, T], 24, T),
    lambda: lm.frequency_residual([0.0, math.nan], 24, T),
    lambda: lm.wrong_corrections([1.0], [1.0], 1.0),
    lambda: lm.wrong_corrections([1.0, 0.5], [1.0, 2.0], 1.0),
    lambda: lm.wrong_corrections([1.0, math.nan], [1.0], 1.0),
    lambda: lm.wrong_corrections([1.0, 0.5], [1.0], 0.0),
    lambda: lm.wrong_corrections([], [], 1.0),
    lambda: lm.average_power([0, 1], [1.0], 0.7, 0, 1),
    lambda: lm.cycle_charges([0, 1], [0, 2], [(1.0, [0, 1])]),
    lambda: lm.cycle_charges([0, 1, 2], [1, 0], [(1.0, [0, 1, 2])]),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
