#!/usr/bin/env python3
"""Divider bench: every word at 8 GHz, the modulator's words and power, driven by a ring stage."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import ring  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from model import mash  # noqa: E402

CELLS = ["qs_prescaler", "qs_div23", "qs_resync"]
DIVIDER = HERE.parent / "circuits" / "qs_divider.sp"
VCO = HERE.parent / "circuits" / "qs_vco.sp"

# Stage 1 of the ring, copied by device name so that only these lines of the ring are relied on
STAGE = (["Nptail1", "Npinv1", "Nninv1", "Nntail1", "Cfix1"]
         + [f"Cbank1{k}" for k in range(1, 8)] + [f"Nbank1{k}" for k in range(1, 8)]
         + [f"Npu1{k}" for k in range(1, 8)] + [f"Rpu1{k}" for k in range(1, 8)])
SWITCHES = " ".join(f"band{k}" for k in range(1, 8))

F_IN = 8.0e9
F_POWER = 6.0e9
K_POWER = 4
# The search bisects 8.0 to 32.0 GHz in 0.5 GHz steps, the top first, so it runs at most seven
# grid points. Points that the copy ring cannot reach are left out.
SWEEP_GHZ = [8.0 + 0.5 * step for step in range(49)]
STEPS_PER_CYCLE = 50
RAMP = 50e-12

# At a given frequency the ring's edge changes little with the band, so the copy runs in the
# top band, where every cap group is off and it can reach the top of the sweep.
BAND = 7
# tail currents of the copy for a tail of 336 fins, scaled to the deck's own tail
TAIL_GRID = [0.5e-3, 2e-3, 8e-3]
GRID_FINS = 336
TAIL_TOLERANCE = 0.01
TAIL_TRIES = 4
REPLICA_STOP = 1.2e-9
REPLICA_SETTLE = 0.6e-9
EDGE_FREQUENCIES = [6.0e9, 8.0e9]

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


def transition_times(t, v, vdd, edge="rise", start=0.0):
    """20 to 80 % times of every whole edge after start (80 to 20 % for a fall).

    Each edge ends at a crossing of the far level and begins at the last crossing of the near
    level before it, so a glitch that turns back halfway is not paired with the next edge.
    """
    first, last = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    begins = waveform.crossings(t, v, first, edge)
    ends = waveform.crossings(t, v, last, edge)
    begins = begins[begins >= start]
    index = np.searchsorted(begins, ends) - 1
    ends, index = ends[index >= 0], index[index >= 0]
    if len(ends) == 0:
        raise ValueError(f"no whole {edge} edge")
    if np.any(np.diff(index) <= 0):
        raise ValueError(f"two {edge} edges share one start")
    return ends - begins[index]


def edge_times(t, v, vdd, start=0.0):
    """Median 20 to 80 % rise and fall times after start."""
    return (float(np.median(transition_times(t, v, vdd, "rise", start))),
            float(np.median(transition_times(t, v, vdd, "fall", start))))


def tail_for(frequency, currents, frequencies):
    """Tail current for a frequency, interpolated on log scales between measured points."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 2 or currents.size != frequencies.size:
        raise ValueError("need two or more current and frequency pairs")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.all(currents > 0)):
        raise ValueError("non-positive or non-finite point")
    order = np.argsort(currents)
    currents, frequencies = currents[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency does not rise with the tail current")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency / 1e9:.2f} GHz is outside {frequencies[0] / 1e9:.2f} "
                         f"to {frequencies[-1] / 1e9:.2f} GHz")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(currents))))


# netlists

def stage_lines(text):
    """Fields of the copied stage's lines, by device name, without their comments."""
    found = {}
    for line in text.splitlines():
        fields = line.split("$", 1)[0].split()
        if fields and fields[0] in STAGE:
            if fields[0] in found:
                raise ValueError(f"{fields[0]} appears twice")
            found[fields[0]] = fields
    missing = [name for name in STAGE if name not in found]
    if missing:
        raise ValueError(f"ring stage lines missing: {' '.join(missing)}")
    return found


def tail_grid(text):
    """TAIL_GRID at the current density of the deck's own pmos tail."""
    fields = stage_lines(text)["Nptail1"]
    fins = [int(field.split("=", 1)[1]) for field in fields if field.startswith("nfin=")]
    if len(fins) != 1 or fins[0] <= 0:
        raise ValueError("Nptail1 has no single fin count")
    return [current * fins[0] / GRID_FINS for current in TAIL_GRID]


