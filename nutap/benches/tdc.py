import os
import resource
import sys
from pathlib import Path
from string import Template

import numpy as np

from nutap import corner as corners
from nutap import devices, measure, spice, transfer

REFERENCE = 4e-9
FIRST_EDGE = 1e-9
RELEASE = 0.7e-9
CMP_EDGE = 20e-12
FREF_EDGE = 50e-12
# maximum time step, checked by a run at half of it (NUTAP_TDC_STEP_SCALE=0.5); the ff models at -40 C
# stop the run with timestep too small at 4 and 5 ps, and the model bench's short sweep at ff at 2 ps
STEP = 5e-12
COLD_STEP = 1e-12
# the conversions walk over the TAU's amplify window, 0.5 to 3.4 ns after FREF
STARTS = (0.5e-9, 1.8e-9, 3.0e-9)
# the refinements only place code edges, so they clock FREF faster to save time; hold and clear are
# judged in the first run at the real reference
FINE_REFERENCE = 1.5e-9
FINE_STARTS = (0.5e-9,)
# the TAU's reset, which pulls both comparator outputs low, follows DONE
RESET_AFTER = 0.3e-9
CAPTURE_HOLD = 50e-12
# the hold window opens once DONE's own edge has passed the rail region
DONE_EDGE = 10e-12
CLEARED_BY = 0.4e-9
COARSE = np.arange(-264, 265, 24.0)
BEYOND = (-420.0, 420.0)
REFINEMENTS = 4
OUTPUTS = ["done", "range"] + [f"t{i}" for i in range(15)]
SIGNALS = ["cmp_p", "cmp_n", "fref"] + OUTPUTS
# with the samplers clear, the start line reads zeros and the stop line ones (code 7)
CLEARED = np.array([1] * 7 + [0] * 8)


def step_scale():
    return float(os.environ.get("NUTAP_TDC_STEP_SCALE", "1"))


class Schedule:
    """Source breakpoints for one run: a FREF edge a cycle and at most one conversion in each."""

    def __init__(self, vdd, period=REFERENCE, starts=STARTS):
        self.vdd = vdd
        self.period = period
        self.starts = starts
        self.fref = [(0.0, 0.0)]
        self.cmp_p = [(0.0, 0.0)]
        self.cmp_n = [(0.0, 0.0)]
        self.cycles = []

    def pulse(self, points, rise, fall, edge):
        points += [(rise, 0.0), (rise + edge, self.vdd), (fall, self.vdd), (fall + edge, 0.0)]

    def cycle(self, kind, dt=0.0):
        """kind is convert (CMP_N dt after CMP_P, in ps), start or stop (that edge alone), or idle."""
        edge = FIRST_EDGE + len(self.cycles) * self.period
        self.pulse(self.fref, edge, edge + self.period / 2, FREF_EDGE)
        start = edge + self.starts[len(self.cycles) % len(self.starts)]
        p, n = (start, start + dt * 1e-12) if dt >= 0 else (start - dt * 1e-12, start)
        fall = max(p, n) + RESET_AFTER
        if kind in ("convert", "start"):
            self.pulse(self.cmp_p, p, fall, CMP_EDGE)
        if kind in ("convert", "stop"):
            self.pulse(self.cmp_n, n, fall, CMP_EDGE)
        self.cycles.append((kind, dt, edge))

    def stop(self):
        """End of the run: the FREF edge that captures the last cycle, and the clear after it."""
        edge = FIRST_EDGE + len(self.cycles) * self.period
        self.pulse(self.fref, edge, edge + self.period / 2, FREF_EDGE)
        return edge + CLEARED_BY + 0.1e-9


def pwl(points):
    return " ".join(f"{t:.9g} {v:.4g}" for t, v in points)


def deck(corner, plan, stop, name, step):
    return Template(Path("benches/tdc_sweep.sp").read_text()).substitute(
        includes=spice.includes(corner), fref=pwl(plan.fref), cmp_p=pwl(plan.cmp_p), cmp_n=pwl(plan.cmp_n),
        rstn=pwl([(0.0, 0.0), (RELEASE, 0.0), (RELEASE + CMP_EDGE, corner.vdd)]), stop=f"{stop:.9g}",
        step=f"{step:.4g}", name=name)


def simulate(corner, plan, name):
    stop = plan.stop()
    step = (COLD_STEP if corner.temp < 0 else STEP) * step_scale()
    try:
        spice.run(deck(corner, plan, stop, name, step), corner.folder, name, minutes=30)
    except spice.SimulationError as error:
        # the kit's models stop a run now and then at a step that serves the rest; one rerun at half the
        # step is allowed, and a second stop fails the bench
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{name}: {error}; rerun at {step / 2:.3g} s", file=sys.stderr)
        spice.run(deck(corner, plan, stop, name, step / 2), corner.folder, name, minutes=30)
    table = spice.read_table(corner.folder / f"{name}.txt")
    if table.shape[1] != 2 * len(SIGNALS):
        raise spice.SimulationError(f"{name}: {table.shape[1]} columns in the table, {2 * len(SIGNALS)} expected")
    if table[-1, 0] < stop * 0.999:
        raise spice.SimulationError(f"{name}: the table ends at {table[-1, 0]:.4g} s of {stop:.4g} s")
    return table[:, 0], {signal: table[:, 2 * i + 1] for i, signal in enumerate(SIGNALS)}


