import math

import numpy as np

F_REF = 250e6
F_OUT = 4e9
ALPHA = 0.14
RHO = 0.002
LATENCY = 1
BAND = (10e3, 100e6)
POINTS_PER_DECADE = 200


def grid(low=BAND[0], high=BAND[1], per_decade=POINTS_PER_DECADE):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def open_loop(frequency, alpha=ALPHA, rho=RHO, latency=LATENCY, f_ref=F_REF):
    """Open-loop phase transfer of the normalized loop, sampled at the reference rate.

    The filter's output is the DCO's frequency step in output cycles per reference cycle; the DCO adds
    one delay, as its phase is read at the next edge, and the filter's result waits latency cycles."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    accumulate = 1 / (1 - 1 / z)
    return (alpha + rho * accumulate) * accumulate * z ** -(1 + latency)


def low_pass(frequency, **gains):
    gain = open_loop(frequency, **gains)
    return gain / (1 + gain)


def high_pass(frequency, **gains):
    return 1 / (1 + open_loop(frequency, **gains))


def bandwidth(low=1e5, high=None, **gains):
    """Closed-loop -3 dB frequency and peak in dB."""
    f_ref = gains.get("f_ref", F_REF)
    frequency = grid(low, high or 0.49 * f_ref, 2000)
    magnitude = 20 * np.log10(np.abs(low_pass(frequency, **gains)))
    above = np.nonzero(magnitude > -3)[0]
    if above.size == 0 or above[-1] + 1 >= frequency.size:
        raise ValueError("the closed loop has no -3 dB point in the grid")
    return float(frequency[above[-1]]), float(magnitude.max())


def hold(frequency, f_ref=F_REF):
    """Linear interpolation of the phase between reference samples."""
    return np.sinc(np.asarray(frequency) / f_ref) ** 2


def jitter(frequency, phase_noise):
    """RMS jitter in s at F_OUT from single-sideband phase noise (1/Hz, linear) on frequency."""
    frequency, phase_noise = np.asarray(frequency, dtype=float), np.asarray(phase_noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_noise.shape or frequency.size < 2:
        raise ValueError("frequency and phase noise must be equal one-dimensional arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise ValueError("frequency must rise and the phase noise must be finite and not negative")
    variance = 2 * np.trapezoid(phase_noise, frequency)
    return math.sqrt(variance) / (2 * math.pi * F_OUT)


def ring(frequency, white, flicker, f_ring, **gains):
    """Free-running ring, L = white / f^2 + flicker / f^3 at f_ring, moved to F_OUT and high-passed."""
    free = (white / frequency ** 2 + flicker / frequency ** 3) * (F_OUT / f_ring) ** 2
    return free * np.abs(high_pass(frequency, **gains)) ** 2


def time_noise(frequency, sigma_s, **gains):
    """White time noise at the TAU input, sigma_s rms a reference cycle, low-passed to the output."""
    f_ref = gains.get("f_ref", F_REF)
    level = (2 * math.pi * F_OUT * sigma_s) ** 2 / f_ref
    return level * np.abs(low_pass(frequency, **gains)) ** 2 * hold(frequency, f_ref)


def dco_quantization(frequency, lsb_hz, **gains):
    """Fine LSB with first-order shaping: the shaped frequency error integrates to white phase, which the loop high-passes."""
    f_ref = gains.get("f_ref", F_REF)
    level = (2 * math.pi / f_ref) ** 2 * lsb_hz ** 2 / (12 * f_ref)
    return level * np.abs(high_pass(frequency, **gains)) ** 2 * hold(frequency, f_ref)


def dbc(phase_noise):
    return 10 * np.log10(np.maximum(phase_noise, 1e-300))
