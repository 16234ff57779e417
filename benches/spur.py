#!/usr/bin/env python3
"""Reference spur bench: detector, pump and bias lines at the 6.0 GHz lock point, per seed."""

import cmath
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import blocks  # noqa: E402
import loop  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from model.blocks import BandCurve  # noqa: E402

CELLS = ["qs_bias", "qs_ringbias", "qs_pfd", "qs_sampler", "qs_pump", "qs_filter"]
GAIN_CELLS = ["qs_vco", "qs_buffer", "qs_prescaler"]
RATIO = 24
TARGET = RATIO * loop.F_REF
PERIOD = loop.T_REF
SEEDS = range(1, 9)
WORKERS = 2

BIAS_STOP = 400e-9
BIAS_SETTLED = 50e-9
BIAS_DRIFT = 0.5e-3

FIT_VOLTAGES = np.linspace(0.10, 0.60, 6)
GAIN_STEP = 5e-3
GAIN_STOP = 2.2e-9
GAIN_SETTLE = 1.0e-9

EDGE = 20e-12
RELEASE = 0.2e-9
# the ring bias's bypass opens here, after the operating point and before the first edge
BYPASS_OPEN = 1.0e-9
FIRST = 1.5e-9
REF_HIGH = PERIOD / 2
DIV_HIGH = 0.5e-9
READ_BEFORE = 0.3e-9
MAX_STEP = "50p"

SETTLE_CYCLES = 1
# Starts that differ by tenths of a ps move the dwell's figure by several dB (seed 2 at tt:
# -119.3 to -112.7 dBc for starts from 4.40 to 4.58 ps), and a sweep 4 ps apart left one seed
# at ss with no repeating cycles (schematic runs outside CI on 706fadc). So the start keeps the
# upward 1 ps sweep that every earlier run placed the dwell from, and make sampler adds the
# downward one.
SWEEP_PS = [-16.0, -12.0, -8.0, -6.0] + [float(x) for x in range(-4, 11)] + [12.0, 16.0]
FIT_PS = 10.0

DWELL_CYCLES = (4, 3)
DWELL_STEP_PS = 4.0
DWELL_TRIES = 4
EXTRAPOLATION = 1.0
ZERO_TOLERANCE_PS = 0.5
PERIODIC_DB = 0.5
HARMONICS = 32
SAMPLES_PER_PERIOD = 256


# measurements

def _window(t, x, frequency, start, cycles):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 2:
        raise ValueError("time and value must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} is not positive")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"{cycles} periods; the window needs a whole number, one or more")
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 8 * cycles:
        raise ValueError(f"{inside} samples in {cycles} periods, too few")
    return t, x, min(stop, t[-1])


