"""The ring at fixed control voltages: band search, tuning curve and lock voltage, shared by
the loop, spur and divider benches."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402
import vco  # noqa: E402
import waveform  # noqa: E402

WINDOW = (0.20, 0.50)
CELLS = ["qs_bias", "qs_ringbias", "qs_vco", "qs_buffer", "qs_prescaler"]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def logic_sources(levels, prefix="l"):
    """Static logic levels, each through the 1 kohm output of a logic cell."""
    lines = []
    for net, level in levels.items():
        lines.append(f"V{prefix}{net} {net}_src 0 {{{level}*vdd}}")
        lines.append(f"R{prefix}{net} {net}_src {net} 1k")
    return "\n".join(lines)


def bias_point(folder):
    """nbias, pbias, rbias and the ring bias's diode with preset high, from the vco bench's
    start-up transient at this corner."""
    return vco.bias_line(Path(folder) / "bias_line")["start"]


def hold_bias(circuit, start):
    """The circuit with its bias lines held at start while ngspice finds the operating point.

    At ff and -40 C Newton, gmin and source stepping missed the stacked bias core's operating
    point at some control voltages (NaN on every node, a singular matrix at a core device's
    internal node), with or without a .nodeset of these nodes and with a shunt: one to five
    of six points of bands 4, 6 and 7 in schematic sweeps on the circuits of 706fadc. Held by
    .ic the core solves at once, and the lines are free from the first time step on. With the
    arrays drawn as one instance (7cca71d) those sweeps also converge without the hold, and
    both ways give the same frequencies within 10 ppm."""
    if circuit.count(".ic v(osc)=0\n") != 1:
        raise ValueError("the ring circuit has no single .ic v(osc)=0 line")
    values = " ".join(f"v({node})={value:.6f}" for node, value in start.items())
    return circuit.replace(".ic v(osc)=0\n", f".ic v(osc)=0 {values}\n")


def ring_deck(band, voltages, name, start):
    """Transistor ring at fixed vctrl points, loaded by buffer and prescaler."""
    levels = dict(zip(["b0", "b1", "b2"], bits(band, 3)))
    levels["pd"] = 0
    levels["preset"] = 1
    points = " ".join(f"{v:.4f}" for v in voltages)
    circuit = f"""
Vdd vdd 0 {{vdd}}
{logic_sources(levels)}
.param vc=0.35
Vc vc_src 0 {{vc}}
Rc vc_src vctrl 1.0k
Cc vctrl 0 2.4p
xbias vdd 0 pd nbias pbias qs_bias
xrb vdd 0 pd preset pbias rbias qs_ringbias
xvco vdd 0 vctrl b0 b1 b2 rbias osc qs_vco
xbuf vdd 0 osc clk_out qs_buffer
Cload clk_out 0 20f
xps vdd 0 osc psq psqb qs_prescaler
.ic v(osc)=0
.options method=trap
"""
    return hold_bias(circuit, start) + f"""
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


def ring_frequencies(folder, band, voltages, name, start=None):
    """Frequency of the transistor ring at fixed vctrl points, with the bias lines of start
    (bias_point's when not given) held through the operating point."""
    if start is None:
        start = bias_point(folder)
    try:
        spice.run(ring_deck(band, voltages, name, start), folder, f"ring_{name}", cells=CELLS)
    except spice.SimError:
        print(f"ring sweep {name}: no operating point, each point on its own", flush=True)
        freqs = points_one_by_one(Path(folder) / f"ring_{name}_points", band, voltages)
        return list(zip((float(v) for v in voltages), freqs))
    level = spice.corner()["vdd"] / 2
    result = []
    for index, volts in enumerate(voltages):
        t, v = spice.read(Path(folder) / f"ring_{name}_{index}.txt")
        result.append((float(volts), waveform.frequency(t, v, level, 1.5e-9)))
    return result


def points_one_by_one(folder, band, voltages):
    """The vco bench's single-point runs, for a sweep whose operating point did not converge.

    Each point tries the operating point with and without a first guess and with a shunt, and
    at last runs from the bias lines of a start-up transient as initial conditions."""
    folder = Path(folder)
    own = lambda: vco.bias_line(folder / "bias")["start"]  # noqa: E731
    return [float(vco.single_point(folder, band, float(volts), f"point{index}", own=own))
            for index, volts in enumerate(voltages)]


def band_search(frequency, target):
    """Binary search from the middle code on each band's mid-window frequency (frequency(band)),
    keeping the visited band nearest the target, as the start-up logic does for an integer
    target (whose trim point is the target itself)."""
    visited = {}
    low, high = 0, 7
    while low <= high:
        band = (low + high + 1) // 2
        visited[band] = frequency(band)
        print(f"band{band}_mid_ghz = {visited[band] / 1e9:.4f}")
        if visited[band] < target:
            low = band + 1
        else:
            high = band - 1
    return min(visited, key=lambda band: abs(visited[band] - target))


def choose_band(folder, target):
    """The band that band search keeps, each band's sweep holding the bias lines of one
    start-up run."""
    middle = sum(WINDOW) / 2
    start = bias_point(folder)

    def frequency(band):
        (_, freq), = ring_frequencies(folder, band, [middle], f"band{band}", start)
        return freq
    return band_search(frequency, target)


def lock_voltage(table, target):
    volts, freqs = zip(*sorted(table))
    freqs = np.array(freqs)
    if np.any(np.diff(freqs) <= 0):
        raise spice.SimError("tuning curve is not monotonic")
    if not freqs[0] <= target <= freqs[-1]:
        raise spice.SimError(f"target {target / 1e9:.3f} GHz outside the fitted band "
                             f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return float(np.interp(target, freqs, volts))
