"""cocotb testbench of the band search of qs_logic around an ideal ring stand-in."""

import cocotb

from qs_logic_bench import (FRAC, FREQ, SEARCH, SETTLING, Bench, DivClock, ideal_ring, value_of)

# edges counted in 64 reference cycles at N = 16, band 0 first; the halves keep every count
# half a count from an integer, so the logic reads it as one of its two neighbours
COUNTS = [50.5, 60.5, 70.5, 78.5, 90.5, 96.5, 104.5, 114.5]

FIRST_STEP = 1 + 48 + 64
NEXT_STEP = 4 + 64


def aim(k_int: int, fractional: bool, frac: int) -> float:
    """The count that band search aims at: half way between the target, 64 + 8 k_int + F / 8192,
    and the trim ratio's count, 64 + 8 k_trim."""
    if not fractional:
        return 64 + 8 * k_int
    return 64 + 8 * k_int + frac / 16384 + 4 * (frac >> 15)


def search(counts: list[float], aim: float) -> tuple[list[int], int]:
    """Bands the binary search visits, and the visited band nearest the aim."""
    low, above = 0, 8
    visited = []
    while low < above:
        band = (low + above) // 2
        visited.append(band)
        if counts[band] < aim:
            low = band + 1
        else:
            above = band
    best = min(visited, key=lambda band: (abs(counts[band] - aim), visited.index(band)))

    # a count read one off either way must not change the decisions
    for band in visited:
        assert abs(counts[band] - aim) >= 1, f"band {band} too close to the aim"
    distances = sorted(abs(counts[band] - aim) for band in visited)
    assert len(distances) == 1 or distances[1] - distances[0] >= 2, "two bands nearly as near"
    return visited, best


class Ring:
    """Ideal ring whose counts can be scaled between cases."""

    def __init__(self):
        self.scale = 1.0

    def ratios(self) -> list[float]:
        return [count * self.scale / 4 for count in COUNTS]


@cocotb.test()
async def search_picks_nearest_band(dut):
    """Band search visits the bands of a binary search and keeps the visited one nearest its aim."""
    ring = Ring()
    bench = Bench(dut, DivClock(lambda b: ideal_ring(ring.ratios())(b), offset_ps=700))
    await bench.start()

    # k_int, fractional, F, count scale
    cases = [
        (0, False, 0, 1.0),        # 64 lies between bands 1 and 2, nearer 1
        (1, False, 0, 1.0),        # 72: band 2 nearest, band 3 visited last
        (3, False, 0, 1.0),        # 88: band 4, the first visited, is kept
        (6, False, 0, 1.0),        # 112: band 7
        (6, False, 0, 0.85),       # every band below the target
        (0, False, 0, 1.35),       # every band above the target
        (2, True, 0xD000, 1.0),    # 87.25: band 4, band 3 if F were ignored or the trim step
        (2, True, 0x4000, 1.0),    # 81: band 3, and k_trim stays 2
        (1, True, 0x6000, 1.0),    # 73.5: band 2, which holds the trim count 72; the target
                                   # alone (75) is nearer band 3
        (2, False, 0xD000, 1.0),   # F unused in integer mode: 80, band 3
        (4, True, 0x6000, 1.0),    # 97.5: up, down, up
        (5, True, 0xFFFF, 1.0),    # just under 112: band 7 and k_trim 6
    ]
    for k_int, fractional, frac, scale in cases:
        ring.scale = scale
        counts = [count * scale for count in COUNTS]
        visited, best = search(counts, aim(k_int, fractional, frac))
        what = f"k_int {k_int}, F {frac:#06x}, fractional {fractional}, scale {scale}"

        await bench.reset()
        await bench.write(FRAC, frac)
        await bench.write(FREQ, k_int | (int(fractional) << 3))
        start = await bench.until_state(SEARCH, 100)
        settle = await bench.until_state(SETTLING, 1000)

        # the kept band shows for a cycle before the state moves on
        seen = bench.visited_bands(start, settle)
        assert seen == visited + ([best] if best != visited[-1] else []), f"{what}: {seen}"
        assert bench.band_now() == best, f"{what}: band {bench.band_now()}, expected {best}"
        assert settle - start == FIRST_STEP + NEXT_STEP * (len(visited) - 1) + 1, what

        # the loop closes at the integer ratio nearest the target
        k_trim = k_int + (1 if fractional and frac >= 0x8000 else 0)
        assert value_of(dut.k_trim) == k_trim, what
        await bench.cycles(8)
        assert bench.k_now() == k_trim, what
        assert (value_of(dut.en), value_of(dut.preset)) == (1, 0), what


@cocotb.test()
async def search_steps_in_time(dut):
    """The band moves 48 + 64 cycles after the search starts, then every 4 + 64."""
    ring = Ring()
    bench = Bench(dut, DivClock(lambda b: ideal_ring(ring.ratios())(b), offset_ps=0))
    await bench.start()
    await bench.write(FREQ, 0)
    start = await bench.until_state(SEARCH, 100)
    await bench.until_state(SETTLING, 1000)

    changes = []
    last = None
    for sample in bench.samples:
        if sample.cycle >= start and sample.state == SEARCH and sample.band != last:
            changes.append(sample.cycle)
            last = sample.band
    # band 4 from reset, then 2 and 1
    steps = [later - earlier for earlier, later in zip(changes, changes[1:])]
    assert changes[1] - start == FIRST_STEP, changes
    assert steps[1:] == [NEXT_STEP] * (len(steps) - 1), steps