def tone(t, v, frequency, start, cycles=1, harmonics=HARMONICS):
    """Complex amplitude (peak) of the component of a node voltage at frequency.

    The window runs from start over whole periods. A straight line and the harmonics up to
    the given order are fitted jointly with the fundamental, so a slow drift of the node
    does not leak into it. v is then about Re(A exp(j 2 pi f t)) with t absolute, so phasors
    taken over the same window can be added.
    """
    t, v, _ = _window(t, v, frequency, start, cycles)
    period = 1.0 / frequency
    count = int(cycles) * SAMPLES_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (period / SAMPLES_PER_PERIOD)
    values = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * grid
    columns = [np.ones(count), (grid - start) / period]
    for k in range(1, min(harmonics, SAMPLES_PER_PERIOD // 2 - 1) + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return complex(solution[2], -solution[3])


def component(t, i, frequency, start, cycles=1):
    """Complex amplitude (peak) of a current at frequency, by the trapezoid rule on the
    simulator's own points, which are dense where the pump's pulses are; same convention
    as tone."""
    t, i, stop = _window(t, i, frequency, start, cycles)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    kernel = np.exp(-2j * np.pi * frequency * times)
    return complex(2 * np.trapezoid(values * kernel, times) / (stop - start))


def at_zero_charge(first, second):
    """Phase, current phasor and rbias phasor where the charge of two held phases, taken as
    linear in the phase, is zero; and where that lies, as a share of the way from the first
    phase to the second (0 to 1 between them)."""
    (phase_a, charge_a, current_a, bias_a), (phase_b, charge_b, current_b, bias_b) = first, second
    values = [phase_a, charge_a, phase_b, charge_b]
    if not all(math.isfinite(x) for x in values):
        raise ValueError("non-finite phase or charge")
    if phase_a == phase_b:
        raise ValueError("the two phases are equal")
    if (charge_b - charge_a) / (phase_b - phase_a) <= 0:
        raise ValueError("the net charge does not rise with the phase")
    share = -charge_a / (charge_b - charge_a)
    return (phase_a + share * (phase_b - phase_a),
            complex(current_a) + share * (complex(current_b) - complex(current_a)),
            complex(bias_a) + share * (complex(bias_b) - complex(bias_a)), share)


def periodic(first, second, tolerance_db=PERIODIC_DB):
    """Whether two phasors agree within tolerance_db of the later one."""
    first, second = complex(first), complex(second)
    if not (cmath.isfinite(first) and cmath.isfinite(second)):
        raise ValueError("non-finite phasor")
    if second == 0:
        raise ValueError("no component in the later window")
    return abs(first - second) <= (10 ** (tolerance_db / 20) - 1) * abs(second)


def transimpedance(filters, frequency):
    """vctrl over the pump's output current at one frequency, through the loop filter."""
    values = [float(filters[key]) for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")]
    if not all(math.isfinite(x) and x > 0 for x in values):
        raise ValueError("filter values must be positive and finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} is not positive")
    r1, c1, c2, r3, c3 = values
    s = 2j * math.pi * frequency
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return (1 / admittance) / (1 + s * r3 * c3)


def deviation(ripple_vctrl, ripple_rbias, kvco, kbias):
    """Frequency deviation phasor (Hz, peak) from the two control lines' ripple phasors."""
    values = [complex(ripple_vctrl), complex(ripple_rbias)]
    gains_hz = [float(kvco), float(kbias)]
    if not (all(cmath.isfinite(x) for x in values) and all(math.isfinite(x) for x in gains_hz)):
        raise ValueError("non-finite ripple or gain")
    return gains_hz[0] * values[0] + gains_hz[1] * values[1]


def sideband_dbc(deviation_hz, modulation_hz=loop.F_REF):
    """Narrowband FM: each sideband is beta / 2 of the carrier, with beta = deviation / f_m."""
    peak = abs(complex(deviation_hz))
    if not (math.isfinite(peak) and math.isfinite(modulation_hz)):
        raise ValueError("non-finite deviation or modulation frequency")
    if modulation_hz <= 0:
        raise ValueError("modulation frequency must be positive")
    if peak == 0:
        raise ValueError("no deviation")
    return 20 * math.log10(peak / modulation_hz / 2)


def worst(values, key=lambda value: value):
    """Label and value of the worst entry of a {label: value} map, by the largest key."""
    if not values:
        raise ValueError("nothing to pick from")
    for label, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{label} is not finite")
    label = max(values, key=lambda name: key(values[name]))
    return label, values[label]


def spread(values):
    numbers = [float(x) for x in values]
    if not numbers or not all(math.isfinite(x) for x in numbers):
        raise ValueError("no values, or a non-finite one")
    return max(numbers) - min(numbers)


def gains(frequencies, step=GAIN_STEP):
    """Ring gain from vctrl and from rbias, by central differences.

    frequencies holds the runs at vctrl - step, vctrl + step, rbias - step and rbias + step."""
    values = [float(x) for x in frequencies]
    if len(values) != 4:
        raise ValueError(f"{len(values)} ring frequencies, not 4")
    if not all(math.isfinite(x) and x > 0 for x in values):
        raise ValueError("ring frequencies must be positive and finite")
    if not step > 0:
        raise ValueError("the step must be positive")
    return (values[1] - values[0]) / (2 * step), (values[3] - values[2]) / (2 * step)


def sampler_decisions(t, ref, early, level, count, first=FIRST):
    """The sampler's output just before each following reference edge, one per cycle.

    The cycles' reference edges are those from first on: the release edge that clears the
    detector before them is no cycle of the plan."""
    edges = waveform.crossings(t, ref, level, "rise")
    edges = edges[edges > first - PERIOD / 4]
    if len(edges) < count:
        raise ValueError(f"{len(edges)} reference edges for {count} cycles")
    times = edges[:count] + PERIOD - READ_BEFORE
    if times[-1] > t[-1]:
        raise ValueError("the run ends before the last cycle's read")
    reads = np.interp(times, t, early)
    return (reads > level).astype(int)


def start_estimate(phases, charge, limit=FIT_PS, largest=PERIOD / 4 * 1e12):
    """First estimate of the zero-charge phase and the charge slope (fC/ps) there.

    Where the charge changes sign within the sweep, a line through the points within limit
    of that point gives both. Mismatch can move the zero-charge point well outside the
    sweep, and then the line through the points on that side is extended there, up to the
    largest phase."""
    phases = np.asarray(phases, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phases.ndim != 1 or phases.shape != charge.shape or len(phases) < 3:
        raise ValueError("phase and charge must be 1-D, of equal length and three or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charge))):
        raise ValueError("non-finite phase or charge")
    order = np.argsort(phases)
    phases, charge = phases[order], charge[order]
    change = np.nonzero(np.sign(charge[:-1]) * np.sign(charge[1:]) <= 0)[0]
    if len(change):
        # near the ends of the sweep the points are sparse, so the window takes at least three
        k = change[0]
        rough = phases[k] - charge[k] * (phases[k + 1] - phases[k]) / (charge[k + 1] - charge[k])
        limit = max(limit, np.sort(np.abs(phases - rough))[2])
        zero, slope = pump.zero_charge(phases, charge, limit)
        if not slope > 0:
            raise ValueError(f"the net charge does not rise with the phase (slope {slope:.4g})")
        return zero, slope
    side = phases < 0 if charge[0] > 0 else phases > 0
    if np.count_nonzero(side) < 3:
        raise ValueError("fewer than three points on the side of the zero-charge point")
    slope, offset = np.polyfit(phases[side], charge[side], 1)
    if not slope > 0:
        raise ValueError(f"the net charge does not rise with the phase (slope {slope:.4g})")
    return float(np.clip(-offset / slope, -largest, largest)), float(slope)


# decks

def stepped_edges(phases, vdd):
    """Reference and divider edges, the divider's phase set cycle by cycle.

    Both lines first rise together at RELEASE, which clears whatever state the detector
    took in the operating point. Held high there instead, the detector's reset loop has no
    operating point that ngspice finds for some seeds."""
    def source(name, offsets, high):
        points = ["0 0", f"{RELEASE:.6e} 0", f"{RELEASE + EDGE:.6e} {vdd}",
                  f"{RELEASE + DIV_HIGH:.6e} {vdd}", f"{RELEASE + DIV_HIGH + EDGE:.6e} 0"]
        for k, offset in enumerate(offsets):
            rise = FIRST + k * PERIOD + offset
            points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{rise + high:.6e} {vdd}",
                       f"{rise + high + EDGE:.6e} 0"]
        return f"{name} 0 pwl(" + " ".join(points) + ")"
    return "\n".join([source("Vref ref_src", [0.0] * len(phases), REF_HIGH),
                      source("Vdiv div_src", phases, DIV_HIGH)])


def detector_deck(phases, vlock, code, vdd, bias, name):
    """Detector, sampler, pump and both bias lines, clocked from bench drivers, with sources
    holding the pump output and the filter's C1 node at vlock.

    The filter's two nodes are held, not simulated: its ripple is taken from the current
    through its transimpedance (ripple_at_zero), and the current into C1 is the preset
    switches' leakage, which the loop integrates as it does the pump's. Left to the
    operating point, C1 (about 0.4 us) and the ring bias's filter (1 us) were far from
    settled whenever Newton failed and the pseudo-transient operating point, which stops at
    300 ns, took over (one seed at ff). The ring bias's bypass is closed through the
    operating point, as in the start-up sequence, and opens at BYPASS_OPEN."""
    levels = dict(zip([f"t{bit}" for bit in range(5)], ring.bits(code, 5)))
    levels.update({"pd": 0, "preset": 0, "en": 1})
    stop = FIRST + len(phases) * PERIOD
    nbias, pbias, rbias = bias
    # each driver has its own supply, so the two sources of vdd are not in parallel
    div_driver = loop.clock_driver("ddiv", "div_src", "div").replace("vbench", "vbdiv")
    return f"""
Vdd vdd 0 {{vdd}}
{ring.logic_sources(levels)}
{stepped_edges(phases, vdd)}
{loop.clock_driver("dref", "ref_src", "ref")}
{div_driver}
xbias vdd 0 pd nbias pbias qs_bias
Vbypass bypass 0 pwl(0 {vdd} {BYPASS_OPEN:.6e} {vdd} {BYPASS_OPEN + EDGE:.6e} 0)
xrb vdd 0 pd bypass pbias rbias qs_ringbias
xpfd vdd 0 ref div up upb dn dnb qs_pfd
xsmp vdd 0 ref div early qs_sampler
{spice.LOGIC_INPUT}
xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset cp c1 qs_pump
Vhold cp 0 {vlock:.5f}
Vc1 c1 0 {vlock:.5f}
* Both nodesets help the operating point: the bias lines' from the seed's own power-up,
* and the detector's outputs at its cleared state, which some seeds do not find otherwise.
.nodeset v(nbias)={nbias:.5f} v(pbias)={pbias:.5f} v(rbias)={rbias:.5f}
.nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
* chgtol lets the step grow between edges while the step control still sees each edge
.options method=trap reltol=1e-4 chgtol=1e-15
.control
tran 1p {stop:.6e} 0 {MAX_STEP}
let iloop = i(Vhold) + i(Vc1)
wrdata {name}.txt iloop v(ref_src) v(early) v(rbias)
.endc
"""


def bias_deck():
    """Both bias lines powered up from zero, preset high so rbias follows without its filter."""
    return f"""
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vpre preset 0 {{vdd}}
xbias vdd 0 pd nbias pbias qs_bias
xrb vdd 0 pd preset pbias rbias qs_ringbias
.options method=trap
.control
tran 0.1n {BIAS_STOP:.4e} 0 1n uic
wrdata bias.txt v(nbias) v(pbias) v(rbias)
.endc
"""


def gain_deck(band, vlock, rbias):
    """The ring with vctrl and rbias each on a source, moved one at a time by GAIN_STEP."""
    levels = dict(zip(["b0", "b1", "b2"], ring.bits(band, 3)))
    points = [(vlock - GAIN_STEP, rbias), (vlock + GAIN_STEP, rbias),
              (vlock, rbias - GAIN_STEP), (vlock, rbias + GAIN_STEP)]
    control = [".control"]
    for index, (volts, bias) in enumerate(points):
        control += [f"alterparam vc = {volts:.6f}", f"alterparam vb = {bias:.6f}", "reset",
                    f"tran 1p {GAIN_STOP:.4e} 0 2p", f"wrdata gain_{index}.txt v(osc)"]
    control.append(".endc")
    return f"""
Vdd vdd 0 {{vdd}}
{ring.logic_sources(levels)}
.param vc={vlock:.6f} vb={rbias:.6f}
Vc vctrl 0 {{vc}}
Vb rbias 0 {{vb}}
xvco vdd 0 vctrl b0 b1 b2 rbias osc qs_vco
xbuf vdd 0 osc clk_out qs_buffer
Cload clk_out 0 20f
xps vdd 0 osc psq psqb qs_prescaler
.ic v(osc)=0
.options method=trap
""" + "\n".join(control) + "\n"


# runs

def bias_point(folder, text=None):
    """nbias, pbias and rbias at the end of a power-up transient, of the given netlist
    (one with a seed's mismatch) or else of the cells.

    They serve as .nodeset in the detector decks, because ngspice does not always find the
    operating point of the core by itself, and a seed moves it."""
    if text is None:
        spice.run(bias_deck(), folder, "bias", cells=["qs_bias", "qs_ringbias"])
    else:
        spice.run(text + bias_deck(), folder, "bias", include_cells=False)
    t, nbias, _, pbias, _, rbias = spice.read(Path(folder) / "bias.txt")
    late = t >= t[-1] - BIAS_SETTLED
    if np.count_nonzero(late) < 2:
        raise spice.SimError("too few points at the end of the bias run")
    for name, v in (("nbias", nbias), ("pbias", pbias), ("rbias", rbias)):
        if np.ptp(v[late]) > BIAS_DRIFT:
            raise spice.SimError(f"{name} still moves {np.ptp(v[late]) * 1e3:.2f} mV in the "
                                 f"last {BIAS_SETTLED * 1e9:.0f} ns of the bias run")
    return float(nbias[-1]), float(pbias[-1]), float(rbias[-1])


def ring_gains(folder, band, vlock, rbias):
    spice.run(gain_deck(band, vlock, rbias), folder, "gain", cells=GAIN_CELLS)
    level = spice.corner()["vdd"] / 2
    freqs = []
    for index in range(4):
        t, v = spice.read(Path(folder) / f"gain_{index}.txt")
        edges = waveform.crossings(t, v, level, "rise")
        freqs.append(blocks.settled_frequency(edges, GAIN_SETTLE))
    return gains(freqs)


def held_run(folder, text, plan_ps, vlock, code, vdd, bias, name):
    deck = detector_deck([p * 1e-12 for p in plan_ps], vlock, code, vdd, bias, name)
    spice.run(text + deck, folder, name, include_cells=False)
    return spice.read(Path(folder) / f"{name}.txt")


def rising_plan():
    """SWEEP_PS upward, led by its first phase held for the settling cycles."""
    return [SWEEP_PS[0]] * SETTLE_CYCLES + SWEEP_PS


def rising_sweep(folder, text, vlock, code, vdd, bias):
    """Net charge a cycle (fC) at each phase of SWEEP_PS."""
    plan = rising_plan()
    t, current, *_ = held_run(folder, text, plan, vlock, code, vdd, bias, "phase")
    starts = FIRST + np.arange(len(plan)) * PERIOD - PERIOD / 4
    return pump.cycle_charge(t, current, starts, PERIOD)[SETTLE_CYCLES:] * 1e15


def dwell(folder, text, phases_ps, cycles, vlock, code, vdd, bias):
    """Two phases held in turn for their number of cycles. For the last two cycles of each,
    the phase, net charge (fC), current phasor and rbias phasor."""
    plan = [phases_ps[0]] * cycles[0] + [phases_ps[1]] * cycles[1]
    t, current, _, _, _, _, _, rbias = held_run(folder, text, plan, vlock, code, vdd, bias,
                                                "dwell")
    ends = [cycles[0], cycles[0] + cycles[1]]
    result = []
    for back in (2, 1):
        points = []
        for phase, end in zip(phases_ps, ends):
            start = FIRST + (end - back) * PERIOD - PERIOD / 4
            charge = pump.cycle_charge(t, current, [start], PERIOD)[0] * 1e15
            points.append((phase, charge, component(t, current, loop.F_REF, start),
                           tone(t, rbias, loop.F_REF, start)))
        result.append(points)
    return result


def ripple_at_zero(folder, text, start_ps, vlock, code, vdd, bias, kvco, kbias, filters):
    """Current and rbias phasors at the zero-charge phase, leakage included.

    Two phases DWELL_STEP_PS apart around the estimate are each held until their cycles
    repeat, and the phasors are interpolated to zero net charge, which is where the locked
    loop's integrator puts the divider. The filter's nodes are held by sources, and the vctrl
    ripple is the current's through the filter's transimpedance, because the ripple is a few
    uV and less on a node that ngspice solves to tens of uV. A run is made again, longer when the
    cycles do not yet repeat, and around the new estimate when it lies further than
    EXTRAPOLATION steps outside the two phases."""
    impedance = transimpedance(filters, loop.F_REF)
    cycles = DWELL_CYCLES
    centre = start_ps
    for _ in range(DWELL_TRIES):
        phases = [centre - DWELL_STEP_PS / 2, centre + DWELL_STEP_PS / 2]
        earlier, last = dwell(folder, text, phases, cycles, vlock, code, vdd, bias)
        zero_ps, current, rbias, share = at_zero_charge(*last)
        zero_before, current_before, rbias_before, _ = at_zero_charge(*earlier)
        dev = deviation(current * impedance, rbias, kvco, kbias)
        dev_before = deviation(current_before * impedance, rbias_before, kvco, kbias)
        if not (periodic(dev_before, dev) and abs(zero_ps - zero_before) <= ZERO_TOLERANCE_PS):
            cycles = tuple(count + DWELL_CYCLES[1] for count in cycles)
            continue
        if -EXTRAPOLATION <= share <= 1 + EXTRAPOLATION:
            return {"zero_ps": zero_ps, "vctrl": current * impedance, "rbias": rbias,
                    "current": current, "deviation": dev, "cycles": sum(cycles),
                    "slope": (last[1][1] - last[0][1]) / DWELL_STEP_PS}
        centre = zero_ps
    raise spice.SimError(f"no repeating cycles near zero charge in {DWELL_TRIES} runs "
                         f"(last around {centre:.2f} ps, {sum(cycles)} cycles)")


def trim_span(table, vlock):
    """Pump grid points around the lock voltage.

    trim_code finds its own lock voltage on a monotone cubic through the fit, which can lie
    a grid step away from vlock (straight lines between the fit points). The span takes the
    grid points around both, so the trim reads the same currents as over the whole grid."""
    volts, freqs = zip(*sorted(table))
    fitted = BandCurve(volts, freqs).voltage(TARGET)
    ends = blocks.bracket(vlock) + blocks.bracket(fitted)
    return min(ends), max(ends)


def corner_setup(folder, entry):
    """Lock point, ring gains and trim code at the corner, shared by every seed."""
    started = spice.cpu_seconds()
    vdd = entry["vdd"]
    band = ring.choose_band(folder, TARGET)
    table = ring.ring_frequencies(folder, band, FIT_VOLTAGES, "fit")
    vlock = ring.lock_voltage(table, TARGET)
    bias = bias_point(folder)
    kvco, kbias = ring_gains(folder, band, vlock, bias[2])
    ring_cpu = spice.cpu_seconds() - started

    started = spice.cpu_seconds()
    filters = blocks.filter_values(spice.netlist(["qs_filter"]), entry)
    span = trim_span(table, vlock)
    currents = {mode: blocks.pump_sweep(folder, mode, vdd, span=span, name=f"trim_{mode}")
                for mode in ("up", "dn")}
    code, widths = loop.trim_code(table, blocks.pump_grid(span), currents["up"], currents["dn"],
                                  filters, RATIO)
    return {"vdd": vdd, "band": band, "vlock": vlock, "rbias": bias[2], "kvco": kvco,
            "kbias": kbias, "code": code, "bandwidth": widths[code], "filters": filters,
            "cpu_ring_s": ring_cpu, "cpu_trim_s": spice.cpu_seconds() - started}


def seed_run(folder, seed, setup):
    started = spice.cpu_seconds()
    folder = Path(folder) / f"seed{seed}"
    vlock, code, vdd = setup["vlock"], setup["code"], setup["vdd"]
    text = spice.mismatch(spice.netlist(CELLS), seed)
    bias = bias_point(folder, text)
    charge = rising_sweep(folder, text, vlock, code, vdd, bias)
    start_ps, _ = start_estimate(SWEEP_PS, charge)
    ripple = ripple_at_zero(folder, text, start_ps, vlock, code, vdd, bias, setup["kvco"],
                            setup["kbias"], setup["filters"])
    return {"zero_charge_ps": ripple["zero_ps"], "start_ps": start_ps,
            "charge_slope_fc_per_ps": ripple["slope"],
            "current_na": 1e9 * abs(ripple["current"]),
            "vctrl_ripple_uv": 1e6 * abs(ripple["vctrl"]),
            "rbias_ripple_uv": 1e6 * abs(ripple["rbias"]),
            "deviation_khz": 1e-3 * abs(ripple["deviation"]),
            "spur_dbc": sideband_dbc(ripple["deviation"]),
            "dwell_cycles": ripple["cycles"], "cpu_s": spice.cpu_seconds() - started}


def main():
    started = spice.cpu_seconds()
    entry = spice.corner()
    folder = spice.workdir(f"spur/{entry['name']}")

    setup = corner_setup(folder, entry)
    print(f"band = {setup['band']}")
    print(f"vlock_v = {setup['vlock']:.4f}")
    print(f"rbias_v = {setup['rbias']:.5f}")
    print(f"kvco_ghz_per_v = {setup['kvco'] / 1e9:.3f}")
    print(f"kbias_ghz_per_v = {setup['kbias'] / 1e9:.3f}")
    print(f"cpu_ring_s = {setup['cpu_ring_s']:.0f}")
    print(f"trim_code = {setup['code']}")
    print(f"trim_bandwidth_mhz = {setup['bandwidth'] / 1e6:.3f}")
    print(f"filter_ohm_at_250mhz = {abs(transimpedance(setup['filters'], loop.F_REF)):.2f}")
    print(f"cpu_trim_s = {setup['cpu_trim_s']:.0f}")

    seeds_started = spice.cpu_seconds()
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {seed: pool.submit(seed_run, folder, seed, setup) for seed in SEEDS}
        results = {seed: job.result() for seed, job in jobs.items()}

    for seed, result in results.items():
        for name, value in result.items():
            print(f"seed{seed}_{name} = {value:.4g}")
    spurs = {seed: result["spur_dbc"] for seed, result in results.items()}
    worst_seed, worst_dbc = worst(spurs)
    print(f"worst_seed = {worst_seed}")
    print(f"worst_dbc = {worst_dbc:.2f}")
    print(f"spread_db = {spread(spurs.values()):.2f}")
    print(f"cpu_seeds_s = {spice.cpu_seconds() - seeds_started:.0f}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
