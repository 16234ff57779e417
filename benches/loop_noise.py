#!/usr/bin/env python3
"""The loop's own noise sources for the jitter budget: pump, filter, detector and divider."""

import argparse
import json
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import blocks  # noqa: E402
import divider  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from model.noise import power_law_integral  # noqa: E402

F_REF = blocks.F_REF
PERIOD = 1 / F_REF
PER_DECADE = 10
SPECTRUM_HZ = (1e3, 1e9)
# A gate's spectrum at its switching point falls two decades below its plateau somewhere
# between 5 and 100 GHz, so it runs on to 10 THz. It starts at the budget's lowest frequency,
# so the flicker part is counted too.
GATE_SPECTRUM_HZ = (1e3, 1e13)
FALL_DECADES = 2.0
FLAT_SLOPE = 0.25

# trim code and vctrl at 6.0 GHz
DESIGN_POINTS = {"tt": (14, 0.3758), "ss": (15, 0.3559), "ff": (15, 0.3603)}

DETECTOR_CYCLES = blocks.SAMPLER_SETTLE
DETECTOR_MAX_STEP = "1p"
DIVIDER_K = 0
DIVIDER_PERIODS = 2
DIVIDER_STEPS = 100
LONGEST_GATE_DELAY = 150e-12
COARSE_STEP = 5e-3
FINE_SPAN = 6e-3
FINE_STEP = 1e-4
CENTRE_TOLERANCE = 5e-3
VECTORS_PER_FILE = 16


@dataclass(frozen=True)
class Gate:
    """One gate on an edge's path: its output net, the input that switches it, the direction
    of its output edge, and the nets that follow the output through a channel (stack nodes,
    the far side of an always-on pass gate), in the transient's node names."""
    name: str
    output: str
    input: str
    edge: str
    inner: tuple = ()


# Only the path into the pump's switches counts. The reset path ends UP and DN together, and
# with matched currents its noise moves both ends alike and leaves the net charge unchanged.
# upb and dnb follow qu and qd through a matched pass gate and inverter.
UP_PATH = (
    Gate("u2", "xpfd.u2", "ref", "fall", ("xpfd.u2x0", "xpfd.u2x1")),
    Gate("qu", "xpfd.qu", "xpfd.u2", "rise", ("xpfd.uqx0", "xpfd.ut")),
    Gate("ua", "xpfd.ua", "xpfd.qu", "fall"),
    Gate("up", "up", "xpfd.ua", "rise"),
)
DN_PATH = (
    Gate("d2", "xpfd.d2", "div", "fall", ("xpfd.d2x0", "xpfd.d2x1")),
    Gate("qd", "xpfd.qd", "xpfd.d2", "rise", ("xpfd.dqx0", "xpfd.dt")),
    Gate("da", "xpfd.da", "xpfd.qd", "fall"),
    Gate("dn", "dn", "xpfd.da", "rise"),
)

# The div edge is the resync's slave on a rising pb, and pb comes from ck through the
# prescaler's evaluate stage, n3 and its two buffers. The 2/3 cells and the resync's master
# settle a half period or more before that edge, so their noise moves a level, not the edge.
# The local inverted clock only turns on the pmos half of the slave pass gate, which passes
# the falling s weakly, so it is left out. The ring's own edge on ck belongs to the ring.
DIVIDER_PATH = (
    Gate("n2", "xdiv.xpre.n2", "ck", "fall", ("xdiv.xpre.x2",)),
    Gate("n3", "xdiv.xpre.n3", "xdiv.xpre.n2", "rise", ("xdiv.xpre.x3",)),
    Gate("p", "xdiv.p", "xdiv.xpre.n3", "fall"),
    Gate("pb", "xdiv.pb", "xdiv.p", "rise"),
    Gate("s", "xdiv.xres.s", "xdiv.pb", "fall", ("xdiv.xres.rlu", "xdiv.xres.rld")),
    Gate("div", "div", "xdiv.xres.s", "rise"),
)


# spectra

