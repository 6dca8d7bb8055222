import concurrent.futures
import importlib
import math
import os
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

from nutap import corner as corners
from nutap import dco_tune, devices, icarus, model_blocks, model_measure, spice, tau_preset
from nutap.benches import logic
from nutap.benches import tau as tau_bench

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_HZ = 250e6
REFERENCE_PS = 1e12 / REFERENCE_HZ
CHANNEL_FCW = 16 + 3 / 1024
# cold starts over the FCW range, with the bands where the dco's period steps put them: every half channel, an eighth
# and two quarter fractions above whole channels, and 3/1024 inside each end
CHANNELS = tuple((f"START{name.upper()}", f"start{name}", fcw) for name, fcw in
                 [(f"{12 + step // 2}" + ("_5" if step % 2 else ""), 12 + step / 2) for step in range(17)]
                 + [("12_125", 12.125), ("12_75", 12.75), ("16_75", 16.75), ("12_plus3", 12 + 3 / 1024),
                    ("20_less3", 20 - 3 / 1024)])
# start of every case, and whether its band is placed with FINE at mid-code there
STARTS = (("CHANNEL", CHANNEL_FCW, False), ("LOW_UP", 12.0, True), ("LOW_DOWN", 12.0 / 0.98, True),
          ("HIGH_UP", 20.0 / 1.02, True), ("HIGH_DOWN", 20.0, True)) + tuple((prefix, fcw, False)
                                                                           for prefix, _, fcw in CHANNELS)
STEPPED = ("fcw12_up", "fcw12_down", "fcw20_up", "fcw20_down")
# 2% steps either way from the channel, in its band layout; the step down crosses FCW 16.0
CHANNEL_STEPS = ("step16_up", "step16_down")
LOCK_CASES = ("channel",) + STEPPED
CASES = LOCK_CASES + tuple(name for _, name, _ in CHANNELS) + CHANNEL_STEPS

ALPHA_FRACTION, RHO_FRACTION = 2 ** 12, 2 ** 16
TAU_GAIN = 8
BUDGET_HZ = 4e9

# one reference cycle from a conversion to the FINE code that it sets (logic bench, case latency)
LATENCY = 1
RECORD_CYCLES = 4096
RUN_LIMIT = 12000
TRANSFER_HZ = np.logspace(5, math.log10(120e6), 801)

EVENT_LINE = re.compile(r"^event (\w+) (release|step) ([0-9.]+)$")
CALIBRATION_LINE = re.compile(r"^calibration (\w+) status (\d+) scale (\d+) alpha (\d+) rho (\d+) band (\d+) fine (\d+)$")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def oscillator_at(oscillator, fcw, centred):
    """Base frequency, band pitch and fine LSB of the model's oscillator around fcw.

    The dco's period falls by a fixed step a band and a fixed step a FINE code, so the relative steps scale
    with frequency. With centred, the band nearest fcw has its FINE mid-code exactly on the channel;
    otherwise the bands fall where that period model puts them from the band measured at the channel, and
    FINE's mid-code of the band nearest fcw lies up to half a band step off it.
    """
    target = fcw * REFERENCE_HZ
    period = 1 / oscillator["freq_hz"] + (oscillator["fine"] - dco_tune.FINE_MID) * oscillator["fine_period_s"]
    offset = round((period - 1 / target) / oscillator["band_period_s"])
    band = oscillator["band"] + offset
    centre = 1 / (period - offset * oscillator["band_period_s"])
    if centred:
        # only the pitch and the FINE step near the target matter here, so the band number is kept off the
        # ends of the range where the straight-line period fit would run past them
        band = min(max(band, 1), dco_tune.BANDS - 2)
        centre = target
    elif not 1 <= band <= dco_tune.BANDS - 2:
        # past the last band FINE carries the rest, as far as it reaches
        band = min(max(band, 0), dco_tune.BANDS - 1)
        centre = 1 / (period - (band - oscillator["band"]) * oscillator["band_period_s"])
    fine_offset = (1 / centre - 1 / target) / oscillator["fine_period_s"]
    if not -dco_tune.FINE_MID <= fine_offset <= dco_tune.FINE_MID - 1:
        raise BenchError(f"FCW {fcw} lies {fine_offset:+.0f} FINE codes from mid-code of band {band}, beyond FINE")
    pitch = oscillator["band_period_s"] * centre
    return dict(base=centre / (1 + pitch) ** band, pitch=pitch, lsb=oscillator["fine_period_s"] * centre, band=band,
                fine_offset=fine_offset)


