import json
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from nutap import corner as corners
from nutap import cosim, dco_tune, loop_checks, loop_deck, loop_trace, measure, spice, step_agreement, tau_preset

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FCW = 16 + 3 / 1024
TDC_LSB_INPUT = 2.5e-12
TAU_GAIN = 8
ALPHA_L, RHO_L = 0.14, 0.002
INTEGRATOR_FRACTION = 64

# run lengths in reference cycles
SETTLE_CYCLES = 56
HELD_CYCLES = 8
TRANSISTOR_CYCLES = 10
POWER_SKIP_CYCLES = 2

# phase errors in TDC LSB, positive with CKV early
SETTLE_START_LSB = 12
TRANSISTOR_START_LSB = 4

# maximum time steps, each checked by a run at half of it (NUTAP_LOOP_STEP_SCALE=0.5); the ring on
# transistors stops with "timestep too small" at 5 ps
SETTLE_STEP = 5e-12
TRANSISTOR_STEP = 4e-12

SETTLE_FREF = 1e-9
SETTLE_POR = 0.6e-9
OSCILLATOR_START = 0.5e-9
OSCILLATOR_POINTS = 9
PLACEMENT_RUNS = 2

# the ring runs this long from its .ic kick before the first FREF edge
WARM_UP = 1.5e-9
POR_AFTER_WARM_UP = 1.2e-9
WARM_UP_RUNS = 3
FINE_SETTLED = 0.25

# the logic leaves reset before the first FREF edge, so its first CKR edge counts
POR_BEFORE_FREF = 0.3e-9

# the trace line of a cycle is written when CKR falls, about 2 ns after its FREF edge
ROW_MARGIN = 2.6e-9

# the transistor run starts in lock: no LEAD search, and the tau released after one cycle
STARTED_IN_LOCK = {"LEAD_SEARCH": 0, "START_HOLD_CYCLES": 1}
SETTLE_HOLD = {"START_HOLD_CYCLES": 1}

# the model's POR falls 0.4 ns before its first FREF edge at 2 ns, as in the settling run
MODEL_POR_RELEASE = 1.6e-9
MODEL_START_TOLERANCE = 0.05
LINE_CYCLES = 8


class BenchError(RuntimeError):
    pass


def loop_gain(fine_lsb_hz, frequency_hz):
    """TDC code change for one FINE LSB held one reference cycle."""
    return fine_lsb_hz / frequency_hz / (REFERENCE_HZ * TDC_LSB_INPUT)


def fitted_frequency(tuning, code):
    """Frequency of the dco bench's fit at a FINE code: the period is linear in FINE within a band."""
    period, slope = 1 / tuning["freq_hz"], tuning["fine_lsb_hz"] / tuning["freq_hz"] ** 2
    return 1 / (period - (code - tuning["fine"]) * slope)


def oscillator_points(tuning):
    """FINE codes and frequencies between which the d_osc interpolates."""
    codes = [round(index * 1023 / (OSCILLATOR_POINTS - 1)) for index in range(OSCILLATOR_POINTS)]
    return codes, [fitted_frequency(tuning, code) for code in codes]


def oscillator_model(tuning, phase_degrees):
    """d_osc from the dco bench's fit."""
    codes, frequencies = oscillator_points(tuning)
    return (".model oscillator d_osc(cntl_array=[" + " ".join(map(str, codes)) + "] freq_array=["
            + " ".join(f"{value:.9e}" for value in frequencies) + f"] duty_cycle=0.5 init_phase={phase_degrees:.6f}"
            + " rise_delay=1e-12 fall_delay=1e-12)")


def step_scale():
    scale = float(os.environ.get("NUTAP_LOOP_STEP_SCALE", "1"))
    if not 0.1 <= scale <= 1:
        raise BenchError(f"NUTAP_LOOP_STEP_SCALE {scale} is outside 0.1 to 1")
    return scale


