#!/usr/bin/env python3
"""Noise density on the ring's bias line in normal operation."""

import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spice  # noqa: E402
import vco  # noqa: E402

CELLS = ["qs_bias", "qs_ringbias", "qs_vco"]
START = 1e3
STOP = 1e9
PER_DECADE = 10
REPORT = (100e3, 1e6, 5e6)
# below this the bias core sits in its zero-current state
LEAST_RBIAS = 0.1
SHUNT = " rshunt=1e12"


def deck(vdd, load, start=None, name="rbias_noise", options=""):
    """Bias core and ring bias line with pd and preset low, loaded by the fixed share devices."""
    guess = ""
    if start:
        guess = ".nodeset " + " ".join(f"v({node})={value:.5f}" for node, value in start.items())
    return f"""
* The supply's 0 V source is the input that .noise asks for. Only onoise is read.
Vsupply supply 0 {{vdd}}
Vinput vdd supply dc 0 ac 1
Vpd pd 0 0
Vpreset preset 0 0
xbias vdd 0 pd nbias pbias qs_bias
xrb vdd 0 pd preset pbias rbias qs_ringbias

* the ring's fixed share devices, drains near their operating point
Vload load 0 {vco.LOAD_VOLTS}
{load}
{guess}

* KLU gives wrong .noise results, so the default sparse solver is named here
.options sparse{options}
.control
op
let level = v(rbias)
let core = v(nbias)
echo noise_op $&level $&core
noise v(rbias) Vinput dec {PER_DECADE} {START:.0e} {STOP:.0e}
setplot noise1
set wr_singlescale
wrdata {name}.txt onoise_spectrum
.endc
"""


def operating_point(log):
    """rbias and nbias of the noise run's operating point, from its log."""
    # ngspice's last resort is a 300 ns pseudo-transient, far shorter than the filter's time
    # constant, so it leaves rbias wherever the ramp got to and is not an operating point.
    if re.search(r"transient op started", log, re.IGNORECASE):
        raise spice.SimError("the noise run's operating point came from the pseudo-transient")
    found = re.findall(r"^noise_op\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimError(f"{len(found)} operating point lines in the noise log")
    try:
        rbias, nbias = (float(value) for value in found[0])
    except ValueError:
        raise spice.SimError(f"unreadable operating point: {found[0]}") from None
    if not (math.isfinite(rbias) and math.isfinite(nbias)):
        raise spice.SimError("non-finite operating point")
    if rbias < LEAST_RBIAS or nbias < LEAST_RBIAS:
        raise spice.SimError(f"bias core off in the noise run (rbias {rbias:.4f} V, "
                             f"nbias {nbias:.4f} V)")
    return rbias, nbias


def read_spectrum(path, start=START, stop=STOP, per_decade=PER_DECADE):
    """One-sided V^2/Hz from a wrdata file of onoise_spectrum (V/rtHz against frequency)."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimError(f"missing or empty {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimError(f"unreadable {path}: {error}") from None
    if data.shape[1] != 2:
        raise spice.SimError(f"{path} has {data.shape[1]} columns, not frequency and noise")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise spice.SimError(f"non-finite values in {path}")
    if np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise spice.SimError(f"{path}: frequency must rise and noise be positive")
    count = round(math.log10(stop / start) * per_decade) + 1
    if len(freq) != count or not (math.isclose(freq[0], start, rel_tol=1e-6)
                                  and math.isclose(freq[-1], stop, rel_tol=1e-6)):
        raise spice.SimError(f"{path}: {len(freq)} points from {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                             f"not {count} from {start:.3g} to {stop:.3g} Hz")
    return {"f_hz": [float(x) for x in freq], "rbias_v2_hz": [float(x) ** 2 for x in density]}


def density_at(spectrum, freq):
    """V/rtHz at one frequency, interpolated in log-log between the points either side."""
    f = np.asarray(spectrum["f_hz"], dtype=float)
    power = np.asarray(spectrum["rbias_v2_hz"], dtype=float)
    if f.shape != power.shape or len(f) < 2:
        raise ValueError("the spectrum needs two points or more, each with a frequency")
    if not f[0] <= freq <= f[-1]:
        raise ValueError(f"{freq:.3g} Hz lies outside the spectrum")
    return float(math.sqrt(math.exp(np.interp(math.log(freq), np.log(f), np.log(power)))))


def label(freq):
    """A frequency as a figure's name takes it (100khz, 5mhz)."""
    if freq >= 1e6 and freq % 1e6 == 0:
        return f"{freq / 1e6:.0f}mhz"
    if freq >= 1e3 and freq % 1e3 == 0:
        return f"{freq / 1e3:.0f}khz"
    raise ValueError(f"{freq} Hz has no figure name")


def solve(folder, text=None, start=None):
    """The noise spectrum and the log of the first deck whose operating point holds.

    Newton misses the operating point on some corners and seeds, and the guess that finds it
    differs (none with mismatch at ss and -40 C, the start-up levels at ff for some sizes of
    the line), so the deck runs plain, then with the start-up transient's levels as .nodeset,
    then with those and a 1 Tohm shunt in place of the usual 10 Gohm."""
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    load = vco.fixed_share_load(spice.netlist(CELLS) if text is None else text)
    attempts = [("rbias_noise", False, ""), ("rbias_noise_start", True, ""),
                ("rbias_noise_shunt", True, SHUNT)]
    for index, (name, guided, options) in enumerate(attempts):
        if guided and start is None:
            start = vco.bias_line(folder / "bias_line", text)["start"]
        body = deck(vdd, load, start if guided else None, name, options)
        try:
            if text is None:
                log = spice.run(body, folder, name, cells=CELLS)
            else:
                log = spice.run(text + body, folder, name, include_cells=False)
            operating_point(log)
        except spice.SimError:
            if index + 1 == len(attempts):
                raise
            continue
        return read_spectrum(folder / f"{name}.txt"), log


def noise(folder, text=None, start=None):
    """Output noise on rbias from 1 kHz to 1 GHz with pd and preset low.

    Returns {"f_hz": [...], "rbias_v2_hz": [...]}, one-sided V^2/Hz. text replaces the cells
    of the deck, and start maps nodes to a .nodeset guess (by default the levels of the vco
    bench's start-up transient, run when a guess is needed)."""
    return solve(folder, text, start)[0]


def main():
    started = spice.cpu_seconds()
    folder = spice.workdir("bias_noise")
    try:
        spectrum, log = solve(folder)
        rbias, _ = operating_point(log)
        print(f"rbias_op_v = {rbias:.5f}")
        for freq in REPORT:
            print(f"rbias_noise_{label(freq)}_nv_rthz = {density_at(spectrum, freq) * 1e9:.3f}")
    except (spice.SimError, ValueError) as error:
        print(f"bias noise failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