def grid(span):
    low, high = span
    decades = np.log10(high) - np.log10(low)
    count = int(round(decades * PER_DECADE))
    if count < 1 or abs(count - decades * PER_DECADE) > 1e-6:
        raise ValueError(f"{low:g} to {high:g} Hz is not a whole number of grid steps")
    return np.logspace(np.log10(low), np.log10(high), count + 1)


def read_spectrum(path, frequencies):
    """Density squared (one-sided, per Hz) from a wrdata file of onoise_spectrum on the grid."""
    try:
        columns = spice.read(path)
    except ValueError as error:
        raise spice.SimError(f"unreadable {path}: {error}") from None
    if len(columns) != 2:
        raise spice.SimError(f"{path} has {len(columns)} columns, not 2")
    found, density = columns
    frequencies = np.asarray(frequencies, dtype=float)
    if len(found) != len(frequencies) or not np.allclose(found, frequencies, rtol=1e-6):
        raise spice.SimError(f"{path}: frequencies differ from the grid")
    if np.any(density <= 0):
        raise spice.SimError(f"{path}: a density of zero or less")
    return density ** 2


def plateau(f, psd):
    """Index and level of a spectrum's plateau: the flattest point of the first stretch where
    the log-log slope stays under FLAT_SLOPE, so a flicker rise below it does not count."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or len(f) < 3:
        raise ValueError("frequency and density must be 1-D and of equal length, 3 or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise ValueError("non-finite point")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must be positive and rise")
    if np.any(psd <= 0):
        raise ValueError("a density of zero or less")
    slope = np.abs(np.gradient(np.log(psd), np.log(f)))
    flat = np.nonzero(slope < FLAT_SLOPE)[0]
    if len(flat) == 0:
        raise ValueError("the spectrum has no plateau")
    start = stop = flat[0]
    while stop + 1 < len(f) and slope[stop + 1] < FLAT_SLOPE:
        stop += 1
    top = start + int(np.argmin(slope[start:stop + 1]))
    return top, float(psd[top])


def fall_frequency(f, psd, top, floor):
    """Where the spectrum first falls to floor above index top, on the log-log line between
    the points on either side."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    below = np.nonzero(psd[top:] <= floor)[0]
    if len(below) == 0:
        raise ValueError(f"the spectrum does not fall to {floor:.3g} by {f[-1]:.3g} Hz")
    k = top + int(below[0])
    if k == top:
        raise ValueError("the plateau lies below the floor")
    share = np.log(floor / psd[k - 1]) / np.log(psd[k] / psd[k - 1])
    return float(np.exp(np.log(f[k - 1]) + share * np.log(f[k] / f[k - 1]))), k


def band_integral(f, psd, decades=FALL_DECADES):
    """Integral of a one-sided spectrum from its first point to where it has fallen `decades`
    below its plateau, with that frequency and the plateau level."""
    top, level = plateau(f, psd)
    floor = level * 10.0 ** -decades
    cutoff, k = fall_frequency(f, psd, top, floor)
    f_used = np.append(np.asarray(f, dtype=float)[:k], cutoff)
    psd_used = np.append(np.asarray(psd, dtype=float)[:k], floor)
    return power_law_integral(f_used, psd_used), cutoff, level


def value_at(f, values, frequency):
    """The value at a grid frequency; a frequency off the grid is an error."""
    f = np.asarray(f, dtype=float)
    k = int(np.argmin(np.abs(np.log(f / frequency))))
    if abs(f[k] / frequency - 1) > 1e-6:
        raise ValueError(f"{frequency:g} Hz is not on the grid")
    return float(values[k])


def pump_duty(reset_pulse_s, period=PERIOD):
    """Share of the reference period in which both sides of the pump conduct in lock."""
    reset_pulse_s, period = float(reset_pulse_s), float(period)
    if not (np.isfinite(reset_pulse_s) and np.isfinite(period)) or period <= 0:
        raise ValueError("reset pulse and period must be finite, the period positive")
    if not 0 < reset_pulse_s < period / 2:
        raise ValueError(f"a reset pulse of {reset_pulse_s:.3g} s in a {period:.3g} s period")
    return reset_pulse_s / period


