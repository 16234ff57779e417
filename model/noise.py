"""Phase noise of the locked loop by source, and the jitter integrated from it.

Every spectrum here is one-sided. Output phase is in radians of the output, S_phi in rad^2/Hz,
and the single-sideband figure is L = S_phi / 2 for small angles. Each source enters where it
lives in the loop, and the loop gain G(s) of model.smallsignal carries it to the output.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from model import smallsignal

F_LOW_HZ = 10e3
F_HIGH_HZ = 100e6
REFERENCE_FLOOR_DBC_HZ = -150.0

# where a source enters
REFERENCE = "reference"      # rad^2/Hz of reference phase
EDGE = "edge"                # s^2/Hz of white time noise on the detector's inputs
CURRENT = "current"          # A^2/Hz into the filter's input node
VCTRL = "vctrl"              # V^2/Hz on vctrl with the loop open
OSCILLATOR = "oscillator"    # rad^2/Hz of the free-running ring's own phase
KINDS = (REFERENCE, EDGE, CURRENT, VCTRL, OSCILLATOR)


@dataclass(frozen=True)
class Source:
    name: str
    share: str
    kind: str
    f_hz: tuple
    psd: tuple

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"source {self.name}: unknown kind {self.kind!r}")
        f = np.asarray(self.f_hz, dtype=float)
        psd = np.asarray(self.psd, dtype=float)
        if f.ndim != 1 or f.shape != psd.shape or len(f) < 2:
            raise ValueError(f"source {self.name}: frequency and density lists must match")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
            raise ValueError(f"source {self.name}: non-finite values")
        if np.any(np.diff(f) <= 0) or f[0] <= 0:
            raise ValueError(f"source {self.name}: frequencies must rise from above zero")
        if np.any(psd < 0):
            raise ValueError(f"source {self.name}: negative density")

    def at(self, f_hz):
        """Density at f_hz, interpolated in log-log (linearly where a density is zero)."""
        f = np.asarray(self.f_hz, dtype=float)
        psd = np.asarray(self.psd, dtype=float)
        target = np.asarray(f_hz, dtype=float)
        if target.min() < f[0] * (1 - 1e-9) or target.max() > f[-1] * (1 + 1e-9):
            raise ValueError(f"source {self.name} covers {f[0]:.3g} to {f[-1]:.3g} Hz, "
                             f"not {target.min():.3g} to {target.max():.3g} Hz")
        if np.all(psd > 0):
            return np.exp(np.interp(np.log(target), np.log(f), np.log(psd)))
        return np.interp(target, f, psd)


def white(name, share, kind, density, f_low=1e3, f_high=1e9):
    return Source(name, share, kind, (f_low, f_high), (density, density))


def reference_source(ssb_dbc_hz=REFERENCE_FLOOR_DBC_HZ):
    """The reference as a flat single-sideband floor."""
    return white("reference", "reference", REFERENCE, 2 * 10 ** (ssb_dbc_hz / 10))


def edge_source(name, share, sigma_s, f_ref_hz):
    """A white edge jitter of sigma_s rms, sampled once a reference cycle: 2 sigma^2 / f_ref."""
    if not sigma_s >= 0 or not f_ref_hz > 0:
        raise ValueError(f"edge source {name}: bad sigma {sigma_s} or rate {f_ref_hz}")
    return white(name, share, EDGE, 2 * sigma_s ** 2 / f_ref_hz)


# transfer to the output

def transfer(gain: smallsignal.LoopGain, kind, f_hz, f_ref_hz):
    """|output phase / source|^2 at f_hz, for a source of the given kind."""
    f = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f
    g = gain(s)
    error = 1.0 / (1.0 + g)
    closed = g * error
    f_out = gain.ratio * f_ref_hz
    if kind == REFERENCE:
        return np.abs(gain.ratio * closed) ** 2
    if kind == EDGE:
        return np.abs(2 * np.pi * f_out * closed) ** 2
    if kind == OSCILLATOR:
        return np.abs(error) ** 2
    oscillator = 2 * np.pi * gain.kvco_hz_per_v / s
    if kind == VCTRL:
        return np.abs(oscillator * error) ** 2
    if kind == CURRENT:
        z = smallsignal.transimpedance(s, gain.r1_ohm, gain.c1_f, gain.c2_f, gain.r3_ohm,
                                       gain.c3_f)
        return np.abs(oscillator * z * error) ** 2
    raise ValueError(f"unknown kind {kind!r}")


def output_psd(gain, source: Source, f_hz, f_ref_hz):
    return source.at(f_hz) * transfer(gain, source.kind, f_hz, f_ref_hz)


# integration

def grid(f_low=F_LOW_HZ, f_high=F_HIGH_HZ, per_decade=200):
    if not 0 < f_low < f_high:
        raise ValueError(f"integration limits must rise from above zero: {f_low}, {f_high}")
    count = int(math.ceil(math.log10(f_high / f_low) * per_decade)) + 1
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def phase_variance(f_hz, s_phi, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    """Integral of a one-sided S_phi over [f_low, f_high], trapezoids in log-log."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if not f_low < f_high:
        raise ValueError(f"integration limits must rise: {f_low}, {f_high}")
    if f.shape != s.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("phase spectrum needs rising frequencies and a density each")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise ValueError("phase spectrum has negative or non-finite values")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"phase spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not "
                         f"{f_low:.3g} to {f_high:.3g} Hz")
    inside = (f >= f_low * (1 - 1e-12)) & (f <= f_high * (1 + 1e-12))
    return power_law_integral(f[inside], s[inside])


