"""Edge-by-edge plant of the loop: detector, pump, filter, ring, divider and sampler."""

from __future__ import annotations

import math
import numbers
from typing import NamedTuple

import numpy as np
from numpy.polynomial.legendre import leggauss

from model.blocks import BANDS, CODES

FIRST_RATIO = 16
RATIO_RANGE = (16, 30)
PIECE_S = 250e-12
EARLY_DELAY_S = 0.5e-9
QUADRATURE_SPAN_S = 1e-9
GAUSS = [(float(x), float(w)) for x, w in zip(*leggauss(4))]
CROSSING_TOL_S = 1e-18


class Event(NamedTuple):
    kind: str
    time: float
    index: int


# filter

class Network:
    """The filter's node equations C dv/dt = -G v + drive in modal form (nodes in, c1, out).

    C^-1 G is similar to a symmetric matrix, so the modes come from eigh and are real. A
    step of length t with the pump current held is then z -> exp(lambda t) z + phi(lambda t) w
    for each mode, with phi(lambda t) = (exp(lambda t) - 1) / lambda.
    """

    def __init__(self, values, preset=None):
        caps = np.array([values.c2_f, values.c1_f, values.c3_f])
        g1, g3 = 1.0 / values.r1_ohm, 1.0 / values.r3_ohm
        conductance = np.array([[g1 + g3, -g1, -g3],
                                [-g1, g1, 0.0],
                                [-g3, 0.0, g3]])
        source = np.zeros(3)
        if preset is not None:
            conductance[1, 1] += 1.0 / preset.resistance_ohm
            source[1] = preset.voltage_v / preset.resistance_ohm

        root = np.sqrt(caps)
        rates, q = np.linalg.eigh(-conductance / np.outer(root, root))
        # With the preset open nothing discharges the capacitors, so one rate is zero and
        # rounding leaves it at about 1e-16 of the others; we set it to zero exactly.
        rates[np.abs(rates) < 1e-9 * np.abs(rates).max()] = 0.0

        self.to_nodes = q / root[:, None]
        self.to_modes = q.T * root[None, :]
        self.rates = [float(r) for r in rates]
        self.per_amp = [float(a) for a in self.to_modes @ (np.array([1.0, 0.0, 0.0]) / caps)]
        self.fixed = [float(b) for b in self.to_modes @ (source / caps)]
        self.in_row = [float(p) for p in self.to_nodes[0]]
        self.out_row = [float(p) for p in self.to_nodes[2]]

    def modes(self, nodes):
        return [float(z) for z in self.to_modes @ np.asarray(nodes, dtype=float)]

    def nodes(self, modes):
        return [float(x) for x in self.to_nodes @ np.asarray(modes, dtype=float)]


def phi(rate, t):
    """(exp(rate t) - 1) / rate, equal to t at rate zero."""
    x = rate * t
    if abs(x) < 1e-5:
        return t * (1.0 + x * (0.5 + x / 6.0))
    return math.expm1(x) / rate


# detector and sampler

def zero_charge_phase(blocks, code, vctrl_v):
    """Phase error (t_div - t_ref) at which one detector cycle puts no net charge in the filter.

    Up runs from the reference edge and dn from the divider edge, both to reset_pulse_s after
    the later one, so with currents Iu and Id the charge is zero at
    reset (Id - Iu) / Iu for a late divider and reset (Id - Iu) / Id for an early one.
    """
    up = blocks.up_current(code, float(vctrl_v))
    dn = blocks.dn_current(code, float(vctrl_v))
    if up <= 0 or dn <= 0:
        raise ValueError(f"no pump current at code {code} and {vctrl_v} V")
    return blocks.reset_pulse_s * (dn - up) / (up if dn > up else dn)


# trace

class Trace:
    """What the plant did, one entry an edge, in lists that numpy takes as they are."""

    def __init__(self, period_s):
        self.period_s = period_s
        self.ref_time_s = []
        self.vctrl_v = []
        self.output_cycles = []
        self.early = []
        self.div_time_s = []
        self.div_ratio = []
        self.controls = []
        self.end_s = 0.0

    @property
    def phase_error_s(self):
        """t_div - t_ref of the divider edge nearest each reference edge.

        NaN where there is no divider edge, or where a later one could still be nearer.
        """
        ref = np.asarray(self.ref_time_s, dtype=float)
        div = np.asarray(self.div_time_s, dtype=float)
        errors = np.full(len(ref), np.nan)
        if len(div) == 0:
            return errors
        after = np.searchsorted(div, ref)
        for i, (t, k) in enumerate(zip(ref, after)):
            before = t - div[k - 1] if k > 0 else math.inf
            if k < len(div):
                late = div[k] - t
                errors[i] = late if late < before else -before
            elif self.end_s - t >= before:
                errors[i] = -before
        return errors