def bench_parameters(oscillator, lsb_out_ps, table_path, ring_jitter_s=0.0, flag_path=None):
    values = {"LSB_OUT": lsb_out_ps, "RECORD": RECORD_CYCLES, "RUN_LIMIT": RUN_LIMIT, "RING_JITTER": ring_jitter_s}
    for prefix, fcw, centred in STARTS:
        fitted = oscillator_at(oscillator, fcw, centred)
        values.update({f"{prefix}_BASE": fitted["base"], f"{prefix}_PITCH": fitted["pitch"],
                       f"{prefix}_LSB": fitted["lsb"]})
    options = [f"-Pmodel_bench.{name}={value:.12g}" if isinstance(value, float) else f"-Pmodel_bench.{name}={value}"
               for name, value in values.items()]
    if table_path is not None:
        options.append(f'-Pmodel_bench.ERROR_FILE="{Path(table_path).resolve()}"')
    if flag_path is not None:
        options.append(f'-Pmodel_bench.FLAG_FILE="{Path(flag_path).resolve()}"')
    return options, values


def simulate(folder, options, minutes=20):
    """Compile the model bench with the RTL and run it in folder; returns its output."""
    try:
        text = icarus.run("model_bench", sorted((ROOT / "model").glob("*.sv")), folder, ROOT / "rtl", options,
                          minutes)
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None
    if "fatal" in (Path(folder) / "model_bench.log").read_text().lower():
        raise BenchError(f"the model bench stopped on a fatal error; see {Path(folder) / 'model_bench.log'}")
    return text


def events(text):
    """Release and step times in us of every case, and the calibration line of every case."""
    times, calibrations = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("event "):
            match = EVENT_LINE.match(line)
            if not match:
                raise BenchError(f"garbled event line: {line}")
            times[match.group(1), match.group(2)] = float(match.group(3))
        elif line.startswith("calibration "):
            match = CALIBRATION_LINE.match(line)
            if not match:
                raise BenchError(f"garbled calibration line: {line}")
            status, scale, alpha, rho, band, fine = (int(value) for value in match.groups()[1:])
            calibrations[match.group(1)] = dict(status=status, scale=scale, alpha=alpha, rho=rho, band=band, fine=fine)
    return times, calibrations


def calibration_misses(calibrations):
    """Cases whose calibration did not finish with its result in use (status bits 0 and 1); a case that printed
    no calibration counts too."""
    return [name for name in CASES if name not in calibrations or calibrations[name]["status"] & 0b11 != 0b11]


def lock_trace(path):
    table = spice.read_table(path)
    if table.shape[1] != 3:
        raise BenchError(f"{path} has {table.shape[1]} columns, not 3")
    return table[:, 1], table[:, 2]


def lock_times(folder, times, missing):
    """Cold start of every case and relock of every stepped case, in us; a time that cannot be measured
    is left out and its reason added to missing."""
    cold, relock = {}, {}
    for name in CASES:
        if (name, "release") not in times:
            raise BenchError(f"case {name} printed no release time")
        trace_times, locked = lock_trace(folder / f"{name}_lock.txt")
        try:
            cold[name] = model_measure.lock_time(trace_times, locked, times[name, "release"])
        except ValueError as error:
            missing.append(f"cold start of {name}: {error}")
        if name not in STEPPED + CHANNEL_STEPS:
            continue
        if (name, "step") not in times:
            missing.append(f"relock of {name}: no step, since the case never locked before it")
            continue
        try:
            relock[name] = model_measure.lock_time(trace_times, locked, times[name, "step"], after_loss=True)
        except ValueError as error:
            missing.append(f"relock of {name}: {error}")
    return cold, relock


def phase_record(path):
    table = spice.read_table(path)
    if table.shape != (RECORD_CYCLES, 2):
        raise BenchError(f"{path} holds {table.shape}, not {RECORD_CYCLES} cycles of phase and lock")
    if not np.all(table[:, 1] == 1):
        raise BenchError(f"lock was lost in {np.count_nonzero(table[:, 1] != 1)} cycles of the phase record")
    return 2 * math.pi * table[:, 0]