class Run:
    """ngspice runs of one deck with its logic library, each in its own folder."""

    def __init__(self, corner, folder, deck):
        self.corner, self.folder, self.deck = corner, Path(folder), deck
        netlist = Path(corner.netlist).read_text()
        self.includes, self.cells = loop_deck.resolve(deck, netlist)
        reached = loop_deck.needed(deck, self.cells)
        kit = loop_deck.kit_cells(self.cells, reached)
        if kit:
            raise BenchError(f"the loop deck reaches kit or undefined cells: {', '.join(kit)}")
        self.devices = loop_deck.block_counts(deck, self.cells)

    def simulate(self, name, library, setup, minutes):
        """Run the deck in the folder name; returns the log, the CPU seconds and the folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(library, folder / Path(library).name)
        for stale in ("logic_trace.csv", "loop_edges.txt"):
            if (folder / stale).exists():
                (folder / stale).unlink()
        lines = [spice.includes(self.corner).rstrip()]
        lines += [f'.include "{path}"' for path in self.includes]
        (folder / "loop_setup.sp").write_text("\n".join(lines + setup) + "\n")
        # the time-out follows the step count
        before = cpu_seconds()
        log = spice.run(self.deck, folder, "loop_" + name, minutes=minutes / step_scale())
        return log, cpu_seconds() - before, folder


def edge_table(folder, columns=3):
    """Time, CKV and FREF at the tau's pins, and the supply current where the deck writes it."""
    table = spice.read_table(Path(folder) / "loop_edges.txt")
    if table.shape[1] != columns:
        raise BenchError(f"{Path(folder) / 'loop_edges.txt'} has {table.shape[1]} columns, not {columns}")
    return table


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def parameters(line):
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in line.items())


def settle(corner, tuning, library, step):
    """Settling run from a phase error of SETTLE_START_LSB, to lock held HELD_CYCLES cycles."""
    run = Run(corner, corner.folder / "settle", loop_deck.settle_deck())
    fixed = {"fref_delay": SETTLE_FREF, "por_release": SETTLE_POR, "oscillator_start": OSCILLATOR_START,
             "fine_preset": tuning["fine_preset"], "time_step": step}

    # placement: the oscillator's phase is set from a short run with the phase at zero, and then
    # corrected once from a second short run, because the FREF edge at the tau moves by a few ps with
    # the CKV phase
    degrees, cpu = 0.0, 0.0
    for attempt in range(PLACEMENT_RUNS):
        _, used, folder = run.simulate(f"place{attempt}", library, [
            oscillator_model(tuning, degrees), parameters({**fixed, "stop_time": SETTLE_FREF + 0.8e-9})], minutes=10)
        cpu += used
        table = edge_table(folder)
        edge = loop_checks.reference_edges(table[:, 0], table[:, 1], table[:, 2], corner.vdd)[0]
        error = loop_checks.residuals([edge], FCW)[0] + SETTLE_START_LSB * TDC_LSB_INPUT
        degrees = (degrees + error / edge[2] * 360) % 360

    stop = SETTLE_FREF + (SETTLE_CYCLES - 1) * REFERENCE_PERIOD + ROW_MARGIN
    log, used, folder = run.simulate("run", library, [
        oscillator_model(tuning, degrees), parameters({**fixed, "stop_time": stop})], minutes=45)
    rows = loop_trace.read(folder / "logic_trace.csv")
    table = edge_table(folder)
    figures = loop_trace.lock_figures(rows, HELD_CYCLES)
    if table[-1, 0] < stop - 0.1e-9 and "condition met" not in log:
        raise BenchError(f"the settling run stopped at {table[-1, 0] * 1e9:.2f} ns; see {folder}")
    if any(row.get("band", tuning["band"]) != tuning["band"] for row in rows):
        raise BenchError("BAND left its preset, which the behavioural oscillator does not model")
    edges = loop_checks.reference_edges(table[:, 0], table[:, 1], table[:, 2], corner.vdd)
    rising = measure.crossings(table[:, 0], table[:, 2], corner.vdd / 2, edge="rise")
    delay = sum(when - SETTLE_FREF - index * REFERENCE_PERIOD for index, when in enumerate(rising)) / len(rising)
    return {"run": run, "folder": folder, "rows": rows, "edges": edges, "figures": figures, "cpu": cpu + used,
            "refbuf_delay": delay}


