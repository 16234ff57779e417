"""qs_logic on Icarus closed around the edge-by-edge plant, for cocotb."""

from __future__ import annotations

import heapq
import math
from collections import deque
from dataclasses import asdict, dataclass

import numpy as np
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model import smallsignal
from model.lockcheck import LockError, fractional_lock, integer_lock
from model.loop import zero_charge_phase

FREQ, FRAC, STATUS, TRIM_TARGET, SETTLE, COUNTS = range(6)
RESET, BIAS, SEARCH, SETTLING, TRIM, ACQUIRE, LOCKED, FAILED = range(8)
STATE_NAMES = ("reset", "bias", "search", "settle", "trim", "acquire", "locked", "cal_error")

# reset is held over four reference edges and let go at the falling edge after the fourth
RESET_EDGES = 4

# rising edges from the release of rst_n to the first that the registers act on
RELEASE_EDGES = 3

FIRST_DIV_HIGH_S = 1e-9


def ratio_of(k_int, frac=0, fractional=False):
    """Mean divide ratio of a word."""
    return 16 + 2 * (k_int + (frac / 65536 if fractional else 0))


def word_for(freq_hz, fref_hz=250e6, fractional=False):
    """(k_int, F) of an output frequency, integer or fractional."""
    half = freq_hz / fref_hz / 2 - 8
    if not fractional:
        k_int = round(half)
        if abs(half - k_int) > 1e-9 or not 0 <= k_int <= 7:
            raise ValueError(f"{freq_hz:.6g} Hz is no integer-mode frequency")
        return k_int, 0
    k_int = math.floor(half)
    frac = round((half - k_int) * 65536)
    if frac == 65536:
        k_int, frac = k_int + 1, 0
    return k_int, frac


def freq_word(k_int, fractional=False, dither=False):
    """FREQ's value: k_int and the mode (0 integer, 1 fractional, 2 dithered fractional)."""
    if dither and not fractional:
        raise ValueError("the dithered mode is a fractional mode")
    mode = 2 if dither else int(bool(fractional))
    return k_int | (mode << 3)


def start_writes(k_int, frac, fractional, trim_target=None, settle=None, dither=False):
    """Register writes of a cold start: FRAC, FREQ, then TRIM_TARGET and SETTLE if given."""
    writes = [(FRAC, frac), (FREQ, freq_word(k_int, fractional, dither))]
    if trim_target is not None:
        writes.append((TRIM_TARGET, trim_target))
    if settle is not None:
        writes.append((SETTLE, settle))
    return writes


@dataclass
class StatusChange:
    time_s: float
    ref: int
    state: int
    band: int
    trim: int
    lock: int
    loss: int
    cal_error: int
    refused: int

    @classmethod
    def decode(cls, time_s, ref, word):
        return cls(time_s, ref, (word >> 12) & 0xF, (word >> 4) & 0x7, (word >> 7) & 0x1F,
                   word & 1, (word >> 1) & 1, (word >> 2) & 1, (word >> 3) & 1)


@dataclass
class Mark:
    """Something seen at a time and reference edge: a request, a changed word, a count."""

    time_s: float
    ref: int
    value: int


