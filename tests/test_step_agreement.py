import math
from pathlib import Path

import numpy as np
import pytest

from nutap import loop_checks, spice, step_agreement
from nutap.benches import loop

CASES = Path(__file__).parent / "cases"
FCW = 16 + 3 / 1024
PERIOD = 1 / (FCW * 250e6)
LSB = 2.5e-12
STEP = 12


def responses():
    lines = (CASES / "step_responses.txt").read_text().splitlines()
    return [[float(value) for value in line.split()] for line in lines]


def test_known_responses():
    transistor, model = responses()
    result = step_agreement.agreement(transistor, model, STEP)
    assert result["settle"] == (10, 20)
    assert result["rms"][0] == pytest.approx(math.sqrt(1002 / 48))
    assert result["rms"][1] == pytest.approx(math.sqrt(1242 / 48))
    assert result["rms_pct"] == pytest.approx((math.sqrt(1242 / 1002) - 1) * 100)
    assert result["settle_pct"] == pytest.approx(100)
    assert result["error_pct"] == pytest.approx(100)


def test_the_transistors_are_the_reference():
    transistor, model = responses()
    result = step_agreement.agreement(model, transistor, STEP)
    assert result["settle_pct"] == pytest.approx(50)
    assert result["rms_pct"] == pytest.approx((1 - math.sqrt(1002 / 1242)) * 100)


def test_the_band_is_a_quarter_of_the_step():
    # the fives sit between a quarter and a half of the step
    transistor, _ = responses()
    assert step_agreement.settle_cycles(transistor, STEP) == 10
    assert step_agreement.settle_cycles(transistor, 2 * STEP) == 6
    assert step_agreement.settle_cycles(transistor, -STEP) == 10


def test_larger_component_is_taken_either_way():
    transistor, model = responses()
    assert step_agreement.agreement(transistor, model, STEP)["error_pct"] == pytest.approx(100)
    flat = [12.0] * 6 + [2.0] * 42
    lower = [12.0] * 6 + [-2.9] * 42
    result = step_agreement.agreement(flat, lower, STEP)
    assert result["settle_pct"] == 0
    assert result["rms_pct"] == pytest.approx((math.sqrt((864 + 42 * 2.9 ** 2) / (864 + 42 * 4)) - 1) * 100)
    assert result["error_pct"] == result["rms_pct"]


def test_response_that_never_settles_fails():
    transistor, _ = responses()
    late = [12.0] * 47 + [4.0]
    assert step_agreement.settle_cycles(late, STEP) is None
    with pytest.raises(ValueError, match="model"):
        step_agreement.agreement(transistor, late, STEP)
    with pytest.raises(ValueError, match="transistor"):
        step_agreement.agreement(late, transistor, STEP)


def test_short_or_broken_response_fails():
    transistor, model = responses()
    with pytest.raises(ValueError):
        step_agreement.agreement(transistor[:40], model, STEP)
    with pytest.raises(ValueError):
        step_agreement.agreement(transistor, model[:10] + [float("nan")] + model[11:], STEP)
    with pytest.raises(ValueError):
        step_agreement.agreement(transistor, model, 0.0)


def test_response_sign_and_lock_point():
    # CKV falls 7.5 ps early at every edge, and the lock point is 2.5 ps early
    edges = []
    for cycle, phi in enumerate(loop_checks.phases(range(1, 6), FCW)):
        fref = 2e-9 + cycle * 4e-9
        edges.append((fref, fref + ((0.375 - phi) % 1.0) * PERIOD - 7.5e-12, PERIOD))
    assert step_agreement.response(edges, FCW, 0.0, LSB) == pytest.approx([3.0] * 5)
    assert step_agreement.response(edges, FCW, -2.5e-12, LSB) == pytest.approx([2.0] * 5)


def test_edges_are_read_in_seconds():
    edges = step_agreement.read_edges(CASES / "step_edges_good.txt")
    assert len(edges) == 3
    assert edges[1] == pytest.approx((6e-9, 6.099e-9, 249.9556e-12))


@pytest.mark.parametrize("name", ["step_edges_missing.txt", "step_edges_garbled.txt", "step_edges_two_columns.txt",
                                  "step_edges_nan.txt"])
def test_missing_or_garbled_edges_fail(name):
    with pytest.raises((ValueError, spice.SimulationError)):
        step_agreement.read_edges(CASES / name)


def test_error_table_format(tmp_path):
    path = step_agreement.write_table([(0.01, -2.0), (0.12, -0.15)], tmp_path / "table.txt")
    assert path.read_text().split() == ["2", "0.010000000", "-2.000000", "0.120000000", "-0.150000"]


def test_step_bench_traces_every_cycle(tmp_path):
    values = {"F_BAND0": 4.0e9 / 1.0216 ** 32, "FCW": round(FCW * 65536), "BAND_PRESET": 32, "FINE_PRESET": 512,
              "INTEG_PRESET": 512 * 64, "CYCLES": 12}
    rows, edges = step_agreement.simulate(tmp_path, values)
    assert [row["cycle"] for row in rows] == list(range(1, 13))
    assert len(edges) == 12
    assert all(row["band"] == 32 for row in rows)
    assert np.diff([edge[0] for edge in edges]) == pytest.approx([4e-9] * 11)


def settling_run(codes, early=()):
    """Rows released from cycle 2 with CKV 10 ps early at every edge."""
    rows = [{"cycle": cycle, "d": code, "valid": int(cycle > 2), "early": int(cycle in early), "range": 0,
             "rstn": int(cycle >= 2), "locked": 0} for cycle, code in enumerate(codes, start=1)]
    edges = []
    for cycle, phi in enumerate(loop_checks.phases(range(1, len(codes) + 1), FCW)):
        fref = 1e-9 + cycle * 4e-9
        edges.append((fref, fref + ((0.375 - phi) % 1.0) * PERIOD - 10e-12, PERIOD))
    return {"rows": rows, "edges": edges, "figures": {"lock_cycle": None, "state": rows[-1]}}


def test_tau_errors_from_the_codes():
    # each code of +1 puts the lock point at 7.5 ps early, 2.5 ps beyond the lock of 5 ps early
    settled = settling_run([8] * 3 + [9] * 37 + [15], early=(12, 20, 41))
    settled["rows"][11]["d"] = settled["rows"][19]["d"] = 8
    table = loop.tau_errors(settled, -5e-12)
    assert len(table) == 2 and table[0][0] < table[1][0] < 0.125
    assert [error for _, error in table] == pytest.approx([-2.5e-12 / PERIOD * 100] * 2)


def test_held_cycles_start_at_lock_or_before_the_end():
    settled = settling_run([8] * 40)
    assert loop.held_start(settled) == 40 - loop.HELD_CYCLES + 1
    settled["figures"]["lock_cycle"] = 31
    assert loop.held_start(settled) == 31
