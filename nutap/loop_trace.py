import csv
from pathlib import Path

COLUMNS = ("cycle", "d", "range", "valid", "locked", "fine")


def read(path):
    """The logic's trace, one dict of ints per reference cycle."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} was not written")
    lines = path.read_text().splitlines()
    # ngspice loads the co-simulation library twice, and each load starts the file again
    headers = [index for index, line in enumerate(lines) if line.startswith("cycle,")]
    if not headers:
        raise ValueError(f"{path} has no header line")
    reader = csv.DictReader(lines[headers[-1]:])
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            rows.append({key: int(value) for key, value in row.items()})
        except (TypeError, ValueError):
            raise ValueError(f"{path} line {number} is not a row of integers: {row}") from None
    if not rows:
        raise ValueError(f"{path} holds no cycle")
    return rows


def lock_figures(rows, window=16):
    """locked: 1 if lock is asserted in the last cycle and RANGE stayed clear over the last window cycles."""
    if len(rows) < window:
        raise ValueError(f"{len(rows)} cycles are fewer than the {window} that lock is judged over")
    last = rows[-window:]
    held = rows[-1]["locked"] == 1 and all(row["range"] == 0 and row["valid"] == 1 for row in last)
    first = next((row["cycle"] for row in rows if row["locked"] == 1), None)
    return {"locked": int(held), "lock_cycle": first, "cycles": len(rows)}