def _read(handle):
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{handle._name} = {value} is not a known value")
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class ClosedLoop:
    """One run of qs_logic around one plant, from a reset at the run's own t = 0.

    Actions are callables of the run. at_ref runs one right after the reference edge of that
    index (outputs read, controls in the plant), at_time at the first reference edge at or after
    the time, every_ref after each edge. An action may queue register writes and reads, change
    the plant (ring_scale, sampler offset) or stop the run. A write is presented at the next
    falling edge and taken at the rising edge after it. A read waits for the queued writes and
    goes to reads as (time, reference edge, address, value).
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.tref = plant.tref

        self.status: list[StatusChange] = []
        self.requests: list[Mark] = []
        self.probes: list[Mark] = []
        self.counts: list[Mark] = []
        self.writes: list[tuple] = []
        self.reads: list[tuple] = []
        self.ref = -1
        self.ref_time = 0.0
        self.word = None
        self.k_settle = None
        self.stopped_s = None

        self._writes = deque()
        self._reads = deque()
        self._ref_actions = {}
        self._time_actions = []
        self._every = []
        self._order = 0
        self._stop_s = math.inf
        self._origin_ps = 0
        self._now_ps = 0
        self._request = None
        self._counts_word = None
        self._port_busy = False
        self._last_div_s = None

    # actions

    def at_ref(self, index, action):
        self._ref_actions.setdefault(index, []).append(action)

    def at_time(self, time_s, action):
        self._order += 1
        heapq.heappush(self._time_actions, (time_s, self._order, action))

    def every_ref(self, action):
        self._every.append(action)

    def write(self, addr, data):
        self._writes.append((addr, data))

    def read(self, addr):
        self._reads.append(addr)

    def stop(self, after_s=0.0):
        self._stop_s = min(self._stop_s, self.ref_time + after_s)

    def set_sampler_offset(self, offset_s):
        blocks = self.plant.blocks
        self.plant.switch_point_s = zero_charge_phase(blocks, blocks.sampler_code,
                                                      blocks.sampler_vctrl_v) + offset_s

    @property
    def state(self):
        return self.word.state if self.word else RESET

    # time

    async def _go(self, time_s):
        """Move the simulator to a plant time, never two steps at the same picosecond."""
        target = max(self._origin_ps + round(time_s * 1e12), self._now_ps + 1)
        await Timer(target - self._now_ps, unit="ps")
        self._now_ps = target

    # run

    async def run(self, limit_s):
        """Run from reset until stopped or until limit_s."""
        dut = self.dut
        now = math.ceil(get_sim_time(unit="ps"))
        self._origin_ps = self._now_ps = now
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.early.value = 0
        self._idle()
        dut.wdata.value = 0
        self._stop_s = min(self._stop_s, limit_s)
        self._request = None

        own = []
        heapq.heappush(own, ((RESET_EDGES + 0.5) * self.tref, 0, "release"))
        div_fall = None
        event = self.plant.advance()
        while True:
            # own edges before the plant's next, a pending div fall always before a div rise
            while own and own[0][0] < event.time:
                time_s, _, kind = heapq.heappop(own)
                await self._go(time_s)
                if kind == "release":
                    dut.rst_n.value = 1
                elif kind == "ref_fall":
                    await self._ref_fall()
                elif kind == "div_fall":
                    dut.clk_div.value = 0
                    div_fall = None
            if event.kind == "div" and div_fall is not None:
                own.remove(div_fall)
                heapq.heapify(own)
                await self._go(event.time)
                dut.clk_div.value = 0
                div_fall = None

            if event.kind == "ref" and event.time >= self._stop_s:
                break

            await self._go(event.time)
            self._restore_port()
            if event.kind == "ref":
                dut.clk_ref.value = 1
                await ReadOnly()
                self._ref_rise(event)
                heapq.heappush(own, (event.time + 0.5 * self.tref, 1, "ref_fall"))
            elif event.kind == "div":
                k = _read(dut.k)
                self.plant.set_ratio(16 + 2 * k)
                dut.clk_div.value = 1
                self._div_seen(event, k)
                high = (FIRST_DIV_HIGH_S if self._last_div_s is None
                        else 0.5 * (event.time - self._last_div_s))
                self._last_div_s = event.time
                div_fall = (event.time + high, 2, "div_fall")
                heapq.heappush(own, div_fall)
            else:
                dut.early.value = self.plant.early
            event = self.plant.advance()

        self.stopped_s = event.time
        await self._go(event.time)
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        self._idle()
        await Timer(1, unit="ns")

    # reference edges

    def _ref_rise(self, event):
        dut = self.dut
        self.ref = event.index
        self.ref_time = event.time
        plant = self.plant
        outputs = {name: _read(getattr(dut, name))
                   for name in ("band", "trim", "en", "preset", "pd")}
        plant.band = outputs["band"]
        plant.trim = outputs["trim"]
        plant.en = outputs["en"]
        plant.preset = outputs["preset"]
        plant.pd = outputs["pd"]

        request = _read(dut.probe_request)
        if self._request is not None and request != self._request:
            self.requests.append(Mark(event.time, event.index, request))
        self._request = request

        for action in self._ref_actions.pop(event.index, []):
            action(self)
        while self._time_actions and self._time_actions[0][0] <= event.time:
            heapq.heappop(self._time_actions)[2](self)
        for action in self._every:
            action(self)

    async def _ref_fall(self):
        dut = self.dut
        dut.clk_ref.value = 0
        self._idle()
        await ReadOnly()
        if _read(dut.rst_n):
            word = StatusChange.decode(self.ref_time, self.ref, _read(dut.rdata))
            if self.word is None or _fields(word) != _fields(self.word):
                self.status.append(word)
            self.word = word

        ready = self.ref >= RESET_EDGES - 1 + RELEASE_EDGES - 1
        if ready and self._writes:
            addr, data = self._writes.popleft()
            await self._step()
            dut.write.value = 1
            dut.addr.value = addr
            dut.wdata.value = data
            self.writes.append((self.ref_time + self.tref, self.ref + 1, addr, data))
        elif ready and self._reads:
            addr = self._reads.popleft()
            await self._step()
            dut.addr.value = addr
            self._port_busy = True
            await ReadOnly()
            self.reads.append((self.ref_time, self.ref, addr, _read(dut.rdata)))
        elif self.word is not None and self.word.state == TRIM:
            await self._step()
            dut.addr.value = COUNTS
            self._port_busy = True
            await ReadOnly()
            counts = _read(dut.rdata)
            if counts != self._counts_word:
                self.counts.append(Mark(self.ref_time, self.ref, counts))
            self._counts_word = counts

    async def _step(self):
        await Timer(1, unit="ps")
        self._now_ps += 1

    def _idle(self):
        dut = self.dut
        dut.sel.value = 1
        dut.write.value = 0
        dut.addr.value = STATUS
        self._port_busy = False

    def _restore_port(self):
        if self._port_busy:
            self.dut.addr.value = STATUS
            self._port_busy = False

    # divider edges

    def _div_seen(self, event, k):
        state = self.state
        if state == SETTLING:
            self.k_settle = k
        elif state == TRIM and self.k_settle is not None and k != self.k_settle:
            self.probes.append(Mark(event.time, self.ref, k))
        if state == SEARCH:
            self.k_settle = None

    # record

    def record(self):
        """Everything seen, in plain types."""
        return {"status": [asdict(s) for s in self.status],
                "requests": [asdict(m) for m in self.requests],
                "probes": [asdict(m) for m in self.probes],
                "counts": [asdict(m) for m in self.counts],
                "writes": [list(w) for w in self.writes],
                "stopped_s": self.stopped_s}


def _fields(word):
    return (word.state, word.band, word.trim, word.lock, word.loss, word.cal_error, word.refused)


# figures of a run

def entries(status, state):
    """Status changes that enter a state."""
    found = []
    last = None
    for word in status:
        if word.state == state and last != state:
            found.append(word)
        last = word.state
    return found


def first_time(status, test):
    for word in status:
        if test(word):
            return word.time_s
    return None


def slips(trace, start_s, end_s=math.inf):
    """Divider cycles slipped on the reference between two times: (single slips, net).

    Counting starts at the first reference edge at or after start_s. Each later edge owns the
    divider edges from half a period before it to half a period after, so a divider in step
    gives one an edge wherever its phase sits, and each passage of the phase error through
    half a period is one slip.
    """
    ref = np.asarray(trace.ref_time_s)
    div = np.asarray(trace.div_time_s)
    half = 0.5 * trace.period_s
    chosen = ref[(ref >= start_s) & (ref <= min(end_s, trace.end_s - half))]
    if len(chosen) < 2:
        return 0, 0
    owned = np.searchsorted(div, chosen + half) - np.searchsorted(div, chosen[0] + half)
    difference = owned - np.arange(len(chosen))
    steps = np.diff(difference)
    return int(np.abs(steps).sum()), int(difference[-1])


def word_arrival(trace, start_s, ratio):
    """Time of the first divider edge at or after start_s that begins a cycle at ratio."""
    div = np.asarray(trace.div_time_s)
    ratios = np.asarray(trace.div_ratio)
    found = np.nonzero((div >= start_s) & (ratios == ratio))[0]
    return float(div[found[0]]) if len(found) else None


def trim_ratio(trace, trim_s):
    """Ratio of the last divide cycle begun before the trim state's first edge."""
    div = np.asarray(trace.div_time_s)
    before = np.searchsorted(div, trim_s)
    return int(trace.div_ratio[before - 1]) if before else None


