import numpy as np
import pytest

from nutap.benches.dco import ckout_edges
from nutap.dco_tune import TuningError

VDD = 0.7


def trapezoid(period, rise, fall, high, stop, step=0.1e-12):
    """A clock starting low: rising ramp of rise (0 to 100%), high for high, falling ramp of fall."""
    time = np.arange(0, stop, step)
    phase = time % period
    wave = np.interp(phase, [0, rise, rise + high, rise + high + fall, period], [0, VDD, VDD, 0, 0])
    return time, wave


def test_known_edges_and_duty():
    # 20-80% of a linear ramp is 60% of its length
    time, wave = trapezoid(250e-12, 20e-12, 40e-12, 100e-12, 1.5e-9)
    rise, fall, duty = ckout_edges(time, wave, VDD, 0.3e-9, 1.3e-9)
    assert rise == pytest.approx(12e-12, rel=0.02)
    assert fall == pytest.approx(24e-12, rel=0.02)
    # 50% points: rise at 10 ps, fall at 120 + 20 = 140 ps
    assert duty == pytest.approx(100 * 130 / 250, abs=0.2)


def test_swapped_edges_swap_the_figures():
    time, wave = trapezoid(250e-12, 40e-12, 20e-12, 100e-12, 1.5e-9)
    rise, fall, _ = ckout_edges(time, wave, VDD, 0.3e-9, 1.3e-9)
    assert rise == pytest.approx(24e-12, rel=0.02)
    assert fall == pytest.approx(12e-12, rel=0.02)


def test_low_duty_reads_low():
    time, wave = trapezoid(250e-12, 20e-12, 20e-12, 40e-12, 1.5e-9)
    assert ckout_edges(time, wave, VDD, 0.3e-9, 1.3e-9)[2] == pytest.approx(100 * 60 / 250, abs=0.2)


def test_a_wave_short_of_the_rail_fails():
    time, wave = trapezoid(250e-12, 20e-12, 20e-12, 100e-12, 1.5e-9)
    with pytest.raises(TuningError):
        ckout_edges(time, 0.7 * wave, VDD, 0.3e-9, 1.3e-9)


def test_a_flat_wave_fails():
    time = np.arange(0, 1.5e-9, 1e-12)
    with pytest.raises(TuningError):
        ckout_edges(time, np.full(time.size, VDD), VDD, 0.3e-9, 1.3e-9)


def test_a_garbled_time_axis_fails():
    time, wave = trapezoid(250e-12, 20e-12, 20e-12, 100e-12, 1.5e-9)
    with pytest.raises(ValueError):
        ckout_edges(time[::-1], wave, VDD, 0.3e-9, 1.3e-9)
