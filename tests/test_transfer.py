import numpy as np
import pytest

from nutap import transfer


def quantizer(lsb, offset, widths=None, step=0.05, span=400.0):
    """Codes of an ideal 16-code TDC whose 8 starts at offset; widths overrides codes 1 to 14."""
    widths = np.full(14, lsb) if widths is None else np.asarray(widths, dtype=float)
    edges = offset + np.concatenate(([0.0], np.cumsum(widths)))
    edges = edges - (edges[7] - offset)
    dt = np.arange(-span / 2, span / 2, step)
    return dt, np.searchsorted(edges, dt, side="right").astype(int)


def test_ideal_curve():
    dt, codes = quantizer(20.0, 5.0)
    result = transfer.transfer(dt, codes)
    assert result.lsb == pytest.approx(20.0, abs=0.01)
    assert result.offset == pytest.approx(5.0, abs=0.05)
    assert result.dnl_max < 0.01


def test_half_lsb_is_not_taken_for_full():
    dt, codes = quantizer(10.0, 0.0)
    assert transfer.transfer(dt, codes).lsb == pytest.approx(10.0, abs=0.01)


def test_offset_sign():
    dt, codes = quantizer(20.0, -30.0)
    assert transfer.transfer(dt, codes).offset == pytest.approx(-30.0, abs=0.05)


@pytest.mark.parametrize("wide,narrow", [(3, 11), (11, 3)])
def test_worst_code_in_either_order(wide, narrow):
    widths = np.full(14, 20.0)
    widths[wide - 1] = 30.0
    widths[narrow - 1] = 14.0
    dt, codes = quantizer(20.0, 0.0, widths)
    result = transfer.transfer(dt, codes)
    lsb = widths.sum() / 14
    assert result.dnl[wide - 1] == pytest.approx(30.0 / lsb - 1, abs=0.01)
    assert result.dnl_max == pytest.approx(30.0 / lsb - 1, abs=0.01)


def test_missing_code():
    widths = np.full(14, 20.0)
    widths[5] = 0.0
    widths[6] = 40.0
    dt, codes = quantizer(20.0, 0.0, widths)
    assert transfer.transfer(dt, codes).dnl[5] == pytest.approx(-1.0, abs=0.01)


def test_falling_curve_fails():
    dt, codes = quantizer(20.0, 0.0)
    with pytest.raises(ValueError):
        transfer.transfer(dt, codes[::-1])


@pytest.mark.parametrize("damage", ["short", "unsorted", "nan", "range", "float"])
def test_garbled_input_fails(damage):
    dt, codes = quantizer(20.0, 0.0)
    if damage == "short":
        codes = codes[:-10]
    elif damage == "unsorted":
        dt = dt.copy()
        dt[100], dt[101] = dt[101], dt[100]
    elif damage == "nan":
        dt = dt.copy()
        dt[50] = np.nan
    elif damage == "range":
        codes = codes.copy()
        codes[-1] = 16
    else:
        codes = codes.astype(float)
    with pytest.raises(ValueError):
        transfer.transfer(dt, codes)


def test_sweep_not_reaching_full_scale_fails():
    dt, codes = quantizer(20.0, 0.0, span=200.0)
    with pytest.raises(ValueError):
        transfer.transfer(dt, codes)


def test_levels():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    assert list(transfer.levels(t, v, [0.1, 1.5, 2.9], 0.7)) == [False, True, False]
    with pytest.raises(ValueError):
        transfer.levels(t, v, [0.5], 0.7)
    with pytest.raises(ValueError):
        transfer.levels(t, v, [4.0], 0.7)


def test_changed_finds_an_edge_only_inside_its_window():
    t = np.linspace(0.0, 4.0, 401)
    v = np.where(t < 2.0, 0.0, 0.7)
    assert list(transfer.changed(t, v, 0.7, [(0.5, 1.5), (1.5, 2.5), (2.5, 3.5)])) == [False, True, False]


def test_changed_sees_a_glitch_that_returns():
    t = np.linspace(0.0, 4.0, 401)
    v = np.where((t > 1.9) & (t < 2.1), 0.7, 0.0)
    assert list(transfer.changed(t, v, 0.7, [(1.0, 3.0), (2.5, 3.5)])) == [True, False]


@pytest.mark.parametrize("window", [(-1.0, 1.0), (3.0, 5.0), (2.0, 2.0)])
def test_changed_window_outside_the_run_fails(window):
    t = np.linspace(0.0, 4.0, 41)
    with pytest.raises(ValueError):
        transfer.changed(t, np.zeros_like(t), 0.7, [window])


def test_changed_garbled_wave_fails():
    t = np.linspace(0.0, 4.0, 41)
    v = np.zeros_like(t)
    v[5] = np.nan
    with pytest.raises(ValueError):
        transfer.changed(t, v, 0.7, [(1.0, 2.0)])
    with pytest.raises(ValueError):
        transfer.changed(t, v[:-1], 0.7, [(1.0, 2.0)])


def test_brackets_hold_every_edge():
    dt, codes = quantizer(20.0, 4.0, step=8.0)
    low, high = transfer.brackets(dt, codes)
    edges = 4.0 + 20.0 * np.arange(-7, 8)
    assert np.all(low < edges) and np.all(edges <= high)
    assert np.all(high - low == pytest.approx(8.0))


def test_brackets_ignore_input_order():
    dt, codes = quantizer(20.0, -6.0, step=8.0)
    order = np.random.default_rng(1).permutation(dt.size)
    low, high = transfer.brackets(dt[order], codes[order])
    expected = transfer.brackets(dt, codes)
    assert np.array_equal(low, expected[0]) and np.array_equal(high, expected[1])


def test_brackets_need_both_ends():
    dt, codes = quantizer(20.0, 0.0, step=8.0, span=200.0)
    with pytest.raises(ValueError):
        transfer.brackets(dt, codes)


def test_range_errors_count_both_ends_and_false_flags():
    codes = np.array([0, 1, 7, 14, 15, 15, 0])
    ranges = np.array([True, False, True, False, False, True, False])
    assert transfer.range_errors(codes, ranges) == 3


def test_range_errors_garbled_input_fails():
    with pytest.raises(ValueError):
        transfer.range_errors(np.array([0, 15]), np.array([1, 1]))
    with pytest.raises(ValueError):
        transfer.range_errors(np.array([0, 15]), np.array([True]))