def ring_stage(text):
    """Subcircuit ring_stage (vdd vss in out ptail ntail s1 .. s7) from the ring's stage 1.

    Nets are found from the devices' pins, so renamed control nets in the ring do not matter.
    """
    lines = stage_lines(text)
    ports = {
        lines["Nptail1"][3]: "vdd", lines["Nntail1"][3]: "vss",
        lines["Npinv1"][2]: "in", lines["Npinv1"][1]: "out",
        lines["Nptail1"][2]: "ptail", lines["Nntail1"][2]: "ntail",
    }
    for k in range(1, 8):
        ports[lines[f"Nbank1{k}"][2]] = f"s{k}"
    if len(set(ports.values())) != 13:
        raise ValueError("two roles of the ring stage share one net")
    if (lines["Nninv1"][2], lines["Nninv1"][1]) != (lines["Npinv1"][2], lines["Npinv1"][1]):
        raise ValueError("the stage's inverter devices do not share input and output")

    body, inner = [], set()
    for name in STAGE:
        fields = list(lines[name])
        pins = 4 if name.startswith("N") else 2
        for index in range(1, pins + 1):
            net = fields[index]
            if net in ports:
                fields[index] = ports[net]
            else:
                inner.add(net)
        body.append(" ".join(fields))
    clash = inner & set(ports.values())
    if clash:
        raise ValueError(f"inner nets named like ports: {' '.join(sorted(clash))}")
    wires = [f"Cw_{net} {net} vss {{cwire}}" for net in sorted(inner) + ["out"]]
    levels = " ".join(f"s{k}" for k in range(1, 8))
    header = f".subckt ring_stage vdd vss in out ptail ntail {levels}"
    return "\n".join([header] + body + wires + [".ends"]) + "\n"


def stage_bias(text, supply, current):
    """Diode copies of the two tails, each fed the tail current, on the ptail and ntail nets."""
    lines = stage_lines(text)
    pmos = " ".join(lines["Nptail1"][5:])
    nmos = " ".join(lines["Nntail1"][5:])
    return (f"Nptaild ptail ptail {supply} {supply} {pmos}\n"
            f"Nntaild ntail ntail 0 0 {nmos}\n"
            f"Iptail ptail 0 {current}\n"
            f"Intail {supply} ntail {current}\n")


def band_levels(band, supply_level):
    """Switch levels of the copy: cap group k is on while the band is below k."""
    return "\n".join(f"Vband{k} band{k} 0 {supply_level if band < k else 0}" for k in range(1, 8))


def geometry(fins):
    area = fins * 9.18e-16
    perimeter = 2 * (fins * 27e-9 + 34e-9)
    return f"asej={area:.3e} adej={area:.3e} psej={perimeter:.3e} pdej={perimeter:.3e}"


def bench_cells(stage):
    return f"""
{stage}
* logic output driving one k pin
.subckt word_driver vdd vss a y
Np1 x a vdd vdd pmos_lvt l=20n nfin=2 {geometry(2)}
Nn1 x a vss vss nmos_lvt l=20n nfin=2 {geometry(2)}
Np2 y x vdd vdd pmos_lvt l=20n nfin=2 {geometry(2)}
Nn2 y x vss vss nmos_lvt l=20n nfin=2 {geometry(2)}
Cx x vss {{cwire}}
Cy y vss {{cwire}}
.ends

* detector or buffer input
.subckt gate_load vdd vss a
Np y a vdd vdd pmos_slvt l=20n nfin=2 {geometry(2)}
Nn y a vss vss nmos_slvt l=20n nfin=2 {geometry(2)}
Cy y vss {{cwire}}
.ends
"""


def pulse_clock(frequency):
    period = 1 / frequency
    edge = 0.3 * period
    return (f"Vsrc src 0 pulse(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} "
            f"{period:.4e})")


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


