import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import spur  # noqa: E402
from model.blocks import BandCurve  # noqa: E402

F = 250e6
T = 1 / F


def uneven_time(start, stop, count=4000, seed=3):
    """Sample times with uneven steps, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))


# ripple of a node voltage

def test_tone_of_a_known_sine_on_a_drifting_node():
    t = uneven_time(0, 6 * T)
    v = 0.4 + 2e3 * t + 3e-6 * np.cos(2 * np.pi * F * t - 0.7)
    found = spur.tone(t, v, F, 2 * T, 2)
    assert abs(found) == pytest.approx(3e-6, rel=1e-3)
    assert cmath.phase(found) == pytest.approx(-0.7, abs=1e-3)


def test_tone_keeps_harmonics_and_other_rates_out():
    t = uneven_time(0, 4 * T)
    v = 5e-6 * np.cos(2 * np.pi * 2 * F * t) + 4e-6 * np.sin(2 * np.pi * 3 * F * t)
    assert abs(spur.tone(t, v, F, T, 2)) < 1e-8
    # the right amplitude at the wrong rate is not found
    v = 3e-6 * np.cos(2 * np.pi * 1.5 * F * t)
    assert abs(spur.tone(t, v, F, 0, 2)) < 0.5 * 3e-6


def test_tone_tells_a_factor_of_two():
    t = uneven_time(0, 3 * T)
    small = spur.tone(t, 1e-6 * np.cos(2 * np.pi * F * t), F, T, 1)
    large = spur.tone(t, 2e-6 * np.cos(2 * np.pi * F * t), F, T, 1)
    assert abs(large) / abs(small) == pytest.approx(2.0, rel=1e-3)
    assert abs(small) == pytest.approx(1e-6, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "no period", "fraction", "outside", "sparse", "backwards"])
def test_tone_refuses_garbled_input(case):
    t = uneven_time(0, 3 * T)
    v = 1e-6 * np.cos(2 * np.pi * F * t)
    start, cycles = T, 1
    if case == "nan":
        v[100] = np.nan
    elif case == "no period":
        t = uneven_time(0, 0.8 * T)
        v = 1e-6 * np.cos(2 * np.pi * F * t)
        start = 0
    elif case == "fraction":
        cycles = 0.5
    elif case == "outside":
        start = 2.5 * T
    elif case == "sparse":
        t = np.linspace(0, 3 * T, 7)
        v = np.cos(2 * np.pi * F * t)
    elif case == "backwards":
        t = t[::-1]
    with pytest.raises(ValueError):
        spur.tone(t, v, F, start, cycles)


# 250 MHz component of the pump current

def test_component_agrees_with_tone_on_a_sine():
    t = uneven_time(0, 3 * T)
    i = 40e-9 * np.cos(2 * np.pi * F * t + 1.1)
    current = spur.component(t, i, F, T)
    assert abs(current) == pytest.approx(40e-9, rel=1e-3)
    assert current == pytest.approx(spur.tone(t, i, F, T), rel=1e-3)


def test_component_of_a_pulse_train():
    # 60 uA for 50 ps at 1 ns into every cycle: 2 f q sinc, phase at the pulse centre
    t = np.sort(np.concatenate((uneven_time(0, 3 * T), np.linspace(0.9e-9, 1.2e-9, 300),
                                np.linspace(4.9e-9, 5.2e-9, 300))))
    i = np.where(((t % T) >= 1e-9) & ((t % T) < 1.05e-9), 60e-6, 0.0)
    found = spur.component(t, i, F, T)
    charge = 60e-6 * 50e-12
    width = np.pi * F * 50e-12
    assert abs(found) == pytest.approx(2 * F * charge * math.sin(width) / width, rel=0.02)
    assert cmath.phase(found) == pytest.approx(-2 * np.pi * F * 1.025e-9, abs=0.02)


# interpolation to zero charge

def test_at_zero_charge_interpolates_every_part():
    first = (1.0, -0.2, 10e-9 + 0j, 1e-9j)
    second = (5.0, 0.6, 50e-9 + 0j, 5e-9j)
    phase, current, bias, share = spur.at_zero_charge(first, second)
    assert phase == pytest.approx(2.0)
    assert share == pytest.approx(0.25)
    assert current == pytest.approx(20e-9)
    assert bias == pytest.approx(2e-9j)
    # the same points the other way round
    phase, current, _, share = spur.at_zero_charge(second, first)
    assert phase == pytest.approx(2.0)
    assert share == pytest.approx(0.75)
    assert current == pytest.approx(20e-9)


def test_at_zero_charge_extrapolates_and_refuses_a_falling_charge():
    phase, _, _, share = spur.at_zero_charge((0.0, 1.0, 0j, 0j), (4.0, 2.0, 0j, 0j))
    assert phase == pytest.approx(-4.0)
    assert share == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        spur.at_zero_charge((0.0, 1.0, 0j, 0j), (4.0, 0.5, 0j, 0j))
    with pytest.raises(ValueError):
        spur.at_zero_charge((2.0, 1.0, 0j, 0j), (2.0, 0.5, 0j, 0j))
    with pytest.raises(ValueError):
        spur.at_zero_charge((0.0, math.nan, 0j, 0j), (4.0, 0.5, 0j, 0j))


def kinked_charge(phases, zero, source=0.05, sink=0.07):
    """Net charge (fC) of a pump whose slope changes at zero phase, zero at the given phase."""
    phases = np.asarray(phases, dtype=float)
    line = np.where(phases < 0, source * phases, sink * phases)
    return line - (source if zero < 0 else sink) * zero


def test_rising_plan_is_led_by_a_settling_cycle():
    plan = spur.rising_plan()
    assert plan[spur.SETTLE_CYCLES:] == spur.SWEEP_PS
    assert plan[:spur.SETTLE_CYCLES] == [spur.SWEEP_PS[0]] * spur.SETTLE_CYCLES
    assert len(plan) == 22
    assert np.all(np.diff(spur.SWEEP_PS) > 0)


@pytest.mark.parametrize("zero", [3.0, -5.3, 14.4])
def test_start_estimate_inside_the_sweep(zero):
    # 14.4 lies between the sparse points at the end of the sweep
    phases = np.array(spur.SWEEP_PS)
    found, slope = spur.start_estimate(phases, 0.06 * (phases - zero))
    assert found == pytest.approx(zero, abs=1e-6)
    assert slope == pytest.approx(0.06)
    # twice the slope keeps the zero and doubles the slope
    found, slope = spur.start_estimate(phases, 0.12 * (phases - zero))
    assert found == pytest.approx(zero, abs=1e-6)
    assert slope == pytest.approx(0.12)


@pytest.mark.parametrize("zero", [-30.0, 45.0])
def test_start_estimate_outside_the_sweep(zero):
    phases = np.array(spur.SWEEP_PS)
    found, slope = spur.start_estimate(phases, 0.06 * (phases - zero))
    assert found == pytest.approx(zero, abs=1e-6)
    assert slope == pytest.approx(0.06)
    # the slope sets how far the line is extended: half the slope, charge kept at zero phase
    found, _ = spur.start_estimate(phases, 0.03 * phases - 0.06 * zero)
    assert found == pytest.approx(2 * zero, abs=1e-6)


def test_start_estimate_extends_the_line_on_the_side_of_the_zero():
    phases = np.array(spur.SWEEP_PS)
    # a steeper sink than source: the early side's line carries the estimate
    found, slope = spur.start_estimate(phases, kinked_charge(phases, -60.0, 0.03, 0.06))
    assert found == pytest.approx(-60.0, abs=1e-6)
    assert slope == pytest.approx(0.03)
    found, slope = spur.start_estimate(phases, kinked_charge(phases, 30.0, 0.03, 0.06))
    assert found == pytest.approx(30.0, abs=1e-6)
    assert slope == pytest.approx(0.06)


@pytest.mark.parametrize("zero", [-9.7, -2.5, 2.3, 9.1, 15.2])
def test_start_estimate_places_the_dwell_on_a_kinked_charge(zero):
    # the dwell's two phases are 4 ps apart around the estimate; within 1 ps of the zero,
    # they hold it between them
    phases = np.array(spur.SWEEP_PS)
    found, slope = spur.start_estimate(phases, kinked_charge(phases, zero))
    assert found == pytest.approx(zero, abs=1.0)
    assert 0.05 - 1e-9 <= slope <= 0.07 + 1e-9


def test_start_estimate_refuses_a_falling_or_garbled_charge():
    phases = np.array(spur.SWEEP_PS)
    with pytest.raises(ValueError):
        spur.start_estimate(phases, -0.06 * (phases - 3.0))
    # swapped sign, zero outside the sweep
    with pytest.raises(ValueError):
        spur.start_estimate(phases, -0.06 * (phases - 45.0))
    broken = 0.06 * phases
    broken[4] = np.nan
    with pytest.raises(ValueError):
        spur.start_estimate(phases, broken)
    with pytest.raises(ValueError):
        spur.start_estimate(phases[:2], 0.06 * phases[:2])
    with pytest.raises(ValueError):
        spur.start_estimate(phases, 0.06 * phases[:-1])


# trim span

def curved_table():
    """A bent fit whose straight-line and cubic lock voltages lie either side of 0.44 V."""
    volts = np.linspace(0.10, 0.60, 6)
    freqs = 3.98e9 + 8.0e9 * (volts - 0.10) - 6.0e9 * (volts - 0.10) ** 2
    return list(zip(volts, freqs))


def test_trim_span_holds_both_lock_voltages():
    table = curved_table()
    volts, freqs = zip(*table)
    vlock = ring.lock_voltage(table, spur.TARGET)
    fitted = BandCurve(volts, freqs).voltage(spur.TARGET)
    assert vlock > 0.44 > fitted
    low, high = spur.trim_span(table, vlock)
    assert (low, high) == pytest.approx((0.43, 0.45))
    assert list(blocks.pump_grid((low, high))) == pytest.approx([0.43, 0.44, 0.45])


def test_trim_over_the_span_agrees_with_the_whole_grid():
    table = curved_table()
    filters = {"r1_ohm": 6.0e3, "c1_f": 40e-12, "c2_f": 2e-12, "r3_ohm": 2.0e3, "c3_f": 0.5e-12}
    grid = blocks.pump_grid()
    # currents that bend with the output voltage and grow with the code
    up = [list(1e-6 * (2 + code) * (1 - 0.8 * (grid - 0.35) ** 2)) for code in range(32)]
    dn = [list(1e-6 * (2 + code) * (1 - 0.6 * (grid - 0.30) ** 2)) for code in range(32)]
    span = spur.trim_span(table, ring.lock_voltage(table, spur.TARGET))
    inside = (grid >= span[0] - 1e-9) & (grid <= span[1] + 1e-9)
    code, widths = loop.trim_code(table, grid, up, dn, filters, spur.RATIO)
    code_span, widths_span = loop.trim_code(table, blocks.pump_grid(span),
                                            [list(np.array(row)[inside]) for row in up],
                                            [list(np.array(row)[inside]) for row in dn],
                                            filters, spur.RATIO)
    assert code_span == code
    assert widths_span == pytest.approx(widths, rel=1e-12)


# filter, gains and FM

def test_transimpedance_against_nodal_analysis():
    filters = {"r1_ohm": 1.0e3, "c1_f": 240e-12, "c2_f": 8e-12, "r3_ohm": 1.0e3, "c3_f": 2.4e-12}
    s = 2j * np.pi * F
    g1 = 1 / (filters["r1_ohm"] + 1 / (s * filters["c1_f"]))
    g3 = 1 / filters["r3_ohm"]
    # nodes in and out, a unit current into in
    matrix = np.array([[s * filters["c2_f"] + g1 + g3, -g3],
                       [-g3, g3 + s * filters["c3_f"]]])
    _, out = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    assert spur.transimpedance(filters, F) == pytest.approx(out, rel=1e-9)
    with pytest.raises(ValueError):
        spur.transimpedance(dict(filters, c2_f=0.0), F)


def test_gains_by_central_difference():
    kvco, kbias = spur.gains([5.96e9, 6.04e9, 5.9e9, 6.1e9], step=5e-3)
    assert kvco == pytest.approx(8e9)
    assert kbias == pytest.approx(20e9)
    # runs swapped give the opposite sign
    kvco, _ = spur.gains([6.04e9, 5.96e9, 5.9e9, 6.1e9], step=5e-3)
    assert kvco == pytest.approx(-8e9)
    with pytest.raises(ValueError):
        spur.gains([6e9, 6e9, 6e9])
    with pytest.raises(ValueError):
        spur.gains([6e9, math.nan, 6e9, 6e9])


def test_deviation_adds_the_two_lines_as_phasors():
    dev = spur.deviation(1e-6, 0.5e-6j, 8e9, 20e9)
    assert dev == pytest.approx(8e3 + 10e3j)
    assert abs(dev) == pytest.approx(math.hypot(8e3, 10e3))
    # in phase they add, in antiphase they cancel
    assert abs(spur.deviation(1e-6, 0.4e-6, 8e9, 20e9)) == pytest.approx(16e3)
    assert abs(spur.deviation(1e-6, -0.4e-6, 8e9, 20e9)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        spur.deviation(complex(math.nan, 0), 0, 8e9, 20e9)


def test_sideband_of_narrowband_fm():
    # 25 kHz peak at 250 MHz: beta = 1e-4, each sideband 5e-5 of the carrier
    assert spur.sideband_dbc(25e3, F) == pytest.approx(20 * math.log10(5e-5))
    assert spur.sideband_dbc(25e3, F) == pytest.approx(-86.02, abs=0.01)
    assert spur.sideband_dbc(50e3j, F) == pytest.approx(-80.00, abs=0.01)
    for bad in (math.nan, 0.0):
        with pytest.raises(ValueError):
            spur.sideband_dbc(bad, F)
    with pytest.raises(ValueError):
        spur.sideband_dbc(25e3, 0.0)


def test_periodic_within_the_tolerance():
    assert spur.periodic(1.0, 1.03)
    assert not spur.periodic(1.0, 1.2)
    assert not spur.periodic(1.0j, 1.0)
    with pytest.raises(ValueError):
        spur.periodic(1.0, 0.0)
    with pytest.raises(ValueError):
        spur.periodic(complex(math.nan, 0), 1.0)


# worst pick

def test_worst_spur_in_both_orders():
    assert spur.worst({1: -90.0, 2: -80.0, 3: -85.0}) == (2, -80.0)
    assert spur.worst({3: -85.0, 2: -80.0, 1: -90.0}) == (2, -80.0)
    assert spur.spread([-90.0, -80.0, -85.0]) == pytest.approx(10.0)


def test_worst_offset_by_magnitude_in_both_orders():
    assert spur.worst({1: -12.0, 2: 8.0}, key=abs) == (1, -12.0)
    assert spur.worst({2: 8.0, 1: -12.0}, key=abs) == (1, -12.0)
    assert spur.worst({1: 12.0, 2: -8.0}, key=abs) == (1, 12.0)


def test_worst_refuses_garbled_input():
    with pytest.raises(ValueError):
        spur.worst({})
    with pytest.raises(ValueError):
        spur.worst({1: -90.0, 2: math.nan})
    with pytest.raises(ValueError):
        spur.spread([])


# decks

def edge_times(line):
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, levels = values[0::2], values[1::2]
    return [a for a, b, c in zip(times, levels, levels[1:]) if b == 0 and c > 0]


def test_a_late_divider_edge_follows_the_reference():
    ref, div = spur.stepped_edges([0.0, 10e-12, -10e-12], 0.7).splitlines()
    ref_edges, div_edges = edge_times(ref), edge_times(div)
    # both first rise together to clear the detector
    assert ref_edges.pop(0) == div_edges.pop(0) == pytest.approx(spur.RELEASE)
    assert len(ref_edges) == len(div_edges) == 3
    offsets = np.array(div_edges) - np.array(ref_edges)
    assert offsets == pytest.approx([0.0, 10e-12, -10e-12], abs=1e-16)
    assert ref_edges[0] == pytest.approx(spur.FIRST)
    assert np.diff(ref_edges) == pytest.approx([T, T])


def test_sampler_decisions_read_before_the_next_edge():
    t = np.linspace(0, 4 * T, 40001)
    ref = np.where((t % T) < T / 2, 0.7, 0.0)
    ref[t < 0.1e-9] = 0.0
    # early is high through the first cycle only
    early = np.where(t < 1.5 * T, 0.7, 0.0)
    decisions = spur.sampler_decisions(t, ref, early, 0.35, 3, first=0.1e-9)
    assert list(decisions) == [1, 0, 0]
    # the fifth edge comes at the end of the run, with nothing left to read
    for count in (5, 6):
        with pytest.raises(ValueError):
            spur.sampler_decisions(t, ref, early, 0.35, count, first=0.1e-9)


def test_sampler_decisions_leave_out_the_release_edge():
    """stepped_edges puts a release pulse on ref before the first cycle; read as a cycle,
    it labels each decision with the phase of the cycle after it."""
    phases = [-16.0, -16.0, -4.0, -2.0, 0.0, 2.0, 4.0]
    text = spur.stepped_edges([p * 1e-12 for p in phases], 0.7)
    ref_line = next(line for line in text.splitlines() if line.startswith("Vref"))
    pairs = ref_line[ref_line.index("pwl(") + 4:-1].split()
    times = np.array([float(x) for x in pairs[0::2]])
    levels = np.array([float(x) for x in pairs[1::2]])
    t = np.linspace(0, spur.FIRST + len(phases) * T, 200001)
    ref = np.interp(t, times, levels)
    # the sampler says early from each cycle's edge on where that cycle's phase is below 1 ps
    early = np.zeros_like(t)
    for k, phase in enumerate(phases):
        edge = spur.FIRST + k * T
        early[(t >= edge + 50e-12) & (t < edge + T + 50e-12)] = 0.7 if phase < 1.0 else 0.0
    decisions = spur.sampler_decisions(t, ref, early, 0.35, len(phases))
    assert list(decisions) == [1, 1, 1, 1, 1, 0, 0]
