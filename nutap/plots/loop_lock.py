"""Lock transient of a transistor loop run: python3 -m nutap.plots.loop_lock TRACE PNG CAPTION"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nutap import loop_trace


def plot(rows, path, caption):
    cycles = [row["cycle"] for row in rows]
    figure, (phase, fine) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=90)
    phase.step(cycles, [row["d"] - 8 for row in rows], where="post", color="tab:blue")
    locked = [row["cycle"] for row in rows if row["locked"]]
    if locked:
        phase.axvline(locked[0], color="tab:green", linestyle="--", linewidth=1, label="lock asserted")
        phase.legend(loc="upper right", fontsize=8)
    phase.set_ylabel("TDC code - 8 (LSB)")
    phase.set_ylim(-8.5, 7.5)
    phase.grid(alpha=0.3)
    fine.step(cycles, [row["fine"] for row in rows], where="post", color="tab:red")
    fine.set_ylabel("FINE")
    fine.set_xlabel("reference cycle")
    fine.grid(alpha=0.3)
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    plot(loop_trace.read(sys.argv[1]), sys.argv[2], sys.argv[3])