def white_time_psd(sigma, f_ref=F_REF):
    """One-sided density of an rms time error sampled once a reference cycle, in s^2/Hz."""
    return 2 * float(sigma) ** 2 / float(f_ref)


# edges

def slew_rate(t, v, level, when):
    """dv/dt where v crosses level at time `when`, from the cubic through the two samples on
    either side of the crossing. Against 0.25 ps steps this is within 1 % at 1 ps steps, where
    a line through the crossing segment was 6 % off."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and every sample be finite")
    if not t[0] < when <= t[-1]:
        raise ValueError("the crossing lies outside the run")
    k = int(np.searchsorted(t, when)) - 1
    if (v[k] - level) * (v[k + 1] - level) > 0:
        raise ValueError(f"v does not cross {level:g} at {when:.4g} s")
    index = np.arange(max(k - 1, 0), min(k + 3, len(t)))
    scale = t[k + 1] - t[k]
    coefficients = np.polyfit((t[index] - when) / scale, v[index], len(index) - 1)
    slope = float(np.polyval(np.polyder(coefficients), 0.0) / scale)
    if slope == 0:
        raise ValueError("flat edge")
    return slope


def chain_times(t, waves, path, level, final, longest=LONGEST_GATE_DELAY):
    """Crossing time of each gate's output on one edge, given the last gate's. Each earlier
    gate's crossing is its last one in its direction before the next gate's."""
    times = [float(final)]
    for gate in reversed(path[:-1]):
        found = waveform.crossings(t, waves[gate.output], level, gate.edge)
        found = found[found < times[0]]
        if len(found) == 0 or times[0] - found[-1] > longest:
            raise ValueError(f"no {gate.edge} of {gate.output} within {longest * 1e12:.0f} ps "
                             f"before {times[0]:.4g} s")
        times.insert(0, float(found[-1]))
    return times


def path_sigma(jitters):
    """rms sum of independent edge errors along a path."""
    values = np.asarray(list(jitters), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("path jitters must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))


# netlists

PINS = {"n": 4, "r": 2, "c": 2, "e": 4, "g": 4}


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nets: tuple
    rest: str


def logical_lines(text):
    """Lines with continuations joined, comments and .control blocks dropped, .include read."""
    lines, control = [], False
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if control:
            control = not low.startswith(".endc")
            continue
        if low.startswith(".control"):
            control = True
        elif line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        elif low.startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip("'\""))
            if not path.exists():
                raise ValueError(f"missing include {path}")
            lines += logical_lines(path.read_text())
        elif low.startswith(".end") and not low.startswith(".ends"):
            break
        else:
            lines.append(line)
    return lines


def flatten(text):
    """Every element of a netlist with its nets named as ngspice names them (xdiv.xpre.n2)."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            fields = low.split()
            if current or len(fields) < 2 or any("=" in port for port in fields[2:]):
                raise ValueError(f"unreadable subcircuit line: {line}")
            current = (fields[1], fields[2:], [])
        elif low.startswith(".ends"):
            if not current:
                raise ValueError(".ends without .subckt")
            if current[0] in cells:
                raise ValueError(f"two definitions of {current[0]}")
            cells[current[0]] = current[1:]
            current = None
        elif not line.startswith("."):
            (current[2] if current else top).append(line)
    if current:
        raise ValueError(f"{current[0]} has no .ends")

    elements = []

    def expand(lines, path, ports, depth):
        if depth > 10:
            raise ValueError("subcircuits nest too deeply")

        def net(name):
            name = name.lower()
            if name == "0":
                return name
            return ports.get(name, ".".join(path + [name]))

        for line in lines:
            fields = line.split()
            name = fields[0].lower()
            if name[0] == "x":
                cell = fields[-1].lower()
                if cell not in cells:
                    raise ValueError(f"{name} places unknown subcircuit {cell}")
                names, body = cells[cell]
                pins = fields[1:-1]
                if len(pins) != len(names) or any("=" in pin for pin in pins):
                    raise ValueError(f"{name} does not match the ports of {cell}")
                expand(body, path + [name], dict(zip(names, map(net, pins))), depth + 1)
                continue
            count = PINS.get(name[0], 2)
            if len(fields) < count + 2:
                raise ValueError(f"unreadable element line: {line}")
            elements.append(Element(".".join(path + [name]), name[0],
                                    tuple(net(pin) for pin in fields[1:count + 1]),
                                    " ".join(fields[count + 1:])))

    expand(top, [], {}, 0)
    return elements