def held_start(settled):
    """First held cycle: the lock cycle, or without lock the first of the last HELD_CYCLES rows."""
    lock_cycle = settled["figures"]["lock_cycle"]
    return lock_cycle if lock_cycle is not None else settled["rows"][-1]["cycle"] - HELD_CYCLES + 1


def lock_point(settled):
    """Residual at lock from the held cycles; row c of the trace reads the code of reference cycle c - 1."""
    rows, edges = settled["rows"], settled["edges"]
    residual = loop_checks.residuals(edges, FCW)
    held = held_start(settled)
    pairs = [(residual[row["cycle"] - 2], None if row["range"] else row["d"] - loop_checks.MID_SCALE)
             for row in rows if row["cycle"] >= held and 2 <= row["cycle"] <= len(residual) + 1 and row["valid"]]
    return loop_checks.lock_point([value for value, _ in pairs], [code for _, code in pairs], TDC_LSB_INPUT)


def first_released(rows):
    return next((row["cycle"] for row in rows if row["rstn"]), None)


def flagged(rows, name):
    """Cycles of the settling window that read the tau flag name."""
    return sum(1 for row in rows if row["cycle"] <= step_agreement.WINDOW_CYCLES + 1 and row[name])


def tau_errors(settled, lock):
    """The transistor tau's lock point in each coarse segment of the settling run against lock, in % of T_CKV.

    A cycle gives its residual plus its code where the logic takes the code. A straight line over phi is fitted
    in each segment with LINE_CYCLES cycles or more, and the median is held in one with fewer. Either is read
    at the first and last phi of the run in the segment, because the run covers a few hundredths of phi.
    """
    rows, residual = settled["rows"], loop_checks.residuals(settled["edges"], FCW)
    period = float(np.mean([edge[2] for edge in settled["edges"]]))
    segments = {}
    for row in loop_checks.taken(rows):
        cycle = row["cycle"]
        if row["range"] or not 2 <= cycle <= len(residual) + 1:
            continue
        phi = loop_checks.phases([cycle - 1], FCW)[0]
        value = residual[cycle - 2] + (row["d"] - loop_checks.MID_SCALE) * TDC_LSB_INPUT
        segments.setdefault(int(phi * 8), []).append((phi, value))
    table = []
    for segment, points in sorted(segments.items()):
        phis, values = np.array(points).T
        line = np.polyfit(phis, values, 1) if len(points) >= LINE_CYCLES else (0.0, float(np.median(values)))
        for phi in (phis.min(), max(phis.max(), phis.min() + 1 / 1024)):
            table.append((float(phi), (float(np.polyval(line, phi)) - lock) / period * 100))
    return table


