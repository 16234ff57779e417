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
LOCK_REGION = (0.20, 0.50)
SEEDS = range(1, 9)
MISMATCH_CODE = 16
DUMP_CODE = 21
DUMP_SWEEP = (0.15, 0.55, 0.01)
PERIOD = 4e-9
DIV_HIGH = 0.5e-9
SETTLE_CYCLES = 3
COARSE_PS = [float(x) for x in range(-50, 51, 10)]
FINE_PS = [float(x) for x in range(-16, 17, 2)]
LINEAR_PS = 20.0
MAX_STEP = "1p"
BIAS_WAIT = 200e-9
PD_FALL = 20e-9
SETTLE_BAND = 2e-3
WAKE_LIMIT = 5e-3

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


def _region(voltage, values, low, high):
    voltage = np.asarray(voltage, dtype=float)
    values = np.asarray(values, dtype=float)
    if voltage.ndim != 1 or voltage.shape != values.shape:
        raise ValueError("voltage and values must be 1-D and of equal length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite point")
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    if voltage.min() > low + 1e-9 or voltage.max() < high - 1e-9 or np.count_nonzero(inside) < 2:
        raise ValueError(f"the sweep does not cover {low:g} to {high:g} V")
    return values[inside]


def dump_offset(vctrl, dump, low=LOCK_REGION[0], high=LOCK_REGION[1]):
    """Dump minus out with the largest magnitude between low and high, sign kept."""
    difference = _region(vctrl, np.asarray(dump, dtype=float) - np.asarray(vctrl, dtype=float),
                         low, high)
    return float(difference[np.argmax(np.abs(difference))])


def leakage(voltage, current, low=LOCK_REGION[0], high=LOCK_REGION[1]):
    """Current with the largest magnitude between low and high, sign kept."""
    inside = _region(voltage, current, low, high)
    return float(inside[np.argmax(np.abs(inside))])


def settling_time(t, v, start, band=SETTLE_BAND, tail=50e-9):
    """Time from start until v stays within band of its final value (the mean of the last tail)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ValueError("time and voltage must be 1-D and of equal length")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ValueError("time must rise and every voltage be finite")
    if not t[0] <= start < t[-1] - tail:
        raise ValueError("start outside the run or inside its final stretch")
    end = t >= t[-1] - tail
    final = float(np.mean(v[end]))
    if np.ptp(v[end]) > band:
        raise ValueError("not settled by the end of the run")
    outside = np.nonzero((np.abs(v - final) > band) & (t >= start))[0]
    if len(outside) == 0:
        return 0.0
    return float(t[min(outside[-1] + 1, len(t) - 1)] - start)


def state_shift(op, woken):
    """Largest difference between the lines at the operating point and after a start-up."""
    op = np.asarray(op, dtype=float)
    woken = np.asarray(woken, dtype=float)
    if op.shape != woken.shape or op.size == 0:
        raise ValueError("operating point and start-up must give the same lines")
    if not (np.all(np.isfinite(op)) and np.all(np.isfinite(woken))):
        raise ValueError("non-finite line voltage")
    return float(np.max(np.abs(woken - op)))


def up_down_mismatch(i_up, i_dn):
    """(up - dn) over their mean, in %."""
    i_up, i_dn = abs(float(i_up)), abs(float(i_dn))
    if not (np.isfinite(i_up) and np.isfinite(i_dn)) or i_up + i_dn == 0:
        raise ValueError("no current to compare")
    return 200.0 * (i_up - i_dn) / (i_up + i_dn)


def worst(figures):
    """Key and value of the figure with the largest magnitude."""
    if not figures:
        raise ValueError("no figures")
    values = {key: float(value) for key, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("non-finite figure")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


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
    # They are plain numbers, because a seed's operating point failed with an expression.
    vdd = spice.corner()["vdd"]
    return ("Vpd pd 0 0\nXbias vdd 0 pd nbias pbias qs_bias\n"
            f".nodeset v(nbias)=0.41 v(pbias)={vdd - 0.46:.3f}\n")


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
* shunt on every node moves the currents by well under 0.1 nA. The stacked units need more
* Newton iterations than the defaults. The sweep runs downwards, because at ff with dn held on
* no method found the first point at the low end.
.options rshunt=1e10 itl1=500 itl2=200
.control
op
print v(xbias.src) v(nbias) v(pbias)
dc Vo 0.65 0.05 -0.005
let iout = i(Vo)
wrdata currents.dat iout v(xpump.dump)
.endc
"""


