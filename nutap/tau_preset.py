# tt is the middle of the window found at 4.0 GHz with phi near 0 (about 34 to 42); ss and ff have
# no window inside the LEAD range yet, so they keep the old preset
LEAD = {"tt": 38, "ss": 30, "ff": 30}


def lead(corner):
    """The LEAD register's preset at this corner."""
    if corner.name not in LEAD:
        raise ValueError(f"no LEAD preset for corner {corner.name}; the presets are for {', '.join(LEAD)}")
    return LEAD[corner.name]
