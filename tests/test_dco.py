import csv
import re
from pathlib import Path

import numpy as np
import pytest

from nutap import dco_tune
from nutap.benches import dco
from nutap.corner import Corner
from nutap.dco_tune import CKV_PINS, FINES, TuningError, code_alters, period, step

CASES = Path(__file__).parent / "cases"


def ends():
    with open(CASES / "dco_ends.csv") as stream:
        return {(int(row["band"]), int(row["fine"])): float(row["frequency_hz"]) for row in csv.DictReader(stream)}


def square(period_s, stop, glitch=True, first=None):
    """A CKOUT-like wave that starts low; first stretches the first period."""
    time = np.arange(0, stop, 0.5e-12)
    first = period_s if first is None else first
    phase = np.where(time < first, time / first, 1 + (time - first) / period_s)
    wave = np.where((phase % 1) < 0.5, 0.0, 0.7)
    if glitch:
        wave[(time > 5e-12) & (time < 15e-12)] = 0.7
    return np.column_stack([time, wave])


def test_period_of_a_known_square_wave():
    assert period(square(250e-12, 700e-12, glitch=False), 0.7) == pytest.approx(250e-12, abs=0.5e-12)


def test_period_skips_the_start_up_glitch():
    assert period(square(400e-12, 1000e-12), 0.7) == pytest.approx(400e-12, abs=0.5e-12)


def test_period_skips_the_long_first_period():
    assert period(square(200e-12, 700e-12, glitch=False, first=260e-12), 0.7) == pytest.approx(200e-12, abs=0.5e-12)


def test_period_needs_five_crossings():
    with pytest.raises(TuningError):
        period(square(400e-12, 590e-12), 0.7)


def test_code_lines_set_every_bit():
    lines = code_alters(None, 0b100001, 0b1000000001)
    assert lines[-1] == "reset"
    values = dict(line.split()[1].split("=") for line in lines[:-1])
    assert len(values) == 16
    assert [values[f"code_band{bit}"] for bit in range(6)] == ["1", "0", "0", "0", "0", "1"]
    assert [values[f"code_fine{bit}"] for bit in (0, 1, 8, 9)] == ["1", "0", "0", "1"]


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


def test_testbench_holds_no_kit_cell():
    corner = Corner("tt", "tt", 0.7, 25, {}, Path("header.spice"), Path("cells.spice"), Path("."))
    text = dco_tune.testbench(corner, "dco tuning")
    assert "_asap7_75t" not in text.lower()
    assert len(re.findall(r"(?m)^xdrv\w+ vaux 0 \w+ \w+ logic_driver$", text)) == 16
    assert len(re.findall(r"(?m)^x\w+ vaux 0 ckout serializer_load$", text)) == 1
    assert len(re.findall(r"(?m)^Nckv\d+[pn] ckv_pin\d+ ckv ", text)) == 2 * CKV_PINS
    assert text.count("code_band0") >= 3


def test_step_follows_the_period_up_to_its_limit(monkeypatch):
    monkeypatch.delenv("NUTAP_DCO_STEP_SCALE", raising=False)
    assert step(120e-12) == pytest.approx(1.5e-12)
    assert step(700e-12) == pytest.approx(2e-12)
    monkeypatch.setenv("NUTAP_DCO_STEP_SCALE", "0.5")
    assert step(700e-12) == pytest.approx(1e-12)
