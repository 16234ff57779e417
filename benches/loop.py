#!/usr/bin/env python3
"""Loop bench: a settling run on a fitted behavioural ring and divider, and a transistor run
started in lock and stepped by one prescaler period."""

import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "behavioural"))
sys.path.insert(0, str(HERE.parent))

import blocks  # noqa: E402
import cosim  # noqa: E402
import divider  # noqa: E402
import loopmeasure as lm  # noqa: E402
import ring  # noqa: E402
import ring_divider  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from model import agreement  # noqa: E402
from model.blocks import BandCurve  # noqa: E402
from model.smallsignal import LoopGain, bandwidth_hz  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
TARGET_BANDWIDTH = 4.2e6
SETTLE_CELLS = ["qs_bias", "qs_pfd", "qs_sampler", "qs_pump", "qs_filter"]
CORE = HERE.parent / "circuits" / "qs_core.sp"
WORKERS = 3

# band search and ring fit
# the binary search's first band, and the two it may visit next, run at once
FIRST_BANDS = (4, 6, 2)
FIT_VOLTAGES = np.linspace(0.10, 0.60, 6)

# settling run
SETTLE_NS = 800
SETTLE_MORE_NS = 100
SETTLE_LENGTHENINGS = 8
SETTLE_ENABLE_NS = 1.0
SETTLED_CYCLES = 16
SETTLED_TOLERANCE = 1e-12

# transistor run
STEP_CYCLES = int(os.environ.get("QS_STEP_CYCLES", "56"))
JUDGED_CYCLES = 10
STEPS_PER_CYCLE = 50
# From the operating point the ring runs slow while its off band groups' nodes settle through
# their pull-ups (at ss, 125 C: -8000 ppm in the first 4 ns, -1150 ppm at 4 to 8 ns, within
# 41 ppm from 12 ns), so the first pass reads its residual after 16 ns.
FREE_NS = 28.0
FREE_SETTLE_NS = 16.0
# A later pass starts from the end state of an earlier one. Its first divider edge ends the
# cycle that the restart cut through, and the next cycle is 16 ring periods long, as after the
# operating point, because the modulator's k is 0 until its first clock; the cycles after it
# held 24 in trials at tt, ss and ff (outside the project). So the first edge is left out, and
# 16 ns holds the two periods after the second.
WARM_NS = 16.0
WARM_SKIPPED_EDGES = 1
# A pass reads its residual from the ring's edges over two divide periods. The divider's
# latency wanders by 0.2 ps p-p in these runs (ff, doubled wire loads), which moved a reading
# from the divider's own edges by up to 30 ppm.
FREE_PERIODS = 2
FILTER_NODES = ("xcore.c1", "xcore.cp", "xcore.vctrl")
FREE_PASSES = 6
# The second pass starts 1 mV above the fitted lock voltage, which moves the ring by about
# 1300 ppm, fifty times the scatter of a pass's residual.
SECOND_START_OFFSET = 1e-3
ENABLE_DELAY_NS = 0.3
FIRST_EDGE_LIMIT = 5e-12
# An enable step dV on vctrl leaves dV (C2 + C3) / C1 on the filter, and 0.3 mV keeps that
# under 20 ppm of ring frequency at the ring gains we see.
ENABLE_STEP_LIMIT = 0.3e-3
PRESCALER_NODE = "xcore.xdiv.pb"

DETECTOR_CELLS = {"qs_pfd", "qs_sampler"}
SUPPLIES = {"vdd", "vbench", "vlogic"}
# nets the operating point ties off because their drivers are left out
HELD_IN_OP = {"div", "k0", "k1", "k2"}
RING_AND_DIVIDER = {"qs_ringbias", "qs_vco", "qs_buffer", "qs_divider"}


def clock_driver(name, source, out):
    """Two bench inverters on their own supply between a clock source and the block."""
    small = "nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7"
    large = "nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7"
    return f"""\
V{name} vbench 0 {{vdd}}
R{name} {source} {name}_a 200
N{name}p1 {name}_b {name}_a vbench vbench pmos_rvt l=20n {small}
N{name}n1 {name}_b {name}_a 0 0 nmos_rvt l=20n {small}
N{name}p2 {out} {name}_b vbench vbench pmos_rvt l=20n {large}
N{name}n2 {out} {name}_b 0 0 nmos_rvt l=20n {large}
"""


def controls(band, code, enable_ns, vdd):
    """Band and trim codes, bias on, preset off, and the pump enabled at enable_ns (never
    with None)."""
    levels = dict(zip([f"t{i}" for i in range(5)], ring.bits(code, 5)))
    levels.update(dict(zip(["b0", "b1", "b2"], ring.bits(band, 3))))
    levels["pd"] = 0
    levels["preset"] = 0
    lines = [ring.logic_sources(levels)]
    if enable_ns is None:
        lines.append("Ven en_src 0 0")
    else:
        edge = 20e-12
        lines.append(f"Ven en_src 0 pwl(0 0 {enable_ns:.6g}n 0 "
                     f"{enable_ns * 1e-9 + edge:.6e} {vdd})")
    lines.append("Ren en_src en 1k")
    return "\n".join(lines)


# qs_core and its copies

CORE_PORTS = "vdd vss ref pd en preset t0 t1 t2 t3 t4 b0 b1 b2 k0 k1 k2 div early clk_out"


