#!/usr/bin/env python3
"""Oscillator bench: every band over the control window, loaded by the buffer and the prescaler."""

import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402
import waveform  # noqa: E402

CELLS = ["qs_bias", "qs_vco", "qs_buffer", "qs_prescaler"]
BANDS = 8
WINDOW = (0.20, 0.50)
POINTS = 5
TARGET = 6.0e9
SETTLE = 0.8e-9
STOP = 3.2e-9
MAX_STEP = "1.5p"
DRIFT_BAND = int(os.environ.get("QS_DRIFT_BAND", "4"))
DRIFT_VCTRL = float(os.environ.get("QS_DRIFT_VCTRL", "0.35"))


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


def gains(vctrl, freq):
    """Slopes at the bottom, middle and top of the window, in frequency units per volt.

    The bottom and top are the outer segments, and the middle is the chord across the
    points either side of the mid-window point."""
    vctrl, freq = _curve(vctrl, freq)
    slope = np.diff(freq) / np.diff(vctrl)
    centre = len(vctrl) // 2
    if len(vctrl) % 2:
        middle = (freq[centre + 1] - freq[centre - 1]) / (vctrl[centre + 1] - vctrl[centre - 1])
    else:
        middle = slope[centre - 1]
    return float(slope[0]), float(middle), float(slope[-1])


