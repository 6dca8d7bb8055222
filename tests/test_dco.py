import csv
from pathlib import Path

import numpy as np
import pytest

from nutap.benches import dco
from nutap.dco_tune import FINES, TuningError, period

CASES = Path(__file__).parent / "cases"


def ends():
    with open(CASES / "dco_ends.csv") as stream:
        return {(int(row["band"]), int(row["fine"])): float(row["frequency_hz"]) for row in csv.DictReader(stream)}


def square(period_s, stop, glitch=True):
    time = np.arange(0, stop, 1e-12)
    wave = np.where((time % period_s) < period_s / 2, 0.0, 0.7)
    if glitch:
        wave[(time > 5e-12) & (time < 15e-12)] = 0.7
    return np.column_stack([time, wave])


def test_period_of_a_known_square_wave():
    assert period(square(250e-12, 700e-12), 0.7) == pytest.approx(250e-12, abs=2e-12)


def test_period_ignores_the_start_up_glitch():
    assert period(square(400e-12, 1000e-12), 0.7) == pytest.approx(400e-12, abs=2e-12)


def test_period_needs_two_edges():
    with pytest.raises(TuningError):
        period(square(400e-12, 500e-12), 0.7)


def test_overlap_of_known_bands():
    overlap = dco.overlaps_pct(dco.fine_ranges(ends()))
    assert overlap[0] == pytest.approx(100 * 0.05 / 0.2)
    assert overlap[1] == pytest.approx(100 * 0.11 / 0.21)


def test_worst_overlap_in_either_order():
    ranges = dco.fine_ranges(ends())
    assert min(dco.overlaps_pct(ranges).values()) == pytest.approx(25)
    flipped = {band: ranges[2 - band] for band in ranges}
    worst = dco.overlaps_pct(flipped)
    assert min(worst.values()) == pytest.approx(25) and min(worst, key=worst.get) == 1


def test_gap_is_negative():
    frequency = ends()
    frequency[1, 0] = 3.3e9
    assert dco.overlaps_pct(dco.fine_ranges(frequency))[0] < 0


def test_missing_end_point_fails():
    frequency = ends()
    del frequency[1, FINES - 1]
    with pytest.raises(ValueError):
        dco.fine_ranges(frequency)


def test_missing_band_fails():
    frequency = {key: value for key, value in ends().items() if key[0] != 1}
    with pytest.raises(ValueError):
        dco.fine_ranges(frequency)


def test_fine_range_and_lsb():
    frequency = ends()
    assert dco.range_pct(3.0e9, 3.2e9) == pytest.approx(100 * 0.2 / 3.1)
    slope = (1 / 3.0e9 - 1 / 3.2e9) / (FINES - 1)
    assert dco.lsb_pct(frequency, 0, 3.1e9) == pytest.approx(100 * 3.1e9 * slope)
    assert dco.nearest_band(dco.fine_ranges(frequency), 3.4e9) == 2


def test_power_point_lands_on_the_target_period():
    frequency = ends()
    band, fine = dco.power_point(frequency, 0, 3.1e9)
    slow, fast = 1 / 3.0e9, 1 / 3.2e9
    assert band == 0
    assert slow - fine * (slow - fast) / (FINES - 1) == pytest.approx(1 / 3.1e9, rel=1e-3)
    assert dco.power_point(frequency, 0, 2.0e9) == (0, 0)
