"""cocotb testbench of qs_mash against the Python reference."""

import hashlib
import json
import random
from fractions import Fraction
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model.mash import MODULUS, RESET, State, run, step

PERIOD_NS = 2
LONG_FRAC = 0x9E37

# words of the committed mode 1 record, each also run in the dithered mode
RECORD = json.loads((Path(__file__).resolve().parents[1] / "cases" / "mash"
                     / "mode1_record.json").read_text())["words"]
LONG_EDGES = 100000
LEG_EDGES = 2500
MEAN_EDGES = 12000
MEAN_FROM = 4001

# dithered mode: x^23 + x^18 + 1 from its seed, with 18-bit accumulators and the word two bits up
LFSR_SEED = 0x5A5A5A
WIDE_MODULUS = 1 << 18
WORD_SHIFT = 2


def read_word(dut) -> int:
    value = dut.k.value
    assert value.is_resolvable, f"k = {value} is not a known value"
    return value.to_unsigned()


def drive(dut, k_int: int, frac: int, frac_en: bool, dither: bool = False) -> None:
    dut.k_int.value = k_int
    dut.frac.value = frac
    dut.frac_en.value = int(frac_en)
    dut.dither.value = int(dither)


async def start(dut, k_int: int = 0, frac: int = 0, frac_en: bool = False,
                dither: bool = False) -> State:
    """Start the clock, pulse the reset and stop just after release."""
    drive(dut, k_int, frac, frac_en, dither)
    dut.rst_n.value = 0
    await Timer(PERIOD_NS / 4, unit="ns")
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    for _ in range(3):
        await FallingEdge(dut.clk)
        assert read_word(dut) == 0
    dut.rst_n.value = 1
    return RESET


async def compare(dut, state: State, count: int, k_int: int, frac: int, frac_en: bool,
                  dither: bool = False) -> tuple[State, list[int]]:
    """Hold the inputs for `count` edges, checking k against the model after each."""
    drive(dut, k_int, frac, frac_en, dither)
    expected, _, state = run(k_int, frac, count, state, frac_en, dither)
    for edge, want in enumerate(expected):
        await FallingEdge(dut.clk)
        word = read_word(dut)
        assert word == want, f"edge {edge}: k = {word}, model {want}"
    return state, expected


def register(dut, name: str) -> int:
    value = getattr(dut, name).value
    assert value.is_resolvable, f"{name} = {value} is not a known value"
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def dither_ones(first: int, last: int) -> int:
    """Ones among dither bits first..last-1 after a reload, from the polynomial itself."""
    state, ones = LFSR_SEED, 0
    for index in range(last):
        bit = (state >> 22) & 1
        state = ((state << 1) | (bit ^ ((state >> 17) & 1))) & ((1 << 23) - 1)
        if index >= first:
            ones += bit
    return ones


@cocotb.test()
async def reset_gives_known_word(dut):
    drive(dut, 5, 0x1234, True)
    dut.rst_n.value = 1
    await Timer(1, unit="ns")

    # asynchronous clear with no clock running
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert read_word(dut) == 0

    state = await start(dut, 5, 0x1234, True)
    state, _ = await compare(dut, state, 200, 5, 0x1234, True)

    # reset in the middle of a divide cycle, away from any edge
    await Timer(PERIOD_NS / 4, unit="ns")
    dut.rst_n.value = 0
    await Timer(PERIOD_NS / 8, unit="ns")
    assert read_word(dut) == 0
    await FallingEdge(dut.clk)
    assert read_word(dut) == 0
    dut.rst_n.value = 1
    await compare(dut, RESET, 200, 5, 0x1234, True)


@cocotb.test()
async def integer_mode_holds_word(dut):
    state = await start(dut)
    for k_int in range(8):
        state, words = await compare(dut, state, 64, k_int, 0xA5A5, False)
        assert words == [k_int] * 64

    # new word on every edge
    generator = random.Random(7)
    for _ in range(256):
        k_int = generator.randrange(8)
        state, words = await compare(dut, state, 1, k_int, generator.randrange(MODULUS), False)
        assert words == [k_int]


@cocotb.test()
async def fractional_mean_is_exact(dut):
    k_int = 3
    state = await start(dut, k_int, LONG_FRAC, True)
    state, words = await compare(dut, state, MODULUS, k_int, LONG_FRAC, True)
    offsets = [word - k_int for word in words]
    assert Fraction(sum(offsets), MODULUS) == Fraction(LONG_FRAC, MODULUS)
    assert min(offsets) == -1 and max(offsets) == 2


