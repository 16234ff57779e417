#!/usr/bin/env python3
"""Loop bench: a settling run on a fitted behavioural ring and divider, then a transistor run."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "behavioural"))
sys.path.insert(0, str(HERE.parent))

import cosim  # noqa: E402
import loopmeasure as lm  # noqa: E402
import ring_divider  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
WINDOW = (0.20, 0.50)
TRIM_CODE = int(os.environ.get("QS_TRIM", "6"))
FILTER = {"c1": 180e-12, "c2": 3.7e-12, "c3": 1.4e-12}
SETTLE_NS = 3000
PRESET_NS = 200
STEP_CYCLES = 60
JUDGED_CYCLES = 10


def cpu_seconds():
    """CPU time of this script and the simulators it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
    """Two bench inverters between a clock source and the block, so its edges are real."""
    geometry = "asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7"
    return f"""\
V{name} vbench 0 {{vdd}}
R{name} {source} {name}_a 200
N{name}p1 {name}_b {name}_a vbench vbench pmos_rvt l=20n nfin=2 {geometry}
N{name}n1 {name}_b {name}_a 0 0 nmos_rvt l=20n nfin=2 {geometry}
N{name}p2 {out} {name}_b vbench vbench pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
N{name}n2 {out} {name}_b 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7
"""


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
Rc vc_src vctrl 2.4k
Cc vctrl 0 1.4p
xbias vdd 0 pd nbias pbias qs_bias
xvco vdd 0 vctrl b0 b1 b2 nbias osc qs_vco
xbuf vdd 0 osc clk_out qs_buffer
Cload clk_out 0 20f
xps vdd 0 osc psq psqb qs_prescaler
.ic v(osc)=0
.options method=trap
.control
set wr_singlescale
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
    spice.run(body, folder, f"ring_{name}")
    result = []
    for index, volts in enumerate(voltages):
        t, v = spice.read(Path(folder) / f"ring_{name}_{index}.txt")
        result.append((volts, waveform.frequency(t, v, spice.corner()["vdd"] / 2, 1.5e-9)))
    return result


def choose_band(folder, target):
    """Band whose mid-window frequency is nearest the target, as band search keeps it."""
    middle = sum(WINDOW) / 2
    best = None
    for band in range(8):
        (_, freq), = ring_frequencies(folder, band, [middle], f"band{band}")
        print(f"band{band}_mid_ghz = {freq / 1e9:.4f}")
        if best is None or abs(freq - target) < abs(best[1] - target):
            best = (band, freq)
    return best[0]