def deck(frequency, tail, stop, sources, probes, vdd, extra=""):
    ring = VCO.read_text()
    ramp = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
    step = 1 / frequency / STEPS_PER_CYCLE
    return f"""
.include {DIVIDER}
{bench_cells(ring_stage(ring))}
Vdiv vdd 0 {ramp}
Vbench vb 0 {ramp}

* input from a copy of a ring stage, loaded by the next stage and the buffer like the ring
{pulse_clock(frequency)}
{stage_bias(ring, "vb", f"{tail:.5e}")}
{band_levels(BAND, ramp)}
Xdrive vb 0 src ck ptail ntail {SWITCHES} ring_stage
Xnext vb 0 ck next ptail ntail {SWITCHES} ring_stage
Xbuffer vb 0 ck gate_load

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
tran {step / 5:.3e} {stop:.6e} 0 {step:.3e} uic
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
        self.tails = {}
        self.replica_edges = {}

    def simulate(self, name, text, columns):
        folder = self.folder / name
        spice.run(text, folder, name, cells=CELLS)
        data = spice.read(folder / "run.txt")
        if len(data) != columns + 1:
            raise spice.SimError(f"{name}: expected {columns} vectors, got {len(data) - 1}")
        return data

    def replica(self, name, currents, frequency):
        """Frequency and osc edges of a ring of three stage copies at each tail current."""
        ring = VCO.read_text()
        step = 1 / frequency / STEPS_PER_CYCLE
        points = " ".join(f"{current:.5e}" for current in currents)
        text = f"""
{bench_cells(ring_stage(ring))}
Vring vdd 0 {{vdd}}
.param itail={currents[0]:.5e}
{stage_bias(ring, "vdd", "{itail}")}
{band_levels(BAND, "{vdd}")}
X1 vdd 0 osc n1 ptail ntail {SWITCHES} ring_stage
X2 vdd 0 n1 n2 ptail ntail {SWITCHES} ring_stage
X3 vdd 0 n2 osc ptail ntail {SWITCHES} ring_stage
Xpre vdd 0 osc p pb qs_prescaler
Xbuffer vdd 0 osc gate_load
.ic v(osc)=0
.options method=trap
.control
set wr_singlescale
let index = 0
foreach current {points}
  alterparam itail = $current
  reset
  tran {step / 5:.3e} {REPLICA_STOP:.3e} 0 {step:.3e}
  wrdata run_{{$&index}}.txt v(osc)
  let index = index + 1
