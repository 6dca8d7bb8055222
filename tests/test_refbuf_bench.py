import numpy as np
import pytest

from nutap.benches.refbuf import retiming
from nutap.spice import SimulationError

VDD = 0.7
STEP = 0.5e-12
TIME = np.arange(0, 6e-9, STEP)


def clock(period=250e-12, offset=30e-12):
    return np.where(((TIME - offset) % period) < period / 2, VDD, 0.0)


def steps(edges, width=1.9e-9):
    wave = np.zeros(TIME.size)
    for edge in edges:
        wave[(TIME >= edge) & (TIME < edge + width)] = VDD
    return wave


# CKV rises at 30 ps + k 250 ps; after FREF at 1.1 ns come the edges at 1.28 and 1.53 ns
@pytest.mark.parametrize("second_ckr, launches_expected", [
    (3.53e-9, [430e-12, 430e-12]),
    (3.78e-9, [430e-12, 680e-12]),
], ids=["second_edge_launches_ckr", "later_edge_reads_a_period_later"])
def test_launch_edge(second_ckr, launches_expected):
    fref = steps([1.1e-9, 3.1e-9])
    ckr = steps([1.53e-9 + 40e-12, second_ckr + 40e-12])
    launches, delays, period = retiming(TIME, fref, ckr, clock(), VDD)
    assert launches == pytest.approx(launches_expected, abs=2 * STEP)
    assert delays == pytest.approx([40e-12, 40e-12], abs=2 * STEP)
    assert period == pytest.approx(250e-12, abs=STEP)


def test_launch_delay_is_from_the_last_edge():
    fref = steps([1.1e-9])
    ckr = steps([1.53e-9 + 90e-12])
    launches, delays, _ = retiming(TIME, fref, ckr, clock(), VDD)
    assert launches[0] == pytest.approx(430e-12, abs=2 * STEP)
    assert delays[0] == pytest.approx(90e-12, abs=2 * STEP)


def test_missing_ckr_fails():
    with pytest.raises(SimulationError):
        retiming(TIME, steps([1.1e-9]), np.zeros(TIME.size), clock(), VDD)


def test_ckr_without_a_clock_fails():
    with pytest.raises(SimulationError):
        retiming(TIME, steps([1.1e-9]), steps([1.6e-9]), np.zeros(TIME.size), VDD)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        retiming(TIME, steps([1.1e-9])[:-3], steps([1.6e-9]), clock(), VDD)
