"""cocotb testbench of the trim probes, their counts and the code arithmetic of qs_logic."""

import os

import cocotb

from qs_logic_bench import (ACQUIRE, COUNTS, EARLY_LATENCY, FAILED, FREQ, SETTLE, TRIM,
                            TRIM_TARGET, Bench, DivClock, EarlyPlan, fixed_period, value_of)

FIXED_UNITS = int(os.environ.get("QS_FIXED_UNITS", "16"))
SPACING = 150


def rounded(numerator: int, denominator: int) -> int:
    """Nearest integer, halves rounded up."""
    return (2 * numerator + denominator) // (2 * denominator)


def expected_codes(target: int, first: int, second: int) -> tuple[int, int | None]:
    code1 = rounded((FIXED_UNITS + 16) * first, target) - FIXED_UNITS
    if not 1 <= code1 <= 30:
        return code1, None
    raw = rounded((FIXED_UNITS + code1) * second, target) - FIXED_UNITS
    return code1, min(max(raw, code1 - 1), code1 + 1)


def turns(total: int) -> list[int]:
    """Two unequal stand-in answers whose counts add up to total."""
    first = total // 2 - 4
    return [first - EARLY_LATENCY, total - first - EARLY_LATENCY]


async def calibrate(bench: Bench, freq: int, target: int, answers: list, settle: int = 20,
                    limit: int = 3000) -> int:
    """Reset, set the registers during the bias wait, and run to ACQUIRE or FAILED."""
    bench.plan = EarlyPlan(answers)
    await bench.reset()
    await bench.write(TRIM_TARGET, target)
    await bench.write(SETTLE, settle)
    await bench.write(FREQ, freq)
    return await bench.until(lambda b: b.state_now() in (ACQUIRE, FAILED), limit,
                             "end of trim")


async def new_bench(dut, period_ps: int = 4000, offset_ps: int = 1300) -> Bench:
    bench = Bench(dut, DivClock(fixed_period(period_ps), offset_ps))
    await bench.start()
    return bench


@cocotb.test()
async def probe_changes_one_divide_cycle(dut):
    """Every request gives exactly one divide cycle at k_trim +- 1, whatever the clock phase."""
    bench = await new_bench(dut)
    clocks = [(4000, 0), (4000, 1), (4000, 3999), (4000, 2000), (3700, 900), (4300, 0)]
    words = [(3, [4, 2, 4, 2]), (0, [1, 1, 1, 1]), (6, [7, 5, 7, 5])]
    for period, offset in clocks:
        await bench.use_div(DivClock(fixed_period(period), offset))
        for k_trim, probes in words:
            await calibrate(bench, k_trim, 0x3232, [])
            assert bench.state_now() == ACQUIRE
            assert [probe.k for probe in bench.probes] == probes
            changed = await changed_cycles(bench, k_trim)
            assert changed == probes, f"{period} ps, offset {offset} ps, k {k_trim}: {changed}"

    # a repeated probe is a request of its own
    await calibrate(bench, 3, 0x3232, [22, None, 22, 22, 22])
    assert [probe.k for probe in bench.probes] == [4, 2, 2, 4, 2]
    assert await changed_cycles(bench, 3) == [4, 2, 2, 4, 2]


async def changed_cycles(bench: Bench, k_trim: int) -> list[int]:
    """Words other than k_trim on clk_div during trim, asserting each lasts one cycle."""
    start = bench.entries(TRIM)[-1]
    end = bench.entries(ACQUIRE)[-1]
    words = [k for cycle, k in bench.div_words if start <= cycle < end]
    assert words, "no divider edges during trim"
    changed = []
    for index, k in enumerate(words):
        if k != k_trim:
            assert 0 < index < len(words) - 1, "changed word at the edge of the window"
            assert words[index - 1] == k_trim and words[index + 1] == k_trim, words
            changed.append(k)
    return changed


