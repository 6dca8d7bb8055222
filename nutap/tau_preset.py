LEAD = {"tt": 30, "ss": 30, "ff": 30}


def lead(corner):
    """The LEAD register's preset at this corner."""
    if corner.name not in LEAD:
        raise ValueError(f"no LEAD preset for corner {corner.name}; the presets are for {', '.join(LEAD)}")
    return LEAD[corner.name]