def followers(elements, free):
    """Nets outside `free` that only follow it: stack nodes with a channel into it and no gate
    on them, and nets whose every channel leads into it. Holding one of these would short the
    stage's own noise."""
    sourced = {net for element in elements if element.kind not in "nrc"
               for net in element.nets} | {"0"}
    gates, channels = set(), {}
    for element in elements:
        if element.kind == "n":
            drain, gate, source = element.nets[:3]
            gates.add(gate)
        elif element.kind == "r":
            drain, source = element.nets
        else:
            continue
        if drain != source:
            channels.setdefault(drain, []).append(source)
            channels.setdefault(source, []).append(drain)
    found = set()
    for net, ends in channels.items():
        if net in free or net in sourced:
            continue
        into = [end in free for end in ends]
        if any(into) and (net not in gates or all(into)):
            found.add(net)
    return found


def stage(elements, gate):
    """The elements that touch the gate's output or inner nets, and the nets they hold."""
    free = {gate.output, *gate.inner}
    unlisted = followers(elements, free)
    if unlisted:
        raise ValueError(f"{gate.name}: {' '.join(sorted(unlisted))} follow the output and "
                         "must be listed with the gate")
    chosen = [element for element in elements if free & set(element.nets)]
    others = [element.name for element in chosen if element.kind not in "nrc"]
    if others:
        raise ValueError(f"{gate.name}: {' '.join(others)} on the stage is not a device, "
                         "resistor or capacitor")
    reached = {net for element in chosen for net in element.nets}
    missing = free - reached
    if missing:
        raise ValueError(f"{gate.name}: no element on {' '.join(sorted(missing))}")
    held = sorted(reached - free - {"0"})
    drives = [element for element in chosen if element.kind == "n"
              and element.nets[1] == gate.input and free & {element.nets[0], element.nets[2]}]
    if not drives or gate.input in free:
        raise ValueError(f"{gate.name}: {gate.input} drives no gate of the stage")
    return chosen, held


def node(net):
    return net.replace(".", "_")


def probe_deck(chosen, held, gate, levels, vdd, name):
    """The stage alone with every other net held at its level from the transient, its input
    swept to the point where the output sits at vdd/2, and .noise there."""
    nets = {net for element in chosen for net in element.nets}
    if len({node(net) for net in nets}) != len(nets):
        raise ValueError(f"{gate.name}: two nets share one probe node name")
    lines = [f"{element.kind.upper()}_{node(element.name)} "
             f"{' '.join(node(net) for net in element.nets)} {element.rest}"
             for element in chosen]
    for index, net in enumerate(held):
        if net == gate.input:
            lines.append(f"Vin {node(net)} 0 dc {levels[net]:.6f} ac 1")
        else:
            lines.append(f"Vh{index} {node(net)} 0 dc {levels[net]:.6f}")
    out = node(gate.output)
    half = vdd / 2
    low, high = GATE_SPECTRUM_HZ
    # The coarse sweep finds the switching point and the fine one places it within 0.1 mV.
    # noise leaves its integrated plot current, and the spectrum is the plot before it.
    control = f"""
.control
set wr_singlescale
dc Vin 0 {vdd:.4f} {COARSE_STEP:g}
wrdata {name}_sweep.dat v({out})
meas dc coarse when v({out})={half:.6f} cross=1
let lo = coarse - {FINE_SPAN:g}
let hi = coarse + {FINE_SPAN:g}
dc Vin $&lo $&hi {FINE_STEP:g}
meas dc level when v({out})={half:.6f} cross=1
alter Vin dc = $&level
op
print v({out})
noise v({out}) Vin dec {PER_DECADE} {low:g} {high:g}
setplot previous
wrdata {name}_noise.dat onoise_spectrum
.endc
"""
    return "\n".join(lines) + "\n" + control