@cocotb.test()
async def trim_codes_from_counts(dut):
    """Known counts through the early stand-in give the code of the rounding formula."""
    bench = await new_bench(dut)

    # target, first sum, second sum, and a k_trim of 3 unless given
    cases = [
        (0x3232, 50, 50, 3),
        (0x3232, 60, 51, 3),      # second code one above the first
        (0x3232, 60, 45, 3),      # second code held at first - 1
        (0x3232, 60, 70, 3),      # second code held at first + 1
        (0x4040, 33, 64, 3),      # 16.5 rounds up to code 1
        (0x4040, 31, 64, 3),      # 15.5 rounds to code 0, an end code
        (0x4040, 92, 64, 3),      # code 30
        (0x4040, 93, 64, 3),      # code 31, an end code
        (0x4040, 33, 40, 3),      # code 1, then 0
        (0x4040, 92, 68, 3),      # code 30, then 31
        (0xFFFF, 300, 255, 3),    # counts past 150 cycles and sums past 255
        (0x28FF, 40, 45, 0),      # k_trim = 0 takes the high byte
        (0x3228, 40, 45, 0),
    ]
    for target, first, second, k_trim in cases:
        sum_target = target >> 8 if k_trim == 0 else target & 0xFF
        code1, code2 = expected_codes(sum_target, first, second)
        end = await calibrate(bench, k_trim, target, turns(first) + turns(second), limit=4000)
        what = f"target {target:#06x}, sums {first} and {second}, k_trim {k_trim}"
        counts = await bench.read(COUNTS)

        if code2 is None:
            # stops after the first pair with the code left at 16
            assert bench.state_now() == FAILED, what
            assert value_of(bench.dut.cal_error) == 1, what
            assert len(bench.probes) == 2, what
            assert value_of(bench.dut.trim) == 16, what
            assert counts & 0xFF == min(first, 255), what
            continue

        assert len(bench.probes) == 4, what
        assert bench.probes[2].trim == code1, f"{what}: code1 {bench.probes[2].trim}, not {code1}"
        assert counts == (min(second, 255) << 8) | min(first, 255), f"{what}: {counts:#06x}"
        if not 1 <= code2 <= 30:
            assert bench.state_now() == FAILED, what
            assert value_of(bench.dut.cal_error) == 1, what
            assert value_of(bench.dut.trim) == code1, what
        else:
            assert bench.state_now() == ACQUIRE, what
            assert value_of(bench.dut.cal_error) == 0, what
            assert value_of(bench.dut.trim) == code2, f"{what}: code2 {value_of(bench.dut.trim)}"

            # the final word is registered one cycle after the 150th from the last request
            trim_end = bench.entries(ACQUIRE)[-1] - bench.probes[-1].cycle
            short = max(turns(first) + turns(second)) < 100
            assert trim_end == SPACING + 1 if short else trim_end > SPACING + 1, what

        # requests 150 cycles apart, later only after a count that ran longer
        gaps = [later.cycle - earlier.cycle for earlier, later in zip(bench.probes, bench.probes[1:])]
        assert min(gaps) >= SPACING, what
        if max(turns(first) + turns(second)) < 100:
            assert set(gaps) == {SPACING}, what
        assert end == bench.entries(ACQUIRE if code2 in range(1, 31) else FAILED)[-1]

        lengthen = [1] * 4 if k_trim == 0 else [k_trim + 1, k_trim - 1] * 2
        assert [probe.k for probe in bench.probes] == lengthen, what


@cocotb.test()
async def count_waits_for_own_sign(dut):
    """A count only stops on the opposite sign once early has shown the probe's own."""
    bench = await new_bench(dut)

    # At k_trim = 0 every probe lengthens, so each after the first starts with early at the
    # opposite sign. Held there for 10 cycles, the counts are 33, not 1 to 13.
    for target in (0x4232, 0x3232):
        await calibrate(bench, 0, target, [(10, 30)] * 4)
        assert [probe.k for probe in bench.probes] == [1] * 4
        assert await bench.read(COUNTS) == (66 << 8) | 66
        code1, code2 = expected_codes(target >> 8, 66, 66)
        assert bench.probes[2].trim == code1
        assert (bench.state_now(), value_of(bench.dut.trim)) == (ACQUIRE, code2)


@cocotb.test()
async def count_ignores_early_blips(dut):
    """A residual near the switch point that flips early just after a request stops no count."""
    bench = await new_bench(dut)
    blip = (8, 22, {2, 3})
    await calibrate(bench, 3, 0x3232, [22, blip, 22, blip])
    expected = 22 + EARLY_LATENCY
    assert await bench.read(COUNTS) == (2 * expected << 8) | 2 * expected


@cocotb.test()
async def probe_time_out(dut):
    """No stop within 3 S_T / 2 repeats the probe once, 150 cycles on; a second raises cal_error."""
    bench = await new_bench(dut)

    # at the limit (75 for S_T = 50) the count stands, one later it times out
    await calibrate(bench, 3, 0x3232, [75 - EARLY_LATENCY, 22])
    assert len(bench.probes) == 2 and bench.probes[1].k == 2
    assert await bench.read(COUNTS) & 0xFF == 100

    await calibrate(bench, 3, 0x3232, [76 - EARLY_LATENCY, 22, 22, 22, 22])
    assert [probe.k for probe in bench.probes] == [4, 4, 2, 4, 2]
    assert bench.probes[1].cycle - bench.probes[0].cycle == SPACING
    assert await bench.read(COUNTS) == 0x3232
    assert bench.state_now() == ACQUIRE

    # a repeat that also runs out ends in cal_error as soon as it does
    await calibrate(bench, 3, 0x3232, [22, None, None])
    assert [probe.k for probe in bench.probes] == [4, 2, 2]
    assert bench.state_now() == FAILED
    failed = bench.entries(FAILED)[-1]
    assert failed - bench.probes[-1].cycle == 75 + 1
    assert value_of(bench.dut.cal_error) == 1
