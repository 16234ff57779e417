import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import waveform  # noqa: E402


def square(frequency, duty=0.5, stop=10e-9, step=1e-12, high=0.7):
    t = np.arange(0, stop, step)
    phase = (t * frequency) % 1.0
    return t, np.where(phase < duty, high, 0.0)


def test_rising_and_falling_edges_of_a_known_wave():
    t, v = square(1e9, duty=0.25)
    rise = waveform.crossings(t, v, 0.35, "rise")
    fall = waveform.crossings(t, v, 0.35, "fall")
    assert np.allclose(np.diff(rise), 1e-9, atol=2e-12)
    # the wave starts high, so its first edge is a fall
    assert fall[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert rise[0] == pytest.approx(1e-9, abs=2e-12)
    later = fall[fall > rise[0]]
    assert np.allclose(later[:5] - rise[:5], 0.25e-9, atol=2e-12)


def test_interpolated_crossing_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    assert waveform.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert len(waveform.crossings(t, v, 0.25, "fall")) == 0


def test_frequency_is_not_off_by_a_factor_of_two():
    t, v = square(5.3e9, stop=5e-9, step=0.5e-12)
    assert waveform.frequency(t, v, 0.35) == pytest.approx(5.3e9, rel=2e-3)


def test_frequency_window():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.where(t < 10e-9, 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * t)),
                 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 2e9 * t)))
    assert waveform.frequency(t, v, 0.35, 11e-9, 19e-9) == pytest.approx(2e9, rel=1e-3)
    assert waveform.frequency(t, v, 0.35, 1e-9, 9e-9) == pytest.approx(1e9, rel=1e-3)


def test_edges_between():
    assert waveform.edges_between([1.0, 2.0, 3.0, 4.0], 2.0, 4.0) == 2


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0], [0.0]),
])
def test_garbled_input_fails(t, v):
    with pytest.raises(ValueError):
        waveform.crossings(t, v, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        waveform.crossings([0, 1], [0, 1], 0.5, "both")


def test_too_few_edges_fails():
    with pytest.raises(ValueError):
        waveform.frequency([0, 1, 2], [0, 1, 0], 0.5)
