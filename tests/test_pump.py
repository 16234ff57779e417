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
    assert charge[0] == pytest.approx(35e-6 * 50e-12, rel=0.03)
    assert charge[1] == pytest.approx(-35e-6 * 20e-12, rel=0.06)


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
