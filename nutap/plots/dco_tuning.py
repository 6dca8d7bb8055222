"""Tuning curves of the dco.

    python3 -m nutap.plots.dco_tuning RUN_FOLDER PNG
    python3 -m nutap.plots.dco_tuning --wires2x WIRES2X_FOLDER "tt ss ff" PNG

RUN_FOLDER is the folder of one dco bench run (it holds header.spice, cells.spice and dco_tuning.csv).
The fine curves of the bands nearest 3, 4 and 5 GHz are simulated here with the same deck. With --wires2x,
the lowest, middle and highest bands of the dco runs of make wires2x are drawn at 1x and 2x wire_cap."""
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
WIRES2X_CODES = (256, 512, 768)


def run_corner(folder):
    header = (folder / "header.spice").read_text()
    name = header.split("\n")[0].lstrip("* ").split()[0]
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


def wires2x_folder(out, corner, load):
    folders = [path.parent for path in (Path(out) / f"{corner}_{load}" / "dco" / "spec" / "dco").glob("*/dco_tuning.csv")]
    if len(folders) != 1:
        raise SystemExit(f"{len(folders)} dco runs at {corner} {load} under {out}")
    return folders[0]


def load_curves(out, corner_names):
    """{(corner, load): {band: [(fine, Hz)]}} for the lowest, middle and highest bands, with WIRES2X_CODES between
    the bench's own end points simulated here on each run's deck."""
    result, extra = {}, 0
    for name in corner_names:
        for load in ("1x", "2x"):
            folder = wires2x_folder(out, name, load)
            corner = run_corner(folder)
            ends = read_ends(folder)
            bands = sorted({band for band, _ in ends})
            chosen = (bands[0], bands[len(bands) // 2], bands[-1])
            scale = fitted_scale(1 / ends[bands[-1], FINES - 1], 1 / ends[bands[0], 0])
            points = [(band, fine) for band in chosen for fine in WIRES2X_CODES]
            with ThreadPoolExecutor(2) as pool:
                parts = pool.map(lambda item: sweep(corner, item[1], corner.folder, f"wires2x{item[0]}", scale=scale),
                                 enumerate([points[0::2], points[1::2]]))
            measured = dict(ends)
            for part in parts:
                measured.update({point: 1 / value[0] for point, value in part.items()})
            extra += len(points)
            codes = (0, *WIRES2X_CODES, FINES - 1)
            result[name, load] = {band: [(fine, measured[band, fine]) for fine in codes] for band in chosen}
    return result, extra


def plot_wires2x(curves_by_run, corner_names, path, caption):
    figure, axes = plt.subplots(1, len(corner_names), figsize=(3.2 * len(corner_names) + 1.6, 3.6), dpi=80, sharey=True)
    axes = [axes] if len(corner_names) == 1 else list(axes)
    colours = ("tab:blue", "tab:orange", "tab:red")
    for axis, name in zip(axes, corner_names):
        for load, style in (("1x", "-"), ("2x", "--")):
            for colour, (band, curve) in zip(colours, sorted(curves_by_run[name, load].items())):
                axis.plot([fine for fine, _ in curve], [value / 1e9 for _, value in curve], style, color=colour,
                          marker="o" if load == "1x" else "x", markersize=3, label=f"BAND {band}, {load}")
        axis.axhspan(3.0, 5.0, color="tab:green", alpha=0.08)
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("FINE")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("CKOUT frequency (GHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="center right")
    figure.text(0.45, 0.01, caption, ha="center", fontsize=7, wrap=True)
    figure.tight_layout(rect=(0, 0.08, 0.84, 1))
    figure.savefig(path)


def wires2x_main(arguments):
    if len(arguments) != 3:
        sys.exit(__doc__)
    out, corner_names, path = Path(arguments[0]).resolve(), arguments[1].split(), arguments[2]
    curves_by_run, extra = load_curves(out, corner_names)
    try:
        shown = out.relative_to(Path.cwd())
    except ValueError:
        shown = out
    caption = (f"Schematic dco and outbuf, CKOUT loaded by 16 flop clock-input stages and 5 fF; solid 1x, dashed 2x "
               f"wire_cap. End points from the dco bench runs of make wires2x in {shown}; {extra} more runs of the same "
               f"decks for the codes between.")
    plot_wires2x(curves_by_run, corner_names, path, caption)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--wires2x":
        wires2x_main(sys.argv[2:])
        return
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
