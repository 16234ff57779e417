"""cocotb testbench of lock, loss of lock, the lock time-out and the retry of qs_logic."""

import random

import cocotb

from qs_logic_bench import (ACQUIRE, FAILED, FREQ, LOCKED, SEARCH, SETTLE, SETTLING, STATUS, TRIM,
                            Bench, DivClock, EarlyPlan, fixed_period, value_of)

# 256 steady cycles from the switch, then the sequencer's lock register
LOCK_CYCLES = 256 + 1
LOCK_TIMEOUT = 750


def status_loss(status: int) -> int:
    return (status >> 1) & 1


async def run_to(bench: Bench, state: int, limit: int = 3000) -> int:
    await bench.reset()
    await bench.write(SETTLE, 40)
    return await bench.until_state(state, limit)


def lock_value(bench: Bench) -> int:
    return value_of(bench.dut.lock)


@cocotb.test()
async def lock_after_steady_count(dut):
    """Lock comes 256 cycles after the switch when every cycle has one divider edge."""
    bench = Bench(dut, DivClock(fixed_period(4000)))
    await bench.start()

    # aligned, offset, and with the divider edge wandering +-1.5 ns around its place
    generator = random.Random(5)
    clocks = [DivClock(fixed_period(4000), 0), DivClock(fixed_period(4000), 2900),
              DivClock(fixed_period(4000), 0, lambda: generator.uniform(-1500, 1500), 800)]
    for div in clocks:
        await bench.use_div(div)
        switch = await run_to(bench, ACQUIRE)
        locked = await bench.until(lock_value, 400, "lock")
        assert locked - switch == LOCK_CYCLES
        assert bench.state_now() == LOCKED

        # and holds
        await bench.cycles(3000)
        assert lock_value(bench) == 1 and len(bench.entries(SEARCH)) == 1
        assert status_loss(await bench.read(STATUS)) == 0


@cocotb.test()
async def lock_after_slips(dut):
    """Slips while acquiring restart the 256-cycle run but are not a loss of lock."""
    div = DivClock(fixed_period(4000), 1000)
    bench = Bench(dut, div)
    await bench.start()
    switch = await run_to(bench, ACQUIRE)
    for _ in range(4):
        await bench.cycles(60)
        div.skip = 1
    await bench.cycles(2)
    last_slip = bench.cycle
    locked = await bench.until(lock_value, 750, "lock")
    assert locked - last_slip >= LOCK_CYCLES - 2 and locked - switch < LOCK_TIMEOUT
    await bench.cycles(2000)
    assert lock_value(bench) == 1
    assert status_loss(await bench.read(STATUS)) == 0


@cocotb.test()
async def no_lock_when_off(dut):
    """A divider 0.5 % or 1.25 % slow never locks, retries once after 750 cycles, then fails."""
    bench = Bench(dut, DivClock(fixed_period(4000)))
    await bench.start()
    for period in (4020, 4050):
        await bench.use_div(DivClock(fixed_period(period), 0))
        await run_to(bench, FAILED, 6000)
        acquires = bench.entries(ACQUIRE)
        searches = bench.entries(SEARCH)
        assert len(acquires) == 2 and len(searches) == 2, (acquires, searches)
        assert searches[1] - acquires[0] == LOCK_TIMEOUT
        assert bench.entries(FAILED)[0] - acquires[1] == LOCK_TIMEOUT
        assert all(sample.lock == 0 for sample in bench.samples)
        assert value_of(dut.cal_error) == 1
        assert status_loss(await bench.read(STATUS)) == 0

        # cal_error holds
        await bench.cycles(500)
        assert bench.state_now() == FAILED and value_of(dut.cal_error) == 1


@cocotb.test()
async def loss_of_lock(dut):
    """A 0.1 % error after lock drops lock within 2000 cycles; 0.05 % takes longer."""
    div = DivClock(fixed_period(4000), 0)
    bench = Bench(dut, div)
    await bench.start()

    await run_to(bench, LOCKED)
    await bench.cycles(100)
    div.period_ps = fixed_period(4004)
    change = bench.cycle
    lost = await bench.until(lambda b: lock_value(b) == 0, 2000, "loss of lock")
    assert 1000 < lost - change <= 2000, lost - change
    await bench.cycles(2)
    assert bench.state_now() == SEARCH
    assert status_loss(await bench.read(STATUS)) == 1

    # two counts are needed: a drift of one is not a loss
    div = DivClock(fixed_period(4000), 0)
    await bench.use_div(div)
    await run_to(bench, LOCKED)
    div.period_ps = fixed_period(4002)
    await bench.cycles(2500)
    assert lock_value(bench) == 1 and bench.state_now() == LOCKED


@cocotb.test()
async def retry_once(dut):
    """A loss of lock retries once, a second failure raises cal_error, and a write clears the count."""
    div = DivClock(fixed_period(4000), 0)
    bench = Bench(dut, div)
    await bench.start()

    # loss, lock again on the retry, loss again
    await run_to(bench, LOCKED)
    div.period_ps = fixed_period(4020)
    await bench.until_state(SEARCH, 1000)
    div.period_ps = fixed_period(4000)
    await bench.until_state(LOCKED, 3000)
    div.period_ps = fixed_period(4020)
    failed = await bench.until_state(FAILED, 1000)
    assert value_of(dut.cal_error) == 1 and lock_value(bench) == 0
    assert status_loss(await bench.read(STATUS)) == 1
    assert len(bench.entries(SEARCH)) == 2
    await bench.cycles(100)
    assert bench.entries(FAILED) == [failed]

    # after a retry, a FREQ write restarts with the retry available again
    div.period_ps = fixed_period(4000)
    await run_to(bench, LOCKED)
    div.period_ps = fixed_period(4020)
    await bench.until_state(SEARCH, 1000)
    await bench.write(FREQ, 0x0004)
    await bench.until_state(ACQUIRE, 3000)
    retry = await bench.until_state(SEARCH, 1000)
    assert value_of(dut.cal_error) == 0
    assert bench.entries(ACQUIRE)[-1] + LOCK_TIMEOUT == retry
    await bench.until_state(FAILED, 3000)


@cocotb.test()
async def dead_ring_ends_in_cal_error(dut):
    """With no divider edges at all the sequence still ends, in cal_error, and never locks."""
    div = DivClock(fixed_period(4000), 0)
    bench = Bench(dut, div)
    await bench.start()
    div.skip = 10**9

    # a late divider shows early low, which lengthening probes take as their own sign
    bench.plan = EarlyPlan([None] * 4)
    await run_to(bench, FAILED, 6000)
    assert bench.entries(TRIM) and not bench.entries(ACQUIRE)

    # the trim ratio never reaches the divider, so the settle wait runs to the timer's end
    assert bench.entries(TRIM)[0] - bench.entries(SETTLING)[0] == 4096
    assert all(sample.lock == 0 for sample in bench.samples)
    assert value_of(dut.cal_error) == 1
