import math
import re
import sys
from pathlib import Path

import numpy as np

from nutap import measure, spice

BOLTZMANN = 1.380649e-23
SNAPSHOT_UNITS = 8
TAU_GAIN = 8
TDC_LSB = 20e-12
NOISE_FREQUENCIES = (1e3, 1e12, 10)
# VC levels of the time constant at RT = 8, and the threshold that places the crossing run
TAU_LEVELS = (0.9, 0.7)
NOMINAL_THRESHOLD = 0.4
# the held slicer's x and x2 sit at their auto-zero levels through 1 Mohm without noise, which shunts only
# the noise below about 100 kHz
HOLD_CONDUCTANCE = 1e-6
# the crossing ramp starts this far above the threshold (fraction of VDD) and ends this far below it
RAMP_ABOVE = 0.03
RAMP_BELOW = 0.02
# VC span of the local fits around the firing
GAIN_SPAN = 0.5e-3

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "a": 1e-18}
REGISTER_PORTS = {"VDD": "vdd", "VSS": "0", "VC": "vc", "SWD": "swd", "PREN": "pren"}


class TauNoiseError(RuntimeError):
    pass


def _subcircuit(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise TauNoiseError(f"{netlist} holds no {name} subcircuit")
    return match.group(2)


def _ports(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"(?im)^\.subckt\s+{name}\b([^\n]*)", text)
    if not match:
        raise TauNoiseError(f"{netlist} holds no {name} subcircuit")
    return [word for word in match.group(1).split() if "=" not in word]


def value(text, params):
    """A passive's value as written in the netlist: a number with a suffix, braced and scaled by one parameter."""
    match = re.fullmatch(r"\{?\s*([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?\s*(?:\*\s*(\w+))?\s*\}?", text.strip(), re.I)
    if not match:
        raise TauNoiseError(f"cannot read the value {text!r}")
    number, suffix, scale = match.groups()
    result = float(number) * SUFFIX.get((suffix or "").lower(), 1.0)
    if scale:
        if scale not in params:
            raise TauNoiseError(f"the corner gives no {scale}")
        result *= params[scale]
    return result


def element(body, name, params):
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", body)
    if not match:
        raise TauNoiseError(f"no element {name}")
    return value(match.group(1), params)


def unit_resistance(corner):
    """R_U of the register at this corner, from the netlist."""
    return element(_subcircuit(corner.netlist, "tau_register"), "Ru0", dict(corner.params))


def register_pins(ports):
    """The register's ports wired for the register deck: precharge and discharge at RT = 8, bank and lead-in off."""
    pins = []
    for port in ports:
        name = port.upper()
        if name in REGISTER_PORTS:
            pins.append(REGISTER_PORTS[name])
        elif re.fullmatch(r"(SEL|CTB)\d", name):
            pins.append("vdd")
        elif re.fullmatch(r"LD\w", name):
            pins.append("0")
        else:
            raise TauNoiseError(f"the register deck does not know the port {port}")
    return pins


def register_deck(corner, estimate_s):
    """A register with its slicer: precharged during AZ, released after AZ, then discharged at RT = 8.
    estimate_s is a rough tau_S for the length."""
    vdd = corner.vdd
    az_fall, release, discharge = 1.0e-9, 1.2e-9, 1.4e-9
    stop = discharge + 2.5 * estimate_s * math.log(1 / TAU_LEVELS[1])
    pins = register_pins(_ports(corner.netlist, "tau_register"))

    def edge(name, start, at):
        return f"v{name} {name} 0 pwl(0 {start * vdd:g} {at:.4e} {start * vdd:g} {at + 20e-12:.4e} {(1 - start) * vdd:g})"
    return "\n".join([
        "tau register noise: time constant and capacitance", spice.includes(corner).rstrip(), "",
        f"vdd vdd 0 {vdd:g}", edge("pren", 0, release), edge("az", 1, az_fall), edge("swd", 1, discharge), "",
        f"xregister {' '.join(pins)} tau_register", "xslicer vdd 0 vc az cmp tau_slicer", "ccmp cmp 0 2f", "",
        ".options method=trap reltol=1e-4 vntol=1e-7",
        f".tran 2p {stop:.4e} 0 2p uic",
        ".control", "run", "wrdata register.txt v(vc)", ".endc", ".end"]), discharge


def register_figures(table, vdd, discharge, unit):
    """tau_S from the VC crossings of TAU_LEVELS after the discharge starts, and the capacitance on VC from
    tau_S and R_U."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise TauNoiseError(f"the register table has {table.shape} values, not time and VC")
    t, vc = table[:, 0], table[:, 1]
    after = t >= discharge
    times = []
    for level in TAU_LEVELS:
        found = measure.crossings(t[after], vc[after], level * vdd, "fall")
        if found.size != 1:
            raise TauNoiseError(f"VC falls through {level} VDD {found.size} times in the discharge, not once")
        times.append(found[0])
    tau = (times[1] - times[0]) / math.log(TAU_LEVELS[0] / TAU_LEVELS[1])
    return dict(tau_s=tau, capacitance=SNAPSHOT_UNITS * tau / unit, unit_resistance=unit)


def register(corner, folder):
    unit = unit_resistance(corner)
    estimate = 2.0e-9 * corner.params["res_scale"] * corner.params["cap_scale"]
    deck, discharge = register_deck(corner, estimate)
    spice.run(deck, Path(folder) / "register", "register")
    table = spice.read_table(Path(folder) / "register" / "register.txt")
    return register_figures(table, corner.vdd, discharge, unit)


def ktc_sigma(capacitance, tau_s, threshold, temperature_c):
    """Input-referred rms time error from kT/C on both registers.

    The discharge resistors keep each register's noise at kT/C throughout the cycle, so each slicer sees
    sqrt(kT/C) at its crossing, where the slope is threshold / tau_A; tau_A / TAU_GAIN = tau_s."""
    volts = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)
    return math.sqrt(2) * volts * tau_s / threshold


def stored_deck(corner):
    """The slicer in auto-zero: its trip points and the noise stored on x and x2 when AZ falls."""
    start, stop, per = NOISE_FREQUENCIES
    return "\n".join([
        "slicer noise in auto-zero", spice.includes(corner).rstrip(), "",
        f"vdd vdd 0 {corner.vdd:g}", f"vc vc 0 dc {corner.vdd:g} ac 1", f"vaz az 0 dc {corner.vdd:g}",
        "xslicer vdd 0 vc az cmp tau_slicer", "ccmp cmp 0 2f", "",
        # KLU gives wrong .noise results, so this deck uses the sparse solver
        ".option sparse",
        ".control", "op",
        "let trip_x = v(xslicer.x)", "print trip_x", "let trip_x2 = v(xslicer.x2)", "print trip_x2",
        f"noise v(xslicer.x) vc dec {per} {start:g} {stop:g}", "let stored_x = onoise_total", "print stored_x",
        f"noise v(xslicer.x2) vc dec {per} {start:g} {stop:g}", "let stored_x2 = onoise_total", "print stored_x2",
        ".endc", ".end"])


def held_subcircuit(netlist, held_x, held_x2):
    """The slicer with x and x2 held by noiseless conductances."""
    body = _subcircuit(netlist, "tau_slicer")
    ports = " ".join(_ports(netlist, "tau_slicer"))
    return "\n".join([f".subckt tau_slicer_held {ports}", body.rstrip(),
                      f"Vhold_x hold_x VSS {held_x:.8g}", f"Ghold_x x VSS x hold_x {HOLD_CONDUCTANCE:g}",
                      f"Vhold_x2 hold_x2 VSS {held_x2:.8g}", f"Ghold_x2 x2 VSS x2 hold_x2 {HOLD_CONDUCTANCE:g}",
                      ".ends tau_slicer_held"])


def ramp_plan(vdd, threshold, slope):
    """VC of the crossing run: VDD through auto-zero and settling, a fast fall to RAMP_ABOVE over the threshold,
    then the amplify slope to RAMP_BELOW under it."""
    high, low = threshold + RAMP_ABOVE * vdd, threshold - RAMP_BELOW * vdd
    points = [(0.0, vdd), (1.5e-9, vdd), (2.5e-9, high), (2.5e-9 + (high - low) / slope, low)]
    return points, points[2][0], points[-1][0] + 0.1e-9


def cross_deck(corner, threshold, slope):
    """The slicer auto-zeroed, then crossing the threshold at slope."""
    vdd = corner.vdd
    points, _, end = ramp_plan(vdd, threshold, slope)
    pwl = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return "\n".join([
        "slicer gains at the crossing", spice.includes(corner).rstrip(), "",
        f"vdd vdd 0 {vdd:g}", f"vc vc 0 pwl({pwl})", f"vaz az 0 pwl(0 {vdd:g} 0.3n {vdd:g} 0.32n 0)",
        "xslicer vdd 0 vc az cmp tau_slicer", "ccmp cmp 0 2f", "",
        ".options method=trap reltol=1e-4 vntol=1e-7",
        ".control", f"tran 1p {end:.6e} 0 2p",
        "wrdata cross.txt v(vc) v(xslicer.x) v(xslicer.o1) v(xslicer.x2) v(xslicer.o2) v(cmp)",
        ".endc", ".end"])


def hold_deck(corner, held_x, held_x2, threshold):
    """The slicer after auto-zero with x and x2 held at their auto-zero levels, where both stages pass as the
    slicer fires: noise at o2 and its response from VC."""
    start, stop, per = NOISE_FREQUENCIES
    return "\n".join([
        "slicer noise at the crossing", spice.includes(corner).rstrip(),
        held_subcircuit(corner.netlist, held_x, held_x2), "",
        f"vdd vdd 0 {corner.vdd:g}", f"vc vc 0 dc {threshold:.6g} ac 1", "xheld vdd 0 vc 0 cmp tau_slicer_held",
        "ccmp cmp 0 2f", "",
        ".option sparse",
        ".control",
        f"noise v(xheld.o2) vc dec {per} {start:g} {stop:g}", "let hold_o2 = onoise_total", "print hold_o2",
        "setplot noise1", "let response = onoise_spectrum / inoise_spectrum", "let hold_gain = vecmax(response)",
        "print hold_gain",
        ".endc", ".end"])


def local_slope(x, y, centre, span):
    """Slope of y against x fitted over |x - centre| < span."""
    near = np.abs(x - centre) < span
    if np.count_nonzero(near) < 3 or np.ptp(x[near]) <= 0:
        raise TauNoiseError(f"fewer than three points within {span:g} of {centre:g}")
    return float(np.polyfit(x[near], y[near], 1)[0])


def cross_figures(table, vdd, threshold, slope, trip_x):
    """From the crossing run: x against VC on the ramp before the firing (the coupling), and where CMP rises
    through VDD / 2 the level of VC (the threshold), x, x2 and the gains from VC to x2 and o2; the first
    stage's gain where o1 passes its auto-zero level. CMP must rise exactly once on the ramp."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 12 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise TauNoiseError(f"the crossing table has {table.shape} values, not six time and value pairs")
    t = table[:, 0]
    vc, x, o1, x2, o2, cmp = (table[:, 2 * index + 1] for index in range(6))
    _, ramp, _ = ramp_plan(vdd, threshold, slope)
    on = t >= ramp
    fired = measure.crossings(t[on], cmp[on], vdd / 2, "rise")
    if fired.size != 1 or measure.crossings(t[on], cmp[on], vdd / 2, "fall").size:
        raise TauNoiseError(f"on the ramp CMP rises {fired.size} times, not once, or falls")
    fire = fired[0]
    at = float(np.interp(fire, t, vc))
    before = on & (t < fire) & (vc > at + 4 * GAIN_SPAN) & (vc < threshold + 0.8 * RAMP_ABOVE * vdd)
    if np.count_nonzero(before) < 3:
        raise TauNoiseError("no ramp before the firing to fit the coupling on")
    coupling = float(np.polyfit(vc[before], x[before], 1)[0])
    if not 0.1 < coupling < 1:
        raise TauNoiseError(f"VC couples to the slicer's stored node by {coupling:.3g}")
    if not 0.2 * vdd < at < 0.6 * vdd:
        raise TauNoiseError(f"the slicer fires at VC = {at:.4f} V")
    window = on & (t > fire - 4 * GAIN_SPAN / slope) & (t < fire + 4 * GAIN_SPAN / slope)
    gain_x2 = -local_slope(vc[window], x2[window], at, GAIN_SPAN)
    gain_o2 = local_slope(vc[window], o2[window], at, GAIN_SPAN)
    rises = measure.crossings(t[on], o1[on], trip_x, "rise")
    if rises.size < 1:
        raise TauNoiseError("o1 never passes its auto-zero level on the ramp")
    first = float(np.interp(rises[0], t, x))
    stage = on & (np.abs(t - rises[0]) < 4 * GAIN_SPAN / slope)
    gain_stage = -local_slope(x[stage], o1[stage], first, GAIN_SPAN * coupling)
    if gain_x2 <= 0 or gain_o2 <= 0 or gain_stage <= 0:
        raise TauNoiseError(f"gains x2 {gain_x2:.3g}, o2 {gain_o2:.3g} and stage 1 {gain_stage:.3g} are not all positive")
    return dict(coupling=coupling, gain_x2=gain_x2, gain_o2=gain_o2, gain_stage=gain_stage, threshold=at)


def slicer(corner, folder, threshold, slope):
    """Noise of one slicer referred to VC: stored on x and on x2 at the end of auto-zero, and the slicer's own
    noise at the crossing. For the last, x and x2 are held at their auto-zero levels and the noise at o2 is
    referred through the peak of the response from VC, which weighs the input noise by the comparator's own
    bandwidth; below the holding conductances' corner the auto-zero of each cycle removes it. The output
    stage's noise refers to VC through that response and is left out."""
    folder = Path(folder)
    log = spice.run(stored_deck(corner), folder / "stored", "stored")
    found = spice.measures(log, ["trip_x", "trip_x2", "stored_x", "stored_x2"])
    spice.run(cross_deck(corner, threshold, slope), folder / "cross", "cross")
    gains = cross_figures(spice.read_table(folder / "cross" / "cross.txt"), corner.vdd, threshold, slope,
                          found["trip_x"])
    log = spice.run(hold_deck(corner, found["trip_x"], found["trip_x2"], gains["threshold"]), folder / "hold", "hold")
    held = spice.measures(log, ["hold_o2", "hold_gain"])
    return dict(found, **held, **gains,
                stored_x_referred_v=found["stored_x"] / gains["coupling"],
                stored_x2_referred_v=found["stored_x2"] / gains["gain_x2"],
                hold_referred_v=held["hold_o2"] / held["hold_gain"])


def time_error(volts, tau_s, threshold):
    """rms time error at the TAU input of a voltage noise on both slicers' VC."""
    return math.sqrt(2) * volts * tau_s / threshold


def tdc_sigma(lsb_s=TDC_LSB / TAU_GAIN):
    return lsb_s / math.sqrt(12)


def estimate(corner, folder):
    """TAU input noise in s rms a reference cycle, from kT/C on the registers and every slicer stage. The
    threshold is where the slicer fires at the amplify slope, which starts the crossing run from 0.4 VDD."""
    folder = Path(folder)
    values = register(corner, folder)
    slope = NOMINAL_THRESHOLD * corner.vdd / (TAU_GAIN * values["tau_s"])
    stages = slicer(corner, folder / "slicer", NOMINAL_THRESHOLD * corner.vdd, slope)
    threshold = stages["threshold"]
    ktc = ktc_sigma(values["capacitance"], values["tau_s"], threshold, corner.temp)
    parts = {name: time_error(stages[f"{name}_referred_v"], values["tau_s"], threshold)
             for name in ("stored_x", "stored_x2", "hold")}
    slicers = math.sqrt(sum(part ** 2 for part in parts.values()))
    return dict(values, threshold=threshold, slicer=stages, ktc_s=ktc, slicer_s=slicers,
                **{f"{name}_s": part for name, part in parts.items()}, sigma_s=math.hypot(ktc, slicers))


def report(corner_name, result, stream=sys.stdout):
    print(f"TAU noise {corner_name} (estimate from simulated sensitivities and device noise): tau_S "
          f"{result['tau_s'] * 1e9:.4g} ns, register capacitance {result['capacitance'] * 1e12:.4g} pF, "
          f"threshold {result['threshold']:.4g} V", file=stream)
    stages = result["slicer"]
    print(f"slicer: coupling {stages['coupling']:.4g}, gain to x2 {stages['gain_x2']:.4g}, to o2 {stages['gain_o2']:.4g}, "
          f"first stage {stages['gain_stage']:.4g}, noise response {stages['hold_gain']:.4g}; referred to VC: x {stages['stored_x_referred_v'] * 1e6:.3g} uV, "
          f"x2 {stages['stored_x2_referred_v'] * 1e6:.3g} uV, hold {stages['hold_referred_v'] * 1e6:.3g} uV rms",
          file=stream)
    print(f"{corner_name} TAU input a conversion: registers {result['ktc_s'] * 1e12:.3g} ps, slicers x "
          f"{result['stored_x_s'] * 1e12:.3g} ps, x2 {result['stored_x2_s'] * 1e12:.3g} ps, hold "
          f"{result['hold_s'] * 1e12:.3g} ps, total {result['sigma_s'] * 1e12:.3g} ps rms", file=stream)


def main():
    from nutap import corner as corners
    corner = corners.from_env()
    result = estimate(corner, corner.folder)
    report(corner.name, result)
    spice.emit("tau_noise.noise_ps", result["sigma_s"] * 1e12)
    spice.emit("tau_noise.register_ps", result["ktc_s"] * 1e12)
    spice.emit("tau_noise.slicer_ps", result["slicer_s"] * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, TauNoiseError, ValueError, RuntimeError, OSError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
