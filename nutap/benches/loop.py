import resource
import shutil
import sys
from pathlib import Path

from nutap import corner as corners
from nutap import cosim, dco_tune, loop_checks, loop_trace, spice, tau_preset

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_HZ = 250e6
FCW = 16 + 3 / 1024
TDC_LSB_INPUT = 2.5e-12
ALPHA_L, RHO_L = 0.14, 0.002

# the whole loop on transistors takes about 26 s of CPU per ns at tt, so it runs in two parts:
# settling with a behavioural oscillator and counter, and about ten cycles on transistors alone once the
# sequencer has released the tau and tdc
SETTLE_CYCLES = 90
TRANSISTOR_CYCLES = 18
TRANSISTOR_POWER_CYCLES = 10
OSCILLATOR_POINTS = 9
START = ".param fref_delay=1n por_release=2n time_step=5p"


def loop_gain(fine_lsb_hz, frequency_hz):
    """TDC code change for one FINE LSB held one reference cycle."""
    return fine_lsb_hz / frequency_hz / (REFERENCE_HZ * TDC_LSB_INPUT)


def oscillator_model(tuning):
    """d_osc table from the dco bench's fit: the period is linear in FINE within a band."""
    period, slope = 1 / tuning["freq_hz"], tuning["fine_lsb_hz"] / tuning["freq_hz"] ** 2
    codes = [round(index * 1023 / (OSCILLATOR_POINTS - 1)) for index in range(OSCILLATOR_POINTS)]
    frequencies = [1 / (period - (code - tuning["fine"]) * slope) for code in codes]
    return (".model oscillator d_osc(cntl_array=[" + " ".join(map(str, codes)) + "] freq_array=["
            + " ".join(f"{value:.9e}" for value in frequencies) + "] duty_cycle=0.5 init_phase=0"
            + " rise_delay=1e-12 fall_delay=1e-12)")


def setup(corner, extra):
    lines = [spice.includes(corner).rstrip()]
    lines += [f'.include "{ROOT / "circuits" / "tau.sp"}"', f'.include "{ROOT / "circuits" / "nutap_top.sp"}"',
              f'.include "{ROOT / "benches" / "logic_cosim.sp"}"']
    return "\n".join(lines + extra) + "\n"


def run_folder(folder, library):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(library, folder / library.name)


def settle(corner, folder, tuning, library):
    run_folder(folder, library)
    stop = SETTLE_CYCLES / REFERENCE_HZ
    (folder / "loop_setup.sp").write_text(setup(corner, [
        oscillator_model(tuning), START + " oscillator_start=0.5n", f".param stop_time={stop:.6g}"]))
    spice.run((ROOT / "benches" / "loop_settle.sp").read_text(), folder, "loop_settle", minutes=55)
    rows = loop_trace.read(folder / "logic_trace.csv")
    if any(row["band"] != tuning["band"] for row in rows):
        raise ValueError("BAND left its preset, which the settling run's oscillator does not model")
    return rows


def transistors(corner, folder, library):
    run_folder(folder, library)
    stop = TRANSISTOR_CYCLES / REFERENCE_HZ
    start = (TRANSISTOR_CYCLES - TRANSISTOR_POWER_CYCLES) / REFERENCE_HZ
    (folder / "loop_setup.sp").write_text(setup(corner, [
        START, f".param stop_time={stop:.6g} power_from={start:.6g}"]))
    log = spice.run((ROOT / "benches" / "loop.sp").read_text(), folder, "loop", minutes=55)
    return loop_trace.read(folder / "logic_trace.csv"), spice.measures(log, ["supply_current"])


def prepare(corner):
    tuning = dco_tune.tune(corner, FCW * REFERENCE_HZ, corner.folder / "tune")
    gain = loop_gain(tuning["fine_lsb_hz"], tuning["freq_hz"])
    library = cosim.build(corner.folder / "logic", {
        "FCW": round(FCW * 65536), "BAND_PRESET": tuning["band"], "FINE_PRESET": tuning["fine"],
        "LEAD_PRESET": tau_preset.lead(corner), **cosim.gains(ALPHA_L / gain, RHO_L / gain)})
    spice.emit("loop.loop_gain", gain)
    return tuning, library


def short_run(corner):
    """The ten reference cycles on transistors: count, correction sign and power."""
    tuning, library = prepare(corner)
    rows, values = transistors(corner, corner.folder / "transistor", library)
    counted, steps = loop_checks.count_errors(rows, FCW)
    wrong, checked = loop_checks.sign_errors(rows, tuning["fine"])
    spice.emit("loop.power_mw", -values["supply_current"] * corner.vdd * 1e3)
    spice.emit("loop.count_errors", counted)
    spice.emit("loop.count_steps", steps)
    spice.emit("loop.sign_errors", wrong)
    spice.emit("loop.sign_checks", checked)
    spice.emit("loop.valid_cycles", sum(row["valid"] for row in rows))


def settling_run(corner):
    """The settling run with the behavioural oscillator and counter: lock."""
    tuning, library = prepare(corner)
    figures = loop_trace.lock_figures(settle(corner, corner.folder / "settle", tuning, library))
    spice.emit("settle.locked", figures["locked"])
    spice.emit("settle.lock_cycle", figures["lock_cycle"] if figures["lock_cycle"] is not None else -1)


def main(arguments):
    corner = corners.from_env()
    if arguments == ["settle"]:
        settling_run(corner)
    elif not arguments:
        short_run(corner)
    else:
        raise ValueError(f"unknown arguments {arguments}: none, or settle")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    (corner.folder / "cpu_seconds.txt").write_text(f"{used.ru_utime + used.ru_stime:.0f}\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
