"""Tests of the lock criteria."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))

from model import lockcheck as lc  # noqa: E402
from model import smallsignal as ss  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.loop import simulate  # noqa: E402
from model.mash import k_sequence  # noqa: E402
from synthetic import linear_blocks  # noqa: E402

T = 4e-9
N = 24


def integer_trace(errors, div_scale=1.0):
    """Divider edges at each reference edge plus the given phase error."""
    errors = np.asarray(errors, dtype=float)
    ref = T * np.arange(1, len(errors) + 1)
    div = ref * div_scale + np.nan_to_num(errors)
    keep = ~np.isnan(errors)
    return SimpleNamespace(ref_time_s=ref, div_time_s=div[keep], phase_error_s=errors,
                           period_s=T)


def fractional_trace(time_error, ratio=22.5):
    """Output phase of a ring that lags an ideal clock at ratio x fref by time_error."""
    time_error = np.asarray(time_error, dtype=float)
    ref = T * np.arange(1, len(time_error) + 1)
    return SimpleNamespace(ref_time_s=ref, output_cycles=(ref - time_error) * ratio / T,
                           period_s=T)


# integer

def test_integer_lock_time_of_a_decay():
    # p-p over a window is e_i (1 - 0.9^15), so the first window within 5 ps starts at
    # the first i with e_i <= 5 ps / (1 - 0.9^15)
    k = np.arange(800)
    errors = 1e-9 * 0.9 ** k
    first = int(math.ceil(math.log(5e-12 / (1 - 0.9 ** 15) / 1e-9) / math.log(0.9)))
    result = lc.integer_lock(integer_trace(errors))
    assert result.lock_time_s == pytest.approx(T * (first + 1))
    assert not result.passes[first - 1] and result.passes[first]


def test_integer_lock_time_after_a_step():
    errors = np.where(np.arange(800) < 300, 100e-12, 0.0)
    assert lc.integer_lock(integer_trace(errors)).lock_time_s == pytest.approx(301 * T)


def test_lock_time_counts_from_the_start():
    errors = np.where(np.arange(800) < 300, 100e-12, 0.0)
    result = lc.integer_lock(integer_trace(errors), start_s=101 * T)
    assert result.lock_time_s == pytest.approx(200 * T)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_spike_either_way_fails_its_windows(sign):
    errors = np.zeros(800)
    errors[200] = sign * 6e-12
    result = lc.integer_lock(integer_trace(errors))
    assert result.lock_time_s == pytest.approx(202 * T)
    assert not np.any(result.passes[185:201])
    errors[200] = sign * 4.9e-12
    assert lc.integer_lock(integer_trace(errors)).lock_time_s == pytest.approx(T)


@pytest.mark.parametrize("ppm", [150, -150])
def test_frequency_error_either_way_fails(ppm):
    # a flat phase error with the divider running off frequency
    trace = integer_trace(np.zeros(800), div_scale=1 + ppm * 1e-6)
    peak_to_peak, errors = lc.integer_windows(trace.ref_time_s, trace.div_time_s,
                                              trace.phase_error_s, T)
    assert np.allclose(errors, 150, rtol=1e-6)
    with pytest.raises(lc.LockError, match="no lock"):
        lc.integer_lock(trace)


def test_frequency_within_the_limit_passes():
    trace = integer_trace(np.zeros(800), div_scale=1 + 90e-6)
    assert lc.integer_lock(trace).lock_time_s == pytest.approx(T)


def test_divider_at_twice_the_rate_fails():
    ref = T * np.arange(1, 801)
    trace = SimpleNamespace(ref_time_s=ref, div_time_s=np.arange(1, 1601) * T / 2,
                            phase_error_s=np.zeros(800), period_s=T)
    _, errors = lc.integer_windows(ref, trace.div_time_s, trace.phase_error_s, T)
    assert np.all(errors > 1e5)
    with pytest.raises(lc.LockError, match="no lock"):
        lc.integer_lock(trace)


def test_missing_divider_edge_fails_its_windows():
    errors = np.zeros(800)
    errors[100] = np.nan
    result = lc.integer_lock(integer_trace(errors))
    assert result.lock_time_s == pytest.approx(102 * T)


def test_run_that_never_settles_is_an_error():
    errors = 10e-12 * np.sin(np.arange(800))
    with pytest.raises(lc.LockError, match="no lock"):
        lc.integer_lock(integer_trace(errors))


def test_run_that_settles_too_late_is_an_error():
    errors = np.where(np.arange(800) < 500, 100e-12, 0.0)
    with pytest.raises(lc.LockError, match="no lock"):
        lc.integer_lock(integer_trace(errors))


def test_short_run_is_an_error():
    with pytest.raises(lc.LockError, match="too short"):
        lc.integer_lock(integer_trace(np.zeros(516)))
    assert lc.integer_lock(integer_trace(np.zeros(517))).lock_time_s == pytest.approx(T)


def test_mismatched_lengths_are_an_error():
    trace = integer_trace(np.zeros(800))
    trace.phase_error_s = trace.phase_error_s[:-1]
    with pytest.raises(lc.LockError, match="799 phase errors"):
        lc.integer_lock(trace)


def test_start_after_the_end_is_an_error():
    with pytest.raises(lc.LockError, match="start time"):
        lc.integer_lock(integer_trace(np.zeros(800)), start_s=1.0)


# fractional

def test_fractional_lock_time_of_a_step():
    k = np.arange(900)
    wobble = 1e-12 * (-1.0) ** k
    time_error = np.where(k < 400, 50e-12, 0.0) + wobble
    result = lc.fractional_lock(fractional_trace(time_error), 22.5)
    assert result.lock_time_s == pytest.approx(401 * T)


@pytest.mark.parametrize("sign", [1, -1])
def test_fractional_band_either_way(sign):
    k = np.arange(900)
    time_error = 1e-12 * (-1.0) ** k
    time_error[300] = sign * 3.5e-12
    ppm, inside, (low, high) = lc.fractional_windows(
        T * (k + 1), fractional_trace(time_error).output_cycles, 22.5, T)
    # a steady range of 2 ps, widened by half of it and 1 ps each side
    assert low == pytest.approx(-3e-12, abs=1e-18) and high == pytest.approx(3e-12, abs=1e-18)
    assert not np.any(inside[284:301]) and inside[283] and inside[301]
    assert lc.fractional_lock(fractional_trace(time_error), 22.5).lock_time_s == pytest.approx(
        302 * T)


def test_fractional_wrong_target_is_no_lock():
    time_error = np.zeros(900)
    with pytest.raises(lc.LockError, match="no lock"):
        lc.fractional_lock(fractional_trace(time_error, ratio=22.5), 22.4)


def test_fractional_short_run_is_an_error():
    with pytest.raises(lc.LockError, match="too short"):
        lc.fractional_lock(fractional_trace(np.zeros(400)), 22.5)
    with pytest.raises(lc.LockError, match="too short"):
        lc.fractional_lock(fractional_trace(np.zeros(560)), 22.5, frequency_cycles=64)
    assert lc.fractional_lock(fractional_trace(np.zeros(565)), 22.5,
                              frequency_cycles=64).lock_time_s == pytest.approx(T)


def test_fractional_frequency_over_a_longer_span():
    # a 2 ps step in time error is 125 ppm over 16 cycles but 31 ppm over 64
    k = np.arange(900)
    time_error = np.where(k % 200 < 100, 0.0, 2e-12)
    ppm16, _, _ = lc.fractional_windows(T * (k + 1), fractional_trace(time_error).output_cycles,
                                        22.5, T)
    ppm64, _, _ = lc.fractional_windows(T * (k + 1), fractional_trace(time_error).output_cycles,
                                        22.5, T, frequency_cycles=64)
    assert np.max(ppm16) == pytest.approx(2e-12 / (16 * T) * 1e6, rel=1e-6)
    assert np.max(ppm64) == pytest.approx(2e-12 / (64 * T) * 1e6, rel=1e-6)


# on plant runs

BLOCKS = Blocks.from_dict(linear_blocks())


def test_plant_cold_start_locks():
    trace = simulate(BLOCKS, 5, 16, N, 1500, vctrl0=0.2)
    result = lc.integer_lock(trace)
    assert 1e-6 < result.lock_time_s < 3e-6
    # the last window that fails does so on its phase
    peak_to_peak, ppm = lc.integer_windows(trace.ref_time_s, trace.div_time_s,
                                           trace.phase_error_s, T)
    last = round(result.lock_time_s / T) - 2
    assert peak_to_peak[last] > 5e-12 or ppm[last] > 100


def test_plant_locked_start_locks_at_once():
    point = ss.operating_point(BLOCKS, 5, 16, N)
    trace = simulate(BLOCKS, 5, 16, N, 600, vctrl0=point.vlock_v, locked_start=True)
    assert lc.integer_lock(trace).lock_time_s == pytest.approx(T)


def test_plant_fractional_run_locks():
    ratios = [16 + 2 * k for k in k_sequence(3, 0x5A5B, 1700)]
    target = 16 + 2 * (3 + 0x5A5B / 65536)
    trace = simulate(BLOCKS, 4, 16, ratios, 1600, vctrl0=0.3)
    result = lc.fractional_lock(trace, target, frequency_cycles=64)
    assert 0.5e-6 < result.lock_time_s < 4.2e-6
    with pytest.raises(lc.LockError, match="no lock"):
        lc.fractional_lock(trace, 16 + 2 * 3, frequency_cycles=64)
    # the modulator's phase noise, filtered by this 4.5 MHz loop, moves the output by about
    # 180 ppm over 16 cycles in steady state
    ppm, _, _ = lc.fractional_windows(trace.ref_time_s, trace.output_cycles, target, T)
    assert 120 < np.max(ppm[-400:]) < 400
    with pytest.raises(lc.LockError, match="no lock"):
        lc.fractional_lock(trace, target, frequency_cycles=16)
    # the default span is 64 cycles
    assert lc.fractional_lock(trace, target).lock_time_s == result.lock_time_s
