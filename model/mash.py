"""Bit-exact reference of the qs_mash modulator, in both fractional modes.

Mode 1 (plain) is the MASH 1-1 of the specification. Mode 2 (dithered) adds one LSB, taken
from a maximal-length LFSR, to the first accumulator on every edge. Both accumulators are
EXTRA bits wider than the 16-bit word, which enters shifted up by EXTRA, so the word keeps its
step of fref / 32768 (7.63 kHz at 250 MHz) and the dither's mean adds half a wide LSB:

    N = 16 + 2 (k_int + frac / 2^16 + p / 2^(16 + EXTRA)),  p = the share of ones in the dither

With EXTRA = 2 and p = 1/2 over the LFSR's period the offset is fref / 2^18 = 954 Hz at
250 MHz. In mode 1 the EXTRA low bits stay zero and the carries are those of a 16-bit MASH.

Two extra bits, not four: at four the dither moves the 16-bit part of the first accumulator
so slowly that the old line of 3/8 comes back as a wandering skirt (the largest bin of its
32768-cycle records from three start points lies between -37.9 and -40.6 dBc at tt, against
-42.7 to -44.4 dBc with two).
"""

from __future__ import annotations

from dataclasses import dataclass

BITS = 16
MODULUS = 1 << BITS
EXTRA = 2
WIDE_BITS = BITS + EXTRA
WIDE_MODULUS = 1 << WIDE_BITS
WORD_MAX = 7

# LFSR: Fibonacci, 23 stages, x^23 + x^18 + 1 (primitive, period 2^23 - 1 = 8388607 edges).
# Each edge shifts the state up by one with the feedback s[22] ^ s[17] into s[0], and the bit
# added to the first accumulator is s[22] before the shift.
LFSR_BITS = 23
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x5A5A5A
LFSR_PERIOD = (1 << LFSR_BITS) - 1
LFSR_MASK = (1 << LFSR_BITS) - 1


@dataclass(frozen=True)
class State:
    """Register contents between two divider edges (all zero, the LFSR at its seed, after
    reset). acc1 and acc2 are the wide accumulators; dithered is the mode that they run."""

    acc1: int = 0
    acc2: int = 0
    carry2_last: int = 0
    k: int = 0
    lfsr: int = LFSR_SEED
    dithered: bool = False


RESET = State()


def _check(name: str, value: int, low: int, high: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an int, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")


def lfsr_step(lfsr: int) -> tuple[int, int]:
    """One LFSR shift. Returns the new state and the dither bit (s[22] before the shift)."""
    bit = (lfsr >> LFSR_TAPS[0]) & 1
    feedback = bit ^ ((lfsr >> LFSR_TAPS[1]) & 1)
    return ((lfsr << 1) | feedback) & LFSR_MASK, bit


def dither_bits(count: int, lfsr: int = LFSR_SEED) -> list[int]:
    """The first `count` dither bits from an LFSR state."""
    bits = []
    for _ in range(count):
        lfsr, bit = lfsr_step(lfsr)
        bits.append(bit)
    return bits


def step(state: State, k_int: int, frac: int, frac_en: bool = True,
         dither: bool = False) -> tuple[State, int]:
    """One rising divider edge. Returns the new state and m (0 in integer mode).

    Integer mode, and the first edge after any change between modes 1 and 2 with frac_en held,
    clears both accumulators and carry2_last, reloads the LFSR's seed, takes the mode and
    registers k = k_int. A word that turns on fractional mode comes with its mode, so it starts
    from the cleared state at once.
    """
    _check("k_int", k_int, 0, WORD_MAX)
    _check("frac", frac, 0, MODULUS - 1)
    dither = bool(dither)

    if not frac_en or dither != state.dithered:
        return State(k=k_int, dithered=dither), 0

    lfsr, bit = (lfsr_step(state.lfsr) if dither else (state.lfsr, 0))
    sum1 = state.acc1 + (frac << EXTRA) + bit
    carry1, sum1 = sum1 >> WIDE_BITS, sum1 & (WIDE_MODULUS - 1)
    sum2 = state.acc2 + sum1
    carry2, sum2 = sum2 >> WIDE_BITS, sum2 & (WIDE_MODULUS - 1)
    m = carry1 + carry2 - state.carry2_last

    # same clamp as the RTL, inactive for k_int of 1 to 5
    k = min(max(k_int + m, 0), WORD_MAX)
    return State(acc1=sum1, acc2=sum2, carry2_last=carry2, k=k, lfsr=lfsr,
                 dithered=dither), m


def run(k_int: int, frac: int, length: int, state: State = RESET,
        frac_en: bool = True, dither: bool = False) -> tuple[list[int], list[int], State]:
    """k after each of `length` edges, the offsets m, and the final state."""
    _check("length", length, 0, 1 << 40)
    _check("acc1", state.acc1, 0, WIDE_MODULUS - 1)
    _check("acc2", state.acc2, 0, WIDE_MODULUS - 1)
    _check("carry2_last", state.carry2_last, 0, 1)
    _check("k", state.k, 0, WORD_MAX)
    _check("lfsr", state.lfsr, 1, LFSR_MASK)

    words, offsets = [], []
    for _ in range(length):
        state, m = step(state, k_int, frac, frac_en, dither)
        words.append(state.k)
        offsets.append(m)
    return words, offsets, state


def k_sequence(k_int: int, frac: int, length: int, state: State = RESET,
               frac_en: bool = True, dither: bool = False) -> list[int]:
    """The registered word k seen after each of `length` divider edges."""
    return run(k_int, frac, length, state, frac_en, dither)[0]


def ratio(k_int: int, frac: int) -> float:
    """Mean divide ratio N = 16 + 2 (k_int + frac / 65536) of mode 1."""
    _check("k_int", k_int, 0, WORD_MAX)
    _check("frac", frac, 0, MODULUS - 1)
    return 16 + 2 * (k_int + frac / MODULUS)


def dither_offset_hz(fref_hz: float) -> float:
    """Output frequency that the dither's mean (half a wide LSB) adds in mode 2."""
    return 2 * fref_hz * 0.5 / WIDE_MODULUS


def mean_identity(state0: State, state1: State, frac: int, edges: int,
                  offset_sum: int) -> int:
    """The number of dither bits that edges of fractional mode (no clear between) must have
    added, from the sum of the offsets m and the end states:

        2^W (sum m - c2_end + c2_start) = acc1_start - acc1_end + edges (frac << EXTRA) + sum d
    """
    return (WIDE_MODULUS * (offset_sum - state1.carry2_last + state0.carry2_last)
            - state0.acc1 + state1.acc1 - edges * (frac << EXTRA))
