import sys
from pathlib import Path
from string import Template

import numpy as np

from nutap import corner as corners
from nutap import counting, measure, spice, transfer

CYCLES = 7
REFERENCE = 4e-9
# a read a little before and after CKR rising must agree, so COUNT is stable across the edge
AROUND = (-40e-12, 0.0, 30e-12)


def simulate(corner, frequency, name):
    period = 1 / frequency
    deck = Template(Path("benches/counter_run.sp").read_text()).substitute(
        includes=spice.includes(corner), edge=f"{0.15 * period:.4g}", width=f"{0.35 * period:.4g}",
        period=f"{period:.6g}", stop=f"{1e-9 + CYCLES * REFERENCE:.6g}", name=name)
    spice.run(deck, corner.folder, name, minutes=30)
    table = spice.read_table(corner.folder / f"{name}.txt")
    return table[:, 0], [table[:, 2 * i + 1] for i in range(11)]


def count_errors(corner, frequency, name):
    vdd = corner.vdd
    t, (ckv, ckr, *bits, supply) = simulate(corner, frequency, name)
    edges = measure.crossings(t, ckv, vdd / 2)
    launches = measure.crossings(t, ckr, vdd / 2, "fall")
    reads = measure.crossings(t, ckr, vdd / 2)
    reads = reads[(reads > launches[0]) & (reads < t[-1] - 0.1e-9)]
    if reads.size < CYCLES - 2:
        raise spice.SimulationError(f"{name}: {reads.size} CKR edges in {CYCLES} reference cycles")
    unstable = 0
    counts = []
    for read in reads:
        values = []
        for shift in AROUND:
            try:
                levels = [transfer.levels(t, bit, [read + shift], vdd)[0] for bit in bits]
            except ValueError:
                values.append(None)
                continue
            values.append(sum(int(level) << k for k, level in enumerate(levels)))
        if None in values or len(set(values)) > 1:
            unstable += 1
        counts.append(values[1] if values[1] is not None else 0)
    wrong = counting.errors(np.array(counts), counting.expected_increments(reads, launches, edges))
    return wrong + unstable, t, supply


def main():
    corner = corners.from_env()
    total = 0
    for frequency in (3.0e9, 5.0e9, 8.0e9):
        wrong, _, _ = count_errors(corner, frequency, f"counter_{frequency / 1e9:.0f}ghz")
        total += wrong
    wrong, t, supply = count_errors(corner, 4.0e9, "counter_4ghz")
    if wrong:
        sys.exit(f"counter bench: {wrong} wrong or unstable counts at 4 GHz")
    power = measure.mean_power(t, -supply, corner.vdd, 1e-9 + 2 * REFERENCE, 1e-9 + 6 * REFERENCE)
    spice.emit("counter.errors", total)
    spice.emit("counter.power_mw", power * 1e3)


if __name__ == "__main__":
    main()