def power_law_integral(f_hz, psd):
    """Integral of a spectrum over its own points, exact for a power law between neighbours
    (trapezoids where a density is zero)."""
    f = np.asarray(f_hz, dtype=float)
    y = np.asarray(psd, dtype=float)
    if f.shape != y.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("a spectrum needs two or more rising frequencies, a density each")
    total = 0.0
    for f0, f1, y0, y1 in zip(f[:-1], f[1:], y[:-1], y[1:]):
        if y0 > 0 and y1 > 0 and y0 != y1:
            slope = math.log(y1 / y0) / math.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += y0 * f0 * math.log(f1 / f0)
            else:
                total += y0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
        else:
            total += 0.5 * (y0 + y1) * (f1 - f0)
    return total


def jitter_s(f_hz, s_phi, f_out_hz, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    """rms jitter of the output: sqrt(integral of S_phi) / (2 pi f_out)."""
    if not f_out_hz > 0:
        raise ValueError(f"output frequency must be positive, got {f_out_hz}")
    return math.sqrt(phase_variance(f_hz, s_phi, f_low, f_high)) / (2 * math.pi * f_out_hz)


def ssb_dbc_hz(s_phi):
    """Single-sideband phase noise of a one-sided S_phi."""
    s = np.asarray(s_phi, dtype=float)
    return 10 * np.log10(np.maximum(s, 1e-300) / 2)


def phase_psd(ssb):
    """One-sided S_phi of a single-sideband figure in dBc/Hz."""
    return 2 * 10 ** (np.asarray(ssb, dtype=float) / 10)


# budget

@dataclass(frozen=True)
class Budget:
    f_hz: np.ndarray
    by_source: dict
    jitter_by_source_s: dict
    jitter_by_share_s: dict
    total_s: float


def budget(gain, sources, f_ref_hz, f_low=F_LOW_HZ, f_high=F_HIGH_HZ, extra=None):
    """Output phase noise of each source and its integrated jitter, by source and by share.

    extra maps names to (share, jitter_s, f_hz, S_phi) of a part already at the output and
    already integrated (its spectrum may be None), such as the modulator's quantization from the
    time-domain model, whose lines a log grid would miss."""
    f = grid(f_low, f_high)
    f_out = gain.ratio * f_ref_hz
    by_source, jitter, shares = {}, {}, {}
    names = set()
    for source in sources:
        if source.name in names:
            raise ValueError(f"source {source.name} given twice")
        names.add(source.name)
        s = output_psd(gain, source, f, f_ref_hz)
        by_source[source.name] = s
        jitter[source.name] = jitter_s(f, s, f_out, f_low, f_high)
        shares[source.share] = shares.get(source.share, 0.0) + jitter[source.name] ** 2
    for name, (share, value, f_extra, s_extra) in (extra or {}).items():
        if name in names:
            raise ValueError(f"source {name} given twice")
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name}: jitter must be a finite figure, got {value}")
        names.add(name)
        if f_extra is not None:
            by_source[name] = np.interp(f, np.asarray(f_extra, dtype=float),
                                        np.asarray(s_extra, dtype=float))
        jitter[name] = value
        shares[share] = shares.get(share, 0.0) + value ** 2
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return Budget(f, by_source, jitter, {k: math.sqrt(v) for k, v in shares.items()}, total)
