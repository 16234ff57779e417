"""Tests of the edge-by-edge plant."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))

from model import loop, smallsignal as ss  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.loop import Plant, Trace, simulate, zero_charge_phase  # noqa: E402
from model.mash import k_sequence, ratio as mash_ratio  # noqa: E402
from synthetic import FIXED_UNITS, UNIT_A, linear_blocks  # noqa: E402

BLOCKS = Blocks.from_dict(linear_blocks())
TREF = 4e-9
BAND = 5
RATIO = 24
PRESCALER_S = 2 / (RATIO * 250e6)
MID_A = (FIXED_UNITS + 16) * UNIT_A
STEP_CYCLE = 10


def locked(blocks=BLOCKS, trim=16, cycles=400, ratio=RATIO, band=BAND, **options):
    point = ss.operating_point(blocks, band, trim, np.mean(ratio))
    return simulate(blocks, band, trim, ratio, cycles, vctrl0=point.vlock_v, locked_start=True,
                    **options)


def with_pump(up, dn, code=16):
    d = linear_blocks()
    d["pump"]["up_a"][code] = [up] * len(d["pump"]["vctrl_v"])
    d["pump"]["dn_a"][code] = [dn] * len(d["pump"]["vctrl_v"])
    return Blocks.from_dict(d)


def network_rates(blocks, preset):
    """dv/dt of the filter nodes (in, c1, out), written out from the netlist topology."""
    f, p = blocks.filter, blocks.preset

    def rates(t, v, current=lambda v_in: 0.0):
        v_in, v_c1, v_out = v
        i1 = (v_in - v_c1) / f.r1_ohm
        i3 = (v_in - v_out) / f.r3_ohm
        ip = (p.voltage_v - v_c1) / p.resistance_ohm if preset else 0.0
        return [(current(v_in) - i1 - i3) / f.c2_f, (i1 + ip) / f.c1_f, i3 / f.c3_f]
    return rates


# phase step against the linear model

def plant_step(trim):
    trace = locked(trim=trim, phase_step_s=PRESCALER_S, step_cycle=STEP_CYCLE)
    ref = np.asarray(trace.ref_time_s)
    return ref[STEP_CYCLE:] - ref[STEP_CYCLE], trace.phase_error_s[STEP_CYCLE:]


def linear_step(gain, t_end):
    """Phase error after a divider-late step, from 1 / (1 + G)."""
    num, den = gain.rational()
    t = np.linspace(0.0, t_end, 20001)
    _, response = signal.step(signal.lti(den, np.polyadd(den, num)), T=t)
    return t, PRESCALER_S * response


def step_features(t, error):
    """First zero crossing (interpolated) and the undershoot after it; None if it never
    crosses."""
    falls = np.nonzero((error[:-1] > 0) & (error[1:] <= 0))[0]
    if len(falls) == 0:
        return None
    i = falls[0]
    crossing = t[i] + (t[i + 1] - t[i]) * error[i] / (error[i] - error[i + 1])
    return crossing, -float(np.min(error[i:]))


def agrees(plant, linear, tolerance=0.10):
    if plant is None or linear is None:
        return False
    return all(abs(a / b - 1) <= tolerance for a, b in zip(plant, linear))


@pytest.mark.parametrize("trim", [0, 16])
def test_step_matches_linear_model(trim):
    t, error = plant_step(trim)
    plant = step_features(t, error)
    linear = step_features(*linear_step(ss.open_loop(BLOCKS, BAND, trim, RATIO), t[-1]))
    assert error[0] == pytest.approx(PRESCALER_S, rel=1e-3, abs=0)
    assert plant[1] > 0.05 * PRESCALER_S
    assert agrees(plant, linear)


def test_step_comparison_catches_gain_and_sign():
    t, error = plant_step(16)
    plant = step_features(t, error)
    gain = ss.open_loop(BLOCKS, BAND, 16, RATIO)
    assert not agrees(plant, step_features(*linear_step(gain.scaled(2.0), t[-1])))
    assert not agrees(plant, step_features(*linear_step(gain.scaled(-1.0), t[-1])))


class SwappedPlant(Plant):
    """The plant with its pump's sign reversed."""

    def _update_current(self):
        super()._update_current()
        self.current = -self.current


