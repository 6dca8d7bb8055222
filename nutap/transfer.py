import dataclasses

import numpy as np


@dataclasses.dataclass
class Transfer:
    edges: np.ndarray
    lsb: float
    dnl: np.ndarray
    offset: float

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))


def levels(t, v, times, vdd, margin=0.25):
    """Logic levels of v at each of times. A sample within margin * vdd of the mid level is an error, not a guess."""
    t, v, times = np.asarray(t, dtype=float), np.asarray(v, dtype=float), np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(times))):
        raise ValueError("non-finite sample")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("a sample time lies outside the run")
    values = np.interp(times, t, v)
    unsettled = np.abs(values - vdd / 2) < margin * vdd
    if np.any(unsettled):
        first = int(np.argmax(unsettled))
        raise ValueError(f"level {values[first]:.3f} V at {times[first]:.4g} s is neither low nor high")
    return values > vdd / 2


def transfer(dt, codes, top=15):
    """Code edges, mean LSB, DNL of codes 1 to top - 1, and the input at the edge into mid-scale.

    dt must rise strictly and codes must start at 0 and end at top. Edge c lies halfway between the last
    sample coded below c and the next one, so a non-monotonic curve is read by code density."""
    dt = np.asarray(dt, dtype=float)
    codes = np.asarray(codes)
    if dt.ndim != 1 or dt.shape != codes.shape or dt.size < top + 2:
        raise ValueError(f"dt and codes must be equal one-dimensional arrays of at least {top + 2} points")
    if not np.all(np.isfinite(dt)) or np.any(np.diff(dt) <= 0):
        raise ValueError("dt must be finite and strictly rising")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > top:
        raise ValueError(f"codes must be integers from 0 to {top}")
    if codes[0] != 0 or codes[-1] != top:
        raise ValueError(f"the sweep must start at code 0 and end at code {top}")
    below = np.array([np.count_nonzero(codes < c) for c in range(1, top + 1)])
    edges = (dt[below - 1] + dt[below]) / 2
    lsb = (edges[-1] - edges[0]) / (top - 1)
    if lsb <= 0:
        raise ValueError("the codes do not span the sweep")
    dnl = np.diff(edges) / lsb - 1
    return Transfer(edges=edges, lsb=float(lsb), dnl=dnl, offset=float(edges[(top + 1) // 2 - 1]))


def changed(t, v, vdd, windows):
    """For each (start, stop) window, whether v crosses vdd / 2 inside it."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("time and value must be equal finite one-dimensional arrays of two points or more")
    result = []
    for start, stop in windows:
        if not (t[0] <= start < stop <= t[-1]):
            raise ValueError(f"window {start:g} to {stop:g} is empty or outside the run")
        inside = (t > start) & (t < stop)
        levels = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)])) > vdd / 2
        result.append(bool(np.any(levels != levels[0])))
    return np.array(result)


def brackets(dt, codes, top=15):
    """For each code edge 1 to top, the last input coded below it and the next input, read by code density."""
    dt, codes = np.asarray(dt, dtype=float), np.asarray(codes)
    if dt.ndim != 1 or dt.shape != codes.shape or not np.all(np.isfinite(dt)):
        raise ValueError("dt and codes must be equal finite one-dimensional arrays")
    order = np.argsort(dt, kind="stable")
    dt, codes = dt[order], codes[order]
    below = np.array([np.count_nonzero(codes < c) for c in range(1, top + 1)])
    if below.min() < 1 or below.max() >= dt.size:
        raise ValueError(f"the sweep does not reach codes 0 and {top}")
    return dt[below - 1], dt[below]


def range_errors(codes, ranges, top=15):
    """Conversions whose RANGE flag differs from a code at either end of the line."""
    codes, ranges = np.asarray(codes), np.asarray(ranges)
    if codes.ndim != 1 or codes.shape != ranges.shape or ranges.dtype != bool:
        raise ValueError("codes and ranges must be equal one-dimensional arrays, ranges of booleans")
    return int(np.count_nonzero(ranges != ((codes == 0) | (codes == top))))
