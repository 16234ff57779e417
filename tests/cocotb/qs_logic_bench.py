"""Shared drivers, stand-ins and monitors for the qs_logic cocotb testbenches."""

from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

REF_PS = 4000

FREQ, FRAC, STATUS, TRIM_TARGET, SETTLE, COUNTS = range(6)

RESET, BIAS, SEARCH, SETTLING, TRIM, ACQUIRE, LOCKED, FAILED = range(8)

# early, synchronised by two flops, reaches the count on the third rising edge after the
# falling edge where the stand-in sets it
EARLY_LATENCY = 3

# rising edges from the release of rst_n to the first that the logic acts on
RELEASE_CYCLES = 3


def value_of(handle) -> int:
    value = handle.value
    assert value.is_resolvable, f"{handle._name} = {value} is not a known value"
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


@dataclass
class Sample:
    """Outputs and state seen at the falling clk_ref edge of one cycle."""

    cycle: int
    state: int
    band: int
    trim: int
    en: int
    preset: int
    pd: int
    lock: int
    cal_error: int

    def controls(self) -> tuple:
        return (self.state, self.band, self.trim, self.en, self.preset, self.pd, self.lock,
                self.cal_error)


@dataclass
class Probe:
    """A probe request: its reference cycle, the word it asked for and the trim code then."""

    cycle: int
    k: int
    trim: int


@dataclass
class EarlyPlan:
    """How the early stand-in answers each probe, in request order (repeats included).

    An entry is the cycle, counted from the request, at which early turns to the opposite
    sign (count = entry + EARLY_LATENCY), None for a probe that never turns back, a pair
    (lead, turn) where early keeps its level from before the request until `lead`, or a triple
    (lead, turn, blips) where early shows the probe's own sign before `lead` except at the
    cycles in blips, where it shows the opposite one.
    """

    answers: list = field(default_factory=list)
    default: object = 22


class DivClock:
    """clk_div whose period may change at any edge.

    period_ps is a callable of the bench, asked just before each rising edge for the cycle that
    edge starts, so an ideal ring can follow band and k (k as registered at the edge before).
    jitter_ps, if given, moves each rising edge off its nominal time without accumulating
    (high_ps must then leave room for it), and skip drops that many of the coming edges.
    """

    def __init__(self, period_ps, offset_ps: int = 0, jitter_ps=None, high_ps: int | None = None):
        self.period_ps = period_ps
        self.offset_ps = offset_ps
        self.jitter_ps = jitter_ps
        self.high_ps = high_ps
        self.skip = 0

    async def run(self, bench: "Bench") -> None:
        clock = bench.dut.clk_div
        clock.value = 0
        now = round(get_sim_time(unit="ps"))
        nominal = start = now + self.offset_ps
        while True:
            period = round(self.period_ps(bench))
            rise = nominal + (round(self.jitter_ps()) if self.jitter_ps else 0)
            assert rise > now or (rise == now and nominal == start), "divider clock edges overlap"
            if rise > now:
                await Timer(rise - now, unit="ps")
                now = rise
            high = self.high_ps or period // 2
            if self.skip:
                self.skip -= 1
            else:
                clock.value = 1
            await Timer(high, unit="ps")
            clock.value = 0
            now += high
            nominal += period


def fixed_period(period_ps: float):
    return lambda bench: period_ps


def ideal_ring(ratios: list[float]):
    """Ring at ratios[band] x f_ref; the divider divides by 16 + 2k."""
    return lambda bench: (16 + 2 * bench.k_now()) * REF_PS / ratios[bench.band_now()]


