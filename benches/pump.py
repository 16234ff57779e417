#!/usr/bin/env python3
"""Detector, sampler and pump bench: currents over the window, reset pulse, charge against phase."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402
import waveform  # noqa: E402

CELLS = ["qs_bias", "qs_pfd", "qs_sampler", "qs_pump", "qs_filter"]
CODES = [0, 6, 16, 31]
OPERATING_CODE = 6
TARGET_UA = 35.0
MID_VCTRL = 0.35
SPAN = 0.10
PERIOD = 4e-9
DIV_HIGH = 0.5e-9
SETTLE_CYCLES = 3
COARSE_PS = [float(x) for x in range(-50, 51, 10)]
FINE_PS = [float(x) for x in range(-16, 17, 2)]
LINEAR_PS = 20.0
MAX_STEP = "1p"

FIN = {n: "asej={a:.3g} adej={a:.3g} psej={p:.3g} pdej={p:.3g}".format(
    a=n * 9.18e-16, p=2 * (n * 27e-9 + 34e-9)) for n in (2, 4)}


# measurements

def window(vctrl, i_up, i_dn, mid=MID_VCTRL, span=SPAN):
    """Widest span of vctrl around mid where both currents stay within span of their mid values."""
    vctrl = np.asarray(vctrl, dtype=float)
    i_up = np.abs(np.asarray(i_up, dtype=float))
    i_dn = np.abs(np.asarray(i_dn, dtype=float))
    if vctrl.ndim != 1 or vctrl.shape != i_up.shape or vctrl.shape != i_dn.shape:
        raise ValueError("vctrl and currents must be 1-D and of equal length")
    if len(vctrl) < 3 or not np.all(np.diff(vctrl) > 0):
        raise ValueError("vctrl must rise through at least three points")
    if not (np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise ValueError("non-finite current")
    if not vctrl[0] <= mid <= vctrl[-1]:
        raise ValueError("mid value outside the sweep")
    up_mid = np.interp(mid, vctrl, i_up)
    dn_mid = np.interp(mid, vctrl, i_dn)
    if up_mid <= 0 or dn_mid <= 0:
        raise ValueError("no current at the middle of the window")
    error = np.maximum(np.abs(i_up / up_mid - 1), np.abs(i_dn / dn_mid - 1)) - span
    centre = int(np.argmin(np.abs(vctrl - mid)))
    if error[centre] > 0:
        raise ValueError("currents already outside the span at the middle")
    edges = []
    for step in (-1, 1):
        k = centre
        while 0 <= k + step < len(vctrl) and error[k + step] <= 0:
            k += step
        if not 0 <= k + step < len(vctrl):
            edges.append(float(vctrl[k]))
            continue
        # interpolate where the error crosses the span
        a, b = error[k], error[k + step]
        edges.append(float(vctrl[k] + (vctrl[k + step] - vctrl[k]) * a / (a - b)))
    return edges[0], edges[1]


def cycle_charge(t, current, starts, length):
    """Charge of each window [start, start + length), trapezoidal."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise ValueError("time and current must be 1-D and of equal length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    charges = []
    for start in starts:
        stop = start + length
        if start < t[0] or stop > t[-1]:
            raise ValueError("window outside the run")
        inside = (t > start) & (t < stop)
        tt = np.concatenate(([start], t[inside], [stop]))
        ii = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
        charges.append(float(np.trapezoid(ii, tt)))
    return np.array(charges)


def zero_charge(phase, charge, linear=LINEAR_PS):
    """Phase of zero net charge and the slope there, from a line through the points within linear."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape:
        raise ValueError("phase and charge must be 1-D and of equal length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise ValueError("non-finite point")
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    sign = np.sign(charge)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(change) == 0:
        raise ValueError("the charge never changes sign")
    k = change[0]
    if charge[k + 1] == charge[k]:
        rough = phase[k]
    else:
        rough = phase[k] - charge[k] * (phase[k + 1] - phase[k]) / (charge[k + 1] - charge[k])
    near = np.abs(phase - rough) <= linear
    if np.count_nonzero(near) < 3:
        raise ValueError("too few points near the zero-charge point")
    slope, offset = np.polyfit(phase[near], charge[near], 1)
    if slope == 0:
        raise ValueError("flat charge")
    return float(-offset / slope), float(slope)


def switch_point(phase, decision):
    """Phase where the sampler's decision changes, midway between the last 1 and the first 0.

    The decision must be 1 for the earliest phases and 0 for the latest, with any
    disagreement confined to one band of points."""
    phase = np.asarray(phase, dtype=float)
    decision = np.asarray(decision)
    if phase.ndim != 1 or phase.shape != decision.shape or len(phase) < 2:
        raise ValueError("phase and decision must be 1-D and of equal length")
    if not np.all(np.isin(decision, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(phase)
    phase, decision = phase[order], decision[order]
    if decision[0] != 1 or decision[-1] != 0:
        raise ValueError("the decision does not go from early to late over the sweep")
    ones = np.nonzero(decision == 1)[0]
    zeros = np.nonzero(decision == 0)[0]
    last_one, first_zero = ones[-1], zeros[0]
    if first_zero < last_one:
        # a metastable band: take its middle
        return float(0.5 * (phase[first_zero] + phase[last_one]))
    return float(0.5 * (phase[last_one] + phase[first_zero]))


def pulse_widths(t, v, level, after=0.0, active_low=False):
    """Widths of the pulses that start after a time."""
    start = waveform.crossings(t, v, level, "fall" if active_low else "rise")
    stop = waveform.crossings(t, v, level, "rise" if active_low else "fall")
    widths = []
    for edge in start[start >= after]:
        later = stop[stop > edge]
        if len(later):
            widths.append(later[0] - edge)
    return np.array(widths)


# decks

def bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    return "\n".join(f"Vt{k} t{k} 0 {{{'vdd' if code >> k & 1 else 0}}}" for k in range(5))


def bias_lines():
    # Nodesets keep the beta multiplier out of its zero-current state in the operating point.
    return ("Vpd pd 0 0\nXbias vdd 0 pd nbias pbias qs_bias\n"
            ".nodeset v(nbias)=0.36 v(pbias)={vdd-0.36}\n")


def dc_deck(code, up, dn):
    return f"""
