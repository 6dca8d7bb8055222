import math
import re
from pathlib import Path

import numpy as np

from nutap import spice

BOLTZMANN = 1.380649e-23
SNAPSHOT_UNITS = 8
TAU_GAIN = 8
TDC_LSB = 20e-12
STEP = 0.01
NOISE_FREQUENCIES = (1e3, 1e12, 10)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "a": 1e-18}


class TauNoiseError(RuntimeError):
    pass


def _subcircuit(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise TauNoiseError(f"{netlist} holds no {name} subcircuit")
    return match.group(1)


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


def register(corner):
    """C0, the unit resistor and the slicer's threshold from the netlist at this corner."""
    params = dict(corner.params)
    body = _subcircuit(corner.netlist, "tau_register")
    hold = element(body, "C0", params)
    unit = element(body, "Ru0", params)
    slicer = _subcircuit(corner.netlist, "tau_slicer")
    coupling, reference = element(slicer, "Cin", params), element(slicer, "Cref", params)
    if not 0 < reference < coupling:
        raise TauNoiseError(f"slicer capacitors Cin {coupling:g} and Cref {reference:g} give no threshold")
    return dict(c0=hold, unit_resistance=unit, tau_s=unit / SNAPSHOT_UNITS * hold,
                threshold=corner.vdd * (1 - reference / coupling))


def ktc_sigma(c0, tau_s, threshold, temperature_c):
    """Input-referred rms time error from kT/C on both registers.

    The discharge resistors keep the capacitor's noise at kT/C throughout the cycle, so each slicer sees
    sqrt(kT/C0) at its crossing, where the slope is threshold / tau_A; tau_A / TAU_GAIN = tau_s."""
    volts = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / c0)
    return math.sqrt(2) * volts * tau_s / threshold


def slicer_deck(corner):
    """The slicer during auto-zero: noise on the stored node x, then a step on VC in hold for the coupling."""
    start, stop, per = NOISE_FREQUENCIES
    return "\n".join([
        "slicer noise", spice.includes(corner).rstrip(), "",
        "vdd vdd 0 {vdd}", "vc vc 0 dc {vdd} ac 1", "vaz az 0 dc {vdd}",
        "xslicer vdd 0 vc az cmp tau_slicer", "",
        "vcs vcs 0 dc {vdd} pwl(0 {vdd} 0.7n {vdd} 0.72n {vdd*(1-%g)})" % STEP,
        "vazs azs 0 dc {vdd} pwl(0 {vdd} 0.3n {vdd} 0.32n 0)",
        "xhold vdd 0 vcs azs cmph tau_slicer", "",
        # KLU gives wrong .noise results, so this deck uses the sparse solver
        ".option sparse",
        ".control",
        f"noise v(xslicer.x) vc dec {per} {start:g} {stop:g}",
        "print onoise_total",
        "tran 1p 0.9n",
        "meas tran x_before find v(xhold.x) at=0.68n",
        "meas tran x_after find v(xhold.x) at=0.85n",
        ".endc", ".end"])


def slicer_sigma(corner, folder, tau_s, threshold):
    """Input-referred rms time error of both slicers from the noise stored at auto-zero."""
    log = spice.run(slicer_deck(corner), Path(folder) / "slicer", "slicer")
    found = spice.measures(log, ["onoise_total", "x_before", "x_after"])
    coupling = (found["x_before"] - found["x_after"]) / (corner.vdd * STEP)
    if not 0.1 < coupling < 1:
        raise TauNoiseError(f"VC couples to the slicer's stored node by {coupling:.3g}")
    stored = found["onoise_total"]
    referred = stored / coupling
    return dict(stored_v=stored, coupling=coupling, threshold_noise_v=referred,
                sigma_s=math.sqrt(2) * referred * tau_s / threshold)


def tdc_sigma(lsb_s=TDC_LSB / TAU_GAIN):
    return lsb_s / math.sqrt(12)


def estimate(corner, folder):
    """TAU input noise in s rms a reference cycle, from kT/C on C0 and the slicers."""
    values = register(corner)
    ktc = ktc_sigma(values["c0"], values["tau_s"], values["threshold"], corner.temp)
    slicer = slicer_sigma(corner, folder, values["tau_s"], values["threshold"])
    return dict(values, slicer=slicer, ktc_s=ktc, slicer_s=slicer["sigma_s"], sigma_s=math.hypot(ktc, slicer["sigma_s"]))
