"""Figures of the loop model from its traces: spur, closed-loop transfer, lock times and step response."""
import cmath
import math

import numpy as np

# the spur search skips the DC bin and its neighbour, where the window leaves what remains of the trend
SPUR_FIRST_BIN = 2
SPUR_MIN_SAMPLES = 64


def _series(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must be a one-dimensional series of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def spur(phase_rad, sample_hz):
    """Largest spur of a phase record sampled at sample_hz, as (level in dBc, offset frequency in Hz).

    The mean and the linear trend (a residual frequency offset) are removed and a Hann window is applied.
    A phase tone of peak A rad gives two sidebands at 20 log10(A / 2) dBc each.
    """
    phase = _series("phase", phase_rad, SPUR_MIN_SAMPLES)
    if not sample_hz > 0:
        raise ValueError("the sample rate must be positive")
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(phase.size + 2)[1:-1]
    spectrum = np.abs(np.fft.rfft(phase * window)) / window.sum()
    spectrum = spectrum[:phase.size // 2]
    peak = SPUR_FIRST_BIN + int(np.argmax(spectrum[SPUR_FIRST_BIN:]))
    level = spectrum[peak]
    if level <= 0:
        return -math.inf, peak * sample_hz / phase.size
    return 20 * math.log10(level), peak * sample_hz / phase.size


def closed_loop(frequencies_hz, gain, alpha, rho, latency, reference_hz):
    """|H| of the loop around its z-domain model at each frequency.

    The phase advances by gain times the FINE code of the cycle before, the filter is alpha + rho / (1 - 1/z)
    in FINE codes per TDC LSB, and latency whole reference cycles pass from a conversion to its FINE code.
    """
    frequencies = _series("frequencies", frequencies_hz, 1)
    if gain <= 0 or alpha <= 0 or rho < 0 or latency < 0 or int(latency) != latency or reference_hz <= 0:
        raise ValueError("gain, alpha and the reference must be positive, rho and latency not negative")
    if np.any(frequencies <= 0) or np.any(frequencies >= reference_hz / 2):
        raise ValueError("every frequency must lie between zero and half the reference")
    result = []
    for frequency in frequencies:
        inverse = cmath.exp(-2j * math.pi * frequency / reference_hz)
        filter_gain = alpha + rho / (1 - inverse)
        opened = gain * filter_gain * inverse ** (int(latency) + 1) / (1 - inverse)
        result.append(abs(opened / (1 + opened)))
    return np.array(result)


def bandwidth(frequencies_hz, magnitude):
    """-3 dB frequency and peak in dB of a low-pass closed-loop transfer.

    The -3 dB point is the first fall below -3 dB, interpolated in log frequency. The transfer must start
    within 1 dB of unity, and must reach -3 dB inside the given frequencies.
    """
    frequencies = _series("frequencies", frequencies_hz, 3)
    values = _series("magnitude", magnitude, 3)
    if values.shape != frequencies.shape:
        raise ValueError("frequencies and magnitudes differ in length")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequencies must be positive and rise")
    if np.any(values <= 0):
        raise ValueError("a magnitude is not positive")
    decibels = 20 * np.log10(values)
    if abs(decibels[0]) > 1.0:
        raise ValueError(f"the transfer starts at {decibels[0]:.2f} dB, not a closed loop near unity")
    below = np.nonzero(decibels < -3.0)[0]
    if below.size == 0:
        raise ValueError("the transfer does not fall to -3 dB within the frequencies given")
    last = below[0]
    low, high = math.log(frequencies[last - 1]), math.log(frequencies[last])
    share = (decibels[last - 1] + 3.0) / (decibels[last - 1] - decibels[last])
    return math.exp(low + share * (high - low)), max(float(decibels.max()), 0.0)


def lock_time(times, locked, start, after_loss=False):
    """Time from start to the first sample at or after it with lock asserted.

    times rise and locked holds 0 or 1 per sample. With after_loss, lock must first be seen deasserted
    after start, and the time is to its next assertion, as after a frequency step. A lock that never
    comes, or a step that never clears lock, raises ValueError.
    """
    times = _series("times", times)
    flags = _series("lock flags", locked)
    if flags.shape != times.shape:
        raise ValueError("times and lock flags differ in length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times must rise")
    if not np.all((flags == 0) | (flags == 1)):
        raise ValueError("a lock flag is neither 0 nor 1")
    if not times[0] <= start <= times[-1]:
        raise ValueError(f"start {start:g} lies outside the trace")
    after = times >= start
    if after_loss:
        lost = np.nonzero(after & (flags == 0))[0]
        if lost.size == 0:
            raise ValueError("lock was never deasserted after the start")
        after &= np.arange(times.size) >= lost[0]
    hits = np.nonzero(after & (flags == 1))[0]
    if hits.size == 0:
        raise ValueError("lock was not asserted after the start")
    return float(times[hits[0]] - start)


def worst(values):
    """Largest of named figures; every one must be present and finite."""
    if not values:
        raise ValueError("no figures to compare")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} was not measured")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def step_response(times, error, step_time, step_size, band=0.25):
    """RMS phase error over the settling window and the time until the error stays within band of the step.

    The window runs from step_time to the end of the trace, which must end inside the band. The error and
    the step share one unit (ps, cycles or TDC LSB) and the step carries its sign.
    """
    times = _series("times", times)
    values = _series("error", error)
    if values.shape != times.shape:
        raise ValueError("times and errors differ in length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times must rise")
    if not step_size or not math.isfinite(step_size):
        raise ValueError("the step must be finite and not zero")
    window = times >= step_time
    if np.count_nonzero(window) < 2:
        raise ValueError("the trace holds no settling window after the step")
    times, values = times[window], values[window]
    rms = float(np.sqrt(np.mean(values ** 2)))
    outside = np.nonzero(np.abs(values) > band * abs(step_size))[0]
    if outside.size and outside[-1] == values.size - 1:
        raise ValueError(f"the error is still outside {band:.0%} of the step at the end of the trace")
    settled = times[outside[-1] + 1] if outside.size else times[0]
    return rms, float(settled - step_time)
