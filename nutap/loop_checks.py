"""Figures of the short transistor run: the right count and a correction of the right sign."""


def count_errors(rows, fcw, settle=2):
    """Cycles whose COUNT step (modulo 256) is neither floor nor ceil of FCW, once the logic runs."""
    running = [row for row in rows if row.get("rstn", 1) == 1][settle:]
    if len(running) < 2:
        raise ValueError(f"{len(running)} running cycles are too few to check the count")
    allowed = {int(fcw) % 256, (int(fcw) + 1) % 256}
    steps = [(later["count"] - earlier["count"]) % 256 for earlier, later in zip(running, running[1:])]
    return sum(step not in allowed for step in steps), len(steps)


def sign_errors(rows, preset_fine):
    """Valid cycles off mid-scale whose FINE does not move away from the preset against the TDC code.

    D above 8 means CKV is early, so the loop must pull FINE below its preset, and the other way round.
    Returns (errors, checked).
    """
    checked = errors = 0
    for earlier, later in zip(rows, rows[1:]):
        if not earlier["valid"] or earlier["d"] == 8 or not later.get("rstn", 1):
            continue
        checked += 1
        moved = later["fine"] - preset_fine
        if moved == 0 or (moved > 0) == (earlier["d"] > 8):
            errors += 1
    return errors, checked