# plant

class Plant:
    """The analog loop and the reference, stepped from one clock edge to the next."""

    def __init__(self, blocks, *, sampler_offset_s=None, ring_scale=1.0, vctrl0=None,
                 start_nodes=None):
        self.blocks = blocks
        self.tref = blocks.tref_s
        self.time = 0.0
        self.trace = Trace(self.tref)

        # Figures from a loop run have no preset, so the plant then starts with it open.
        has_preset = blocks.preset is not None
        self._networks = {False: Network(blocks.filter)}
        if has_preset:
            self._networks[True] = Network(blocks.filter, blocks.preset)
        self._network = self._networks[has_preset]
        self._modes = self._network.modes(_start(blocks, vctrl0, start_nodes))

        # controls
        self._band, self._trim, self._en, self._preset, self._pd = 4, 16, False, has_preset, True
        self._ring_scale = _scale(ring_scale)
        self._curve = blocks.band_curve(self._band)
        for name in ("band", "trim", "en", "preset", "pd", "ring_scale"):
            self.trace.controls.append((0.0, name, getattr(self, name)))

        # ring and divider
        self.ring_cycles = 0.0
        self.ratio = FIRST_RATIO
        self._target = float(FIRST_RATIO)
        self._last_crossing = 0.0
        self._div_due = None
        self._ratio_due = False

        # detector and pump
        self.up = self.dn = False
        self._clear_due = None
        self.current = 0.0
        self._piece_end = None

        # reference and sampler
        self.reference_offset_s = 0.0
        self.ref_count = self.div_count = self.early_count = 0
        offset = blocks.sampler_offset_s if sampler_offset_s is None else sampler_offset_s
        self.switch_point_s = zero_charge_phase(blocks, blocks.sampler_code,
                                                blocks.sampler_vctrl_v) + float(offset)
        self.early = 0
        self._early_due = None
        self._early_ref = None

    # controls

    def _record(self, name, value):
        self.trace.controls.append((self.time, name, value))

    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        value = _code(value, "band", BANDS - 1)
        if value != self._band:
            self._band = value
            self._curve = self.blocks.band_curve(value)
            self._record("band", value)

    @property
    def trim(self):
        return self._trim

    @trim.setter
    def trim(self, value):
        value = _code(value, "trim", CODES - 1)
        if value != self._trim:
            self._trim = value
            self._record("trim", value)
            self._update_current()

    @property
    def en(self):
        return self._en

    @en.setter
    def en(self, value):
        value = bool(value)
        if value != self._en:
            self._en = value
            self._record("en", value)
            self._update_current()

    @property
    def pd(self):
        return self._pd

    @pd.setter
    def pd(self, value):
        value = bool(value)
        if value != self._pd:
            self._pd = value
            self._record("pd", value)
            self._update_current()

    @property
    def preset(self):
        return self._preset

    @preset.setter
    def preset(self, value):
        value = bool(value)
        if value and self.blocks.preset is None:
            raise ValueError("these block figures have no preset")
        if value != self._preset:
            nodes = self.nodes
            self._preset = value
            self._network = self._networks[value]
            self._modes = self._network.modes(nodes)
            self._record("preset", value)

    @property
    def ring_scale(self):
        return self._ring_scale

    @ring_scale.setter
    def ring_scale(self, value):
        value = _scale(value)
        if value != self._ring_scale:
            self._ring_scale = value
            self._record("ring_scale", value)

    # state

    @property
    def nodes(self):
        """Filter voltages (in, c1, out)."""
        return tuple(self._network.nodes(self._modes))

    @property
    def vctrl(self):
        return sum(p * z for p, z in zip(self._network.out_row, self._modes))

    def _v_in(self):
        return sum(p * z for p, z in zip(self._network.in_row, self._modes))

    def frequency_hz(self):
        """Ring frequency now (0 with pd set)."""
        return 0.0 if self._pd else self._ring_scale * self._curve.at(self.vctrl)

    # divider

    def set_ratio(self, n):
        """Ratio of the divide cycle that starts at the div edge just returned."""
        if not self._ratio_due:
            raise RuntimeError("set_ratio belongs right after a div event")
        self.ratio = _code(n, "ratio", RATIO_RANGE[1], RATIO_RANGE[0])
        self._target = self._last_crossing + self.ratio
        self._ratio_due = False

    def align_divider(self):
        """Shorten the first divide cycle so that, at the present vctrl, its div edge meets the
        next reference edge (a start in lock)."""
        if self.div_count or self._div_due is not None or self._pd:
            raise RuntimeError("the divider can only be aligned before its first edge, ring on")
        lead = self._next_ref_time() - self.blocks.divider_latency_s - self.time
        if lead <= 0:
            raise RuntimeError("the next reference edge is closer than the divider latency")
        self._target = self.ring_cycles + self.frequency_hz() * lead
        self.ratio = self._target

    # events

    def _next_ref_time(self):
        return (self.ref_count + 1) * self.tref + self.reference_offset_s

    def advance(self):
        """Move to the next ref, div or early event and return it."""
        if self._ratio_due:
            raise RuntimeError("set_ratio must be called after each div event")
        while True:
            due, kind = self._next_ref_time(), "ref"
            if due < self.time:
                raise RuntimeError("reference edge moved behind the plant's time")
            if self._div_due is not None and self._div_due < due:
                due, kind = self._div_due, "div"
            if self._early_due is not None and self._early_due < due:
                due, kind = self._early_due, "early"
            for internal in (self._clear_due, self._piece_end):
                if internal is not None and internal <= due:
                    due, kind = internal, "internal"

            if self._run_to(due):
                continue
            if kind == "internal":
                if self._clear_due is not None and self._clear_due <= self.time:
                    self.up = self.dn = False
                    self._clear_due = None
                self._update_current()
                continue
            self.trace.end_s = self.time
            if kind == "ref":
                return self._ref()
            if kind == "div":
                return self._div()
            return self._early()

    def _ref(self):
        index = self.ref_count
        self.ref_count += 1
        self.up = True
        if self.dn and self._clear_due is None:
            self._clear_due = self.time + self.blocks.reset_pulse_s
        self._update_current()
        self._early_due = self.time + EARLY_DELAY_S
        self._early_ref = self.time

        trace = self.trace
        trace.ref_time_s.append(self.time)
        trace.vctrl_v.append(self.vctrl)
        trace.output_cycles.append(self.ring_cycles)
        return Event("ref", self.time, index)

    def _div(self):
        index = self.div_count
        self.div_count += 1
        self.dn = True
        if self.up and self._clear_due is None:
            self._clear_due = self.time + self.blocks.reset_pulse_s
        self._update_current()
        self._div_due = None
        self._ratio_due = True

        self.trace.div_time_s.append(self.time)
        self.trace.div_ratio.append(self.ratio)
        return Event("div", self.time, index)

    def _early(self):
        index = self.early_count
        self.early_count += 1
        # The sampler's edge flop is held clear while ref is high, so it sees divider edges
        # from the previous falling reference edge up to the switch point.
        opens = self._early_ref - 0.5 * self.tref
        closes = self._early_ref + self.switch_point_s
        seen = False
        for t in reversed(self.trace.div_time_s):
            if t < closes:
                seen = t > opens
                break
        self.early = int(seen and not self._pd)
        self._early_due = None
        self.trace.early.append(self.early)
        return Event("early", self.time, index)

    # pump

    def _update_current(self):
        if self._en and not self._pd and (self.up or self.dn):
            v_in = self._v_in()
            current = 0.0
            if self.up:
                current += self.blocks.up_current(self._trim, v_in)
            if self.dn:
                current -= self.blocks.dn_current(self._trim, v_in)
            self.current = current
            self._piece_end = self.time + PIECE_S
        else:
            self.current = 0.0
            self._piece_end = None

    # continuous part

    def _path(self):
        """vctrl(tau) = offset + ramp tau + sum amp exp(rate tau) with the current held."""
        net = self._network
        offset = ramp = 0.0
        terms = []
        for rate, row, mode, per_amp, fixed in zip(net.rates, net.out_row, self._modes,
                                                   net.per_amp, net.fixed):
            drive = per_amp * self.current + fixed
            if rate == 0.0:
                offset += row * mode
                ramp += row * drive
            else:
                offset -= row * drive / rate
                terms.append((rate, row * (mode + drive / rate)))
        return offset, ramp, terms

    def _frequency_on(self, path, tau):
        offset, ramp, terms = path
        v = offset + ramp * tau
        for rate, amp in terms:
            v += amp * math.exp(rate * tau)
        return self._curve.at(v)

    def _cycles(self, path, length):
        """Ring cycles gained over [0, length] by Gauss-Legendre quadrature."""
        if length <= 0.0:
            return 0.0
        pieces = max(1, math.ceil(length / QUADRATURE_SPAN_S))
        width = length / pieces
        half = 0.5 * width
        total = 0.0
        for piece in range(pieces):
            middle = (piece + 0.5) * width
            for x, w in GAUSS:
                total += w * self._frequency_on(path, middle + half * x)
        return total * half * self._ring_scale

    def _crossing(self, path, length, need, gained):
        """Time within [0, length] at which the ring has gained `need` cycles (Newton with a
        bisection bracket)."""
        if need <= 0.0:
            return 0.0
        low, high = 0.0, length
        tau = length * need / gained
        for _ in range(60):
            error = self._cycles(path, tau) - need
            if error > 0:
                high = tau
            else:
                low = tau
            step = error / (self._ring_scale * self._frequency_on(path, tau))
            tau_next = tau - step
            if not low < tau_next < high:
                tau_next = 0.5 * (low + high)
            if abs(tau_next - tau) < CROSSING_TOL_S or high - low < CROSSING_TOL_S:
                return tau_next
            tau = tau_next
        raise RuntimeError("divider crossing did not converge")

    def _step_filter(self, length):
        net = self._network
        self._modes = [math.exp(rate * length) * mode + phi(rate, length)
                       * (per_amp * self.current + fixed)
                       for rate, mode, per_amp, fixed in zip(net.rates, self._modes,
                                                             net.per_amp, net.fixed)]

    def _run_to(self, due):
        """Move to `due`, or stop short at a divider crossing (returns True then)."""
        length = due - self.time
        if length > 0.0 and not self._pd:
            path = self._path()
            gained = self._cycles(path, length)
            if self._target is not None and self.ring_cycles + gained >= self._target:
                tau = self._crossing(path, length, self._target - self.ring_cycles, gained)
                self._step_filter(tau)
                self.time += tau
                self.ring_cycles = self._last_crossing = self._target
                self._target = None
                self._div_due = self.time + self.blocks.divider_latency_s
                return True
            self.ring_cycles += gained
        if length > 0.0:
            self._step_filter(length)
        self.time = due
        return False