def model_step(corner, tuning, presets, settled):
    """The settling run repeated on the real-number model with the RTL, from the same presets and start."""
    folder = corner.folder / "model_step"
    residual = loop_checks.residuals(settled["edges"], FCW)
    notes = []
    try:
        lock = lock_point(settled)
    except ValueError as error:
        lock = 0.0
        notes.append(f"the transistors' lock point is taken at zero TAU error ({error})")

    # The model's oscillator is linear in FINE, so it takes the d_osc's own segment around the FINE preset.
    codes, frequencies = oscillator_points(tuning)
    fine = presets["FINE_PRESET"]
    segment = min(int(np.searchsorted(codes, fine, side="right")) - 1, len(codes) - 2)
    slope = (frequencies[segment + 1] - frequencies[segment]) / (codes[segment + 1] - codes[segment])
    base = float(np.interp(fine, codes, frequencies)) - slope * (fine - 512)

    # any band pitch will do, because the band stays at its preset
    pitch = 0.0216

    values = {"F_BAND0": base / (1 + pitch) ** presets["BAND_PRESET"], "BAND_PITCH": pitch, "FINE_LSB": slope / base,
              "START_PHASE": 0.0, "LSB_OUT": TAU_GAIN * TDC_LSB_INPUT * 1e12, "TAU_OFFSET": TAU_GAIN * lock * 1e12,
              "LEAD_CENTRE": loop_trace.lead_base(settled["figures"]["state"]), "FCW": round(FCW * 65536),
              **presets, "CYCLES": SETTLE_CYCLES, "POR_RELEASE": MODEL_POR_RELEASE * 1e12}
    table = tau_errors(settled, lock)
    if table:
        values["ERROR_FILE"] = step_agreement.write_table(table, folder / "tau_error.txt")
    else:
        notes.append("no coarse segment of the settling run read enough codes in range for a TAU error table")

    # Placement: a first run gives the phase of the first FREF edge, the cycle that releases the tau and the
    # model's lock point. The second starts at the transistors' residual, releases the tau in the same cycle,
    # and its tau offset is moved so that it locks where the transistors did. The model's TAU does not lock
    # exactly at zero TAU error as the residual counts it, so the transistors' offset alone does not place it.
    before = cpu_seconds()
    rows, edges = step_agreement.simulate(folder / "place", values)
    values["START_PHASE"] = (loop_checks.residuals(edges[:1], FCW)[0] - residual[0]) / edges[0][2] % 1.0
    released = first_released(settled["rows"]), first_released(rows)
    if None in released:
        raise BenchError(f"the tau was never released (transistors, model: {released})")
    shifted = values["POR_RELEASE"] + (released[0] - released[1]) * REFERENCE_PERIOD * 1e12
    if shifted > 0:
        values["POR_RELEASE"] = shifted
    try:
        placed = lock_point({"rows": rows, "edges": edges, "figures": loop_trace.lock_figures(rows, HELD_CYCLES)})
        values["TAU_OFFSET"] += TAU_GAIN * (lock - placed) * 1e12
    except ValueError as error:
        notes.append(f"the model's tau offset is the transistors' alone ({error})")
    rows, edges = step_agreement.simulate(folder / "run", values)
    cpu = cpu_seconds() - before

    start = (residual[0] - loop_checks.residuals(edges[:1], FCW)[0]) / TDC_LSB_INPUT
    if abs(start) > MODEL_START_TOLERANCE:
        raise BenchError(f"the model starts {start:+.3f} TDC LSB off the transistors' start")
    figures = loop_trace.lock_figures(rows, HELD_CYCLES)
    model = {"rows": rows, "edges": edges, "figures": figures}
    try:
        model_lock = lock_point(model)
    except ValueError as error:
        model_lock = 0.0
        notes.append(f"the model's lock point is taken at zero TAU error ({error})")
    return {"transistor": step_agreement.response(settled["edges"], FCW, lock, TDC_LSB_INPUT),
            "model": step_agreement.response(edges, FCW, model_lock, TDC_LSB_INPUT), "rows": rows,
            "figures": figures, "lock_lsb": (-lock / TDC_LSB_INPUT, -model_lock / TDC_LSB_INPUT),
            "released": (released[0], first_released(rows)), "cpu": cpu, "notes": notes, "table": table}