@cocotb.test()
async def word_ends_and_mode_changes(dut):
    state = await start(dut)
    for dither in (False, True):
        for k_int, frac in [(1, 0xFFFF), (5, 0x0001), (0, 0x5A5B), (7, 0x5A5B), (2, 0x8000)]:
            state, words = await compare(dut, state, 512, k_int, frac, True, dither)
            assert max(0, k_int - 1) <= min(words) and max(words) <= min(7, k_int + 2)
            state, words = await compare(dut, state, 3, k_int, frac, False, dither)
            assert words == [k_int] * 3

    # random inputs on every edge, the mode changing now and then
    generator = random.Random(11)
    dither = False
    for _ in range(4000):
        dither ^= generator.random() < 0.05
        state, _ = await compare(dut, state, 1, generator.randrange(8), generator.randrange(MODULUS),
                                 generator.random() < 0.8, dither)


@cocotb.test()
async def plain_mode_matches_record(dut):
    for word in RECORD:
        k_int, frac = word["k_int"], word["frac"]
        state = await start(dut, k_int, frac, True)
        _, words = await compare(dut, state, LONG_EDGES, k_int, frac, True)
        assert word["edges"] == LONG_EDGES
        digest = hashlib.sha256(bytes(words)).hexdigest()
        assert digest == word["sha256"], f"{word['name']}: mode 1 differs from its record"


@cocotb.test()
async def dithered_mode_matches_model(dut):
    for word in RECORD:
        k_int, frac = word["k_int"], word["frac"]
        state = await start(dut, k_int, frac, True, True)
        _, words = await compare(dut, state, LONG_EDGES, k_int, frac, True, True)
        assert words[0] == k_int, f"{word['name']}: the change of mode did not clear"
        plain = [k_int] + k_sequence_of(word, LONG_EDGES - 1)
        assert words != plain, f"{word['name']}: the dithered mode runs the plain sequence"


def k_sequence_of(word: dict, count: int) -> list[int]:
    return run(word["k_int"], word["frac"], count)[0]


@cocotb.test()
async def mode_changes_restart_the_sequence(dut):
    """Integer mode, then modes 2, 1 and 2 with frac_en held, each leg against the model."""
    for word in RECORD:
        k_int, frac = word["k_int"], word["frac"]
        state = await start(dut)
        state, _ = await compare(dut, state, 16, k_int, frac, False)
        state, first = await compare(dut, state, LEG_EDGES, k_int, frac, True, True)
        state, plain = await compare(dut, state, LEG_EDGES, k_int, frac, True, False)
        state, second = await compare(dut, state, LEG_EDGES, k_int, frac, True, True)

        # each change clears for one edge, and the mode then runs as from reset
        assert plain[1:65] == word["first"], f"{word['name']}: mode 1 after mode 2"
        assert second == first, f"{word['name']}: mode 2 after mode 1"


@cocotb.test()
async def dithered_mean_identity(dut):
    """Carries of the first accumulator against the word and the dither, over edges with no
    clear between, from the RTL's own registers and the LFSR polynomial:

        2^18 (sum m - c2_end + c2_start) = acc1_start - acc1_end + edges (frac << 2) + sum d
    """
    for word in RECORD:
        k_int, frac = word["k_int"], word["frac"]
        await start(dut, k_int, frac, True, True)

        # the first edge clears, because reset leaves mode 1
        words, states = [], {}
        for edge in range(1, MEAN_EDGES + 1):
            await FallingEdge(dut.clk)
            words.append(read_word(dut))
            if edge in (1, MEAN_FROM, MEAN_EDGES):
                states[edge] = (register(dut, "acc1"), register(dut, "carry2_last"))
        assert states[1] == (0, 0), f"{word['name']}: no clear on the change of mode"

        for first in (1, MEAN_FROM):
            edges = MEAN_EDGES - first
            offsets = sum(words[first:]) - edges * k_int
            (acc1_start, carry_start), (acc1_end, carry_end) = states[first], states[MEAN_EDGES]
            ones = dither_ones(first - 1, MEAN_EDGES - 1)
            left = WIDE_MODULUS * (offsets - carry_end + carry_start)
            right = acc1_start - acc1_end + edges * (frac << WORD_SHIFT) + ones
            assert ones > 0
            assert left == right, (f"{word['name']}, edges {first + 1} to {MEAN_EDGES}: mean "
                                   f"identity off by {left - right} ({ones} dither ones)")
