#!/usr/bin/env python3
"""Oscillator bench: every band over the control window, loaded by the buffer and the prescaler."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402
import waveform  # noqa: E402

CELLS = ["qs_bias", "qs_ringbias", "qs_vco", "qs_buffer", "qs_prescaler"]
BANDS = 8
WINDOW = (0.20, 0.50)
POINTS = 5
TARGET = 6.0e9
SETTLE = 0.6e-9
STOP = 2.0e-9
LONG_STOP = 4.0e-9
EDGES = 4
# 57 steps a cycle at 7 GHz; a 1.5p step moved the frequency by 0.1 % at 8.6 GHz (ff)
MAX_STEP = "2.5p"
SEEDS = range(1, 9)
PUMP_CODE = 16
TARGETS = [4.0e9 + 50e6 * k for k in range(61)]
BIAS_STEP = 5e-3
# the divider's highest working input at each corner (make divider-highest on 729fec0; at ss
# the stage copy reaches no higher, so 13.0 GHz is a bound), the flow's divider clock of 1.1 ns
# at 16 ring periods, and the wrap of the 8-bit count over 64 reference cycles. A corner with no
# divider figure takes the lowest.
DIVIDER_HIGHEST = {"tt": 18.0e9, "ss": 13.0e9, "ff": 24.5e9}
SELECT_MARGIN = 0.10
CLK_DIV_HZ = 16 / 1.1e-9
COUNT_WRAP_HZ = 256 * 16 * 250e6 / 64
DRIFT_BAND = int(os.environ.get("QS_DRIFT_BAND", "4"))
DRIFT_VCTRL = float(os.environ.get("QS_DRIFT_VCTRL", "0.35"))

# bias line transient: pd falls, preset stays high through the bias wait, then falls
PD_FALL = 20e-9
PRESET_FALL = 0.4e-6
BIAS_STOP = 1.2e-6
BIAS_WAIT = 200e-9
EDGE = 20e-12
SETTLE_TOLERANCE = 0.5e-3
RECOVERY_TOLERANCE = 0.05e-3
KICK_WINDOW = 50e-9
LOAD_VOLTS = 0.37
SHUNT = " rshunt=1e12"


def window_points(count=POINTS, window=WINDOW):
    return [float(v) for v in np.linspace(window[0], window[1], count)]


# measurements

def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape:
        raise ValueError("vctrl and frequency must be 1-D and of equal length")
    if len(vctrl) < 3:
        raise ValueError("a band needs at least three points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("non-finite point")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must rise from point to point")
    if np.any(freq <= 0):
        raise ValueError("frequency must be positive")
    return vctrl, freq


def shape_pct(low, mid, high):
    """Mid-window frequency against the geometric mean of the band's ends, in percent."""
    values = [float(low), float(mid), float(high)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("band frequencies must be positive and finite")
    return 100.0 * (values[1] / math.sqrt(values[0] * values[2]) - 1.0)


def window_span(window):
    """The window's two ends as floats, checked to be a span."""
    low, high = (float(x) for x in window)
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise ValueError(f"window ({low}, {high}) is not a span")
    return low, high


def band_window(pump, plan=WINDOW):
    """Span of vctrl inside both the plan's control window and the pump's own window."""
    pump_low, pump_high = window_span(pump)
    plan_low, plan_high = window_span(plan)
    low, high = max(pump_low, plan_low), min(pump_high, plan_high)
    if low >= high:
        raise ValueError(f"the pump's window {pump_low:.3f} to {pump_high:.3f} V misses the "
                         f"plan's {plan_low:.3f} to {plan_high:.3f} V")
    return low, high


def window_curve(vctrl, freq, window):
    """A band's curve over the window alone: the measured points inside it and a point
    interpolated at each end. The curve must cover the whole window."""
    vctrl, freq = _curve(vctrl, freq)
    low, high = window_span(window)
    if low < vctrl[0] - 1e-9 or high > vctrl[-1] + 1e-9:
        raise ValueError(f"the curve from {vctrl[0]:.3f} to {vctrl[-1]:.3f} V does not cover "
                         f"the window {low:.3f} to {high:.3f} V")

    # grid points within a microvolt of an end would leave a segment too short to slope
    inside = vctrl[(vctrl > low + 1e-6) & (vctrl < high - 1e-6)]
    volts = np.concatenate([[low], inside, [high]])
    return volts, np.interp(volts, vctrl, freq)


def gains(vctrl, freq, window=None):
    """Slopes at the bottom, middle and top of the window, in frequency units per volt.

    The bottom and top are the segments that hold the window's ends, and the middle is the
    chord across the middle half of the window. Without a window the curve's own span is
    used."""
    vctrl, freq = _curve(vctrl, freq)
    volts, freqs = window_curve(vctrl, freq, window or (vctrl[0], vctrl[-1]))
    slope = np.diff(freqs) / np.diff(volts)
    centre, quarter = 0.5 * (volts[0] + volts[-1]), 0.25 * (volts[-1] - volts[0])
    ends = np.interp([centre - quarter, centre + quarter], vctrl, freq)
    return float(slope[0]), float((ends[1] - ends[0]) / (2 * quarter)), float(slope[-1])


def band_figures(vctrl, freq, window):
    """Ends, middle, shape and gains of one band's tuning curve within the window."""
    volts, freqs = window_curve(vctrl, freq, window)
    mid = float(np.interp(0.5 * (volts[0] + volts[-1]), volts, freqs))
    low_gain, mid_gain, high_gain = gains(vctrl, freq, window)
    return {"low": float(freqs.min()), "high": float(freqs.max()), "mid": mid,
            "shape_pct": shape_pct(freqs[0], mid, freqs[-1]),
            "gain_lo": low_gain, "gain_mid": mid_gain, "gain_hi": high_gain}


def least_overlap_pct(bands):
    """Least overlap of neighbouring bands, ordered by frequency, as a share of the narrower span.

    A gap between two bands gives a negative figure."""
    if len(bands) < 2:
        raise ValueError("overlap needs two bands or more")
    spans = []
    for low, high in bands:
        low, high = float(low), float(high)
        if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
            raise ValueError(f"band ({low}, {high}) is not a span")
        spans.append((low, high))
    spans.sort()
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(spans, spans[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        share = 100.0 * (high_a - low_b) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def trim_point(target, f_ref=250e6):
    """Frequency at which trim measures for a target: the integer ratio 16 + 2 k nearest it,
    with k from 0 to 6 (a target half way between two goes up, as the logic rounds)."""
    k = min(max(math.floor((target / f_ref - 16) / 2 + 0.5), 0), 6)
    return (16 + 2 * k) * f_ref


def kept_band(centres, target):
    """The band that band search keeps for a target: centres maps each code to the band's
    frequency at the preset voltage, and the kept band is the one nearest the point half way
    between the target and its trim point (the first of two equally near)."""
    aim = 0.5 * (target + trim_point(target))
    return min(centres, key=lambda code: abs(centres[code] - aim))


def search_visits(centres, aim):
    """Bands that band search visits for an aim, with the logic's rule: binary from band 4,
    up while the band's frequency is below the aim."""
    low, high = 0, BANDS - 1
    visited = []
    while low <= high:
        band = (low + high + 1) // 2
        visited.append(band)
        if centres[band] < aim:
            low = band + 1
        else:
            high = band - 1
    return visited


def search_bands(centres, targets=TARGETS):
    """The bands that band search can keep for the targets, and those it visits on the way,
    from each band's frequency at the preset voltage."""
    kept, visited = set(), set()
    for target in targets:
        aim = 0.5 * (target + trim_point(target))
        kept.add(kept_band(centres, target))
        visited.update(search_visits(centres, aim))
    return sorted(kept), sorted(visited)


def select_limit_hz(divider_hz):
    """Highest ring frequency that band search may meet: 10 % under the divider's highest
    working input, under the divider clock's constraint times 16 and under the edge count's
    wrap."""
    if not (math.isfinite(divider_hz) and divider_hz > 0):
        raise ValueError(f"{divider_hz} Hz is not a divider input")
    return min((1 - SELECT_MARGIN) * divider_hz, CLK_DIV_HZ, COUNT_WRAP_HZ)


def fastest(points):
    """The fastest of (band, frequency) pairs, as (band, frequency)."""
    points = [(int(band), float(freq)) for band, freq in points]
    if not points or not all(math.isfinite(freq) and freq > 0 for _, freq in points):
        raise ValueError("fastest needs positive frequencies")
    return max(points, key=lambda point: point[1])


def hold_margin_pct(bands, lowest=4.0e9, highest=7.0e9, step=5e6):
    """Least distance from a target to the ends of the band that keeps it, in percent.

    bands holds each band's (lowest, centre, highest) frequency: its ends inside the band
    window (band_window, window_curve) and its frequency at the preset voltage, where band
    search counts.
    Band search keeps the band whose centre is nearest the point half way between the target
    and its trim point (trim_point), so that the band holds both. Targets from lowest to
    highest in steps of step count. The margin is how far the ring may drift at a fixed code
    before that target leaves the band's window.
    """
    entries = []
    for low, mid, high in bands:
        low, mid, high = float(low), float(mid), float(high)
        if not all(math.isfinite(x) for x in (low, mid, high)) or not low < mid < high:
            raise ValueError(f"band ({low}, {mid}, {high}) is not ordered")
        entries.append((mid, low, high))
    if len(entries) < 2:
        raise ValueError("hold margin needs two bands or more")
    if not (math.isfinite(lowest) and math.isfinite(highest) and 0 < lowest <= highest
            and step > 0):
        raise ValueError("the target range is not a span")
    centres = dict(enumerate(entry[0] for entry in entries))
    worst = None
    for index in range(int(math.floor((highest - lowest) / step + 1e-9)) + 1):
        target = lowest + index * step
        _, low, high = entries[kept_band(centres, target)]
        margin = 100.0 * min(high / target - 1.0, 1.0 - low / target)
        worst = margin if worst is None else min(worst, margin)
    return worst


def gain_at(vctrl, freq, volts):
    """Slope of the measured segment that holds a control voltage, in frequency units per volt."""
    vctrl, freq = _curve(vctrl, freq)
    if not vctrl[0] <= volts <= vctrl[-1]:
        raise ValueError(f"{volts} V is outside the measured curve")
    index = min(int(np.searchsorted(vctrl, volts, side="right")) - 1, len(vctrl) - 2)
    return float((freq[index + 1] - freq[index]) / (vctrl[index + 1] - vctrl[index]))


def mean_power(t, current, vdd, edges):
    """Supply power over whole oscillator cycles, from the first to the last rising edge."""
    if len(edges) < 2:
        raise ValueError("fewer than two edges for the power window")
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few samples in the power window")
    charge = np.trapezoid(current[inside], t[inside])
    return -vdd * charge / (t[inside][-1] - t[inside][0])


def band_centres(bands, preset_v):
    """Each band's frequency at the preset voltage, where band search counts it."""
    centres = {}
    for code, curve in bands.items():
        volts, freqs = _curve(*curve)
        if not volts[0] <= preset_v <= volts[-1]:
            raise ValueError(f"the preset's {preset_v} V is outside band {code}'s curve")
        centres[code] = float(np.interp(preset_v, volts, freqs))
    return centres


def lock_points(bands, preset_v, targets=TARGETS):
    """Band that band search keeps for each target and the control voltage that gives it.

    bands maps each code to its (vctrl, frequency) curve. The kept band is the one whose
    frequency at the preset voltage is nearest the point half way between the target and its
    trim point, as in hold_margin_pct. A target beyond the ends of the kept band's curve gets
    None for its voltage.
    """
    if len(bands) < 2:
        raise ValueError("lock points need two bands or more")
    curves = {code: _curve(*curve) for code, curve in bands.items()}
    mids = band_centres(curves, preset_v)
    result = []
    for target in targets:
        target = float(target)
        if not (math.isfinite(target) and target > 0):
            raise ValueError(f"target {target} is not a frequency")
        code = kept_band(mids, target)
        volts, freqs = curves[code]
        if np.any(np.diff(freqs) <= 0):
            raise ValueError(f"band {code} does not rise with vctrl")
        found = float(np.interp(target, freqs, volts)) if freqs[0] <= target <= freqs[-1] else None
        result.append((target, code, found))
    return result


def outside_window(locks, window):
    """Lock points whose voltage is missing or outside the control window."""
    low, high = window_span(window)
    return [(target, code, volts) for target, code, volts in locks
            if volts is None or not low <= volts <= high]


def band_order_faults(bands):
    """Points at which a band is not faster than the code below it, as (code, vctrl)."""
    codes = sorted(bands)
    if len(codes) < 2:
        raise ValueError("band order needs two bands or more")
    curves = {code: _curve(*bands[code]) for code in codes}
    faults = []
    for lower, upper in zip(codes, codes[1:]):
        volts, slow = curves[lower]
        other, fast = curves[upper]
        if len(volts) != len(other) or not np.allclose(volts, other):
            raise ValueError(f"bands {lower} and {upper} are measured at different voltages")
        faults += [(upper, float(v)) for v, a, b in zip(volts, slow, fast) if not b > a]
    return faults


def bias_gain(low_freq, high_freq, step=BIAS_STEP):
    """Frequency gain from the bias line, from points step below and above its operating point."""
    values = [float(low_freq), float(high_freq), float(step)]
    if not all(math.isfinite(x) for x in values) or values[0] <= 0 or values[1] <= 0:
        raise ValueError("bias gain needs two positive frequencies")
    if values[2] <= 0:
        raise ValueError("bias step must be positive")
    return (values[1] - values[0]) / (2 * values[2])


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and voltage must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise from sample to sample")
    return t, v


def settle_time(t, v, start, final, tolerance):
    """Time from start until v enters final +- tolerance for the rest of the trace."""
    t, v = _trace(t, v)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:.3e} s is outside the trace")
    excess = np.abs(v - final) - tolerance
    outside = np.nonzero((t >= start) & (excess > 0))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError("the trace ends outside the tolerance")
    a, b = excess[last], excess[last + 1]
    crossing = t[last] + (t[last + 1] - t[last]) * a / (a - b)
    return float(max(crossing, start) - start)


def peak_step(t, v, start, stop, reference):
    """Largest excursion of v from reference between start and stop, with its sign."""
    t, v = _trace(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the step window")
    excursion = v[inside] - reference
    return float(excursion[np.argmax(np.abs(excursion))])


def mean_between(t, v, start, stop):
    """Time average of v between start and stop."""
    t, v = _trace(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples to average")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def worst_floor(nominal, seeds):
    """Highest lowest frequency over the nominal run and the seeds."""
    values = [float(nominal)] + [float(x) for x in seeds]
    if len(values) < 2 or not all(math.isfinite(x) and x > 0 for x in values):
        raise ValueError("floor needs the nominal run and at least one seed, all positive")
    return max(values)


def worst_ceiling(nominal, seeds):
    """Lowest highest frequency over the nominal run and the seeds."""
    values = [float(nominal)] + [float(x) for x in seeds]
    if len(values) < 2 or not all(math.isfinite(x) and x > 0 for x in values):
        raise ValueError("ceiling needs the nominal run and at least one seed, all positive")
    return min(values)


# decks

def logic_driver(net, level):
    """A bench inverter from a static level, so the block sees a real driver."""
    geometry = "asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07"
    return "\n".join([
        f"Vin_{net} {net}_in 0 {{{1 - level}*vdd}}",
        f"Nbp_{net} {net} {net}_in vbench vbench pmos_rvt l=20n nfin=2 {geometry}",
        f"Nbn_{net} {net} {net}_in 0 0 nmos_rvt l=20n nfin=2 {geometry}",
    ])


def circuit(band, vctrl, hold=None, start=None, pbias=None, frozen=False):
    """Ring, buffer and prescaler at one band, with rbias from qs_ringbias or held at a level.

    start maps nodes to a first guess of the operating point, or with frozen to their initial
    conditions for a run without one. pbias, when given, replaces the bias core by a source at
    that voltage."""
    levels = {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    levels["pd"] = 0
    levels["preset"] = 1
    drivers = "\n".join(logic_driver(net, level) for net, level in levels.items())
    geometry = "asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07"
    if hold is None:
        ring_bias = "xrb vbiasd 0 pd preset pbias rbias qs_ringbias"
    else:
        ring_bias = f".param rb={hold:.6f}\nVrb rbias 0 {{rb}}"
    core = "xbias vbiasd 0 pd nbias pbias qs_bias"
    if pbias is not None:
        core = f"Vpbias pbias 0 {pbias:.6f}"
    guess = ".ic v(osc)=0"
    if start and frozen:
        nodes = dict(start, vctrl=vctrl, osc=0.0)
        guess = ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items())
        guess += "".join(f" v({supply})={{vdd}}" for supply in ("vring", "vbiasd", "vdiv", "vbench"))
    elif start:
        guess += "\n.nodeset " + " ".join(f"v({node})={value:.5f}" for node, value in start.items())
    return f"""
* supplies: ring and buffer on vring, so their power is read alone
Vring vring 0 {{vdd}}
Vbias vbiasd 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}
Vbench vbench 0 {{vdd}}
{drivers}

* control voltage through the filter's series resistor and last capacitor
.param vc={vctrl:.4f}
Vc vc_src 0 {{vc}}
Rc vc_src vctrl {{1.0k*rscale}}
Cc vctrl 0 {{2.4p*cscale}}

{core}
{ring_bias}
xvco vring 0 vctrl b0 b1 b2 rbias osc qs_vco
xbuf vring 0 osc clk_out qs_buffer
Cload clk_out 0 20f
xps vdiv 0 osc psq psqb qs_prescaler

* first divide-by-2/3 cell's clock input, as a two-fin inverter on each output
Nlqp lq psq vdiv vdiv pmos_slvt l=20n nfin=2 {geometry}
Nlqn lq psq 0 0 nmos_slvt l=20n nfin=2 {geometry}
Nlbp lb psqb vdiv vdiv pmos_slvt l=20n nfin=2 {geometry}
Nlbn lb psqb 0 0 nmos_slvt l=20n nfin=2 {geometry}

{guess}
.options method=trap
"""


def stepped(parameter, values, name, stop=STOP, uic=False):
    """One transient at each value of a parameter."""
    points = " ".join(f"{value:.6f}" for value in values)
    return f"""
.control
set wr_singlescale
let index = 0
foreach v {points}
  alterparam {parameter} = $v
  reset
  tran 1p {stop:.3e} 0 {MAX_STEP}{" uic" if uic else ""}
  wrdata {name}_{{$&index}}.txt v(osc) i(vring)
  let index = index + 1
end
.endc
"""


def deck(band, voltages, name, stop=STOP, start=None, pbias=None):
    return circuit(band, voltages[0], start=start, pbias=pbias) + stepped("vc", voltages, name, stop)


def held_deck(band, vctrl, levels, name, stop=STOP, start=None, pbias=None):
    return (circuit(band, vctrl, hold=levels[0], start=start, pbias=pbias)
            + stepped("rb", levels, name, stop))


def fixed_share_load(text):
    """The ring's fixed share devices (Nbias with its m, or Nbias1, Nbias2, ...) from qs_vco,
    as a load on rbias."""
    inside, loads = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        if name == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "qs_vco"
        elif name == ".ends":
            inside = False
        elif inside and re.fullmatch(r"nbias\d*", name):
            if len(words) < 6 or words[2].lower() != "rbias":
                raise spice.SimError(f"qs_vco's {words[0]} is not on rbias: {line.strip()}")
            loads.append(f"Nload{len(loads) + 1} load rbias 0 0 " + " ".join(words[5:]))
    if not loads:
        raise spice.SimError("no Nbias device in qs_vco")
    return "\n".join(loads)


def bias_line_deck(vdd, load):
    pd = f"pwl(0 {vdd} {PD_FALL:.6e} {vdd} {PD_FALL + EDGE:.6e} 0)"
    preset = f"pwl(0 {vdd} {PRESET_FALL:.6e} {vdd} {PRESET_FALL + EDGE:.6e} 0)"
    return f"""
Vdd vdd 0 {{vdd}}
Vpd pd 0 {pd}
Vpreset preset 0 {preset}
xbias vdd 0 pd nbias pbias qs_bias
xrb vdd 0 pd preset pbias rbias qs_ringbias

* the ring's fixed share device, drain near its operating point
* The drain source has 10 ohm in series: held stiff, the 27 devices lost the time step 0.5 ns
* into the run at ss and -40 C.
Vload load_src 0 {LOAD_VOLTS}
Rload load_src load 10
{load}

* Start from the power-down state rather than an operating point, because at ff and -40 C
* no DC method finds that state. Steps stay at 0.2 ns or less, because with longer ones the
* core's stack nodes lose the time step when pd falls at ff.
.ic v(vdd)={vdd} v(pd)={vdd} v(preset)={vdd} v(load)={LOAD_VOLTS} v(pbias)={vdd} v(nbias)=0 v(rbias)=0
.options method=trap
.control
set wr_singlescale
tran 0.1n {BIAS_STOP:.4e} 0 0.2n uic
wrdata bias_line.txt v(rbias) v(nbias) v(pbias) v(xrb.diode)
.endc
"""


# runs

def read_points(folder, name, count, stop):
    """Frequency and ring-plus-buffer power of each transient, None where too few edges."""
    vdd = spice.corner()["vdd"]
    freqs, powers = [], []
    for index in range(count):
        t, v, current = spice.read(Path(folder) / f"{name}_{index}.txt")
        edges = waveform.crossings(t, v, vdd / 2, "rise")
        edges = edges[(edges >= SETTLE) & (edges <= stop)]
        if len(edges) < EDGES:
            freqs.append(None)
            powers.append(None)
            continue
        freqs.append(waveform.frequency(t, v, vdd / 2, SETTLE, stop))
        powers.append(mean_power(t, current, vdd, edges))
    return freqs, powers


def stop_for(freq):
    """Run length that gives EDGES settled edges at a frequency, within STOP to LONG_STOP."""
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency {freq} is not positive")
    stop = SETTLE + (EDGES + 0.5) * 1.1 / freq
    return min(max(math.ceil(stop / 0.1e-9 - 1e-6) * 0.1e-9, STOP), LONG_STOP)


def longer_stop(folder, name, indices):
    """Run length that gives EDGES settled edges at the slowest of some short points, from
    their edges after the first 0.3 ns; LONG_STOP when one of them has fewer than two."""
    vdd = spice.corner()["vdd"]
    stop = 0.0
    for index in indices:
        t, v, _ = spice.read(Path(folder) / f"{name}_{index}.txt")
        edges = waveform.crossings(t, v, vdd / 2, "rise")
        edges = edges[edges >= 0.3e-9]
        if len(edges) < 2:
            return LONG_STOP
        stop = max(stop, SETTLE + (EDGES + 0.5) * 1.1 * float(np.max(np.diff(edges))))
    return min(math.ceil(stop / 0.1e-9 - 1e-6) * 0.1e-9, LONG_STOP)


def run_points(folder, build, values, name, text=None, start=None, stop=STOP):
    """Frequency and power at each value, from one deck built by build(values, name, stop, start).

    Every point first runs for stop. Slow points that give too few edges run again for just
    long enough, which costs less than a long run everywhere. text replaces the cells of the
    deck, for a netlist with mismatch."""
    def simulate(points, label, stop):
        # The operating point of the stacked bias core at ff and -40 C converges on some seeds
        # only with a first guess and on others only without one, so a deck that fails with the
        # bias nodes from the start-up transient as .nodeset runs again without them, and then
        # with a 1 Tohm shunt on every node.
        attempts = ([(label, start, "")] if start else []) + [(f"{label}_plain", None, "")]
        attempts.append((f"{label}_shunt", None, SHUNT))
        for index, (deck_name, guess, options) in enumerate(attempts):
            body = build(points, deck_name, stop, guess).replace(".options method=trap",
                                                                 ".options method=trap" + options)
            try:
                if text is None:
                    spice.run(body, folder, deck_name, cells=CELLS)
                else:
                    spice.run(text + body, folder, deck_name, include_cells=False)
            except spice.SimError:
                if index + 1 == len(attempts):
                    raise
                continue
            return deck_name, read_points(folder, deck_name, len(points), stop)

    used, (freqs, powers) = simulate(values, name, stop)
    short = [k for k, freq in enumerate(freqs) if freq is None]
    if short:
        _, again = simulate([values[k] for k in short], f"{name}_long",
                            longer_stop(folder, used, short))
        for k, freq, power in zip(short, *again):
            if freq is None:
                raise spice.SimError(f"{name} at {values[k]:.4f}: ring did not oscillate")
            freqs[k], powers[k] = freq, power
    return freqs, powers


def run_band(folder, band, voltages, name, text=None, start=None, pbias=None, stop=STOP):
    """Frequency and ring-plus-buffer power at each control voltage of one band."""
    return run_points(
        folder, lambda points, label, length, guess: deck(band, points, label, length, guess, pbias),
        voltages, name, text, start, stop)


def control_window(folder):
    """Span of vctrl in which the pump at the middle code stays within its current limits."""
    import pump

    sweep = pump.currents(Path(folder) / "pump", PUMP_CODE)
    return pump.window(sweep["vctrl"], sweep["up"], sweep["dn"])


def bias_line(folder, text=None):
    """rbias after pd falls with preset high, and after preset falls.

    text replaces the cells of the deck, for a netlist with mismatch."""
    vdd = spice.corner()["vdd"]
    if text is None:
        load = fixed_share_load(spice.netlist(CELLS))
        spice.run(bias_line_deck(vdd, load), folder, "bias_line", cells=CELLS)
    else:
        load = fixed_share_load(text)
        spice.run(text + bias_line_deck(vdd, load), folder, "bias_line", include_cells=False)
    t, v, nbias, pbias, diode = spice.read(Path(folder) / "bias_line.txt")
    held = mean_between(t, v, PRESET_FALL - 20e-9, PRESET_FALL)
    start = {node: mean_between(t, trace, PRESET_FALL - 20e-9, PRESET_FALL)
             for node, trace in (("nbias", nbias), ("pbias", pbias), ("rbias", v), ("xrb.diode", diode))}
    free = mean_between(t, v, BIAS_STOP - 20e-9, BIAS_STOP)
    return {
        "rbias_v": held,
        "settle_s": settle_time(t, v, PD_FALL, held, SETTLE_TOLERANCE),
        "kick_v": peak_step(t, v, PRESET_FALL, PRESET_FALL + KICK_WINDOW, held),
        "shift_v": free - held,
        "recovery_s": settle_time(t, v, PRESET_FALL, free, RECOVERY_TOLERANCE),
        "start": start,
    }


def single_point(folder, band, volts, name, text=None, start=None, stop=STOP, own=None):
    """Frequency of one band at one control voltage.

    A point whose operating point converges neither from the guess nor without one runs from
    initial conditions instead: the bias nodes from own() (or start), vctrl and the supplies."""
    try:
        return run_band(folder, band, [volts], name, text, start, stop=stop)[0][0]
    except spice.SimError:
        first = own() if own else start
        if not first:
            raise
    freqs, _ = run_points(
        folder, lambda points, label, length, _: (circuit(band, volts, start=first, frozen=True)
                                                  + stepped("vc", points, label, length, uic=True)),
        [volts], f"{name}_frozen", text, stop=stop)
    return freqs[0]


def seed_ends(folder, seed, start, floor, window):
    """Lowest band at the bottom of the window and highest band at the top, one seed.

    The bottom run is long enough for a seed 30 % below the nominal floor."""
    text = spice.mismatch(spice.netlist(CELLS), seed)
    ends = []
    for band, volts, stop in ((0, window[0], stop_for(0.7 * floor)), (BANDS - 1, window[1], STOP)):
        ends.append(single_point(folder, band, volts, f"seed{seed}_band{band}", text, start, stop,
                                 lambda: bias_line(Path(folder) / f"seed{seed}", text)["start"]))
    return ends


# figures

def sweep():
    started = spice.cpu_seconds()
    folder = spice.workdir("vco")
    faults = []

    line = bias_line(folder)
    print(f"rbias_v = {line['rbias_v']:.5f}")
    print(f"rbias_settle_ns = {line['settle_s'] * 1e9:.1f}")
    if line["settle_s"] > BIAS_WAIT:
        faults.append(f"rbias takes {line['settle_s'] * 1e9:.0f} ns to settle within "
                      f"{SETTLE_TOLERANCE * 1e3:.1f} mV, longer than the {BIAS_WAIT * 1e9:.0f} ns bias wait")

    # The band ends count only where the pump can hold vctrl, so every figure below is read
    # inside both the plan's window and the pump's own at this corner.
    import pump

    preset_v = pump.preset_source(folder)["voltage_v"]
    pump_window = control_window(folder)
    window = band_window(pump_window)
    print(f"preset_v = {preset_v:.4f}")
    print(f"window_low_v = {pump_window[0]:.4f}")
    print(f"window_high_v = {pump_window[1]:.4f}")
    print(f"band_window_low_v = {window[0]:.4f}")
    print(f"band_window_high_v = {window[1]:.4f}")

    # The nominal curves hold pbias at its start-up value, which keeps the bias core's hundred
    # devices out of forty transients. The seeds keep the core, because they need its mismatch.
    voltages = window_points()
    # From the top band down, each band's runs are as long as the band above's floor asks for.
    table = {}
    stop = STOP
    for band in reversed(range(BANDS)):
        freqs, _ = run_band(folder, band, voltages, f"band{band}", start=line["start"],
                            pbias=line["start"]["pbias"], stop=stop)
        table[band] = (voltages, freqs)
        stop = stop_for(min(freqs) / 1.35)
    table = dict(sorted(table.items()))

    figures = {band: band_figures(*table[band], window) for band in range(BANDS)}
    low = min(f["low"] for f in figures.values())
    high = max(f["high"] for f in figures.values())
    overlap = least_overlap_pct([(f["low"], f["high"]) for f in figures.values()])
    # Band search counts each band with vctrl held by the pump's preset.
    centres = band_centres(table, preset_v)
    curves = {band: window_curve(*table[band], window) for band in range(BANDS)}
    held = {band: (float(curves[band][1][0]), float(curves[band][1][-1])) for band in range(BANDS)}
    margin = hold_margin_pct([(held[b][0], centres[b], held[b][1]) for b in range(BANDS)])
    for band in range(BANDS):
        f = figures[band]
        print(f"band{band}_low_ghz = {f['low'] / 1e9:.4f}")
        print(f"band{band}_high_ghz = {f['high'] / 1e9:.4f}")
        print(f"band{band}_mid_ghz = {f['mid'] / 1e9:.4f}")
        print(f"band{band}_shape_pct = {f['shape_pct']:.2f}")
        for part in ("lo", "mid", "hi"):
            print(f"band{band}_gain_{part}_ghz_per_v = {f['gain_' + part] / 1e9:.3f}")
    print(f"shape_worst_pct = {max(abs(f['shape_pct']) for f in figures.values()):.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"hold_margin_pct = {margin:.2f}")

    # band order, so a swapped decoder bit fails
    order = band_order_faults(curves)
    print(f"band_order_faults = {len(order)}")
    for code, volts in order:
        faults.append(f"band {code} is not faster than band {code - 1} at {volts:.3f} V")

    # every lock voltage inside the band window
    locks = lock_points(table, preset_v)
    found = [volts for _, _, volts in locks if volts is not None]
    outside = outside_window(locks, window)
    if found:
        print(f"lock_low_v = {min(found):.4f}")
        print(f"lock_high_v = {max(found):.4f}")
    print(f"lock_outside = {len(outside)}")
    for target, code, volts in outside:
        where = "beyond the band's curve" if volts is None else f"at {volts:.3f} V"
        faults.append(f"{target / 1e9:.2f} GHz in band {code} locks {where}, outside the "
                      f"window {window[0]:.3f} to {window[1]:.3f} V")

    # Fastest band that band search meets: every band it can keep or visit, with vctrl at the
    # supply, and the visited bands also at the preset, where the search counts them.
    entry = spice.corner()
    kept, visited = search_bands(centres)
    supply = {}
    for code in sorted(set(kept) | set(visited)):
        supply[code] = run_band(folder, code, [entry["vdd"]], f"supply{code}", start=line["start"],
                                pbias=line["start"]["pbias"])[0][0]
        print(f"band{code}_supply_ghz = {supply[code] / 1e9:.4f}")
    limit = select_limit_hz(DIVIDER_HIGHEST.get(entry["name"], min(DIVIDER_HIGHEST.values())))
    select_band, select_top = fastest(supply.items())
    search_band, search_top = fastest((code, centres[code]) for code in visited)
    print(f"select_bands = {''.join(str(code) for code in sorted(supply))}")
    print(f"fastest_select_ghz = {select_top / 1e9:.4f}")
    print(f"fastest_select_band = {select_band}")
    print(f"fastest_select_corner = {entry['name']}")
    print(f"search_preset_max_ghz = {search_top / 1e9:.4f}")
    print(f"search_preset_band = {search_band}")
    print(f"select_limit_ghz = {limit / 1e9:.4f}")
    # No row judges these yet, so a miss is printed for the pending list and fails nothing.
    print(f"fastest_select_margin_pct = {100 * (1 - select_top / limit):.2f}")
    print(f"search_preset_margin_pct = {100 * (1 - search_top / limit):.2f}")

    # gains at the 6 GHz lock point, from vctrl and from the bias line
    _, band, vlock = lock_points(table, preset_v, [TARGET])[0]
    if vlock is None:
        raise ValueError(f"{TARGET / 1e9:.1f} GHz lies beyond band {band}")
    volts, freqs = table[band]
    kvco = gain_at(volts, freqs, vlock)
    levels = [line["rbias_v"] + step for step in (-BIAS_STEP, 0.0, BIAS_STEP)]
    held, held_power = run_points(
        folder, lambda points, label, stop, guess: held_deck(band, vlock, points, label, stop, guess,
                                                             line["start"]["pbias"]),
        levels, "kbias", start=line["start"])
    kbias = bias_gain(held[0], held[2])
    print(f"band_6g = {band}")
    print(f"vctrl_6g_v = {vlock:.4f}")
    print(f"freq_6g_ghz = {held[1] / 1e9:.4f}")
    print(f"kvco_6g_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"kbias_6g_ghz_per_v = {kbias / 1e9:.3f}")
    print(f"power_mw = {held_power[1] * 1e3:.4f}")

    # what the ring does when preset falls
    print(f"preset_kick_mv = {line['kick_v'] * 1e3:.4f}")
    print(f"preset_kick_mhz = {line['kick_v'] * kbias / 1e6:.3f}")
    print(f"preset_shift_mv = {line['shift_v'] * 1e3:.4f}")
    print(f"preset_shift_mhz = {line['shift_v'] * kbias / 1e6:.3f}")
    print(f"preset_recovery_ns = {line['recovery_s'] * 1e9:.0f}")

    # band ends with mismatch
    floors, ceilings = [], []
    for seed in SEEDS:
        floor, ceiling = seed_ends(folder, seed, line["start"], low, window)
        floors.append(floor)
        ceilings.append(ceiling)
        print(f"seed{seed}_low_ghz = {floor / 1e9:.4f}")
        print(f"seed{seed}_high_ghz = {ceiling / 1e9:.4f}")
    print(f"low_nominal_ghz = {low / 1e9:.4f}")
    print(f"high_nominal_ghz = {high / 1e9:.4f}")
    print(f"low_spread_ghz = {(max(floors) - min(floors)) / 1e9:.4f}")
    print(f"high_spread_ghz = {(max(ceilings) - min(ceilings)) / 1e9:.4f}")
    print(f"low_ghz = {worst_floor(low, floors) / 1e9:.4f}")
    print(f"high_ghz = {worst_ceiling(high, ceilings) / 1e9:.4f}")

    cpu = spice.cpu_seconds() - started
    print(f"cpu_s = {cpu:.0f}")
    print(f"cpu_vco_s = {cpu:.0f}")
    return faults


def drift():
    """One band at one control voltage, typical models, over temperature and supply."""
    started = spice.cpu_seconds()
    os.environ.setdefault("QS_CORNER", "tt")
    folder = spice.workdir("vco/drift")
    results = {}
    for temp in (-40, 25, 125):
        for vdd in (0.665, 0.70, 0.735):
            os.environ["QS_TEMP"] = str(temp)
            os.environ["QS_VDD"] = str(vdd)
            name = f"drift_{temp}_{int(vdd * 1000)}".replace("-", "m")
            start = bias_line(Path(folder) / name)["start"]
            results[(temp, vdd)] = single_point(folder, DRIFT_BAND, DRIFT_VCTRL, name, start=start)
            print(f"drift_{name[6:]}_ghz = {results[(temp, vdd)] / 1e9:.4f}")
    nominal = results[(25, 0.70)]
    values = np.array(list(results.values()))
    print(f"drift_band = {DRIFT_BAND}")
    print(f"drift_vctrl_v = {DRIFT_VCTRL:.3f}")
    print(f"drift_low_pct = {100 * (values.min() / nominal - 1):.2f}")
    print(f"drift_high_pct = {100 * (values.max() / nominal - 1):.2f}")
    print(f"drift_spread_pct = {100 * (values.max() - values.min()) / nominal:.2f}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.0f}")
    return []


def main():
    try:
        faults = drift() if len(sys.argv) > 1 and sys.argv[1] == "drift" else sweep()
    except (spice.SimError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"vco bench failed: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
