import numpy as np
import pytest

from nutap import tau_leaves

VDD = 0.7


def edge(t, changes, start):
    value = np.full(t.shape, start * VDD)
    level = start
    for when, new in changes:
        value = value + (new - level) * VDD * np.clip((t - when) / 20e-12 + 0.5, 0, 1)
        level = new
    return value


def slicer_run_table(currents, cycles=4, period=3e-9):
    """AZ pulses and one seed's P and N firing 2 ns into each cycle, with the seed's supply drawing currents[0]
    during AZ and currents[1] otherwise."""
    t = np.arange(0, cycles * period, 1e-12)
    starts = [0.1e-9 + index * period for index in range(cycles)]
    az = edge(t, [change for start in starts for change in ((start, 1), (start + 0.3e-9, 0))], 0)
    columns, probes = [t, az, t, az], ["v(az)", "v(pren)"]
    for side in "pn":
        changes = []
        for start in starts:
            changes += [(start + 2e-9, 1), (start + period + 30e-12, 0)]
        columns += [t, VDD * np.exp(-(t % period) / 5e-9), t, edge(t, changes, 0)]
        probes += [f"v(vc{side}1)", f"v(cmp{side}1)"]
    supply = np.where(az > VDD / 2, currents[0], currents[1])
    columns += [t, supply]
    probes.append("i(vs1)")
    return np.column_stack(columns), {"starts": starts, "probes": probes, "seeds": [1]}


def test_supply_current_of_one_slicer():
    table, timing = slicer_run_table((4e-3, 1e-3))
    item = tau_leaves.slicer_figures(table, VDD, timing)[1]
    # two slicers on the seed's supply: 0.3 ns of 4 mA and 2.7 ns of 1 mA a 3 ns cycle, halved
    assert item["supply_ua"] == pytest.approx((0.3 * 4e3 + 2.7 * 1e3) / 3 / 2, rel=0.01)
    assert item["offset_ps"] == pytest.approx(0.0, abs=0.01)


def test_supply_current_weighs_each_phase_by_its_time():
    table, timing = slicer_run_table((1e-3, 4e-3))
    busy_hold = tau_leaves.slicer_figures(table, VDD, timing)[1]["supply_ua"]
    table, timing = slicer_run_table((4e-3, 1e-3))
    busy_reset = tau_leaves.slicer_figures(table, VDD, timing)[1]["supply_ua"]
    assert busy_hold == pytest.approx((0.3 * 1e3 + 2.7 * 4e3) / 3 / 2, rel=0.01)
    assert busy_hold > busy_reset


def test_missing_supply_column_fails():
    table, timing = slicer_run_table((4e-3, 1e-3))
    with pytest.raises(ValueError):
        tau_leaves.slicer_figures(table[:, :-2], VDD, timing)
