"""cocotb testbench of qs_mash against the Python reference."""

import random
from fractions import Fraction

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model.mash import MODULUS, RESET, State, step

PERIOD_NS = 2
LONG_FRAC = 0x9E37


def read_word(dut) -> int:
    value = dut.k.value
    assert value.is_resolvable, f"k = {value} is not a known value"
    return value.to_unsigned()


def drive(dut, k_int: int, frac: int, frac_en: bool) -> None:
    dut.k_int.value = k_int
    dut.frac.value = frac
    dut.frac_en.value = int(frac_en)


async def start(dut, k_int: int = 0, frac: int = 0, frac_en: bool = False) -> State:
    """Start the clock, pulse the reset and stop just after release."""
    drive(dut, k_int, frac, frac_en)
    dut.rst_n.value = 0
    await Timer(PERIOD_NS / 4, unit="ns")
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    for _ in range(3):
        await FallingEdge(dut.clk)
        assert read_word(dut) == 0
    dut.rst_n.value = 1
    return RESET


async def compare(dut, state: State, count: int, k_int: int, frac: int,
                  frac_en: bool) -> tuple[State, list[int]]:
    """Hold the inputs for `count` edges, checking k against the model after each."""
    drive(dut, k_int, frac, frac_en)
    words = []
    for edge in range(count):
        await FallingEdge(dut.clk)
        state, _ = step(state, k_int, frac, frac_en)
        word = read_word(dut)
        assert word == state.k, f"edge {edge}: k = {word}, model {state.k}"
        words.append(word)
    return state, words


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
    for k_int, frac in [(1, 0xFFFF), (5, 0x0001), (0, 0x5A5B), (7, 0x5A5B), (2, 0x8000)]:
        state, words = await compare(dut, state, 512, k_int, frac, True)
        assert max(0, k_int - 1) <= min(words) and max(words) <= min(7, k_int + 2)
        state, words = await compare(dut, state, 3, k_int, frac, False)
        assert words == [k_int] * 3

    # random inputs on every edge
    generator = random.Random(11)
    for _ in range(4000):
        state, _ = await compare(dut, state, 1, generator.randrange(8), generator.randrange(MODULUS),
                                 generator.random() < 0.8)
