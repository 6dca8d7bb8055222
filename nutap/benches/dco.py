import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nutap import corner as corners, devices, measure, spice
from nutap.dco_tune import (BANDS, FINES, SKIPPED_CROSSINGS, START, TuningError, code_alters, expected_period, fitted_scale,
                             step, sweep, testbench)

TARGET_HZ = 4.0e9
WORKERS = 2
CHUNK = 16
POWER_PERIODS = 4


def fine_ranges(frequency):
    """Per band: (lowest, highest) frequency over the fine code, from the end points."""
    bands = sorted({band for band, _ in frequency})
    ranges = {}
    for band in bands:
        if (band, 0) not in frequency or (band, FINES - 1) not in frequency:
            raise ValueError(f"band {band} lacks a fine end point")
        ends = frequency[band, 0], frequency[band, FINES - 1]
        ranges[band] = (min(ends), max(ends))
    if bands != list(range(bands[0], bands[-1] + 1)) or len(bands) < 2:
        raise ValueError(f"bands {bands} are not a run of two or more")
    return ranges


def range_pct(low, high):
    return 100 * (high - low) / ((high + low) / 2)


def overlaps_pct(ranges):
    """Overlap of each adjacent pair over the narrower fine range, in %; a gap is negative."""
    result = {}
    for band in sorted(ranges)[:-1]:
        (low_a, high_a), (low_b, high_b) = ranges[band], ranges[band + 1]
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise ValueError(f"band {band} or {band + 1} has no fine range")
        result[band] = 100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower
    return result


def nearest_band(ranges, target):
    return min(ranges, key=lambda band: abs(sum(ranges[band]) / 2 - target))


def lsb_pct(frequency, band, target):
    """Fine LSB at target, in % of f. The period is close to linear in the fine code, so the slope comes from the ends."""
    slope = (1 / frequency[band, 0] - 1 / frequency[band, FINES - 1]) / (FINES - 1)
    return 100 * target * slope


def power_point(frequency, band, target):
    slow, fast = 1 / frequency[band, 0], 1 / frequency[band, FINES - 1]
    fine = round((slow - 1 / target) / (slow - fast) * (FINES - 1))
    return band, min(max(fine, 0), FINES - 1)