def phase_error_before(trace, ref_index, cycles=16):
    """Largest |t_div - t_ref| over the cycles up to a reference edge (None if any is missing)."""
    errors = trace.phase_error_s[max(0, ref_index - cycles + 1):ref_index + 1]
    if len(errors) < cycles or np.any(np.isnan(errors)):
        return None
    return float(np.max(np.abs(errors)))


def small_signal(blocks, band, trim, ratio, ring_scale):
    """(bandwidth, phase margin, reason) at an operating point."""
    try:
        gain = smallsignal.open_loop(blocks, band, trim, ratio, ring_scale)
        return smallsignal.bandwidth_hz(gain), smallsignal.phase_margin_deg(gain), None
    except ValueError as error:
        return None, None, str(error)


def lock_rows(trace, ratio, fractional):
    """Lock time by the lock rows' criteria, or None with the reason."""
    try:
        if fractional:
            return fractional_lock(trace, ratio).lock_time_s, None
        return integer_lock(trace).lock_time_s, None
    except LockError as error:
        return None, str(error)


def measurements(loop, blocks, ratio, ring_scale):
    """S1 and S2 of the last trim pass, with the trim code each one gave."""
    status = loop.status
    trims = entries(status, TRIM)
    if not trims:
        return []
    start = trims[-1]
    after = [word for word in status if word.time_s >= start.time_s]
    switch = next((word for word in after if word.state == ACQUIRE), None)
    requests = [mark for mark in loop.requests if mark.time_s > start.time_s]

    found = []
    for byte in (0, 1):
        changes = []
        last = 0
        # sums still show the previous pass at the edge that enters trim
        for mark in loop.counts:
            if mark.ref <= start.ref:
                continue
            value = (mark.value >> (8 * byte)) & 0xFF
            if value != last:
                changes.append((mark, value))
            last = value
        if len(changes) < 2:
            break
        mark, value = changes[1]

        # the code stands by the next request, or by the switch after the second pair
        if byte == 0:
            later = next((r for r in requests if r.time_s > mark.time_s), None)
            when = later.time_s if later else None
        else:
            when = switch.time_s if switch else None
        trim = None
        if when is not None:
            trim = [word.trim for word in status if word.time_s <= when][-1]
        bandwidth, margin, reason = (small_signal(blocks, start.band, trim, ratio, ring_scale)
                                     if trim is not None else (None, None, "no code"))
        found.append({"measurement": byte + 1, "end_s": mark.time_s, "ref": mark.ref,
                      "sum": value, "trim": trim, "trim_s": when, "bandwidth_hz": bandwidth,
                      "phase_margin_deg": margin, "reason": reason})
    return found


