#!/usr/bin/env python3
"""Divider bench: every word at 8 GHz, the modulator's sequence, highest input and power."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import spice  # noqa: E402
import waveform  # noqa: E402
from model import mash  # noqa: E402

CELLS = ["qs_prescaler", "qs_div23", "qs_resync"]
DIVIDER = HERE.parent / "circuits" / "qs_divider.sp"

F_IN = 8.0e9
F_POWER = 6.0e9
K_POWER = 4
SWEEP_GHZ = [8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.0]
MAX_STEP = 1 / F_IN / 50
RAMP = 50e-12

# Earliest and latest times at which the logic can put out the next word, after the div edge
# that clocked it and before the next one.
K_EARLY = 30e-12
K_LATE = 300e-12
K_EDGE = 20e-12
K_TOLERANCE = 3e-12

# MASH 1-1 around k_int = 3 with a fraction near 0.3. The window starts 217 edges after reset,
# where ten words cover every offset from -1 to +2.
K_INT = 3
FRACTION = 19660
MASH_SKIP = 217
MASH_WORDS = 10

# periods of each word in the sweep of every word
REPEATS = 2

SWEEP_PERIODS = 2


def ratio(k):
    return 16 + 2 * k


# measurements

def launched_by(clock, edges):
    """Index of the clock edge that launched each edge: the last one at or before it."""
    clock = np.asarray(clock, dtype=float)
    edges = np.asarray(edges, dtype=float)
    for name, values in (("clock", clock), ("edges", edges)):
        if values.ndim != 1 or len(values) == 0:
            raise ValueError(f"no {name} edges")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"non-finite {name} edge")
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} edges are not increasing")
    index = np.searchsorted(clock, edges, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an edge comes before every clock edge")
    return index


def input_periods(clock, prescaler, div):
    """Input periods between consecutive div edges, and each div edge's delay from its input edge.

    Each div edge is traced back to the prescaler edge that clocked the resync, and that one to
    the input edge that clocked the prescaler, so each hop need only be shorter than its own
    clock's period.
    """
    through = np.asarray(prescaler, dtype=float)[launched_by(prescaler, div)]
    index = launched_by(clock, through)
    delays = np.asarray(div, dtype=float) - np.asarray(clock, dtype=float)[index]
    return np.diff(index), delays


def count_errors(counts, expected):
    """Periods of the wrong length. Periods that never came are errors too."""
    counts = [int(c) for c in counts]
    expected = [int(e) for e in expected]
    if not expected:
        raise ValueError("no expected periods")
    wrong = sum(1 for c, e in zip(counts, expected) if c != e)
    return wrong + max(0, len(expected) - len(counts))


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("fewer than two values")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value")
    return float(values.max() - values.min())


def predicted_edges(first, words, period):
    """Div edges that a correct divider gives once the words start after edge `first`."""
    counts = [ratio(0)] + [ratio(k) for k in words]
    return first + period * np.concatenate(([0], np.cumsum(counts))), counts


# netlists

def geometry(fins):
    area = fins * 9.18e-16
    perimeter = 2 * (fins * 27e-9 + 34e-9)
    return f"asej={area:.3e} adej={area:.3e} psej={perimeter:.3e} pdej={perimeter:.3e}"


def bench_cells():
    return f"""
* ring-like clock driver, the ring's own node capacitance on ck
.subckt clock_driver vdd vss a y
Np y a vdd vdd pmos_slvt l=20n nfin=16 {geometry(16)}
Nn y a vss vss nmos_slvt l=20n nfin=12 {geometry(12)}
Cy y vss {{15f*cscale}}
.ends

* logic output driving one k pin
.subckt word_driver vdd vss a y
Np1 x a vdd vdd pmos_lvt l=20n nfin=2 {geometry(2)}
Nn1 x a vss vss nmos_lvt l=20n nfin=2 {geometry(2)}
Np2 y x vdd vdd pmos_lvt l=20n nfin=2 {geometry(2)}
Nn2 y x vss vss nmos_lvt l=20n nfin=2 {geometry(2)}
Cx x vss {{cwire}}
Cy y vss {{cwire}}
.ends

* detector input
.subckt gate_load vdd vss a
Np y a vdd vdd pmos_slvt l=20n nfin=2 {geometry(2)}
Nn y a vss vss nmos_slvt l=20n nfin=2 {geometry(2)}
Cy y vss {{cwire}}
.ends
"""


def pulse_clock(frequency):
    period = 1 / frequency
    edge = 0.3 * period
    return f"Vsrc src 0 pulse(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})"


def word_source(name, changes, vdd):
    """PWL for one bit: changes are (source crossing time, new level) pairs."""
    points = ["0 0"]
    level = 0
    for when, value in changes:
        if value == level:
            continue
        points.append(f"{when - K_EDGE / 2:.6e} {level * vdd}")
        points.append(f"{when + K_EDGE / 2:.6e} {value * vdd}")
        level = value
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def deck(frequency, stop, sources, probes, vdd, extra=""):
    return f"""