class Bench:
    """qs_logic with its clocks, register access, an early stand-in and monitors."""

    def __init__(self, dut, div: DivClock, plan: EarlyPlan | None = None):
        self.dut = dut
        self.div = div
        self.plan = plan or EarlyPlan()
        self.cycle = 0
        self.samples: list[Sample] = []
        self.probes: list[Probe] = []
        self.div_words: list[tuple[int, int]] = []
        self._request = 0
        self._answer = None
        self._shorten = False
        self._before = 0
        self._since = 0
        self._div_task = None

    # clocks and reset
    async def start(self) -> None:
        dut = self.dut
        dut.rst_n.value = 0
        dut.sel.value = 0
        dut.write.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.early.value = 0
        Clock(dut.clk_ref, REF_PS, unit="ps").start(start_high=False)
        await self.use_div(self.div)
        cocotb.start_soon(self._count_cycles())
        cocotb.start_soon(self._watch_ref())
        cocotb.start_soon(self._watch_div())
        await self.reset()

    async def use_div(self, div: DivClock) -> None:
        """Swap the divider clock source; its offset counts from a rising clk_ref edge."""
        if self._div_task is not None:
            self._div_task.cancel()
        self.dut.clk_div.value = 0
        self.div = div
        await RisingEdge(self.dut.clk_ref)
        self._div_task = cocotb.start_soon(div.run(self))

    async def reset(self, cycles: int = 4) -> None:
        await FallingEdge(self.dut.clk_ref)
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_ref)
        self.samples.clear()
        self.probes.clear()
        self.div_words.clear()
        self._request = value_of(self.dut.probe_request)
        self._answer = None
        self.dut.early.value = 0
        self.dut.rst_n.value = 1
        self.cycle = 0

        # registers take writes once the reset synchroniser has let go
        for _ in range(RELEASE_CYCLES):
            await FallingEdge(self.dut.clk_ref)

    async def _count_cycles(self) -> None:
        while True:
            await RisingEdge(self.dut.clk_ref)
            self.cycle += 1

    # register access
    async def write(self, addr: int, data: int) -> None:
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.sel.value = 1
        dut.write.value = 1
        dut.addr.value = addr
        dut.wdata.value = data
        await FallingEdge(dut.clk_ref)
        dut.sel.value = 0
        dut.write.value = 0
        dut.addr.value = STATUS

    async def read(self, addr: int) -> int:
        self.dut.addr.value = addr
        await Timer(1, unit="ps")
        data = value_of(self.dut.rdata)
        self.dut.addr.value = STATUS
        return data

    # current outputs
    def band_now(self) -> int:
        return value_of(self.dut.band)

    def k_now(self) -> int:
        return value_of(self.dut.k)

    def state_now(self) -> int:
        return value_of(self.dut.state)

    async def cycles(self, count: int) -> None:
        """Wait for count falling clk_ref edges, where every output is settled."""
        for _ in range(count):
            await FallingEdge(self.dut.clk_ref)

    async def until(self, condition, limit: int, what: str) -> int:
        """Wait for condition(self) at falling edges; returns the cycle it held."""
        for _ in range(limit):
            await FallingEdge(self.dut.clk_ref)
            if condition(self):
                return self.cycle
        raise AssertionError(f"no {what} within {limit} cycles")

    async def until_state(self, state: int, limit: int) -> int:
        return await self.until(lambda bench: bench.state_now() == state, limit, f"state {state}")

    # monitors and the early stand-in, all at the falling clk_ref edge
    async def _watch_ref(self) -> None:
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_ref)
            if value_of(dut.rst_n) == 0:
                continue
            self.samples.append(Sample(
                self.cycle, value_of(dut.state), value_of(dut.band), value_of(dut.trim),
                value_of(dut.en), value_of(dut.preset), value_of(dut.pd), value_of(dut.lock),
                value_of(dut.cal_error)))

            request = value_of(dut.probe_request)
            if request != self._request:
                self._request = request
                probe = Probe(self.cycle, value_of(dut.probe_k), value_of(dut.trim))
                number = len(self.probes)
                self.probes.append(probe)
                answers = self.plan.answers
                self._answer = answers[number] if number < len(answers) else self.plan.default
                self._shorten = probe.k + 1 == value_of(dut.k_trim)
                self._before = value_of(dut.early)
                self._since = 0
            else:
                self._since += 1
            if self.probes:
                dut.early.value = self._early()

    def _early(self) -> int:
        own = 1 if self._shorten else 0
        answer = self._answer
        if answer is None:
            return own
        if isinstance(answer, tuple) and len(answer) == 3:
            lead, turn, blips = answer
            if self._since < lead:
                return 1 - own if self._since in blips else own
            return own if self._since < turn else 1 - own
        lead, turn = answer if isinstance(answer, tuple) else (0, answer)
        if self._since < lead:
            return self._before
        return own if self._since < turn else 1 - own

    async def _watch_div(self) -> None:
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_div)
            if value_of(dut.rst_n) == 1:
                self.div_words.append((self.cycle, value_of(dut.k)))

    # trace helpers
    def entries(self, state: int) -> list[int]:
        """Cycles at which the sequencer entered a state."""
        found = []
        last = None
        for sample in self.samples:
            if sample.state == state and last != state:
                found.append(sample.cycle)
            last = sample.state
        return found

    def visited_bands(self, start: int, end: int) -> list[int]:
        bands = []
        for sample in self.samples:
            if start <= sample.cycle < end and sample.state == SEARCH:
                if not bands or bands[-1] != sample.band:
                    bands.append(sample.band)
        return bands

