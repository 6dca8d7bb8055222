from pathlib import Path

from nutap import measure, spice

BAND_BITS = 6
FINE_BITS = 10
BANDS = 1 << BAND_BITS
FINES = 1 << FINE_BITS
FINE_MID = FINES // 2

SERIALIZER_FLOPS = 16
SERIALIZER_WIRE = "5f"
CKV_PINS = 4
CKVB_PINS = 2

SETTLE = 30e-12
COUNTED_PERIODS = 1
STEP = "2p"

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


def code_alters(corner, band, fine):
    lines = []
    for prefix, code, width in (("band", band, BAND_BITS), ("fine", fine, FINE_BITS)):
        lines += [f"alter v{prefix}{bit} dc={level * corner.vdd:g}" for bit, level in enumerate(_bits(code, width))]
    return lines


def testbench(corner, title):
    """The dco with kit code drivers, outbuf and the loop's clock loads, as the first part of a deck."""
    band = " ".join(f"band{bit}" for bit in range(BAND_BITS))
    fine = " ".join(f"fine{bit}" for bit in range(FINE_BITS))
    lines = [title, spice.includes(corner).rstrip(), "",
             "vdco vdco 0 {vdd}", "vbuf vbuf 0 {vdd}", "vaux vaux 0 {vdd}", "",
             "* code drivers"]
    for prefix, width in (("band", BAND_BITS), ("fine", FINE_BITS)):
        for bit in range(width):
            lines.append(f"v{prefix}{bit} {prefix}_src{bit} 0 dc 0")
            lines.append(f"r{prefix}{bit} {prefix}_src{bit} {prefix}_in{bit} 1k")
            lines.append(f"xdrv{prefix}{bit} 0 vaux {prefix}_in{bit} {prefix}{bit} BUFx2_ASAP7_75t_R")
    lines += ["", f"xdco vdco 0 {band} {fine} ckv ckvb dco", "xout vbuf 0 ckv ckout outbuf", "",
              "* serializer clock pins"]
    lines += [f"xser{index} 0 vaux ckout 0 qn{index} DFFHQNx1_ASAP7_75t_R" for index in range(SERIALIZER_FLOPS)]
    lines += [f"cser ckout 0 {SERIALIZER_WIRE}", "", "* tau, counter and refbuf clock pins"]
    lines += [f"xckv{index} 0 vaux ckv ckv_pin{index} INVx2_ASAP7_75t_R" for index in range(CKV_PINS)]
    lines += [f"xckvb{index} 0 vaux ckvb ckvb_pin{index} INVx2_ASAP7_75t_R" for index in range(CKVB_PINS)]
    lines += ["",
              "* runs start with uic because the operating point with the ring held by .ic does not",
              "* converge at ff; the first CKOUT period is already in steady state",
              ".ic v(xdco.p1)=0 v(xdco.n1)={vdd} v(xdco.p2)={vdd} v(xdco.n2)=0 v(xdco.p3)=0 v(xdco.n3)={vdd}",
              "+ v(xdco.p4)=0 v(xdco.n4)={vdd} v(xdco.vddr)={vdd} v(xdco.vssr)=0",
              ".option method=trap klu rshunt=1e12", ""]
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
        stop = (40e-12 + (COUNTED_PERIODS + 0.75) * expected_period(corner.name, band, fine, scale)) * stretch
        probes = "v(ckout) i(vdco) i(vbuf)" if supplies else "v(ckout)"
        lines += code_alters(corner, band, fine)
        lines += [f"tran {STEP} {stop:.4g} uic", f"wrdata {point_file(band, fine)} {probes}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def period(table, vdd):
    """Mean CKOUT period over COUNTED_PERIODS cycles, from the rising edges after the start-up glitch of uic."""
    edges = measure.crossings(table[:, 0], table[:, 1], vdd / 2, edge="rise")
    edges = edges[edges > SETTLE]
    if edges.size < COUNTED_PERIODS + 1:
        raise TuningError(f"{edges.size} rising edges on CKOUT, {COUNTED_PERIODS + 1} needed")
    return (edges[COUNTED_PERIODS] - edges[0]) / COUNTED_PERIODS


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
