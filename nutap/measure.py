import numpy as np


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds a non-finite point")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is rise or fall."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=1):
    """Mean frequency from the rising crossings, the first skip of them dropped."""
    edges = crossings(t, v, level)[skip:]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges after the first {skip}: too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply of vdd over [start, stop]; current is the current out of the supply's positive node."""
    t, current = _checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} is outside the run {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    return vdd * np.trapezoid(values, times) / (stop - start)