def band_figures(vctrl, freq):
    """Ends, middle, shape and gains of one band's tuning curve."""
    vctrl, freq = _curve(vctrl, freq)
    middle_volts = 0.5 * (vctrl[0] + vctrl[-1])
    mid = float(np.interp(middle_volts, vctrl, freq))
    low, high = float(freq.min()), float(freq.max())
    low_gain, mid_gain, high_gain = gains(vctrl, freq)
    return {"low": low, "high": high, "mid": mid,
            "shape_pct": shape_pct(freq[0], mid, freq[-1]),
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


def hold_margin_pct(bands, lowest=4.0e9, highest=7.0e9):
    """Least distance from a target to the ends of the band that keeps it, in percent.

    Band search keeps the band whose mid-window frequency is nearest the target, so band i
    serves the targets between the midpoints of its mid and its neighbours' mids. Only
    targets from lowest to highest count. The margin is how far the ring may drift at a fixed
    code before that target leaves the band's window.
    """
    entries = []
    for low, mid, high in bands:
        low, mid, high = float(low), float(mid), float(high)
        if not all(math.isfinite(x) for x in (low, mid, high)) or not low < mid < high:
            raise ValueError(f"band ({low}, {mid}, {high}) is not ordered")
        entries.append((mid, low, high))
    if len(entries) < 2:
        raise ValueError("hold margin needs two bands or more")
    entries.sort()
    mids = [entry[0] for entry in entries]
    worst = None
    for index, (mid, low, high) in enumerate(entries):
        first = (mids[index - 1] + mid) / 2 if index > 0 else -math.inf
        last = (mid + mids[index + 1]) / 2 if index + 1 < len(mids) else math.inf
        first, last = max(first, lowest), min(last, highest)
        if first > last:
            continue
        margin = 100.0 * min(high / last - 1.0, 1.0 - low / first)
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise ValueError("no band serves the target range")
    return worst


def nearest_point(table, target):
    """Band, index and frequency of the measured point nearest the target frequency."""
    best = None
    for band, (_, freqs) in table.items():
        for index, freq in enumerate(freqs):
            if best is None or abs(freq - target) < abs(best[2] - target):
                best = (band, index, freq)
    if best is None:
        raise ValueError("no measured points")
    return best


def local_gain(vctrl, freq, index):
    """Slope at one point, from its neighbours (one-sided at the window ends)."""
    vctrl, freq = _curve(vctrl, freq)
    before = max(index - 1, 0)
    after = min(index + 1, len(vctrl) - 1)
    return float((freq[after] - freq[before]) / (vctrl[after] - vctrl[before]))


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


# decks

def logic_driver(net, level):
    """A bench inverter from a static level, so the block sees a real driver."""
    geometry = "asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07"
    return "\n".join([
        f"Vin_{net} {net}_in 0 {{{1 - level}*vdd}}",
        f"Nbp_{net} {net} {net}_in vbench vbench pmos_rvt l=20n nfin=2 {geometry}",
        f"Nbn_{net} {net} {net}_in 0 0 nmos_rvt l=20n nfin=2 {geometry}",
    ])


def deck(band, voltages, name):
    levels = {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    levels["pd"] = 0
    drivers = "\n".join(logic_driver(net, level) for net, level in levels.items())
    points = " ".join(f"{volts:.4f}" for volts in voltages)
    geometry = "asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07"
    return f"""
* supplies: ring and buffer on vring, so their power is read alone
Vring vring 0 {{vdd}}
Vbias vbiasd 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}
Vbench vbench 0 {{vdd}}
{drivers}

* control voltage through the filter's series resistor and last capacitor
.param vc={voltages[0]:.4f}
Vc vc_src 0 {{vc}}
Rc vc_src vctrl {{1.0k*rscale}}
Cc vctrl 0 {{2.4p*cscale}}

xbias vbiasd 0 pd nbias pbias qs_bias
xvco vring 0 vctrl b0 b1 b2 nbias osc qs_vco
xbuf vring 0 osc clk_out qs_buffer
Cload clk_out 0 20f
xps vdiv 0 osc psq psqb qs_prescaler

* first divide-by-2/3 cell's clock input, as a two-fin inverter on each output
Nlqp lq psq vdiv vdiv pmos_slvt l=20n nfin=2 {geometry}
Nlqn lq psq 0 0 nmos_slvt l=20n nfin=2 {geometry}
Nlbp lb psqb vdiv vdiv pmos_slvt l=20n nfin=2 {geometry}
Nlbn lb psqb 0 0 nmos_slvt l=20n nfin=2 {geometry}

.ic v(osc)=0
.options method=trap
.control
set wr_singlescale
let index = 0
foreach v {points}
  alterparam vc = $v
  reset
  tran 1p {STOP:.3e} 0 {MAX_STEP}
  wrdata {name}_{{$&index}}.txt v(osc) i(vring)
  let index = index + 1
end
.endc
"""


def run_band(folder, band, voltages, name):
    """Frequency and ring-plus-buffer power at each control voltage of one band."""
    spice.run(deck(band, voltages, name), folder, name, cells=CELLS)
    vdd = spice.corner()["vdd"]
    freqs, powers = [], []
    for index in range(len(voltages)):
        t, v, current = spice.read(Path(folder) / f"{name}_{index}.txt")
        edges = waveform.crossings(t, v, vdd / 2, "rise")
        edges = edges[(edges >= SETTLE) & (edges <= STOP)]
        if len(edges) < 3:
            raise spice.SimError(f"{name} at {voltages[index]:.3f} V: ring did not oscillate")
        freqs.append(waveform.frequency(t, v, vdd / 2, SETTLE, STOP))
        powers.append(mean_power(t, current, vdd, edges))
    return freqs, powers


# figures

def sweep():
    started = spice.cpu_seconds()
    folder = spice.workdir("vco")
    voltages = window_points()
    table, power = {}, {}
    for band in range(BANDS):
        freqs, powers = run_band(folder, band, voltages, f"band{band}")
        table[band] = (voltages, freqs)
        power[band] = powers

    figures = {band: band_figures(*table[band]) for band in range(BANDS)}
    print(f"low_ghz = {min(f['low'] for f in figures.values()) / 1e9:.4f}")
    print(f"high_ghz = {max(f['high'] for f in figures.values()) / 1e9:.4f}")
    overlap = least_overlap_pct([(f["low"], f["high"]) for f in figures.values()])
    print(f"overlap_pct = {overlap:.2f}")
    margin = hold_margin_pct([(f["low"], f["mid"], f["high"]) for f in figures.values()])
    print(f"hold_margin_pct = {margin:.2f}")
    for band in range(BANDS):
        f = figures[band]
        print(f"band{band}_low_ghz = {f['low'] / 1e9:.4f}")
        print(f"band{band}_high_ghz = {f['high'] / 1e9:.4f}")
        print(f"band{band}_mid_ghz = {f['mid'] / 1e9:.4f}")
        print(f"band{band}_shape_pct = {f['shape_pct']:.2f}")
        for part in ("lo", "mid", "hi"):
            print(f"band{band}_gain_{part}_ghz_per_v = {f['gain_' + part] / 1e9:.3f}")
    print(f"shape_worst_pct = {max(abs(f['shape_pct']) for f in figures.values()):.2f}")

    band, index, freq = nearest_point(table, TARGET)
    volts, freqs = table[band]
    print(f"band_6g = {band}")
    print(f"vctrl_6g_v = {volts[index]:.4f}")
    print(f"freq_6g_ghz = {freq / 1e9:.4f}")
    print(f"kvco_6g_ghz_per_v = {local_gain(volts, freqs, index) / 1e9:.3f}")
    print(f"power_mw = {power[band][index] * 1e3:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.0f}")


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
            freqs, _ = run_band(folder, DRIFT_BAND, [DRIFT_VCTRL], name)
            results[(temp, vdd)] = freqs[0]
            print(f"drift_{name[6:]}_ghz = {freqs[0] / 1e9:.4f}")
    nominal = results[(25, 0.70)]
    values = np.array(list(results.values()))
    print(f"drift_band = {DRIFT_BAND}")
    print(f"drift_vctrl_v = {DRIFT_VCTRL:.3f}")
    print(f"drift_low_pct = {100 * (values.min() / nominal - 1):.2f}")
    print(f"drift_high_pct = {100 * (values.max() / nominal - 1):.2f}")
    print(f"drift_spread_pct = {100 * (values.max() - values.min()) / nominal:.2f}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.0f}")


def main():
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "drift":
            drift()
        else:
            sweep()
    except (spice.SimError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
