"""Tests of the modulator reference."""

import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.mash import MODULUS, RESET, WIDE_MODULUS, State, k_sequence, ratio, run, step  # noqa: E402

FRACS = [1, 0x4000, 0x5A5B, 0x8000, 0xA5A5, 0xFFFF]


@pytest.mark.parametrize("frac", FRACS)
def test_mean_is_exact_over_one_period(frac):
    words, offsets, state = run(3, frac, MODULUS)
    assert Fraction(sum(offsets), MODULUS) == Fraction(frac, MODULUS)
    assert sum(words) == 3 * MODULUS + frac
    assert state.acc1 == 0


@pytest.mark.parametrize("frac", FRACS)
def test_offset_range(frac):
    _, offsets, _ = run(3, frac, MODULUS)
    assert min(offsets) >= -1
    assert max(offsets) <= 2


def test_offset_reaches_both_ends():
    _, offsets, _ = run(3, 0x5A5B, 4096)
    assert min(offsets) == -1
    assert max(offsets) == 2


def test_integer_mode_holds_word():
    state = State(acc1=0x1234, acc2=0xBEEF, carry2_last=1, k=2)
    words, offsets, final = run(4, 0x5A5B, 1000, state, frac_en=False)
    assert words == [4] * 1000
    assert offsets == [0] * 1000
    assert final == State(k=4)


def test_hand_sequence_half():
    # period 0, 1, 1, 0 worked through by hand
    assert k_sequence(2, 0x8000, 8) == [2, 3, 3, 2, 2, 3, 3, 2]


def test_hand_sequence_quarter():
    # acc1: 1/4 2/4 3/4 0, carries into acc2 at edges 2, 5 and 6
    _, offsets, _ = run(2, 0x4000, 8)
    assert offsets == [0, 0, 1, 0, 0, 1, 0, 0]


def test_zero_fraction_is_integer():
    assert k_sequence(5, 0, 100) == [5] * 100


def test_initial_state_is_used():
    _, _, middle = run(3, 0x5A5B, 37)
    tail = k_sequence(3, 0x5A5B, 50, middle)
    assert tail == k_sequence(3, 0x5A5B, 87)[37:]


def test_clamp_at_word_ends():
    low = k_sequence(0, 0x5A5B, 4096)
    high = k_sequence(7, 0x5A5B, 4096)
    assert min(low) == 0 and max(high) == 7
    assert max(low) == 2 and min(high) == 6


def test_step_matches_registered_output():
    state, m = step(RESET, 3, 0x8000)
    assert (state.k, m) == (3, 0)
    state, m = step(state, 3, 0x8000)
    assert (state.k, m) == (4, 1)


def test_ratio():
    assert ratio(4, 0) == 24
    assert ratio(1, 0x8000) == pytest.approx(19.0)


@pytest.mark.parametrize("k_int, frac", [(8, 0), (-1, 0), (3, MODULUS), (3, -1), (3, 1.5), (True, 0)])
def test_bad_input_fails(k_int, frac):
    with pytest.raises((ValueError, TypeError)):
        k_sequence(k_int, frac, 4)


def test_bad_state_fails():
    with pytest.raises(ValueError):
        run(3, 1, 4, State(acc1=WIDE_MODULUS))
    with pytest.raises(ValueError):
        run(3, 1, 4, State(carry2_last=2))
