import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402


# window

def pump_curves(low_knee, high_knee, current=35e-6):
    """Currents flat across the middle that fall by 20% over 50 mV past each knee."""
    vctrl = np.round(np.arange(0.1, 0.6001, 0.005), 6)
    up = np.full_like(vctrl, current)
    dn = np.full_like(vctrl, current)
    up[vctrl > high_knee] *= 1 - 4.0 * (vctrl[vctrl > high_knee] - high_knee)
    dn[vctrl < low_knee] *= 1 - 4.0 * (low_knee - vctrl[vctrl < low_knee])
    return vctrl, up, dn


def test_window_edges_of_known_curves():
    vctrl, up, dn = pump_curves(0.18, 0.47)
    low, high = pump.window(vctrl, up, dn)
    # 10% is lost 25 mV past each knee
    assert low == pytest.approx(0.155, abs=1e-3)
    assert high == pytest.approx(0.495, abs=1e-3)


def test_window_follows_whichever_current_limits():
    vctrl, up, dn = pump_curves(0.25, 0.40)
    low, high = pump.window(vctrl, up, dn)
    assert low == pytest.approx(0.225, abs=1e-3)
    assert high == pytest.approx(0.425, abs=1e-3)
    # swap the roles: a pump whose sink fails high and source fails low
    low2, high2 = pump.window(vctrl, dn[::-1], up[::-1])
    assert low2 == pytest.approx(0.6 + 0.1 - 0.425, abs=1e-3)
    assert high2 == pytest.approx(0.6 + 0.1 - 0.225, abs=1e-3)


def test_window_ignores_the_sign_of_the_sink_current():
    vctrl, up, dn = pump_curves(0.18, 0.47)
    assert pump.window(vctrl, up, -dn) == pytest.approx(pump.window(vctrl, up, dn))


def test_window_rejects_bad_input():
    vctrl, up, dn = pump_curves(0.18, 0.47)
    with pytest.raises(ValueError):
        pump.window(vctrl[::-1], up, dn)
    with pytest.raises(ValueError):
        pump.window(vctrl, up[:-1], dn)
    broken = up.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        pump.window(vctrl, broken, dn)
    with pytest.raises(ValueError):
        pump.window(vctrl, np.zeros_like(up), dn)


# charge per cycle

def test_cycle_charge_of_rectangular_pulses():
    t = np.arange(0, 8e-9, 1e-12)
    current = np.zeros_like(t)
    current[(t >= 1e-9) & (t < 1.05e-9)] = 35e-6
    current[(t >= 5e-9) & (t < 5.02e-9)] = -35e-6
    charge = pump.cycle_charge(t, current, [0.5e-9, 4.5e-9], 3.4e-9)
    assert charge[0] == pytest.approx(35e-6 * 50e-12, rel=0.03, abs=0)
    assert charge[1] == pytest.approx(-35e-6 * 20e-12, rel=0.06, abs=0)


def test_cycle_charge_rejects_windows_outside_the_run():
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(ValueError):
        pump.cycle_charge(t, np.zeros_like(t), [1e-9], 4e-9)
    with pytest.raises(ValueError):
        pump.cycle_charge(t[::-1], np.zeros_like(t), [0.0], 1e-9)


# zero-charge point

def test_zero_charge_of_a_line():
    phase = np.arange(-50.0, 51.0, 5.0)
    charge = 0.035 * (phase - 3.0)
    zero, gain = pump.zero_charge(phase, charge)
    assert zero == pytest.approx(3.0, abs=1e-6)
    assert gain == pytest.approx(0.035, rel=1e-6)


def test_zero_charge_sign_follows_the_slope():
    phase = np.arange(-50.0, 51.0, 5.0)
    zero, gain = pump.zero_charge(phase, -0.07 * (phase + 4.0))
    assert zero == pytest.approx(-4.0, abs=1e-6)
    assert gain == pytest.approx(-0.07, rel=1e-6)


def test_zero_charge_uses_only_the_linear_part():
    phase = np.arange(-50.0, 51.0, 2.0)
    charge = 0.035 * np.clip(phase, -30, 30)
    zero, gain = pump.zero_charge(phase, charge)
    assert zero == pytest.approx(0.0, abs=1e-6)
    assert gain == pytest.approx(0.035, rel=1e-6)


