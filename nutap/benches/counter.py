import os
import resource
import sys
from pathlib import Path
from string import Template

import numpy as np

from nutap import corner as corners
from nutap import counting, devices, measure, spice, transfer

CYCLES = 7
REFERENCE = 4e-9
FREQUENCIES = (3.0e9, 5.0e9, 8.0e9)
POWER_FREQUENCY = 4.0e9
NEXT_CARRY = 8.0e9
# maximum time step, checked by a run at half of it (NUTAP_COUNTER_STEP_SCALE=0.5)
STEP = 2e-12
# COUNT must hold from well before to well after each CKR rising edge, since the logic captures it there
AROUND = (-1.5e-9, -40e-12, 0.0, 30e-12, 1.5e-9)


def initial_count(frequency, ahead=0):
    """Count at time zero that brings the count to a multiple of 256 at the CKV edge launching the second
    CKR fall, so that edge carries through all eight bits; with ahead = 1 the edge after it does, while the
    latches are closing. The edge is estimated from the sources: the second CKV rising edge after FREF
    falls, with about 40 ps for the reference buffer and flop setup."""
    period = 1 / frequency
    edges = 0.2e-9 + 0.075 * period + period * np.arange(int(2 * CYCLES * REFERENCE * frequency) + 2)
    fref_fall = 1e-9 + 50e-12 + 1.95e-9 + 25e-12 + REFERENCE
    launch = np.searchsorted(edges, fref_fall + 40e-12) + 1
    return int(-(launch + 1 + ahead) % 256)


def state(count):
    """.ic values of the counter's ripple stages for count, with CKV low: a stage whose clock is low holds
    q with x = not q and y precharged, one whose clock is high holds q with x low and y = not q."""
    nodes = ["v(xcounter.ckin)={vdd}", "v(xcounter.ckclk)=0"]
    clock_high = False
    for bit in range(8):
        level = (count >> bit) & 1
        x, y = (0, 1 - level) if clock_high else (1 - level, 1)
        nodes += [f"v(xcounter.q{bit})={{{level}*vdd}}", f"v(xcounter.qb{bit})={{{1 - level}*vdd}}",
                  f"v(xcounter.x{bit})={{{x}*vdd}}", f"v(xcounter.y{bit})={{{y}*vdd}}"]
        clock_high = level == 0
    return "\n+ ".join(" ".join(nodes[start:start + 4]) for start in range(0, len(nodes), 4))


def step_scale():
    return float(os.environ.get("NUTAP_COUNTER_STEP_SCALE", "1"))


def deck(corner, frequency, name, ahead=0):
    period = 1 / frequency
    count = initial_count(frequency, ahead)
    return Template(Path("benches/counter_run.sp").read_text()).substitute(
        includes=spice.includes(corner), edge=f"{0.15 * period:.4g}", width=f"{0.35 * period:.4g}",
        period=f"{period:.6g}", stop=f"{1e-9 + CYCLES * REFERENCE:.6g}", step=f"{STEP * step_scale():.4g}", name=name,
        count=count, state=state(count))


def simulate(corner, frequency, name, ahead=0):
    spice.run(deck(corner, frequency, name, ahead), corner.folder, name, minutes=30)
    table = spice.read_table(corner.folder / f"{name}.txt")
    if table.shape[1] != 22:
        raise spice.SimulationError(f"{name}: {table.shape[1]} columns in the table, 22 expected")
    return table[:, 0], [table[:, 2 * i + 1] for i in range(11)]


def read_counts(t, bits, reads, vdd):
    """COUNT at each read and the number of reads at which COUNT moved within AROUND or sat between levels."""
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
        middle = values[AROUND.index(0.0)]
        if None in values or len(set(values)) > 1:
            unstable += 1
        counts.append(middle if middle is not None else 0)
    return np.array(counts), unstable


def count_errors(t, ckv, ckr, bits, vdd):
    """Wrong read-to-read increments plus unstable reads, and the number of reads."""
    edges = measure.crossings(t, ckv, vdd / 2)
    launches = measure.crossings(t, ckr, vdd / 2, "fall")
    reads = measure.crossings(t, ckr, vdd / 2)
    if launches.size == 0:
        raise spice.SimulationError("CKR never falls")
    reads = reads[(reads + AROUND[0] > launches[0]) & (reads + AROUND[-1] < t[-1])]
    if reads.size < CYCLES - 2:
        raise spice.SimulationError(f"{reads.size} CKR edges to read in {CYCLES} reference cycles")
    counts, unstable = read_counts(t, bits, reads, vdd)
    wrong = counting.errors(counts, counting.expected_increments(reads, launches, edges))
    return wrong + unstable, reads.size


def main():
    corner = corners.from_env()
    total = 0
    for frequency in FREQUENCIES:
        name = f"counter_{frequency / 1e9:.0f}ghz"
        t, (ckv, ckr, *bits, supply) = simulate(corner, frequency, name)
        wrong, reads = count_errors(t, ckv, ckr, bits, corner.vdd)
        spice.emit(f"counter.errors_{frequency / 1e9:.0f}ghz", wrong)
        total += wrong

    # the edge after the launching one carries into bit 4 while the late latches close; kept out of the
    # total, because at ss the ripple outlasts the 8 GHz period, which that corner's oscillator never reaches
    t, (ckv, ckr, *bits, supply) = simulate(corner, NEXT_CARRY, "counter_8ghz_next", ahead=1)
    next_wrong, _ = count_errors(t, ckv, ckr, bits, corner.vdd)

    name = "counter_4ghz"
    t, (ckv, ckr, *bits, supply) = simulate(corner, POWER_FREQUENCY, name)
    wrong, _ = count_errors(t, ckv, ckr, bits, corner.vdd)
    if wrong:
        sys.exit(f"counter bench: {wrong} wrong or unstable counts at 4 GHz")
    power = measure.mean_power(t, -supply, corner.vdd, 1e-9 + 2 * REFERENCE, 1e-9 + 6 * REFERENCE)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    spice.emit("counter.errors", total)
    spice.emit("counter.errors_8ghz_next", next_wrong)
    spice.emit("counter.power_mw", power * 1e3)
    spice.emit("counter.devices", devices.transistors(deck(corner, POWER_FREQUENCY, name), corner.netlist))
    spice.emit("counter.cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"counter bench: {error}")