Vdd vdd 0 {{vdd}}
{bias_lines()}
{bits(code)}
Ven en 0 {{vdd}}
Vpre preset 0 0
Vu up 0 {{{'vdd' if up else 0}}}
Vub upb 0 {{{0 if up else 'vdd'}}}
Vd dn 0 {{{'vdd' if dn else 0}}}
Vdb dnb 0 {{{0 if dn else 'vdd'}}}
Vo out 0 {MID_VCTRL}
Vc1 c1 0 {MID_VCTRL}
Xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset out c1 qs_pump
* The held state starves the dump buffer, which stalls Newton at the cold corner; a 10 Gohm
* shunt on every node moves the currents by well under 0.1 nA.
.options rshunt=1e10
.control
op
dc Vo 0.05 0.65 0.005
let iout = i(Vo)
wrdata currents.dat iout
.endc
"""


def preset_deck():
    return f"""
Vdd vdd 0 {{vdd}}
{bias_lines()}
{bits(0)}
Ven en 0 0
Vpre preset 0 {{vdd}}
Vu up 0 0
Vub upb 0 {{vdd}}
Vd dn 0 0
Vdb dnb 0 {{vdd}}
Vo out 0 {MID_VCTRL}
Vc1 c1 0 {MID_VCTRL}
Xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset out c1 qs_pump
.control
dc Vc1 0.30 0.40 0.01
let ic1 = -i(Vc1)
wrdata preset.dat ic1
.endc
"""


def thevenin(voltage, current):
    """Open-circuit voltage and resistance of a source from its V-I line (current into the node)."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 2:
        raise ValueError("voltage and current must be 1-D and of equal length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite point")
    slope, offset = np.polyfit(voltage, current, 1)
    if slope <= 0:
        raise ValueError("the source does not load the node")
    return float(-offset / slope), float(1.0 / slope)


def phase_plan():
    """Phase error of each cycle: settling cycles at zero, then the coarse and fine sweeps."""
    return [0.0] * SETTLE_CYCLES + COARSE_PS + FINE_PS


