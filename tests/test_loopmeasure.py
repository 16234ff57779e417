import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopmeasure as lm  # noqa: E402

T = 4e-9


def test_late_divider_gives_positive_error():
    ref = np.arange(10) * T
    _, errors = lm.phase_errors(ref, ref + 30e-12, T)
    assert np.allclose(errors, 30e-12)
    _, errors = lm.phase_errors(ref, ref - 30e-12, T)
    assert np.allclose(errors, -30e-12)


def test_peak_to_peak_over_the_last_cycles_only():
    ref = np.arange(40) * T
    offsets = np.zeros(40)
    offsets[:10] = 500e-12           # early cycles are ignored
    offsets[-16:] = np.linspace(-2e-12, 3e-12, 16)
    assert lm.phase_peak_to_peak(ref, ref + offsets, T) == pytest.approx(5e-12)


def test_peak_to_peak_picks_extremes_in_either_order():
    ref = np.arange(20) * T
    rising = np.linspace(0, 4e-12, 20)
    assert lm.phase_peak_to_peak(ref, ref + rising, T) == pytest.approx(
        lm.phase_peak_to_peak(ref, ref + rising[::-1], T))


def test_frequency_error_magnitude_and_scale():
    div = np.arange(20) * T * (1 + 50e-6)
    assert lm.frequency_error_ppm(div, T) == pytest.approx(50, rel=1e-6)
    div = np.arange(20) * T * (1 - 100e-6)
    assert lm.frequency_error_ppm(div, T) == pytest.approx(100, rel=1e-6)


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


def test_wrong_corrections_sign():
    errors = np.array([300e-12, 200e-12, -50e-12, 10e-12])
    assert lm.wrong_corrections(errors, np.array([1e-13, 2e-13, -1e-14, 1e-15])) == 0
    assert lm.wrong_corrections(errors, -np.array([1e-13, 2e-13, -1e-14, 1e-15])) == 4
    assert lm.wrong_corrections(errors, np.array([1e-13, -2e-13, -1e-14, 1e-15])) == 1


def test_average_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert lm.average_power(t, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert lm.average_power(t, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: lm.phase_errors([], [1.0], T),
    lambda: lm.phase_errors([0.0, T], [T / 2 + 1e-9 + 2 * T], T),
    lambda: lm.phase_errors([T, 0.0], [0.0, T], T),
    lambda: lm.frequency_error_ppm(np.arange(5) * T, T),
    lambda: lm.wrong_corrections([1.0], [1.0, 2.0]),
    lambda: lm.average_power([0, 1], [1.0], 0.7, 0, 1),
    lambda: lm.cycle_charges([0, 1], [0, 2], [(1.0, [0, 1])]),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