def transfer(calibration, lsb_rel, lsb_out_ps, tau_gain=TAU_GAIN):
    """-3 dB point and peak of the closed loop from the gains in use and the model's own loop gain."""
    gain = lsb_rel * REFERENCE_PS * tau_gain / lsb_out_ps
    alpha, rho = calibration["alpha"] / ALPHA_FRACTION, calibration["rho"] / RHO_FRACTION
    magnitude = model_measure.closed_loop(TRANSFER_HZ, gain, alpha, rho, LATENCY, REFERENCE_HZ)
    bandwidth, peak = model_measure.bandwidth(TRANSFER_HZ, magnitude)
    return bandwidth, peak, gain


def noise_budget(corner, folder, oscillator, lsb_out_ps):
    """The noise budget's result at the corner, from the dco tuning and TDC LSB measured here."""
    try:
        budget = importlib.import_module("nutap.budget")
    except ModuleNotFoundError:
        raise BenchError("nutap.budget is not built yet, so model.jitter_ps has no value") from None
    tuning = {key: oscillator[key] for key in ("band", "fine", "freq_hz", "fine_lsb_hz")}
    result = budget.estimate(corner, folder, tuning=tuning, tdc_lsb_s=lsb_out_ps / TAU_GAIN * 1e-12)
    value = result.get("jitter_ps") if isinstance(result, dict) else None
    white = result.get("ring", {}).get("white") if isinstance(result, dict) else None
    for name, number in (("jitter_ps", value), ("the ring's white coefficient", white)):
        if number is None or not math.isfinite(number) or number <= 0:
            raise BenchError(f"the noise budget gave no {name} ({number})")
    return float(value), float(white)


def coded(code):
    """A TDC code with R where it is at either end of the range, or - for a cycle that did not convert."""
    return "  -" if code is None else f"{code:2d}{'R' if code in (0, 15) else ' '}"


def phase_marks(early, late, lost):
    """E and L for the flags and X for a lost next cycle, - for each one not set and ? where it is unknown."""
    return ("E" if early else "-") + ("L" if late else "-") + ("?" if lost is None else "X" if lost else "-")


def cycle_jitter(white, frequency_hz=BUDGET_HZ):
    """Period jitter in s rms of a ring whose phase noise is white / f^2 (L(f), linear) at frequency_hz.

    The phase is then a random walk whose variance grows by 4 pi^2 white over every second.
    """
    if not white > 0 or not frequency_hz > 0:
        raise ValueError("the white coefficient and the frequency must be positive")
    return math.sqrt(white / frequency_hz ** 3)


# the deck of every block run that the CPU goes to, under the corner's folder
DECKS = {"tau": "tau/tau_4g/tau_4g.sp", "tau_phase": "tau/tau_phase_4g/tau_phase_4g.sp", "tdc": "tdc/model_tdc.sp",
         "dco": "dco/tune_probe/tune_probe.sp", "ring": "budget/ring/kicks/kicks.sp"}


def deck_devices(folder, netlist):
    """Transistors of each block deck written under folder; a block that wrote no deck is left out."""
    counts = {}
    for name, relative in DECKS.items():
        deck = Path(folder) / relative
        if deck.exists():
            counts[name] = devices.transistors(deck.read_text(), netlist)
    return counts


