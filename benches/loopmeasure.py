"""Lock figures from the loop runs: phase and frequency error, counts, corrections, power."""

import numpy as np


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"no {name} edges")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} edges are not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} edges are not in time order")
    return values


def _period(period):
    period = float(period)
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")
    return period


def _positive_integer(value, name):
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def reference_cycles(ref, div, period, count, last=True):
    """The last (or first) count reference edges and the phase error at each.

    Edges are picked by their index among the reference edges, and each one is paired with
    the nearest divider edge, which must lie within half a period. The error is t_div - t_ref,
    positive when the divider is late. Any picked edge without its divider edge is an error,
    so a run must go on long enough after its last edge for a late divider edge to arrive.
    """
    ref = _edges(ref, "reference")
    div = _edges(div, "divider")
    period = _period(period)
    count = _positive_integer(count, "count")
    if len(ref) < count:
        raise ValueError(f"{len(ref)} reference edges, {count} needed")
    picked = ref[-count:] if last else ref[:count]

    index = np.searchsorted(div, picked)
    below = div[np.maximum(index - 1, 0)]
    above = div[np.minimum(index, len(div) - 1)]
    nearest = np.where(above - picked < picked - below, above, below)
    errors = nearest - picked
    missing = np.nonzero(np.abs(errors) >= period / 2)[0]
    if len(missing):
        first = picked[missing[0]]
        raise ValueError(f"{len(missing)} of {count} reference edges have no divider edge within "
                         f"half a period (first at {first * 1e9:.3f} ns)")
    if len(np.unique(nearest)) != count:
        raise ValueError("one divider edge pairs with two reference edges")
    return picked, errors


def phase_peak_to_peak(ref, div, period, cycles=16):
    """Peak-to-peak phase error over the last cycles reference edges."""
    _, errors = reference_cycles(ref, div, period, cycles)
    return float(errors.max() - errors.min())


def frequency_error_ppm(ref, div, period, cycles=16):
    """Divider frequency error against the reference over the last cycles reference edges.

    The error is the slope of a straight line fitted to the phase error against time, so one
    cycle's phase at either end of the window moves it little. Returns the magnitude in ppm.
    """
    if cycles < 2:
        raise ValueError("a slope needs two cycles or more")
    times, errors = reference_cycles(ref, div, period, cycles)
    slope = np.polyfit(times - times[0], errors, 1)[0]
    return float(abs(slope) * 1e6)


def settled(errors, cycles=16, tolerance=1e-12):
    """True when the mean phase errors of the last two windows of cycles agree within
    tolerance."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 * cycles:
        raise ValueError(f"{errors.size} phase errors, {2 * cycles} needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors are not finite")
    last = errors[-cycles:].mean()
    before = errors[-2 * cycles:-cycles].mean()
    return bool(abs(last - before) <= tolerance)


def frequency_residual(div_edges, ratio, period):
    """Mean divider period of a free-running ring against the reference period, minus one.

    A ring running fast gives a negative residual. Every divider period must hold ratio ring
    cycles at the nominal rate within half a cycle, because a missed or doubled edge would
    otherwise pass as a large residual.
    """
    div = _edges(div_edges, "divider")
    period = _period(period)
    ratio = float(ratio)
    if not (np.isfinite(ratio) and ratio >= 1):
        raise ValueError(f"ratio must be 1 or more, got {ratio}")
    if len(div) < 2:
        raise ValueError("fewer than two divider edges")
    cycles = np.diff(div) / period * ratio
    wrong = np.nonzero(np.abs(cycles - ratio) >= 0.5)[0]
    if len(wrong):
        raise ValueError(f"divider period {wrong[0]} holds {cycles[wrong[0]]:.2f} ring cycles, "
                         f"not {ratio:g}")
    mean = (div[-1] - div[0]) / (len(div) - 1)
    return float(mean / period - 1.0)


def ring_residual(osc_edges, div_edges, ratio, period):
    """Ring frequency over whole divider periods against ratio times the reference, minus one.

    The ring's edges inside each divider period are averaged, and the residual is read from
    the spacing of those means. The divider's latency, which wanders by a fraction of a ps
    from one edge to the next, drops out, and so does any pattern that repeats every divider
    period. A ring running fast gives a negative residual. Every divider period must hold
    exactly ratio ring edges, and two periods are needed.
    """
    osc = _edges(osc_edges, "oscillator")
    div = _edges(div_edges, "divider")
    period = _period(period)
    ratio = _positive_integer(ratio, "ratio")
    if len(div) < 3:
        raise ValueError(f"{len(div)} divider edges, three needed")
    counts = np.diff(np.searchsorted(osc, div))
    wrong = np.nonzero(counts != ratio)[0]
    if len(wrong):
        raise ValueError(f"divider period {wrong[0]} holds {counts[wrong[0]]} ring edges, "
                         f"not {ratio}")
    first = int(np.searchsorted(osc, div[0]))
    periods = len(div) - 1
    means = osc[first:first + ratio * periods].reshape(periods, ratio).mean(axis=1)
    spacing = np.polyfit(np.arange(periods), means - means[0], 1)[0]
    return float(spacing / period - 1.0)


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
    ref_edges = _edges(ref_edges, "reference")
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


def wrong_corrections(errors, charges, icp):
    """Judged cycles in which the loop does not correct its phase error.

    Cycle k runs from reference edge k to edge k + 1, so errors holds one entry more than
    charges. A cycle is wrong when the error does not move toward zero
    (|e[k + 1]| >= |e[k]|), or when its charge is not icp e[k] within a factor of two, which
    also asks for the same sign. Judging the error catches a loop whose ring frequency falls
    as vctrl rises, where the pump alone looks right. The rule holds before the first zero
    crossing of a step, so the caller judges those cycles only.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    icp = float(icp)
    if errors.ndim != 1 or charges.ndim != 1 or len(charges) == 0:
        raise ValueError("no cycles to judge")
    if len(errors) != len(charges) + 1:
        raise ValueError(f"{len(errors)} phase errors for {len(charges)} charges, "
                         "one more error than charges is needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("phase errors or charges are not finite")
    if not (np.isfinite(icp) and icp > 0):
        raise ValueError(f"icp must be positive, got {icp}")

    towards = np.abs(errors[1:]) < np.abs(errors[:-1])
    expected = icp * errors[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = charges / expected
    follows = (share >= 0.5) & (share <= 2.0)
    return int(np.count_nonzero(~(towards & follows)))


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
