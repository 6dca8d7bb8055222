import math

import numpy as np

from nutap import measure

MID_SCALE = 8


def count_errors(rows, fcw):
    """Steps of COUNT (modulo 256) between consecutive cycles that are neither floor nor ceil of FCW.

    Returns (errors, steps).
    """
    if len(rows) < 4:
        raise ValueError(f"{len(rows)} cycles are too few to check the count")
    allowed = {math.floor(fcw) % 256, math.ceil(fcw) % 256}
    steps = [(later["count"] - earlier["count"]) % 256 for earlier, later in zip(rows, rows[1:])]
    return sum(step not in allowed for step in steps), len(steps)


def taken(rows):
    """Rows of the cycles that the logic takes: valid, not EARLY, with the tau released, and not the first
    result (valid, EARLY or LATE) after the release, which the logic discards."""
    kept, seen = [], False
    for row in rows:
        if not row.get("rstn", 1):
            seen = False
            continue
        reading = row["valid"] or row.get("early", 0) or row.get("late", 0)
        if reading and not seen:
            seen = True
            continue
        if row["valid"] and not row.get("early", 0):
            kept.append(row)
    return kept


def valid_codes(rows):
    """(code less mid-scale, RANGE) of each cycle that the logic takes."""
    return [(row["d"] - MID_SCALE, row["range"]) for row in taken(rows)]


def code_trend(rows, start=(2, 6), fall=2, least=3):
    """Code at the first and last valid cycle, and whether it fell from start toward mid-scale.

    falls is 1 if there are at least least valid cycles, the first code is within start, no valid cycle
    reads RANGE, and the last code is at least fall LSB lower and nearer mid-scale. A loop of inverted
    sign would raise the code, a dead one would hold it. Without a valid cycle the codes are None.
    """
    codes = valid_codes(rows)
    if not codes:
        return {"code_start": None, "code_end": None, "falls": 0, "valid_cycles": 0}
    first, last = codes[0][0], codes[-1][0]
    clear = not any(flag for _, flag in codes)
    falls = (len(codes) >= least and clear and start[0] <= first <= start[1] and last <= first - fall
             and abs(last) < abs(first))
    return {"code_start": first, "code_end": last, "falls": int(falls), "valid_cycles": len(codes)}


def reference_edges(time, ckv, fref, vdd):
    """For each FREF rising edge at the tau's pin, the edge time, the first CKV falling edge after it
    and the CKV period around it."""
    rising = measure.crossings(time, fref, vdd / 2, edge="rise")
    falling = np.asarray(measure.crossings(time, ckv, vdd / 2, edge="fall"))
    if len(rising) == 0:
        raise ValueError("FREF never rises")
    if len(falling) < 3:
        raise ValueError("CKV has fewer than three falling edges")
    edges = []
    for when in rising:
        after = int(np.searchsorted(falling, when))
        if after < 1 or after + 1 >= len(falling):
            continue
        period = (falling[after + 1] - falling[after - 1]) / 2
        edges.append((float(when), float(falling[after]), float(period)))
    if not edges:
        raise ValueError("no FREF edge has CKV running around it")
    return edges


def phase_residual(fref_time, ckv_fall, period, phi):
    """Time by which the captured CKV falling edge trails its place at zero TAU error, folded into
    [-T/2, T/2). At zero error the edge falls (3/8 - phi) T after FREF, modulo T. Negative is CKV early."""
    offset = (ckv_fall - fref_time) - (0.375 - phi) * period
    return (offset / period + 0.5) % 1.0 * period - period / 2


def phases(cycles, fcw, start=0.0):
    """Fractional phase of the accumulator at each reference cycle, counted from the first, which is at
    start."""
    fraction = fcw - math.floor(fcw)
    return [(start + (cycle - 1) * fraction) % 1.0 for cycle in cycles]


def residuals(edges, fcw):
    """Phase residual of each reference edge, the first edge being cycle 1."""
    phis = phases(range(1, len(edges) + 1), fcw)
    return [phase_residual(fref, fall, period, phi) for (fref, fall, period), phi in zip(edges, phis)]


def lock_point(residual, codes, lsb):
    """Residual at which the code reads mid-scale, from cycles in lock.

    codes are the TDC codes less mid-scale read for the same cycles; a code above mid-scale means CKV is
    early by that many LSB of lsb at the tau's input, so each residual is corrected by code times lsb.
    """
    pairs = [(value, code) for value, code in zip(residual, codes) if code is not None]
    if len(pairs) < 4:
        raise ValueError(f"{len(pairs)} cycles in range are too few to find the lock point")
    values = np.array([value + code * lsb for value, code in pairs])
    return float(np.median(values))
