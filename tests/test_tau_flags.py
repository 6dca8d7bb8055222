"""The model TAU's flag fit from the tau bench's phase sweep, and its comparison with the model's TAU."""
import numpy as np
import pytest

from nutap import model_blocks
from nutap.benches import tau as tau_bench
from nutap.benches.tau import PhasePoint

NEVER = model_blocks.NEVER


def point(shift, output, early=False, late=False, lost=False):
    return PhasePoint(float(shift), output, early, late, lost)


def sweep():
    """A TAU that reads 10 ps of output a ps of shift from +80 ps at lock, EARLY from +40 ps, LATE and a lost next
    cycle from +80 ps, and takes the CKV edge before from -50 ps on."""
    points = [point(0, 80.0), point(-20, -80.0), point(20, 240.0), point(-40, -240.0), point(40, 400.0, early=True),
              point(0, 80.0), point(-60, 1500.0, early=True, late=True, lost=True), point(0, None),
              point(80, 880.0, early=True, late=True, lost=True), point(0, None, lost=None)]
    return points


def test_fit_places_each_threshold_midway():
    fit = model_blocks.flag_fit(sweep(), 38, 250.0)
    assert fit["offset"] == pytest.approx(80.0)
    assert fit["early_high"] == pytest.approx(30.0)
    assert fit["late_high"] == pytest.approx(60.0)
    assert fit["lost_high"] == pytest.approx(60.0)
    assert fit["early_low"] == -NEVER and fit["late_low"] == -NEVER
    # wrap midway between -40 and -60 ps: the snapshot waits 50 - T/8 past the encoder's T/2
    assert fit["snapshot_delay"] == pytest.approx(50.0 - 31.25)
    assert fit["lead"] == 38


def test_fit_reads_the_low_side_and_the_order_of_points_does_not_matter():
    points = [point(0, 0.0), point(-20, -200.0), point(-40, -400.0, late=True), point(20, 200.0)]
    forward = model_blocks.flag_fit(points, 10, 250.0)
    backward = model_blocks.flag_fit(points[:1] + points[:0:-1], 10, 250.0)
    assert forward["late_low"] == pytest.approx(-30.0)
    assert forward["late_high"] == NEVER
    assert forward == backward


def test_fit_flags_every_error_when_the_lock_phase_is_flagged():
    points = [point(0, 90.0, late=True, lost=True), point(-20, None), point(20, 250.0, late=True, lost=True)]
    fit = model_blocks.flag_fit(points, 60, 250.0)
    assert fit["late_high"] == -NEVER and fit["late_low"] == NEVER
    assert fit["lost_high"] == -NEVER and fit["lost_low"] == NEVER
    assert fit["early_high"] == NEVER
    # the shift after a lost cycle was not read, so no wrap is known
    assert fit["snapshot_delay"] == 0.0


def test_gaps_bracket_each_fitted_number_between_its_sweep_points():
    points = sweep()
    fit, gaps = model_blocks.fit_and_gaps(points, 38, 250.0)
    assert fit == model_blocks.flag_fit(points, 38, 250.0)
    assert gaps["early_high"] == (20.0, 40.0)
    assert gaps["late_high"] == (40.0, 80.0) and gaps["lost_high"] == (40.0, 80.0)
    # the wrap between -40 and -60 ps: the delay with the edge at -40 first, at -60 second
    assert gaps["snapshot_delay"] == (pytest.approx(40.0 - 31.25), pytest.approx(60.0 - 31.25))
    # a flag never seen and a flag at lock have no gap
    assert "early_low" not in gaps and "late_low" not in gaps
    for key, (near, far) in gaps.items():
        assert fit[key] == pytest.approx((near + far) / 2)


def test_gaps_on_the_low_side_run_downwards():
    points = [point(0, 0.0), point(-20, -200.0), point(-40, -400.0, late=True), point(20, 200.0)]
    assert model_blocks.fit_and_gaps(points, 10, 250.0)[1] == {"late_low": (-20.0, -40.0)}


