# LEAD base inside the window of codes without EARLY or LATE at 4.0 GHz, from release decks at phi = 1/1024
# (tt 22 to 44, ss 46 to 53, ff about 6 to 13). The coarse lead-in ends on the registers' level, so the window holds
# over phi with a feed-forward slope of 0. At tt the base sits 11 codes below the EARLY edge, where the output
# is no longer short (tau-output-near-amplify); at ss a firing later than about 1.55 ns after FREF costs the
# next cycle, which bounds the window from below
LEAD = {"tt": 33, "ss": 50, "ff": 10}


def lead(corner):
    """The LEAD register's preset at this corner."""
    if corner.name not in LEAD:
        raise ValueError(f"no LEAD preset for corner {corner.name}; the presets are for {', '.join(LEAD)}")
    return LEAD[corner.name]