def agreement(settled, model):
    """Print the step figures and the model's differences from the settling run; returns what failed."""
    failures = []
    try:
        result = step_agreement.agreement(model["transistor"], model["model"], model["transistor"][0])
        spice.emit("loop.step_error_pct", result["error_pct"])
        spice.emit("loop.step_rms_error_pct", result["rms_pct"])
        spice.emit("loop.step_settle_error_pct", result["settle_pct"])
        for name, cycles in zip(("transistor", "model"), result["settle"]):
            spice.emit(f"loop.step_settle_cycles_{name}", cycles)
    except ValueError as error:
        failures.append(f"step agreement: {error}")
    for name, values in (("transistor", model["transistor"]), ("model", model["model"])):
        try:
            spice.emit(f"loop.step_rms_lsb_{name}", step_agreement.rms(values, name))
        except ValueError as error:
            failures.append(f"step agreement: {error}")
    spice.emit("loop.step_lsb", model["transistor"][0])
    spice.emit("loop.cpu_s_model", model["cpu"])

    rows = settled["rows"], model["rows"]
    notes = model["notes"] + [
        "the model's TAU takes the transistors' lock point in each coarse segment, "
        + " ".join(f"{phi:.3f}:{error:+.2f}%" for phi, error in model["table"])
        + f", and is offset to lock where they did ({model['lock_lsb'][0]:+.2f} LSB from zero TAU error, the model at "
        f"{model['lock_lsb'][1]:+.2f})",
        f"EARLY in {flagged(rows[0], 'early')} and LATE in {flagged(rows[0], 'late')} cycles of the window on "
        f"transistors, against {flagged(rows[1], 'early')} and {flagged(rows[1], 'late')} in the model, whose tau "
        f"window is centred on the transistors' last LEAD base",
        f"tau released in cycle {model['released'][0]} on transistors and {model['released'][1]} in the model",
        f"lock in cycle {settled['figures']['lock_cycle']} on transistors and {model['figures']['lock_cycle']} in "
        "the model"]
    if not settled["figures"]["locked"]:
        notes.append("the settling run did not lock, so the figure is taken from the cycles it ran")
    for note in notes:
        print(f"loop: step agreement, {note}", file=sys.stderr)
    print("loop: step response in TDC LSB from the lock point, transistors then model: "
          + " ".join(f"{first:.1f}/{second:.1f}" for first, second in zip(model["transistor"], model["model"])),
          file=sys.stderr)
    return failures