def crossings_count(v, level):
    above = np.asarray(v) >= level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def gate_noise(folder, elements, gate, levels, vdd):
    """Switching level of the input and the output's noise spectrum there."""
    chosen, held = stage(elements, gate)
    missing = [net for net in held if net not in levels]
    if missing:
        raise ValueError(f"{gate.name}: no level for {' '.join(missing)}")
    name = f"gate_{gate.name}"
    log = spice.run(probe_deck(chosen, held, gate, levels, vdd, name), folder, name,
                    include_cells=False)
    values = spice.measures(log, ["level", f"v({node(gate.output)})"])
    sweep = spice.read(Path(folder) / f"{name}_sweep.dat")
    if len(sweep) != 2 or crossings_count(sweep[1], vdd / 2) != 1:
        raise spice.SimError(f"{gate.name}: the output does not cross vdd/2 once in the sweep")
    centre = values[f"v({node(gate.output)})"]
    if abs(centre - vdd / 2) > CENTRE_TOLERANCE:
        raise spice.SimError(f"{gate.name}: output at {centre:.4f} V at the switching point")
    frequencies = grid(GATE_SPECTRUM_HZ)
    return values["level"], frequencies, read_spectrum(Path(folder) / f"{name}_noise.dat",
                                                       frequencies)


def needed_nets(elements, gates):
    nets = set()
    for gate in gates:
        chosen, held = stage(elements, gate)
        nets.update(held)
        nets.add(gate.output)
    return sorted(nets)


def save_and_write(nets, stem):
    """Control lines that save the nets and write them in files of a few vectors each."""
    lines = ["save " + " ".join(nets), "set wr_singlescale"]
    files = []
    for start in range(0, len(nets), VECTORS_PER_FILE):
        part = nets[start:start + VECTORS_PER_FILE]
        files.append((f"{stem}_{len(files)}.dat", part))
        lines.append(f"wrdata {files[-1][0]} " + " ".join(f"v({net})" for net in part))
    return lines, files


def read_waves(folder, files):
    t, waves = None, {}
    for file, nets in files:
        columns = spice.read(Path(folder) / file)
        if len(columns) != len(nets) + 1:
            raise spice.SimError(f"{file} has {len(columns) - 1} vectors, not {len(nets)}")
        if t is None:
            t = columns[0]
        elif len(columns[0]) != len(t) or not np.array_equal(columns[0], t):
            raise spice.SimError(f"{file} has another time scale")
        waves.update(zip(nets, columns[1:]))
    return t, waves


def edge_table(folder, elements, t, waves, path, final, vdd):
    """Each gate's share of one edge's time error, in path order."""
    level = vdd / 2
    times = chain_times(t, waves, path, level, final)
    rows = []
    for gate, when in zip(path, times):
        levels = {net: float(np.interp(when, t, wave)) for net, wave in waves.items()}
        slew = slew_rate(t, waves[gate.output], level, when)
        switch, frequencies, psd = gate_noise(folder, elements, gate, levels, vdd)
        variance, cutoff, flat = band_integral(frequencies, psd)
        pole, _ = fall_frequency(frequencies, psd, plateau(frequencies, psd)[0], flat / 2)
        below = frequencies < F_REF / 2
        flicker = power_law_integral(frequencies[below], psd[below]) / variance
        rows.append({"gate": gate.name, "output": gate.output, "input": gate.input,
                     "edge": gate.edge, "time_s": when, "input_level_v": switch,
                     "plateau_v2_hz": flat, "pole_hz": pole, "band_hz": cutoff,
                     "noise_v_rms": float(np.sqrt(variance)),
                     "below_half_fref": float(flicker),
                     "slew_v_per_s": abs(slew), "transition_s": vdd / abs(slew),
                     "correlation_s": 1 / (2 * np.pi * pole),
                     "jitter_s": float(np.sqrt(variance)) / abs(slew)})
    return rows


