import csv
from pathlib import Path

COLUMNS = ("cycle", "d", "range", "valid", "count", "fine", "lead", "locked", "integrator", "rstn")


def read(path, columns=COLUMNS):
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
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=headers[-1] + 2):
        if None in row or None in row.values():
            raise ValueError(f"{path} line {number} has {len(row) - (None in row)} fields, not {len(reader.fieldnames)}")
        try:
            rows.append({key: int(value) for key, value in row.items()})
        except ValueError:
            raise ValueError(f"{path} line {number} is not a row of integers: {row}") from None
    if not rows:
        raise ValueError(f"{path} holds no cycle")
    cycles = [row["cycle"] for row in rows]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise ValueError(f"{path} skips or repeats a cycle")
    return rows


def lock_figures(rows, held=8):
    """First run of held consecutive cycles with lock asserted, every one valid with RANGE clear.

    locked is 1 if there is one; lock_cycle is its first cycle and state is its last row, the state
    that a run started in lock takes over.
    """
    run = []
    for row in rows:
        if row["locked"] == 1 and row["valid"] == 1 and row["range"] == 0:
            run.append(row)
            if len(run) == held:
                return {"locked": 1, "lock_cycle": run[0]["cycle"], "state": run[-1], "cycles": len(rows)}
        else:
            run = []
    return {"locked": 0, "lock_cycle": None, "state": rows[-1], "cycles": len(rows)}


def lead_base(row):
    """LEAD base of a row: the servo's base where the trace has it, else the code on the pins."""
    return row.get("lead_base", row["lead"])
