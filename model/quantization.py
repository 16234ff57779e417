"""Fractional part of the jitter budget: MASH 1-1 quantization noise through the loop model."""

from __future__ import annotations

import argparse
import functools
import json
import math
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.ndimage import median_filter
from scipy.signal.windows import flattop

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import mash, smallsignal  # noqa: E402
from model.blocks import BANDS, CODES, Blocks, PumpTable  # noqa: E402
from model.loop import simulate  # noqa: E402

SETTLE_CYCLES = 2000
JITTER_CYCLES = 25000
SPUR_CYCLES = 4096
MAX_PERIOD = 1 << 18
MIN_RECORD = 16
F_LO_HZ = 10e3
F_HI_HZ = 100e6
TARGET_BANDWIDTH_HZ = 4.2e6
LINE_HALF_WIDTH = 64
LINE_THRESHOLD_DB = 10.0
# A whole modulator period must bring the output phase back to where it was; this bound lies
# 120 dB under a radian, far below any line we report.
PERIODIC_TOL_RAD = 1e-6

# The dithered mode never repeats, so it is taken over a fixed record with a flat-top window.
# A line is a bin 15 dB above the median of the 129 bins around it. Dithered noise puts a bin
# above ten times its median once in a thousand bins, and above 15 dB once in 3e9, so no
# noise bin of a 16384-bin record is called a line. Lines are judged from 30 kHz (four bins)
# to one bin below fref/2.
DITHER_CYCLES = 32768
DITHER_JITTER_CYCLES = 65536
DITHER_LOW_HZ = 30e3
DITHER_LINE_DB = 15.0
# The detrended phase's rms over the first quarter of the record against the last. Mode 2's
# own wander moves it by up to 1.6 at 1/2, and a loop still settling gives far more.
DITHER_SETTLED_RATIO = 3.0

# pre-scan of fractions a/b, b up to 40, over k_int 1 to 5, in a linear loop
PRESCAN_DENOMINATOR = 40
PRESCAN_K_INTS = (1, 2, 3, 4, 5)
PRESCAN_WORDS = 4
PRESCAN_FLOOR_DBC = -45.0


class Word(NamedTuple):
    name: str
    k_int: int
    frac: int
    cycles: int = SPUR_CYCLES
    dither: bool = False


class Jitter(NamedTuple):
    rms_s: float
    lines_s: float
    rest_s: float


class Spur(NamedTuple):
    """Largest line of one word. In the dithered mode dbc is the larger of the largest called
    line (line_dbc, NaN with none) and the floor, the largest bin outside any line read as a
    line, so a line that stands too little above its neighbours to be called still counts."""

    name: str
    k_int: int
    frac: int
    band: int
    trim: int
    dbc: float
    offset_hz: float
    analysed_cycles: int
    settle_cycles: int
    cpu_s: float
    dither: bool = False
    lines: int = 0
    line_dbc: float = math.nan
    floor_dbc: float = math.nan
    floor_offset_hz: float = math.nan


# The scan's own words, all at k_int 2 (5.0 to 5.5 GHz). 1/16 repeats every 32 cycles, so its
# first line (7.8 MHz) sits at the loop's edge, 3/8 puts its line at 15.6 MHz, and 1/256 puts
# its lines at multiples of 0.49 MHz, inside the loop, which passes them.
SCAN_WORDS = (
    Word("5.3_GHz", 2, 39322, 65536),
    Word("2+1/2", 2, 32768),
    Word("2+1/8", 2, 8192),
    Word("2+3/8", 2, 24576),
    Word("2+1/16", 2, 4096),
    Word("2+1/32", 2, 2048),
    Word("2+1/256", 2, 256),
)
DEFAULT_WORDS = SCAN_WORDS
JITTER_WORD = SCAN_WORDS[0]

# Words whose plain-mode lines lie under DITHER_LOW_HZ, taken by make spur-long in the
# dithered mode over 2^20 cycles (plain mode over its whole period).
LONG_CYCLES = 1 << 20
LONG_WORDS = (
    Word("2+1/65536", 2, 1, 131072),
    Word("2+65535/65536", 2, 65535, 131072),
    Word("2+32769/65536", 2, 32769, 131072),
)


