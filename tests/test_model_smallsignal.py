"""Tests of the small-signal loop figures."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))

from model import smallsignal as ss  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from synthetic import FIXED_UNITS, KVCO_HZ_PER_V, UNIT_A, linear_blocks  # noqa: E402

WN = 2 * math.pi * 1e6
ZETA = 0.707


def second_order(s):
    return (2 * ZETA * WN * s + WN ** 2) / s ** 2


# second-order loop

def test_bandwidth_of_second_order_loop():
    # closed-loop -3 dB at wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 2.06 wn
    expected = WN / (2 * math.pi) * math.sqrt(2 + math.sqrt(5))
    assert expected == pytest.approx(2.06e6, rel=2e-3)
    assert ss.bandwidth_hz(second_order) == pytest.approx(expected, rel=0.01)


def test_crossover_of_second_order_loop():
    # |G| = 1 at wn sqrt(1 + sqrt(2)) = 1.55 wn
    expected = WN / (2 * math.pi) * math.sqrt(1 + math.sqrt(2))
    assert expected == pytest.approx(1.55e6, rel=3e-3)
    assert ss.crossover_hz(second_order) == pytest.approx(expected, rel=0.01)


def test_bandwidth_is_not_the_crossover():
    bandwidth = ss.bandwidth_hz(second_order)
    crossover = ss.crossover_hz(second_order)
    assert abs(bandwidth / crossover - 1) > 0.2
    assert bandwidth == pytest.approx(2.06e6, rel=0.01)
    assert crossover == pytest.approx(1.55e6, rel=0.01)


def test_margin_of_second_order_loop():
    crossing = math.sqrt(1 + math.sqrt(2))
    expected = math.degrees(math.atan(2 * ZETA * crossing))
    assert ss.phase_margin_deg(second_order) == pytest.approx(expected, abs=0.2)


def test_bandwidth_scales_with_the_loop():
    assert ss.bandwidth_hz(lambda s: second_order(s / 3)) == pytest.approx(
        3 * ss.bandwidth_hz(second_order), rel=1e-3)


def test_loop_that_never_falls_is_an_error():
    with pytest.raises(ValueError, match="does not fall"):
        ss.bandwidth_hz(second_order, f_max_hz=1e6)


# third-order loop

@pytest.mark.parametrize("c2", [3.7e-12, 12e-12, 36e-12])
def test_margin_of_third_order_loop(c2):
    r1, c1 = 2.4e3, 180e-12
    b = math.sqrt(1 + c1 / c2)
    zero = 1 / (r1 * c1)
    gain = ss.LoopGain(1.0, 1.0, 1.0, r1, c1, c2)
    gain = gain.scaled(1 / abs(gain(1j * zero * b)))
    expected = math.degrees(math.atan(b) - math.atan(1 / b))
    assert 2 * math.pi * ss.crossover_hz(gain) == pytest.approx(zero * b, rel=1e-6)
    assert ss.phase_margin_deg(gain) == pytest.approx(expected, abs=0.2)


def test_margin_counts_the_delay():
    gain = ss.LoopGain(1.0, 1.0, 1.0, 2.4e3, 180e-12, 3.7e-12)
    gain = gain.scaled(1 / abs(gain(2j * math.pi * 4e6)))
    delayed = replace(gain, delay_s=2e-9)
    lag = math.degrees(2 * math.pi * 4e6 * 2e-9)
    assert ss.phase_margin_deg(gain) - ss.phase_margin_deg(delayed) == pytest.approx(lag, abs=0.05)


def test_transimpedance_limits():
    # C1 + C2 + C3 at low frequency, C2 alone (no R3 C3) at high frequency
    z = ss.transimpedance(2j * math.pi * 1e3, 2.4e3, 180e-12, 3.7e-12, 2.4e3, 1.4e-12)
    assert abs(z) * 2 * math.pi * 1e3 == pytest.approx(1 / 185.1e-12, rel=1e-3)
    z = ss.transimpedance(2j * math.pi * 1e10, 2.4e3, 180e-12, 3.7e-12)
    assert abs(z) * 2 * math.pi * 1e10 == pytest.approx(1 / 3.7e-12, rel=1e-3)


def test_rational_form_matches_the_gain():
    gain = ss.LoopGain(35e-6, 7e9, 24, 2.4e3, 180e-12, 3.7e-12, 2.4e3, 1.4e-12, 2e-9)
    num, den = gain.rational()
    s = 2j * math.pi * np.logspace(3, 7, 9)
    assert np.allclose(np.polyval(num, s) / np.polyval(den, s), gain(s), rtol=1e-4)


# the loop's own figures

def test_operating_point_of_linear_band():
    blocks = Blocks.from_dict(linear_blocks())
    point = ss.operating_point(blocks, 5, 16, 24)
    # band 5 is 6.2 GHz at 0.35 V with 7 GHz/V
    assert point.vlock_v == pytest.approx(0.35 - 0.2e9 / KVCO_HZ_PER_V, abs=1e-9)
    assert point.kvco_hz_per_v == pytest.approx(KVCO_HZ_PER_V, rel=1e-6)
    assert point.icp_a == pytest.approx((FIXED_UNITS + 16) * UNIT_A, rel=1e-9)
    slow = ss.operating_point(blocks, 5, 16, 24, ring_scale=0.9)
    assert slow.kvco_hz_per_v == pytest.approx(0.9 * KVCO_HZ_PER_V, rel=1e-6)
    assert slow.vlock_v > point.vlock_v


def test_operating_point_uses_mean_of_up_and_dn():
    d = linear_blocks()
    d["pump"]["dn_a"][16] = [70e-6] * len(d["pump"]["vctrl_v"])
    point = ss.operating_point(Blocks.from_dict(d), 5, 16, 24)
    assert point.icp_a == pytest.approx(0.5 * ((FIXED_UNITS + 16) * UNIT_A + 70e-6), rel=1e-9)


def test_own_loop_uses_the_same_code():
    blocks = Blocks.from_dict(linear_blocks())
    gain = ss.open_loop(blocks, 5, 16, 24)
    assert gain.delay_s == 0.0
    # low in the loop's range the gain is Icp Kvco / (N (C1 + C2 + C3) s^2)
    s = 2j * math.pi * 1e3
    f = blocks.filter
    total = f.c1_f + f.c2_f + f.c3_f
    expected = (FIXED_UNITS + 16) * UNIT_A * KVCO_HZ_PER_V / (24 * total * abs(s) ** 2)
    assert abs(gain(s)) == pytest.approx(expected, rel=2e-3)
    bandwidth = ss.bandwidth_hz(gain)
    assert 2e6 < bandwidth < 20e6
    assert 30 < ss.phase_margin_deg(gain) < 80


def test_trim_search_finds_nearest_code():
    blocks = Blocks.from_dict(linear_blocks())
    widths = [ss.bandwidth_hz(ss.open_loop(blocks, 5, code, 24)) for code in (9, 10, 11)]
    target = widths[1] * 1.001
    code, width = ss.trim_for_bandwidth(blocks, 5, 24, target)
    assert code == 10
    assert width == pytest.approx(widths[1])
    assert ss.trim_for_bandwidth(blocks, 5, 24, 1e3)[0] == 0
    assert ss.trim_for_bandwidth(blocks, 5, 24, 1e9)[0] == 31
