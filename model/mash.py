"""Bit-exact reference of the qs_mash modulator."""

from __future__ import annotations

from dataclasses import dataclass

BITS = 16
MODULUS = 1 << BITS
WORD_MAX = 7


@dataclass(frozen=True)
class State:
    """Register contents between two divider edges (all zero after reset)."""

    acc1: int = 0
    acc2: int = 0
    carry2_last: int = 0
    k: int = 0


RESET = State()


def _check(name: str, value: int, low: int, high: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an int, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")


def step(state: State, k_int: int, frac: int, frac_en: bool = True) -> tuple[State, int]:
    """One rising divider edge. Returns the new state and m (0 in integer mode)."""
    _check("k_int", k_int, 0, WORD_MAX)
    _check("frac", frac, 0, MODULUS - 1)

    if not frac_en:
        return State(k=k_int), 0

    sum1 = state.acc1 + frac
    carry1, sum1 = sum1 >> BITS, sum1 & (MODULUS - 1)
    sum2 = state.acc2 + sum1
    carry2, sum2 = sum2 >> BITS, sum2 & (MODULUS - 1)
    m = carry1 + carry2 - state.carry2_last

    # same clamp as the RTL, inactive for k_int of 1 to 5
    k = min(max(k_int + m, 0), WORD_MAX)
    return State(acc1=sum1, acc2=sum2, carry2_last=carry2, k=k), m


def run(k_int: int, frac: int, length: int, state: State = RESET,
        frac_en: bool = True) -> tuple[list[int], list[int], State]:
    """k after each of `length` edges, the offsets m, and the final state."""
    _check("length", length, 0, 1 << 40)
    _check("acc1", state.acc1, 0, MODULUS - 1)
    _check("acc2", state.acc2, 0, MODULUS - 1)
    _check("carry2_last", state.carry2_last, 0, 1)
    _check("k", state.k, 0, WORD_MAX)

    words, offsets = [], []
    for _ in range(length):
        state, m = step(state, k_int, frac, frac_en)
        words.append(state.k)
        offsets.append(m)
    return words, offsets, state


def k_sequence(k_int: int, frac: int, length: int, state: State = RESET,
               frac_en: bool = True) -> list[int]:
    """The registered word k seen after each of `length` divider edges."""
    return run(k_int, frac, length, state, frac_en)[0]


def ratio(k_int: int, frac: int) -> float:
    """Mean divide ratio N = 16 + 2 (k_int + frac / 65536)."""
    _check("k_int", k_int, 0, WORD_MAX)
    _check("frac", frac, 0, MODULUS - 1)
    return 16 + 2 * (k_int + frac / MODULUS)