def seed_deck(vdd, source_stepping=False):
    """Every sweep of one mismatch seed in one run: the pump at the mismatch code with up or dn
    held on, then the dump node at the dump code with up, dn or neither on."""
    low, high, step = DUMP_SWEEP
    control = [".control", "op", "print v(xbias.src)"]
    if source_stepping:
        control.append("option gminsteps=0")
    plan = [(MISMATCH_CODE, "up"), (MISMATCH_CODE, "dn"),
            (DUMP_CODE, "up"), (DUMP_CODE, "dn"), (DUMP_CODE, "idle")]
    for code, mode in plan:
        up, dn = mode == "up", mode == "dn"
        control += [f"alter Vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"alter Vu dc = {vdd if up else 0}", f"alter Vub dc = {0 if up else vdd}",
                    f"alter Vd dc = {vdd if dn else 0}", f"alter Vdb dc = {0 if dn else vdd}"]
        # Each sweep starts at the middle of the window and runs out to either end, because a
        # one-sided operating point at an end of the window defeated every method at ff.
        for half, end, sign in (("hi", high, 1), ("lo", low, -1)):
            control += [f"dc Vo {MID_VCTRL} {end} {sign * step}", "let iout = i(Vo)",
                        f"wrdata {mode}_code{code}_{half}.dat iout v(xpump.dump)"]
    control.append(".endc")
    # With mismatch at ff, a 10 Gohm shunt still left some one-sided points singular; 1 Gohm
    # moves the currents by under 1 nA.
    circuit = dc_deck(0, False, False).replace("rshunt=1e10", "rshunt=1e9")
    return circuit[:circuit.index(".control")] + "\n".join(control) + "\n"


def leak_deck():
    """Preset off and the pump enabled and idle, c1 swept over the lock region."""
    low, high = LOCK_REGION
    return f"""
Vdd vdd 0 {{vdd}}
{bias_lines()}
{bits(OPERATING_CODE)}
Ven en 0 {{vdd}}
Vpre preset 0 0
Vu up 0 0
Vub upb 0 {{vdd}}
Vd dn 0 0
Vdb dnb 0 {{vdd}}
Vo out 0 {MID_VCTRL}
Vc1 c1 0 {MID_VCTRL}
Xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset out c1 qs_pump
.control
dc Vc1 {low - 0.05:.2f} {high + 0.05:.2f} 0.01
let ic1 = i(Vc1)
wrdata leak.dat ic1
.endc
"""


