#!/usr/bin/env python3
"""Ring noise for the jitter budget: impulse sensitivity from charge kicks, the white current
noise of each node's conducting path, and the control path's noise referred to vctrl."""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ring  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
import waveform  # noqa: E402

CELLS = vco.CELLS
COPY = "qs_vco_nodes"
HELD = "qs_vco_held"
NODES = ("osc", "n1", "n2")
NETS = {"osc": "osc", "n1": "ring_n1", "n2": "ring_n2"}

# kicks
KICKS = 24
# 2 + (2 - golden ratio) cycles apart, so the kicks land at evenly spread phases
SPACING = 2.382
LEAD = 2.0
SETTLE = vco.SETTLE
STEPS_PER_CYCLE = 200
CHARGE = 0.5e-15
RAMP = 1e-12
FLAT = 2e-12
CHECK_FROM = 6
CHECK_KICKS = 3
LINEAR_TOLERANCE = 0.10

# noise
GAIN_STEP = vco.BIAS_STEP
WHITE_SWEEP = (1e5, 1e11)
FLAT_SLOPE = 0.02
CAP_HZ = 1e9
F_GRID = [float(10 ** (3 + k / 10)) for k in range(61)]
GROUPS = ("bias_line", "mirrors", "tails")
BIAS_INSTANCES = ("xbias", "xrb")
MIRRORS = re.compile(r"(nctrl|rdeg|nbias|npsum|npcopy|nnsum)\d*")
SUM_TOLERANCE = 0.01

# sanity figure
LOOP_CORNER = 3e6
JITTER_BAND = (1e4, 1e8)
REPORT_HZ = (1e4, 1e5, 1e6, 1e7)

# operating points at 6.0 GHz, from the loop model's plant files
DESIGN = {"tt": (4, 0.3779), "ss": (6, 0.3545), "ff": (2, 0.3632)}


# generated copies of the ring

def _ring_lines(text):
    lines, inside, header = [], False, None
    for line in text.splitlines():
        words = line.split()
        opening = [word.lower() for word in words[:2]]
        if opening == [".subckt", "qs_vco"]:
            inside, header = True, words[2:]
            continue
        if inside and words and words[0].lower() == ".ends":
            return header, lines
        if inside:
            lines.append(line)
    raise spice.SimError("no complete qs_vco subcircuit in the netlist")


def _device(line):
    words = line.split("$", 1)[0].split()
    return words if words and words[0][0] in "Nn" else None


def ring_copy(text, split=False):
    """qs_vco as a new subcircuit with n1 and n2 as ports.

    With split, the tails' sources come out as ptail and ntail and the switches' gates as
    pgate and ngate, so a bench can hold every stage with both tails conducting."""
    header, lines = _ring_lines(text)
    ports = header + ["n1", "n2"]
    if split:
        ports += ["ptail", "ntail", "pgate", "ngate"]
        counts = {"tail": 0, "switch": 0}
        edited = []
        for line in lines:
            words = _device(line)
            name = words[0].lower() if words else ""
            if re.fullmatch(r"n[pn]tail\d*", name):
                rail = "vdd" if name[1] == "p" else "vss"
                if words[3].lower() != rail:
                    raise spice.SimError(f"tail source is not on {rail}: {line.strip()}")
                words[3] = "ptail" if name[1] == "p" else "ntail"
                line = " ".join(words)
                counts["tail"] += 1
            elif re.fullmatch(r"n[pn]inv\d*", name):
                words[2] = "pgate" if name[1] == "p" else "ngate"
                line = " ".join(words)
                counts["switch"] += 1
            edited.append(line)
        if counts["tail"] != 6 or counts["switch"] != 6:
            raise spice.SimError(f"expected six tails and six switches, found {counts}")
        lines = edited
    name = HELD if split else COPY
    return "\n".join([f".subckt {name} " + " ".join(ports)] + lines + [f".ends {name}"]) + "\n"


