#!/usr/bin/env python3
"""Block figures for the loop model, from transistor runs at one corner."""

import argparse
import ast
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import divider  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
import waveform  # noqa: E402

F_REF = 250e6
BANDS = 8
CODES = 32
MIDDLE_CODE = 16

RING_VOLTAGES = [round(float(v), 4) for v in np.linspace(0.10, 0.60, 6)]
RING_SETTLE = 1.0e-9
RING_STOP = 2.2e-9
RING_PERIODS = 2

PUMP_SWEEP = (0.05, 0.65, 0.01)

SAMPLER_CODE = MIDDLE_CODE
SAMPLER_VCTRL = pump.MID_VCTRL
SAMPLER_SETTLE = 2
SAMPLER_FIRST = 2e-9
SAMPLER_READ = 0.3e-9
EDGE = 10e-12

# The detector runs at 1.2 ns a cycle, not the reference's 4 ns. Every pump pulse and sampler
# decision is over within 0.6 ns of the edge, and at tt the figures move by under 0.06 ps
# against 4 ns cycles for a third of the CPU time.
DETECTOR_PERIOD = 1.2e-9
# Both inputs first rise together here, which clears whatever state the detector took in the
# operating point. Without it, a schematic run at ss with the tolerances below came out of the
# operating point with up high for 2 ns, and its 20 fC moved the zero-charge point by 0.17 ps.
DETECTOR_RELEASE = 0.2e-9
# The loop bench's tolerances, and the longest step limit we found that moves no detector
# figure by more than 0.1 ps against 1 ps steps at the default tolerances (0.07 ps at most in
# schematic runs on the circuits of 706fadc at tt, ss and ff, and of 7cca71d at ff). The
# step control still takes 2 to 3 ps steps on the edges, so on 706fadc at ff a 2 ps limit
# moved the zero-charge point by 0.11 ps and 5 ps moved the reset pulse by 0.20 ps.
DETECTOR_OPTIONS = ".options method=trap reltol=1e-4 chgtol=1e-15"
DETECTOR_MAX_STEP = "1.75p"
DETECTOR_VECTORS = ("i(Vsense)", "v(up)", "v(dn)", "v(early)", "v(ref)")

LATENCY_INPUT = divider.F_POWER
LATENCY_K = divider.K_POWER
LATENCY_PERIODS = 1
LATENCY_SPREAD = 1e-12

FILTER_PORTS = ("in", "out", "c1", "vss")
FILTER_RESISTORS = {frozenset(("in", "c1")): "r1_ohm", frozenset(("in", "out")): "r3_ohm"}
FILTER_CAPACITORS = {"in": "c2_f", "c1": "c1_f", "out": "c3_f"}