# modulator

def modulator_period(k_int, frac):
    """Divide cycles after which the modulator's registers repeat (the k sequence repeats with
    it, though it may repeat sooner)."""
    if frac == 0:
        raise ValueError("an integer word has no fractional spurs")
    state, _ = mash.step(mash.RESET, k_int, frac)
    first = (state.acc1, state.acc2, state.carry2_last)
    for count in range(1, MAX_PERIOD + 1):
        state, _ = mash.step(state, k_int, frac)
        if (state.acc1, state.acc2, state.carry2_last) == first:
            return count
    raise ValueError(f"the modulator does not repeat within {MAX_PERIOD} cycles")


def plain_offsets(frac):
    """Offsets m of mode 1 from reset over one whole period, 2^17 / gcd(frac, 2^16) edges.

    The first accumulator after n edges holds n F mod M and the second the running sum of
    those, so both carries follow from floor divisions without stepping the registers.
    """
    if isinstance(frac, bool) or not isinstance(frac, int) or not 0 < frac < mash.MODULUS:
        raise ValueError(f"frac = {frac!r} is not a fractional word")
    modulus = mash.MODULUS
    period = 2 * modulus // math.gcd(frac, modulus)
    n = np.arange(period + 1, dtype=np.int64)
    acc1 = (n * frac) % modulus
    carry1 = np.diff((n * frac) // modulus)
    total = np.cumsum(acc1)
    carry2 = np.diff(total // modulus)
    carry2_last = np.concatenate(([0], carry2[:-1]))
    return carry1 + carry2 - carry2_last


# spectra

def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


def phase_psd(phase_rad, fs_hz, period=None):
    """One-sided PSD of a sampled phase in rad^2/Hz as (f_hz, s_rad2_hz, enbw_bins).

    A record of whole periods (period given, length a multiple of it) gets a rectangular
    window, on which every line sits on a bin and reads exactly. Any other record has its
    least-squares line removed and gets a flat-top window, which reads a line between bins
    within 0.02 dB. Both are scaled so that the PSD integrates to the variance, and a line of
    power P (a^2 / 2 for a tone of amplitude a) reads P / (df enbw) at its peak bin.
    """
    phase = _finite(phase_rad, "phase")
    if not (math.isfinite(fs_hz) and fs_hz > 0):
        raise ValueError(f"sample rate must be positive, got {fs_hz}")
    length = len(phase)
    if length < MIN_RECORD:
        raise ValueError(f"a phase record of {length} samples is too short")

    if period is not None and period >= 1 and length % period == 0:
        window = np.ones(length)
        phase = phase - phase.mean()
    else:
        n = np.arange(length)
        phase = phase - np.polyval(np.polyfit(n, phase, 1), n)
        window = flattop(length, sym=False)

    spectrum = np.fft.rfft(phase * window)
    s = np.abs(spectrum) ** 2 / (fs_hz * np.sum(window ** 2))
    s[1:] *= 2.0
    if length % 2 == 0:
        s[-1] /= 2.0
    f = np.fft.rfftfreq(length, 1.0 / fs_hz)
    enbw = length * np.sum(window ** 2) / np.sum(window) ** 2
    return f, s, float(enbw)


def _grid(f, s):
    f, s = _finite(f, "frequency"), _finite(s, "PSD")
    if len(f) != len(s) or len(f) < 3:
        raise ValueError("frequencies and PSD must be of one length, 3 or more")
    if f[0] != 0.0:
        raise ValueError("the PSD must start at DC")
    df = f[1] - f[0]
    if df <= 0 or np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise ValueError("frequencies must rise in equal steps")
    if np.any(s < 0):
        raise ValueError("the PSD holds negative values")
    return f, s, float(df)


def line_mask(s, half_width=LINE_HALF_WIDTH, threshold_db=LINE_THRESHOLD_DB):
    """Bins that stand threshold_db above the median of the bins around them."""
    s = np.asarray(s, dtype=float)
    floor = median_filter(s, size=2 * half_width + 1, mode="reflect")
    mask = s > 10 ** (threshold_db / 10) * floor
    mask[0] = False
    return mask


def integrated_phase_rad2(f, s, f_lo_hz, f_hi_hz):
    """Sum of S df over the bins from f_lo_hz to f_hi_hz, as (total, in lines)."""
    f, s, df = _grid(f, s)
    if not 0 < f_lo_hz < f_hi_hz:
        raise ValueError(f"integration band {f_lo_hz:g} to {f_hi_hz:g} Hz is not a band")
    if df > f_lo_hz:
        raise ValueError(f"resolution {df:.4g} Hz does not reach {f_lo_hz:g} Hz")
    if f_hi_hz > f[-1] * (1 + 1e-9):
        raise ValueError(f"{f_hi_hz:g} Hz lies above the PSD's last bin ({f[-1]:g} Hz)")
    tolerance = 1e-9 * df
    inside = (f >= f_lo_hz - tolerance) & (f <= f_hi_hz + tolerance)
    lines = inside & line_mask(s)
    return float(np.sum(s[inside]) * df), float(np.sum(s[lines]) * df)


def quantization_jitter_s(f, s_phi, f_out_hz, f_lo_hz=F_LO_HZ, f_hi_hz=F_HI_HZ):
    """RMS jitter of a phase PSD over [f_lo_hz, f_hi_hz], lines included, and its parts."""
    if not (math.isfinite(f_out_hz) and f_out_hz > 0):
        raise ValueError(f"output frequency must be positive, got {f_out_hz}")
    total, lines = integrated_phase_rad2(f, s_phi, f_lo_hz, f_hi_hz)
    scale = 2 * math.pi * f_out_hz
    return Jitter(math.sqrt(total) / scale, math.sqrt(lines) / scale,
                  math.sqrt(max(total - lines, 0.0)) / scale)


def spur_dbc(f, s_phi, enbw_bins, f_lo_hz=None, f_hi_hz=None):
    """Largest line of a phase PSD as (dBc, offset in Hz), DC left out.

    A line of power P in the phase has a peak amplitude a = sqrt(2 P), and each of its
    sidebands sits at 20 log10(a / 2) dBc. A line at exactly half the sample rate is read from
    its samples alone, which can put it up to 3 dB high or any amount low.
    """
    f, s, df = _grid(f, s_phi)
    if not (math.isfinite(enbw_bins) and enbw_bins >= 1.0):
        raise ValueError(f"noise bandwidth must be 1 bin or more, got {enbw_bins}")
    low = df if f_lo_hz is None else max(f_lo_hz, df)
    high = f[-1] if f_hi_hz is None else f_hi_hz
    tolerance = 1e-9 * df
    inside = np.nonzero((f >= low - tolerance) & (f <= high + tolerance))[0]
    if len(inside) == 0:
        raise ValueError(f"no bin between {low:g} and {high:g} Hz")
    peak = inside[np.argmax(s[inside])]
    power = s[peak] * df * enbw_bins
    if power <= 0:
        raise ValueError("the spectrum has no line in the band")
    return _line_dbc(power), float(f[peak])


def _line_dbc(power):
    """Sideband level in dBc of a phase line of power P (rad^2): 20 log10(a / 2), a = sqrt(2 P)."""
    return 10 * math.log10(power / 2) if power > 0 else -math.inf


class Lines(NamedTuple):
    lines: tuple
    floor_dbc: float
    floor_offset_hz: float


def find_lines(f, s_phi, enbw_bins, f_lo_hz=DITHER_LOW_HZ, f_hi_hz=None,
               margin_db=DITHER_LINE_DB, half_width=LINE_HALF_WIDTH):
    """Lines of a phase PSD that stand margin_db above the median of their neighbours.

    Returns the lines as (dBc, offset) from the largest down, one for each run of adjacent
    line bins, read at the run's peak as spur_dbc reads a line, and the floor: the largest
    bin outside every line, read the same way. Bins from f_lo_hz to f_hi_hz are judged (one
    bin below the last when f_hi_hz is None); the median takes its neighbours from the whole
    PSD.
    """
    f, s, df = _grid(f, s_phi)
    if not (math.isfinite(enbw_bins) and enbw_bins >= 1.0):
        raise ValueError(f"noise bandwidth must be 1 bin or more, got {enbw_bins}")
    high = f[-2] if f_hi_hz is None else f_hi_hz
    if not 0 < f_lo_hz <= high:
        raise ValueError(f"judged band {f_lo_hz:g} to {high:g} Hz is not a band")
    tolerance = 1e-9 * df
    inside = (f >= f_lo_hz - tolerance) & (f <= high + tolerance)
    if not np.any(inside):
        raise ValueError(f"no bin between {f_lo_hz:g} and {high:g} Hz")

    def dbc(value):
        return _line_dbc(value * df * enbw_bins)

    mask = line_mask(s, half_width, margin_db) & inside
    lines = []
    index = 0
    while index < len(s):
        if not mask[index]:
            index += 1
            continue
        end = index
        while end + 1 < len(s) and mask[end + 1]:
            end += 1
        peak = index + int(np.argmax(s[index:end + 1]))
        lines.append((dbc(s[peak]), float(f[peak])))
        index = end + 1
    lines.sort(key=lambda line: -line[0])

    rest = np.nonzero(inside & ~mask)[0]
    if len(rest) == 0:
        raise ValueError("every judged bin is a line, so the floor has no bin")
    floor = rest[np.argmax(s[rest])]
    return Lines(tuple(lines), dbc(s[floor]), float(f[floor]))


# linear pre-scan

@functools.lru_cache(maxsize=None)
def divider_lines(frac, fref_hz):
    """Lines of the divider's phase sum (N_i - N) in mode 1, as (offsets in Hz, amplitudes
    in output cycles), DC and fref/2 left out."""
    offsets = plain_offsets(frac)
    period = len(offsets)
    divider = np.cumsum(2.0 * (offsets - frac / mash.MODULUS))
    amplitude = np.abs(np.fft.rfft(divider - divider.mean()))[1:] / period
    if period % 2 == 0:
        amplitude = amplitude[:-1]
    return np.arange(1, len(amplitude) + 1) * fref_hz / period, amplitude


def linear_worst_line(blocks, band, trim, k_int, frac, floor_dbc=PRESCAN_FLOOR_DBC):
    """Largest output line of mode 1 in a linear loop, as (dBc, offset in Hz).

    The divider's phase sum (N_i - N) in output cycles goes to the output through the closed
    loop G / (1 + G), each line read from one whole period. Lines that could not reach
    floor_dbc even where the closed loop peaks are not evaluated, and a word with none above
    it gives (-inf, nan).
    """
    f, amplitude = divider_lines(frac, blocks.fref_hz)
    ratio = mash.ratio(k_int, frac)
    gain = smallsignal.open_loop(blocks, band, trim, ratio)
    peak = float(np.max(smallsignal.closed_loop(gain, np.logspace(4, 8, 400))))
    candidates = np.nonzero(20 * np.log10(2 * np.pi * amplitude * peak + 1e-300)
                            > floor_dbc)[0]
    if len(candidates) == 0:
        return -math.inf, math.nan
    levels = 2 * np.pi * amplitude[candidates] * smallsignal.closed_loop(gain, f[candidates])
    best = candidates[int(np.argmax(levels))]
    return 20 * math.log10(float(np.max(levels))), float(f[best])


def prescan(blocks, k_ints=PRESCAN_K_INTS, denominator=PRESCAN_DENOMINATOR,
            count=PRESCAN_WORDS, exclude=()):
    """The `count` words of the largest linear mode-1 lines over every fraction a/b with b up
    to `denominator` (the word rounded to 16 bits) and every k_int, leaving out the
    (k_int, frac) pairs in exclude. Each fraction is taken once, at its worst k_int.

    Returns the words from the worst down (each a Word with a record of SPUR_CYCLES or one
    whole period, whichever is longer), their (dBc, k_int, frac, offset), the number of words
    scanned and the CPU seconds.
    """
    started = time.process_time()
    fracs = sorted({round(mash.MODULUS * a / b) for b in range(2, denominator + 1)
                    for a in range(1, b) if math.gcd(a, b) == 1})
    fracs = [frac for frac in fracs if 0 < frac < mash.MODULUS]
    names = {}
    for b in range(2, denominator + 1):
        for a in range(1, b):
            names.setdefault(round(mash.MODULUS * a / b), f"{a}/{b}")
    excluded = {(int(k), int(frac)) for k, frac in exclude}
    trims = {}
    scored = []
    for k_int in k_ints:
        for frac in fracs:
            if (k_int, frac) in excluded:
                continue
            band = kept_band(blocks, k_int, frac)
            key = (band, round(mash.ratio(k_int, frac)))
            if key not in trims:
                trims[key] = calibrated_trim(blocks, band, k_int, frac)
            dbc, offset = linear_worst_line(blocks, band, trims[key], k_int, frac)
            scored.append((dbc, k_int, frac, offset))
    scored.sort(key=lambda item: (-item[0], item[1], item[2]))

    # each fraction once, at its worst k_int
    chosen, seen = [], set()
    for item in scored:
        if item[2] not in seen:
            seen.add(item[2])
            chosen.append(item)
    chosen = chosen[:count]
    words = [Word(f"{k_int}+{names[frac]}", k_int, frac,
                  max(SPUR_CYCLES, modulator_period(k_int, frac)))
             for _, k_int, frac, _ in chosen]
    return words, chosen, len(scored), time.process_time() - started


# runs

def lock_voltage(blocks, band, ratio):
    return blocks.band_curve(band).voltage(ratio * blocks.fref_hz)


def output_phase(blocks, band, trim, k_int, frac, cycles=JITTER_CYCLES, settle=SETTLE_CYCLES,
                 dither=False):
    """Output phase PSD of the loop model locked at a fractional word.

    Returns (f_hz, s_phi_rad2_hz, figures). In mode 1 the record after `settle` cycles is
    rounded up to whole modulator periods, so the periodogram is taken with a rectangular
    window and reads every line exactly. The dithered mode (dither true) never repeats, so it
    takes exactly `cycles` cycles with a flat-top window. The model has no device noise, so
    this is quantization noise and its folding by the pump alone.
    """
    if isinstance(settle, bool) or not isinstance(settle, int) or settle < 0:
        raise ValueError(f"settle must be a whole number of cycles, got {settle!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < MIN_RECORD:
        raise ValueError(f"cycles must be an integer of {MIN_RECORD} or more, got {cycles!r}")
    if dither:
        if frac == 0:
            raise ValueError("an integer word has no fractional spurs")
        period, analysed = None, cycles
    else:
        period = modulator_period(k_int, frac)
        analysed = -(-cycles // period) * period
    ratio = mash.ratio(k_int, frac)
    fref = blocks.fref_hz

    # one entry past the record closes the last period
    simulated = settle + analysed + 1
    words = mash.k_sequence(k_int, frac, simulated + 8, dither=dither)
    started = time.process_time()
    trace = simulate(blocks, band, trim, lambda index: 16 + 2 * words[index], simulated,
                     locked_start=True, vctrl0=lock_voltage(blocks, band, ratio))
    cpu = time.process_time() - started

    cycles_out = np.asarray(trace.output_cycles, dtype=float)
    if len(cycles_out) < simulated:
        raise ValueError(f"the model stopped after {len(cycles_out)} of {simulated} cycles")
    cycles_out = cycles_out[settle:simulated]
    if not np.all(np.isfinite(cycles_out)):
        raise ValueError("the model's output cycles are not finite")

    # Subtract the mean ratio relative to the record's first edge to keep rounding small.
    count = np.arange(analysed + 1)
    phase = 2 * math.pi * ((cycles_out - cycles_out[0]) - ratio * count)
    if dither:
        phase = phase[:-1]
        slip = math.nan
        settled = _quarter_rms_ratio(phase)
        if settled > DITHER_SETTLED_RATIO:
            raise ValueError(f"the first quarter's phase rms is {settled:.2f} times the last's, "
                             f"so the loop has not settled in {settle} cycles")
    else:
        slip = float(phase[-1] - phase[0])
        if abs(slip) > PERIODIC_TOL_RAD:
            raise ValueError(f"output phase moves {slip:.3g} rad over whole periods, "
                             f"so the loop has not settled in {settle} cycles")
        phase = phase[:-1] - slip * count[:-1] / analysed

    f, s, enbw = phase_psd(phase, fref, period)
    vctrl = np.asarray(trace.vctrl_v[settle:simulated], dtype=float)
    figures = {
        "k_int": k_int, "frac": frac, "ratio": ratio, "f_out_hz": ratio * fref,
        "band": band, "trim": trim, "dither": bool(dither),
        "period_cycles": period, "analysed_cycles": analysed, "settle_cycles": settle,
        "simulated_cycles": simulated, "resolution_hz": fref / analysed,
        "window": "flat-top" if dither else "rectangular over whole periods",
        "enbw_bins": enbw,
        "period_slip_rad": slip, "phase_rms_rad": float(np.std(phase)),
        "vctrl_mean_v": float(vctrl.mean()), "vctrl_span_v": float(np.ptp(vctrl)),
        "cpu_s": cpu,
    }
    return f, s, figures


def _quarter_rms_ratio(phase):
    """rms of the detrended phase over the first quarter against the last quarter."""
    n = np.arange(len(phase))
    rest = phase - np.polyval(np.polyfit(n, phase, 1), n)
    quarter = len(phase) // 4
    last = float(np.std(rest[-quarter:]))
    if last <= 0:
        raise ValueError("the output phase does not move")
    return float(np.std(rest[:quarter])) / last


def trim_ratio(k_int, frac):
    """Integer ratio 16 + 2 k nearest the word, where the logic measures the trim (half way
    goes up)."""
    k = min(max(math.floor(k_int + frac / mash.MODULUS + 0.5), 0), 6)
    return 16 + 2 * k


def kept_band(blocks, k_int, frac):
    """Band that band search keeps for a word: its frequency at the preset voltage is nearest
    the point half way between the word and its trim ratio (the first of two equally near)."""
    if blocks.preset is None:
        raise ValueError("these block figures have no preset, so give the band")
    aim = 0.5 * (mash.ratio(k_int, frac) + trim_ratio(k_int, frac)) * blocks.fref_hz
    centres = [blocks.band_curve(band).at(blocks.preset.voltage_v) for band in range(BANDS)]
    return min(range(BANDS), key=lambda band: abs(centres[band] - aim))


def calibrated_trim(blocks, band, k_int, frac, target_hz=TARGET_BANDWIDTH_HZ):
    """Trim code that brings the small-signal loop nearest target_hz at the integer ratio
    nearest the word."""
    code, _ = smallsignal.trim_for_bandwidth(blocks, band, round(mash.ratio(k_int, frac)),
                                             target_hz)
    return code


def _spur_of(blocks, band, trim, word, settle, low_hz=DITHER_LOW_HZ):
    if band is None:
        band = kept_band(blocks, word.k_int, word.frac)
    if trim is None:
        trim = calibrated_trim(blocks, band, word.k_int, word.frac)
    f, s, figures = output_phase(blocks, band, trim, word.k_int, word.frac, word.cycles, settle,
                                 dither=word.dither)
    common = (figures["analysed_cycles"], figures["settle_cycles"], figures["cpu_s"])
    if not word.dither:
        dbc, offset = spur_dbc(f, s, figures["enbw_bins"])
        return Spur(word.name, word.k_int, word.frac, band, trim, dbc, offset, *common)

    found = find_lines(f, s, figures["enbw_bins"], f_lo_hz=low_hz)
    line_dbc, line_offset = found.lines[0] if found.lines else (math.nan, math.nan)
    if found.lines and line_dbc >= found.floor_dbc:
        dbc, offset = line_dbc, line_offset
    else:
        dbc, offset = found.floor_dbc, found.floor_offset_hz
    return Spur(word.name, word.k_int, word.frac, band, trim, dbc, offset, *common,
                dither=True, lines=len(found.lines), line_dbc=line_dbc,
                floor_dbc=found.floor_dbc, floor_offset_hz=found.floor_offset_hz)


def dithered(word, cycles=DITHER_CYCLES):
    """The same word in the dithered mode, over a fixed record."""
    return Word(word.name, word.k_int, word.frac, cycles, True)


def worst(spurs):
    """The spur of the highest level (the first of equals)."""
    spurs = list(spurs)
    if not spurs:
        raise ValueError("no spurs to compare")
    for spur in spurs:
        if not math.isfinite(spur.dbc):
            raise ValueError(f"{spur.name}: spur level is not finite")
    best = spurs[0]
    for spur in spurs[1:]:
        if spur.dbc > best.dbc:
            best = spur
    return best


def worst_fractional_spur(blocks, band, trim, words=DEFAULT_WORDS, settle=SETTLE_CYCLES,
                          workers=1):
    """Largest line over the words as (worst Spur, every Spur in word order).

    band None takes the band that band search keeps for each word, and trim None the code
    nearest the bandwidth target at each word.
    """
    words = [Word(*word) for word in words]
    if not words:
        raise ValueError("no words given")
    if len({word.name for word in words}) != len(words):
        raise ValueError("word names must differ")
    if trim is not None and not 0 <= trim < CODES:
        raise ValueError(f"trim {trim} is outside 0..{CODES - 1}")
    if band is not None and not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    if workers < 2 or len(words) < 2:
        spurs = [_spur_of(blocks, band, trim, word, settle) for word in words]
    else:
        with ProcessPoolExecutor(max_workers=min(workers, len(words))) as pool:
            futures = [pool.submit(_spur_of, blocks, band, trim, word, settle)
                       for word in words]
            spurs = [future.result() for future in futures]
    return worst(spurs), spurs


# folding

def matched_pump(blocks):
    """The same blocks with up and dn each at their mean, which takes the folding out."""
    pump = blocks.pump
    mean = tuple(tuple(0.5 * (u + d) for u, d in zip(up, dn))
                 for up, dn in zip(pump.up_a, pump.dn_a))
    return replace(blocks, pump=PumpTable(pump.vctrl_v, mean, mean))


def _jitter_of(blocks, band, trim, word, settle):
    f, s, figures = output_phase(blocks, band, trim, word.k_int, word.frac, word.cycles, settle,
                                 dither=word.dither)
    jitter = quantization_jitter_s(f, s, figures["f_out_hz"])
    return jitter, figures


def budget(blocks, band, trim, words=DEFAULT_WORDS, jitter_word=JITTER_WORD,
           settle=SETTLE_CYCLES, workers=1):
    """Jitter of one word in both modes, with the pump as measured and, in mode 1, matched,
    and the worst spur of each mode over the words.

    Returns a dict: jitter, jitter_matched and jitter_dithered (Jitter), folding_s,
    worst_plain and worst_dithered (Spur), spurs_plain and spurs_dithered (in word order) and
    cpu_s (the runs' own CPU time, added over the workers).
    """
    jitter_word = Word(*jitter_word)
    words = [Word(*word) for word in words]
    if not words:
        raise ValueError("no words given")
    if len({word.name for word in words}) != len(words):
        raise ValueError("word names must differ")
    matched = matched_pump(blocks)
    calls = [(_jitter_of, blocks, band, trim, jitter_word, settle),
             (_jitter_of, matched, band, trim, jitter_word, settle),
             (_jitter_of, blocks, band, trim, dithered(jitter_word, DITHER_JITTER_CYCLES),
              settle)]
    calls += [(_spur_of, blocks, None, None, word, settle) for word in words]
    calls += [(_spur_of, blocks, None, None, dithered(word), settle) for word in words]
    if workers < 2:
        results = [call[0](*call[1:]) for call in calls]
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(*call) for call in calls]
            results = [future.result() for future in futures]

    (jitter, figures), (jitter_matched, figures_matched), (jitter_dithered, figures_dithered) \
        = results[:3]
    plain, dither = results[3:3 + len(words)], results[3 + len(words):]
    folding = math.sqrt(max(jitter.rms_s ** 2 - jitter_matched.rms_s ** 2, 0.0))
    cpu = (figures["cpu_s"] + figures_matched["cpu_s"] + figures_dithered["cpu_s"]
           + sum(spur.cpu_s for spur in plain + dither))
    return {"jitter": jitter, "jitter_figures": figures, "jitter_matched": jitter_matched,
            "jitter_dithered": jitter_dithered, "jitter_dithered_figures": figures_dithered,
            "folding_s": folding, "worst_plain": worst(plain), "worst_dithered": worst(dither),
            "spurs_plain": plain, "spurs_dithered": dither, "cpu_s": cpu}


# command line

def spur_line(spur):
    """One printed line of a word's spur in either mode."""
    mode = "mode 2" if spur.dither else "mode 1"
    text = (f"spur {spur.name} {mode}: k_int {spur.k_int}, frac {spur.frac}, band {spur.band}, "
            f"trim {spur.trim}, {spur.dbc:.2f} dBc at {spur.offset_hz / 1e6:.4f} MHz, "
            f"{spur.analysed_cycles} cycles after {spur.settle_cycles}")
    if spur.dither:
        line = ("no line" if spur.lines == 0 else
                f"{spur.lines} lines, largest {spur.line_dbc:.2f} dBc")
        text += (f", {line}, floor {spur.floor_dbc:.2f} dBc at "
                 f"{spur.floor_offset_hz / 1e6:.4f} MHz")
    return text + f", cpu {spur.cpu_s:.1f} s"


def long_records(blocks, words=LONG_WORDS, cycles=LONG_CYCLES, settle=SETTLE_CYCLES,
                 low_hz=None, workers=1):
    """Words whose mode-1 lines lie under DITHER_LOW_HZ: mode 1 over its whole periods and
    the dithered mode over `cycles`, judged from low_hz (eight bins of the long record when
    None). Returns the Spurs, mode 1 then mode 2 for each word."""
    words = [Word(*word) for word in words]
    low = 8 * blocks.fref_hz / cycles if low_hz is None else low_hz
    calls = []
    for word in words:
        calls.append((blocks, None, None, word, settle))
        calls.append((blocks, None, None, dithered(word, cycles), settle, low))
    if workers < 2:
        return [_spur_of(*call) for call in calls]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_spur_of, *call) for call in calls]
        return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Words whose plain-mode lines lie under the model bench's lowest offset, "
                    "in both modes over long records.")
    parser.add_argument("plant", help="block figures of one corner (JSON)")
    parser.add_argument("--json", type=Path, required=True, help="figures written here")
    parser.add_argument("--cycles", type=int, default=LONG_CYCLES)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    started = _cpu_seconds()
    blocks = Blocks.from_dict(json.loads(Path(args.plant).read_text()))
    spurs = long_records(blocks, cycles=args.cycles, workers=args.workers)
    print(f"edge-by-edge loop model at {blocks.corner} ({blocks.generator}), no device noise")
    for spur in spurs:
        print(spur_line(spur))
    cpu = _cpu_seconds() - started
    print(f"cpu_total_s = {cpu:.1f}")
    args.json.parent.mkdir(parents=True, exist_ok=True)
    args.json.write_text(json.dumps({
        "corner": blocks.corner, "plant": blocks.generator, "cycles": args.cycles,
        "low_hz": 8 * blocks.fref_hz / args.cycles, "line_margin_db": DITHER_LINE_DB,
        "cpu_s": cpu, "spurs": [spur._asdict() for spur in spurs]}, indent=1) + "\n")


def _cpu_seconds():
    """CPU time of this process and its workers, once they have been joined."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"quantization run failed: {error}", file=sys.stderr)
        sys.exit(1)
