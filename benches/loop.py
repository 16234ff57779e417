#!/usr/bin/env python3
"""Loop bench: a settling run on a fitted behavioural ring and divider, then a transistor run."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "behavioural"))
sys.path.insert(0, str(HERE.parent))

import blocks  # noqa: E402
import cosim  # noqa: E402
import loopmeasure as lm  # noqa: E402
import ring_divider  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from model.blocks import BandCurve  # noqa: E402
from model.smallsignal import LoopGain, bandwidth_hz  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
WINDOW = (0.20, 0.50)
TARGET_BANDWIDTH = 4.2e6
SETTLE_NS = 1600
ENABLE_NS = 20
FREE_NS = 14
STEP_CYCLES = int(os.environ.get("QS_STEP_CYCLES", "12"))
JUDGED_CYCLES = 10
RING_CELLS = ["qs_bias", "qs_vco", "qs_buffer", "qs_prescaler"]
SETTLE_CELLS = ["qs_bias", "qs_pfd", "qs_sampler", "qs_pump", "qs_filter"]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def logic_sources(levels, prefix="l"):
    """Static logic levels, each through the 1 kohm output of a logic cell."""
    lines = []
    for net, level in levels.items():
        lines.append(f"V{prefix}{net} {net}_src 0 {{{level}*vdd}}")
        lines.append(f"R{prefix}{net} {net}_src {net} 1k")
    return "\n".join(lines)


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
    """Band and trim codes, bias on, preset off, and the pump enabled at enable_ns."""
    levels = dict(zip([f"t{i}" for i in range(5)], bits(code, 5)))
    levels.update(dict(zip(["b0", "b1", "b2"], bits(band, 3))))
    levels["pd"] = 0
    levels["preset"] = 0
    edge = 20e-12
    return "\n".join([
        logic_sources(levels),
        f"Ven en_src 0 pwl(0 0 {enable_ns:.6g}n 0 {enable_ns * 1e-9 + edge:.6e} {vdd})",
        "Ren en_src en 1k"])


def bias_point(folder):
    """nbias and pbias at the operating point, so the runs start with the bias settled."""
    body = """
Vdd vdd 0 {vdd}
Vpd pd 0 0
xbias vdd 0 pd nbias pbias qs_bias
.control
op
print v(nbias) v(pbias)
.endc
"""
    log = spice.run(body, folder, "bias", cells=["qs_bias"])
    values = spice.measures(log, ["v(nbias)", "v(pbias)"])
    return values["v(nbias)"], values["v(pbias)"]


def start_conditions(prefix, vlock, bias, vdd, supplies=("vdd", "vbench")):
    """Filter and dump node at the lock voltage, bias lines at their operating point.

    The supplies get initial conditions too: under uic a capacitor from a node to a supply
    otherwise starts charged as if the supply were at 0 V, and kicks the node by vdd.
    """
    nodes = {f"{prefix}{name}": value for name, value in
             {"c1": vlock, "cp": vlock, "vctrl": vlock, "xpump.dump": vlock,
              "nbias": bias[0], "pbias": bias[1]}.items()}
    nodes.update({supply: vdd for supply in supplies})
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items())


# ring fit

def ring_frequencies(folder, band, voltages, name):
    """Transistor ring at fixed vctrl points, loaded by buffer and prescaler."""
    levels = dict(zip(["b0", "b1", "b2"], bits(band, 3)))
    levels["pd"] = 0
    points = " ".join(f"{v:.4f}" for v in voltages)
    body = f"""
Vdd vdd 0 {{vdd}}
{logic_sources(levels)}
.param vc=0.35
Vc vc_src 0 {{vc}}
Rc vc_src vctrl 1.0k
Cc vctrl 0 2.4p
xbias vdd 0 pd nbias pbias qs_bias
xvco vdd 0 vctrl b0 b1 b2 nbias osc qs_vco
xbuf vdd 0 osc clk_out qs_buffer
Cload clk_out 0 20f
xps vdd 0 osc psq psqb qs_prescaler
.ic v(osc)=0
.options method=trap
.control
let index = 0
foreach v {points}
  alterparam vc = $v
  reset
  tran 1p 4n 0 2p
  wrdata ring_{name}_{{$&index}}.txt v(osc)
  let index = index + 1