def core_copy(name, drop, extra=""):
    """qs_core renamed, without the instances of the cells in drop, with extra lines inside.

    The copies keep qs_core's own instance and net names, so a node of a copy has the same
    name as in the whole core and operating points carry over between decks.
    """
    lines = CORE.read_text().splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt qs_core ")]
    if len(header) != 1:
        raise spice.SimError(f"{CORE} holds {len(header)} qs_core definitions")
    ports = lines[header[0]].split()[2:]
    if " ".join(ports).lower() != CORE_PORTS:
        raise spice.SimError(f"qs_core ports changed: {' '.join(ports)}")
    body, found = [], set()
    for line in lines[header[0]:]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in drop:
            found.add(words[-1].lower())
            continue
        if words and words[0].lower() == ".ends":
            body.append(extra)
            body.append(f".ends {name}")
            break
        body.append(line)
    else:
        raise spice.SimError(f"{CORE} has no .ends")
    missing = set(drop) - found
    if missing:
        raise spice.SimError(f"qs_core places no {', '.join(sorted(missing))}")
    body[0] = f".subckt {name} {' '.join(ports)}"
    return "\n".join(body) + "\n"


def core_cells():
    """Cells that qs_core places."""
    cells = set()
    inside = False
    for line in CORE.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "qs_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            cells.add(words[-1].lower())
    return cells


def core_instance(cell):
    return f"xcore {CORE_PORTS.replace('vss', '0')} {cell}"


def open_ports(nets):
    """High-value loads on ports that a copy leaves undriven, so no node floats."""
    return "\n".join(f"Ropen{net} {net} 0 1g" for net in nets)


# operating points