def blocks(corner, workers=None):
    """DCO, TDC and the TAU's phase sweep in one thread and the TAU's phi sweep in another, so that two ngspice runs
    go at most at once, or all in turn with one worker (NUTAP_WORKERS=1). Returns the results and the error of
    every block that failed."""
    workers = int(os.environ.get("NUTAP_WORKERS", "2")) if workers is None else workers
    if workers < 1:
        raise BenchError(f"{workers} workers")
    results, errors = {}, {}
    target = CHANNEL_FCW * REFERENCE_HZ

    def guarded(name, work):
        try:
            results[name] = work()
        except Exception as error:
            errors[name] = error

    def oscillator_and_tdc():
        guarded("dco", lambda: model_blocks.oscillator(corner, target, corner.folder / "dco"))
        guarded("tdc", lambda: model_blocks.tdc_lsb(corner, corner.folder / "tdc"))
        guarded("phase", lambda: model_blocks.tau_phase(corner, tau_bench.PHASE_FREQUENCY, corner.folder / "tau"))

    def tau():
        guarded("tau", lambda: model_blocks.tau_table(corner, target, corner.folder / "tau"))

    # in turn, the TAU is skipped once the dco or the TDC has failed the bench
    if workers == 1:
        oscillator_and_tdc()
        if not errors:
            tau()
        return results, errors
    threads = [threading.Thread(target=oscillator_and_tdc), threading.Thread(target=tau)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results, errors


def variant_runs(folder, variants, points, lsb_out, lead, table_path, parameters, workers=None):
    """The model bench with every flag variant in place of the fit: {name: (misfits against the phase sweep, cold
    starts, relocks, calibration misses, reasons for figures not measured)}, each in a folder of its own."""
    workers = int(os.environ.get("NUTAP_WORKERS", "2")) if workers is None else workers
    results, errors = {}, {}

    def run(name, fit):
        try:
            place = Path(folder) / name
            place.mkdir(parents=True, exist_ok=True)
            flag_path = model_blocks.write_flags(fit, place / "tau_flags.txt")
            modelled = model_blocks.model_phase(place / "tau_phase", [point.shift_ps for point in points], lsb_out,
                                                lead, flag_path, table_path)
            text = simulate(place / "model", parameters(flag_path))
            times, calibrations = events(text)
            missing = []
            cold, relock = lock_times(place / "model", times, missing)
            results[name] = (len(model_blocks.misfits(points, modelled, lsb_out)), cold, relock,
                             calibration_misses(calibrations), missing)
        except Exception as error:
            errors[name] = error

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        list(pool.map(lambda variant: run(*variant), variants))
    if errors:
        raise BenchError("; ".join(f"flag variant {name}: {error}" for name, error in errors.items()))
    return results


def main():
    corner = corners.from_env()
    started = cpu_seconds()
    measured, errors = blocks(corner)
    block_cpu = cpu_seconds() - started
    if "dco" in errors or "tdc" in errors or "phase" in errors:
        raise BenchError("; ".join(f"{name}: {error}" for name, error in errors.items()))
    oscillator = measured["dco"]
    lsb_out, _, _ = measured["tdc"]
    print(f"model: dco band {oscillator['band']} FINE {oscillator['fine']} at {oscillator['freq_hz'] / 1e9:.6f} GHz,"
          f" FINE LSB {oscillator['fine_lsb_hz'] / 1e3:.1f} kHz, band step {oscillator['band_period_s'] * 1e12:.3f} ps;"
          f" TDC LSB {lsb_out:.2f} ps", file=sys.stderr)

    # Without a TAU table the loop runs without the TAU's cancellation error for its other figures, and the spur
    # is missing.
    # A figure that the design does not reach is left out, so its row reads unmeasured; a simulation that
    # fails fails the bench.
    missing, unmeasured = [], []
    if "tau" in errors:
        if isinstance(errors["tau"], model_blocks.BlockError):
            unmeasured.append(f"tau: {errors['tau']}")
        else:
            missing.append(f"tau: {errors['tau']}")
        table, dropped, table_path = None, [], None
        print(f"model: no TAU error table ({errors['tau']}), so the loop's TAU has no cancellation error and no"
              " spur is measured", file=sys.stderr)
    else:
        table, offset_pct, dropped = measured["tau"]
        table_path = model_blocks.write_table(table, corner.folder / "tau_error.txt")
        print(f"model: TAU table at {CHANNEL_FCW * REFERENCE_HZ / 1e9:.4f} GHz, offset {offset_pct:+.3f}%, cycles left"
              f" out {dropped}, phi:error % " + " ".join(f"{phi:.4f}:{error:+.3f}" for phi, error in table),
              file=sys.stderr)

    # the model's TAU flags EARLY, LATE and a lost next cycle where the transistor TAU's phase sweep does
    lead, points = tau_preset.lead(corner), measured["phase"]
    flags, gaps = model_blocks.fit_and_gaps(points, lead, 1e12 / tau_bench.PHASE_FREQUENCY)
    flag_path = model_blocks.write_flags(flags, corner.folder / "tau_flags.txt")
    modelled = model_blocks.model_phase(corner.folder / "tau_phase", [point.shift_ps for point in points], lsb_out,
                                        lead, flag_path, table_path)
    print(f"model: TAU phase sweep at phi 0 and LEAD {lead}, {tau_bench.PHASE_FREQUENCY / 1e9:.1f} GHz, shift ps:"
          " transistor code (R where RANGE), EARLY, LATE, next cycle lost (X) | model's TAU", file=sys.stderr)
    for point, (code, early, late, lost, done) in zip(points, modelled):
        read = None if point.output_ps is None else model_blocks.code_of(point.output_ps, lsb_out)
        marks = phase_marks(point.early, point.late, point.next_lost)
        print(f"model:   {point.shift_ps:+4.0f}: {coded(read)} {marks} | {coded(code if done else None)}"
              f" {phase_marks(early, late, lost)}", file=sys.stderr)
    print("model: TAU flag fit " + " ".join(f"{name} {flags[name]:.6g}" for name in model_blocks.FLAG_ORDER),
          file=sys.stderr)
    misfit = model_blocks.misfits(points, modelled, lsb_out)
    for shift, reasons in misfit:
        print(f"model: the model's TAU differs from the transistor TAU at {shift:+.0f} ps: {', '.join(reasons)}",
              file=sys.stderr)
    spice.emit("model.tau_flag_misfits", len(misfit))

    # the budget's ring noise drives the model's oscillator, so the budget runs first
    jitter_ps, ring_jitter = None, 0.0
    before = cpu_seconds()
    try:
        jitter_ps, white = noise_budget(corner, corner.folder / "budget", oscillator, lsb_out)
        ring_jitter = cycle_jitter(white)
        print(f"model: ring period jitter {ring_jitter * 1e15:.2f} fs rms from the budget's white phase noise",
              file=sys.stderr)
    except (BenchError, ValueError, RuntimeError, KeyError) as error:
        missing.append(f"jitter: {error}")
        print(f"model: no noise budget ({error}), so the loop runs without ring noise", file=sys.stderr)
    budget_cpu = cpu_seconds() - before

    options, values = bench_parameters(oscillator, lsb_out, table_path, ring_jitter, flag_path)
    layout = (oscillator_at(oscillator, fcw, False) for _, _, fcw in CHANNELS)
    print("model: cold starts, FCW:band:FINE codes from mid-code to the channel " + " ".join(
        f"{fcw:g}:{fitted['band']}:{fitted['fine_offset']:+.0f}" for (_, _, fcw), fitted in zip(CHANNELS, layout)),
        file=sys.stderr)
    folder = corner.folder / "model"
    before = cpu_seconds()
    text = simulate(folder, options)
    model_cpu = cpu_seconds() - before
    failures, _ = logic.bench_result(text, CASES)
    for line in text.splitlines():
        if line.startswith(("miss ", "calibration ", "registers ")):
            print("model: " + line, file=sys.stderr)
    times, calibrations = events(text)
    if "channel" not in calibrations:
        raise BenchError("the channel case printed no calibration")

    # every figure that can be measured is printed before a missing one fails the bench
    try:
        if table is None:
            raise BenchError("the spur needs the TAU error table")
        spur, spur_hz = model_measure.spur(phase_record(folder / "channel_phase.txt"), REFERENCE_HZ)
        spice.emit("model.spur_dbc", spur)
        spice.emit("model.spur_offset_mhz", spur_hz / 1e6)
    except (BenchError, ValueError, spice.SimulationError) as error:
        unmeasured.append(f"spur: {error}")
    bandwidth, peak, gain = transfer(calibrations["channel"], values["CHANNEL_LSB"], lsb_out, flags["gain"])
    spice.emit("model.bw_mhz", bandwidth / 1e6)
    spice.emit("model.peaking_db", peak)
    spice.emit("model.loop_gain", gain)
    spice.emit("model.cal_scale", calibrations["channel"]["scale"] / ALPHA_FRACTION)
    uncalibrated = calibration_misses(calibrations)
    spice.emit("model.cal_misses", len(uncalibrated))
    if uncalibrated:
        print(f"model: no calibration in use in {', '.join(uncalibrated)}", file=sys.stderr)

    cold, relock = lock_times(folder, times, unmeasured)
    if all(name in cold for name in LOCK_CASES):
        spice.emit("model.cold_lock_us", model_measure.worst({name: cold[name] for name in LOCK_CASES})[1])
    if all(name in cold for _, name, _ in CHANNELS):
        spice.emit("model.cold_lock_channels_us", model_measure.worst({name: cold[name] for _, name, _ in CHANNELS})[1])
    if all(name in relock for name in STEPPED):
        spice.emit("model.relock_us", model_measure.worst({name: relock[name] for name in STEPPED})[1])
    if all(name in relock for name in CHANNEL_STEPS):
        spice.emit("model.relock_channel_us", model_measure.worst({name: relock[name] for name in CHANNEL_STEPS})[1])
    for name, value in cold.items():
        spice.emit(f"model.cold_lock_{name}_us", value)
    for name, value in relock.items():
        spice.emit(f"model.relock_{name}_us", value)

    # the same cold starts with each fitted flag number moved to either end of the gap that the phase sweep leaves it
    variants = model_blocks.flag_variants(flags, gaps)
    before = cpu_seconds()
    try:
        ran = variant_runs(corner.folder / "variants", variants, points, lsb_out, lead, table_path,
                           lambda path: bench_parameters(oscillator, lsb_out, table_path, ring_jitter, path)[0])
    except BenchError as error:
        ran = {}
        missing.append(str(error))
    variant_cpu = cpu_seconds() - before
    print("model: flag variants, each number moved to an end of its gap between phase-sweep points: misfits,"
          " worst cold start over the channels, worst relock, calibration misses", file=sys.stderr)
    variant_cold, variant_relock = {}, {}
    for name in (name for name, _ in variants if name in ran):
        misfit_count, cold_runs, relock_runs, uncalibrated_runs, reasons = ran[name]
        starts = {case: cold_runs.get(case) for _, case, _ in CHANNELS}
        steps = {case: relock_runs.get(case) for case in STEPPED + CHANNEL_STEPS}
        shown = []
        for label, figures, store in (("cold", starts, variant_cold), ("relock", steps, variant_relock)):
            if all(value is not None for value in figures.values()):
                case, store[name] = model_measure.worst(figures)
                shown.append(f"{label} {store[name]:.3f} us ({case})")
            else:
                shown.append(f"{label} not measured")
        print(f"model:   {name}: misfits {misfit_count}, {', '.join(shown)}, calibration misses"
              f" {len(uncalibrated_runs)}" + "".join(f"; {reason}" for reason in reasons), file=sys.stderr)
        if name in variant_cold:
            spice.emit(f"model.cold_lock_variant_{name.replace('-', 'm').replace('.', 'p')}_us", variant_cold[name])
    if not variants:
        unmeasured.append("flag variants: no number of the flag fit lies between two phase-sweep points")
    elif ran and len(variant_cold) == len(variants):
        spice.emit("model.cold_lock_variants_us", model_measure.worst(variant_cold)[1])
    elif ran:
        unmeasured.append("flag variants: a cold start of a variant did not lock")
    if variants and len(variant_relock) == len(variants):
        spice.emit("model.relock_variants_us", model_measure.worst(variant_relock)[1])
    spice.emit("model.flag_variants", len(variants))

    spice.emit("model.failures", failures)
    spice.emit("model.tdc_lsb_ps", lsb_out)
    spice.emit("model.fine_lsb_khz", oscillator["fine_lsb_hz"] / 1e3)
    spice.emit("model.band_step_pct", values["CHANNEL_PITCH"] * 100)
    if table is not None:
        spice.emit("model.tau_table_pct", max(abs(error) for _, error in table))
        spice.emit("model.tau_dropped_cycles", len(dropped))
    for name, count in deck_devices(corner.folder, corner.netlist).items():
        spice.emit(f"model.devices_{name}", count)
    spice.emit("model.cpu_s_blocks", block_cpu)
    spice.emit("model.cpu_s_model", model_cpu)
    spice.emit("model.cpu_s_variants", variant_cpu)
    print(f"model: spur from {RECORD_CYCLES} reference cycles in lock without ring noise; bandwidth and peaking from"
          f" the z-domain loop with the calibrated gains, {LATENCY} cycle of latency and the model's loop gain; jitter"
          " from the noise budget, an estimate from simulated sensitivities and device noise without the reference",
          file=sys.stderr)

    if jitter_ps is not None:
        spice.emit("model.jitter_ps", jitter_ps)
        spice.emit("model.cpu_s_budget", budget_cpu)
    spice.emit("model.cpu_s", cpu_seconds() - started)
    for reason in unmeasured:
        print(f"model: not measured, {reason}", file=sys.stderr)
    if missing:
        raise BenchError("; ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic.BenchError, spice.SimulationError, dco_tune.TuningError, model_blocks.BlockError,
            ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        print(f"model: CPU {cpu_seconds():.1f} s", file=sys.stderr)
        sys.exit(1)
