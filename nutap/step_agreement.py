import math
from pathlib import Path

import numpy as np

from nutap import icarus, loop_checks, loop_trace, spice

ROOT = Path(__file__).resolve().parents[1]
TOP = "step_bench"

# The settling window is the first 48 reference cycles from the step, the settling run's 56 cycles less the 8
# held for lock. A response has settled once it stays within 25% of the step to the window's end.
WINDOW_CYCLES = 48
SETTLED_FRACTION = 0.25


def checked(errors, name):
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or len(values) < WINDOW_CYCLES:
        raise ValueError(f"the {name} response has {values.size} cycles, fewer than the {WINDOW_CYCLES} of the window")
    values = values[:WINDOW_CYCLES]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} response is not finite in the window")
    return values


def rms(errors, name="phase error"):
    """RMS over the settling window."""
    return float(np.sqrt(np.mean(checked(errors, name) ** 2)))


def settle_cycles(errors, step, name="phase error"):
    """Reference cycles from the step until the error stays within SETTLED_FRACTION of it to the window's end;
    None if it is outside at the window's end."""
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"the step is {step}")
    outside = np.flatnonzero(np.abs(checked(errors, name)) > SETTLED_FRACTION * abs(step))
    if outside.size == 0:
        return 0
    if outside[-1] == WINDOW_CYCLES - 1:
        return None
    return int(outside[-1]) + 1


def relative(value, reference):
    """Difference from reference in % of it."""
    if reference == 0:
        raise ValueError("the transistor value is zero, so no relative difference exists")
    return abs(value - reference) / abs(reference) * 100


def agreement(transistor, model, step):
    """Relative differences of the model's response from the transistors' in RMS phase error and settling time,
    and the larger of the two. Both responses are phase errors per reference cycle from the step, in one unit."""
    result = {"rms": (rms(transistor, "transistor"), rms(model, "model")),
              "settle": (settle_cycles(transistor, step, "transistor"), settle_cycles(model, step, "model"))}
    for name, cycles in zip(("transistor", "model"), result["settle"]):
        if cycles is None:
            raise ValueError(f"the {name} response is still outside {SETTLED_FRACTION:.0%} of the step at the end "
                             f"of the {WINDOW_CYCLES}-cycle window")
    result["rms_pct"] = relative(result["rms"][1], result["rms"][0])
    result["settle_pct"] = relative(result["settle"][1], result["settle"][0])
    result["error_pct"] = max(result["rms_pct"], result["settle_pct"])
    return result


def response(edges, fcw, lock, lsb):
    """Phase error per reference cycle from the lock point, in units of lsb, positive with CKV early."""
    return [-(value - lock) / lsb for value in loop_checks.residuals(edges, fcw)]


def read_edges(path):
    """The step bench's FREF edges, next CKV falling edges and CKV periods, in s."""
    try:
        table = spice.read_table(path)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} is not three finite columns")
    table = table * 1e-12
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1] < table[:, 0]) or np.any(table[:, 2] <= 0):
        raise ValueError(f"{path} holds edges out of order or a period that is not positive")
    return [tuple(float(value) for value in row) for row in table]


def write_table(table, path):
    """An error table for the model's TAU: a count, then phi and error in % of T_CKV a line."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([str(len(table))] + [f"{phi:.9f} {error:.6f}" for phi, error in table]) + "\n")
    return path.resolve()


def options(values):
    lines = []
    for name, value in values.items():
        if isinstance(value, (str, Path)):
            text = f'"{value}"'
        else:
            text = f"{value:.12g}" if isinstance(value, float) else str(int(value))
        lines.append(f"-P{TOP}.{name}={text}")
    return lines


def simulate(folder, values, minutes=5):
    """Compile the step bench with the RTL and run it in folder; returns the trace rows and the edges."""
    folder = Path(folder).resolve()
    for stale in ("logic_trace.csv", "loop_edges.txt"):
        if (folder / stale).exists():
            (folder / stale).unlink()
    text = icarus.run(TOP, sorted((ROOT / "model").glob("*.sv")), folder, ROOT / "rtl", options(values), minutes)
    if "step bench cycles" not in text:
        raise RuntimeError(f"the step bench did not finish; see {folder / (TOP + '.log')}")
    return loop_trace.read(folder / "logic_trace.csv"), read_edges(folder / "loop_edges.txt")
