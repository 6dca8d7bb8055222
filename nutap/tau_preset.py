# LEAD base inside the window of codes without EARLY or LATE at 4.0 GHz, from release decks at phi = 1/1024
# (python3 -m nutap.tau_leaves release --leads, schematic): tt 26 to 42, ff 0 to 20. The first firing comes later
# as phi grows, so the presets sit in the upper half of the window. At ss no code converts cleanly (57 and 59 go
# LATE, 61 to 63 EARLY), because the amplify phase there runs about 1.4 ns past AMP, so the ss preset sits between the
# two and the search takes it from there
LEAD = {"tt": 38, "ss": 60, "ff": 18}


def lead(corner):
    """The LEAD register's preset at this corner."""
    if corner.name not in LEAD:
        raise ValueError(f"no LEAD preset for corner {corner.name}; the presets are for {', '.join(LEAD)}")
    return LEAD[corner.name]
