import sys
from pathlib import Path
from string import Template

import numpy as np

from nutap import corner as corners
from nutap import measure, spice, transfer

EDGE = 20e-12
REFERENCE = 4e-9
COARSE = np.arange(-204e-12, 205e-12, 12e-12)
REFINEMENTS = 3
LEAD = 0.2e-9
HOLD = 0.55e-9
READ = 0.3e-9
SIGNALS = ["cmp_p", "cmp_n", "done", "d0", "d1", "d2", "d3", "range", "valid", "par", "supply"]


class Schedule:
    def __init__(self, vdd):
        self.vdd = vdd
        self.fref = [(0.0, 0.0)]
        self.cmp_p = [(0.0, 0.0)]
        self.cmp_n = [(0.0, 0.0)]
        self.edges = []

    def pulse(self, points, rise, fall):
        points += [(rise, 0.0), (rise + EDGE, self.vdd), (fall, self.vdd), (fall + EDGE, 0.0)]

    def reference(self, start, high):
        self.pulse(self.fref, start, start + high)
        self.edges.append(start)

    def conversion(self, start, dt):
        p, n = (start, start + dt) if dt >= 0 else (start - dt, start)
        fall = max(p, n) + HOLD
        self.pulse(self.cmp_p, p, fall)
        self.pulse(self.cmp_n, n, fall)
        return fall

    def sweep(self, start, steps):
        for dt in steps:
            self.reference(start, 0.2e-9)
            start = self.conversion(start + LEAD, dt) + 0.12e-9
        self.reference(start, 0.2e-9)
        return start + 0.5e-9


def pwl(points):
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def simulate(corner, plan, release, stop, name):
    # the ff models at -40 C stop on the source edges with a 2 ps step
    step = "1p" if corner.temp < 0 else "2p"
    deck = Template(Path("benches/tdc_sweep.sp").read_text()).substitute(
        includes=spice.includes(corner), fref=pwl(plan.fref), cmp_p=pwl(plan.cmp_p), cmp_n=pwl(plan.cmp_n),
        rstn=pwl([(0.0, 0.0), (release, 0.0), (release + EDGE, corner.vdd)]), stop=f"{stop:.6g}", step=step, name=name)
    spice.run(deck, corner.folder, name, minutes=30)
    table = spice.read_table(corner.folder / f"{name}.txt")
    return table[:, 0], {signal: table[:, 2 * i + 1] for i, signal in enumerate(SIGNALS)}


def decode(t, wave, plan, first, conversions, vdd):
    """Codes and time differences of the conversions read at edges first + 1 onwards; a wrong flag raises."""
    reads = np.array(plan.edges) + READ
    bits = {name: transfer.levels(t, wave[name], reads, vdd) for name in ("d0", "d1", "d2", "d3", "range", "valid", "par")}
    codes = (bits["d0"] * 1 + bits["d1"] * 2 + bits["d2"] * 4 + bits["d3"] * 8).astype(int)
    window = slice(first + 1, first + 1 + conversions)
    problems = []
    if not np.all(bits["valid"][window]):
        problems.append("VALID low after a conversion")
    parity = bits["par"][1:].astype(int)
    if np.any(parity[1:] == parity[:-1]):
        problems.append("PAR does not alternate")
    if np.any(bits["range"][window] != ((codes[window] == 0) | (codes[window] == 15))):
        problems.append("RANGE disagrees with the code")
    p_rise = measure.crossings(t, wave["cmp_p"], vdd / 2)
    n_rise = measure.crossings(t, wave["cmp_n"], vdd / 2)
    done = measure.crossings(t, wave["done"], vdd / 2)
    if not (p_rise.size == n_rise.size == done.size):
        problems.append(f"{p_rise.size} CMP_P, {n_rise.size} CMP_N and {done.size} DONE edges")
    if problems:
        sys.exit("tdc bench: " + "; ".join(problems))
    dt = (n_rise - p_rise)[-conversions:] * 1e12
    return dt, codes[window], bits, np.median(done - n_rise) * 1e12


def brackets(dt, codes):
    """Interval that holds each code edge, read by code density like transfer.transfer."""
    order = np.argsort(dt)
    dt, codes = dt[order], codes[order]
    below = np.array([np.count_nonzero(codes < c) for c in range(1, 16)])
    if below.min() < 1 or below.max() >= dt.size:
        sys.exit("tdc bench: the coarse sweep does not reach codes 0 and 15")
    return dt[below - 1], dt[below]


def main():
    corner = corners.from_env()
    vdd = corner.vdd

    # reset, a conversion each in two 250 MHz cycles, a skipped cycle, then the coarse sweep
    plan = Schedule(vdd)
    for k in range(4):
        plan.reference(1e-9 + k * REFERENCE, REFERENCE / 2)
    plan.conversion(6e-9, 20e-12)
    plan.conversion(10e-9, -20e-12)
    stop = plan.sweep(1e-9 + 4 * REFERENCE, COARSE)
    t, wave = simulate(corner, plan, 2e-9, stop, "tdc_coarse")
    dt, codes, bits, delay = decode(t, wave, plan, 4, COARSE.size, vdd)
    if list(bits["valid"][:5].astype(int)) != [0, 0, 1, 1, 0]:
        sys.exit(f"tdc bench: VALID over reset, two conversions and a skipped cycle read {bits['valid'][:5].astype(int)}")
    power = measure.mean_power(t, -wave["supply"], vdd, plan.edges[1] - 0.1e-9, plan.edges[3] - 0.1e-9)

    # halve the interval around every code edge in each refinement
    for refinement in range(REFINEMENTS):
        low, high = brackets(dt, codes)
        probes = np.unique(np.round((low + high) / 2, 2)) * 1e-12
        plan = Schedule(vdd)
        stop = plan.sweep(0.8e-9, probes)
        t, wave = simulate(corner, plan, 0.5e-9, stop, f"tdc_fine{refinement + 1}")
        more_dt, more_codes, _, _ = decode(t, wave, plan, 0, probes.size, vdd)
        dt, codes = np.concatenate((dt, more_dt)), np.concatenate((codes, more_codes))

    order = np.argsort(dt)
    result = transfer.transfer(dt[order], codes[order])
    spice.emit("tdc.lsb_ps", result.lsb)
    spice.emit("tdc.dnl_lsb_max", result.dnl_max)
    spice.emit("tdc.offset_ps", result.offset)
    spice.emit("tdc.power_mw", power * 1e3)
    print(f"DONE {delay:.1f} ps after CMP_N; code edges (ps) " + " ".join(f"{e:.1f}" for e in result.edges), file=sys.stderr)


if __name__ == "__main__":
    main()