def test_zero_charge_unordered_input():
    phase = np.array([10.0, -10.0, 0.0, 5.0, -5.0])
    zero, _ = pump.zero_charge(phase, 0.035 * (phase - 1.0))
    assert zero == pytest.approx(1.0, abs=1e-6)


def test_zero_charge_rejects_bad_input():
    phase = np.arange(-50.0, 51.0, 5.0)
    with pytest.raises(ValueError):
        pump.zero_charge(phase, 0.035 * phase + 10.0)
    with pytest.raises(ValueError):
        pump.zero_charge(phase, phase[:-1])
    with pytest.raises(ValueError):
        pump.zero_charge(phase, np.full_like(phase, np.nan))


# sampler switching point

def test_switch_point_between_points():
    phase = np.arange(-15.0, 16.0)
    decision = (phase < 4.0).astype(int)
    assert pump.switch_point(phase, decision) == pytest.approx(3.5)
    assert pump.switch_point(phase, (phase < -6.0).astype(int)) == pytest.approx(-6.5)


def test_switch_point_of_a_metastable_band():
    phase = np.arange(-5.0, 6.0)
    decision = np.array([1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0])
    assert pump.switch_point(phase, decision) == pytest.approx(-0.5)


def test_switch_point_rejects_a_swapped_decision():
    phase = np.arange(-15.0, 16.0)
    with pytest.raises(ValueError):
        pump.switch_point(phase, (phase > 0).astype(int))


def test_switch_point_rejects_bad_input():
    phase = np.arange(-5.0, 6.0)
    with pytest.raises(ValueError):
        pump.switch_point(phase, np.full(phase.shape, 2))
    with pytest.raises(ValueError):
        pump.switch_point(phase, np.ones(4, dtype=int))


# pulse widths

def test_pulse_widths_active_high_and_low():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = np.where((t > 0.5e-9) & (t < 0.55e-9), 0.7, 0.0)
    assert pump.pulse_widths(t, v, 0.35) == pytest.approx([50e-12], abs=1e-12)
    assert pump.pulse_widths(t, 0.7 - v, 0.35, active_low=True) == pytest.approx([50e-12], abs=1e-12)
    assert len(pump.pulse_widths(t, v, 0.35, after=0.6e-9)) == 0


# trim code

def test_bits_of_a_code():
    lines = pump.bits(6).splitlines()
    assert lines[0].endswith("{0}")
    assert lines[1].endswith("{vdd}") and lines[2].endswith("{vdd}")
    with pytest.raises(ValueError):
        pump.bits(32)


# preset source

def test_thevenin_of_a_known_divider():
    voltage = np.linspace(0.30, 0.40, 11)
    # 0.35 V behind 150 ohm: the node source sinks (v - 0.35) / 150
    current = (voltage - 0.35) / 150.0
    v0, r = pump.thevenin(voltage, current)
    assert v0 == pytest.approx(0.35, abs=1e-9)
    assert r == pytest.approx(150.0, rel=1e-9)


def test_thevenin_rejects_a_swapped_sign_and_bad_input():
    voltage = np.linspace(0.30, 0.40, 11)
    with pytest.raises(ValueError):
        pump.thevenin(voltage, -(voltage - 0.35) / 150.0)
    with pytest.raises(ValueError):
        pump.thevenin(voltage, voltage[:-1])


# dump offset and preset leakage over the lock region

def test_dump_offset_keeps_sign_and_ignores_points_outside():
    vctrl = np.round(np.arange(0.10, 0.6001, 0.01), 6)
    dump = vctrl + 0.004
    dump[vctrl < 0.2] -= 0.300
    dump[np.isclose(vctrl, 0.30)] -= 0.013
    assert pump.dump_offset(vctrl, dump) == pytest.approx(-0.009, abs=1e-9)
    dump[np.isclose(vctrl, 0.45)] += 0.020
    assert pump.dump_offset(vctrl, dump) == pytest.approx(0.024, abs=1e-9)
    assert pump.dump_offset(vctrl[::-1], dump[::-1]) == pytest.approx(0.024, abs=1e-9)