def test_step_with_swapped_pump_fails_the_comparison():
    point = ss.operating_point(BLOCKS, BAND, 16, RATIO)
    plant = SwappedPlant(BLOCKS, vctrl0=point.vlock_v)
    plant.band, plant.trim, plant.preset, plant.pd, plant.en = BAND, 16, False, False, True
    plant.align_divider()
    while plant.early_count < 400:
        if plant.ref_count == STEP_CYCLE and not plant.reference_offset_s:
            plant.reference_offset_s = -PRESCALER_S
        if plant.advance().kind == "div":
            plant.set_ratio(RATIO)
    ref = np.asarray(plant.trace.ref_time_s)
    t, error = ref[STEP_CYCLE:] - ref[STEP_CYCLE], plant.trace.phase_error_s[STEP_CYCLE:]
    linear = step_features(*linear_step(ss.open_loop(BLOCKS, BAND, 16, RATIO), t[-1]))
    assert error[0] == pytest.approx(PRESCALER_S, rel=1e-3, abs=0)
    assert not agrees(step_features(t, error), linear)


def sampled_step(trim, count):
    """Phase error of the impulse-sampled loop: each reference edge puts a charge Icp e_k into
    the filter, and the divider moves by that charge's response over the later edges."""
    gain = replace(ss.open_loop(BLOCKS, BAND, trim, RATIO), delay_s=0.0)
    num, den = gain.rational()
    t = np.arange(count) * TREF
    _, kernel = signal.impulse(signal.lti(num / (gain.icp_a * BLOCKS.fref_hz), den), T=t)
    error = np.zeros(count)
    for k in range(count):
        error[k] = PRESCALER_S - gain.icp_a * np.dot(error[:k], kernel[k:0:-1])
    return error


@pytest.mark.parametrize("trim", [16, 31])
def test_step_matches_sampled_model(trim):
    _, error = plant_step(trim)
    expected = sampled_step(trim, len(error))
    assert np.max(np.abs(error - expected)) < 0.005 * PRESCALER_S
    # twice the gain is far off
    gain = ss.open_loop(BLOCKS, BAND, trim, RATIO)
    assert not agrees(step_features(*plant_step(trim)), step_features(
        *linear_step(gain.scaled(2.0), 400 * TREF)))


# lock

def test_integer_lock_holds_the_reference_period():
    trace = locked(cycles=2000)
    div = np.asarray(trace.div_time_s)
    ref = np.asarray(trace.ref_time_s)
    assert len(div) == len(ref)
    mean_period = (div[-1] - div[100]) / (len(div) - 1 - 100)
    assert abs(mean_period / TREF - 1) * 1e6 < 1e-3
    cycles = np.asarray(trace.output_cycles)
    assert (cycles[-1] - cycles[100]) / (len(cycles) - 1 - 100) == pytest.approx(RATIO, rel=1e-9)
    assert np.ptp(trace.phase_error_s) < 1e-15


def test_reference_edges_are_ideal():
    trace = locked(cycles=50)
    assert np.allclose(trace.ref_time_s, TREF * np.arange(1, 51), rtol=0, atol=1e-21)


def test_fractional_sequence_gives_the_mean_ratio():
    count = 1200
    ratios = [16 + 2 * k for k in k_sequence(3, 0x4000, count + 2)]
    trace = locked(cycles=count, ratio=ratios, band=4)
    cycles = np.asarray(trace.output_cycles)
    mean = (cycles[-1] - cycles[400]) / (count - 1 - 400)
    assert mash_ratio(3, 0x4000) == 22.5
    assert mean == pytest.approx(22.5, rel=1e-5)
    assert trace.div_ratio[1:] == ratios[:len(trace.div_ratio) - 1]


