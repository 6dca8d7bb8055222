import os
from pathlib import Path

import numpy as np

from nutap import measure, spice

BAND_BITS = 6
FINE_BITS = 10
BANDS = 1 << BAND_BITS
FINES = 1 << FINE_BITS
FINE_MID = FINES // 2

# 2-fin clock inputs on CKV: two inverters and a clock gate in tau, one inverter each in counter and refbuf
CKV_PINS = 5

# the first CKOUT period after the ring is released from its .ic state runs about 0.3% long, so the
# period is read from the third to the fifth crossing, either polarity first
SKIPPED_CROSSINGS = 2
COUNTED_PERIODS = 1
# the first CKOUT crossing comes 45 to 90 ps after the release at tt
START = 90e-12
# maximum time step: 80 points a period and at most 2 ps, since longer steps stop on the inner node of
# the band 0 driver (3 ps at ff, 4 ps at tt); checked by a run at half of it (NUTAP_DCO_STEP_SCALE=0.5)
POINTS_PER_PERIOD = 80
LONGEST_STEP = 2e-12

# rough period model, only used to size each run
FIXED_PERIOD = 124e-12
BAND_PERIOD = 8.9e-12
FINE_PERIOD = 0.037e-12
CORNER_SCALE = {"tt": (1.0, 1.0), "ss": (1.45, 1.9), "ff": (0.72, 0.55)}


class TuningError(RuntimeError):
    pass


def expected_period(corner_name, band, fine, scale=None):
    fixed, loaded = scale or CORNER_SCALE.get(corner_name, (1.5, 2.0))
    return fixed * FIXED_PERIOD + loaded * (BAND_PERIOD * (BANDS - 1 - band) + FINE_PERIOD * (FINES - 1 - fine))


def _bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def _codes():
    return [(prefix, bit) for prefix, width in (("band", BAND_BITS), ("fine", FINE_BITS)) for bit in range(width)]


def code_alters(corner, band, fine):
    """Control lines that set the code of the next run; the reset applies them to the sources."""
    levels = {"band": _bits(band, BAND_BITS), "fine": _bits(fine, FINE_BITS)}
    return [f"alterparam code_{prefix}{bit}={levels[prefix][bit]}" for prefix, bit in _codes()] + ["reset"]


def testbench(corner, title):
    """The dco with the logic's pin drivers, outbuf and the loop's clock loads, as the first part of a deck."""
    band = " ".join(f"band{bit}" for bit in range(BAND_BITS))
    fine = " ".join(f"fine{bit}" for bit in range(FINE_BITS))
    lines = [title, spice.includes(corner).rstrip(), "",
             "vdco vdco 0 {vdd}", "vbuf vbuf 0 {vdd}", "vaux vaux 0 {vdd}", "",
             "* code drivers",
             ".param " + " ".join(f"code_{prefix}{bit}=0" for prefix, bit in _codes())]
    for prefix, bit in _codes():
        lines.append(f"v{prefix}{bit} {prefix}_src{bit} 0 dc {{code_{prefix}{bit}*vdd}}")
        lines.append(f"xdrv{prefix}{bit} vaux 0 {prefix}_src{bit} {prefix}{bit} logic_driver")
    lines += ["", f"xdco vdco 0 {band} {fine} ckv ckvb dco", "xout vbuf 0 ckv ckout outbuf", "",
              "* serializer clock input", "xserializer vaux 0 ckout serializer_load", "",
              "* tau, counter and refbuf clock inputs"]
    for index in range(CKV_PINS):
        lines += [f"Nckv{index}p ckv_pin{index} ckv vaux vaux pmos_rvt l=21n nfin=2",
                  f"Nckv{index}n ckv_pin{index} ckv 0 0 nmos_rvt l=21n nfin=2",
                  f"cckv_pin{index} ckv_pin{index} 0 {{wire_cap}}"]
    lines += ["cw_ckv ckv 0 {wire_cap}", "cw_ckvb ckvb 0 {wire_cap}", "",
              "* every run starts from an operating point with the ring held by .ic; a uic start leaves",
              "* the device charges inconsistent, and the kick on the switch gates moves the code nets",
              "* for about a nanosecond against the 2-fin drivers",
              ".ic v(xdco.p1)=0 v(xdco.n1)={vdd} v(xdco.p2)={vdd} v(xdco.n2)=0 v(xdco.p3)=0 v(xdco.n3)={vdd}",
              "+ v(xdco.p4)=0 v(xdco.n4)={vdd}"]
    # an off switch's drain is held only by leakage, and with every switch off at ff the operating point
    # fails on those nodes; they sit at VDD, so they are held there until the release
    drains = [f"xdco.b{side}{stage}_{bit}" for stage in range(1, 5) for side in "pn" for bit in range(BAND_BITS)]
    drains += [f"xdco.f{side}1_{bit}" for side in "pn" for bit in range(FINE_BITS)]
    for start in range(0, len(drains), 6):
        lines.append("+ " + " ".join(f"v({node})={{vdd}}" for node in drains[start:start + 6]))
    lines += ["", "* the levels that the ring state sets, so that the operating point converges in a few",
              "* Newton steps rather than by gmin stepping"]
    high = ["ckv", "ckout", "xdco.ckvb_int", "xout.b"]
    low = ["ckvb", "xdco.ckv_int", "xout.a", "xout.c"] + [f"ckv_pin{index}" for index in range(CKV_PINS)]
    low += [f"xserializer.ckb{index}" for index in range(16)]
    levels = [f"v({node})={{vdd}}" for node in high] + [f"v({node})=0" for node in low]
    for prefix, bit in _codes():
        levels += [f"v({prefix}{bit})={{code_{prefix}{bit}*vdd}}", f"v(xdrv{prefix}{bit}.ab)={{(1-code_{prefix}{bit})*vdd}}"]
    for start in range(0, len(levels), 6):
        lines.append((".nodeset " if start == 0 else "+ ") + " ".join(levels[start:start + 6]))
    lines.append("")
    lines += [".option method=trap klu rshunt=1e12", ""]
    return "\n".join(lines)