def test_variants_move_one_number_inside_either_end_of_its_gap():
    fit = {"early_high": 30.0, "late_low": -30.0, "gain": 8.0}
    gaps = {"early_high": (20.0, 40.0), "late_low": (-20.0, -40.0)}
    variants = dict(model_blocks.flag_variants(fit, gaps, inset=3.0))
    assert variants == {"early_high_23": dict(fit, early_high=23.0), "early_high_37": dict(fit, early_high=37.0),
                        "late_low_-23": dict(fit, late_low=-23.0), "late_low_-37": dict(fit, late_low=-37.0)}
    assert model_blocks.flag_variants(fit, {}) == []


def test_fit_needs_a_lock_phase_cycle():
    with pytest.raises(ValueError):
        model_blocks.flag_fit([point(-20, -80.0), point(20, 240.0)], 38, 250.0)
    with pytest.raises(ValueError):
        model_blocks.flag_fit([], 38, 250.0)


def test_model_tau_follows_the_fit(tmp_path):
    points = sweep()
    fit = model_blocks.flag_fit(points, 38, 250.0)
    flags = model_blocks.write_flags(fit, tmp_path / "flags.txt")
    modelled = model_blocks.model_phase(tmp_path, [item.shift_ps for item in points], 20.0, 38, flags)
    assert [(early, late, lost) for _, early, late, lost, _ in modelled] == \
        [(item.early, item.late, item.next_lost) for item in points]
    assert [code for code, *_ in modelled[:4]] == [12, 4, 15, 0]
    assert model_blocks.misfits(points, modelled, 20.0) == []


def test_model_tau_moves_the_thresholds_with_lead(tmp_path):
    fit = model_blocks.flag_fit(sweep(), 38, 250.0)
    flags = model_blocks.write_flags(fit, tmp_path / "flags.txt")
    # four codes up move the firing by 4 x 60 / 8 = 30 ps at the input: EARLY from 0, LATE from 90 ps
    modelled = model_blocks.model_phase(tmp_path, [0, 10, 0, 80, 0, 100, 0], 20.0, 42, flags)
    assert [(early, late) for _, early, late, _, _ in modelled] == \
        [(False, False), (True, False), (False, False), (True, False), (False, False), (True, True), (False, False)]


def test_misfits_name_each_difference():
    points = [point(0, 80.0), point(20, 240.0, early=True), point(-20, -80.0), point(40, None)]
    modelled = [(12, False, False, False, True), (15, False, False, False, True), (6, False, False, True, True),
                (12, False, False, False, False)]
    assert model_blocks.misfits(points, modelled, 20.0) == [(20.0, ["flags"]), (-20.0, ["next cycle", "code"])]
    with pytest.raises(ValueError):
        model_blocks.misfits(points, modelled[:3], 20.0)


def test_code_of_rounds_and_clips():
    assert [model_blocks.code_of(value, 20.0) for value in (0.0, 9.0, 11.0, -11.0, 500.0, -500.0)] == \
        [8, 8, 9, 7, 15, 0]


def edges_of(fref, cmp_p, cmp_n, early_at=(), late_at=()):
    t = np.linspace(0.0, 30e-9, 30001)
    early = np.zeros_like(t)
    late = np.zeros_like(t)
    for start, stop in early_at:
        early[(t > start) & (t < stop)] = 0.7
    for start, stop in late_at:
        late[(t > start) & (t < stop)] = 0.7
    return {"t": t, "fref": np.array(fref), "cmp_p": np.array(cmp_p), "cmp_n": np.array(cmp_n), "early": early,
            "late": late}


def test_phase_points_read_outputs_flags_and_lost_cycles():
    fref = [4e-9, 8e-9, 12e-9, 16e-9]
    edges = edges_of(fref, [5.0e-9, 9.0e-9], [5.1e-9, 8.95e-9], late_at=[(10e-9, 12.02e-9)])
    points = tau_bench.phase_points(edges, (0, 30, -30), 0.7)
    assert [item.output_ps for item in points] == pytest.approx([100.0, -50.0, None], abs=1e-6)
    assert [(item.early, item.late) for item in points] == [(False, False), (False, True), (False, False)]
    assert [item.next_lost for item in points] == [False, True, None]


def test_phase_points_need_an_edge_for_every_shift():
    edges = edges_of([4e-9, 8e-9], [5.0e-9], [5.1e-9])
    with pytest.raises(Exception):
        tau_bench.phase_points(edges, (0, 30), 0.7)