# studies

def detector_study(folder):
    """Reset pulse and the detector's edge noise from a transient of the detector, sampler,
    pump and filter as the model bench drives them."""
    vdd = spice.corner()["vdd"]
    folder = Path(folder) / "detector"
    phases = [0.0] * DETECTOR_CYCLES
    circuit = blocks.before_control(blocks.detector_deck(phases))
    elements = flatten(spice.netlist(pump.CELLS) + "\n" + circuit)
    nets = sorted(set(needed_nets(elements, UP_PATH + DN_PATH)) | {"up", "dn"})
    stop = blocks.SAMPLER_FIRST + len(phases) * blocks.DETECTOR_PERIOD
    lines, files = save_and_write(nets, "detector")
    control = [".control", lines[0], f"tran 0.5p {stop:.6e} 0 {DETECTOR_MAX_STEP}"] + lines[1:]
    spice.run(circuit + "\n".join(control + [".endc"]) + "\n", folder, "detector",
              cells=pump.CELLS)
    t, waves = read_waves(folder, files)

    # the last cycle, after a settling one, as the model bench takes the reset pulse
    after = (blocks.SAMPLER_FIRST + (DETECTOR_CYCLES - 1) * blocks.DETECTOR_PERIOD
             - blocks.DETECTOR_PERIOD / 4)
    reset = blocks.overlap_width(t, waves["up"], waves["dn"], vdd / 2, after)
    sides = {}
    for side, path in (("up", UP_PATH), ("dn", DN_PATH)):
        rises = waveform.crossings(t, waves[path[-1].output], vdd / 2, "rise")
        rises = rises[rises > after]
        if len(rises) == 0:
            raise spice.SimError(f"no {side} edge in the last cycle")
        sides[side] = edge_table(folder, elements, t, waves, path, rises[0], vdd)
    return reset, sides


def divider_study(folder):
    """The divider's output edge noise, from a run of the divider at 6 GHz from power-up as the
    divider bench drives it.

    The gates on the edge's path do not depend on the word, so the shortest ratio keeps the run
    short. At 100 steps a cycle the slew rates are within 1.5 % of those at 400."""
    entry = spice.corner()
    vdd = entry["vdd"]
    runner = divider.Runner(Path(folder) / "divider", entry)
    frequency = divider.F_POWER
    tail = runner.tail(frequency)
    ratio = divider.ratio(DIVIDER_K)
    stop = DIVIDER_PERIODS * ratio / frequency
    circuit = divider.deck(frequency, tail, stop, divider.constant_word(DIVIDER_K, vdd),
                           "v(div)", vdd)
    elements = flatten(spice.netlist(divider.CELLS) + "\n" + circuit)
    nets = needed_nets(elements, DIVIDER_PATH)
    probes = " ".join(f"v({net})" for net in nets)
    text = divider.deck(frequency, tail, stop, divider.constant_word(DIVIDER_K, vdd), probes, vdd)
    step = 1 / frequency / DIVIDER_STEPS
    text, count = re.subn(r"^tran .*$", f"tran {step / 5:.3e} {stop:.6e} 0 {step:.3e} uic", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"the divider deck has {count} tran lines, not one")
    columns = runner.simulate("edges", text, len(nets))
    t = columns[0]
    waves = dict(zip(nets, columns[1:]))

    edges = runner.after_ramp(t, waves["div"], 1 / frequency)
    if len(edges) == 0:
        raise spice.SimError("the divider gave no div edge after the ramp")
    return edge_table(runner.folder / "edges", elements, t, waves, DIVIDER_PATH, edges[-1], vdd)


