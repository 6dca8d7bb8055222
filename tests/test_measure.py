import numpy as np
import pytest

from nutap import measure


def square(frequency, stop, points=20000, phase=0.0):
    t = np.linspace(0, stop, points)
    return t, 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * frequency * t + phase) + 1e-12)


def test_frequency_of_a_known_square():
    t, v = square(4e9, 5e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4e9, rel=2e-3)


def test_frequency_is_not_half_or_double():
    t, v = square(3e9, 5e-9)
    found = measure.frequency(t, v, 0.35)
    assert abs(found / 3e9 - 1) < 0.01


def test_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.5])


def test_crossing_is_interpolated():
    t = np.array([0.0, 10e-12])
    v = np.array([0.0, 0.7])
    assert measure.crossings(t, v, 0.175)[0] == pytest.approx(2.5e-12)


def test_mean_power_of_a_known_current():
    t = np.linspace(0, 4e-9, 401)
    current = np.where(t < 2e-9, 1e-3, 3e-3)
    assert measure.mean_power(t, current, 0.7, 0, 4e-9) == pytest.approx(1.4e-3, rel=1e-2)
    assert measure.mean_power(t, current, 0.7, 2.5e-9, 4e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert measure.mean_power(t, current, 0.7, 0, 1.5e-9) == pytest.approx(0.7e-3, rel=1e-3)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([]), np.array([])),
])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        measure.crossings(*bad, 0.5)


def test_too_few_edges_fail():
    t, v = square(1e9, 2e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.35)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_power(t, np.ones(11), 0.7, 0, 2e-9)
