"""Lock figures from the loop runs: phase and frequency error, counts, corrections, power."""

import numpy as np


def pair_edges(ref, div, period):
    """Each reference edge with the divider edge nearest to it, within half a period."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if len(ref) == 0 or len(div) == 0:
        raise ValueError("no edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(div) <= 0):
        raise ValueError("edges are not in time order")
    pairs = []
    for edge in ref:
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) < period / 2:
            pairs.append((edge, nearest))
    if not pairs:
        raise ValueError("no divider edge lies within half a period of a reference edge")
    return np.array(pairs)


def phase_errors(ref, div, period):
    """div minus ref for each paired edge: positive when the divider is late."""
    pairs = pair_edges(ref, div, period)
    return pairs[:, 0], pairs[:, 1] - pairs[:, 0]


def last_cycles(values, count):
    values = np.asarray(values, dtype=float)
    if len(values) < count:
        raise ValueError(f"{len(values)} values, {count} needed")
    return values[-count:]


def phase_peak_to_peak(ref, div, period, cycles=16):
    """Peak-to-peak phase error over the last cycles."""
    _, errors = phase_errors(ref, div, period)
    tail = last_cycles(errors, cycles)
    return float(tail.max() - tail.min())


def frequency_error_ppm(div, period, cycles=16):
    """Mean divider period over the last cycles against the reference period, in ppm (magnitude)."""
    tail = last_cycles(div, cycles + 1)
    mean = (tail[-1] - tail[0]) / cycles
    return float(abs(mean / period - 1.0) * 1e6)


def count_errors(osc, div, expected):
    """Divider periods whose count of oscillator edges differs from the expected ratio.

    expected is one ratio for every period or a sequence, one for each period between
    consecutive divider edges.
    """
    osc = np.asarray(osc, dtype=float)
    div = np.asarray(div, dtype=float)
    if len(div) < 2:
        raise ValueError("fewer than two divider edges")
    if len(osc) == 0:
        raise ValueError("no oscillator edges")
    if osc[0] > div[0] or osc[-1] < div[-1]:
        raise ValueError("oscillator edges do not span the divider edges")
    counts = np.array([np.count_nonzero((osc >= a) & (osc < b)) for a, b in zip(div, div[1:])])
    expected = np.broadcast_to(np.asarray(expected), counts.shape)
    return int(np.count_nonzero(counts != expected)), counts


def cycle_charges(times, ref_edges, capacitors):
    """Net charge into the filter in each reference cycle, from its capacitor voltages.

    capacitors is a list of (capacitance, voltage samples). The charge that entered the filter
    between two reference edges is the sum of C dV over its capacitors, because the filter
    holds every coulomb the pump delivers.
    """
    times = np.asarray(times, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < 2:
        raise ValueError("fewer than two reference edges")
    if ref_edges[0] < times[0] or ref_edges[-1] > times[-1]:
        raise ValueError("reference edges outside the waveform")
    total = np.zeros(len(ref_edges))
    for capacitance, volts in capacitors:
        volts = np.asarray(volts, dtype=float)
        if len(volts) != len(times):
            raise ValueError("capacitor waveform length differs from time")
        total += capacitance * np.interp(ref_edges, times, volts)
    return np.diff(total)


def wrong_corrections(errors, charges, threshold=0.0):
    """Cycles whose net charge opposes the phase error (a late divider needs positive charge)."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(errors) != len(charges) or len(errors) == 0:
        raise ValueError("one charge is needed for each phase error")
    judged = np.abs(errors) > threshold
    opposed = np.sign(charges) != np.sign(errors)
    return int(np.count_nonzero(judged & opposed))


def average_power(times, current, volts, t_from, t_to):
    """Mean power drawn from a supply over a window (current as ngspice gives it: negative out)."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(times) != len(current) or len(times) < 2:
        raise ValueError("time and current differ in length")
    if t_to <= t_from or t_from < times[0] or t_to > times[-1]:
        raise ValueError("window outside the waveform")
    grid = np.linspace(t_from, t_to, 20001)
    drawn = -np.interp(grid, times, current)
    return float(volts * np.trapezoid(drawn, grid) / (t_to - t_from))