def pump_deck(code, vctrl):
    """The pump bench's DC circuit with both sides on and the output held at vctrl, the
    current into the holding source read through a 1 ohm transresistance."""
    circuit = blocks.before_control(pump.dc_deck(code, True, True))
    circuit = blocks.replace_source(circuit, "Vo", f"dc {vctrl:.6f} ac 1")
    circuit = blocks.replace_source(circuit, "Vc1", f"{vctrl:.6f}")
    low, high = SPECTRUM_HZ
    return circuit + f"""Hsense sense 0 Vo 1
.control
noise v(sense) Vo dec {PER_DECADE} {low:g} {high:g}
setplot previous
wrdata pump_noise.dat onoise_spectrum
.endc
"""


def pump_noise(folder, code, vctrl):
    folder = Path(folder) / "pump"
    spice.run(pump_deck(code, vctrl), folder, "pump_noise", cells=pump.CELLS)
    return read_spectrum(folder / "pump_noise.dat", grid(SPECTRUM_HZ))


def filter_deck():
    """The filter alone with nothing on its input, as a pump's output looks to it."""
    low, high = SPECTRUM_HZ
    # No node of the filter has a DC path to ground; the solver's shunt on every node gives
    # the operating point and adds no noise.
    return f"""
Xfil in vctrl c1 0 qs_filter
Vdummy dummy 0 dc 0 ac 1
.control
noise v(vctrl) Vdummy dec {PER_DECADE} {low:g} {high:g}
setplot previous
wrdata filter_noise.dat onoise_spectrum
.endc
"""


def filter_noise(folder):
    folder = Path(folder) / "filter"
    spice.run(filter_deck(), folder, "filter_noise", cells=["qs_filter"])
    return read_spectrum(folder / "filter_noise.dat", grid(SPECTRUM_HZ))


# assembly

def _timed(function, *args):
    started = spice.cpu_seconds()
    return function(*args), spice.cpu_seconds() - started


def loop_noise(folder, code, vctrl, workers=2, reset_pulse_s=None):
    """Noise of the pump, filter, detector and divider at one corner, as plain numbers.

    The pump's density is taken with both sides on, the state of the reset pulse in lock.
    The edge figures are rms time errors of one edge: each gate's output noise at its
    switching point, integrated until the spectrum has fallen two decades below its plateau,
    over the slew rate at that node, summed in squares along the path. The detector's figure
    adds both of its paths. A gate passes its switching point faster than its static noise
    decorrelates (each row gives both times), so the edge figures are upper estimates."""
    if not 1 <= workers <= 2:
        raise ValueError("one or two workers")
    if not 0 <= int(code) < blocks.CODES:
        raise ValueError(f"trim code {code} out of range")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Each job counts its own CPU and its simulators' in its worker process, so the sum holds
    # when a caller runs other simulations in threads beside this. Spawned workers do not
    # inherit a caller's threads.
    cpu, results = {}, {}
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        jobs = {"divider": pool.submit(_timed, divider_study, folder),
                "detector": pool.submit(_timed, detector_study, folder),
                "pump": pool.submit(_timed, pump_noise, folder, int(code), float(vctrl)),
                "filter": pool.submit(_timed, filter_noise, folder)}
        try:
            for part, job in jobs.items():
                results[part], cpu[part] = job.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    reset, sides = results["detector"]
    if reset_pulse_s is not None:
        reset = float(reset_pulse_s)
    duty = pump_duty(reset)
    pump_psd = results["pump"]
    up = path_sigma(row["jitter_s"] for row in sides["up"])
    dn = path_sigma(row["jitter_s"] for row in sides["dn"])
    return {
        "f_hz": [float(x) for x in grid(SPECTRUM_HZ)],
        "pump_a2_hz": [float(x) for x in pump_psd],
        "pump_duty": duty,
        # The noise is taken as gated by the on-time, the usual estimate for white and
        # flicker noise alike.
        "pump_a2_hz_average": [float(x) for x in pump_psd * duty],
        "filter_vctrl_v2_hz": [float(x) for x in results["filter"]],
        "detector_edge_s": path_sigma((up, dn)),
        "divider_edge_s": path_sigma(row["jitter_s"] for row in results["divider"]),
        "cpu_s": sum(cpu.values()),
        "reset_pulse_s": reset,
        "detector_up_s": up,
        "detector_dn_s": dn,
        "detector_gates": sides["up"] + sides["dn"],
        "divider_gates": results["divider"],
        "code": int(code),
        "vctrl_v": float(vctrl),
        "corner": spice.corner()["name"],
        "cpu_parts_s": cpu,
    }


