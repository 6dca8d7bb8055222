import pytest

from nutap import loop_checks

FCW = 16 + 3 / 1024


def rows(counts, codes=None, fines=None):
    codes = codes or [8] * len(counts)
    fines = fines or [512] * len(counts)
    return [{"cycle": index, "count": count, "d": code, "valid": 1, "fine": fine, "rstn": 1}
            for index, (count, code, fine) in enumerate(zip(counts, codes, fines))]


def test_right_count_wraps_at_256():
    counts = [(16 * index + index // 5) % 256 for index in range(30)]
    assert loop_checks.count_errors(rows(counts), FCW) == (0, 27)


def test_count_off_by_a_period_is_caught():
    counts = [(16 * index) % 256 for index in range(30)]
    counts[20:] = [(value + 2) % 256 for value in counts[20:]]
    assert loop_checks.count_errors(rows(counts), FCW)[0] == 1


def test_half_count_is_caught():
    counts = [(8 * index) % 256 for index in range(30)]
    assert loop_checks.count_errors(rows(counts), FCW)[0] == 27


def test_early_code_pulls_fine_down():
    trace = rows([0] * 4, codes=[12, 12, 11, 10], fines=[512, 508, 507, 507])
    assert loop_checks.sign_errors(trace, 512) == (0, 3)


def test_swapped_sign_is_caught_both_ways():
    early = rows([0] * 3, codes=[12, 12, 12], fines=[512, 516, 517])
    late = rows([0] * 3, codes=[4, 4, 4], fines=[512, 508, 507])
    assert loop_checks.sign_errors(early, 512) == (2, 2)
    assert loop_checks.sign_errors(late, 512) == (2, 2)


def test_too_short_a_run_fails():
    with pytest.raises(ValueError):
        loop_checks.count_errors(rows([0, 16, 32]), FCW)
