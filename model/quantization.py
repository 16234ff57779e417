"""Fractional part of the jitter budget: MASH 1-1 quantization noise through the loop model."""

from __future__ import annotations

import argparse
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


class Word(NamedTuple):
    name: str
    k_int: int
    frac: int
    cycles: int = SPUR_CYCLES


class Jitter(NamedTuple):
    rms_s: float
    lines_s: float
    rest_s: float


class Spur(NamedTuple):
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


# Odd numerators such as 1/65536 take 131072 cycles to repeat, so their lines lie 1.9 kHz apart.
# 1/16 repeats every 32 cycles, so its first line (7.8 MHz) sits at the loop's edge, and 1/256
# puts its lines at multiples of 0.49 MHz, inside the loop, which passes them.
DEFAULT_WORDS = (
    Word("5.3_GHz", 2, 39322, 65536),
    Word("near_5.0_GHz_1/65536", 2, 1, 131072),
    Word("5.25_GHz_1/2", 2, 32768),
    Word("near_5.0_GHz_1/16", 2, 4096),
    Word("near_5.0_GHz_1/256", 2, 256),
)
JITTER_WORD = DEFAULT_WORDS[0]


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
    return 10 * math.log10(power / 2), float(f[peak])


# runs

def lock_voltage(blocks, band, ratio):
    return blocks.band_curve(band).voltage(ratio * blocks.fref_hz)


