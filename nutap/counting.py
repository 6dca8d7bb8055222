import numpy as np


def _times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be finite, one-dimensional and strictly rising")
    return values


def expected_increments(reads, launches, edges):
    """Edges counted between consecutive reads.

    The counter captures once per launch (a falling CKR edge here), and a read sees the last capture before it,
    so the increment from read i to read i + 1 is the number of edges between the launches that precede them."""
    reads, launches, edges = _times("reads", reads), _times("launches", launches), _times("edges", edges)
    before = np.searchsorted(launches, reads) - 1
    if np.any(before < 0):
        raise ValueError("a read comes before the first launch")
    last = launches[before]
    return np.array([np.count_nonzero((edges > a) & (edges <= b)) for a, b in zip(last[:-1], last[1:])])


def errors(counts, expected, modulus=256):
    """Number of read-to-read increments of counts (modulo modulus) that differ from expected."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.ndim != 1 or counts.size < 2 or expected.shape != (counts.size - 1,):
        raise ValueError("expected needs one increment per pair of consecutive counts")
    if not np.issubdtype(counts.dtype, np.integer) or counts.min() < 0 or counts.max() >= modulus:
        raise ValueError(f"counts must be integers from 0 to {modulus - 1}")
    return int(np.count_nonzero(np.mod(np.diff(counts), modulus) != np.mod(expected, modulus)))