.include {DIVIDER}
{bench_cells()}
Vdiv vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vbench vb 0 pwl(0 0 {RAMP:.3e} {{vdd}})

{pulse_clock(frequency)}
Rsrc src drv {{200*rscale}}
Xdrive vb 0 drv ck clock_driver

{sources}
Xw0 vb 0 s0 k0 word_driver
Xw1 vb 0 s1 k1 word_driver
Xw2 vb 0 s2 k2 word_driver

Xdiv vdd 0 ck k0 k1 k2 div qs_divider
Xl1 vb 0 div gate_load
Xl2 vb 0 div gate_load
Xl3 vb 0 div gate_load
{extra}
* The static flops have no unique DC solution, so the run starts from a supply ramp.
.options method=trap
.control
set wr_singlescale
tran {MAX_STEP / 5:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic
wrdata run.txt {probes}
.endc
"""


def constant_word(k, vdd):
    return "\n".join(f"Vs{bit} s{bit} 0 {((k >> bit) & 1) * vdd}" for bit in range(3))


class Runner:
    def __init__(self, folder, entry):
        self.folder = Path(folder)
        self.entry = entry
        self.vdd = entry["vdd"]

    def simulate(self, name, text, columns):
        folder = self.folder / name
        spice.run(text, folder, name, cells=CELLS)
        data = spice.read(folder / "run.txt")
        if len(data) != columns + 1:
            raise spice.SimError(f"{name}: expected {columns} vectors, got {len(data) - 1}")
        return data

    def edges(self, t, v, edge="rise"):
        return waveform.crossings(t, v, self.vdd / 2, edge)

    def after_ramp(self, t, div, period):
        """Div edges of the running divider. The supply ramp can raise div at once."""
        edges = self.edges(t, div)
        return edges[edges > ratio(0) * period / 2]

    # second div edge of a k = 0 run, and the delay of the word drivers
    def start(self):
        period = 1 / F_IN
        stop = 3 * ratio(0) * period
        calibration = ("Vcal scal 0 pwl(0 0 1.0n 0 1.02n {vdd} 1.5n {vdd} 1.52n 0)\n"
                       "Xwc vb 0 scal kcal word_driver\n"
                       "Xdummy vb 0 0 kcal 0 qcal vb endcal qs_div23\n")
        text = deck(F_IN, stop, constant_word(0, self.vdd), "v(div) v(kcal)", self.vdd,
                    calibration)
        t, div, kcal = self.simulate("start", text, 2)
        edges = self.after_ramp(t, div, period)
        if len(edges) < 2:
            raise spice.SimError(f"start run gave {len(edges)} div edges")
        rise = self.edges(t, kcal)
        fall = self.edges(t, kcal, "fall")
        if len(rise) != 1 or len(fall) != 1:
            raise spice.SimError("word driver calibration gave no clean edges")
        return edges[1], {1: rise[0] - 1.01e-9, 0: fall[0] - 1.51e-9}

    # words after div edges, at the logic's earliest or latest time
    def sequence(self, name, first, words, timing, driver_delay):
        period = 1 / F_IN
        edges, counts = predicted_edges(first, words, period)
        targets = []
        for j, k in enumerate(words):
            if timing == "early":
                targets.append(edges[j] + K_EARLY)
            else:
                targets.append(edges[j + 1] - K_LATE)
        sources = []
        for bit in range(3):
            changes = []
            level = 0
            for when, k in zip(targets, words):
                value = (k >> bit) & 1
                if value != level:
                    changes.append((when - driver_delay[value], value))
                    level = value
            sources.append(word_source(f"s{bit}", changes, self.vdd))
        stop = edges[-1] + 0.5 * ratio(0) * period
        text = deck(F_IN, stop, "\n".join(sources),
                    "v(ck) v(xdiv.pb) v(div) v(k0) v(k1) v(k2)", self.vdd)
        t, ck, pb, div, *pins = self.simulate(name, text, 6)

        # every pin edge must land where the logic's timing puts it
        for bit in range(3):
            wanted = []
            level = 0
            for when, k in zip(targets, words):
                value = (k >> bit) & 1
                if value != level:
                    wanted.append((when, value))
                    level = value
            got = sorted([(x, 1) for x in self.edges(t, pins[bit])] +
                         [(x, 0) for x in self.edges(t, pins[bit], "fall")])
            if [v for _, v in got] != [v for _, v in wanted]:
                raise spice.SimError(f"{name}: k{bit} pin edges do not follow the words")
            for (x, _), (w, _) in zip(got, wanted):
                if abs(x - w) > K_TOLERANCE:
                    raise spice.SimError(f"{name}: k{bit} edge {1e12 * (x - w):.1f} ps off")

        ck_edges = self.edges(t, ck)
        pb_edges = self.edges(t, pb)
        div_edges = self.edges(t, div)
        div_edges = div_edges[div_edges > first - period / 2]
        measured, delays = input_periods(ck_edges, pb_edges, div_edges)
        return measured, counts, delays

    # one frequency, one constant word, from power-up
    def constant(self, name, frequency, k, periods, probes="v(ck) v(xdiv.pb) v(div)"):
        period = 1 / frequency
        stop = (periods + 1.5) * ratio(k) * period
        text = deck(frequency, stop, constant_word(k, self.vdd), probes, self.vdd)
        return self.simulate(name, text, len(probes.split()))

    def holds(self, frequency, k):
        name = f"sweep_{frequency / 1e9:.1f}_{k}"
        t, ck, pb, div = self.constant(name, frequency, k, SWEEP_PERIODS)
        div_edges = self.after_ramp(t, div, 1 / frequency)
        if len(div_edges) < SWEEP_PERIODS + 1:
            return False
        measured, _ = input_periods(self.edges(t, ck), self.edges(t, pb), div_edges)
        return count_errors(measured[:SWEEP_PERIODS], [ratio(k)] * SWEEP_PERIODS) == 0

    def power(self):
        t, div, current = self.constant("power", F_POWER, K_POWER, 2, "v(div) i(Vdiv)")
        edges = self.after_ramp(t, div, 1 / F_POWER)
        if len(edges) < 3:
            raise spice.SimError("power run gave fewer than three div edges")
        start, stop = edges[0], edges[2]
        inside = (t >= start) & (t <= stop)
        charge = np.trapezoid(current[inside], t[inside])
        return -charge / (stop - start) * self.vdd * 1e3


def highest_input(runner, pool):
    """Bisection over the sweep grid, assuming a divider that fails at f also fails above it."""
    def passes(ghz):
        results = list(pool.map(lambda k: runner.holds(ghz * 1e9, k), (0, 7)))
        return all(results)

    if passes(SWEEP_GHZ[-1]):
        return SWEEP_GHZ[-1]
    low, high = -1, len(SWEEP_GHZ) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if passes(SWEEP_GHZ[middle]):
            low = middle
        else:
            high = middle
    # no grid point passed, so nothing from 8 GHz up divides right
    return SWEEP_GHZ[low] if low >= 0 else 0.0


def modulator_words():
    state = mash.RESET
    _, _, state = mash.run(K_INT, FRACTION, MASH_SKIP, state)
    words, offsets, _ = mash.run(K_INT, FRACTION, MASH_WORDS, state)
    if min(offsets) != -1 or max(offsets) != 2:
        raise spice.SimError(f"modulator window covers {min(offsets)} to {max(offsets)} only")
    return words


def main():
    entry = spice.corner()
    runner = Runner(spice.workdir("divider"), entry)

    every_word = [k for k in range(8) for _ in range(REPEATS)] + [6, 7, 6]
    modulator = modulator_words()

    with ThreadPoolExecutor(max_workers=2) as pool:
        power_job = pool.submit(runner.power)
        first, driver_delay = runner.start()
        early = pool.submit(runner.sequence, "early", first, every_word + modulator, "early",
                            driver_delay)
        late = pool.submit(runner.sequence, "late", first, modulator, "late", driver_delay)
        early_counts, early_expected, early_delays = early.result()
        late_counts, late_expected, late_delays = late.result()
        power = power_job.result()
        top = highest_input(runner, pool)

    errors = count_errors(early_counts, early_expected) + count_errors(late_counts, late_expected)

    # edges launched while the modulator's words are in the divider
    toggling = np.concatenate((early_delays[-(len(modulator) + 1):], late_delays[1:]))
    edge_pp = peak_to_peak(toggling) * 1e12

    cpu = spice.cpu_seconds()

    print(f"errors = {errors}")
    print(f"edge_pp_ps = {edge_pp:.3f}")
    print(f"max_input_ghz = {top:.1f}")
    print(f"power_mw = {power:.4f}")
    print(f"delay_ps = {np.median(toggling) * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    for name, counts, expected in (("early", early_counts, early_expected),
                                   ("late", late_counts, late_expected)):
        print(f"{name} periods {[int(c) for c in counts]}, expected {expected}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