def ring_stages(text):
    """Each ring node's input and the devices that drive it up (rise) and down (fall)."""
    _, lines = _ring_lines(text)
    devices = {}
    for line in lines:
        words = _device(line)
        if words and len(words) >= 5:
            devices[words[0].lower()] = [word.lower() for word in words[1:5]]
    stages = {}
    for name, (drain, gate, source, _) in devices.items():
        if not re.fullmatch(r"n[pn]inv\d*", name):
            continue
        kind = name[1]
        tails = [tail for tail, nodes in devices.items()
                 if re.fullmatch(rf"n{kind}tail\d*", tail) and nodes[0] == source]
        if len(tails) != 1:
            raise spice.SimError(f"{name} has {len(tails)} tails on {source}")
        entry = stages.setdefault(drain, {"input": gate})
        if entry["input"] != gate:
            raise spice.SimError(f"node {drain} is driven from {entry['input']} and {gate}")
        entry["rise" if kind == "p" else "fall"] = [tails[0], name]
    complete = all("rise" in entry and "fall" in entry for entry in stages.values())
    if sorted(stages) != sorted(NODES) or not complete:
        raise spice.SimError(f"ring stages not found: {sorted(stages)}")
    return stages


def swap_ring(circuit, line):
    old = "xvco vring 0 vctrl b0 b1 b2 rbias osc qs_vco"
    if circuit.count(old) != 1:
        raise spice.SimError("the vco circuit has no single qs_vco instance")
    return circuit.replace(old, line)


# kicks

def kick_times(first, period, count=KICKS, spacing=SPACING):
    """Start times of the kicks, spacing cycles apart."""
    if not (period > 0 and count > 0 and spacing > 1):
        raise ValueError("kicks need a positive period, a count and a spacing above one cycle")
    return [first + index * spacing * period for index in range(count)]


def kick_source(net, starts, charges, ramp=RAMP, flat=FLAT):
    """A PWL current into net: one trapezoid a kick, with the charge given for each."""
    if len(starts) != len(charges) or not starts:
        raise ValueError("one charge a kick")
    points = ["0 0"]
    for start, charge in zip(starts, charges):
        amps = charge / (ramp + flat)
        for time, value in ((start, 0.0), (start + ramp, amps), (start + ramp + flat, amps),
                            (start + 2 * ramp + flat, 0.0)):
            points.append(f"{time:.9e} {value:.6e}")
    return f"Ikick 0 {net} pwl({' '.join(points)})"


def kick_centres(starts, ramp=RAMP, flat=FLAT):
    return [start + ramp + flat / 2 for start in starts]


def edge_offsets(reference, kicked, period):
    """Lead of each kicked edge over its reference edge, in seconds (positive when earlier)."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    count = min(len(reference), len(kicked))
    if count < 2 or abs(len(reference) - len(kicked)) > 1:
        raise ValueError(f"edge counts {len(reference)} and {len(kicked)} do not match")
    lead = reference[:count] - kicked[:count]
    if np.any(np.abs(lead) > period / 4):
        raise ValueError("an edge moved by more than a quarter cycle")
    return reference[:count], lead


def kick_shifts(times, leads, starts, period, stop):
    """Phase shift of each kick in radians, positive for a phase advance.

    The lead of the edges from one cycle after a kick up to the next kick, less that of the
    window before, is the kick's shift. The first window runs from the first edge."""
    times = np.asarray(times, dtype=float)
    leads = np.asarray(leads, dtype=float)
    order = np.argsort(times)
    times, leads = times[order], leads[order]
    windows = [(times[0], starts[0])]
    windows += [(start + period, end) for start, end in zip(starts, list(starts[1:]) + [stop])]
    means = []
    for low, high in windows:
        inside = (times >= low) & (times < high)
        if not np.any(inside):
            raise ValueError(f"no edge between {low:.4e} and {high:.4e} s")
        means.append(float(np.mean(leads[inside])))
    return [2 * math.pi * (after - before) / period for before, after in zip(means, means[1:])]


def kick_phases(rising, times):
    """Phase of each time in the cycle, from 0 at a rising edge of osc to 1 at the next."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for time in times:
        index = int(np.searchsorted(rising, time, side="right")) - 1
        if index < 0 or index + 1 >= len(rising):
            raise ValueError(f"time {time:.4e} s is not between two rising edges")
        phases.append(float((time - rising[index]) / (rising[index + 1] - rising[index])))
    return phases


def node_slopes(t, v, times, delta):
    """Whether the node rises or falls at each time, from the slope across +- delta."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    slopes = []
    for time in times:
        if not (t[0] <= time - delta and time + delta <= t[-1]):
            raise ValueError(f"time {time:.4e} s is outside the trace")
        step = np.interp(time + delta, t, v) - np.interp(time - delta, t, v)
        slopes.append("rise" if step > 0 else "fall")
    return slopes