def _start(blocks, vctrl0, start_nodes):
    """Filter voltages (in, c1, out) at time zero."""
    if start_nodes is not None:
        if vctrl0 is not None:
            raise ValueError("give vctrl0 or start_nodes, not both")
        nodes = [float(v) for v in start_nodes]
        if len(nodes) != 3:
            raise ValueError(f"start_nodes needs (in, c1, out), got {len(nodes)} voltages")
    elif vctrl0 is not None:
        nodes = [float(vctrl0)] * 3
    elif blocks.preset is not None:
        nodes = [blocks.preset.voltage_v] * 3
    else:
        raise ValueError("without a preset the plant needs its start voltages")
    if not all(math.isfinite(v) for v in nodes):
        raise ValueError(f"start voltages are not finite ({nodes})")
    return nodes


def _code(value, name, high, low=0):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")
    return int(value)


def _scale(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"ring_scale must be a number, got {value!r}")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"ring_scale must be positive and finite, got {value}")
    return value


# fixed-control runs

def _ratio_source(ratios):
    if callable(ratios):
        return ratios
    if isinstance(ratios, numbers.Integral) and not isinstance(ratios, bool):
        return lambda index: ratios
    sequence = list(ratios)

    def pick(index):
        if index >= len(sequence):
            raise ValueError(f"the ratio sequence ends after {len(sequence)} divide cycles")
        return sequence[index]
    return pick


