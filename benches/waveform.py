"""Edges, periods and frequency from sampled waveforms."""

import numpy as np


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise ValueError("time and value must be 1-D and of equal length")
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t, v = _checked(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    span = v1 - v0
    share = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1), 0.0)
    return t0 + share * (t1 - t0)


def frequency(t, v, level, t_from=None, t_to=None):
    """Mean frequency from the rising crossings inside a window."""
    times = crossings(t, v, level, "rise")
    if t_from is not None:
        times = times[times >= t_from]
    if t_to is not None:
        times = times[times <= t_to]
    if len(times) < 2:
        raise ValueError("fewer than two rising edges in the window")
    return (len(times) - 1) / (times[-1] - times[0])


def edges_between(edges, start, stop):
    """How many of the edges fall in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))
