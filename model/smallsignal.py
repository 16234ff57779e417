"""Small-signal loop: operating point, open-loop gain, closed-loop bandwidth and phase margin."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from model.blocks import CODES

F_MIN_HZ = 1e3
F_MAX_HZ = 1e10
POINTS_PER_DECADE = 200


@dataclass(frozen=True)
class OperatingPoint:
    vlock_v: float
    kvco_hz_per_v: float
    icp_a: float
    ratio: float


def operating_point(blocks, band, trim, ratio, ring_scale=1.0):
    """Lock voltage (band curve at ratio x fref), oscillator gain there and mean pump current."""
    curve = blocks.band_curve(band)
    vlock = curve.voltage(ratio * blocks.fref_hz / ring_scale)
    kvco = ring_scale * curve.slope(vlock)
    if kvco <= 0:
        raise ValueError(f"band {band} has no positive gain at {vlock:.4g} V")
    icp = 0.5 * (blocks.up_current(trim, vlock) + blocks.dn_current(trim, vlock))
    if icp <= 0:
        raise ValueError(f"no pump current at code {trim} and {vlock:.4g} V")
    return OperatingPoint(vlock, kvco, icp, float(ratio))


def transimpedance(s, r1, c1, c2, r3=0.0, c3=0.0):
    """vctrl per amp into the filter's input node (C2 there, R1 to C1, R3 to vctrl with C3)."""
    s = np.asarray(s, dtype=complex)
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1.0 / (admittance * (1 + s * r3 * c3))


@dataclass(frozen=True)
class LoopGain:
    """G(s) = Icp Kvco Z(s) exp(-s delay) / (N s), Kvco in Hz/V and phase in the same unit
    on both sides of the divider."""

    icp_a: float
    kvco_hz_per_v: float
    ratio: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float = 0.0
    c3_f: float = 0.0
    delay_s: float = 0.0

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        z = transimpedance(s, self.r1_ohm, self.c1_f, self.c2_f, self.r3_ohm, self.c3_f)
        return self.icp_a * self.kvco_hz_per_v * z * np.exp(-s * self.delay_s) / (self.ratio * s)

    def scaled(self, factor):
        """The same loop with its gain multiplied by factor."""
        return replace(self, icp_a=self.icp_a * factor)

    def rational(self):
        """Numerator and denominator of G in powers of s (highest first), with the delay as
        its second-order Pade approximant."""
        r1c1, r3c3 = self.r1_ohm * self.c1_f, self.r3_ohm * self.c3_f
        zero = np.array([r1c1, 1.0])
        bracket = np.polyadd(self.c2_f * np.polymul(zero, [r3c3, 1.0]),
                             np.polyadd(self.c1_f * np.array([r3c3, 1.0]), self.c3_f * zero))
        half = 0.5 * self.delay_s
        delay_num = np.array([half * half / 3, -half, 1.0])
        delay_den = np.array([half * half / 3, half, 1.0])
        num = self.icp_a * self.kvco_hz_per_v * np.polymul(zero, delay_num)
        den = self.ratio * np.polymul(np.polymul(bracket, [1.0, 0.0, 0.0]), delay_den)
        return np.trim_zeros(num, "f"), np.trim_zeros(den, "f")


def open_loop(blocks, band, trim, ratio, ring_scale=1.0):
    """The loop's own G(s) at its operating point.

    No sampling delay is added. The pump's charge arrives as short pulses at each edge, and
    the edge-by-edge plant follows the impulse-sampled loop, which this G(s) matches within
    0.2 % on a phase step; half a reference period of delay read the margin 2 to 3 deg low.
    """
    point = operating_point(blocks, band, trim, ratio, ring_scale)
    f = blocks.filter
    return LoopGain(point.icp_a, point.kvco_hz_per_v, point.ratio, f.r1_ohm, f.c1_f, f.c2_f,
                    f.r3_ohm, f.c3_f)


# figures of any G(s)

def _grid(f_min_hz, f_max_hz):
    decades = math.log10(f_max_hz / f_min_hz)
    return np.logspace(math.log10(f_min_hz), math.log10(f_max_hz),
                       int(decades * POINTS_PER_DECADE) + 1)


def _last_fall(function, level, f_min_hz, f_max_hz, what):
    """Highest frequency where function(f) falls through level."""
    f = _grid(f_min_hz, f_max_hz)
    values = function(f)
    falls = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if len(falls) == 0:
        raise ValueError(f"{what} does not fall through {level:.4g} between "
                         f"{f_min_hz:.3g} and {f_max_hz:.3g} Hz")
    i = falls[-1]
    x = brentq(lambda log_f: function(np.exp(log_f)) - level,
               math.log(f[i]), math.log(f[i + 1]), xtol=1e-12)
    return float(np.exp(x))


def closed_loop(gain, f_hz):
    """|H| = |G / (1 + G)| at the frequencies given (reference phase to output phase)."""
    g = gain(2j * np.pi * np.asarray(f_hz, dtype=float))
    return np.abs(g / (1 + g))


def bandwidth_hz(gain, f_min_hz=F_MIN_HZ, f_max_hz=F_MAX_HZ):
    """Highest frequency where the closed loop falls to 1/sqrt(2) of its value at f_min_hz."""
    level = closed_loop(gain, f_min_hz) / math.sqrt(2)
    return _last_fall(lambda f: closed_loop(gain, f), float(level), f_min_hz, f_max_hz,
                      "closed-loop gain")


def crossover_hz(gain, f_min_hz=F_MIN_HZ, f_max_hz=F_MAX_HZ):
    """Highest frequency where |G| falls through 1."""
    return _last_fall(lambda f: np.abs(gain(2j * np.pi * np.asarray(f, dtype=float))), 1.0,
                      f_min_hz, f_max_hz, "open-loop gain")


def phase_margin_deg(gain, f_min_hz=F_MIN_HZ, f_max_hz=F_MAX_HZ):
    """180 + arg G at the crossover, in (-180, 180]."""
    f = crossover_hz(gain, f_min_hz, f_max_hz)
    margin = 180.0 + math.degrees(float(np.angle(gain(2j * np.pi * f))))
    return margin - 360.0 if margin > 180.0 else margin


# design

def trim_for_bandwidth(blocks, band, ratio, target_hz, ring_scale=1.0):
    """Trim code whose closed-loop bandwidth is nearest target_hz, with that bandwidth."""
    if not target_hz > 0:
        raise ValueError(f"target bandwidth must be positive, got {target_hz}")
    widths = [bandwidth_hz(open_loop(blocks, band, code, ratio, ring_scale))
              for code in range(CODES)]
    code = int(np.argmin(np.abs(np.array(widths) - target_hz)))
    return code, widths[code]
