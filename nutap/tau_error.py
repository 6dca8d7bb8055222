"""Cancellation error of the TAU from pin-level edge times."""
import math
from dataclasses import dataclass

import numpy as np

GAIN = 8
OFFSET = 11 / 8


@dataclass
class Cycle:
    phi: float
    period: float
    snapshot: float
    output: float
    error_pct: float


def _times(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional list of times")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a time that is not finite")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} times must rise")
    return array


def captured_edge(fref, falls, phi, period):
    """The CKV falling edge that the snapshot of this FREF edge must take, (11/8 - phi) T after FREF."""
    target = fref + (OFFSET - phi) * period
    index = int(np.argmin(np.abs(falls - target)))
    if abs(falls[index] - target) > period / 4:
        raise ValueError(f"no CKV falling edge near {target:.4e} s for the FREF edge at {fref:.4e} s")
    return falls[index]


def cycles(fref_rises, ckv_falls, cmp_p_rises, cmp_n_rises, phis):
    """One Cycle per FREF edge: dt_S, the output t(CMP_N) - t(CMP_P), and its error over 8 in % of T.

    The ideal output is 8 [(11/8 - phi) T - dt_S] with dt_S and T as measured at the TAU's pins.
    Each comparator edge counts for the FREF edge that precedes it; a cycle without both edges fails.
    """
    fref = _times("FREF", fref_rises)
    falls = _times("CKV", ckv_falls)
    cmp_p = _times("CMP_P", cmp_p_rises)
    cmp_n = _times("CMP_N", cmp_n_rises)
    phis = [float(phi) for phi in phis]
    if len(phis) != len(fref):
        raise ValueError(f"{len(phis)} phases for {len(fref)} FREF edges")
    if any(not (0 <= phi < 1) for phi in phis):
        raise ValueError("every phi must lie in [0, 1)")
    if len(falls) < 3:
        raise ValueError("too few CKV edges for a period")

    result = []
    for index, (start, phi) in enumerate(zip(fref, phis)):
        stop = fref[index + 1] if index + 1 < len(fref) else math.inf
        nearby = falls[(falls > start - 4e-9) & (falls < start + 4e-9)]
        if len(nearby) < 3:
            raise ValueError(f"too few CKV edges around the FREF edge at {start:.4e} s")
        period = float(np.mean(np.diff(nearby)))
        snapshot = captured_edge(start, falls, phi, period) - start
        p = cmp_p[(cmp_p > start) & (cmp_p < stop)]
        n = cmp_n[(cmp_n > start) & (cmp_n < stop)]
        if len(p) == 0 or len(n) == 0:
            raise ValueError(f"the cycle of the FREF edge at {start:.4e} s has no {'CMP_P' if len(p) == 0 else 'CMP_N'} edge")
        output = float(n[0] - p[0])
        ideal = GAIN * ((OFFSET - phi) * period - snapshot)
        result.append(Cycle(phi, period, snapshot, output, (output - ideal) / GAIN / period * 100))
    return result


def summary(runs):
    """Largest error with each run's mean removed, and the largest run mean, both in % of T.

    runs maps (seed, frequency) to the list of errors of that transient; the mean is the static
    offset of that seed at that frequency.
    """
    if not runs:
        raise ValueError("no runs")
    error = offset = 0.0
    for key, errors in runs.items():
        values = np.asarray(errors, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"run {key} has no valid error")
        mean = float(values.mean())
        error = max(error, float(np.max(np.abs(values - mean))))
        offset = max(offset, abs(mean))
    return error, offset


def segments(runs):
    """Largest error of each coarse segment (NR = floor(8 phi)), each run's mean removed, over all runs.

    runs maps a run's key to its list of Cycle; a segment that no run visits fails.
    """
    if not runs:
        raise ValueError("no runs")
    worst = [None] * 8
    for key, cycles in runs.items():
        values = np.asarray([cycle.error_pct for cycle in cycles], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"run {key} has no valid error")
        mean = float(values.mean())
        for cycle, value in zip(cycles, values):
            segment = int(math.floor(8 * cycle.phi))
            size = abs(float(value) - mean)
            worst[segment] = size if worst[segment] is None else max(worst[segment], size)
    missing = [str(segment) for segment, value in enumerate(worst) if value is None]
    if missing:
        raise ValueError(f"no point in coarse segment {', '.join(missing)}")
    return worst