def test_fractional_mean_of_an_irregular_fraction():
    count = 1500
    ratios = [16 + 2 * k for k in k_sequence(2, 0x5A5B, count + 2)]
    trace = locked(cycles=count, ratio=ratios, band=4)
    cycles = np.asarray(trace.output_cycles)
    mean = (cycles[-1] - cycles[500]) / (count - 1 - 500)
    assert mean == pytest.approx(mash_ratio(2, 0x5A5B), rel=2e-5)


@pytest.mark.parametrize("fractional", [False, True])
def test_div_edges_count_the_ref_edges(fractional):
    ratios = [16 + 2 * k for k in k_sequence(3, 0x5A5B, 700)] if fractional else RATIO
    trace = locked(cycles=600, ratio=ratios, band=4 if fractional else BAND)
    ref = np.asarray(trace.ref_time_s)
    div = np.asarray(trace.div_time_s)
    start, stop = ref[100] - TREF / 2, ref[500] - TREF / 2
    assert np.count_nonzero((div >= start) & (div < stop)) == 400
    assert np.count_nonzero((ref >= start) & (ref < stop)) == 400


# controls

def test_pd_stops_the_ring():
    plant = Plant(BLOCKS)
    kinds = {plant.advance().kind for _ in range(60)}
    assert kinds == {"ref", "early"}
    assert set(plant.trace.output_cycles) == {0.0}
    assert set(plant.trace.early) == {0}

    plant.pd = False
    while plant.div_count < 20:
        if plant.advance().kind == "div":
            plant.set_ratio(16)
    plant.pd = True
    frozen = plant.ring_cycles
    for _ in range(30):
        assert plant.advance().kind != "div"
    assert plant.ring_cycles == frozen
    assert plant.trace.early[-10:] == [0] * 10


def test_preset_pulls_c1_with_its_rc():
    plant = Plant(BLOCKS, vctrl0=0.1)
    times, nodes = [], []
    while plant.ref_count < 100:
        if plant.advance().kind == "ref":
            times.append(plant.time)
            nodes.append(plant.nodes)
    exact = solve_ivp(network_rates(BLOCKS, True), (0.0, times[-1]), [0.1] * 3, t_eval=times,
                      method="Radau", rtol=1e-11, atol=1e-14)
    assert np.max(np.abs(np.array(nodes) - exact.y.T)) < 1e-7
    # about Rp (C1 + C2 + C3) = 22.5 ns: 0.25 V of error falls below 1 uV in 400 ns
    assert abs(nodes[-1][1] - 0.35) < 1e-6
    assert abs(nodes[3][1] - 0.35) > 0.05


def test_open_preset_keeps_the_charge():
    plant = Plant(BLOCKS, vctrl0=0.1)
    while plant.ref_count < 3:
        plant.advance()
    plant.preset = False
    f = BLOCKS.filter
    caps = np.array([f.c2_f, f.c1_f, f.c3_f])
    charge = caps @ plant.nodes
    while plant.ref_count < 200:
        plant.advance()
    assert caps @ plant.nodes == pytest.approx(charge, rel=1e-12)
    assert np.ptp(plant.nodes) < 1e-9


def test_pump_off_holds_the_filter():
    trace = locked(cycles=60, en=False, phase_step_s=PRESCALER_S, step_cycle=STEP_CYCLE)
    assert np.ptp(trace.vctrl_v) < 1e-12
    assert trace.phase_error_s[-1] == pytest.approx(PRESCALER_S, rel=1e-6)