def transistor(corner, settled, tuning, presets, step):
    """Ten reference cycles on transistors, started in lock with a phase offset of TRANSISTOR_START_LSB."""
    run = Run(corner, corner.folder / "transistor", loop_deck.transistor_deck())
    target = FCW * REFERENCE_HZ
    fine = settled["figures"]["state"]["integrator"] / INTEGRATOR_FRACTION
    warm = {"fref_delay": 1.0, "por_release": WARM_UP + POR_AFTER_WARM_UP, "time_step": step,
            "stop_time": WARM_UP}

    # The ring with its loads in the loop runs off the dco bench's fit that the settling run locked
    # with, so FINE and the integrator are moved to the ring's own lock value, read from warm-up runs.
    # The step after the first comes from the ring's own two readings, because the fitted FINE step
    # differs from the ring's at this time step. The last warm-up gives the ring's phase for the first
    # FREF edge.
    cpu, offsets, codes, frequencies = 0.0, [], [], []
    for attempt in range(WARM_UP_RUNS):
        code = min(max(round(fine), 0), 1023)
        library = prepare(corner, corner.folder / "logic_transistor", {
            **presets, "FINE_PRESET": code, "INTEG_PRESET": round(fine * INTEGRATOR_FRACTION)})
        _, used, folder = run.simulate(f"warm{attempt}", library, [parameters(warm)], minutes=10)
        cpu += used
        falls = spice_falls(edge_table(folder, 4), corner.vdd, WARM_UP / 2)
        # an even count of periods, because the period alternates by about 0.1 ps with the counter's load
        intervals = (len(falls) - 1) // 2 * 2
        period = (falls[-1] - falls[-1 - intervals]) / intervals
        offsets.append((period * fitted_frequency(tuning, code) - 1) * -1e6)
        codes.append(code)
        frequencies.append(1 / period)
        step = tuning["fine_lsb_hz"]
        if attempt and codes[-1] != codes[-2]:
            step = (frequencies[-1] - frequencies[-2]) / (codes[-1] - codes[-2])
            if step <= 0:
                raise BenchError(f"the ring's frequency fell from FINE {codes[-2]} to {codes[-1]}")
        fine = code + (target - frequencies[-1]) / step
        if attempt and abs(fine - code) < FINE_SETTLED:
            break
    print(f"loop: ring {offsets[0]:+.0f} ppm off the fit at FINE {codes[0]}; FINE {fine:.2f} on transistors "
          f"against {settled['figures']['state']['integrator'] / INTEGRATOR_FRACTION:.2f} in the settling run",
          file=sys.stderr)

    # without enough cycles in range at the settling run's end the offset is taken from zero TAU error
    try:
        point = lock_point(settled)
    except ValueError:
        point = 0.0
    offset = ((0.375 - loop_checks.phases([1], FCW, presets["PHASE_PRESET"] / 65536)[0]) * period + point
              - TRANSISTOR_START_LSB * TDC_LSB_INPUT)
    fref_pin = falls[-1] - offset
    while fref_pin - settled["refbuf_delay"] < WARM_UP:
        fref_pin += period
    fref_delay = fref_pin - settled["refbuf_delay"]

    stop = fref_delay + (TRANSISTOR_CYCLES - 1) * REFERENCE_PERIOD + ROW_MARGIN
    _, used, folder = run.simulate("run", library, [parameters({
        **warm, "fref_delay": fref_delay, "por_release": fref_delay - POR_BEFORE_FREF, "stop_time": stop})],
        minutes=20)
    rows = loop_trace.read(folder / "logic_trace.csv")
    if len(rows) < TRANSISTOR_CYCLES:
        raise BenchError(f"the transistor run traced {len(rows)} cycles, not {TRANSISTOR_CYCLES}")
    table = edge_table(folder, 4)
    if table[-1, 0] < stop - 0.1e-9:
        raise BenchError(f"the transistor run stopped at {table[-1, 0] * 1e9:.2f} ns; see {folder}")
    edges = loop_checks.reference_edges(table[:, 0], table[:, 1], table[:, 2], corner.vdd)

    # mean over whole reference cycles, from the third FREF edge to the last
    power = measure.mean_power(table[:, 0], -table[:, 3], corner.vdd,
                               fref_delay + POWER_SKIP_CYCLES * REFERENCE_PERIOD,
                               fref_delay + (TRANSISTOR_CYCLES - 1) * REFERENCE_PERIOD)
    return {"run": run, "folder": folder, "rows": rows[:TRANSISTOR_CYCLES], "edges": edges, "cpu": cpu + used,
            "power_mw": power * 1e3, "ring_offset_ppm": offsets[0], "fine": fine}


def spice_falls(table, vdd, after):
    falls = [when for when in measure.crossings(table[:, 0], table[:, 1], vdd / 2, edge="fall") if when > after]
    if len(falls) < 3:
        raise BenchError(f"CKV fell {len(falls)} times in the warm-up after {after * 1e9:.1f} ns; the ring is not running")
    return falls


def prepare(corner, folder, presets):
    """The logic's library with the FCW, the loop gains at this corner and presets."""
    return cosim.build(folder, {"FCW": round(FCW * 65536), **presets})


def start_residual(edges, rows):
    """Phase error in TDC LSB, positive with CKV early, at the first cycle with the tau released, from which
    the loop runs, or at the first cycle if there is none."""
    residual = loop_checks.residuals(edges, FCW)
    first = next((row["cycle"] for row in rows if row["rstn"]), 2)
    return -residual[min(max(first - 2, 0), len(residual) - 1)] / TDC_LSB_INPUT


