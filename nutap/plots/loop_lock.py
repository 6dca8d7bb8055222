"""Lock transient of the loop bench: python3 -m nutap.plots.loop_lock RUN_FOLDER PNG [CAPTION]

RUN_FOLDER is the folder of one loop bench run (it holds settle/run and transistor/run)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nutap import loop_checks, loop_trace

CAPTION = ("loop bench at tt, schematic: settling run with the behavioural oscillator and counter,\n"
           "then the transistor run with every block on transistors")


def series(settle_rows, transistor_rows):
    """Cycles, codes less mid-scale, FINE and the first transistor cycle, the transistor run placed
    after the settling run's last cycle."""
    rows = list(settle_rows)
    first = settle_rows[-1]["cycle"] + 1
    rows += [{**row, "cycle": first + index} for index, row in enumerate(transistor_rows)]
    cycles = [row["cycle"] for row in rows]
    codes = [row["d"] - loop_checks.MID_SCALE if row["valid"] else None for row in rows]
    ranges = [bool(row["valid"] and row["range"]) for row in rows]
    return cycles, codes, ranges, [row["fine"] for row in rows], first


def plot(settle_rows, transistor_rows, path, caption=CAPTION):
    cycles, codes, ranges, fines, first = series(settle_rows, transistor_rows)
    figure, (phase, fine) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=80)
    shown = [(cycle, code) for cycle, code in zip(cycles, codes) if code is not None]
    phase.plot([cycle for cycle, _ in shown], [code for _, code in shown], ".-", color="tab:blue", linewidth=1)
    clipped = [(cycle, code) for cycle, code, flag in zip(cycles, codes, ranges) if flag]
    if clipped:
        phase.plot([cycle for cycle, _ in clipped], [code for _, code in clipped], "x", color="tab:red",
                   label="RANGE set")
    phase.set_ylabel("TDC code - 8 (LSB)")
    phase.set_ylim(-8.5, 7.5)
    locked = next((row["cycle"] for row in settle_rows if row["locked"]), None)
    for axis in (phase, fine):
        axis.axvline(first - 0.5, color="gray", linestyle=":", linewidth=1)
        axis.grid(alpha=0.3)
    if locked is not None:
        phase.axvline(locked, color="tab:green", linestyle="--", linewidth=1, label="lock asserted")
    if clipped or locked is not None:
        phase.legend(loc="lower left", fontsize=8)
    phase.text(first, 6.0, " transistor run", fontsize=8, color="gray")
    fine.step(cycles, fines, where="post", color="tab:red")
    fine.set_ylabel("FINE")
    fine.set_xlabel("reference cycle")
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit(__doc__)
    folder = Path(arguments[0])
    settle_rows = loop_trace.read(folder / "settle" / "run" / "logic_trace.csv")
    transistor_rows = loop_trace.read(folder / "transistor" / "run" / "logic_trace.csv")
    plot(settle_rows, transistor_rows, arguments[1], *arguments[2:])


if __name__ == "__main__":
    main(sys.argv[1:])
