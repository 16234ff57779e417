"""cocotb testbench of the qs_logic register block: reset values, writes and refused writes."""

import os

import cocotb
from cocotb.triggers import FallingEdge

from qs_logic_bench import (ACQUIRE, BIAS, COUNTS, FAILED, FRAC, FREQ, LOCKED, SEARCH, SETTLE,
                            SETTLING, STATUS, TRIM, TRIM_TARGET, Bench, DivClock, EarlyPlan,
                            fixed_period, value_of)

TRIM_TARGET_RESET = int(os.environ.get("QS_TRIM_TARGET_RESET", "0x3232"), 0)
SETTLE_RESET = int(os.environ.get("QS_SETTLE_RESET", "500"), 0)

REFUSED = [
    (FREQ, 0x0007),            # k = 7 in integer mode
    (FREQ, 0x0008),            # k_int 0 in fractional mode
    (FREQ, 0x000E),            # k_int 6 in fractional mode
    (FREQ, 0x000F),            # k_int 7 in fractional mode
    (FREQ, 0x0010),            # k_int 0 in dithered mode
    (FREQ, 0x0016),            # k_int 6 in dithered mode
    (FREQ, 0x001B),            # mode 3
    (6, 0x1234),               # unknown addresses
    (15, 0x0004),
    (STATUS, 0x0000),          # read-only registers
    (COUNTS, 0xFFFF),
    (TRIM_TARGET, 0x3200),     # zero target, either byte
    (TRIM_TARGET, 0x0032),
    (TRIM_TARGET, 0x0000),
    (SETTLE, 0x0000),          # zero wait
    (SETTLE, 0xF000),
]

READ_WRITE = [FREQ, FRAC, TRIM_TARGET, SETTLE]


def status_fields(status: int) -> dict[str, int]:
    return {"lock": status & 1, "loss": (status >> 1) & 1, "cal_error": (status >> 2) & 1,
            "refused": (status >> 3) & 1, "band": (status >> 4) & 7,
            "trim": (status >> 7) & 31, "state": status >> 12}


async def registers(bench: Bench) -> list[int]:
    return [await bench.read(addr) for addr in READ_WRITE]


async def new_bench(dut) -> Bench:
    # clk_div at the reference period keeps the phases of every run after a reset the same
    bench = Bench(dut, DivClock(fixed_period(4000), offset_ps=1300))
    await bench.start()
    return bench


@cocotb.test()
async def reset_values_and_writes(dut):
    """Registers read their reset values, take good writes and read unused bits as 0."""
    bench = await new_bench(dut)
    assert value_of(dut.pd) == 0
    assert await registers(bench) == [0x0004, 0x0000, TRIM_TARGET_RESET, SETTLE_RESET]
    assert await bench.read(COUNTS) == 0
    for addr in range(6, 16):
        assert await bench.read(addr) == 0, f"address {addr}"
    status = status_fields(await bench.read(STATUS))
    assert status == {"lock": 0, "loss": 0, "cal_error": 0, "refused": 0, "band": 4, "trim": 16,
                      "state": BIAS}

    # pd only while reset is asserted or synchronised
    dut.rst_n.value = 0
    await FallingEdge(dut.clk_ref)
    assert (value_of(dut.pd), value_of(dut.preset), value_of(dut.en)) == (1, 1, 0)
    await bench.reset()

    writes = [
        (FREQ, 0x0006, 0x0006),
        (FREQ, 0xFFE1, 0x0001),    # bits 15:5 ignored and read 0
        (FREQ, 0x0009, 0x0009),    # fractional k_int 1
        (FREQ, 0x000D, 0x000D),    # fractional k_int 5
        (FREQ, 0x0011, 0x0011),    # dithered k_int 1
        (FREQ, 0xFFF5, 0x0015),    # dithered k_int 5
        (FRAC, 0xBEEF, 0xBEEF),    # FRAC checked against the stored dithered word
        (FRAC, 0x0000, 0x0000),
        (TRIM_TARGET, 0x2A40, 0x2A40),
        (TRIM_TARGET, 0x0101, 0x0101),
        (SETTLE, 0xF123, 0x0123),
        (SETTLE, 0x0FFF, 0x0FFF),
    ]
    for addr, data, readback in writes:
        await bench.write(addr, data)
        assert await bench.read(addr) == readback, f"address {addr}, {data:#06x}"
        assert status_fields(await bench.read(STATUS))["refused"] == 0


