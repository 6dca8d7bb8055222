import numpy as np
import pytest

from nutap import counting


def test_increments_follow_the_launches():
    edges = np.arange(1, 200) * 0.25
    launches = np.array([4.1, 8.1, 12.1, 16.1])
    reads = launches + 2.0
    assert list(counting.expected_increments(reads, launches, edges)) == [16, 16, 16]


def test_uneven_launches():
    edges = np.arange(1, 100, dtype=float)
    launches = np.array([0.5, 10.5, 15.5])
    reads = np.array([5.0, 12.0, 20.0])
    assert list(counting.expected_increments(reads, launches, edges)) == [10, 5]


def test_read_before_any_launch_fails():
    with pytest.raises(ValueError):
        counting.expected_increments([0.1, 5.0], [1.0, 4.0], np.arange(1, 10, dtype=float))


def test_errors_wrap_modulo():
    assert counting.errors(np.array([250, 10, 26]), [16, 16]) == 0


@pytest.mark.parametrize("counts", [[0, 33, 65, 97], [0, 32, 64, 95]])
def test_one_wrong_count_first_or_last(counts):
    assert counting.errors(np.array(counts), [32, 32, 32]) == 1


def test_half_and_double_counts_are_errors():
    assert counting.errors(np.array([0, 16, 32]), [32, 32]) == 2
    assert counting.errors(np.array([0, 64, 128]), [32, 32]) == 2


@pytest.mark.parametrize("counts,expected", [
    (np.array([0, 300]), [44]),
    (np.array([0.0, 32.0]), [32]),
    (np.array([0, 32, 64]), [32]),
    (np.array([5]), []),
])
def test_garbled_input_fails(counts, expected):
    with pytest.raises(ValueError):
        counting.errors(counts, expected)


def test_unsorted_times_fail():
    with pytest.raises(ValueError):
        counting.expected_increments([5.0, 3.0], [1.0, 2.0], [1.5, 2.5])