def point_file(band, fine):
    return f"ckout_b{band}_f{fine}.txt"


def fitted_scale(fastest, slowest):
    """Scale factors of the period model from the measured periods of codes (63, 1023) and (0, 0)."""
    fixed = fastest / FIXED_PERIOD
    loaded = (slowest - fastest) / (BAND_PERIOD * (BANDS - 1) + FINE_PERIOD * (FINES - 1))
    return fixed, loaded


def deck(corner, points, title, stretch=1.0, supplies=False, scale=None):
    lines = [testbench(corner, title), ".control", "set wr_singlescale"]
    for band, fine in points:
        expected = expected_period(corner.name, band, fine, scale)
        stop = (START + (COUNTED_PERIODS + 1.25) * expected) * stretch
        probes = "v(ckout) i(vdco) i(vbuf)" if supplies else "v(ckout)"
        lines += code_alters(corner, band, fine)
        lines += [f"tran {step(expected):.4g} {stop:.4g}", f"wrdata {point_file(band, fine)} {probes}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def step(period):
    return min(period / POINTS_PER_PERIOD, LONGEST_STEP) * float(os.environ.get("NUTAP_DCO_STEP_SCALE", "1"))


def period(table, vdd):
    """Mean CKOUT period over COUNTED_PERIODS cycles, after the first SKIPPED_CROSSINGS crossings of vdd / 2."""
    time, wave = table[:, 0], table[:, 1]
    crossings = np.sort(np.concatenate([measure.crossings(time, wave, vdd / 2, edge) for edge in ("rise", "fall")]))
    needed = SKIPPED_CROSSINGS + 2 * COUNTED_PERIODS + 1
    if crossings.size < needed:
        raise TuningError(f"{crossings.size} crossings on CKOUT, {needed} needed")
    return (crossings[needed - 1] - crossings[SKIPPED_CROSSINGS]) / COUNTED_PERIODS


def sweep(corner, points, folder, name, supplies=False, scale=None):
    """Run the points in one ngspice process. Returns {(band, fine): (period, table)}; points that ran short are rerun longer."""
    folder = Path(folder)
    result, todo, stretch = {}, list(dict.fromkeys(points)), 1.0
    for attempt in range(3):
        if not todo:
            break
        tag = name if attempt == 0 else f"{name}_retry{attempt}"
        spice.run(deck(corner, todo, f"dco tuning {tag}", stretch, supplies, scale), folder / tag, tag)
        short = []
        for band, fine in todo:
            table = spice.read_table(folder / tag / point_file(band, fine))
            try:
                result[band, fine] = (period(table, corner.vdd), table)
            except TuningError:
                short.append((band, fine))
        todo, stretch = short, stretch * 2
    if todo:
        raise TuningError(f"no period at {todo} after three runs")
    return result


def frequencies(corner, points, folder, name):
    return {point: 1 / value[0] for point, value in sweep(corner, points, folder, name).items()}


def tune(corner, target_hz, folder):
    """Band and fine code for target_hz at this corner, with the fine LSB there."""
    folder = Path(folder)
    probe = (BANDS // 2 - 1, BANDS - 1)
    ends = frequencies(corner, [(band, FINE_MID) for band in probe], folder, "tune_probe")
    slow, fast = 1 / ends[probe[0], FINE_MID], 1 / ends[probe[1], FINE_MID]
    guess = probe[0] + round((slow - 1 / target_hz) / (slow - fast) * (probe[1] - probe[0]))
    guess = min(max(guess, 1), BANDS - 2)

    candidates = [guess - 1, guess, guess + 1]
    ranges = frequencies(corner, [(band, fine) for band in candidates for fine in (0, FINES - 1)], folder, "tune_bands")
    inside = [band for band in candidates if ranges[band, 0] <= target_hz <= ranges[band, FINES - 1]]
    if not inside:
        raise TuningError(f"{target_hz / 1e9:.4f} GHz is in no fine range of bands {candidates} at {corner.name}")
    band = min(inside, key=lambda band: abs(target_hz - (ranges[band, 0] + ranges[band, FINES - 1]) / 2)
               / (ranges[band, FINES - 1] - ranges[band, 0]))

    # the period is close to linear in the fine code, the frequency is not
    slow, fast = 1 / ranges[band, 0], 1 / ranges[band, FINES - 1]
    slope = (slow - fast) / (FINES - 1)
    fine = min(max(round((slow - 1 / target_hz) / slope), 0), FINES - 1)
    for attempt in range(3):
        measured = frequencies(corner, [(band, fine)], folder, f"tune_fine{attempt}")[band, fine]
        better = min(max(fine + round((target_hz - measured) / (measured ** 2 * slope)), 0), FINES - 1)
        if better == fine:
            break
        fine = better
    else:
        measured = frequencies(corner, [(band, fine)], folder, "tune_fine3")[band, fine]
    return dict(band=band, fine=fine, freq_hz=float(measured), fine_lsb_hz=float(measured ** 2 * slope))
