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


# dithered mode

RECORD = Path(__file__).resolve().parent / "cases" / "mash" / "mode1_record.json"


def reference_dither(count, seed=0x5A5A5A):
    """The documented LFSR, written out on its own: 23 stages, x^23 + x^18 + 1, the bit
    leaving stage 22 is the dither."""
    stages = [(seed >> bit) & 1 for bit in range(23)]
    bits = []
    for _ in range(count):
        bits.append(stages[22])
        stages = [stages[22] ^ stages[17]] + stages[:22]
    return bits


def test_lfsr_is_the_documented_one():
    from model import mash
    assert mash.dither_bits(5000) == reference_dither(5000)


def test_lfsr_polynomial_is_primitive():
    # x^(2^23 - 1) = 1 modulo the polynomial, and no proper divisor of 2^23 - 1 (47 178481)
    # gets there first, so the sequence runs through every nonzero state
    poly = (1 << 23) | (1 << 18) | 1

    def times(a, b):
        result = 0
        while b:
            if b & 1:
                result ^= a
            b >>= 1
            a <<= 1
            if a >> 23 & 1:
                a ^= poly
        return result

    def power(exponent):
        result, base = 1, 2
        while exponent:
            if exponent & 1:
                result = times(result, base)
            base = times(base, base)
            exponent >>= 1
        return result

    period = (1 << 23) - 1
    assert period == 47 * 178481
    assert power(period) == 1
    assert power(period // 47) != 1
    assert power(period // 178481) != 1


def dithered_mean_error(module, frac, edges=100000, k_int=2):
    """Dither bits that the end states say were added, less those of the reference LFSR."""
    _, _, start = module.run(k_int, frac, 1, dither=True)
    _, offsets, end = module.run(k_int, frac, edges, start, dither=True)
    added = module.mean_identity(start, end, frac, edges, sum(offsets))
    return added - sum(reference_dither(edges))


@pytest.mark.parametrize("frac", [0x8000, 0x6000, 0x1000, 1, 0xFFFF, 39322])
def test_dithered_mean_is_exact(frac):
    from model import mash
    assert dithered_mean_error(mash, frac) == 0


def test_dithered_mean_fails_with_the_dither_held_at_zero(tmp_path):
    import planted

    module = planted.patched_module("model/mash.py", "mash_model_dither_zero.patch", tmp_path,
                                    "mash_copy")
    assert dithered_mean_error(module, 0x6000, edges=20000) != 0


def test_mode_one_equals_the_record_of_before():
    import hashlib
    import json

    record = json.loads(RECORD.read_text())
    assert len(record["words"]) == 6
    for word in record["words"]:
        words = k_sequence(word["k_int"], word["frac"], word["edges"])
        assert words[:len(word["first"])] == word["first"], word["name"]
        assert hashlib.sha256(bytes(words)).hexdigest() == word["sha256"], word["name"]


def test_dithered_sequence_differs_from_mode_one():
    plain = k_sequence(2, 0x6000, 4000)
    dithered = k_sequence(2, 0x6000, 4000, dither=True)
    assert plain != dithered
    assert sum(dithered[1:]) - sum(plain[:-1]) in range(-2, 3)


def test_mode_change_starts_each_mode_from_its_cleared_state():
    from model import mash

    # 2 to 1 with frac_en held: one clearing edge, then mode 1 as from reset
    _, _, state = run(2, 0x6000, 777, dither=True)
    assert state.acc1 & 3 or state.acc2 & 3 or state.lfsr != mash.LFSR_SEED
    after, _, _ = run(2, 0x6000, 301, state)
    assert after[0] == 2
    assert after[1:] == k_sequence(2, 0x6000, 300)

    # 1 to 2: one clearing edge with the seed reloaded, then mode 2 as from reset
    _, _, state = run(2, 0x6000, 555)
    after, _, _ = run(2, 0x6000, 301, state, dither=True)
    assert after[0] == 2
    assert after == k_sequence(2, 0x6000, 301, dither=True)


def test_integer_mode_reloads_the_seed():
    from model import mash
    _, _, state = run(2, 0x6000, 999, dither=True)
    _, _, cleared = run(2, 0x6000, 1, state, frac_en=False)
    assert cleared == State(k=2)
    assert cleared.lfsr == mash.LFSR_SEED