def read_raw(path):
    """Node voltages at the last point of an ASCII rawfile, device-internal nodes left out."""
    path = Path(path)
    if not path.exists():
        raise spice.SimError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spice.SimError(f"{path} is not an ASCII rawfile") from None
    variables = [lines[start + k].split() for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        numbers.extend(line.split())
    if points < 1 or len(numbers) != points * (count + 1):
        raise spice.SimError(f"{path} holds {len(numbers)} values for {points} points of "
                             f"{count} variables")
    last = numbers[-(count + 1):]
    if int(last[0]) != points - 1:
        raise spice.SimError(f"{path}: garbled point index {last[0]}")
    return node_voltages(variables, [float(text) for text in last[1:]], path)


def read_binary_end(path):
    """Node voltages at the last point of a binary rawfile of real data (a transient's end
    state), device-internal nodes left out."""
    path = Path(path)
    if not path.exists():
        raise spice.SimError(f"missing {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimError(f"{path} is not a binary rawfile")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spice.SimError(f"{path}: unreadable rawfile header") from None
    if "real" not in flags:
        raise spice.SimError(f"{path} holds {' '.join(flags)} data, not real")
    variables = [lines[start + k].split() for k in range(count)]
    body = data[marker + len(b"Binary:\n"):]
    if points < 1 or len(body) != points * count * 8:
        raise spice.SimError(f"{path} holds {len(body)} bytes for {points} points of "
                             f"{count} variables")
    last = np.frombuffer(body[-count * 8:], dtype="<f8")
    return node_voltages([variable[:3] for variable in variables[1:]], last[1:], path)


def node_voltages(variables, values, path):
    """Map of node to voltage from a rawfile's variable lines (index, name, kind) and one
    point's values, the scale left out; device-internal nodes are skipped."""
    result = {}
    for (_, name, kind), value in zip(variables, values):
        if kind != "voltage" or "#" in name:
            continue
        found = re.fullmatch(r"v\((.+)\)", name)
        node = (found.group(1) if found else name).lower()
        value = float(value)
        if not np.isfinite(value):
            raise spice.SimError(f"{path}: {node} is not finite")
        result[node] = value
    if not result:
        raise spice.SimError(f"{path} holds no node voltage")
    return result


def operating_point(folder, name, band, code, start, drop, cells, held=()):
    """Every node of a core copy at its operating point, pump disabled and the filter held at
    the start voltage.

    The detector, sampler and divider have no DC state that ngspice finds, so they are left
    out and the detector's outputs are held idle; detector_state gives their nodes. held
    names further nets of qs_core to hold, with their voltages.
    """
    # The bias core alone converges where the whole copy may not (the stacked core at ff),
    # so its operating point seeds the whole one.
    ties = f"""
Vdd vdd 0 {{vdd}}
{controls(band, code, None, 0)}
Vref ref_src 0 0
{clock_driver("dref", "ref_src", "ref")}
Vdiv div 0 0
{open_ports(["k0", "k1", "k2", "early", "clk_out"])}
"""
    body = f"""
{core_copy("qs_core_bias", core_cells() - {"qs_bias"})}
{ties}
{core_instance("qs_core_bias")}
{write_operating_point(f"{name}_bias")}
"""
    spice.run(body, folder, f"{name}_bias", cells=["qs_bias"])
    seed = read_raw(Path(folder) / f"{name}_bias.raw")
    nodeset = {node: value for node, value in seed.items() if node.startswith("xcore.")}

    held = [("c1", start), ("cp", start), ("vctrl", start)] + list(held)
    hold = "\n".join([
        "Vidleup up vss 0", "Vidleupb upb vss {vdd}", "Vidledn dn vss 0",
        "Vidlednb dnb vss {vdd}"] + [f"Vhold{net} {net} vss {volts:.6f}" for net, volts in held])
    body = f"""
{core_copy("qs_core_op", set(drop) | DETECTOR_CELLS, hold)}
{ties}
{core_instance("qs_core_op")}
{node_lines(".nodeset", nodeset)}
{write_operating_point(name)}
"""
    spice.run(body, folder, name, cells=cells)
    return read_raw(Path(folder) / f"{name}.raw")


def write_operating_point(name):
    return f".control\nop\nset filetype=ascii\nwrite {name}.raw\n.endc"


def node_lines(card, nodes):
    items = [f"v({node})={value:.6f}" for node, value in sorted(nodes.items())]
    return "\n".join(f"{card} " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def detector_state(folder, vdd):
    """Detector and sampler nodes after a reference edge and a divider edge have cleared them,
    and the delay of the reference driver from its source's edge to ref at half supply."""
    ref_edge, div_edge, fall, stop = 0.3e-9, 0.5e-9, 1.3e-9, 2.5e-9
    undriven = [port for port in CORE_PORTS.split() if port not in ("vdd", "vss", "ref", "div")]

    def pulse(rise):
        ramp = 20e-12
        return (f"pwl(0 0 {rise:.4e} 0 {rise + ramp:.4e} {vdd} {fall:.4e} {vdd} "
                f"{fall + ramp:.4e} 0)")

    body = f"""
{core_copy("qs_core_detector", core_cells() - DETECTOR_CELLS)}
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {pulse(ref_edge)}
{clock_driver("dref", "ref_src", "ref")}
Vdiv div 0 {pulse(div_edge)}
{open_ports(undriven)}
{core_instance("qs_core_detector")}
.options method=trap chgtol=1e-15
.control
tran 1p {stop:.4e} 0 2p uic
wrdata detector.txt v(ref)
set filetype=ascii
write detector.raw
.endc
"""
    spice.run(body, folder, "detector", cells=sorted(DETECTOR_CELLS))
    t, ref = spice.read(Path(folder) / "detector.txt")
    # under uic the driver's own nodes start at 0 and glitch ref at once
    edges = waveform.crossings(t, ref, vdd / 2)
    edges = edges[edges > ref_edge / 2]
    if len(edges) != 1:
        raise spice.SimError(f"the detector run gave {len(edges)} reference edges, not one")
    nodes = read_raw(Path(folder) / "detector.raw")
    for net in ("xcore.up", "xcore.dn"):
        if net not in nodes:
            raise spice.SimError(f"the detector run has no node {net}")
        if nodes[net] > vdd / 4:
            raise spice.SimError(f"{net} is {nodes[net]:.3f} V after the clearing edges")
    return nodes, float(edges[0] - ref_edge)


def initial_conditions(nodes):
    """.ic lines that hold every node given while ngspice finds the transient's operating point.

    We run without uic, because .ic cannot reach the devices' internal nodes. Under uic those
    start at 0 V and their first step kicked vctrl by 0.14 mV.
    """
    return node_lines(".ic", nodes)


def start_nodes(op, detector):
    """Operating point and cleared detector in one map; the detector's nodes win."""
    nodes = {node: value for node, value in op.items()
             if not node.endswith("_src") and node not in SUPPLIES | HELD_IN_OP}
    nodes.update({node: value for node, value in detector.items()
                  if node.startswith(("xcore.xpfd.", "xcore.xsmp.", "xcore.up", "xcore.dn",
                                      "early"))})
    return nodes


# trim code

def trim_code(table, grid, up, dn, filters, ratio, target=TARGET_BANDWIDTH):
    """Code whose small-signal closed-loop bandwidth at the lock point is nearest the target.

    table is the band's fit (vctrl, frequency), and up and dn are the pump's currents at each
    code over the voltage grid. Returns the code and the bandwidth of every code.
    """
    volts, freqs = zip(*sorted(table))
    curve = BandCurve(volts, freqs)
    vlock = curve.voltage(ratio * F_REF)
    kvco = curve.slope(vlock)
    if not kvco > 0:
        raise spice.SimError(f"the fitted band has no gain at {vlock:.3f} V")
    widths = []
    for up_row, dn_row in zip(up, dn):
        icp = 0.5 * (np.interp(vlock, grid, up_row) + np.interp(vlock, grid, dn_row))
        gain = LoopGain(float(icp), kvco, ratio, filters["r1_ohm"], filters["c1_f"],
                        filters["c2_f"], filters["r3_ohm"], filters["c3_f"])
        widths.append(bandwidth_hz(gain))
    code = int(np.argmin(np.abs(np.array(widths) - target)))
    return code, widths


# pool jobs

def timed(function, *args):
    """A pool job: the function's result, and the CPU and wall seconds it took."""
    cpu, wall = spice.cpu_seconds(), time.monotonic()
    result = function(*args)
    return result, spice.cpu_seconds() - cpu, time.monotonic() - wall


def collect(jobs):
    """Results of timed jobs in order, and their CPU seconds in all."""
    done = [job.result() for job in jobs]
    return [result for result, _, _ in done], sum(cpu for _, cpu, _ in done)


# band search

def band_job(pool, folder, band, bias):
    return pool.submit(timed, ring.ring_frequencies, Path(folder) / f"band{band}", band,
                       [sum(ring.WINDOW) / 2], f"band{band}", bias)


def first_bands(pool, folder, bias):
    """Jobs of the band search's first band and of both bands that it may visit next, each
    with the bias lines of ring.bias_point held through its operating point."""
    return {band: band_job(pool, folder, band, bias) for band in FIRST_BANDS}


def choose_band(pool, folder, target, jobs, bias):
    """The band that ring.choose_band keeps, from a binary search over the bands that uses
    the jobs already under way and adds the rest. Returns the band and the CPU seconds of
    every band run, visited or not."""
    def frequency(band):
        if band not in jobs:
            jobs[band] = band_job(pool, folder, band, bias)
        ((_, freq),), _, _ = jobs[band].result()
        return freq

    band = ring.band_search(frequency, target)
    _, cpu = collect(jobs.values())
    return band, cpu


def fit_band(pool, folder, band, bias):
    """Tuning curve of the band at FIT_VOLTAGES, each point a ring sweep of its own with the
    bias lines of ring.bias_point held through its operating point.

    A sweep of all six points falls back to the vco bench's single-point runs for every point
    when one of them finds no operating point, and the fit does the same, because the two
    decks differ by up to 4e-4 at ff and a curve that mixes them has a kink. A point fell back
    when ring.ring_frequencies made its fallback folder."""
    folder = Path(folder)
    names = [f"fit{index}" for index in range(len(FIT_VOLTAGES))]
    points, cpu = collect([pool.submit(timed, ring.ring_frequencies, folder / name, band,
                                       [volts], name, bias)
                           for name, volts in zip(names, FIT_VOLTAGES)])
    table = [point for found in points for point in found]
    alone = [(folder / name / f"ring_{name}_points").is_dir() for name in names]
    if any(alone):
        redo = [index for index, done in enumerate(alone) if not done]
        freqs, seconds = collect([pool.submit(timed, ring.points_one_by_one,
                                              folder / names[index] / "points", band,
                                              [FIT_VOLTAGES[index]]) for index in redo])
        for index, (freq,) in zip(redo, freqs):
            table[index] = (float(FIT_VOLTAGES[index]), freq)
        cpu += seconds
    return table, cpu


def progress(run, stop):
    """Label and stop time of a run's progress lines on stderr."""
    return f"loop progress {spice.corner()['name']} {run}", stop


# segmented transients

PAUSE_LINES = re.compile(r"^.*(condition met: stop|pause requested|simulation interrupted).*$\n?",
                         re.IGNORECASE | re.MULTILINE)


def run_paused(body, folder, name, cells, pauses, progress=None):
    """spice.run for a deck that pauses at stop points, each pause checked and counted.

    ngspice reports every planned pause as an interruption, so those lines are taken out
    before the usual log check, and their count must match the pauses the deck plans.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    entry = spice.corner()
    deck = [f"quollsynth {name} at {entry['name']}", spice.header(entry), spice.SOLVER,
            spice.netlist(cells), body, ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    text, code = spice.run_ngspice(path, folder, progress)
    log = folder / f"{name}.log"
    log.write_text(text)
    met = len(re.findall(r"condition met: stop", text))
    if met > pauses:
        raise spice.SimError(f"{log}: {met} pauses, at most {pauses} planned")
    spice.check(PAUSE_LINES.sub("", text), log)
    if code != 0:
        raise spice.SimError(f"ngspice exited {code}, see {log}")
    return text


def settle_check(first_ref, level):
    """Control lines that set `shift` to the change of the mean phase error between the last
    two 16-cycle windows that the run holds so far.

    The reference source's edge times stand in for the reference edges, because a fixed
    driver delay drops out of the difference.
    """
    window = SETTLED_CYCLES
    return f"""\
let tnow = time[length(time) - 1]
let last = floor((tnow - {first_ref:.6e} - {T_REF / 2:.6e}) / {T_REF:.6e})
let k = 0
let older = 0
let newer = 0
while k < {2 * window}
  let tfrom = {first_ref:.6e} + (last - {2 * window - 1} + k) * {T_REF:.6e} - {T_REF / 2:.6e}
  meas tran tdiv when v(div)={level:.4f} rise=1 td=$&tfrom
  let error = tdiv - tfrom - {T_REF / 2:.6e}
  if k < {window}
    let older = older + error
  else
    let newer = newer + error
  end
  let k = k + 1
end
let shift = abs(newer - older) / {window}
echo settle_check $&tnow $&shift
"""


def settle_control(first_ref, level, probes):
    """Run SETTLE_NS, then lengthen by SETTLE_MORE_NS while the criterion is not met."""
    stop_ns = SETTLE_NS + SETTLE_LENGTHENINGS * SETTLE_MORE_NS
    check = settle_check(first_ref, level)

    # each lengthening nests inside the one before, so the run ends at the first settled check
    inner = ""
    for lengthening in range(SETTLE_LENGTHENINGS, 0, -1):
        end = SETTLE_NS + lengthening * SETTLE_MORE_NS
        stop = "" if end == stop_ns else f"stop when time > {end}n\n"
        inner = (f"if shift > {SETTLED_TOLERANCE:.1e}\ndelete all\n{stop}resume\n"
                 f"{check}{inner}end\n")
    return (f".control\nstop when time > {SETTLE_NS}n\ntran 5p {stop_ns}n 0 50p\n"
            f"{check}{inner}wrdata settle.txt {probes}\n.endc\n")


# settling run

def settle_deck(band, code, table, vstart, ratio, vdd, nodes, delay):
    """Behavioural ring and divider in a copy of qs_core, with transistor bias, detector,
    sampler, pump and filter.

    The ring starts low, so its first divider edge comes half a divided period in, and the
    reference edge comes one prescaler period before it. The pump is enabled ahead of that
    first reference edge.
    """
    prescaler_period = 2 / (ratio * F_REF)
    divided = float(np.interp(vstart, *zip(*sorted(table)))) / ratio
    first_ref = 0.5 / divided - prescaler_period - delay
    ring = "Xring vctrl div vdd vss bring_div"
    body = f"""
{ring_divider.subckt(table, ratio, vdd, phase_deg=0)}
{core_copy("qs_core_settle", RING_AND_DIVIDER, ring)}
Vdd vdd 0 {{vdd}}
{controls(band, code, SETTLE_ENABLE_NS, vdd)}
Vref ref_src 0 pulse(0 {vdd} {first_ref:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})
{clock_driver("dref", "ref_src", "ref")}
{open_ports(["k0", "k1", "k2", "clk_out"])}
{core_instance("qs_core_settle")}
{initial_conditions(nodes)}
* chgtol well under the charge of one node, so the step control sees every edge; at the
* default 1e-14 C steps span whole edges and the detector's BSIM-CMG iterates run away to NaN
.options method=trap reltol=1e-4 chgtol=1e-15
"""
    return body, first_ref


def enable_step(t, vctrl, enable_s, first_ref_s):
    """Change of vctrl from just before the enable to just before the first reference edge."""
    if not t[0] < enable_s - 50e-12 < first_ref_s - 50e-12 < t[-1]:
        raise ValueError("the enable and the first reference edge are not inside the run")
    before = np.interp(enable_s - 50e-12, t, vctrl)
    after = np.interp(first_ref_s - 50e-12, t, vctrl)
    return float(after - before)


def judge_settling(t, ref, div, period=T_REF):
    """Phase and frequency figures and the settled criterion over the last reference edges
    whose divider edge the run still holds."""
    ref = ref[ref <= t[-1] - period / 2]
    _, errors = lm.reference_cycles(ref, div, period, 2 * SETTLED_CYCLES)
    shift = abs(errors[-SETTLED_CYCLES:].mean() - errors[:SETTLED_CYCLES].mean())
    return {"phase": lm.phase_peak_to_peak(ref, div, period, SETTLED_CYCLES),
            "ppm": lm.frequency_error_ppm(ref, div, period, SETTLED_CYCLES),
            "settled": lm.settled(errors, SETTLED_CYCLES, SETTLED_TOLERANCE),
            "shift": float(shift), "errors": errors}


def settle(folder, band, code, table, vlock, ratio, vdd, detector, delay):
    folder = Path(folder)
    op = operating_point(folder, "settle_op", band, code, vlock, RING_AND_DIVIDER,
                         SETTLE_CELLS)
    body, first_ref = settle_deck(band, code, table, vlock, ratio, vdd,
                                  start_nodes(op, detector), delay)
    probes = "v(ref) v(div) v(xcore.vctrl) v(en)"
    stop = (SETTLE_NS + SETTLE_LENGTHENINGS * SETTLE_MORE_NS) * 1e-9
    log = run_paused(body + settle_control(first_ref, vdd / 2, probes), folder, "settle",
                     SETTLE_CELLS, SETTLE_LENGTHENINGS, progress("settle", stop))
    checks = [(float(a), float(b)) for a, b in
              re.findall(r"^settle_check\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)]
    if not checks:
        raise spice.SimError("the settling run made no settled check")

    t, ref, _, div, _, vctrl, _, en = spice.read(folder / "settle.txt")
    level = vdd / 2
    ref_edges = waveform.crossings(t, ref, level)
    div_edges = waveform.crossings(t, div, level)
    enable = waveform.crossings(t, en, level)
    if len(enable) != 1:
        raise spice.SimError(f"en rose {len(enable)} times in the settling run")
    result = judge_settling(t, ref_edges, div_edges)
    if not result["settled"]:
        raise spice.SimError(
            f"the settling run did not settle in {t[-1] * 1e9:.0f} ns: the mean phase error "
            f"moved {result['shift'] * 1e12:.3f} ps between the last two "
            f"{SETTLED_CYCLES}-cycle windows")
    result.update({
        "length_ns": float(t[-1] * 1e9), "checks": checks,
        "enable_step": enable_step(t, vctrl, enable[0], ref_edges[0]),
        "vctrl_end": float(vctrl[-1])})
    return result


# transistor run

def transistor_deck(band, code, ratio, vdd, so_path, nodes, ref_edges, enable_ns, stop_ns,
                    name, probes, state=None):
    """The whole of qs_core with the modulator in d_cosim. ref_edges are the times at which
    the reference source starts each rising edge (None: no reference). A state file name
    writes every vector of the run in binary, whose last point is the run's end state."""
    k_int = (ratio - 16) // 2
    if ref_edges is None:
        reference = "Vref ref_src 0 0"
    else:
        points = ["0 0"]
        for edge in ref_edges:
            points.append(f"{edge:.6e} 0 {edge + 20e-12:.6e} {vdd} "
                          f"{edge + T_REF / 2:.6e} {vdd} {edge + T_REF / 2 + 20e-12:.6e} 0")
        reference = "Vref ref_src 0 pwl(" + " ".join(points) + ")"
    core = "\n".join((HERE.parent / "circuits" / f"{cell}.sp").read_text()
                     for cell in ("qs_divider", "qs_core"))
    max_step = 1 / (STEPS_PER_CYCLE * ratio * F_REF)
    return f"""
{core}
Vdd vdd 0 {{vdd}}
Vlogic vlogic 0 {{vdd}}
{controls(band, code, enable_ns, vdd)}
{reference}
{clock_driver("dref", "ref_src", "ref")}
{core_instance("qs_core")}
Cload clk_out 0 20f
{cosim.netlist(so_path, "div", ["k0", "k1", "k2"], k_int, 0, 0, supply="vlogic", ground="0")}
{initial_conditions(nodes)}
* the default solver, because KLU moved the step run's phase errors by up to 0.3 ps for 5 to
* 11 % less CPU ("Loop bench", Runs)
.options method=trap chgtol=1e-15
.control
tran 1p {stop_ns:.6g}n 0 {max_step:.3e}
wrdata {name}.txt {probes}
{f"set filetype=binary{chr(10)}write {state}" if state else ""}
.endc
"""


def warm_nodes(state, start):
    """A pass's end state as initial conditions, with the filter's nodes at a new start
    voltage."""
    nodes = {node: value for node, value in state.items()
             if not node.endswith("_src") and node not in SUPPLIES | HELD_IN_OP}
    missing = [node for node in FILTER_NODES if node not in nodes]
    if missing:
        raise spice.SimError(f"the end state has no node {', '.join(missing)}")
    nodes.update({node: start for node in FILTER_NODES})
    return nodes


def free_pass(folder, index, band, code, start, ratio, vdd, so_path, detector, state=None):
    """The transistor loop with the pump disabled from a filter start voltage: the divider
    edges that the pass reads, their frequency residual, the pass's initial conditions and
    its end state.

    The first pass starts from the operating point and waits FREE_SETTLE_NS for the ring to
    settle. A later one starts from the end state of the pass before (state) with the filter
    moved to its own start voltage, which moves the ring's slow nodes (its band bank's and
    bias lines) by little, and it leaves out its first WARM_SKIPPED_EDGES divider edges."""
    folder = Path(folder)
    if state is None:
        op = operating_point(folder, f"free{index}_op", band, code, start, {"qs_divider"},
                             spice.LEAF_CELLS, [("osc", 0.0)])
        nodes, length = start_nodes(op, detector), FREE_NS
    else:
        nodes, length = warm_nodes(state, start), WARM_NS
    end_file = folder / f"free{index}_end.raw"
    deck = transistor_deck(band, code, ratio, vdd, so_path, nodes, None, None, length,
                           f"free{index}", "v(div) v(xcore.osc)", state=end_file.name)
    spice.run(deck, folder, f"free{index}", progress=progress(f"free{index}", length * 1e-9))
    t, div, _, osc = spice.read(folder / f"free{index}.txt")
    end = read_binary_end(end_file)
    end_file.unlink()

    # The first divide cycle of the first pass starts from the operating point, so it and
    # anything before FREE_SETTLE_NS are left out.
    edges = waveform.crossings(t, div, vdd / 2)
    if state is None:
        edges = edges[1:]
        edges = edges[edges >= FREE_SETTLE_NS * 1e-9]
    else:
        edges = edges[WARM_SKIPPED_EDGES:]
    if len(edges) < FREE_PERIODS + 1:
        raise spice.SimError(f"free pass {index} gave {len(edges)} settled divider edges")
    osc = waveform.crossings(t, osc, vdd / 2)
    residual = lm.ring_residual(osc, edges[:FREE_PERIODS + 1], ratio, T_REF)
    return edges, residual, nodes, end


def next_start(starts, residuals):
    """Newton step on the start voltage toward zero residual from the last pass, with the
    slope between the first two passes.

    Those two start SECOND_START_OFFSET apart, because the residual of a pass carries some
    25 ppm of period-to-period scatter, and a slope over two later passes' few tens of uV is
    mostly that scatter."""
    if len(starts) < 2 or len(residuals) != len(starts):
        raise ValueError(f"{len(residuals)} residuals for {len(starts)} starts, and a step "
                         "needs the first two passes")
    (v0, v1), (r0, r1) = starts[:2], residuals[:2]
    if r1 == r0:
        raise ValueError("the first two passes gave the same residual")
    return starts[-1] - residuals[-1] * (v1 - v0) / (r1 - r0)


def warm_source(starts, start):
    """Index of the pass whose start lies nearest a new start, the later one of a tie."""
    if not len(starts):
        raise ValueError("no pass to start from")
    distances = [abs(volts - start) for volts in starts]
    nearest = min(distances)
    return max(k for k, distance in enumerate(distances) if distance == nearest)


def find_start(pool, folder, band, code, vlock, ratio, vdd, so_path, detector):
    """Start voltage whose free-running divider is within the in-lock limit of N times the
    reference, found on the transistor loop itself.

    The first two passes run at once, each from its own operating point, at the fitted lock
    voltage and SECOND_START_OFFSET above it. Every later pass starts from the end state of
    the pass whose start lies nearest its own. Returns the pass that met the limit (its
    start, residual, edges and initial conditions), the number of passes and their CPU time.
    """
    folder = Path(folder)

    def submit(index, start, state):
        return pool.submit(timed, free_pass, folder / f"free{index}", index, band, code, start,
                           ratio, vdd, so_path, detector, state)

    starts = [vlock, vlock + SECOND_START_OFFSET]
    jobs = [submit(0, starts[0], None), submit(1, starts[1], None)]
    sources = [None, None]
    passes, cpu = [], 0.0
    while jobs:
        new = range(len(passes), len(passes) + len(jobs))
        for job in jobs:
            (edges, residual, nodes, end), seconds, _ = job.result()
            passes.append({"edges": edges, "residual": residual, "nodes": nodes, "end": end})
            cpu += seconds
        for index in new:
            origin = ("its operating point" if sources[index] is None
                      else f"the end of pass {sources[index]}")
            print(f"free pass {index}: start {starts[index]:.6f} V from {origin}, residual "
                  f"{passes[index]['residual'] * 1e6:+.2f} ppm", flush=True)
        in_lock = [index for index in new
                   if abs(passes[index]["residual"]) < agreement.IN_LOCK_LIMIT]
        if in_lock:
            chosen = passes[in_lock[0]]
            return {"start": starts[in_lock[0]], "residual": chosen["residual"],
                    "edges": chosen["edges"], "nodes": chosen["nodes"],
                    "passes": len(passes), "cpu": cpu}
        jobs = []
        if len(passes) < FREE_PASSES:
            start = next_start(starts, [done["residual"] for done in passes])
            sources.append(warm_source(starts, start))
            starts.append(start)
            jobs = [submit(len(passes), start, passes[sources[-1]]["end"])]
    agreement.require_in_lock(passes[-1]["residual"])
    raise spice.SimError("the start search ended without a residual")


def first_crossing_index(errors):
    """Index of the first error whose sign differs from the first one (len when none)."""
    errors = np.asarray(errors, dtype=float)
    flipped = np.nonzero(np.sign(errors) != np.sign(errors[0]))[0]
    return int(flipped[0]) if len(flipped) else len(errors)


def divider_latency(osc, prescaler, div, ratio):
    """Mean delay from the ring edge that ends each divide cycle to its div edge."""
    counts, delays = divider.input_periods(osc, prescaler, div)
    if np.any(counts != ratio):
        raise ValueError(f"divide cycles of {[int(c) for c in counts]} ring periods, "
                         f"not {ratio}")
    return float(np.mean(delays[1:])), float(np.ptp(delays[1:]))


def step_run(folder, band, code, table, filters, grid, up, dn, vlock, ratio, vdd, detector,
             delay, so_path, found):
    """The stepped run from the initial conditions of the free pass that found the start: the
    first reference edge on a divider edge of that pass, and every later one a prescaler
    period early."""
    folder = Path(folder)
    start, residual, free_edges, nodes = (found[key] for key in
                                          ("start", "residual", "edges", "nodes"))
    prescaler_period = 2 / (ratio * F_REF)
    align = free_edges[0]
    intended = [align] + [align + n * T_REF - prescaler_period
                          for n in range(1, STEP_CYCLES + 1)]
    enable_ns = (align * 1e9) + ENABLE_DELAY_NS
    stop_ns = (intended[-1] + T_REF / 2) * 1e9
    probes = (f"v(ref) v(div) v(xcore.osc) v(xcore.c1) v(xcore.cp) v(xcore.vctrl) i(Vdd) "
              f"v(xcore.up) v(xcore.dn) v({PRESCALER_NODE}) v(en)")
    deck = transistor_deck(band, code, ratio, vdd, so_path, nodes,
                           [edge - delay for edge in intended], enable_ns, stop_ns, "step",
                           probes)
    spice.run(deck, folder, "step", progress=progress("step", stop_ns * 1e-9))
    columns = spice.read(folder / "step.txt")
    t = columns[0]
    ref, div, osc, c1, cp, vctrl, supply, up_node, dn_node, pb, en = columns[1::2]
    level = vdd / 2
    ref_edges = waveform.crossings(t, ref, level)
    div_edges = waveform.crossings(t, div, level)
    osc_edges = waveform.crossings(t, osc, level)
    pb_edges = waveform.crossings(t, pb, level)
    enable = waveform.crossings(t, en, level)
    if len(ref_edges) != STEP_CYCLES + 1:
        raise spice.SimError(f"{len(ref_edges)} reference edges in the stepped run, "
                             f"{STEP_CYCLES + 1} planned")
    if len(enable) != 1:
        raise spice.SimError(f"en rose {len(enable)} times in the stepped run")

    # start in lock
    _, first = lm.reference_cycles(ref_edges, div_edges, T_REF, 1, last=False)
    first_error = float(first[0])
    step = enable_step(t, vctrl, enable[0], ref_edges[1])
    if abs(first_error) > FIRST_EDGE_LIMIT:
        raise agreement.NotInLock(f"the first reference edge is {first_error * 1e12:.2f} ps "
                                  "off its divider edge")
    if abs(step) > ENABLE_STEP_LIMIT:
        raise agreement.NotInLock(f"vctrl steps {step * 1e3:.3f} mV at the enable")

    # first ten cycles after the step
    times, errors = lm.reference_cycles(ref_edges[1:], div_edges, T_REF, JUDGED_CYCLES + 1,
                                        last=False)
    judged = min(first_crossing_index(errors), JUDGED_CYCLES)
    charges = lm.cycle_charges(t, times, [(filters["c1_f"], c1), (filters["c2_f"], cp),
                                          (filters["c3_f"], vctrl)])
    icp = 0.5 * (np.interp(vlock, grid, up[code]) + np.interp(vlock, grid, dn[code]))
    wrong = lm.wrong_corrections(errors[:judged + 1], charges[:judged], icp)
    judged_div = div_edges[div_edges > times[0] - T_REF / 2][:JUDGED_CYCLES + 1]
    count, counts = lm.count_errors(osc_edges, judged_div, ratio)
    power = lm.average_power(t, supply, vdd, ref_edges[1], ref_edges[-1])

    # block figures from this run
    reset = blocks.overlap_width(t, up_node, dn_node, level, ref_edges[0] - T_REF / 4)
    latency, latency_spread = divider_latency(
        osc_edges, pb_edges, div_edges[(div_edges > ref_edges[0] - T_REF / 2)
                                       & (div_edges < times[-1] + T_REF / 2)], ratio)

    # model agreement over the stepped cycles
    run = lm.reference_cycles(ref_edges[1:], div_edges, T_REF, STEP_CYCLES, last=False)
    at_first = [float(np.interp(ref_edges[0], t, node)) for node in (c1, cp, vctrl)]
    model = agreement.model_step(
        table, grid, up[code], dn[code], filters, reset_pulse_s=reset,
        divider_latency_s=latency, ratio=ratio, c1_v=at_first[0], cp_v=at_first[1],
        vctrl_v=at_first[2], residual=residual, corner=spice.corner(), fref_hz=F_REF,
        cycles=STEP_CYCLES)
    # A response with no zero crossing or undershoot, or with its undershoot near the window's
    # end, has no step_error_pct. The other rows of the run stand, and the missing line fails
    # model_agreement in sign-off.
    try:
        error_pct, missing = agreement.step_error_pct(run, model), None
    except ValueError as error:
        error_pct, missing = None, str(error)
    return {
        "start": start, "residual": residual, "passes": found["passes"],
        "first_error": first_error,
        "enable_step": step, "count": count, "counts": counts, "wrong": wrong,
        "judged": judged, "icp": icp, "power": power, "reset": reset, "latency": latency,
        "latency_spread": latency_spread, "run": run, "model": model,
        "error_pct": error_pct, "missing": missing}


def report_settling(settled):
    print("run of phase_pp_ps and freq_error_ppm: settling run, behavioural ring and divider "
          "fitted at this corner, transistor bias, detector, sampler, pump and filter, schematic")
    print(f"phase_pp_ps = {settled['phase'] * 1e12:.3f}")
    print(f"freq_error_ppm = {settled['ppm']:.2f}")
    print(f"settle_length_ns = {settled['length_ns']:.0f}")
    print(f"settle_shift_ps = {settled['shift'] * 1e12:.4f}")
    print("settle checks (ns, ps): " + ", ".join(f"{a * 1e9:.0f} {b * 1e12:.3f}"
                                                  for a, b in settled["checks"]))
    print(f"settle_enable_step_uv = {round(settled['enable_step'] * 1e6, 2) + 0.0:.2f}")
    print(f"settle_vctrl_v = {settled['vctrl_end']:.4f}")
    print("settle errors in ps, last 32 cycles: "
          + " ".join(f"{e * 1e12:.2f}" for e in settled["errors"]))


def report_step(step):
    print("run of count_errors, wrong_corrections, power_mw and step_error_pct: transistor "
          "loop started in lock with a one-prescaler-period step, modulator in d_cosim, "
          "schematic")
    print(f"start_vctrl_v = {step['start']:.6f}")
    print(f"start_residual_ppm = {step['residual'] * 1e6:.2f}")
    print(f"start_passes = {step['passes']}")
    print(f"first_edge_error_ps = {step['first_error'] * 1e12:.3f}")
    print(f"enable_step_uv = {round(step['enable_step'] * 1e6, 2) + 0.0:.2f}")
    print(f"count_errors = {step['count']}")
    print(f"wrong_corrections = {step['wrong']}")
    print(f"judged_cycles = {step['judged']}")
    print(f"icp_ua = {step['icp'] * 1e6:.2f}")
    print(f"power_mw = {step['power'] * 1e3:.3f}")
    print(f"reset_pulse_ps = {step['reset'] * 1e12:.2f}")
    print(f"divider_latency_ps = {step['latency'] * 1e12:.2f}")
    print(f"divider_latency_spread_ps = {step['latency_spread'] * 1e12:.3f}")
    for name, (times, errors) in (("run", step["run"]), ("model", step["model"])):
        try:
            crossing = agreement.first_zero_crossing(times, errors)
            print(f"{name}_zero_crossing_ns = {crossing * 1e9:.3f}")
            print(f"{name}_undershoot = {agreement.undershoot(times, errors):.4f}")
            print(f"{name}_undershoot_cycle = {agreement.undershoot_cycle(times, errors)}")
        except ValueError as error:
            print(f"{name}: no zero crossing or undershoot ({error})")
        print(f"{name} errors in ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    if step["error_pct"] is None:
        message = f"step_error_pct not measured: {step['missing']}"
        print(message)
        print(f"loop bench: {message}", file=sys.stderr)
    else:
        print(f"step_error_pct = {step['error_pct']:.2f}")
    print("step counts: " + " ".join(str(c) for c in step["counts"]))


def main(argv=()):
    """The whole bench, or with "settle" the fit, trim and settling run alone."""
    if list(argv) not in ([], ["settle"]):
        raise ValueError(f"unknown arguments {' '.join(argv)}; the only one is settle")
    settle_only = bool(argv)
    started, wall = spice.cpu_seconds(), time.monotonic()
    entry = spice.corner()
    vdd = entry["vdd"]
    ratio = int(os.environ.get("QS_RATIO", "24"))
    target = ratio * F_REF
    folder = spice.workdir(f"loop/{entry['name']}")

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        try:
            # The pump's sweeps, the detector's clearing run and the modulator's build need no
            # ring figure, so they run beside the band search and the fit. The band search is
            # queued ahead of the sweeps, because the fit and all that follows wait for it.
            clearing = pool.submit(timed, detector_state, folder / "detector", vdd)
            library = None if settle_only else pool.submit(timed, cosim.build, folder / "cosim")
            bias = ring.bias_point(folder)
            bands = first_bands(pool, folder, bias)
            sweeps = {mode: pool.submit(timed, blocks.pump_sweep, folder, mode, vdd)
                      for mode in ("up", "dn")}
            band, cpu_fit = choose_band(pool, folder, target, bands, bias)
            table, seconds = fit_band(pool, folder, band, bias)
            (up, dn), sweep_seconds = collect([sweeps["up"], sweeps["dn"]])
            (detector, delay), clearing_seconds, _ = clearing.result()
            cpu_fit += seconds + sweep_seconds + clearing_seconds
            vlock = ring.lock_voltage(table, target)
            filters = blocks.filter_values(spice.netlist(["qs_filter"]), entry)
            grid = blocks.pump_grid()
            code, widths = trim_code(table, grid, up, dn, filters, ratio)
            print(f"band = {band}")
            print(f"fit_vlock_v = {vlock:.4f}")
            print(f"trim_code = {code}")
            print(f"trim_bandwidth_mhz = {widths[code] / 1e6:.3f}")
            print(f"reference_driver_delay_ps = {delay * 1e12:.2f}")
            print(f"cpu_fit_trim_s = {cpu_fit + spice.cpu_seconds() - started:.0f}")
            print(f"wall_fit_trim_s = {time.monotonic() - wall:.0f}", flush=True)

            # the settling run beside the start search and the step run, each in its folder
            settling = pool.submit(timed, settle, folder / "settle", band, code, table, vlock,
                                   ratio, vdd, detector, delay)
            if not settle_only:
                so_path = library.result()[0]
                searched = time.monotonic()
                found = find_start(pool, folder, band, code, vlock, ratio, vdd, so_path,
                                   detector)
                print(f"cpu_start_s = {found['cpu']:.0f}")
                print(f"wall_start_s = {time.monotonic() - searched:.0f}", flush=True)
                stepped = pool.submit(timed, step_run, folder / "step", band, code, table,
                                      filters, grid, up, dn, vlock, ratio, vdd, detector, delay,
                                      so_path, found)
            settled, cpu_settle, wall_settle = settling.result()
            if not settle_only:
                step, cpu_step, wall_step = stepped.result()
        except BaseException as error:
            # the runs under way finish before the pool closes, so say why at once
            print(f"loop bench stopping: {error}", file=sys.stderr, flush=True)
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    report_settling(settled)
    print(f"cpu_settle_s = {cpu_settle:.0f}")
    print(f"wall_settle_s = {wall_settle:.0f}")
    if not settle_only:
        report_step(step)
        print(f"cpu_step_s = {cpu_step:.0f}")
        print(f"wall_step_s = {wall_step:.0f}")
    print(f"cpu_loop_s = {spice.cpu_seconds() - started:.0f}")
    print(f"wall_loop_s = {time.monotonic() - wall:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimError, ValueError, cosim.BuildError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