def test_leakage_picks_the_largest_in_either_order():
    volts = np.round(np.arange(0.15, 0.5501, 0.01), 6)
    current = np.where(volts < 0.35, 3e-9, -5e-9)
    assert pump.leakage(volts, current) == pytest.approx(-5e-9)
    assert pump.leakage(volts, -current) == pytest.approx(5e-9)
    assert pump.leakage(volts[::-1], current[::-1]) == pytest.approx(-5e-9)


def test_region_measures_refuse_bad_input():
    volts = np.round(np.arange(0.15, 0.5501, 0.01), 6)
    with pytest.raises(ValueError):
        pump.leakage(volts[volts < 0.4], np.zeros(np.count_nonzero(volts < 0.4)))
    with pytest.raises(ValueError):
        pump.dump_offset(volts, volts[:-1])
    broken = volts.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        pump.dump_offset(volts, broken)


# mismatch figures

def test_up_down_mismatch_sign_and_size():
    assert pump.up_down_mismatch(63e-6, 57e-6) == pytest.approx(10.0)
    assert pump.up_down_mismatch(57e-6, -63e-6) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        pump.up_down_mismatch(0.0, 0.0)
    with pytest.raises(ValueError):
        pump.up_down_mismatch(float("nan"), 1e-6)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert pump.worst({1: 2.0, 2: -7.5, 3: 6.0}) == (2, -7.5)
    assert pump.worst({3: 6.0, 2: -7.5, 1: 2.0}) == (2, -7.5)
    assert pump.worst({1: -2.0, 2: 7.5, 3: -6.0}) == (2, 7.5)
    with pytest.raises(ValueError):
        pump.worst({})
    with pytest.raises(ValueError):
        pump.worst({1: float("nan")})


# bias settling

def test_settling_time_of_an_exponential():
    t = np.arange(0, 500e-9, 0.1e-9)
    start = 20e-9
    v = np.where(t < start, 0.0, 0.48 * (1 - np.exp(-(t - start) / 20e-9)))
    # within 2 mV once exp(-x / 20 ns) < 2 / 480
    expected = 20e-9 * np.log(480 / 2)
    assert pump.settling_time(t, v, start) == pytest.approx(expected, abs=0.2e-9)
    falling = 0.7 - v
    assert pump.settling_time(t, falling, start) == pytest.approx(expected, abs=0.2e-9)
    assert pump.settling_time(t, v, start, band=20e-3) < pump.settling_time(t, v, start)


def test_settling_time_refuses_an_unsettled_or_garbled_run():
    t = np.arange(0, 300e-9, 0.1e-9)
    with pytest.raises(ValueError):
        pump.settling_time(t, 0.48 * t / t[-1], 20e-9)
    with pytest.raises(ValueError):
        pump.settling_time(t[::-1], np.zeros_like(t), 20e-9)
    with pytest.raises(ValueError):
        pump.settling_time(t, np.zeros_like(t), 280e-9)


# decks

def test_seed_deck_runs_every_sweep_out_from_the_middle():
    deck = pump.seed_deck(0.7)
    writes = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")]
    assert writes == [f"{mode}_code{code}_{half}.dat"
                      for code, mode in ((16, "up"), (16, "dn"), (21, "up"), (21, "dn"),
                                         (21, "idle"))
                      for half in ("hi", "lo")]
    assert deck.count("dc Vo 0.35 0.55 0.01") == 5
    assert deck.count("dc Vo 0.35 0.15 -0.01") == 5
    assert ".control" in deck and deck.count(".control") == 1
    assert "gminsteps" not in deck and "rshunt=1e9 " in deck
    assert "option gminsteps=0" in pump.seed_deck(0.7, source_stepping=True)


def test_leak_deck_holds_the_preset_off():
    deck = pump.leak_deck()
    assert "Vpre preset 0 0\n" in deck
    assert "dc Vc1 0.15 0.55 0.01" in deck


def test_state_shift_finds_a_core_in_another_state():
    assert pump.state_shift((0.392, 0.285), (0.3916, 0.2848)) == pytest.approx(0.4e-3)
    assert pump.state_shift((0.392, 0.285), (0.342, 0.321)) == pytest.approx(0.050)
    assert pump.state_shift((0.342, 0.321), (0.392, 0.285)) == pytest.approx(0.050)
    with pytest.raises(ValueError):
        pump.state_shift((0.392, 0.285), (0.392,))
    with pytest.raises(ValueError):
        pump.state_shift((0.392, float("nan")), (0.392, 0.285))