def long_pulse_error():
    """Largest node error against an exact solution while up stays on for 4 us."""
    # a ring held at 1 MHz gives no div edge, so up stays on from the first reference edge
    d = linear_blocks()
    d["bands"][0]["freq_hz"] = [1e6] * 6
    grid = d["pump"]["vctrl_v"]
    d["pump"]["up_a"][16] = [100e-6 * (0.45 - v) / 0.4 for v in grid]
    blocks = Blocks.from_dict(d)

    plant = Plant(blocks, vctrl0=0.2)
    plant.band, plant.preset, plant.pd, plant.en = 0, False, False, True
    times, nodes = [], []
    while plant.ref_count < 1000:
        event = plant.advance()
        assert event.kind != "div"
        if event.kind == "ref":
            times.append(plant.time)
            nodes.append(plant.nodes)
    rates = network_rates(blocks, False)
    exact = solve_ivp(lambda t, v: rates(t, v, lambda v_in: blocks.up_current(16, v_in)),
                      (times[0], times[-1]), nodes[0], t_eval=times, method="Radau",
                      rtol=1e-10, atol=1e-13)
    return np.max(np.abs(np.array(nodes) - exact.y.T)), nodes[-1]


def test_long_pulse_current_follows_the_node():
    error, last = long_pulse_error()
    assert error < 0.2e-3
    # the current falls to zero at 0.45 V; held at its first value it would pass 1 V
    assert 0.43 < last[2] < 0.45


def test_long_pulse_needs_its_pieces(monkeypatch):
    monkeypatch.setattr(loop, "PIECE_S", TREF)
    error, _ = long_pulse_error()
    assert error > 0.5e-3


def test_ring_scale_moves_the_lock_voltage():
    point = ss.operating_point(BLOCKS, BAND, 16, RATIO)
    plant = Plant(BLOCKS, vctrl0=point.vlock_v)
    plant.band, plant.preset, plant.pd, plant.en = BAND, False, False, True
    plant.align_divider()
    while plant.ref_count < 800:
        if plant.ref_count == 20:
            plant.ring_scale = 0.99
        if plant.advance().kind == "div":
            plant.set_ratio(RATIO)
    slow = ss.operating_point(BLOCKS, BAND, 16, RATIO, ring_scale=0.99)
    assert plant.vctrl == pytest.approx(slow.vlock_v, abs=1e-6)
    assert slow.vlock_v - point.vlock_v == pytest.approx(0.01 * 6e9 / 0.99 / 7e9, rel=1e-6)
    assert (20 * TREF, "ring_scale", 0.99) in [(pytest.approx(t), n, v)
                                               for t, n, v in plant.trace.controls]



def test_start_nodes_set_each_node():
    plant = Plant(BLOCKS, start_nodes=(0.30, 0.32, 0.34))
    assert plant.nodes == pytest.approx((0.30, 0.32, 0.34), abs=1e-12)
    assert plant.vctrl == pytest.approx(0.34, abs=1e-12)
    for options in ({"vctrl0": 0.3, "start_nodes": (0.3, 0.3, 0.3)},
                    {"start_nodes": (0.3, 0.3)}, {"start_nodes": (0.3, math.nan, 0.3)}):
        with pytest.raises(ValueError):
            Plant(BLOCKS, **options)


