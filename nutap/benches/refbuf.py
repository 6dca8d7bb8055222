import os
import resource
import sys
from pathlib import Path
from string import Template

import numpy as np

from nutap import corner as corners
from nutap import devices, measure, spice

REFERENCE = 4e-9
CYCLES = 10
# CKV at 16.125 periods per reference cycle walks FREF across a full CKV period in eight cycles
CKV = 16.125 / REFERENCE
TAU_NFIN = 4
# maximum time step, checked by a run at half of it (NUTAP_REFBUF_STEP_SCALE=0.5)
STEP = 1e-12


def retiming(t, fref, ckr, ckv, vdd):
    """Per FREF edge: the time from FREF to the CKV rising edge at the block's CKV pin that launched the next
    CKR edge (the last one before it), the delay from that edge to CKR, and the mean CKV period."""
    outputs = measure.crossings(t, fref, vdd / 2)
    retimed = measure.crossings(t, ckr, vdd / 2)
    clocks = measure.crossings(t, ckv, vdd / 2)
    if clocks.size < 2:
        raise spice.SimulationError(f"{clocks.size} CKV edges in the run")
    launches, delays = [], []
    for edge in outputs:
        later = retimed[retimed > edge]
        if later.size == 0:
            raise spice.SimulationError(f"no CKR edge after the FREF edge at {edge:.4g} s")
        before = clocks[clocks < later[0]]
        if before.size == 0:
            raise spice.SimulationError(f"CKR rose at {later[0]:.4g} s before any CKV edge")
        launches.append(before[-1] - edge)
        delays.append(later[0] - before[-1])
    return np.array(launches), np.array(delays), float(np.mean(np.diff(clocks)))


def main():
    corner = corners.from_env()
    vdd = corner.vdd
    period = 1 / CKV
    deck = Template(Path("benches/refbuf_run.sp").read_text()).substitute(
        includes=spice.includes(corner), edge=f"{0.15 * period:.4g}", width=f"{0.35 * period:.4g}",
        period=f"{period:.6g}", stop=f"{1e-9 + CYCLES * REFERENCE:.6g}", tau_nfin=TAU_NFIN,
        step=f"{STEP * float(os.environ.get('NUTAP_REFBUF_STEP_SCALE', '1')):.4g}")
    spice.run(deck, corner.folder, "refbuf_run", minutes=30)
    table = spice.read_table(corner.folder / "refbuf_run.txt")
    if table.shape[1] != 10:
        raise spice.SimulationError(f"refbuf_run: {table.shape[1]} columns in the table, 10 expected")
    t, source, fref, ckr, supply, ckv = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7], table[:, 9]

    inputs = measure.crossings(t, source, vdd / 2)
    outputs = measure.crossings(t, fref, vdd / 2)
    retimed = measure.crossings(t, ckr, vdd / 2)
    if inputs.size != CYCLES or outputs.size != CYCLES:
        raise spice.SimulationError(f"{inputs.size} FREF_IN and {outputs.size} FREF edges for {CYCLES} cycles")
    retimed = retimed[retimed > outputs[0]]
    if retimed.size != CYCLES:
        raise spice.SimulationError(f"{retimed.size} CKR edges after the first FREF edge, not {CYCLES}")
    fref_delay = np.mean(outputs - inputs)
    ckr_delay = retimed - outputs
    launch, launch_delay, ckv_period = retiming(t, fref, ckr, ckv, vdd)
    power = measure.mean_power(t, -supply, vdd, inputs[1] - 0.2e-9, inputs[9] - 0.2e-9)

    spice.emit("refbuf.fref_delay_ps", fref_delay * 1e12)
    spice.emit("refbuf.ckr_delay_min_ps", ckr_delay.min() * 1e12)
    spice.emit("refbuf.ckr_delay_max_ps", ckr_delay.max() * 1e12)
    spice.emit("refbuf.launch_min_periods", launch.min() / ckv_period)
    spice.emit("refbuf.launch_max_periods", launch.max() / ckv_period)
    spice.emit("refbuf.ckv_to_ckr_min_ps", launch_delay.min() * 1e12)
    spice.emit("refbuf.ckv_to_ckr_max_ps", launch_delay.max() * 1e12)
    spice.emit("refbuf.power_mw", power * 1e3)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("refbuf.devices", devices.transistors(deck, corner.netlist))
    spice.emit("refbuf.cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"refbuf bench: {error}")