@cocotb.test()
async def refused_writes_change_nothing(dut):
    """Each refused write sets the refused bit and leaves registers and the run as they were."""
    bench = await new_bench(dut)
    await bench.write(SETTLE, 40)
    baseline = await registers(bench)
    for addr, data in REFUSED:
        await bench.write(addr, data)
        assert status_fields(await bench.read(STATUS))["refused"] == 1, f"{addr}, {data:#06x}"
        assert await registers(bench) == baseline, f"{addr}, {data:#06x}"

    # sticky until the next accepted write, which need not change anything
    await bench.cycles(3)
    assert status_fields(await bench.read(STATUS))["refused"] == 1
    await bench.write(TRIM_TARGET, baseline[2])
    assert status_fields(await bench.read(STATUS))["refused"] == 0

    # the same run with and without refused writes in every state on the way to lock
    clean = await trace_run(bench, [])
    states = [sample[1] for sample in clean[0]]
    assert LOCKED in states
    moments = [clean[0][states.index(state)][0] + 2
               for state in (BIAS, SEARCH, SETTLING, TRIM, ACQUIRE, LOCKED)]
    writes = [(moment, REFUSED[index]) for index, moment in enumerate(moments)]
    writes += [(moments[3] + 10 + 3 * index, write) for index, write in enumerate(REFUSED)]
    disturbed = await trace_run(bench, writes)
    assert disturbed[0] == clean[0]
    assert disturbed[1] == clean[1]


async def trace_run(bench: Bench, writes: list) -> tuple[list, list]:
    """Reset, shorten the wait, apply (cycle, (addr, data)) writes, record to cycle 1500."""
    await bench.reset()
    await bench.write(SETTLE, 40)
    for cycle, (addr, data) in sorted(writes):
        await bench.until(lambda b, c=cycle: b.cycle >= c, 2000, f"cycle {cycle}")
        await bench.write(addr, data)
    await bench.until(lambda b: b.cycle >= 1500, 2000, "cycle 1500")
    samples = [(sample.cycle, *sample.controls()) for sample in bench.samples
               if sample.cycle < 1500]
    words = [word for word in bench.div_words if word[0] < 1500]
    return samples, words


@cocotb.test()
async def write_restarts_band_search(dut):
    """An accepted FREQ or FRAC write sends the sequence back to band search from any state."""
    bench = await new_bench(dut)

    # state, cycles into it, write
    cases = [(SETTLING, 10, FREQ, 0x0003), (TRIM, 70, FRAC, 0x1234), (ACQUIRE, 70, FREQ, 0x000B),
             (LOCKED, 70, FREQ, 0x0004), (SEARCH, 150, FREQ, 0x0002)]
    for state, delay, addr, data in cases:
        await bench.reset()
        await bench.write(SETTLE, 40)
        await bench.until_state(state, 3000)
        await bench.cycles(delay)
        assert bench.state_now() == state
        await bench.write(addr, data)
        await check_restarted(bench, bench.cycle, f"write during state {state}")

    # from cal_error, which a refused write leaves alone
    bench.plan = EarlyPlan([None, None])
    await bench.reset()
    await bench.write(SETTLE, 40)
    await bench.until_state(FAILED, 3000)
    await bench.write(FREQ, 0x0010)
    await bench.cycles(20)
    assert bench.state_now() == FAILED and value_of(bench.dut.cal_error) == 1
    bench.plan = EarlyPlan()
    await bench.write(FREQ, 0x0004)
    await check_restarted(bench, bench.cycle, "write after cal_error")
    assert status_fields(await bench.read(STATUS))["cal_error"] == 0