def summary(result):
    f = result["f_hz"]
    for hz, label in ((1e4, "10khz"), (1e6, "1mhz"), (1e8, "100mhz")):
        print(f"pump_{label}_pa_rthz = {np.sqrt(value_at(f, result['pump_a2_hz'], hz)) * 1e12:.3f}")
    print(f"reset_pulse_ps = {result['reset_pulse_s'] * 1e12:.2f}")
    print(f"pump_duty = {result['pump_duty']:.5f}")
    for hz, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        density = np.sqrt(value_at(f, result["filter_vctrl_v2_hz"], hz))
        print(f"filter_{label}_nv_rthz = {density * 1e9:.3f}")
    # per-gate table on stderr, so stdout keeps to name = value lines
    for key in ("detector_gates", "divider_gates"):
        for row in result[key]:
            print(f"{key[:-6]} {row['gate']:>4} {row['edge']:>4}:"
                  f" input {row['input_level_v']:.4f} V, pole {row['pole_hz']:.3g} Hz,"
                  f" {row['noise_v_rms'] * 1e3:.3f} mV rms to {row['band_hz']:.3g} Hz"
                  f" ({row['below_half_fref'] * 100:.1f} % below fref/2),"
                  f" slew {row['slew_v_per_s'] * 1e-9:.2f} V/ns,"
                  f" {row['jitter_s'] * 1e15:.2f} fs", file=sys.stderr)
    print(f"detector_up_fs = {result['detector_up_s'] * 1e15:.2f}")
    print(f"detector_dn_fs = {result['detector_dn_s'] * 1e15:.2f}")
    print(f"detector_edge_fs = {result['detector_edge_s'] * 1e15:.2f}")
    print(f"divider_edge_fs = {result['divider_edge_s'] * 1e15:.2f}")
    # sanity figures: white time noise sampled once a reference cycle
    for key in ("detector_edge_s", "divider_edge_s"):
        print(f"sanity_{key[:-2]}_white_s2_hz = {white_time_psd(result[key]):.4g}")
    for part, seconds in result["cpu_parts_s"].items():
        print(f"cpu_{part}_s = {seconds:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The loop's own noise sources at one corner.")
    parser.add_argument("--code", type=int, help="trim code (default: the corner's 6 GHz point)")
    parser.add_argument("--vctrl", type=float, help="held output voltage in V")
    parser.add_argument("--reset-pulse", type=float, help="reset pulse in s instead of the run's")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    parser.add_argument("--folder", type=Path, help="run folder")
    parser.add_argument("--out", type=Path, help="JSON file to write")
    args = parser.parse_args(argv)
    try:
        entry = spice.corner()
        code, vctrl = DESIGN_POINTS.get(entry["name"], (None, None))
        code = args.code if args.code is not None else code
        vctrl = args.vctrl if args.vctrl is not None else vctrl
        if code is None or vctrl is None:
            raise ValueError(f"no design point at {entry['name']}: give --code and --vctrl")
        folder = args.folder or spice.workdir(f"loop_noise/{entry['name']}")
        result = loop_noise(folder, code, vctrl, args.workers, args.reset_pulse)
    except (spice.SimError, ValueError) as error:
        print(f"loop noise failed: {error}", file=sys.stderr)
        return 1
    summary(result)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
