"""Tuning curves of the dco: python3 -m nutap.plots.dco_tuning RUN_FOLDER PNG

RUN_FOLDER is the folder of one dco bench run (it holds header.spice, cells.spice and dco_tuning.csv).
The fine curves of the bands nearest 3, 4 and 5 GHz are simulated here with the same deck."""
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nutap.corner import Corner
from nutap.dco_tune import FINES, fitted_scale, sweep

CURVE_TARGETS = (3.0e9, 4.0e9, 5.0e9)
CURVE_CODES = tuple(range(0, FINES, 128)) + (FINES - 1,)


def run_corner(folder):
    header = (folder / "header.spice").read_text()
    name = header.split("\n")[0].lstrip("* ").strip()
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header).group(1))
    return Corner(name=name, process=name, vdd=vdd, temp=0, params={}, header=folder / "header.spice",
                  netlist=folder / "cells.spice", folder=folder / "plot")


def read_ends(folder):
    with open(folder / "dco_tuning.csv") as stream:
        return {(int(row["band"]), int(row["fine"])): float(row["frequency_hz"]) for row in csv.DictReader(stream)}


def curves(corner, ends):
    bands = sorted({band for band, _ in ends})
    chosen = sorted({min(bands, key=lambda band: abs((ends[band, 0] + ends[band, FINES - 1]) / 2 - target))
                     for target in CURVE_TARGETS})
    scale = fitted_scale(1 / ends[bands[-1], FINES - 1], 1 / ends[bands[0], 0])
    points = [(band, fine) for band in chosen for fine in CURVE_CODES if (band, fine) not in ends]
    shares = [points[0::2], points[1::2]]
    with ThreadPoolExecutor(2) as pool:
        parts = pool.map(lambda item: sweep(corner, item[1], corner.folder, f"curve{item[0]}", scale=scale), enumerate(shares))
    measured = dict(ends)
    for part in parts:
        measured.update({point: 1 / value[0] for point, value in part.items()})
    return {band: [(fine, measured[band, fine]) for fine in CURVE_CODES] for band in chosen}, len(points)


def plot(ends, fine_curves, path, caption):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=90)
    for band, curve in fine_curves.items():
        left.plot([fine for fine, _ in curve], [value / 1e9 for _, value in curve], marker="o", markersize=3,
                  label=f"BAND {band}")
    left.set_xlabel("FINE")
    left.set_ylabel("CKOUT frequency (GHz)")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    bands = sorted({band for band, _ in ends})
    right.plot(bands, [ends[band, 0] / 1e9 for band in bands], marker=".", label="FINE 0")
    right.plot(bands, [ends[band, FINES - 1] / 1e9 for band in bands], marker=".", label=f"FINE {FINES - 1}")
    right.axhspan(3.0, 5.0, color="tab:green", alpha=0.1)
    right.set_xlabel("BAND")
    right.set_ylabel("CKOUT frequency (GHz)")
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    figure.text(0.5, 0.01, caption, ha="center", fontsize=7, wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder = Path(sys.argv[1]).resolve()
    corner = run_corner(folder)
    ends = read_ends(folder)
    fine_curves, extra = curves(corner, ends)
    try:
        shown = folder.relative_to(Path.cwd())
    except ValueError:
        shown = folder
    caption = (f"Schematic dco and outbuf at {corner.name}, CKOUT loaded by 16 flop clock-input stages and 5 fF. "
               f"Band end points: dco bench run in {shown}; fine curves: {extra} more runs of the same deck.")
    plot(ends, fine_curves, sys.argv[2], caption)


if __name__ == "__main__":
    main()