def main():
    corner = corners.from_env()
    scale = step_scale()
    target = FCW * REFERENCE_HZ
    tuning = dco_tune.tune(corner, target, corner.folder / "tune")
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / "tuning.json").write_text(json.dumps(tuning) + "\n")
    exact = tuning["fine"] + (target - tuning["freq_hz"]) / tuning["fine_lsb_hz"]
    tuning["fine_preset"] = min(max(round(exact), 0), 1023)
    gain = loop_gain(tuning["fine_lsb_hz"], tuning["freq_hz"])
    loop_gains = cosim.gains(ALPHA_L / gain, RHO_L / gain)

    # settling run from the dco fit: the integrator starts at the fitted fraction, so the open loop
    # holds its phase while the LEAD search runs
    settle_presets = {"BAND_PRESET": tuning["band"], "FINE_PRESET": tuning["fine_preset"],
                      "INTEG_PRESET": round(exact * INTEGRATOR_FRACTION), "LEAD_PRESET": tau_preset.lead(corner),
                      **SETTLE_HOLD, **loop_gains}
    library = prepare(corner, corner.folder / "logic_settle", settle_presets)
    settled = settle(corner, tuning, library, SETTLE_STEP * scale)
    state = settled["figures"]["state"]

    # A failed model run leaves step_error_pct unprinted, and fails the bench after the other figures.
    model, failures = None, []
    try:
        model = model_step(corner, tuning, settle_presets, settled)
    except (BenchError, ValueError, RuntimeError, spice.SimulationError) as error:
        failures.append(f"model step: {error}")

    # Transistor run from the state at the end of the held cycles, LEAD search skipped. Its phase accumulator
    # starts at the phase of the first held cycle, because the tau's lock point moves with phi, and the lock
    # point is read over the held cycles.
    start = round(loop_checks.phases([held_start(settled)], FCW)[0] * 65536) % 65536
    presets = {"BAND_PRESET": tuning["band"], "LEAD_PRESET": loop_trace.lead_base(state), "PHASE_PRESET": start,
               **STARTED_IN_LOCK, **loop_gains}
    short = transistor(corner, settled, tuning, presets, TRANSISTOR_STEP * scale)

    # The counter's latch captures first at the first CKR falling edge, so the first two rows still show its
    # state from time zero.
    counted, steps = loop_checks.count_errors(short["rows"][2:], FCW)
    trend = loop_checks.code_trend(short["rows"])
    locked = settled["figures"]["locked"] and counted == 0 and trend["falls"]
    lock_cycle = settled["figures"]["lock_cycle"]

    spice.emit("loop.locked", int(bool(locked)))
    # mean over the run's cycles after the first two; a ten-cycle run has no last 16 cycles
    spice.emit("loop.power_mw", short["power_mw"])
    spice.emit("loop.lock_cycle", lock_cycle if lock_cycle is not None else -1)
    spice.emit("loop.count_errors", counted)
    spice.emit("loop.count_steps", steps)
    spice.emit("loop.valid_cycles", trend["valid_cycles"])
    if trend["valid_cycles"]:
        spice.emit("loop.code_start", trend["code_start"])
        spice.emit("loop.code_end", trend["code_end"])
    spice.emit("loop.ring_offset_ppm", short["ring_offset_ppm"])
    spice.emit("loop.settle_start_lsb", start_residual(settled["edges"], settled["rows"]))
    spice.emit("loop.devices_settle", sum(settled["run"].devices.values()))
    spice.emit("loop.devices_transistor", sum(short["run"].devices.values()))
    spice.emit("loop.cpu_s_settle", settled["cpu"])
    spice.emit("loop.cpu_s_transistor", short["cpu"])
    if model is not None:
        failures += agreement(settled, model)
    for name, run in (("settle", settled["run"]), ("transistor", short["run"])):
        listing = ", ".join(f"{instance} {count}" for instance, count in run.devices.items() if count)
        print(f"loop: {name} run transistors by instance: {listing}", file=sys.stderr)
    print(f"loop: band {tuning['band']}, FINE {state['fine']}, integrator {state['integrator']}, "
          f"LEAD {loop_trace.lead_base(state)}, maximum steps {SETTLE_STEP * scale * 1e12:g} and "
          f"{TRANSISTOR_STEP * scale * 1e12:g} ps", file=sys.stderr)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, cosim.BuildError, dco_tune.TuningError, BenchError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
