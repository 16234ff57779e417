import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

T_IN = 125e-12


def edge_lists(counts, start=1e-9, prescaler_delay=20e-12, resync_delay=30e-12, jitter=None):
    """Input, prescaler and div rising edges of an ideal divider giving `counts` periods."""
    total = sum(counts) + 40
    clock = start + T_IN * np.arange(total)
    prescaler = clock[::2] + prescaler_delay
    launch = np.concatenate(([8], 8 + np.cumsum(counts)))
    div = clock[launch] + prescaler_delay + resync_delay
    if jitter is not None:
        div = div + np.asarray(jitter)
    return clock, prescaler, div


def test_known_periods_and_delay():
    counts = [16, 18, 30, 24, 16]
    clock, prescaler, div = edge_lists(counts)
    measured, delays = divider.input_periods(clock, prescaler, div)
    assert list(measured) == counts
    assert np.allclose(delays, 50e-12, atol=1e-15)


def test_delay_longer_than_an_input_period_is_traced_through_the_prescaler():
    # 170 ps is more than one input period, which a direct lookup would get wrong
    counts = [20, 20, 20]
    clock, prescaler, div = edge_lists(counts, prescaler_delay=60e-12, resync_delay=110e-12)
    measured, delays = divider.input_periods(clock, prescaler, div)
    assert list(measured) == counts
    assert np.allclose(delays, 170e-12, atol=1e-15)


def test_factor_of_two_is_counted():
    clock, prescaler, div = edge_lists([32, 32, 32])
    measured, _ = divider.input_periods(clock, prescaler, div)
    assert list(measured) == [32, 32, 32]
    assert divider.count_errors(measured, [16, 16, 16]) == 3
    assert divider.count_errors(measured, [32, 32, 32]) == 0


def test_one_wrong_period_in_a_sequence():
    clock, prescaler, div = edge_lists([28, 30, 30, 28])
    measured, _ = divider.input_periods(clock, prescaler, div)
    assert divider.count_errors(measured, [28, 30, 28, 28]) == 1


def test_edge_before_its_prescaler_edge_belongs_to_the_one_before():
    clock, prescaler, div = edge_lists([16, 16])
    early = div.copy()
    early[1] = prescaler[np.searchsorted(prescaler, div[1]) - 1] - 1e-12
    _, delays = divider.input_periods(clock, prescaler, early)
    # the prescaler edge before it came two input periods earlier
    assert delays[1] == pytest.approx(2 * T_IN + 19e-12, abs=1e-15)
    assert delays[0] == pytest.approx(50e-12, abs=1e-15)


def test_edge_movement_in_both_orders():
    counts = [16, 18, 16, 18]
    moves = [0, 1.5e-12, -0.5e-12, 0.2e-12, 0]
    clock, prescaler, div = edge_lists(counts, jitter=moves)
    _, delays = divider.input_periods(clock, prescaler, div)
    assert divider.peak_to_peak(delays) == pytest.approx(2.0e-12, abs=1e-15)
    assert divider.peak_to_peak(delays[::-1]) == pytest.approx(2.0e-12, abs=1e-15)


def test_predicted_edges_follow_the_words():
    edges, counts = divider.predicted_edges(1e-9, [0, 7, 3], T_IN)
    assert counts == [16, 16, 30, 22]
    assert np.allclose(np.diff(edges), np.array(counts) * T_IN)
    assert edges[0] == 1e-9


def test_missing_periods_are_errors():
    assert divider.count_errors([16, 16], [16, 16, 16, 16]) == 2


@pytest.mark.parametrize("clock, prescaler, div", [
    ([], [1e-9], [2e-9]),
    ([1e-9, 2e-9], [], [2e-9]),
    ([1e-9, 2e-9], [1.1e-9], []),
])
def test_missing_edges_fail(clock, prescaler, div):
    with pytest.raises(ValueError):
        divider.input_periods(clock, prescaler, div)


def test_garbled_edges_fail():
    clock, prescaler, div = edge_lists([16, 16, 16])
    swapped = div.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    with pytest.raises(ValueError):
        divider.input_periods(clock, prescaler, swapped)
    broken = clock.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        divider.input_periods(broken, prescaler, div)
    with pytest.raises(ValueError):
        divider.input_periods(clock, prescaler, div - 1e-6)


def test_empty_expectation_and_single_value_fail():
    with pytest.raises(ValueError):
        divider.count_errors([16], [])
    with pytest.raises(ValueError):
        divider.peak_to_peak([1e-12])