def summary(name, loop, blocks, k_int, frac, fractional):
    """The result of one cold start, in plain types; times from the run's t = 0."""
    trace = loop.plant.trace
    status = loop.status
    ratio = ratio_of(k_int, frac, fractional)
    ring_scale = loop.plant.ring_scale
    final = status[-1] if status else None

    settles = entries(status, SETTLING)
    switches = entries(status, ACQUIRE)
    trims = entries(status, TRIM)
    lock_flag = first_time(status, lambda word: word.lock)
    cal_error = first_time(status, lambda word: word.cal_error)

    first_request = trims[0].ref + 1 if trims else None
    before_probe = (phase_error_before(trace, first_request) if first_request is not None
                    else None)

    # slips of the first acquisition, from the first divide cycle at the trim ratio
    closing_slips = None
    if settles and trims and switches:
        close = settles[0].time_s
        switch = next((w.time_s for w in switches if w.time_s > close), None)
        arrival = word_arrival(trace, close, trim_ratio(trace, trims[0].time_s))
        if switch is not None and arrival is not None:
            closing_slips = slips(trace, arrival, switch)

    lock_time, lock_reason = lock_rows(trace, ratio, fractional)
    if final is not None:
        bandwidth, margin, reason = small_signal(blocks, final.band, final.trim, ratio,
                                                 ring_scale)
    else:
        bandwidth, margin, reason = None, None, "no status"

    found = measurements(loop, blocks, ratio, ring_scale)
    sums = {m["measurement"]: m["sum"] for m in found}
    return {
        "name": name,
        "target_ratio": ratio,
        "k_int": k_int,
        "frac": frac,
        "fractional": fractional,
        "k_trim": loop.k_settle,
        "band": final.band if final else None,
        "trim": final.trim if final else None,
        "measurements": found,
        "s1": sums.get(1),
        "s2": sums.get(2),
        "states": _state_changes(status),
        "lock_flag_s": lock_flag,
        "cal_error_s": cal_error,
        "switch_s": switches[-1].time_s if switches else None,
        "switches_s": [word.time_s for word in switches],
        "trim_start_error_s": before_probe,
        "lock_time_s": lock_time,
        "lock_reason": lock_reason,
        "slips": closing_slips[0] if closing_slips else None,
        "slips_net": closing_slips[1] if closing_slips else None,
        "bandwidth_hz": bandwidth,
        "phase_margin_deg": margin,
        "small_signal_reason": reason,
        "probes": [[m.time_s, m.value] for m in loop.probes],
        "ring_scale": ring_scale,
        "end_s": loop.stopped_s,
    }


def _state_changes(status):
    changes = []
    for word in status:
        if not changes or changes[-1][1] != STATE_NAMES[word.state]:
            changes.append([word.time_s, STATE_NAMES[word.state]])
    return changes


def save_trace(trace, path):
    """The plant's trace as arrays in one .npz file."""
    controls = trace.controls
    np.savez_compressed(
        path, ref_time_s=np.asarray(trace.ref_time_s), vctrl_v=np.asarray(trace.vctrl_v),
        output_cycles=np.asarray(trace.output_cycles), early=np.asarray(trace.early),
        div_time_s=np.asarray(trace.div_time_s), div_ratio=np.asarray(trace.div_ratio),
        phase_error_s=trace.phase_error_s, period_s=trace.period_s, end_s=trace.end_s,
        control_time_s=np.asarray([c[0] for c in controls]),
        control_name=np.asarray([c[1] for c in controls]),
        control_value=np.asarray([float(c[2]) for c in controls]))