def judge(t, wave, plan, vdd):
    """Per cycle: the code and RANGE captured at the next FREF edge, DONE delay, and the hold and clear checks."""
    half = vdd / 2
    fref = measure.crossings(t, wave["fref"], half)
    if fref.size != len(plan.cycles) + 1:
        raise spice.SimulationError(f"{fref.size} FREF edges at the TDC, {len(plan.cycles) + 1} expected")
    captured = {name: transfer.levels(t, wave[name], fref[1:], vdd) for name in OUTPUTS}
    thermometer = np.array([captured[f"t{i}"] for i in range(15)]).T.astype(int)
    codes = thermometer.sum(axis=1)

    cleared_at = fref + CLEARED_BY
    after = {name: transfer.levels(t, wave[name], cleared_at, vdd) for name in OUTPUTS}
    cleared = ~after["done"] & ~after["range"]
    cleared &= np.all(np.array([after[f"t{i}"] for i in range(15)]).T == CLEARED, axis=1)

    p_rise = measure.crossings(t, wave["cmp_p"], half)
    n_rise = measure.crossings(t, wave["cmp_n"], half)
    done_rise = measure.crossings(t, wave["done"], half)
    holds, delays = [], []
    for k, (kind, _, _) in enumerate(plan.cycles):
        inside = lambda times: times[(times > fref[k]) & (times < fref[k + 1])]
        rises = inside(done_rise)
        if kind != "convert":
            holds.append(rises.size == 0 and not captured["done"][k])
            continue
        p, n = inside(p_rise), inside(n_rise)
        if rises.size != 1 or p.size != 1 or n.size != 1:
            holds.append(False)
            continue
        later = max(p[0], n[0])
        windows = [(rises[0] + DONE_EDGE, fref[k + 1] + CAPTURE_HOLD)]
        steady = not any(transfer.changed(t, wave[name], vdd, windows)[0] for name in OUTPUTS)
        holds.append(steady and captured["done"][k])
        delays.append(rises[0] - later)
    dt = np.array([(n - p) * 1e12 for p, n in zip(*edge_pairs(t, wave, plan, fref, half))])
    hold_errors = int(np.count_nonzero(~(np.array(holds) & cleared[1:])) + (0 if cleared[0] else 1))
    return dt, codes, captured["range"], hold_errors, np.array(delays)


def edge_pairs(t, wave, plan, fref, half):
    """The CMP_P and CMP_N rising edges of every conversion, measured at the TDC pins."""
    p_rise = measure.crossings(t, wave["cmp_p"], half)
    n_rise = measure.crossings(t, wave["cmp_n"], half)
    ps, ns = [], []
    for k, (kind, _, _) in enumerate(plan.cycles):
        if kind != "convert":
            continue
        p = p_rise[(p_rise > fref[k]) & (p_rise < fref[k + 1])]
        n = n_rise[(n_rise > fref[k]) & (n_rise < fref[k + 1])]
        if p.size != 1 or n.size != 1:
            raise spice.SimulationError(f"cycle {k}: {p.size} CMP_P and {n.size} CMP_N edges, one each expected")
        ps.append(p[0])
        ns.append(n[0])
    return ps, ns


def main():
    corner = corners.from_env()
    vdd = corner.vdd

    # reset, one edge alone each way, a cycle without edges, then the coarse sweep and both ends
    plan = Schedule(vdd)
    for kind in ("start", "stop", "idle"):
        plan.cycle(kind)
    for dt in np.concatenate((COARSE, BEYOND)):
        plan.cycle("convert", dt)
    t, wave = simulate(corner, plan, "tdc_coarse")
    dt, codes, ranges, hold_errors, delays = judge(t, wave, plan, vdd)
    conversion = np.array([kind == "convert" for kind, _, _ in plan.cycles])
    codes, ranges = codes[conversion], ranges[conversion]
    range_errors = transfer.range_errors(codes, ranges)
    beyond = np.abs(dt) > max(abs(d) for d in BEYOND) - 40
    range_errors += int(np.count_nonzero(~ranges[beyond]))

    # halve the interval around every code edge in each refinement
    for refinement in range(REFINEMENTS):
        inside = ~beyond
        low, high = transfer.brackets(dt[inside], codes[inside])
        probes = np.unique(np.round((low + high) / 2, 2))
        plan = Schedule(vdd, FINE_REFERENCE, FINE_STARTS)
        for probe in probes:
            plan.cycle("convert", probe)
        t, wave = simulate(corner, plan, f"tdc_fine{refinement + 1}")
        more_dt, more_codes, more_ranges, _, _ = judge(t, wave, plan, vdd)
        dt = np.concatenate((dt, more_dt))
        codes = np.concatenate((codes, more_codes))
        beyond = np.concatenate((beyond, np.zeros(more_dt.size, dtype=bool)))
        range_errors += transfer.range_errors(more_codes, more_ranges)

    order = np.argsort(dt[~beyond])
    result = transfer.transfer(dt[~beyond][order], codes[~beyond][order])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cell = "tdc cell\nxdut vdd 0 rstn cmp_p cmp_n fref " + " ".join(f"t{i}" for i in range(15)) + " range done tdc\n"
    spice.emit("tdc.lsb_ps", result.lsb)
    spice.emit("tdc.dnl_max_lsb", result.dnl_max)
    spice.emit("tdc.midscale_ps", result.offset)
    spice.emit("tdc.done_ps", float(np.max(delays)) * 1e12)
    spice.emit("tdc.range_errors", range_errors)
    spice.emit("tdc.hold_errors", hold_errors)
    spice.emit("tdc.devices", devices.transistors(cell, corner.netlist))
    spice.emit("tdc.cpu_s", used.ru_utime + used.ru_stime)
    print("code edges (ps) " + " ".join(f"{edge:.1f}" for edge in result.edges), file=sys.stderr)


if __name__ == "__main__":
    main()