# netlist values

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])",
                    re.IGNORECASE)
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def evaluate(expression, params):
    """Value of a SPICE value or brace expression: numbers with scale suffixes, the given
    parameters, + - * / and parentheses. Anything else is refused."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]

    def number(match):
        scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
        return repr(float(match.group(1)) * scale)

    try:
        tree = ast.parse(NUMBER.sub(number, text), mode="eval")
    except SyntaxError:
        raise ValueError(f"unreadable value {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return float(params[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) if isinstance(node.op, ast.UAdd) else -value(node.operand)
        raise ValueError(f"unreadable value {expression!r}")

    try:
        result = value(tree)
    except ZeroDivisionError:
        raise ValueError(f"division by zero in {expression!r}") from None
    if not math.isfinite(result):
        raise ValueError(f"non-finite value {expression!r}")
    return result


def subckt(text, name):
    """Port names and element lines of one subcircuit, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    starts = [k for k, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {name} in the netlist")
    head = lines[starts[0]].split()
    ports = [port.lower() for port in head[2:]]
    if any("=" in port for port in ports):
        raise ValueError(f"{name} has parameters on its .subckt line")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        if line.startswith("."):
            raise ValueError(f"control line inside {name}: {line}")
        body.append(line)
    raise ValueError(f"{name} has no .ends")


def filter_values(text, entry):
    """R1, C1, C2, R3 and C3 of qs_filter at the corner.

    Every element must be a resistor or a capacitor between the cell's ports, in the filter's
    topology: R1 from in to c1, R3 from in to out, and capacitors from in, c1 and out to vss.
    Capacitors on one node add up, so the wire load joins the filter capacitor it sits beside.
    """
    ports, body = subckt(text, "qs_filter")
    if len(ports) != len(FILTER_PORTS):
        raise ValueError(f"qs_filter has {len(ports)} ports, not {len(FILTER_PORTS)}")
    if len(set(ports)) != len(ports):
        raise ValueError("qs_filter repeats a port")
    role = dict(zip(ports, FILTER_PORTS))
    params = {key: entry[key] for key in ("rscale", "cscale", "cwire", "vdd") if key in entry}

    values = {}
    for line in body:
        found = re.fullmatch(r"(\S+)\s+(\S+)\s+(\S+)\s+(\{[^{}]*\}|'[^']*'|\S+)", line)
        if not found:
            raise ValueError(f"unreadable filter line: {line}")
        element, *nodes, text_value = found.groups()
        kind = element[0].lower()
        if kind not in "rc":
            raise ValueError(f"filter element {element} is neither a resistor nor a capacitor")
        for node in nodes:
            if node.lower() not in role:
                raise ValueError(f"filter element {element} reaches node {node}, not a port")
        a, b = (role[node.lower()] for node in nodes)
        value = evaluate(text_value, params)
        # a wire load of zero is allowed, a short is not
        if value < 0 or (kind == "r" and value == 0):
            raise ValueError(f"filter element {element} has value {value}")
        if kind == "r":
            key = FILTER_RESISTORS.get(frozenset((a, b)))
            if key is None or a == b:
                raise ValueError(f"resistor {element} from {a} to {b} is not in the topology")
            if key in values:
                raise ValueError(f"second resistor {element} from {a} to {b}")
            values[key] = value
        else:
            if "vss" not in (a, b) or a == b:
                raise ValueError(f"capacitor {element} from {a} to {b} is not to vss")
            node = b if a == "vss" else a
            key = FILTER_CAPACITORS[node]
            values[key] = values.get(key, 0.0) + value

    missing = [key for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
               if values.get(key, 0.0) <= 0]
    if missing:
        raise ValueError(f"qs_filter lacks {', '.join(missing)}")
    return {key: values[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}


# measurements

def settled_frequency(edges, settle, periods=RING_PERIODS):
    """Frequency over the rising edges from settle on, in an even number of periods.

    The prescaler loads the ring differently on alternate cycles, so odd counts are cut."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and increasing")
    use = edges[edges >= settle]
    if len(use) < periods + 1:
        raise ValueError(f"{len(use)} edges after settling, {periods + 1} needed")
    if (len(use) - 1) % 2:
        use = use[:-1]
    return float((len(use) - 1) / (use[-1] - use[0]))


def longer_stop(edges, settle=RING_SETTLE, periods=RING_PERIODS):
    """Run length that gives the periods after settle, from the edges of a short run."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise ValueError("the ring gave fewer than two edges")
    period = float(edges[-1] - edges[-2])
    return math.ceil((settle + (periods + 1.2) * period) / 0.1e-9) * 0.1e-9


def overlap_width(t, first, second, level, after=0.0):
    """Width of the first pulse after a time in which both signals are high."""
    both = np.minimum(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    widths = pump.pulse_widths(t, both, level, after)
    if not len(widths):
        raise ValueError("no pulse with both signals high")
    return float(widths[0])


def latency(clock, prescaler, div, ratio):
    """Mean delay from the input edge that ends a divide cycle to its div edge.

    The first div edge ends the cycle that began at power-up, so it is left out."""
    counts, delays = divider.input_periods(clock, prescaler, div)
    if len(counts) < 1:
        raise ValueError("fewer than two div edges")
    if divider.count_errors(counts, [ratio] * len(counts)):
        raise ValueError(f"divide cycles of {[int(c) for c in counts]} input periods, not {ratio}")
    judged = delays[1:]
    if len(judged) > 1 and divider.peak_to_peak(judged) > LATENCY_SPREAD:
        raise ValueError(f"latency moves by {divider.peak_to_peak(judged) * 1e12:.2f} ps")
    return float(np.mean(judged))


def trim_levels(code, vdd):
    """Levels of t0..t4 for a trim code, t0 first."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} out of range")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


def before_control(deck):
    """The circuit part of a deck, without its .control section and .end."""
    parts = re.split(r"^\s*\.control\s*$", deck, flags=re.MULTILINE | re.IGNORECASE)
    if len(parts) != 2:
        raise ValueError(f"deck has {len(parts) - 1} .control sections, not one")
    return parts[0]


# runs

def ring_deck(band, voltages, stops, name, start=None):
    """The vco bench's circuit, with a transient of its own length at each control voltage and
    the bias lines of start, when given, held through the operating point."""
    if len(voltages) != len(stops):
        raise ValueError("one stop time per control voltage")
    control = [".control", "set wr_singlescale"]
    for index, (volts, stop) in enumerate(zip(voltages, stops)):
        control += [f"alterparam vc = {volts:.4f}", "reset",
                    f"tran 1p {stop:.4e} 0 {vco.MAX_STEP}",
                    f"wrdata {name}_{index}.txt v(osc)"]
    control.append(".endc")
    circuit = before_control(vco.deck(band, voltages, name))
    if start:
        circuit = ring.hold_bias(circuit, start)
    return circuit + "\n".join(control) + "\n"


def ring_run(folder, band, voltages, stops, name, start=None):
    """Rising edges of osc at each control voltage, each point its own transient."""
    spice.run(ring_deck(band, voltages, stops, name, start), folder, name, cells=vco.CELLS)
    level = spice.corner()["vdd"] / 2
    edges = []
    for index in range(len(voltages)):
        t, v = spice.read(Path(folder) / f"{name}_{index}.txt")
        edges.append(waveform.crossings(t, v, level, "rise"))
    return edges


def ring_voltages(window):
    """Control voltages of the band curves: the fixed grid, and the pump sweep's end on each
    side where the pump window reaches past the grid, so the curves span the window."""
    low, high = window
    voltages = list(RING_VOLTAGES)
    if low < voltages[0]:
        voltages.insert(0, PUMP_SWEEP[0])
    if high > voltages[-1]:
        voltages.append(PUMP_SWEEP[1])
    return voltages


def band_curve(folder, band, voltages, start):
    """Ring frequency of one band at each control voltage, with the bias lines of start held
    through the operating point.

    Every point first runs for RING_STOP. A slow point that gives too few settled periods in
    that time runs again for just long enough, which costs less than a long run everywhere."""
    folder = Path(folder) / f"band{band}"
    try:
        edges = ring_run(folder, band, voltages, [RING_STOP] * len(voltages), f"band{band}",
                         start)
    except spice.SimError:
        print(f"band {band} sweep: no operating point, each point on its own", flush=True)
        freqs = ring.points_one_by_one(folder / "points", band, voltages)
        return {"vctrl_v": [float(v) for v in voltages], "freq_hz": freqs}
    short = [k for k, found in enumerate(edges)
             if np.count_nonzero(found >= RING_SETTLE) < RING_PERIODS + 1]
    if short:
        stops = [longer_stop(edges[k]) for k in short]
        again = ring_run(folder, band, [voltages[k] for k in short], stops, f"band{band}_long",
                         start)
        for k, found in zip(short, again):
            edges[k] = found
    freqs = []
    for volts, found in zip(voltages, edges):
        try:
            freqs.append(settled_frequency(found, RING_SETTLE))
        except ValueError as error:
            raise spice.SimError(f"band {band} at {volts:.2f} V: {error}") from None
    return {"vctrl_v": [float(v) for v in voltages], "freq_hz": freqs}


def pump_grid(span=None):
    """The pump sweep's voltages, all of them or those within span (low, high)."""
    start, stop, step = PUMP_SWEEP
    grid = np.round(start + step * np.arange(round((stop - start) / step) + 1), 9)
    if span is None:
        return grid
    low, high = span
    inside = grid[(grid >= low - 1e-9) & (grid <= high + 1e-9)]
    if len(inside) < 2:
        raise ValueError(f"fewer than two grid points from {low} to {high} V")
    return inside


def bracket(volts):
    """The two grid points on either side of a voltage inside the grid."""
    grid = pump_grid()
    if not grid[0] <= volts <= grid[-1]:
        raise ValueError(f"{volts:.4f} V lies outside the pump grid")
    upper = min(int(np.searchsorted(grid, volts, side="right")), len(grid) - 1)
    return float(grid[upper - 1]), float(grid[upper])


def pump_deck(mode, vdd, codes=None, span=None, name=None):
    """The pump bench's DC circuit with the trim sources stepped through the codes, every code
    unless given, each swept over the grid points within span."""
    if mode not in ("up", "dn"):
        raise ValueError(f"pump mode {mode!r}")
    codes = range(CODES) if codes is None else codes
    grid = pump_grid(span)
    step = PUMP_SWEEP[2]
    control = [".control"]
    for code in codes:
        control += [f"alter vt{bit} dc = {level:.4f}"
                    for bit, level in enumerate(trim_levels(code, vdd))]
        # Downwards, as the pump bench sweeps, because at ff upward sweeps lose the first
        # point. The sweep starts one step above the grid and that lead point is dropped:
        # where Newton, gmin and source stepping all fail there, the pseudo-transient
        # operating point stops before the slow nodes settle (3.4 % high at ff, code 17, dn),
        # and the next step converges from it.
        control += [f"dc Vo {grid[-1] + step:g} {grid[0]:g} {-step:g}", "let iout = i(Vo)",
                    f"wrdata {name or mode}_code{code}.dat iout"]
    control.append(".endc")
    circuit = before_control(pump.dc_deck(0, mode == "up", mode == "dn"))
    return circuit + "\n".join(control) + "\n"


def pump_sweep(folder, mode, vdd, codes=None, span=None, name=None):
    """Output current against output voltage, one mode, one run: a row for each code (every
    code unless given), over the grid points within span."""
    name = name or mode
    folder = Path(folder) / f"pump_{name}"
    codes = list(range(CODES) if codes is None else codes)
    spice.run(pump_deck(mode, vdd, codes, span, name), folder, f"pump_{name}",
              cells=pump.CELLS)

    grid = pump_grid(span)
    currents = []
    for code in codes:
        volts, current = spice.read(folder / f"{name}_code{code}.dat")
        order = np.argsort(volts)
        volts, current = volts[order][:-1], current[order][:-1]
        if len(volts) != len(grid) or not np.allclose(volts, grid, atol=1e-6):
            raise spice.SimError(f"pump {mode} code {code}: sweep points differ from the grid")
        # current out of the pump into the held node, as the pump bench takes it
        currents.append([float(x) for x in (current if mode == "up" else -current)])
    return currents


def edge_pwl(first, phases, high, period, release=None):
    """PWL of one rising edge a cycle, shifted by each cycle's phase in ps, after a pulse of
    the same width at release when one is given."""
    points = ["0 0"]
    if release is not None:
        if release - EDGE <= 0 or release + high + EDGE >= first - EDGE:
            raise ValueError(f"a release at {release:.3e} s does not end before {first:.3e} s")
        points += [f"{release - EDGE:.6e} 0", f"{release + EDGE:.6e} {{vdd}}",
                   f"{release + high - EDGE:.6e} {{vdd}}", f"{release + high + EDGE:.6e} 0"]
    for index, phase in enumerate(phases):
        rise = first + index * period + phase * 1e-12
        points += [f"{rise - EDGE:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{rise + high - EDGE:.6e} {{vdd}}", f"{rise + high + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def replace_source(circuit, name, value):
    """The circuit with the value of one independent source replaced; it must be there once."""
    pattern = re.compile(rf"^({re.escape(name)}\s+\S+\s+\S+\s+).*$",
                         re.MULTILINE | re.IGNORECASE)
    changed, count = pattern.subn(lambda found: found.group(1) + value, circuit)
    if count != 1:
        raise ValueError(f"{count} lines of source {name} in the deck, not one")
    return changed


def detector_deck(phases, first=SAMPLER_FIRST, period=DETECTOR_PERIOD):
    """The pump bench's phase circuit at the detector's own cycle, saving only what is read."""
    circuit = before_control(pump.transient_deck(SAMPLER_CODE, phases, first))
    circuit = replace_source(circuit, "Vref", edge_pwl(first, [0.0] * len(phases), period / 2,
                                                       period, DETECTOR_RELEASE))
    circuit = replace_source(circuit, "Vdiv", edge_pwl(first, phases, pump.DIV_HIGH, period,
                                                       DETECTOR_RELEASE))
    if circuit.count(".options method=trap\n") != 1:
        raise ValueError("the pump bench's phase circuit has no single .options method=trap")
    circuit = circuit.replace(".options method=trap\n",
                              ".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}\n"
                              + DETECTOR_OPTIONS + "\n")
    stop = first + len(phases) * period
    saved = ["vsense#branch" if vector == "i(Vsense)" else vector[2:-1]
             for vector in DETECTOR_VECTORS]
    control = [".control", "save " + " ".join(saved),
               f"tran 0.5p {stop:.6e} 0 {DETECTOR_MAX_STEP}",
               "wrdata phase.dat " + " ".join(DETECTOR_VECTORS), ".endc"]
    return circuit + "\n".join(control) + "\n"


def detector_figures(t, current, up, dn, early, ref, phases, vdd, settle=SAMPLER_SETTLE,
                     first=SAMPLER_FIRST, period=DETECTOR_PERIOD):
    """Reset pulse, zero-charge phase and sampler switch point from the detector run.

    The first settle cycles run at zero phase, and the rest sweep the phase. Each cycle's
    charge is taken from a quarter period before its reference edge."""
    if settle < 1 or len(phases) <= settle:
        raise ValueError("at least one settling cycle and one swept cycle are needed")
    level = vdd / 2
    starts = first + np.arange(len(phases)) * period - period / 4
    charge = pump.cycle_charge(t, current, starts, period)
    swept = slice(settle, None)
    zero_ps, gain = pump.zero_charge(np.array(phases[swept]), charge[swept] * 1e15)

    # early is read just before the next reference edge, as the pump bench does
    ref_edges = waveform.crossings(t, ref, level, "rise")
    ref_edges = ref_edges[ref_edges > first - period / 2]
    if len(ref_edges) != len(phases):
        raise spice.SimError(f"{len(ref_edges)} reference edges for {len(phases)} cycles")
    reads = np.interp(ref_edges + period - SAMPLER_READ, t, early)
    decision = (reads > level).astype(int)
    switch_ps = pump.switch_point(np.array(phases[swept]), decision[swept])

    # the last settling cycle has zero phase error
    after = first + (settle - 1) * period - period / 4
    reset = overlap_width(t, up, dn, level, after)
    if reset > period / 2:
        raise ValueError(f"the detector's reset pulse lasts {reset * 1e12:.1f} ps")
    return {"reset_pulse_s": reset, "zero_charge_s": zero_ps * 1e-12,
            "switch_s": switch_ps * 1e-12, "gain_fc_per_ps": gain,
            "decisions": [int(d) for d in decision[swept]]}


def detector_run(folder, vdd):
    """Detector, sampler, pump and filter through settling cycles and a fine phase sweep."""
    folder = Path(folder) / "detector"
    phases = [0.0] * SAMPLER_SETTLE + list(pump.FINE_PS)
    spice.run(detector_deck(phases), folder, "phase", cells=pump.CELLS)
    columns = spice.read(folder / "phase.dat")
    if len(columns) != 2 * len(DETECTOR_VECTORS):
        raise spice.SimError(f"phase.dat has {len(columns)} columns, "
                             f"not {2 * len(DETECTOR_VECTORS)}")
    t = columns[0]
    current, up, dn, early, ref = (columns[k] for k in (1, 3, 5, 7, 9))
    return detector_figures(t, current, up, dn, early, ref, phases, vdd)


def divider_run(folder, entry):
    """Divider at about 6 GHz from power-up, driven as the divider bench drives it."""
    runner = divider.Runner(Path(folder) / "divider", entry)
    runner.tail(LATENCY_INPUT)
    t, ck, pb, div = runner.constant("latency", LATENCY_INPUT, LATENCY_K, LATENCY_PERIODS)
    div_edges = runner.after_ramp(t, div, 1 / LATENCY_INPUT)
    if len(div_edges) < LATENCY_PERIODS + 1:
        raise spice.SimError(f"divider gave {len(div_edges)} div edges")
    return latency(runner.edges(t, ck), runner.edges(t, pb), div_edges,
                   divider.ratio(LATENCY_K))


# assembly

def _number(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def _series(values, what, length=None):
    values = [_number(x, what) for x in values]
    if length is not None and len(values) != length:
        raise ValueError(f"{what} has {len(values)} points, not {length}")
    return values


def assemble(generator, entry, filters, bands, pump_grid_v, up, dn, window, detector,
             divider_latency, preset):
    """The loop model's block figures, checked as the model will check them."""
    try:
        return _assemble(generator, entry, filters, bands, pump_grid_v, up, dn, window,
                         detector, divider_latency, preset)
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError(f"incomplete block figures: {error!r}") from None


def _assemble(generator, entry, filters, bands, pump_grid_v, up, dn, window, detector,
              divider_latency, preset):
    if not generator:
        raise ValueError("no generator")
    result = {"generator": str(generator), "corner": str(entry["name"]),
              "vdd_v": _number(entry["vdd"], "vdd"), "temp_c": _number(entry["temp"], "temp"),
              "rscale": _number(entry["rscale"], "rscale"),
              "cscale": _number(entry["cscale"], "cscale"), "fref_hz": F_REF}

    result["filter"] = {}
    for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"):
        value = _number(filters[key], key)
        if value <= 0:
            raise ValueError(f"filter {key} is {value}")
        result["filter"][key] = value

    if len(bands) != BANDS:
        raise ValueError(f"{len(bands)} bands, not {BANDS}")
    result["bands"] = []
    for band, curve in enumerate(bands):
        vctrl = _series(curve["vctrl_v"], f"band {band} vctrl")
        freq = _series(curve["freq_hz"], f"band {band} frequency", len(vctrl))
        if len(vctrl) < 4:
            raise ValueError(f"band {band} has {len(vctrl)} points, fewer than 4")
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError(f"band {band} vctrl does not rise")
        if min(freq) <= 0:
            raise ValueError(f"band {band} has a frequency of zero or less")
        result["bands"].append({"vctrl_v": vctrl, "freq_hz": freq})

    grid = _series(pump_grid_v, "pump grid")
    if len(grid) < 3 or np.any(np.diff(grid) <= 0):
        raise ValueError("the pump grid does not rise through three points or more")
    for name, table in (("up", up), ("dn", dn)):
        if len(table) != CODES:
            raise ValueError(f"pump {name} has {len(table)} codes, not {CODES}")
    result["pump"] = {"vctrl_v": grid,
                      "up_a": [_series(row, f"pump up code {k}", len(grid))
                               for k, row in enumerate(up)],
                      "dn_a": [_series(row, f"pump dn code {k}", len(grid))
                               for k, row in enumerate(dn)]}

    low, high = (_number(x, "window") for x in window)
    if not low < high:
        raise ValueError(f"window {low} to {high} is empty")
    for band, curve in enumerate(result["bands"]):
        if curve["vctrl_v"][0] > low or curve["vctrl_v"][-1] < high:
            raise ValueError(f"band {band} does not span the pump window")
    result["window_v"] = [low, high]

    reset = _number(detector["reset_pulse_s"], "reset pulse")
    if reset <= 0:
        raise ValueError("the reset pulse has no width")
    result["reset_pulse_s"] = reset
    result["sampler_offset_s"] = (_number(detector["switch_s"], "sampler switch point")
                                  - _number(detector["zero_charge_s"], "zero-charge point"))
    result["sampler_code"] = SAMPLER_CODE
    result["sampler_vctrl_v"] = SAMPLER_VCTRL

    delay = _number(divider_latency, "divider latency")
    if delay <= 0:
        raise ValueError("the divider latency is not positive")
    result["divider_latency_s"] = delay

    resistance = _number(preset["resistance_ohm"], "preset resistance")
    if resistance <= 0:
        raise ValueError("the preset resistance is not positive")
    result["preset"] = {"voltage_v": _number(preset["voltage_v"], "preset voltage"),
                        "resistance_ohm": resistance}
    return result


def description(entry):
    source = "signoff's netlist" if "SIGNOFF_NETLIST" in os.environ else "the circuits folder"
    return (f"benches/blocks.py at {entry['name']} ({entry['process']} models, "
            f"{entry['vdd']:g} V, {entry['temp']:g} C, rscale {entry['rscale']:g}, "
            f"cscale {entry['cscale']:g}): filter read from {source}; schematic transistor runs "
            f"of every band from {RING_VOLTAGES[0]:g} to {RING_VOLTAGES[-1]:g} V and over the "
            f"pump window, the pump at every trim code, detector, sampler, pump and filter at "
            f"code {SAMPLER_CODE} in {DETECTOR_PERIOD * 1e9:g} ns cycles, the divider at "
            f"{LATENCY_INPUT / 1e9:g} GHz with k = {LATENCY_K}, and the preset")


# run

def _timed(function, *args):
    started = spice.cpu_seconds()
    result = function(*args)
    return result, spice.cpu_seconds() - started


def _collect(futures):
    done = [future.result() for future in futures]
    return [value for value, _ in done], sum(seconds for _, seconds in done)


def measure(folder, workers=2):
    """Every block figure at the current corner, with the CPU time of each part printed."""
    if not 1 <= workers <= 2:
        raise ValueError("one or two workers")
    started = spice.cpu_seconds()
    entry = spice.corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}

    filters, cpu["filter"] = _timed(filter_values, spice.netlist(["qs_filter"]), entry)

    # Each job measures its own CPU in its worker, so parts may overlap. The long transient
    # goes first, and the band curves wait for the pump window that they must span and for
    # the start-up transient whose bias lines they hold.
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {"detector": [pool.submit(_timed, detector_run, folder, entry["vdd"])],
                "pump": [pool.submit(_timed, pump_sweep, folder, mode, entry["vdd"])
                         for mode in ("up", "dn")],
                "seed": [pool.submit(_timed, ring.bias_point, folder / "ring_bias")],
                "divider": [pool.submit(_timed, divider_run, folder, entry)],
                "preset": [pool.submit(_timed, pump.preset_source, folder)]}
        try:
            results["pump"], cpu["pump"] = _collect(jobs["pump"])
            up, dn = results["pump"]
            grid = pump_grid()
            window = pump.window(grid, up[MIDDLE_CODE], dn[MIDDLE_CODE])
            voltages = ring_voltages(window)
            (start,), seed_cpu = _collect(jobs["seed"])
            jobs["bands"] = [pool.submit(_timed, band_curve, folder, band, voltages, start)
                             for band in range(BANDS)]
            for part in ("bands", "detector", "divider", "preset"):
                results[part], cpu[part] = _collect(jobs[part])
            cpu["bands"] += seed_cpu
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    bands = results["bands"]
    detector = results["detector"][0]
    figures = assemble(description(entry), entry, filters, bands, grid, up, dn, window,
                       detector, results["divider"][0], results["preset"][0])

    for part in ("filter", "bands", "pump", "detector", "divider", "preset"):
        print(f"cpu_{part}_s = {cpu[part]:.1f}")
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
    summary(figures, detector)
    return figures


def summary(figures, detector):
    bands = figures["bands"]
    print(f"band0_low_ghz = {bands[0]['freq_hz'][0] / 1e9:.4f}")
    print(f"band7_high_ghz = {bands[-1]['freq_hz'][-1] / 1e9:.4f}")
    index = int(np.argmin(np.abs(np.array(figures["pump"]["vctrl_v"]) - SAMPLER_VCTRL)))
    for code in (0, MIDDLE_CODE, CODES - 1):
        print(f"iup_code{code}_ua = {figures['pump']['up_a'][code][index] * 1e6:.3f}")
        print(f"idn_code{code}_ua = {figures['pump']['dn_a'][code][index] * 1e6:.3f}")
    print(f"window_low_v = {figures['window_v'][0]:.4f}")
    print(f"window_high_v = {figures['window_v'][1]:.4f}")
    print(f"reset_pulse_ps = {figures['reset_pulse_s'] * 1e12:.2f}")
    print(f"zero_charge_ps = {detector['zero_charge_s'] * 1e12:.2f}")
    print(f"sampler_switch_ps = {detector['switch_s'] * 1e12:.2f}")
    print(f"sampler_offset_ps = {figures['sampler_offset_s'] * 1e12:.2f}")
    print(f"divider_latency_ps = {figures['divider_latency_s'] * 1e12:.2f}")
    print(f"preset_v = {figures['preset']['voltage_v']:.4f}")
    print(f"preset_ohm = {figures['preset']['resistance_ohm']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block figures of the loop model at one corner.")
    parser.add_argument("--out", required=True, type=Path, help="JSON file to write")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    try:
        entry = spice.corner()
        figures = measure(spice.workdir(f"blocks/{entry['name']}"), args.workers)
    except (spice.SimError, ValueError) as error:
        print(f"block measurement failed: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