def wake_deck():
    """The bias and an idle pump from power-down, pd falling at PD_FALL."""
    stop = PD_FALL + 2.5 * BIAS_WAIT
    return f"""
Vdd vdd 0 {{vdd}}
Vpd pd 0 pwl(0 {{vdd}} {PD_FALL:.3e} {{vdd}} {PD_FALL + 20e-12:.4e} 0)
Xbias vdd 0 pd nbias pbias qs_bias
{bits(OPERATING_CODE)}
Ven en 0 {{vdd}}
Vpre preset 0 0
Vu up 0 0
Vub upb 0 {{vdd}}
Vd dn 0 0
Vdb dnb 0 {{vdd}}
Vo out 0 {MID_VCTRL}
Vc1 c1 0 {MID_VCTRL}
Xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset out c1 qs_pump
.options method=trap
.control
* Every stack is off in power-down and its inner nodes float, so there is no operating point
* to start from; the run starts from zero and power-down sets the lines before pd falls.
tran 0.1n {stop:.4e} 0 0.2n uic
wrdata wake.dat v(nbias) v(pbias)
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


def preset_source(folder):
    """The preset's open-circuit voltage and resistance on the filter's C1 node, from a DC sweep
    in folder/preset. Band search counts every band with vctrl held there."""
    folder = Path(folder) / "preset"
    spice.run(preset_deck(), folder, "preset", cells=CELLS)
    volts, current = spice.read(folder / "preset.dat")
    voltage, resistance = thevenin(volts, current)
    return {"voltage_v": voltage, "resistance_ohm": resistance}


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
{spice.LOGIC_INPUT}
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
        log = spice.run(dc_deck(code, up, dn), folder, name, cells=CELLS)
        point = spice.measures(log, ["v(xbias.src)", "v(nbias)", "v(pbias)"])
        result["core_v"] = point["v(xbias.src)"]
        result["lines_v"] = (point["v(nbias)"], point["v(pbias)"])
        columns = spice.read(folder / "currents.dat")
        order = np.argsort(columns[0])
        result["vctrl"] = columns[0][order]
        # current out of the pump into the held node
        result[mode] = columns[1][order] if mode == "up" else -columns[1][order]
    return result


def seed_run(folder, seed, vdd):
    """Up-down mismatch at the mismatch code and the dump offset at the dump code, one seed."""
    folder = Path(folder) / f"seed{seed}"
    netlist = spice.mismatch(spice.netlist(CELLS), seed)
    # A one-sided start defeats gmin stepping for some seeds at tt and ss, and source stepping
    # for others at ff, so a seed that fails one way is run again the other way.
    try:
        log = spice.run(netlist + seed_deck(vdd), folder, "seed", cells=CELLS,
                        include_cells=False)
    except spice.SimError:
        log = spice.run(netlist + seed_deck(vdd, source_stepping=True), folder, "seed_again",
                        cells=CELLS, include_cells=False)

    def rising(name):
        halves = [spice.read(folder / f"{name}_{half}.dat") for half in ("lo", "hi")]
        volts, current, dump = (np.concatenate([columns[k] for columns in halves])
                                for k in (0, 1, 3))
        volts, keep = np.unique(np.round(volts, 9), return_index=True)
        return volts, current[keep], dump[keep]

    result = {"core_v": spice.measures(log, ["v(xbias.src)"])["v(xbias.src)"]}
    volts, current, _ = rising(f"up_code{MISMATCH_CODE}")
    i_up = np.interp(MID_VCTRL, volts, current)
    volts, current, _ = rising(f"dn_code{MISMATCH_CODE}")
    i_dn = -np.interp(MID_VCTRL, volts, current)
    result["mismatch_pct"] = up_down_mismatch(i_up, i_dn)
    for mode in ("up", "dn", "idle"):
        volts, _, dump = rising(f"{mode}_code{DUMP_CODE}")
        result[f"dump_{mode}_mv"] = 1e3 * dump_offset(volts, dump)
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


def main(transient=True):
    entry = spice.corner()
    folder = spice.workdir(f"pump/{entry['name']}")
    start = spice.cpu_seconds()
    figures = {}
    mid_current = {}
    for code in CODES:
        sweep = currents(folder, code)
        core_v, lines_v = sweep["core_v"], sweep["lines_v"]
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
    spice.run(leak_deck(), folder, "leak", cells=CELLS)
    columns = spice.read(folder / "leak.dat")
    figures["preset_leak_na"] = 1e9 * leakage(columns[0], columns[1])

    spice.run(wake_deck(), folder, "wake", cells=CELLS)
    t, nbias, _, pbias = spice.read(folder / "wake.dat")
    figures["nbias_v"], figures["pbias_v"] = float(nbias[-1]), float(pbias[-1])
    figures["wake_shift_mv"] = 1e3 * state_shift(lines_v, (nbias[-1], pbias[-1]))
    if figures["wake_shift_mv"] > 1e3 * WAKE_LIMIT:
        raise spice.SimError(f"the core woke {figures['wake_shift_mv']:.1f} mV away from its"
                             " operating point")
    figures["bias_settle_ns"] = 1e9 * max(settling_time(t, nbias, PD_FALL),
                                          settling_time(t, pbias, PD_FALL))

    # mismatch seeds
    figures["core_drop_v"] = core_v
    mismatch, dump, core = {}, {}, {}
    for seed in SEEDS:
        result = seed_run(folder, seed, entry["vdd"])
        # the drop across the core resistor gives the core current
        core[seed] = 100.0 * (result["core_v"] / core_v - 1)
        figures[f"core_seed{seed}_pct"] = core[seed]
        mismatch[seed] = result["mismatch_pct"]
        figures[f"mismatch_seed{seed}_pct"] = result["mismatch_pct"]
        for mode in ("up", "dn", "idle"):
            dump[(seed, mode)] = result[f"dump_{mode}_mv"]
            figures[f"dump_{mode}_seed{seed}_mv"] = result[f"dump_{mode}_mv"]
    seed, figures["core_worst_pct"] = worst(core)
    figures["core_worst_seed"] = seed
    figures["core_spread_pct"] = max(core.values()) - min(core.values())
    seed, figures["mismatch_worst_pct"] = worst(mismatch)
    figures["mismatch_worst_seed"] = seed
    figures["mismatch_spread_pct"] = max(mismatch.values()) - min(mismatch.values())
    (seed, mode), figures["dump_worst_mv"] = worst(dump)
    figures["dump_worst_seed"] = seed

    if transient:
        figures.update(phase_run(folder, OPERATING_CODE, entry["vdd"]))
    figures["cpu_pump_s"] = spice.cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["dc"]):
        sys.exit("usage: pump.py [dc]   (dc: every figure but the detector transient)")
    try:
        main(transient=not sys.argv[1:])
    except (spice.SimError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
