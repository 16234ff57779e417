"""Step response of a transistor loop run against the plant's response to the same step."""

import math
import numbers

import numpy as np

from model.blocks import Blocks
from model.loop import simulate

IN_LOCK_LIMIT = 20e-6
# The undershoot is only read where the response has risen again for this many cycles after
# it, so a window that ends on a still-falling error cannot pass as a smaller undershoot.
EXTREME_MARGIN = 3
GENERATOR = "model/agreement.py: one band and one trim code measured by the loop bench"


class NotInLock(ValueError):
    pass


# features of a step response

def _response(times, errors):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 2:
        raise ValueError("a step response needs two or more (time, error) samples of equal count")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("the step response is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the step response's times do not rise")
    if errors[0] == 0:
        raise ValueError("the step response starts with no error")
    # Past half a period the nearest divider edge is the next one, and the error jumps by a
    # whole period through zero. We refuse such a slip rather than read it as a crossing.
    slips = np.nonzero(np.abs(np.diff(errors)) >= 0.5 * np.diff(times))[0]
    if len(slips):
        raise ValueError(f"the phase error slips a cycle after sample {slips[0]}")
    return times, errors


def _first_crossing(times, errors):
    """Index i where the error, counted in the sense of the step, falls from above zero at i to
    zero or below at i + 1."""
    toward = errors * math.copysign(1.0, errors[0])
    falls = np.nonzero((toward[:-1] > 0) & (toward[1:] <= 0))[0]
    if len(falls) == 0:
        raise ValueError("the phase error never crosses zero")
    return int(falls[0]), toward


def first_zero_crossing(times, errors):
    """Time from the first sample (the step) to the first zero crossing, interpolated."""
    times, errors = _response(times, errors)
    i, toward = _first_crossing(times, errors)
    share = toward[i] / (toward[i] - toward[i + 1])
    return float(times[i] + share * (times[i + 1] - times[i]) - times[0])


def undershoot(times, errors):
    """Largest excursion past zero after the first crossing, as a fraction of the step (the
    first sample)."""
    times, errors = _response(times, errors)
    i, toward = _first_crossing(times, errors)
    return float(-toward[i + 1:].min() / toward[0])


def undershoot_cycle(times, errors):
    """Sample index of the largest excursion past zero after the first crossing."""
    times, errors = _response(times, errors)
    i, toward = _first_crossing(times, errors)
    return i + 1 + int(np.argmin(toward[i + 1:]))


def require_whole_undershoot(times, errors, what, margin=EXTREME_MARGIN):
    """Refuse a response whose undershoot lies within margin cycles of its last sample."""
    cycle = undershoot_cycle(times, errors)
    last = len(errors) - 1
    if last - cycle <= margin:
        raise ValueError(f"the {what}'s undershoot peaks at cycle {cycle} of 0 to {last}, "
                         f"within {margin} cycles of the window's end, so the window may cut "
                         "it short")
    return cycle


def step_error_pct(run, model):
    """The larger of the relative errors of the run's crossing time and undershoot against the
    model's, in %.

    run and model are (times, errors) pairs, each measured from its own step edge. A run whose
    step has the other sign is an error, because a swapped edge otherwise gives a perfect match,
    and so is an undershoot of either that peaks near the window's end.
    """
    run_times, run_errors = _response(*run)
    model_times, model_errors = _response(*model)
    if np.sign(run_errors[0]) != np.sign(model_errors[0]):
        raise ValueError("the run and the model step in opposite senses")
    require_whole_undershoot(run_times, run_errors, "run")
    require_whole_undershoot(model_times, model_errors, "model")
    model_undershoot = undershoot(model_times, model_errors)
    if not model_undershoot > 0:
        raise ValueError("the model has no undershoot to compare with")
    crossing = (first_zero_crossing(run_times, run_errors)
                / first_zero_crossing(model_times, model_errors) - 1)
    overshoot = undershoot(run_times, run_errors) / model_undershoot - 1
    return 100.0 * max(abs(crossing), abs(overshoot))


def require_in_lock(residual, limit=IN_LOCK_LIMIT):
    """Refuse a start whose free-running frequency residual exceeds the limit.

    The comparison assumes the run starts in lock. A residual of 3e-4 moves the step response
    of a perfect model by about 20 %, the whole tolerance of the comparison, where 20 ppm
    moves it by under 2 %.
    """
    residual = float(residual)
    if not math.isfinite(residual):
        raise NotInLock(f"the frequency residual is not finite ({residual})")
    if abs(residual) > limit:
        raise NotInLock(f"frequency residual {residual * 1e6:.1f} ppm exceeds "
                        f"{limit * 1e6:.1f} ppm, so the run did not start in lock")
    return residual


# model

def model_step(band_points, pump_grid_v, up_a, dn_a, filters, *, reset_pulse_s,
               divider_latency_s, ratio, c1_v, cp_v, vctrl_v, residual, corner, fref_hz=250e6,
               cycles=60, step_s=None):
    """The plant's phase error after the run's step, from the run's own start.

    The plant starts at the filter voltages of the run's first reference edge, with its first
    divider edge on that reference edge. From the second reference edge on the reference comes
    step_s early (by default one prescaler period, 2 / (ratio fref)). The ring follows the
    measured band points, scaled so that at vctrl_v its divider period is (1 + residual) of
    the reference period, as frequency_residual measures it from free-running divider edges.
    Returns the reference edge times from the step edge on and the phase error
    (t_div - t_ref) at each, `cycles` of them, with times counted from the step edge.
    """
    require_in_lock(residual)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 2:
        raise ValueError(f"cycles must be an integer of 2 or more, got {cycles!r}")
    points = sorted((float(v), float(f)) for v, f in band_points)
    blocks = Blocks.from_run(
        GENERATOR, corner, fref_hz, filters,
        {"vctrl_v": [v for v, _ in points], "freq_hz": [f for _, f in points]},
        {"vctrl_v": list(pump_grid_v), "up_a": list(up_a), "dn_a": list(dn_a)},
        reset_pulse_s, divider_latency_s, vctrl_v)

    free_hz = ratio * fref_hz / (1.0 + residual)
    ring_scale = free_hz / blocks.band_curve(0).at(float(vctrl_v))
    if step_s is None:
        step_s = 2.0 / (ratio * fref_hz)

    # Two cycles past the last edge, so every returned edge has its divider edge decided.
    trace = simulate(blocks, 0, 0, ratio, cycles + 3, start_nodes=(cp_v, c1_v, vctrl_v),
                     phase_step_s=step_s, step_cycle=1, locked_start=True,
                     ring_scale=ring_scale)
    times = np.asarray(trace.ref_time_s[1:cycles + 1])
    errors = trace.phase_error_s[1:cycles + 1]
    if len(times) != cycles or not np.all(np.isfinite(errors)):
        raise ValueError("the plant left a reference edge without its divider edge")
    return times - times[0], errors