end
.endc
"""
        folder = self.folder / name
        spice.run(text, folder, name, cells=["qs_prescaler"])
        results = []
        for index in range(len(currents)):
            t, osc = spice.read(folder / f"run_{index}.txt")
            try:
                frequency = waveform.frequency(t, osc, self.vdd / 2, REPLICA_SETTLE)
                edges = edge_times(t, osc, self.vdd, REPLICA_SETTLE)
            except ValueError as error:
                raise spice.SimError(f"{name}: copy ring at {currents[index] * 1e3:.2f} mA: "
                                     f"{error}") from error
            results.append((frequency, edges))
        return results

    def reach(self, frequency):
        """Frequency of the copy ring at the largest tail current of the grid."""
        found = self.replica(f"reach_{frequency / 1e9:.2f}", tail_grid(VCO.read_text())[-1:],
                             frequency)
        return found[0][0]

    def tail(self, frequency):
        """Tail current at which a ring of three copies runs at the frequency."""
        name = f"replica_{frequency / 1e9:.2f}"
        currents = tail_grid(VCO.read_text())
        frequencies = [f for f, _ in self.replica(name, currents, frequency)]
        for attempt in range(TAIL_TRIES):
            current = tail_for(frequency, currents, frequencies)
            (found, edges), = self.replica(f"{name}_{attempt}", [current], frequency)
            if abs(found / frequency - 1) <= TAIL_TOLERANCE:
                self.tails[frequency] = current
                self.replica_edges[frequency] = edges
                return current
            currents.append(current)
            frequencies.append(found)
        raise spice.SimError(f"copy ring not within {TAIL_TOLERANCE:.0%} of "
                             f"{frequency / 1e9:.2f} GHz after {TAIL_TRIES} tries")

    def edges(self, t, v, edge="rise"):
        return waveform.crossings(t, v, self.vdd / 2, edge)

    def after_ramp(self, t, div, period):
        """Div edges of the running divider. The supply ramp can raise div at once."""
        edges = self.edges(t, div)
        return edges[edges > ratio(0) * period / 2]

    # first div edge after the ramp whose period is right, and the delay of the word drivers
    def start(self):
        period = 1 / F_IN
        stop = 3.5 * ratio(0) * period
        calibration = ("Vcal scal 0 pwl(0 0 1.0n 0 1.02n {vdd} 1.5n {vdd} 1.52n 0)\n"
                       "Xwc vb 0 scal kcal word_driver\n"
                       "Xdummy vb 0 0 kcal 0 qcal vb endcal qs_div23\n")
        text = deck(F_IN, self.tails[F_IN], stop, constant_word(0, self.vdd),
                    "v(ck) v(xdiv.pb) v(div) v(kcal)", self.vdd, calibration)
        t, ck, pb, div, kcal = self.simulate("start", text, 4)
        edges = self.after_ramp(t, div, period)
        if len(edges) < 3:
            raise spice.SimError(f"start run gave {len(edges)} div edges")
        counts, _ = input_periods(self.edges(t, ck), self.edges(t, pb), edges[:3])
        if counts[1] != ratio(0):
            raise spice.SimError(f"start run: k = 0 gave {counts[1]} input periods")
        first = edges[0] if counts[0] == ratio(0) else edges[1]
        rise = self.edges(t, kcal)
        fall = self.edges(t, kcal, "fall")
        if len(rise) != 1 or len(fall) != 1:
            raise spice.SimError("word driver calibration gave no clean edges")
        return first, {1: rise[0] - 1.01e-9, 0: fall[0] - 1.51e-9}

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
        text = deck(F_IN, self.tails[F_IN], stop, "\n".join(sources),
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
        return measured, counts, delays, edge_times(t, ck, self.vdd, first)

    # one frequency, one constant word, from power-up
    def constant(self, name, frequency, k, periods, probes="v(ck) v(xdiv.pb) v(div)"):
        period = 1 / frequency
        stop = (periods + 1.5) * ratio(k) * period
        text = deck(frequency, self.tails[frequency], stop, constant_word(k, self.vdd), probes,
                    self.vdd)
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


def bisect_grid(grid, passes):
    """Highest grid point that passes, assuming that a divider failing at f also fails above
    it, and whether a failing point was found above it. The top is tried first."""
    if not grid:
        raise ValueError("empty sweep grid")
    if passes(grid[-1]):
        return grid[-1], False
    low, high = -1, len(grid) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if passes(grid[middle]):
            low = middle
        else:
            high = middle
    # no grid point passed, so nothing from the bottom of the grid up divides right
    return (grid[low] if low >= 0 else 0.0), True


def counts_right(runner, pool, frequency, words):
    """Whether the divider counts right at the frequency for each word, from power-up."""
    runner.tail(frequency)
    return dict(zip(words, pool.map(lambda k: runner.holds(frequency, k), words)))


def highest_input(runner, pool, grid):
    def passes(ghz):
        results = counts_right(runner, pool, ghz * 1e9, (0, 7))
        print(f"divides_{ghz:.1f}ghz = {int(all(results.values()))}", flush=True)
        return all(results.values())

    return bisect_grid(grid, passes)


def modulator_words():
    state = mash.RESET
    _, _, state = mash.run(K_INT, FRACTION, MASH_SKIP, state)
    words, offsets, _ = mash.run(K_INT, FRACTION, MASH_WORDS, state)
    if min(offsets) != -1 or max(offsets) != 2:
        raise spice.SimError(f"modulator window covers {min(offsets)} to {max(offsets)} only")
    return words


def bench():
    runner = Runner(spice.workdir("divider"), spice.corner())

    # The modulator's window holds k = 2 to 5, so only the other words are added ahead of it.
    modulator = modulator_words()
    words = [0, 1, 6, 7, 6] + modulator
    if sorted(set(words)) != list(range(8)):
        raise spice.SimError(f"early sequence leaves out k = {sorted(set(range(8)) - set(words))}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        for job in [pool.submit(runner.tail, frequency) for frequency in (F_IN, F_POWER)]:
            job.result()
        power_job = pool.submit(runner.power)
        first, driver_delay = runner.start()
        early = pool.submit(runner.sequence, "early", first, words, "early", driver_delay)
        late = pool.submit(runner.sequence, "late", first, modulator, "late", driver_delay)
        early_counts, early_expected, early_delays, input_edges = early.result()
        late_counts, late_expected, late_delays, _ = late.result()
        power = power_job.result()

    errors = count_errors(early_counts, early_expected) + count_errors(late_counts, late_expected)

    # edges launched while the modulator's words are in the divider
    toggling = np.concatenate((early_delays[-(len(modulator) + 1):], late_delays[1:]))
    edge_pp = peak_to_peak(toggling) * 1e12

    print(f"errors = {errors}")
    print(f"edge_pp_ps = {edge_pp:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"delay_ps = {np.median(toggling) * 1e12:.2f}")
    print(f"input_rise_ps = {input_edges[0] * 1e12:.1f}")
    print(f"input_fall_ps = {input_edges[1] * 1e12:.1f}")
    print(f"copy_ring_rise_ps = {runner.replica_edges[F_IN][0] * 1e12:.1f}")
    print(f"copy_ring_fall_ps = {runner.replica_edges[F_IN][1] * 1e12:.1f}")
    print(f"tail_ma = {runner.tails[F_IN] * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    for name, counts, expected in (("early", early_counts, early_expected),
                                   ("late", late_counts, late_expected)):
        print(f"{name} periods {[int(c) for c in counts]}, expected {expected}", file=sys.stderr)


def highest():
    runner = Runner(spice.workdir("divider_highest"), spice.corner())
    reach = runner.reach(SWEEP_GHZ[-1] * 1e9)
    grid = [ghz for ghz in SWEEP_GHZ if ghz * 1e9 * (1 + TAIL_TOLERANCE) <= reach]
    print(f"copy_reach_ghz = {reach / 1e9:.2f}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        top, bounded = highest_input(runner, pool, grid)
    print(f"max_input_ghz = {top:.1f}")
    print(f"max_input_bounded = {int(bounded)}")
    print(f"sweep_top_ghz = {grid[-1] if grid else 0.0:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


def counts(ghz):
    """Every word at one input frequency, for the ring's fastest band."""
    frequency = float(ghz) * 1e9
    if not frequency > 0:
        raise ValueError(f"input of {ghz} GHz")
    runner = Runner(spice.workdir(f"divider_counts/{frequency / 1e9:.2f}"), spice.corner())
    words = list(range(8))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = counts_right(runner, pool, frequency, words)
    for k in words:
        print(f"counts_k{k}_n{ratio(k)} = {int(results[k])}")
    print(f"input_ghz = {frequency / 1e9:.2f}")
    print(f"counts_every_ratio = {int(all(results.values()))}")
    print(f"tail_ma = {runner.tails[frequency] * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


def ring_edges(folder, frequency):
    """Edges of the ring itself at the frequency, or at the top of its band if it falls short."""
    band = ring.choose_band(folder, frequency)
    table = ring.ring_frequencies(folder, band, [float(v) for v in np.linspace(*ring.WINDOW, 5)],
                                  "window")
    try:
        vctrl = ring.lock_voltage(table, frequency)
    except spice.SimError:
        vctrl = max(table, key=lambda point: point[1])[0]
    (_, reached), = ring.ring_frequencies(folder, band, [vctrl], "point")
    t, osc = spice.read(Path(folder) / "ring_point_0.txt")
    return band, vctrl, reached, edge_times(t, osc, spice.corner()["vdd"], 1.5e-9)


def compare_edges():
    """20 to 80 % edges of the stage copy on ck against those of the ring on osc."""
    runner = Runner(spice.workdir("divider_edges"), spice.corner())
    for frequency in EDGE_FREQUENCIES:
        ghz = frequency / 1e9
        band, vctrl, reached, ring = ring_edges(runner.folder / f"ring_{ghz:.1f}", frequency)
        runner.tail(reached)
        t, ck = runner.constant(f"copy_{ghz:.1f}", reached, 0, 1, "v(ck)")
        copy = edge_times(t, ck, runner.vdd, ratio(0) / reached / 2)
        tag = f"{ghz:.0f}g"
        print(f"ring_{tag}_ghz = {reached / 1e9:.3f}")
        print(f"ring_{tag}_band = {band}")
        print(f"ring_{tag}_vctrl_v = {vctrl:.4f}")
        print(f"ring_{tag}_rise_ps = {ring[0] * 1e12:.1f}")
        print(f"ring_{tag}_fall_ps = {ring[1] * 1e12:.1f}")
        print(f"copy_{tag}_rise_ps = {copy[0] * 1e12:.1f}")
        print(f"copy_{tag}_fall_ps = {copy[1] * 1e12:.1f}")
        print(f"copy_{tag}_tail_ma = {runner.tails[reached] * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


COMMANDS = {"bench": bench, "highest": highest, "edges": compare_edges}


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "counts":
        try:
            ghz = float(arguments[1])
        except ValueError:
            raise ValueError(f"counts needs an input frequency in GHz, not {arguments[1]}") from None
        counts(ghz)
        return
    if len(arguments) > 1 or (arguments and arguments[0] not in COMMANDS):
        raise ValueError(f"usage: divider.py [{' | '.join(COMMANDS)} | counts GHZ]")
    COMMANDS[arguments[0] if arguments else "bench"]()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