def ring_white(isf, white):
    """Sum over the nodes of the mean over kicks of h^2 times the node's white current noise
    for the slope at each kick: the white density of d(phi)/dt in (rad/s)^2/Hz."""
    total = 0.0
    for node, entry in isf.items():
        if node not in white:
            raise ValueError(f"no white noise for node {node}")
        h = np.asarray(entry["rad_per_c"], dtype=float)
        if len(h) == 0 or len(h) != len(entry["slope"]):
            raise ValueError(f"node {node} has no kicks or no slope for each")
        density = np.array([white[node][slope] for slope in entry["slope"]])
        total += float(np.mean(h ** 2 * density))
    return total


# noise files

def read_noise(path):
    """Vectors of an ASCII rawfile from ngspice: frequency, and every other vector by name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimError(f"missing or empty noise file {path}")
    lines = path.read_text().splitlines()

    def count(label):
        return int(next(line for line in lines if line.startswith(label)).split(":")[1])

    try:
        variables, points = count("No. Variables:"), count("No. Points:")
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(variables)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:]
                  if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimError(f"unreadable noise file {path}: {error}") from None
    if variables < 2 or points < 1 or len(values) != variables * points:
        raise spice.SimError(f"{path}: {len(values)} values for {variables} vectors "
                             f"of {points} points")
    data = np.array(values).reshape(points, variables)
    if names[0] != "frequency" or not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0):
        raise spice.SimError(f"{path} has no frequency scale or has non-finite values")
    vectors = {}
    for index, name in enumerate(names[1:], start=1):
        vectors.setdefault(name, data[:, index])
    return data[:, 0], vectors


def device_noise(vectors):
    """Output noise of each device (the square of its onoise_ density), with the total.

    With a points-per-summary argument, ngspice 45 gives every device an onoise_<device>
    density in V/sqrt(Hz) and each of its generators an onoise_<device>_<generator> one; the
    squares of the device densities add up to onoise_spectrum squared."""
    if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise spice.SimError("noise file without onoise_spectrum and inoise_spectrum")
    names = {name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [index for index, char in enumerate(name) if char == "_"]
        if not any(name[:cut] in names for cut in cuts):
            devices[name] = vectors["onoise_" + name] ** 2
    if not devices:
        raise spice.SimError("noise file without device contributions")
    return devices, vectors["onoise_spectrum"] ** 2, vectors["inoise_spectrum"] ** 2


def noise_group(device):
    """Group of a device named as in ngspice's noise vectors (n.xvco.npsum, r.xrb.rfilt).

    Every device of the bias core and the ring bias line is bias_line, the control devices
    of qs_vco are mirrors, and the tails and anything else (switches, band bank, decoder,
    bench devices) are tails."""
    parts = device.lower().split(".")
    instances = parts[1:-1]
    if instances and instances[0] in BIAS_INSTANCES:
        return "bias_line"
    if instances == ["xvco"] and MIRRORS.fullmatch(parts[-1]):
        return "mirrors"
    return "tails"


def group_noise(devices, total, tolerance=SUM_TOLERANCE):
    """Output noise of each group; the groups must add up to the total."""
    sums = {group: np.zeros_like(total) for group in GROUPS}
    for device, density in devices.items():
        sums[noise_group(device)] = sums[noise_group(device)] + density
    added = sum(sums.values())
    if np.any(total <= 0) or np.any(np.abs(added / total - 1) > tolerance):
        worst = float(np.max(np.abs(added / np.where(total > 0, total, 1) - 1)))
        raise spice.SimError(f"device groups differ from the total noise by {100 * worst:.2f} %")
    return sums


def flat_level(freq, density, tolerance=FLAT_SLOPE, span=10.0):
    """White level of a spectrum: the geometric mean over the widest stretch whose log-log
    slope stays within +- tolerance, which must cover span (a decade) or more."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if (len(freq) < 3 or freq.shape != density.shape or np.any(density <= 0)
            or np.any(np.diff(freq) <= 0)):
        raise ValueError("a spectrum needs three or more positive points on a rising scale")
    slope = np.gradient(np.log10(density), np.log10(freq))
    best, begin = (0, 0), None
    for index, flat in enumerate(list(np.abs(slope) <= tolerance) + [False]):
        if flat and begin is None:
            begin = index
        elif not flat and begin is not None:
            if freq[index - 1] / freq[begin] > freq[best[1]] / freq[best[0]] or best == (0, 0):
                best = (begin, index - 1)
            begin = None
    low, high = best
    if freq[high] / freq[low] < span:
        raise ValueError(f"no flat stretch of {span:g}x in frequency (widest {freq[low]:.3g} "
                         f"to {freq[high]:.3g} Hz)")
    value = float(np.exp(np.mean(np.log(density[low:high + 1]))))
    return {"value": value, "f_hz": float(math.sqrt(freq[low] * freq[high])),
            "band_hz": [float(freq[low]), float(freq[high])]}


