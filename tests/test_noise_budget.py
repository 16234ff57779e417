"""Known answers for the jitter budget: integration, transfer to the output, sums by share."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.smallsignal import LoopGain  # noqa: E402

F_REF = 250e6
F_OUT = 6.0e9


@dataclass(frozen=True)
class FirstOrder:
    """G = wc / s, so |H|^2 = 1 / (1 + (f / fc)^2)."""
    fc_hz: float
    ratio: float = 24.0
    kvco_hz_per_v: float = 1.0

    def __call__(self, s):
        return 2 * math.pi * self.fc_hz / np.asarray(s, dtype=complex)


def nominal_loop():
    return LoopGain(icp_a=60e-6, kvco_hz_per_v=7.8e9, ratio=24, r1_ohm=1e3, c1_f=240e-12,
                    c2_f=8e-12, r3_ohm=1e3, c3_f=2.4e-12)


# integration limits and the single-sideband to rms factor

def test_flat_floor_gives_known_jitter():
    f = noise.grid()
    s = noise.phase_psd(-100.0) * np.ones_like(f)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert expected == pytest.approx(3.7511e-12, rel=1e-4, abs=0)
    assert noise.jitter_s(f, s, F_OUT) == pytest.approx(expected, rel=1e-9)


def test_single_sideband_taken_as_phase_psd_is_caught():
    f = noise.grid()
    ssb_linear = 10 ** (-100.0 / 10) * np.ones_like(f)
    wrong = noise.jitter_s(f, ssb_linear, F_OUT)
    assert wrong == pytest.approx(3.7511e-12 / math.sqrt(2), rel=1e-4, abs=0)
    assert abs(wrong / 3.7511e-12 - 1) > 0.25


def test_power_law_integrates_exactly():
    f = noise.grid(per_decade=7)
    s = 1e4 / f ** 2
    assert noise.phase_variance(f, s) == pytest.approx(1e4 * (1 / 10e3 - 1 / 100e6), rel=1e-9)
    s = 3e-3 / f
    assert noise.phase_variance(f, s) == pytest.approx(3e-3 * math.log(1e4), rel=1e-9)


def test_limits_matter_and_swapped_limits_fail():
    f = noise.grid(1e3, 1e9)
    s = 1e4 / f ** 2
    inner = noise.phase_variance(f, s, 10e3, 100e6)
    assert noise.phase_variance(f, s, 1e3, 100e6) == pytest.approx(inner * 10, rel=1e-3)
    with pytest.raises(ValueError):
        noise.phase_variance(f, s, 100e6, 10e3)
    with pytest.raises(ValueError):
        noise.jitter_s(f, s, F_OUT, f_low=100e6, f_high=10e3)


def test_spectrum_that_does_not_cover_the_limits_fails():
    f = noise.grid(20e3, 100e6)
    with pytest.raises(ValueError):
        noise.phase_variance(f, np.ones_like(f))
    f = noise.grid()
    s = np.ones_like(f)
    s[3] = np.nan
    with pytest.raises(ValueError):
        noise.phase_variance(f, s)
    s[3] = -1.0
    with pytest.raises(ValueError):
        noise.phase_variance(f, s)


# white quantization through a known loop

def test_white_quantization_through_first_order_loop():
    # one step of N is two output periods; uniform error, sampled once a reference cycle
    step = 2 / F_OUT
    sigma = step / math.sqrt(12)
    source = noise.edge_source("quantization", "quantization", sigma, F_REF)
    assert source.psd[0] == pytest.approx(2 * sigma ** 2 / F_REF)
    loop = FirstOrder(fc_hz=3e6)
    f = noise.grid()
    s = noise.output_psd(loop, source, f, F_REF)
    fc = loop.fc_hz
    variance_s2 = source.psd[0] * fc * (math.atan(100e6 / fc) - math.atan(10e3 / fc))
    assert noise.jitter_s(f, s, loop.ratio * F_REF) == pytest.approx(math.sqrt(variance_s2),
                                                                     rel=1e-6)
    # the same input read as two-sided would be half the variance
    assert math.sqrt(variance_s2) / math.sqrt(variance_s2 / 2) == pytest.approx(math.sqrt(2))


def test_edge_jitter_inside_the_loop_passes_unchanged():
    loop = FirstOrder(fc_hz=50e6)
    f = noise.grid(10e3, 100e3)
    source = noise.edge_source("slow", "divider", 1e-12, F_REF)
    s = noise.output_psd(loop, source, f, F_REF)
    expected = math.sqrt(2e-24 / F_REF * (100e3 - 10e3))
    assert noise.jitter_s(f, s, loop.ratio * F_REF, 10e3, 100e3) == pytest.approx(expected,
                                                                                  rel=1e-5)


# transfer functions against each other

def test_transfers_agree_with_the_loop_equations():
    loop = nominal_loop()
    f = np.array([1e4, 3e5, 4e6, 5e7])
    reference = noise.transfer(loop, noise.REFERENCE, f, F_REF)
    current = noise.transfer(loop, noise.CURRENT, f, F_REF)
    edge = noise.transfer(loop, noise.EDGE, f, F_REF)
    vctrl = noise.transfer(loop, noise.VCTRL, f, F_REF)
    oscillator = noise.transfer(loop, noise.OSCILLATOR, f, F_REF)
    # a pump current i equals a reference phase of 2 pi i / Icp
    assert current * (loop.icp_a / (2 * math.pi)) ** 2 == pytest.approx(reference, rel=1e-9)
    # a time error t equals a reference phase of 2 pi f_ref t
    assert edge == pytest.approx(reference * (2 * math.pi * F_REF) ** 2, rel=1e-9)
    # a voltage on vctrl is the ring's own frequency noise Kvco v
    assert vctrl == pytest.approx(oscillator * loop.kvco_hz_per_v ** 2 / f ** 2, rel=1e-9)
    # reference noise passes as N^2 at low offsets and the ring's own noise is suppressed there
    assert reference[0] == pytest.approx(24 ** 2, rel=1e-3)
    assert oscillator[0] < 1e-4 and oscillator[-1] == pytest.approx(1.0, rel=0.05)


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        noise.Source("x", "x", "voltage", (1e3, 1e9), (1.0, 1.0))
    with pytest.raises(ValueError):
        noise.transfer(nominal_loop(), "voltage", [1e6], F_REF)


def test_source_must_cover_the_grid():
    source = noise.Source("narrow", "x", noise.VCTRL, (1e5, 1e9), (1e-16, 1e-16))
    with pytest.raises(ValueError):
        noise.output_psd(nominal_loop(), source, noise.grid(), F_REF)


def test_source_interpolates_in_log_log():
    source = noise.Source("flicker", "x", noise.VCTRL, (1e3, 1e5), (1e-12, 1e-14))
    assert source.at([1e4])[0] == pytest.approx(1e-13, rel=1e-9, abs=0)


# sums

def test_budget_adds_sources_in_squares_and_by_share():
    loop = FirstOrder(fc_hz=3e6)
    one = noise.edge_source("detector", "pump and detector", 1e-12, F_REF)
    two = noise.edge_source("divider", "divider", 2e-12, F_REF)
    three = noise.edge_source("pump", "pump and detector", 2e-12, F_REF)
    result = noise.budget(loop, [one, two, three], F_REF)
    a, b, c = (result.jitter_by_source_s[name] for name in ("detector", "divider", "pump"))
    assert b == pytest.approx(2 * a, rel=1e-9) and c == pytest.approx(2 * a, rel=1e-9)
    assert result.total_s == pytest.approx(3 * a, rel=1e-9)
    assert result.jitter_by_share_s["pump and detector"] == pytest.approx(math.sqrt(5) * a,
                                                                          rel=1e-9)
    with pytest.raises(ValueError):
        noise.budget(loop, [one, one], F_REF)


def test_budget_takes_a_part_already_at_the_output():
    loop = FirstOrder(fc_hz=3e6)
    one = noise.edge_source("detector", "pump and detector", 1e-12, F_REF)
    alone = noise.budget(loop, [one], F_REF).total_s
    f = noise.grid(1e3, 1e9, per_decade=20)
    s = noise.phase_psd(-110.0) * np.ones_like(f)
    result = noise.budget(loop, [one], F_REF,
                          extra={"quantization": ("quantization", 2e-12, f, s)})
    assert result.total_s == pytest.approx(math.hypot(alone, 2e-12), rel=1e-9, abs=0)
    assert result.jitter_by_share_s["quantization"] == 2e-12
    with pytest.raises(ValueError):
        noise.budget(loop, [one], F_REF, extra={"quantization": ("q", float("nan"), f, s)})
