
import numpy as np
import pytest

from nutap import tau_error



def synthetic(phis, period, errors_pct, offset=0.0, tref=4e-9):
    """Edge times of a TAU whose output over 8 misses the ideal by errors_pct (% of T)."""
    falls = np.arange(0.3e-9, (len(phis) + 2) * tref, period)
    fref, cmp_p, cmp_n = [], [], []
    for index, (phi, error) in enumerate(zip(phis, errors_pct)):
        nominal = 1e-9 + index * tref
        edge = falls[np.argmin(np.abs(falls - nominal - (11 / 8 - phi) * period))]
        start = edge - (11 / 8 - phi) * period + 3e-12
        snapshot = edge - start
        output = 8 * ((11 / 8 - phi) * period - snapshot) + 8 * error / 100 * period + offset
        fref.append(start)
        cmp_p.append(start + 1.2e-9)
        cmp_n.append(start + 1.2e-9 + output)
    return fref, falls, cmp_p, cmp_n


PHIS = [(index + 0.5) / 24 for index in range(24)]


def test_ideal_tau_has_no_error():
    edges = synthetic(PHIS, 250e-12, [0.0] * 24)
    result = tau_error.cycles(*edges, PHIS)
    assert len(result) == 24
    assert max(abs(cycle.error_pct) for cycle in result) < 1e-6
    assert all(abs(cycle.period - 250e-12) < 1e-15 for cycle in result)


def test_known_error_and_its_sign():
    wanted = [0.5 if index == 7 else 0.0 for index in range(24)]
    result = tau_error.cycles(*synthetic(PHIS, 200e-12, wanted), PHIS)
    assert result[7].error_pct == pytest.approx(0.5, abs=1e-6)
    assert result[6].error_pct == pytest.approx(0.0, abs=1e-6)


def test_swapped_comparators_flip_the_sign():
    wanted = [0.3] * 24
    fref, falls, cmp_p, cmp_n = synthetic(PHIS, 333e-12, wanted)
    straight = tau_error.cycles(fref, falls, cmp_p, cmp_n, PHIS)
    assert straight[0].error_pct == pytest.approx(0.3, abs=1e-6)
    swapped = tau_error.cycles(fref, falls, cmp_n, cmp_p, PHIS)
    # the ideal output of the first point is 8 * 3 ps = 24 ps, so a swap gives -2 * 24 ps / 8 / T more
    assert swapped[0].error_pct < 0


def test_gain_of_eight_is_applied():
    offset = 8 * 2e-12
    result = tau_error.cycles(*synthetic(PHIS, 250e-12, [0.0] * 24, offset=offset), PHIS)
    # 2 ps at the input of a 250 ps period is 0.8 %, not 6.4 % nor 0.1 %
    assert result[0].error_pct == pytest.approx(0.8, abs=1e-6)


def test_summary_removes_each_runs_mean():
    runs = {(1, 3.0): [1.0, 1.2, 0.8], (1, 5.0): [-0.1, 0.1, 0.0]}
    error, offset = tau_error.summary(runs)
    assert error == pytest.approx(0.2)
    assert offset == pytest.approx(1.0)


def test_summary_worst_in_both_orders():
    first = {(1, 3.0): [0.0, 0.4], (2, 3.0): [0.0, -1.0]}
    second = {(2, 3.0): [0.0, -1.0], (1, 3.0): [0.0, 0.4]}
    assert tau_error.summary(first) == tau_error.summary(second) == (pytest.approx(0.5), pytest.approx(0.5))
    third = {(1, 5.0): [2.0, 2.0], (2, 5.0): [-3.0, -3.0]}
    assert tau_error.summary(third)[1] == pytest.approx(3.0)
    fourth = {(2, 5.0): [-3.0, -3.0], (1, 5.0): [2.0, 2.0]}
    assert tau_error.summary(fourth)[1] == pytest.approx(3.0)


def test_missing_comparator_edge_fails():
    fref, falls, cmp_p, cmp_n = synthetic(PHIS, 250e-12, [0.0] * 24)
    with pytest.raises(ValueError, match="CMP_N"):
        tau_error.cycles(fref, falls, cmp_p, cmp_n[:-1], PHIS)
    with pytest.raises(ValueError, match="CMP_P"):
        tau_error.cycles(fref, falls, cmp_p[1:], cmp_n, PHIS)


def test_garbled_inputs_fail():
    fref, falls, cmp_p, cmp_n = synthetic(PHIS, 250e-12, [0.0] * 24)
    with pytest.raises(ValueError):
        tau_error.cycles(fref, falls, cmp_p, [float("nan")] + cmp_n[1:], PHIS)
    with pytest.raises(ValueError):
        tau_error.cycles(fref[::-1], falls, cmp_p, cmp_n, PHIS)
    with pytest.raises(ValueError):
        tau_error.cycles(fref, falls, cmp_p, cmp_n, PHIS[:-1])
    with pytest.raises(ValueError):
        tau_error.summary({(1, 3.0): []})
    with pytest.raises(ValueError):
        tau_error.summary({})




def cycle_list(phis, errors):
    return [tau_error.Cycle(phi, 200e-12, 0.0, 0.0, error) for phi, error in zip(phis, errors)]


SWEEP = [segment / 8 + fraction / 1024 for segment in range(8) for fraction in (1, 127)]


def test_segments_take_each_runs_mean_out():
    errors = [0.0] * 16
    errors[6] = 0.8
    errors[7] = -0.8
    result = tau_error.segments({(5.0, 1): cycle_list(SWEEP, [value + 0.5 for value in errors])})
    assert result[3] == pytest.approx(0.8)
    assert result[0] == pytest.approx(0.0)
    assert len(result) == 8


def test_segments_worst_in_both_orders():
    small = cycle_list(SWEEP, [0.1 if index == 0 else -0.1 if index == 1 else 0.0 for index in range(16)])
    large = cycle_list(SWEEP, [0.4 if index == 0 else -0.4 if index == 1 else 0.0 for index in range(16)])
    first = tau_error.segments({(5.0, 1): small, (5.0, 2): large})
    second = tau_error.segments({(5.0, 2): large, (5.0, 1): small})
    assert first == second
    assert first[0] == pytest.approx(0.4)


def test_segments_missing_or_garbled_fail():
    with pytest.raises(ValueError, match="segment 7"):
        tau_error.segments({(5.0, 1): cycle_list(SWEEP[:14], [0.0] * 14)})
    with pytest.raises(ValueError):
        tau_error.segments({(5.0, 1): cycle_list(SWEEP, [float("nan")] + [0.0] * 15)})
    with pytest.raises(ValueError):
        tau_error.segments({})