def output_phase(blocks, band, trim, k_int, frac, cycles=JITTER_CYCLES, settle=SETTLE_CYCLES):
    """Output phase PSD of the loop model locked at a fractional word.

    Returns (f_hz, s_phi_rad2_hz, figures). The record after `settle` cycles is rounded up to
    whole modulator periods, so the periodogram is taken with a rectangular window and reads
    every line exactly. The model has no device noise, so this is quantization noise and its
    folding by the pump alone.
    """
    if isinstance(settle, bool) or not isinstance(settle, int) or settle < 0:
        raise ValueError(f"settle must be a whole number of cycles, got {settle!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < MIN_RECORD:
        raise ValueError(f"cycles must be an integer of {MIN_RECORD} or more, got {cycles!r}")
    period = modulator_period(k_int, frac)
    analysed = -(-cycles // period) * period
    ratio = mash.ratio(k_int, frac)
    fref = blocks.fref_hz

    # one entry past the record closes the last period
    simulated = settle + analysed + 1
    words = mash.k_sequence(k_int, frac, simulated + 8)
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
    slip = float(phase[-1] - phase[0])
    if abs(slip) > PERIODIC_TOL_RAD:
        raise ValueError(f"output phase moves {slip:.3g} rad over whole periods, "
                         f"so the loop has not settled in {settle} cycles")
    phase = phase[:-1] - slip * count[:-1] / analysed

    f, s, enbw = phase_psd(phase, fref, period)
    vctrl = np.asarray(trace.vctrl_v[settle:simulated], dtype=float)
    figures = {
        "k_int": k_int, "frac": frac, "ratio": ratio, "f_out_hz": ratio * fref,
        "band": band, "trim": trim,
        "period_cycles": period, "analysed_cycles": analysed, "settle_cycles": settle,
        "simulated_cycles": simulated, "resolution_hz": fref / analysed,
        "window": "rectangular over whole periods", "enbw_bins": enbw,
        "period_slip_rad": slip, "phase_rms_rad": float(np.std(phase)),
        "vctrl_mean_v": float(vctrl.mean()), "vctrl_span_v": float(np.ptp(vctrl)),
        "cpu_s": cpu,
    }
    return f, s, figures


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


def _spur_of(blocks, band, trim, word, settle):
    if band is None:
        band = kept_band(blocks, word.k_int, word.frac)
    if trim is None:
        trim = calibrated_trim(blocks, band, word.k_int, word.frac)
    f, s, figures = output_phase(blocks, band, trim, word.k_int, word.frac, word.cycles, settle)
    dbc, offset = spur_dbc(f, s, figures["enbw_bins"])
    return Spur(word.name, word.k_int, word.frac, band, trim, dbc, offset,
                figures["analysed_cycles"], figures["settle_cycles"], figures["cpu_s"])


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
    f, s, figures = output_phase(blocks, band, trim, word.k_int, word.frac, word.cycles, settle)
    jitter = quantization_jitter_s(f, s, figures["f_out_hz"])
    return jitter, figures


def budget(blocks, band, trim, words=DEFAULT_WORDS, jitter_word=JITTER_WORD,
           settle=SETTLE_CYCLES, workers=1):
    """Jitter of one word with the pump as measured and matched, and the worst spur.

    Returns a dict: jitter and jitter_matched (Jitter), folding_s, worst (Spur), spurs and
    cpu_s (the runs' own CPU time, added over the workers).
    """
    jitter_word = Word(*jitter_word)
    words = [Word(*word) for word in words]
    matched = matched_pump(blocks)
    calls = [(_jitter_of, blocks, band, trim, jitter_word, settle),
             (_jitter_of, matched, band, trim, jitter_word, settle)]
    calls += [(_spur_of, blocks, None, None, word, settle) for word in words]
    if workers < 2:
        results = [call[0](*call[1:]) for call in calls]
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(*call) for call in calls]
            results = [future.result() for future in futures]

    (jitter, figures), (jitter_matched, figures_matched) = results[:2]
    spurs = results[2:]
    folding = math.sqrt(max(jitter.rms_s ** 2 - jitter_matched.rms_s ** 2, 0.0))
    cpu = figures["cpu_s"] + figures_matched["cpu_s"] + sum(spur.cpu_s for spur in spurs)
    return {"jitter": jitter, "jitter_figures": figures, "jitter_matched": jitter_matched,
            "folding_s": folding, "worst": worst(spurs), "spurs": spurs, "cpu_s": cpu}


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plant", help="block figures of one corner (JSON)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True, help="trim of the jitter word")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    started = _cpu_seconds()
    blocks = Blocks.from_dict(json.loads(Path(args.plant).read_text()))
    result = budget(blocks, args.band, args.trim, settle=args.settle, workers=args.workers)

    figures, jitter = result["jitter_figures"], result["jitter"]
    print(f"edge-by-edge loop model at {blocks.corner} ({blocks.generator}), no device noise, "
          "so quantization noise and its folding alone; jitter is an estimate")
    print(f"jitter word {JITTER_WORD.name}: k_int {JITTER_WORD.k_int}, frac {JITTER_WORD.frac}, "
          f"band {args.band}, trim {args.trim}, {figures['analysed_cycles']} cycles after "
          f"{figures['settle_cycles']}, resolution {figures['resolution_hz'] / 1e3:.2f} kHz")
    print(f"frac_jitter_ps = {jitter.rms_s * 1e12:.3f}")
    print(f"frac_jitter_lines_ps = {jitter.lines_s * 1e12:.3f}")
    print(f"frac_jitter_matched_ps = {result['jitter_matched'].rms_s * 1e12:.3f}")
    print(f"frac_folding_ps = {result['folding_s'] * 1e12:.3f}")
    for spur in result["spurs"]:
        print(f"spur {spur.name}: k_int {spur.k_int}, frac {spur.frac}, band {spur.band}, "
              f"trim {spur.trim}, "
              f"{spur.dbc:.1f} dBc at {spur.offset_hz / 1e3:.2f} kHz, "
              f"{spur.analysed_cycles} cycles after {spur.settle_cycles}, cpu {spur.cpu_s:.1f} s")
    top = result["worst"]
    print(f"frac_spur_worst_word = {top.name}")
    print(f"frac_spur_offset_khz = {top.offset_hz / 1e3:.3f}")
    print(f"frac_spur_dbc = {top.dbc:.2f}")
    print(f"cpu_runs_s = {result['cpu_s']:.1f}")
    print(f"cpu_total_s = {_cpu_seconds() - started:.1f}")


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