def sanity_jitter(freq, s_phi, f0, corner=LOOP_CORNER, band=JITTER_BAND):
    """RMS jitter in seconds of a phase noise (rad^2/Hz) through a fourth-order high-pass
    f^4 / (f^4 + corner^4), integrated over band."""
    freq = np.asarray(freq, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3 or np.any(s_phi[inside] < 0) or not f0 > 0:
        raise ValueError("the band needs three or more points of a non-negative spectrum")
    f = freq[inside]
    shaped = s_phi[inside] * f ** 4 / (f ** 4 + corner ** 4)
    variance = np.trapezoid(shaped * f, np.log(f))
    return float(math.sqrt(variance) / (2 * math.pi * f0))


# decks

def kick_deck(band, vctrl, start, copy, net, starts, charges, stop, step):
    circuit = vco.circuit(band, vctrl, start=start, pbias=start["pbias"])
    circuit = swap_ring(circuit, f"xvco vring 0 vctrl b0 b1 b2 rbias osc ring_n1 ring_n2 {COPY}")
    circuit = ring.hold_bias(circuit, start)
    return copy + circuit + kick_source(net, starts, charges) + f"""
.control
set wr_singlescale
tran 0.1p {stop:.6e} 0 {step:.6e}
wrdata kicks.txt v(osc) v(ring_n1) v(ring_n2)
.endc
"""


def white_deck(band, vctrl, start, rbias, copy, stages, vdd):
    """The ring with every node held, one node at mid-swing and its input at a rail in turn.

    The current into the mid-swing node's source is sensed by a 1 ohm CCVS, and an AC run
    after each noise run gives that node's capacitance."""
    circuit = vco.circuit(band, vctrl, hold=rbias, pbias=start["pbias"])
    circuit = swap_ring(circuit, f"xvco vring 0 vctrl b0 b1 b2 rbias osc ring_n1 ring_n2 {COPY}")
    holds = "\n".join(f"Vh{node} {NETS[node]} 0 dc {vdd / 2:.6f} ac 0\n"
                      f"Hs{node} sense_{node} 0 Vh{node} 1" for node in NODES)
    steps = ["set filetype=ascii", "alter @vc[acmag] = 1"]
    run = 0
    for node in NODES:
        for slope, level in (("rise", 0.0), ("fall", vdd)):
            levels = {other: vdd / 2 for other in NODES}
            levels[stages[node]["input"]] = level
            steps += [f"alter vh{other} dc = {value:.6f}" for other, value in levels.items()]
            steps += [f"noise v(sense_{node}) vc dec 10 {WHITE_SWEEP[0]:g} {WHITE_SWEEP[1]:g} 1",
                      f"setplot noise{2 * run + 1}", f"write white_{node}_{slope}.raw",
                      "alter @vc[acmag] = 0", f"alter @vh{node}[acmag] = 1",
                      f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
                      f"let c_{node}_{slope} = -imag(i(vh{node}))/(2*pi*{CAP_HZ:g})",
                      f"print c_{node}_{slope}",
                      f"alter @vh{node}[acmag] = 0", "alter @vc[acmag] = 1"]
            run += 1
    return copy + circuit + holds + "\n.control\n" + "\n".join(steps) + "\n.endc\n"


def control_deck(band, vctrl, start, held):
    """Bias core, ring bias line with preset low, and the ring's control path with every tail
    conducting: switches' gates at the rails and ring nodes at mid-swing.

    The output is half the sum of the six tails' currents, each side sensed by a 0 V source
    in its common source line and added by two CCVSs of 0.5 ohm."""
    levels = {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    sources = "\n".join(f"V{net} {net} 0 {{{level}*vdd}}" for net, level in levels.items())
    nodes = " ".join(f"v({node})={value:.5f}" for node, value in start.items())
    return held + f"""
Vdd vdd 0 {{vdd}}
{sources}
Vpd pd 0 0
Vpreset preset 0 0
xbias vdd 0 pd nbias pbias qs_bias
xrb vdd 0 pd preset pbias rbias qs_ringbias
Vc vctrl 0 dc {vctrl:.4f} ac 1
xvco vdd 0 vctrl b0 b1 b2 rbias osc ring_n1 ring_n2 ptail ntail pgate ngate {HELD}
Vpgate pgate 0 0
Vngate ngate 0 {{vdd}}
Vhosc osc 0 {{vdd/2}}
Vhn1 ring_n1 0 {{vdd/2}}
Vhn2 ring_n2 0 {{vdd/2}}

* tail currents
Vtp vdd ptail 0
Vtn ntail 0 0
Hp half 0 Vtp 0.5
Hn sense half Vtn 0.5
.nodeset {nodes}
.control
set filetype=ascii
op
print v(sense)
noise v(sense) vc dec 10 {F_GRID[0]:g} {F_GRID[-1]:g} 1
setplot noise1
write control.raw
.endc
"""


# runs

def run_kicks(folder, band, vctrl, start, copy, node, starts, charges, stop, step):
    folder = Path(folder)
    deck = kick_deck(band, vctrl, start, copy, NETS[node], starts, charges, stop, step)
    spice.run(deck, folder, "kicks", cells=CELLS)
    return spice.read(folder / "kicks.txt")


def run_shifts(settled, run, level, starts, period, stop):
    """Phase shift of each kick of a kicked run, from the crossings of osc against the settled
    crossings of the reference run."""
    times, leads = [], []
    for edge, reference in settled.items():
        kicked = [e for e in waveform.crossings(run[0], run[1], level, edge) if e >= SETTLE]
        found, lead = edge_offsets([e for e in reference if e <= stop], kicked, period)
        times += list(found)
        leads += list(lead)
    return kick_shifts(times, leads, starts, period, stop)


def run_white(folder, band, vctrl, start, rbias, copy, stages, vdd):
    """White current noise of each node's conducting path, for each slope, and the node's
    capacitance.

    The conducting path is the tail and switch that drive the node. The rest of the current
    noise sensed at the node comes mostly from the control path, which moves every stage at
    once and is counted in the vctrl-referred figures instead."""
    folder = Path(folder)
    deck = white_deck(band, vctrl, start, rbias, copy, stages, vdd)
    log = spice.run(deck, folder, "white", cells=CELLS)
    names = [f"c_{node}_{slope}" for node in NODES for slope in ("rise", "fall")]
    capacitance = spice.measures(log, names)
    result = {}
    for node in NODES:
        result[node] = {"capacitance_f": {}}
        for slope in ("rise", "fall"):
            freq, vectors = read_noise(folder / f"white_{node}_{slope}.raw")
            devices, total, _ = device_noise(vectors)
            path = [f"n.xvco.{name}" for name in stages[node][slope]]
            missing = [name for name in path if name not in devices]
            if missing:
                raise spice.SimError(f"no noise vector for {missing}")
            density = sum(devices[name] for name in path)
            level = flat_level(freq, density)
            share = float(np.interp(np.log(level["f_hz"]), np.log(freq), density / total))
            result[node][slope] = dict(level, path=stages[node][slope], share_of_sensed=share)
            value = capacitance[f"c_{node}_{slope}"]
            if not value > 0:
                raise spice.SimError(f"capacitance of {node} ({slope}) is {value:.3e} F")
            result[node]["capacitance_f"][slope] = value
    return result


def run_control(folder, band, vctrl, start, held):
    folder = Path(folder)
    spice.run(control_deck(band, vctrl, start, held), folder, "control", cells=CELLS)
    freq, vectors = read_noise(folder / "control.raw")
    if len(freq) != len(F_GRID) or not np.allclose(freq, F_GRID, rtol=1e-6):
        raise spice.SimError("control noise is not on the 1 kHz to 1 GHz grid")
    devices, total, referred = device_noise(vectors)
    gain = total / referred
    groups = group_noise(devices, total)
    members = {group: sorted(d for d in devices if noise_group(d) == group) for group in GROUPS}
    return {"vctrl": {group: groups[group] / gain for group in GROUPS},
            "devices": {device: density / gain for device, density in devices.items()},
            "total": referred, "gain_a_per_v": np.sqrt(gain), "members": members}


def control_noise(folder, band, vctrl):
    """The control deck alone, after the bias line's start-up run that gives its first guess."""
    folder = Path(folder)
    text = spice.netlist(CELLS)
    line = vco.bias_line(folder / "bias_line")
    found = run_control(folder / "control", band, vctrl, line["start"], ring_copy(text, split=True))
    found["bias_line"] = {"rbias_v": line["rbias_v"], "settle_s": line["settle_s"]}
    return found


def simulate(pool, folder, band, vctrl, kvco, line, text, vdd):
    """Every run of ring_noise on the workers of pool, with the figures read from each."""
    start = line["start"]
    copy, held = ring_copy(text), ring_copy(text, split=True)
    stages = ring_stages(text)

    # gains and noise decks
    gain_job = None
    if kvco is None:
        gain_job = pool.submit(vco.run_band, folder / "kvco", band,
                               [vctrl - GAIN_STEP, vctrl + GAIN_STEP], "kvco", None, start,
                               start["pbias"])

    def held_rbias(points, label, stop, guess):
        return vco.held_deck(band, vctrl, points, label, stop, guess, start["pbias"])

    levels = [line["rbias_v"] - GAIN_STEP, line["rbias_v"] + GAIN_STEP]
    bias_job = pool.submit(vco.run_points, folder / "kbias", held_rbias, levels, "kbias", None,
                           start)
    white_job = pool.submit(run_white, folder / "white", band, vctrl, start, line["rbias_v"],
                            copy, stages, vdd)
    control_job = pool.submit(run_control, folder / "control", band, vctrl, start, held)
    bias_freqs, _ = bias_job.result()
    found = {"kbias": vco.bias_gain(*bias_freqs), "kvco": kvco}
    estimate = float(np.mean(bias_freqs))
    if gain_job is not None:
        gain_freqs, _ = gain_job.result()
        found["kvco"] = (gain_freqs[1] - gain_freqs[0]) / (2 * GAIN_STEP)
        estimate = float(np.mean(gain_freqs))

    # kicked transients and their reference
    period = 1.0 / estimate
    step = period / STEPS_PER_CYCLE
    starts = kick_times(SETTLE + LEAD * period, period)
    stop = starts[-1] + SPACING * period

    def kicks(name, node, charges, until=stop):
        return pool.submit(run_kicks, folder / name, band, vctrl, start, copy, node,
                           starts[:len(charges)], charges, until, step)

    runs = {"reference": kicks("reference", "osc", [0.0] * KICKS)}
    for node in NODES:
        runs[node] = kicks(f"kick_{node}", node, [CHARGE] * KICKS)
    t, osc, n1, n2 = runs["reference"].result()
    level = vdd / 2
    settled = {edge: [e for e in waveform.crossings(t, osc, level, edge) if e >= SETTLE]
               for edge in ("rise", "fall")}
    f0 = waveform.frequency(t, osc, level, SETTLE)
    period = 1.0 / f0
    centres = kick_centres(starts)
    found.update(t=t, traces={"osc": osc, "n1": n1, "n2": n2}, f0=f0, period=period, step=step,
                 centres=centres, phases=kick_phases(settled["rise"], centres), h={})

    def response(run):
        shifts = run_shifts(settled, run, level, starts, period, stop)
        return [shift / CHARGE for shift in shifts]

    found["h"]["osc"] = response(runs["osc"].result())

    # second size on the strongest of the first kicks
    strongest = sorted(range(CHECK_FROM), key=lambda k: -abs(found["h"]["osc"][k]))
    chosen = sorted(strongest[:CHECK_KICKS])
    last = chosen[-1] + 1
    doubled = [2 * CHARGE if k in chosen else 0.0 for k in range(last)]
    check_stop = starts[last] if last < KICKS else stop
    check_job = kicks("check", "osc", doubled, check_stop)
    for node in ("n1", "n2"):
        found["h"][node] = response(runs[node].result())
    second = run_shifts(settled, check_job.result(), level, starts[:last], period, check_stop)
    ratios = [second[k] / doubled[k] / found["h"]["osc"][k] for k in chosen]
    if any(abs(ratio - 1) > LINEAR_TOLERANCE for ratio in ratios):
        raise spice.SimError(f"kicks of twice the charge gave {ratios} of the first response")
    found["linearity"] = {"kicks": chosen, "charge_c": 2 * CHARGE, "ratio": ratios}

    found["white"] = white_job.result()
    found["control"] = control_job.result()
    return found


def ring_noise(folder, band, vctrl, workers=2, kvco=None):
    """Impulse sensitivity, white node noise and vctrl-referred control noise of the ring at
    one band and control voltage, at the corner of spice.corner().

    kvco, when given, replaces the ring's measured gain to vctrl. The result is a dict of plain
    numbers and lists in SI units: isf (rad/C against the phase of osc), white_a2_hz (one-sided
    A^2/Hz), ring_white_rad2_s2_hz (so that S_phi(f) = ring_white / (2 pi f)^2), and
    vctrl_equivalent_v2_hz (one-sided V^2/Hz on f_hz), with what each was read from.

    The tails' thermal noise is in both ring_white and the tails group, because the group's
    white floor is the same noise seen as a slow change of the ring's current. The groups are
    meant for the flicker region, the ISF for the white one."""
    started = spice.cpu_seconds()
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    line = vco.bias_line(folder / "bias_line")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            found = simulate(pool, folder, band, vctrl, kvco, line, spice.netlist(CELLS), vdd)
        except BaseException:
            # jobs not yet started are dropped rather than run for nothing
            pool.shutdown(cancel_futures=True)
            raise
    t, traces, h, phases = found["t"], found["traces"], found["h"], found["phases"]
    white, control, f0, kvco = found["white"], found["control"], found["f0"], found["kvco"]

    # impulse sensitivity by node, sorted by phase
    isf, gamma_nodes = {}, {}
    for node in NODES:
        slopes = node_slopes(t, traces[node], found["centres"], found["period"] / 100)
        order = np.argsort(phases)
        isf[node] = {"phase": [phases[k] for k in order], "rad_per_c": [h[node][k] for k in order],
                     "slope": [slopes[k] for k in order]}
        swing = float(np.ptp(np.asarray(traces[node])[np.asarray(t) >= SETTLE]))
        capacitance = float(np.mean(list(white[node]["capacitance_f"].values())))
        q_max = capacitance * swing
        gamma = np.asarray(h[node]) * q_max
        gamma_nodes[node] = {"rms": float(np.sqrt(np.mean(gamma ** 2))),
                             "dc": float(np.mean(gamma)), "q_max_c": q_max,
                             "capacitance_f": capacitance, "swing_v": swing}
    densities = {node: {slope: white[node][slope]["value"] for slope in ("rise", "fall")}
                 for node in NODES}
    white_total = ring_white(isf, densities)

    f_grid = np.asarray(F_GRID)
    sanity = {group: sanity_jitter(f_grid, kvco ** 2 * control["vctrl"][group] / f_grid ** 2, f0)
              for group in GROUPS}
    sanity["ring_white"] = sanity_jitter(f_grid, white_total / (2 * math.pi * f_grid) ** 2, f0)

    return {
        "corner": spice.corner()["name"],
        "band": band,
        "vctrl_v": vctrl,
        "freq_hz": f0,
        "kvco_hz_per_v": float(kvco),
        "kbias_hz_per_v": float(found["kbias"]),
        "isf": isf,
        "isf_note": ("n1 and n2 are kicked through a generated copy of qs_vco that brings them "
                     "out as ports. An element line naming xvco.n1 makes a new, unconnected node "
                     "in ngspice 45."),
        "kicks": {"count": KICKS, "spacing_cycles": SPACING, "charge_c": CHARGE,
                  "pulse_s": [RAMP, FLAT, RAMP], "max_step_s": found["step"],
                  "phase_zero": "rising vdd/2 crossing of osc", "linearity": found["linearity"]},
        "white_a2_hz": densities,
        "white_read": {node: {slope: {key: white[node][slope][key]
                                      for key in ("f_hz", "band_hz", "path", "share_of_sensed")}
                              for slope in ("rise", "fall")} for node in NODES},
        "ring_white_rad2_s2_hz": white_total,
        "f_hz": F_GRID,
        "vctrl_equivalent_v2_hz": {group: [float(x) for x in control["vctrl"][group]]
                                   for group in GROUPS},
        "vctrl_total_v2_hz": [float(x) for x in control["total"]],
        "control_gain_a_per_v": float(control["gain_a_per_v"][0]),
        "groups": control["members"],
        "control_output": "(sum of pmos tail currents + sum of nmos tail currents) / 2, every "
                          "node held at vdd/2 with the switches' gates at the rails",
        "gamma": {"rms": gamma_nodes["osc"]["rms"], "dc": gamma_nodes["osc"]["dc"],
                  "nodes": gamma_nodes,
                  "q_max": "node capacitance at mid-swing (AC at 1 GHz with the other nodes "
                           "held, mean of the rise and fall states) times the node's swing in "
                           "the reference run"},
        "sanity_jitter_s": sanity,
        "cpu_s": spice.cpu_seconds() - started,
    }


def main():
    entry = spice.corner()
    if entry["name"] not in DESIGN:
        print(f"ring noise: no design point at corner {entry['name']}", file=sys.stderr)
        return 1
    band, vctrl = DESIGN[entry["name"]]
    folder = spice.workdir(f"h2/ring_noise_{entry['name']}")
    try:
        result = ring_noise(folder, band, vctrl)
    except (spice.SimError, ValueError) as error:
        print(f"ring noise failed: {error}", file=sys.stderr)
        return 1
    (Path(folder) / "ring_noise.json").write_text(json.dumps(result, indent=1))
    print(f"corner = {entry['name']}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"f0_ghz = {result['freq_hz'] / 1e9:.4f}")
    print(f"kvco_ghz_per_v = {result['kvco_hz_per_v'] / 1e9:.3f}")
    print(f"kbias_ghz_per_v = {result['kbias_hz_per_v'] / 1e9:.3f}")
    print(f"gamma_rms = {result['gamma']['rms']:.4f}")
    print(f"gamma_dc = {result['gamma']['dc']:.4f}")
    print(f"ring_white_rad2_s2_hz = {result['ring_white_rad2_s2_hz']:.4e}")
    grid = np.asarray(result["f_hz"])
    for group in GROUPS:
        values = np.asarray(result["vctrl_equivalent_v2_hz"][group])
        for freq in REPORT_HZ:
            index = int(np.argmin(np.abs(np.log(grid / freq))))
            label = f"{freq:.0e}".replace("+0", "")
            print(f"{group}_{label}_nv_rthz = {math.sqrt(values[index]) * 1e9:.3f}")
    for node in NODES:
        for slope in ("rise", "fall"):
            read = result["white_read"][node][slope]
            print(f"white_{node}_{slope}_a2_hz = {result['white_a2_hz'][node][slope]:.4e}")
            print(f"white_{node}_{slope}_read_mhz = {read['f_hz'] / 1e6:.0f}")
    ratios = result["kicks"]["linearity"]["ratio"]
    print(f"kick_linearity_worst_pct = {100 * max(abs(r - 1) for r in ratios):.2f}")
    # closed-form figures through an ideal 3 MHz high-pass, a sanity check and not the budget
    for name, value in result["sanity_jitter_s"].items():
        print(f"sanity_jitter_{name}_fs = {value * 1e15:.1f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
