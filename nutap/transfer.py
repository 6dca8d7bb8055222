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