async def check_restarted(bench: Bench, restart: int, what: str) -> None:
    dut = bench.dut
    assert bench.state_now() == SEARCH, what
    await bench.cycles(2)
    assert (value_of(dut.band), value_of(dut.trim), value_of(dut.en), value_of(dut.preset),
            value_of(dut.lock), value_of(dut.cal_error)) == (4, 16, 0, 1, 0, 0), what
    status = status_fields(await bench.read(STATUS))
    assert (status["refused"], status["loss"]) == (0, 0), what
    await bench.cycles(8)
    assert bench.k_now() == 0, what

    # a full first step of the search follows, and the run goes on to lock
    settle = await bench.until_state(SETTLING, 1000)
    assert settle - restart >= 1 + 48 + 64 + 2 * (4 + 64), what
    await bench.until(lambda b: value_of(b.dut.lock) == 1, 2000, f"lock after {what}")


@cocotb.test()
async def other_writes_do_not_restart(dut):
    """Writes to TRIM_TARGET and SETTLE, and a FREQ write in the bias wait, restart nothing."""
    bench = await new_bench(dut)
    await bench.write(FREQ, 0x0003)
    search = await bench.until_state(SEARCH, 100)
    assert search == 3 + 50, search

    await bench.write(SETTLE, 30)
    settle = await bench.until_state(SETTLING, 1000)
    await bench.write(TRIM_TARGET, 0x3030)
    await bench.write(SETTLE, 77)
    trim = await bench.until_state(TRIM, 1000)
    assert trim - settle == 77

    locked = await bench.until_state(LOCKED, 2000)
    await bench.write(TRIM_TARGET, 0x3232)
    await bench.write(SETTLE, 50)
    await bench.cycles(50)
    assert bench.entries(SEARCH) == [search]
    assert bench.state_now() == LOCKED and locked > trim


def divider_word(dut) -> tuple[int, int, int, int]:
    """The word the divider domain runs: k_int, frac, frac_en and dither."""
    divider = dut.divider
    return (value_of(divider.run_k), value_of(divider.run_frac), value_of(divider.run_frac_en),
            value_of(divider.run_dither))


@cocotb.test()
async def dithered_mode_reaches_the_modulator(dut):
    """Mode 2 reads back, is refused with k_int out of range or as mode 3, and reaches the
    modulator only with the fractional word of acquire."""
    bench = await new_bench(dut)
    await bench.write(SETTLE, 40)
    await bench.write(FRAC, 0x999A)
    await bench.write(FREQ, 0x0012)
    assert await bench.read(FREQ) == 0x0012
    assert status_fields(await bench.read(STATUS))["refused"] == 0
    assert (value_of(dut.regs.fractional), value_of(dut.regs.dither)) == (1, 1)

    # the integer words of band search and trim carry no dither
    words = set()
    while bench.state_now() != ACQUIRE:
        await bench.cycles(1)
        words.add(divider_word(dut))
        assert bench.cycle < 3000, "no acquire"
    assert words <= {(0, 0, 0, 0), (3, 0, 0, 0)}, words
    await bench.until_state(LOCKED, 2000)
    assert divider_word(dut) == (2, 0x999A, 1, 1)

    # refused words leave the register and the run alone
    for data in (0x001A, 0x0010, 0x0016):
        await bench.write(FREQ, data)
        assert status_fields(await bench.read(STATUS))["refused"] == 1, f"{data:#06x}"
        assert await bench.read(FREQ) == 0x0012, f"{data:#06x}"
        assert bench.state_now() == LOCKED and divider_word(dut) == (2, 0x999A, 1, 1)

    # FRAC is taken with mode 2 stored, and mode 1 then runs without dither
    await bench.write(FRAC, 0x4000)
    assert status_fields(await bench.read(STATUS))["refused"] == 0
    assert bench.state_now() == SEARCH
    await bench.until_state(LOCKED, 3000)
    assert divider_word(dut) == (2, 0x4000, 1, 1)
    await bench.write(FREQ, 0x000A)
    assert await bench.read(FREQ) == 0x000A
    assert (value_of(dut.regs.fractional), value_of(dut.regs.dither)) == (1, 0)
    await bench.until_state(LOCKED, 3000)
    assert divider_word(dut) == (2, 0x4000, 1, 0)
