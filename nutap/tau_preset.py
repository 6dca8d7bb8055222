# middle of the window of LEAD codes without EARLY or LATE, from release decks at 4.0 GHz with phi near 0
# (tt 27 to 31, ss 42 to 44, ff 2 to 4). At ss a firing later than about 1.55 ns after FREF costs the next
# cycle, so only 43 and 44 convert cycle after cycle
LEAD = {"tt": 29, "ss": 43, "ff": 3}


def lead(corner):
    """The LEAD register's preset at this corner."""
    if corner.name not in LEAD:
        raise ValueError(f"no LEAD preset for corner {corner.name}; the presets are for {', '.join(LEAD)}")
    return LEAD[corner.name]
