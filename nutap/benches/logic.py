import os
import re
import resource
import sys
from pathlib import Path

from nutap import icarus, spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ("preset_lock", "latency", "valid_loss", "integer_step", "phase_outside_ahead", "phase_outside_behind",
         "frequency_step_up", "frequency_step_down", "handover_fcw_12_4375", "handover_fcw_19_75", "early_forced",
         "watchdog", "cold_start", "calibration_tt", "calibration_ff", "cal_fails", "rail_step", "lead_preset",
         "channel_change", "fcw_fraction_first", "fcw_integer_first", "fcw_integer_alone")
RESET_OUTPUTS = 9
GAIN_RATIOS = ("gain_ratio_tt", "gain_ratio_ff", "cold_start_gain_ratio")

CASE_LINE = re.compile(r"^case (\S+) checks (\d+) failures (\d+)$")
TOTAL_LINE = re.compile(r"^bench cases (\d+) failures (\d+)$")
FIGURE_LINE = re.compile(r"^figure (\w+) (-?[0-9.]+)$")
RESET_LINE = re.compile(r"^reset outputs (\d+) unknown (\d+)$")


class BenchError(RuntimeError):
    pass


def simulate(top, sources, folder, library=None, minutes=30):
    """Compile top with Icarus and run it; the run's output is returned and kept in folder/top.log.
    Modules not in sources are taken from library, one module a file named after it."""
    try:
        return icarus.run(top, sources, folder, library, minutes=minutes)
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None


def bench_result(text, cases=CASES):
    """Failed checks summed over the cases, and the bench's own figures. A case missing, repeated or
    garbled, or a total that disagrees, raises BenchError."""
    found = {}
    figures = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise BenchError(f"garbled case line: {line}")
            name, failures = match.group(1), int(match.group(3))
            if name in found:
                raise BenchError(f"case {name} reported twice")
            found[name] = failures
        elif line.startswith("figure "):
            match = FIGURE_LINE.match(line)
            if not match:
                raise BenchError(f"garbled figure line: {line}")
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("bench "):
            match = TOTAL_LINE.match(line)
            if not match:
                raise BenchError(f"garbled total line: {line}")
            total = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in cases if name not in found]
    if missing:
        raise BenchError("no result for case " + ", ".join(missing))
    unknown = [name for name in found if name not in cases]
    if unknown:
        raise BenchError("unexpected case " + ", ".join(unknown))
    if total is None:
        raise BenchError("the bench printed no total, so it did not finish")
    if total != (len(cases), sum(found.values())):
        raise BenchError(f"total {total} disagrees with the cases ({len(cases)}, {sum(found.values())})")
    return total[1], figures


def reset_result(text, outputs=RESET_OUTPUTS):
    """Outputs of nutap_logic found unknown by the reset test."""
    results = [RESET_LINE.match(line.strip()) for line in text.splitlines() if line.startswith("reset ")]
    if len(results) != 1 or results[0] is None:
        raise BenchError("the reset test printed no single result line")
    checked, unknown = int(results[0].group(1)), int(results[0].group(2))
    if checked != outputs or unknown > checked:
        raise BenchError(f"the reset test checked {checked} outputs with {unknown} unknown, expected {outputs}")
    return unknown


def own_figures(figures):
    """Lock and relock times in us; relock is the worse of the two 2% steps. A time the bench did not
    measure is printed as a negative number and left out here, and so is the calibration error unless all
    three calibrations that must succeed were measured."""
    result = {}
    if figures.get("lock_us", -1.0) > 0.0:
        result["logic.lock_us"] = figures["lock_us"]
    steps = [figures.get(name, -1.0) for name in ("relock_up_us", "relock_down_us")]
    if all(value > 0.0 for value in steps):
        result["logic.relock_us"] = max(steps)
    for name in ("relock_up_us", "relock_down_us"):
        if figures.get(name, -1.0) > 0.0:
            result["logic." + name] = figures[name]
    if figures.get("integer_relock_us", -1.0) > 0.0:
        result["logic.integer_relock_us"] = figures["integer_relock_us"]
    if figures.get("latency_cycles", -1.0) >= 0.0:
        result["logic.latency_cycles"] = figures["latency_cycles"]
    for name in ("cold_start_us", "cold_start_fcw_16_us", "band_search_us", "calibration_us", "rail_relock_us",
                 "channel_relock_us", "fcw_fraction_first_relock_us", "fcw_integer_first_relock_us",
                 "fcw_integer_alone_relock_us"):
        if figures.get(name, -1.0) > 0.0:
            result["logic." + name] = figures[name]

    # calibrated loop gain against the model's, the worst of the three calibrations that must succeed
    ratios = [figures.get(name, -1.0) for name in GAIN_RATIOS]
    if all(value > 0.0 for value in ratios):
        result["logic.gain_error_pct"] = max(abs(value - 1.0) for value in ratios) * 100.0
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "logic_bench")
    rtl = ROOT / "rtl"
    model = sorted((ROOT / "model").glob("*.sv"))
    try:
        if not (rtl / "nutap_logic.sv").exists() or not model:
            raise BenchError("rtl/nutap_logic.sv or the model is missing")
        bench = simulate("logic_tb", [ROOT / "benches" / "logic_tb.sv"] + model, folder, rtl)
        failures, figures = bench_result(bench)
        reset = simulate("logic_reset_tb", [ROOT / "benches" / "logic_reset_tb.sv"], folder, rtl)
        unknown = reset_result(reset)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    spice.emit("logic.failures", failures)
    spice.emit("logic.unknown_outputs", unknown)
    for name, value in own_figures(figures).items():
        spice.emit(name, value)
    # register-transfer simulation in Icarus: no transistors to count, the CPU of its two runs
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("logic.cpu_s", used.ru_utime + used.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
