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
    t, source, fref, ckr, supply = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]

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
    power = measure.mean_power(t, -supply, vdd, inputs[1] - 0.2e-9, inputs[9] - 0.2e-9)

    spice.emit("refbuf.fref_delay_ps", fref_delay * 1e12)
    spice.emit("refbuf.ckr_delay_min_ps", ckr_delay.min() * 1e12)
    spice.emit("refbuf.ckr_delay_max_ps", ckr_delay.max() * 1e12)
    spice.emit("refbuf.power_mw", power * 1e3)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("refbuf.devices", devices.transistors(deck, corner.netlist))
    spice.emit("refbuf.cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"refbuf bench: {error}")