def test_figures_without_a_preset_start_with_it_open():
    d = linear_blocks()
    pump = {"vctrl_v": d["pump"]["vctrl_v"], "up_a": d["pump"]["up_a"][16],
            "dn_a": d["pump"]["dn_a"][16]}
    corner = {"name": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    blocks = Blocks.from_run("tests", corner, 250e6, d["filter"], d["bands"][BAND], pump,
                             30e-12, 40e-12, 0.35)
    with pytest.raises(ValueError):
        Plant(blocks)
    plant = Plant(blocks, vctrl0=0.1)
    assert plant.preset is False
    with pytest.raises(ValueError, match="no preset"):
        plant.preset = True
    while plant.ref_count < 20:
        plant.advance()
    assert plant.nodes == pytest.approx((0.1, 0.1, 0.1), abs=1e-12)


# signs

@pytest.mark.parametrize("direction", [1, -1])
def test_late_divider_raises_vctrl(direction):
    trace = locked(cycles=STEP_CYCLE + 3, phase_step_s=direction * PRESCALER_S,
                   step_cycle=STEP_CYCLE)
    before, after = trace.vctrl_v[STEP_CYCLE], trace.vctrl_v[STEP_CYCLE + 1]
    assert trace.phase_error_s[STEP_CYCLE] == pytest.approx(direction * PRESCALER_S, rel=1e-3,
                                                            abs=0)
    assert np.sign(after - before) == direction
    assert abs(after - before) > 1e-4
    # the sampler reads a late divider as 0 and an early one as 1
    assert trace.early[STEP_CYCLE] == (0 if direction > 0 else 1)


@pytest.mark.parametrize("up, dn", [(MID_A, 1.15 * MID_A), (MID_A, 0.85 * MID_A)])
def test_lock_settles_at_the_zero_charge_phase(up, dn):
    blocks = with_pump(up, dn)
    expected = 30e-12 * (dn - up) / (up if dn > up else dn)
    assert zero_charge_phase(blocks, 16, 0.35) == pytest.approx(expected, rel=1e-12, abs=0)
    trace = locked(blocks, cycles=1500)
    assert trace.phase_error_s[-1] == pytest.approx(expected, abs=0.02e-12)
    assert np.sign(trace.phase_error_s[-1]) == np.sign(dn - up)


@pytest.mark.parametrize("offset, early", [(10e-12, 1), (-10e-12, 0)])
def test_sampler_switch_point(offset, early):
    blocks = with_pump(MID_A, 1.15 * MID_A)
    plant = Plant(blocks, sampler_offset_s=offset)
    expected = zero_charge_phase(blocks, 16, 0.35) + offset
    assert plant.switch_point_s == pytest.approx(expected, abs=1e-18)
    trace = locked(blocks, cycles=1500, sampler_offset_s=offset)
    assert trace.early[-200:] == [early] * 200


# bookkeeping

def test_ratio_must_follow_each_div_event():
    plant = Plant(BLOCKS)
    plant.pd = False
    while plant.advance().kind != "div":
        pass
    with pytest.raises(RuntimeError):
        plant.advance()
    with pytest.raises(ValueError):
        plant.set_ratio(32)
    with pytest.raises(ValueError):
        plant.set_ratio(24.0)
    plant.set_ratio(24)
    with pytest.raises(RuntimeError):
        plant.set_ratio(24)


def test_controls_are_checked_and_recorded():
    plant = Plant(BLOCKS)
    for name, value in (("band", 8), ("trim", -1), ("trim", 3.0), ("ring_scale", 0.0)):
        with pytest.raises(ValueError):
            setattr(plant, name, value)
    plant.advance()
    plant.trim = 20
    assert plant.trace.controls[-1] == (TREF, "trim", 20)
    assert (0.0, "pd", True) in plant.trace.controls


def test_event_times_rise():
    plant = Plant(BLOCKS)
    plant.pd, plant.en, plant.preset = False, True, False
    last = 0.0
    for _ in range(500):
        event = plant.advance()
        assert event.time >= last
        last = event.time
        if event.kind == "div":
            plant.set_ratio(24)
    counts = plant.ref_count, plant.div_count, plant.early_count
    assert counts[0] - 1 <= counts[2] <= counts[0]


def test_short_ratio_list_is_an_error():
    with pytest.raises(ValueError, match="ratio sequence"):
        simulate(BLOCKS, BAND, 16, [24] * 5, 20)


def test_phase_error_pairs_the_nearest_edge():
    trace = Trace(TREF)
    trace.ref_time_s = [4e-9, 8e-9, 12e-9]
    trace.div_time_s = [4.1e-9, 7.0e-9]
    trace.end_s = 12.5e-9
    errors = trace.phase_error_s
    assert errors[0] == pytest.approx(0.1e-9, abs=1e-18)
    assert errors[1] == pytest.approx(-1.0e-9, abs=1e-18)
    assert math.isnan(errors[2])
    trace.end_s = 17.5e-9
    assert trace.phase_error_s[2] == pytest.approx(-5e-9, abs=1e-18)
