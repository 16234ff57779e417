"""Lock criteria and lock time of a plant trace."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

CYCLES = 16
FRACTIONAL_CYCLES = 64
PHASE_PP_S = 5e-12
FREQUENCY_PPM = 100.0
TAIL_S = 2e-6
BAND_MARGIN_S = 1e-12


class LockError(ValueError):
    pass


@dataclass(frozen=True)
class Lock:
    lock_time_s: float
    window_start_s: np.ndarray
    passes: np.ndarray


def _array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise LockError(f"{name} must be one-dimensional")
    return values


def _reference(ref_s, period_s, span=CYCLES):
    ref = _array(ref_s, "reference edges")
    if not period_s > 0:
        raise LockError(f"reference period must be positive, got {period_s}")
    if not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise LockError("reference edges must be finite and in time order")
    needed = int(np.ceil(TAIL_S / period_s)) + span + 1
    if len(ref) < needed:
        raise LockError(f"run too short: {len(ref)} reference edges, {needed} needed "
                        f"({TAIL_S * 1e6:g} us of tail and one window)")
    return ref


# integer mode

def integer_windows(ref_s, div_s, phase_error_s, period_s):
    """Peak-to-peak phase error and divider frequency error of every 16-cycle window.

    Window i holds cycles i to i + 15, so its phase errors are those at reference edges i to
    i + 15 and its divider edges are those from half a period before edge i to half a period
    after edge i + 16. A missing divider edge (NaN phase error) fails the window.
    """
    ref = _reference(ref_s, period_s)
    div = _array(div_s, "divider edges")
    errors = _array(phase_error_s, "phase errors")
    if len(errors) != len(ref):
        raise LockError(f"{len(errors)} phase errors for {len(ref)} reference edges")
    if np.any(np.diff(div) <= 0):
        raise LockError("divider edges must be in time order")

    count = len(ref) - CYCLES
    spans = np.lib.stride_tricks.sliding_window_view(errors, CYCLES)[:count]
    peak_to_peak = spans.max(axis=1) - spans.min(axis=1)
    peak_to_peak[np.isnan(peak_to_peak)] = np.inf

    first = np.searchsorted(div, ref[:count] - 0.5 * period_s, side="left")
    last = np.searchsorted(div, ref[CYCLES:] + 0.5 * period_s, side="left") - 1
    ppm = np.full(count, np.inf)
    enough = last > first
    if np.any(enough):
        mean = (div[last[enough]] - div[first[enough]]) / (last[enough] - first[enough])
        ppm[enough] = np.abs(mean / period_s - 1.0) * 1e6
    return peak_to_peak, ppm


def integer_lock(trace, start_s=0.0):
    """Lock time of an integer-mode run: phase peak to peak and divider period per window."""
    peak_to_peak, ppm = integer_windows(trace.ref_time_s, trace.div_time_s,
                                        trace.phase_error_s, trace.period_s)
    passes = (peak_to_peak <= PHASE_PP_S) & (ppm <= FREQUENCY_PPM)
    return lock_time(trace.ref_time_s, passes, start_s)


# fractional mode

def output_time_error(ref_s, output_cycles, ratio, period_s):
    """Time by which the ring lags an ideal clock at ratio x fref, at each reference edge."""
    ref = _array(ref_s, "reference edges")
    cycles = _array(output_cycles, "output phase")
    if len(cycles) != len(ref):
        raise LockError(f"{len(cycles)} output phases for {len(ref)} reference edges")
    if not ratio > 0:
        raise LockError(f"target ratio must be positive, got {ratio}")
    return ref - cycles * period_s / ratio


def fractional_windows(ref_s, output_cycles, ratio, period_s, frequency_cycles=CYCLES):
    """Output frequency error and time-error band check of every window.

    Window i checks the time error at reference edges i to i + 16 against the band: the time
    error's own range over the last 2 us of the run, widened by half that range and 1 ps on
    each side. The modulator's noise is bounded but its peaks grow slowly with the length
    looked at, so a band of the bare range would move the lock time with the run's length.
    The window's frequency error is the output's mean frequency from edge i to edge
    i + frequency_cycles.
    """
    span = max(CYCLES, int(frequency_cycles))
    ref = _reference(ref_s, period_s, span)
    error = output_time_error(ref, output_cycles, ratio, period_s)
    cycles = _array(output_cycles, "output phase")
    if not np.all(np.isfinite(cycles)):
        raise LockError("output phase is not finite")

    tail = ref >= ref[-1] - TAIL_S
    spread = error[tail].max() - error[tail].min()
    low = error[tail].min() - 0.5 * spread - BAND_MARGIN_S
    high = error[tail].max() + 0.5 * spread + BAND_MARGIN_S

    count = len(ref) - span
    length = int(frequency_cycles)
    gained = cycles[length:length + count] - cycles[:count]
    ppm = np.abs(gained / (length * ratio) - 1.0) * 1e6
    spans = np.lib.stride_tricks.sliding_window_view(error, CYCLES + 1)[:count]
    inside = np.all((spans >= low) & (spans <= high), axis=1)
    return ppm, inside, (low, high)


def fractional_lock(trace, ratio, start_s=0.0, frequency_cycles=FRACTIONAL_CYCLES):
    """Lock time of a fractional run at a target mean ratio.

    The frequency is averaged over 64 cycles, not 16. The modulator's filtered phase noise
    alone moves the output's mean frequency by 125 to 180 ppm over 16 cycles in a settled loop
    of 3 to 4.5 MHz, and 31 to 45 ppm over 64. The output-phase band is what shows settling.
    """
    ppm, inside, _ = fractional_windows(trace.ref_time_s, trace.output_cycles, ratio,
                                        trace.period_s, frequency_cycles)
    passes = (ppm <= FREQUENCY_PPM) & inside
    return lock_time(trace.ref_time_s, passes, start_s)


# lock time

def lock_time(ref_s, passes, start_s=0.0):
    """Start of the earliest window after which every window to the end passes, from start_s.

    Windows that begin before start_s are not judged. The run must pass over its last 2 us,
    or it has no lock time.
    """
    ref = _array(ref_s, "reference edges")
    passes = np.asarray(passes, dtype=bool)
    starts = ref[:len(passes)]
    judged = starts >= start_s
    if not np.any(judged):
        raise LockError("no window begins after the start time")
    tail = starts >= ref[-1] - TAIL_S
    if not np.any(tail & judged):
        raise LockError(f"run too short after the start time: no window within the last "
                        f"{TAIL_S * 1e6:g} us")
    if not np.all(passes[tail & judged]):
        failed = int(np.count_nonzero(~passes[tail & judged]))
        raise LockError(f"no lock: {failed} windows fail within the last {TAIL_S * 1e6:g} us")
    failing = np.nonzero(judged & ~passes)[0]
    first = int(failing[-1]) + 1 if len(failing) else int(np.nonzero(judged)[0][0])
    return Lock(float(starts[first] - start_s), starts, passes)