def lock_voltage(table, target):
    volts, freqs = zip(*sorted(table))
    freqs = np.array(freqs)
    if np.any(np.diff(freqs) <= 0):
        raise spice.SimError("tuning curve is not monotonic")
    if not freqs[0] <= target <= freqs[-1]:
        raise spice.SimError(f"target {target / 1e9:.3f} GHz outside the fitted band "
                             f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return float(np.interp(target, freqs, volts))


# shared loop pieces

def core_controls(band, preset_off_ns, enable_ns, vdd):
    levels = dict(zip([f"t{i}" for i in range(5)], bits(TRIM_CODE, 5)))
    levels.update(dict(zip(["b0", "b1", "b2"], bits(band, 3))))
    levels["pd"] = 0
    lines = [logic_sources(levels)]
    edge = 20e-12
    lines.append(f"Vpreset preset_src 0 pwl(0 {vdd} {preset_off_ns}n {vdd} "
                 f"{preset_off_ns * 1e-9 + edge:.6e} 0)")
    lines.append("Rpreset preset_src preset 1k")
    lines.append(f"Ven en_src 0 pwl(0 0 {enable_ns}n 0 {enable_ns * 1e-9 + edge:.6e} {vdd})")
    lines.append("Ren en_src en 1k")
    return "\n".join(lines)


# settling run

def settle(folder, band, table, target, ratio, vdd, divider_delay):
    """Behavioural ring and divider, transistor detector, sampler, pump, filter and bias."""
    first_ref = (PRESET_NS + 10) * 1e-9
    behavioural = ring_divider.subckt(table, target, ratio, delay=divider_delay, phase=1.0)
    body = f"""
{behavioural}
Vdd vdd 0 {{vdd}}
{core_controls(band, PRESET_NS, PRESET_NS, vdd)}
Vref ref_src 0 pulse(0 {vdd} {first_ref:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})
{clock_driver("dref", "ref_src", "ref")}
xbias vdd 0 pd nbias pbias qs_bias
xpfd vdd 0 ref div up upb dn dnb qs_pfd
xsmp vdd 0 ref div early qs_sampler
xpump vdd 0 up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset cp c1 qs_pump
xfil cp vctrl c1 0 qs_filter
xring vctrl div vdd 0 bring_div
.options method=trap reltol=1e-4
.control
tran 5p {SETTLE_NS}n 0 20p
wrdata settle.txt v(ref) v(div) v(vctrl) v(c1)
.endc
"""
    spice.run(body, folder, "settle", cells=["qs_bias", "qs_pfd", "qs_sampler", "qs_pump",
                                             "qs_filter"])
    t, ref, _, div, _, vctrl, _, c1 = spice.read(Path(folder) / "settle.txt")
    level = vdd / 2
    ref_edges = waveform.crossings(t, ref, level)
    div_edges = waveform.crossings(t, div, level)
    div_edges = div_edges[div_edges > first_ref - T_REF / 2]
    phase = lm.phase_peak_to_peak(ref_edges, div_edges, T_REF)
    ppm = lm.frequency_error_ppm(div_edges, T_REF)
    return phase, ppm, float(vctrl[-1]), float(c1[-1])


# transistor run

def core_netlist():
    return (HERE.parent / "circuits" / "qs_core.sp").read_text() + "\n" + \
        (HERE.parent / "circuits" / "qs_divider.sp").read_text()


def transistor_deck(band, vlock, ratio, vdd, so_path, ref_edges, enable_ns, stop_ns, name):
    k_int = (ratio - 16) // 2
    if ref_edges is None:
        reference = "Vref ref_src 0 0"
    else:
        points = ["0 0"]
        for edge in ref_edges:
            points.append(f"{edge:.6e} 0 {edge + 20e-12:.6e} {vdd} "
                          f"{edge + T_REF / 2:.6e} {vdd} {edge + T_REF / 2 + 20e-12:.6e} 0")
        reference = "Vref ref_src 0 pwl(" + " ".join(points) + ")"
    return f"""
{core_netlist()}
Vdd vdd 0 {{vdd}}
Vlogic vlogic 0 {{vdd}}
{core_controls(band, 0, enable_ns, vdd)}
{reference}
{clock_driver("dref", "ref_src", "ref")}
xcore vdd 0 ref pd en preset t0 t1 t2 t3 t4 b0 b1 b2 k0 k1 k2 div early clk_out qs_core
Cload clk_out 0 20f
{cosim.netlist(so_path, "div", ["k0", "k1", "k2"], k_int, 0, 0, supply="vlogic", ground="0")}
.ic v(xcore.c1)={vlock:.5f} v(xcore.cp)={vlock:.5f} v(xcore.vctrl)={vlock:.5f} v(xcore.osc)=0
.options method=trap
.control
tran 1p {stop_ns}n 0 3p
wrdata {name}.txt v(ref) v(div) v(xcore.osc) v(xcore.c1) v(xcore.cp) v(xcore.vctrl) i(Vdd)
.endc
"""


def transistor_run(folder, band, vlock, ratio, vdd, so_path):
    """Started in lock: reference aligned to the divider, then stepped by one prescaler period."""
    prescaler_period = 2 / (ratio * F_REF)
    free_ns = 14
    spice.run(transistor_deck(band, vlock, ratio, vdd, so_path, None, 1e6, free_ns, "free"),
              folder, "free")
    t, _, _, div, *_ = spice.read(Path(folder) / "free.txt")
    free_edges = waveform.crossings(t, div, vdd / 2)
    if len(free_edges) < 3:
        raise spice.SimError("the free-running transistor loop gave fewer than three div edges")
    align = free_edges[2]
    # The first reference edge meets a divider edge; the rest come one prescaler period early,
    # so the divider is late by that much from the second cycle on.
    edges = [align] + [align + n * T_REF - prescaler_period for n in range(1, STEP_CYCLES + 1)]
    enable_ns = (align + 0.3e-9) * 1e9
    stop_ns = (edges[-1] + 0.5e-9) * 1e9
    spice.run(transistor_deck(band, vlock, ratio, vdd, so_path, edges, enable_ns, stop_ns,
                              "step"), folder, "step")
    t, ref, _, div, _, osc, _, c1, _, cp, _, vctrl, _, supply = spice.read(
        Path(folder) / "step.txt")
    level = vdd / 2
    ref_edges = waveform.crossings(t, ref, level)
    div_edges = waveform.crossings(t, div, level)
    osc_edges = waveform.crossings(t, osc, level)

    judged_ref = ref_edges[1:JUDGED_CYCLES + 2]
    times, errors = lm.phase_errors(judged_ref, div_edges, T_REF)
    charges = lm.cycle_charges(t, times, [
        (FILTER["c1"] * spice.corner()["cscale"], c1),
        (FILTER["c2"] * spice.corner()["cscale"], cp),
        (FILTER["c3"] * spice.corner()["cscale"], vctrl)])
    wrong = lm.wrong_corrections(errors[:-1], charges)
    judged_div = div_edges[(div_edges > judged_ref[0] - T_REF / 2)][:JUDGED_CYCLES + 1]
    count, counts = lm.count_errors(osc_edges, judged_div, ratio)
    power = lm.average_power(t, supply, vdd, ref_edges[1], ref_edges[-1])
    _, all_errors = lm.phase_errors(ref_edges[1:], div_edges, T_REF)
    return count, counts, wrong, errors, power, all_errors


def main():
    started = cpu_seconds()
    entry = spice.corner()
    vdd = entry["vdd"]
    ratio = int(os.environ.get("QS_RATIO", "24"))
    target = ratio * F_REF
    folder = spice.workdir(f"loop/{entry['name']}")

    band = choose_band(folder, target)
    voltages = np.linspace(0.10, 0.60, 11)
    table = ring_frequencies(folder, band, voltages, "fit")
    vlock = lock_voltage(table, target)
    print(f"band = {band}")
    print(f"fit_vlock_v = {vlock:.4f}")
    print(f"cpu_fit_s = {cpu_seconds() - started:.0f}")

    settle_started = cpu_seconds()
    phase, ppm, vctrl_end, c1_end = settle(folder, band, table, target, ratio, vdd, 0.0)
    print("run of phase_pp_ps and freq_error_ppm: settling run, behavioural ring and divider "
          "fitted at this corner, transistor bias, detector, sampler, pump and filter (schematic)")
    print(f"phase_pp_ps = {phase * 1e12:.3f}")
    print(f"freq_error_ppm = {ppm:.2f}")
    print(f"settle_vctrl_v = {vctrl_end:.4f}")
    print(f"cpu_settle_s = {cpu_seconds() - settle_started:.0f}")

    step_started = cpu_seconds()
    so_path = cosim.build(Path(folder) / "cosim")
    count, counts, wrong, errors, power, all_errors = transistor_run(
        folder, band, vctrl_end, ratio, vdd, so_path)
    print("run of count_errors, wrong_corrections and power_mw: transistor loop started in "
          "lock with a one-prescaler-period step, modulator in d_cosim (schematic)")
    print(f"count_errors = {count}")
    print(f"wrong_corrections = {wrong}")
    print(f"power_mw = {power * 1e3:.3f}")
    print("step_errors_ps " + " ".join(f"{e * 1e12:.1f}" for e in all_errors))
    print("step_counts " + " ".join(str(c) for c in counts))
    print(f"cpu_step_s = {cpu_seconds() - step_started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