def ckout_edges(time, wave, vdd, start, stop):
    """Mean 20-80% rise and fall times and mean duty cycle of CKOUT for the edges between start and stop."""
    def transition(first, second, edge):
        begins = measure.crossings(time, wave, first * vdd, edge)
        ends = measure.crossings(time, wave, second * vdd, edge)
        ends = ends[(ends > start) & (ends < stop)]
        widths = [end - begins[begins < end][-1] for end in ends if np.any(begins < end)]
        if not widths or len(widths) != ends.size:
            raise TuningError(f"no whole {edge} edge of CKOUT between {start:.4g} and {stop:.4g} s")
        return float(np.mean(widths))

    rise, fall = transition(0.2, 0.8, "rise"), transition(0.8, 0.2, "fall")
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    falls = measure.crossings(time, wave, vdd / 2, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        high = falls[(falls > first) & (falls < second)]
        if high.size != 1:
            raise TuningError(f"{high.size} CKOUT falls in the period from {first:.4g} s")
        duties.append((high[0] - first) / (second - first))
    if not duties:
        raise TuningError(f"no whole CKOUT period between {start:.4g} and {stop:.4g} s")
    return rise, fall, 100 * float(np.mean(duties))


def supply_power(corner, band, fine, folder, scale):
    """dco and outbuf power at one code, over POWER_PERIODS periods after the first two CKOUT crossings."""
    name = "power"
    period = expected_period(corner.name, band, fine, scale)
    stop = START + (POWER_PERIODS + 1.5) * period
    deck = "\n".join([testbench(corner, "dco power at 4 GHz"), ".control", "set wr_singlescale",
                      *code_alters(corner, band, fine),
                      f"tran {step(period):.4g} {stop:.4g}", "wrdata power.txt v(ckout) i(vdco) i(vbuf)", ".endc", ".end"])
    spice.run(deck, folder / name, name)
    table = spice.read_table(folder / name / "power.txt")
    time = table[:, 0]
    crossings = np.sort(np.concatenate([measure.crossings(time, table[:, 1], corner.vdd / 2, edge) for edge in ("rise", "fall")]))
    if crossings.size < SKIPPED_CROSSINGS + 2 * POWER_PERIODS + 1:
        raise TuningError(f"{crossings.size} CKOUT crossings in the power run")
    start, stop = crossings[SKIPPED_CROSSINGS], crossings[SKIPPED_CROSSINGS + 2 * POWER_PERIODS]
    # wrdata gives the current into the source's positive node, so supplied power is its negative
    dco = measure.mean_power(time, -table[:, 2], corner.vdd, start, stop)
    outbuf = measure.mean_power(time, -table[:, 3], corner.vdd, start, stop)
    edges = ckout_edges(time, table[:, 1], corner.vdd, start, stop)
    return dco, outbuf, POWER_PERIODS / (stop - start), edges, deck


def main():
    corner = corners.from_env()
    folder = corner.folder
    # the two extreme codes first, to fit the length of every other run
    extremes = [(BANDS - 1, FINES - 1), (0, 0)]
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = list(pool.map(lambda point: sweep(corner, [point], folder, f"extreme_b{point[0]}"), extremes))
    scale = fitted_scale(parts[0][extremes[0]][0], parts[1][extremes[1]][0])

    # short decks, so that no single ngspice run comes near its time limit at ss
    points = [(band, fine) for band in range(BANDS) for fine in (0, FINES - 1) if (band, fine) not in extremes]
    chunks = [points[start:start + CHUNK] for start in range(0, len(points), CHUNK)]
    with ThreadPoolExecutor(WORKERS) as pool:
        parts += list(pool.map(lambda item: sweep(corner, item[1], folder, f"sweep{item[0]}", scale=scale), enumerate(chunks)))
    frequency = {point: 1 / value[0] for part in parts for point, value in part.items()}

    ranges = fine_ranges(frequency)
    overlap = overlaps_pct(ranges)
    band = nearest_band(ranges, TARGET_HZ)
    dco_power, outbuf_power, power_hz, (rise, fall, duty), power_deck = supply_power(corner, *power_point(frequency, band, TARGET_HZ), folder, scale)

    table = folder / "dco_tuning.csv"
    table.write_text("band,fine,frequency_hz\n" + "".join(f"{b},{f},{value:.6e}\n" for (b, f), value in sorted(frequency.items())))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "dco_summary.txt", "w") as summary:
        worst = min(overlap, key=overlap.get)
        print(f"corner {corner.name}: worst overlap between bands {worst} and {worst + 1}; band {band} is nearest "
              f"{TARGET_HZ / 1e9:g} GHz; power run at {power_hz / 1e9:.4f} GHz; step scale {os.environ.get('NUTAP_DCO_STEP_SCALE', '1')}", file=summary)

    spice.emit("dco.f_low_ghz", min(low for low, _ in ranges.values()) / 1e9)
    spice.emit("dco.f_high_ghz", max(high for _, high in ranges.values()) / 1e9)
    spice.emit("dco.overlap_min_pct", min(overlap.values()))
    spice.emit("dco.fine_lsb_pct", lsb_pct(frequency, band, TARGET_HZ))
    spice.emit("dco.fine_range_pct_min", min(range_pct(*value) for value in ranges.values()))
    spice.emit("dco.power_mw", dco_power * 1e3)
    spice.emit("dco.outbuf_power_mw", outbuf_power * 1e3)
    spice.emit("dco.ckout_rise_ps", rise * 1e12)
    spice.emit("dco.ckout_fall_ps", fall * 1e12)
    spice.emit("dco.ckout_duty_pct", duty)
    spice.emit("dco.devices", devices.transistors(power_deck, corner.netlist))
    spice.emit("dco.cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, TuningError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