def edge_pwl(first, phases, high, vdd="{vdd}"):
    points = ["0 0"]
    for k, phase in enumerate(phases):
        rise = first + k * PERIOD + phase * 1e-12
        points += [f"{rise - 10e-12:.6e} 0", f"{rise + 10e-12:.6e} {vdd}",
                   f"{rise + high - 10e-12:.6e} {vdd}", f"{rise + high + 10e-12:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def driver(name, source, out):
    return (f"N{name}1p {name}m {source} vdrive vdrive pmos_lvt l=20n nfin=2 {FIN[2]}\n"
            f"N{name}1n {name}m {source} 0 0 nmos_lvt l=20n nfin=2 {FIN[2]}\n"
            f"N{name}2p {out} {name}m vdrive vdrive pmos_lvt l=20n nfin=4 {FIN[4]}\n"
            f"N{name}2n {out} {name}m 0 0 nmos_lvt l=20n nfin=4 {FIN[4]}\n")


def transient_deck(code, phases, first):
    stop = first + len(phases) * PERIOD
    return f"""
Vdd vdd 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}
{bias_lines()}
{bits(code)}
Ven en 0 {{vdd}}
Vpre preset 0 0
Vref refs 0 {edge_pwl(first, [0.0] * len(phases), PERIOD / 2)}
Vdiv divs 0 {edge_pwl(first, phases, DIV_HIGH)}
{driver("dr", "refs", "ref")}
{driver("dd", "divs", "div")}
Xpfd vdd 0 ref div up upb dn dnb qs_pfd
Xsmp vdd 0 ref div early qs_sampler
Xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset out c1 qs_pump
Vsense out in 0
Xfil in vctrl c1 0 qs_filter
.ic v(in)={MID_VCTRL} v(c1)={MID_VCTRL} v(vctrl)={MID_VCTRL} v(out)={MID_VCTRL}
.options method=trap
.control
tran 0.5p {stop:.6e} 0 {MAX_STEP}
let supply = -i(Vdd)
wrdata phase.dat i(Vsense) v(up) v(dn) v(early) v(ref) supply
.endc
"""


# runs

def currents(folder, code):
    result = {}
    for mode, (up, dn) in {"up": (1, 0), "dn": (0, 1)}.items():
        name = f"dc_code{code}_{mode}"
        spice.run(dc_deck(code, up, dn), folder, name, cells=CELLS)
        columns = spice.read(folder / "currents.dat")
        result["vctrl"] = columns[0]
        # current out of the pump into the held node
        result[mode] = columns[1] if mode == "up" else -columns[1]
    return result


def phase_run(folder, code, vdd):
    phases = phase_plan()
    first = 2e-9
    spice.run(transient_deck(code, phases, first), folder, "phase", cells=CELLS)
    columns = spice.read(folder / "phase.dat")
    t = columns[0]
    current, up, dn, early, ref, supply = (columns[k] for k in (1, 3, 5, 7, 9, 11))
    level = vdd / 2

    starts = first + np.arange(len(phases)) * PERIOD - PERIOD / 4
    charge = cycle_charge(t, current, starts, PERIOD)
    swept = slice(SETTLE_CYCLES, None)
    zero_ps, gain = zero_charge(np.array(phases[swept]), charge[swept] * 1e15)

    # early is read just before the next reference edge
    ref_edges = waveform.crossings(t, ref, level, "rise")
    reads = np.array([np.interp(edge + PERIOD - 0.3e-9, t, early) for edge in ref_edges])
    decision = (reads[:len(phases)] > level).astype(int)
    sampler_ps = switch_point(np.array(phases[swept]), decision[swept])

    after = first + (SETTLE_CYCLES - 1) * PERIOD - PERIOD / 4
    reset_up = pulse_widths(t, up, level, after)[:1]
    reset_dn = pulse_widths(t, dn, level, after)[:1]
    if not (len(reset_up) and len(reset_dn)):
        raise spice.SimError("no reset pulse in the settling cycle")

    settled = (t >= first) & (t < first + SETTLE_CYCLES * PERIOD)
    power = float(np.trapezoid(supply[settled], t[settled]) / (t[settled][-1] - t[settled][0])) * vdd
    return {
        "zero_charge_ps": zero_ps,
        "gain_fc_per_ps": gain,
        "sampler_switch_ps": sampler_ps,
        "sampler_offset_ps": sampler_ps - zero_ps,
        "reset_pulse_ps": 1e12 * max(float(reset_up[0]), float(reset_dn[0])),
        "power_uw": 1e6 * power,
    }


def main():
    entry = spice.corner()
    folder = spice.workdir(f"pump/{entry['name']}")
    start = spice.cpu_seconds()
    figures = {}
    mid_current = {}
    for code in CODES:
        sweep = currents(folder, code)
        low, high = window(sweep["vctrl"], sweep["up"], sweep["dn"])
        up_mid = float(np.interp(MID_VCTRL, sweep["vctrl"], sweep["up"]))
        dn_mid = float(np.interp(MID_VCTRL, sweep["vctrl"], sweep["dn"]))
        mid_current[code] = 0.5 * (up_mid + dn_mid)
        figures[f"iup_code{code}_ua"] = 1e6 * up_mid
        figures[f"idn_code{code}_ua"] = 1e6 * dn_mid
        figures[f"window_low_code{code}_v"] = low
        figures[f"window_high_code{code}_v"] = high
    figures["window_low_v"] = figures[f"window_low_code{OPERATING_CODE}_v"]
    figures["window_high_v"] = figures[f"window_high_code{OPERATING_CODE}_v"]

    # pump current is linear in the code, so the code for the target comes from the end points
    unit = (mid_current[31] - mid_current[0]) / 31
    code = int(np.clip(round((TARGET_UA * 1e-6 - mid_current[0]) / unit), 0, 31))
    figures["code_for_35ua"] = code
    figures["unit_ua"] = 1e6 * unit

    spice.run(preset_deck(), folder, "preset", cells=CELLS)
    columns = spice.read(folder / "preset.dat")
    figures["preset_v"], figures["preset_ohm"] = thevenin(columns[0], columns[1])

    figures.update(phase_run(folder, OPERATING_CODE, entry["vdd"]))
    figures["cpu_s"] = spice.cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