def simulate(blocks, band, trim, ratios, cycles, *, vctrl0=None, en=True, preset=False,
             phase_step_s=0.0, step_cycle=0, locked_start=False, sampler_offset_s=None,
             ring_scale=1.0, start_nodes=None):
    """Run the plant with fixed controls for `cycles` reference cycles and return its trace.

    ratios is one ratio, a sequence or a callable, giving the ratio of the divide cycle that
    starts at div edge i. With phase_step_s the reference edges from number step_cycle on come
    that much earlier, so the divider is late by it. locked_start aligns the first div edge
    with the first reference edge. start_nodes sets the filter voltages (in, c1, out) at time
    zero one by one, where vctrl0 sets all three.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    plant = Plant(blocks, sampler_offset_s=sampler_offset_s, ring_scale=ring_scale,
                  vctrl0=vctrl0, start_nodes=start_nodes)
    plant.band = band
    plant.trim = trim
    plant.preset = preset
    plant.pd = False
    plant.en = en
    if locked_start:
        plant.align_divider()
    ratio_of = _ratio_source(ratios)

    stepped = not phase_step_s
    while plant.early_count < cycles:
        if not stepped and plant.ref_count >= step_cycle:
            plant.reference_offset_s -= phase_step_s
            stepped = True
        event = plant.advance()
        if event.kind == "div":
            plant.set_ratio(ratio_of(event.index))
    return plant.trace