end
.endc
"""
    spice.run(body, folder, f"ring_{name}", cells=RING_CELLS)
    level = spice.corner()["vdd"] / 2
    result = []
    for index, volts in enumerate(voltages):
        t, v = spice.read(Path(folder) / f"ring_{name}_{index}.txt")
        result.append((float(volts), waveform.frequency(t, v, level, 1.5e-9)))
    return result


def choose_band(folder, target):
    """Binary search from the middle code, keeping the visited band whose mid-window
    frequency is nearest the target, as the start-up logic does."""
    middle = sum(WINDOW) / 2
    visited = {}
    low, high = 0, 7
    while low <= high:
        band = (low + high + 1) // 2
        (_, freq), = ring_frequencies(folder, band, [middle], f"band{band}")
        visited[band] = freq
        print(f"band{band}_mid_ghz = {freq / 1e9:.4f}")
        if freq < target:
            low = band + 1
        else:
            high = band - 1
    return min(visited, key=lambda band: abs(visited[band] - target))


def lock_voltage(table, target):
    volts, freqs = zip(*sorted(table))
    freqs = np.array(freqs)
    if np.any(np.diff(freqs) <= 0):
        raise spice.SimError("tuning curve is not monotonic")
    if not freqs[0] <= target <= freqs[-1]:
        raise spice.SimError(f"target {target / 1e9:.3f} GHz outside the fitted band "
                             f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return float(np.interp(target, freqs, volts))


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


# settling run

def settle(folder, band, code, table, vlock, bias, ratio, vdd):
    """Behavioural ring and divider, transistor detector, sampler, pump, filter and bias.

    The filter starts at the fitted lock voltage and the reference leads the divider by one
    prescaler period, so the run shows the loop pulling in a phase error.
    """
    prescaler_period = 2 / (ratio * F_REF)
    first_ref = T_REF - prescaler_period
    body = f"""
{ring_divider.subckt(table, ratio, vdd, phase_deg=180)}
Vdd vdd 0 {{vdd}}
{controls(band, code, ENABLE_NS + 0.3, vdd)}
Vref ref_src 0 pulse(0 {vdd} {first_ref:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})
{clock_driver("dref", "ref_src", "ref")}
xbias vdd 0 pd nbias pbias qs_bias
xpfd vdd 0 ref div up upb dn dnb qs_pfd
xsmp vdd 0 ref div early qs_sampler
xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset cp c1 qs_pump
xfil cp vctrl c1 0 qs_filter
xring vctrl div vdd 0 bring_div
{start_conditions("", vlock, bias, vdd)}
* chgtol well under the charge of one node, so the step control sees every edge; at the
* default 1e-14 C steps span whole edges and the detector's BSIM-CMG iterates run away to NaN
.options method=trap reltol=1e-4 chgtol=1e-15
.control
tran 5p {SETTLE_NS}n 0 50p uic
wrdata settle.txt v(ref) v(div) v(vctrl)
.endc
"""
    spice.run(body, folder, "settle", cells=SETTLE_CELLS)
    t, ref, _, div, _, vctrl = spice.read(Path(folder) / "settle.txt")
    level = vdd / 2
    ref_edges = waveform.crossings(t, ref, level)
    div_edges = waveform.crossings(t, div, level)
    phase = lm.phase_peak_to_peak(ref_edges, div_edges, T_REF)
    ppm = lm.frequency_error_ppm(div_edges, T_REF)
    _, errors = lm.phase_errors(ref_edges, div_edges, T_REF)
    return phase, ppm, float(vctrl[-1]), errors


# transistor run

def transistor_deck(band, code, vlock, bias, ratio, vdd, so_path, ref_edges, enable_ns, stop_ns,
                    name):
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
    return f"""
{core}
Vdd vdd 0 {{vdd}}
Vlogic vlogic 0 {{vdd}}
{controls(band, code, enable_ns, vdd)}
{reference}
{clock_driver("dref", "ref_src", "ref")}
xcore vdd 0 ref pd en preset t0 t1 t2 t3 t4 b0 b1 b2 k0 k1 k2 div early clk_out qs_core
Cload clk_out 0 20f
{cosim.netlist(so_path, "div", ["k0", "k1", "k2"], k_int, 0, 0, supply="vlogic", ground="0")}
{start_conditions("xcore.", vlock, bias, vdd, ("vdd", "vbench", "vlogic"))}
.options method=trap chgtol=1e-15
.control
tran 1p {stop_ns:.6g}n 0 3p uic
wrdata {name}.txt v(ref) v(div) v(xcore.osc) v(xcore.c1) v(xcore.cp) v(xcore.vctrl) i(Vdd)
.endc
"""


def transistor_run(folder, band, code, filters, vlock, bias, ratio, vdd, so_path):
    """Started in lock: reference aligned to the divider, then stepped by one prescaler period."""
    prescaler_period = 2 / (ratio * F_REF)
    spice.run(transistor_deck(band, code, vlock, bias, ratio, vdd, so_path, None, 1e6, FREE_NS,
                              "free"), folder, "free")
    t, _, _, div, *_ = spice.read(Path(folder) / "free.txt")
    free_edges = waveform.crossings(t, div, vdd / 2)
    if len(free_edges) < 3:
        raise spice.SimError("the free-running transistor loop gave fewer than three div edges")

    # The first reference edge meets the third divider edge, and every later one comes a
    # prescaler period early, so the divider is that much late from the second cycle on.
    align = free_edges[2]
    edges = [align] + [align + n * T_REF - prescaler_period for n in range(1, STEP_CYCLES + 1)]
    enable_ns = (align + 0.3e-9) * 1e9
    stop_ns = (edges[-1] + 0.5e-9) * 1e9
    spice.run(transistor_deck(band, code, vlock, bias, ratio, vdd, so_path, edges, enable_ns, stop_ns,
                              "step"), folder, "step")
    t, ref, _, div, _, osc, _, c1, _, cp, _, vctrl, _, supply = spice.read(
        Path(folder) / "step.txt")
    level = vdd / 2
    ref_edges = waveform.crossings(t, ref, level)
    div_edges = waveform.crossings(t, div, level)
    osc_edges = waveform.crossings(t, osc, level)

    judged_ref = ref_edges[1:JUDGED_CYCLES + 2]
    times, errors = lm.phase_errors(judged_ref, div_edges, T_REF)
    if len(times) != JUDGED_CYCLES + 1:
        raise spice.SimError(f"{len(times)} of {JUDGED_CYCLES + 1} judged reference edges have "
                             "a divider edge within half a period")
    charges = lm.cycle_charges(t, times, [(filters["c1_f"], c1), (filters["c2_f"], cp),
                                          (filters["c3_f"], vctrl)])
    wrong = lm.wrong_corrections(errors[:-1], charges)
    judged_div = div_edges[div_edges > judged_ref[0] - T_REF / 2][:JUDGED_CYCLES + 1]
    if len(judged_div) != JUDGED_CYCLES + 1:
        raise spice.SimError(f"{len(judged_div)} divider edges in the judged cycles")
    count, counts = lm.count_errors(osc_edges, judged_div, ratio)
    power = lm.average_power(t, supply, vdd, ref_edges[1], ref_edges[-1])
    _, all_errors = lm.phase_errors(ref_edges[1:], div_edges, T_REF)
    return count, counts, wrong, power, all_errors


def main():
    started = spice.cpu_seconds()
    entry = spice.corner()
    vdd = entry["vdd"]
    ratio = int(os.environ.get("QS_RATIO", "24"))
    target = ratio * F_REF
    folder = spice.workdir(f"loop/{entry['name']}")

    band = choose_band(folder, target)
    table = ring_frequencies(folder, band, np.linspace(0.10, 0.60, 6), "fit")
    vlock = lock_voltage(table, target)
    bias = bias_point(folder)
    print(f"band = {band}")
    print(f"fit_vlock_v = {vlock:.4f}")
    print(f"cpu_fit_s = {spice.cpu_seconds() - started:.0f}")

    trim_started = spice.cpu_seconds()
    filters = blocks.filter_values(spice.netlist(["qs_filter"]), entry)
    currents = {mode: blocks.pump_sweep(folder, mode, vdd) for mode in ("up", "dn")}
    code, widths = trim_code(table, blocks.pump_grid(), currents["up"], currents["dn"], filters,
                             ratio)
    print(f"trim_code = {code}")
    print(f"trim_bandwidth_mhz = {widths[code] / 1e6:.3f}")
    print(f"cpu_trim_s = {spice.cpu_seconds() - trim_started:.0f}")

    settle_started = spice.cpu_seconds()
    phase, ppm, vctrl_end, settle_errors = settle(folder, band, code, table, vlock, bias, ratio,
                                                  vdd)
    print("run of phase_pp_ps and freq_error_ppm: settling run, behavioural ring and divider "
          "fitted at this corner, transistor bias, detector, sampler, pump and filter, schematic")
    print(f"phase_pp_ps = {phase * 1e12:.3f}")
    print(f"freq_error_ppm = {ppm:.2f}")
    print(f"settle_vctrl_v = {vctrl_end:.4f}")
    print("settle errors in ps, every tenth cycle: "
          + " ".join(f"{e * 1e12:.1f}" for e in settle_errors[::10]))
    print(f"cpu_settle_s = {spice.cpu_seconds() - settle_started:.0f}")

    step_started = spice.cpu_seconds()
    so_path = cosim.build(Path(folder) / "cosim")
    count, counts, wrong, power, step_errors = transistor_run(
        folder, band, code, filters, vctrl_end, bias, ratio, vdd, so_path)
    print("run of count_errors, wrong_corrections and power_mw: transistor loop started in "
          "lock with a one-prescaler-period step, modulator in d_cosim, schematic")
    print(f"count_errors = {count}")
    print(f"wrong_corrections = {wrong}")
    print(f"power_mw = {power * 1e3:.3f}")
    print("step errors in ps: " + " ".join(f"{e * 1e12:.1f}" for e in step_errors))
    print("step counts: " + " ".join(str(c) for c in counts))
    print(f"cpu_step_s = {spice.cpu_seconds() - step_started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError, cosim.BuildError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
