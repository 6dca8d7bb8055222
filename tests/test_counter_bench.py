import numpy as np
import pytest

from nutap import spice
from nutap.benches import counter

VDD = 0.7
STEP = 1e-12


def waves(frequency, capture="fall", delay=150e-12, stop=29e-9, wrong_capture=None):
    """CKV, CKR and COUNT as the block should make them: CKR is FREF retimed by CKV, COUNT the CKV rising
    edges up to each CKR edge of the capture polarity, latched delay later."""
    t = np.arange(0, stop, STEP)
    period = 1 / frequency
    ckv_edges = np.arange(0.2e-9, stop, period)
    ckv = np.where(((t - 0.2e-9) % period < period / 2) & (t >= 0.2e-9), VDD, 0.0)
    cycles = int((stop - 3.2e-9) // 4e-9) + 1
    rises = [ckv_edges[ckv_edges > 1e-9 + 4e-9 * k][1] + 50e-12 for k in range(cycles)]
    falls = [ckv_edges[ckv_edges > 3e-9 + 4e-9 * k][1] + 50e-12 for k in range(cycles)]
    ckr = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        ckr[(t >= rise) & (t < fall)] = VDD
    count = np.zeros_like(t, dtype=int)
    for index, moment in enumerate(falls if capture == "fall" else rises):
        value = np.count_nonzero(ckv_edges < moment - 50e-12) % 256
        if index == wrong_capture:
            value = (value + 1) % 256
        count[t >= moment + delay] = value
    bits = [np.where((count >> k) & 1, VDD, 0.0) for k in range(8)]
    return t, ckv, ckr, bits


@pytest.mark.parametrize("frequency", [3.0e9, 8.0e9])
def test_counter_latched_at_ckr_fall_reads_right(frequency):
    t, ckv, ckr, bits = waves(frequency)
    errors, reads = counter.count_errors(t, ckv, ckr, bits, VDD)
    assert errors == 0 and reads == 6


def test_counter_latched_at_ckr_rise_is_unstable():
    t, ckv, ckr, bits = waves(5.0e9, capture="rise", delay=100e-12)
    errors, reads = counter.count_errors(t, ckv, ckr, bits, VDD)
    assert errors >= reads


@pytest.mark.parametrize("capture", [1, 5])
def test_one_wrong_capture_is_counted(capture):
    t, ckv, ckr, bits = waves(5.0e9, wrong_capture=capture)
    errors, _ = counter.count_errors(t, ckv, ckr, bits, VDD)
    assert errors in (1, 2)


def test_swapped_bits_are_errors():
    t, ckv, ckr, bits = waves(5.0e9)
    errors, _ = counter.count_errors(t, ckv, ckr, bits[::-1], VDD)
    assert errors > 0


def test_short_run_fails():
    t, ckv, ckr, bits = waves(5.0e9, stop=12e-9)
    with pytest.raises(spice.SimulationError):
        counter.count_errors(t, ckv, ckr, bits, VDD)


def test_level_between_rails_is_unstable():
    t, ckv, ckr, bits = waves(5.0e9)
    bits[3] = np.full_like(t, VDD / 2)
    errors, reads = counter.count_errors(t, ckv, ckr, bits, VDD)
    assert errors >= reads


def test_initial_count_wraps_at_the_second_launch():
    # at 8 GHz the second CKR fall follows the CKV edge near 7.21 ns, the 57th edge from 0.2 ns
    assert counter.initial_count(8.0e9) == 256 - 57
    assert counter.initial_count(3.0e9) != counter.initial_count(5.0e9)


def test_initial_count_ahead_wraps_one_edge_later():
    assert counter.initial_count(8.0e9, ahead=1) == 256 - 58


def test_state_sets_each_stage_by_its_clock():
    text = counter.state(0b10000101)
    levels = dict(item.split("=") for item in text.replace("+", " ").split())
    assert levels["v(xcounter.q0)"] == "{1*vdd}" and levels["v(xcounter.q1)"] == "{0*vdd}"
    assert levels["v(xcounter.q7)"] == "{1*vdd}" and levels["v(xcounter.qb7)"] == "{0*vdd}"
    # bit 1 is clocked by qb0, low here, so its y is precharged; bit 2 is clocked high by qb1, so y2 = not q2
    assert levels["v(xcounter.y1)"] == "{1*vdd}" and levels["v(xcounter.x1)"] == "{1*vdd}"
    assert levels["v(xcounter.y2)"] == "{0*vdd}" and levels["v(xcounter.x2)"] == "{0*vdd}"
