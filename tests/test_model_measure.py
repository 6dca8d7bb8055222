import math

import numpy as np
import pytest

from nutap import model_measure

RATE = 250e6


def tone(amplitude, cycles, samples=4096, phase=0.0):
    index = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)


def test_spur_of_a_known_tone():
    level, offset = model_measure.spur(tone(0.01, 30), RATE)
    assert level == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert offset == pytest.approx(30 * RATE / 4096)


def test_spur_ignores_the_trend():
    ramp = 0.37 * np.arange(4096) + 5.0
    level, offset = model_measure.spur(ramp + tone(0.002, 96), RATE)
    assert level == pytest.approx(20 * math.log10(0.001), abs=0.05)
    assert offset == pytest.approx(96 * RATE / 4096)


def test_spur_between_bins_reads_within_the_scalloping_loss():
    level, _ = model_measure.spur(tone(0.01, 40.5), RATE)
    assert 20 * math.log10(0.005) - 1.5 < level < 20 * math.log10(0.005) + 0.05


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_the_larger_of_two(first, second):
    level, offset = model_measure.spur(tone(first, 12) + tone(second, 300), RATE)
    larger = 12 if first > second else 300
    assert level == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.05)
    assert offset == pytest.approx(larger * RATE / 4096)


@pytest.mark.parametrize("record", [np.zeros(10), np.full(4096, np.nan), np.zeros((64, 64)), []])
def test_spur_rejects_a_bad_record(record):
    with pytest.raises(ValueError):
        model_measure.spur(record, RATE)


def test_closed_loop_at_the_plan_gains():
    frequencies = np.logspace(5, math.log10(120e6), 801)
    magnitude = model_measure.closed_loop(frequencies, 1.0, 0.14, 0.002, 1, RATE)
    bandwidth, peak = model_measure.bandwidth(frequencies, magnitude)
    assert bandwidth == pytest.approx(8.0e6, rel=0.02)
    assert peak == pytest.approx(0.7, abs=0.1)


def test_closed_loop_of_a_first_order_loop():
    # without latency and integral path the loop is H = g / (z - 1 + g), whose -3 dB point is known
    gain = 0.2
    pole = 1 - gain
    expected = math.acos((1 + pole ** 2 - 10 ** 0.3 * gain ** 2) / (2 * pole)) / (2 * math.pi) * RATE
    frequencies = np.logspace(5, math.log10(120e6), 4001)
    magnitude = model_measure.closed_loop(frequencies, 2.0, gain / 2, 0.0, 0, RATE)
    bandwidth, peak = model_measure.bandwidth(frequencies, magnitude)
    assert bandwidth == pytest.approx(expected, rel=0.002)
    assert peak == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("arguments", [(1.0, -0.14, 0.002, 1), (0.0, 0.14, 0.002, 1), (1.0, 0.14, 0.002, 0.5)])
def test_closed_loop_rejects_bad_gains(arguments):
    with pytest.raises(ValueError):
        model_measure.closed_loop([1e6], *arguments, RATE)


def test_bandwidth_of_a_first_order_pole():
    frequencies = np.logspace(4, 9, 2001)
    magnitude = 1 / np.sqrt(1 + (frequencies / 7e6) ** 2)
    bandwidth, peak = model_measure.bandwidth(frequencies, magnitude)
    assert bandwidth == pytest.approx(7e6, rel=0.005)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_and_peak_of_a_second_order_loop():
    zeta, natural = 0.3, 5e6
    frequencies = np.logspace(4, 9, 4001)
    ratio = frequencies / natural
    magnitude = 1 / np.sqrt((1 - ratio ** 2) ** 2 + (2 * zeta * ratio) ** 2)
    bandwidth, peak = model_measure.bandwidth(frequencies, magnitude)
    expected = natural * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert peak == pytest.approx(20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2))), abs=0.02)


@pytest.mark.parametrize("frequencies, magnitude", [
    ([1e5, 1e6, 1e7], [1.0, 0.9, 0.8]),
    ([1e5, 1e6, 1e7], [0.5, 0.4, 0.1]),
    ([1e6, 1e5, 1e7], [1.0, 0.9, 0.1]),
    ([1e5, 1e6, 1e7], [1.0, np.nan, 0.1]),
    ([1e5, 1e6], [1.0, 0.1, 0.05]),
])
def test_bandwidth_rejects_a_bad_transfer(frequencies, magnitude):
    with pytest.raises(ValueError):
        model_measure.bandwidth(frequencies, magnitude)


def test_lock_time_from_release():
    times = np.arange(10) * 0.004
    locked = np.array([0, 0, 0, 0, 0, 1, 1, 0, 1, 1])
    assert model_measure.lock_time(times, locked, 0.004) == pytest.approx(0.016)


def test_relock_waits_for_the_loss_of_lock():
    times = np.arange(10) * 0.004
    locked = np.array([1, 1, 1, 1, 0, 0, 0, 1, 1, 1])
    assert model_measure.lock_time(times, locked, 0.008, after_loss=True) == pytest.approx(0.020)
    assert model_measure.lock_time(times, locked, 0.008) == pytest.approx(0.0)


@pytest.mark.parametrize("times, locked, after_loss", [
    (np.arange(5) * 0.004, [0, 0, 0, 0, 0], False),
    (np.arange(5) * 0.004, [1, 1, 1, 1, 1], True),
    (np.arange(5) * 0.004, [0, 0, 2, 1, 1], False),
    ([0.0, 0.004, 0.004, 0.008, 0.012], [0, 0, 1, 1, 1], False),
    (np.arange(5) * 0.004, [0, 1, 1], False),
])
def test_lock_time_rejects_a_bad_trace(times, locked, after_loss):
    with pytest.raises(ValueError):
        model_measure.lock_time(times, locked, 0.0, after_loss)


@pytest.mark.parametrize("values, expected", [({"up": 0.6, "down": 0.9}, ("down", 0.9)),
                                               ({"up": 0.9, "down": 0.6}, ("up", 0.9))])
def test_worst_in_both_orders(values, expected):
    assert model_measure.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"up": 0.5, "down": None}, {"up": math.nan}])
def test_worst_rejects_a_missing_figure(values):
    with pytest.raises(ValueError):
        model_measure.worst(values)


@pytest.mark.parametrize("step", [12.0, -12.0])
def test_step_response_of_a_decay(step):
    tau = 0.1
    times = np.linspace(0, 2.0, 20001)
    error = step * np.exp(-times / tau)
    rms, settle = model_measure.step_response(times, error, 0.0, step)
    assert settle == pytest.approx(tau * math.log(4), rel=0.002)
    assert rms == pytest.approx(abs(step) * math.sqrt(tau / (2 * 2.0) * (1 - math.exp(-2 * 2.0 / tau))), rel=0.01)


def test_step_response_counts_a_late_excursion():
    times = np.linspace(0, 1.0, 1001)
    error = np.where(times < 0.1, 8.0, 0.5)
    error[600] = -3.0
    _, settle = model_measure.step_response(times, error, 0.0, 8.0)
    assert settle == pytest.approx(0.601, abs=1e-9)


@pytest.mark.parametrize("times, error, step", [
    (np.linspace(0, 1, 11), np.full(11, 5.0), 8.0),
    (np.linspace(0, 1, 11), np.zeros(11), 0.0),
    (np.linspace(0, 1, 11), np.zeros(10), 8.0),
    (np.linspace(1, 0, 11), np.zeros(11), 8.0),
])
def test_step_response_rejects_a_bad_trace(times, error, step):
    with pytest.raises(ValueError):
        model_measure.step_response(times, error, 0.0, step)
