import numpy as np
import pytest

from nutap import loop_checks, loop_deck

FCW = 16 + 3 / 1024
PERIOD = 1 / (FCW * 250e6)
LSB = 2.5e-12


def rows(counts=None, codes=None, ranges=None, valid=None, early=None):
    length = len(counts or codes)
    counts = counts or [16 * index % 256 for index in range(length)]
    codes = codes or [8] * length
    ranges = ranges or [0] * length
    valid = valid or [1] * length
    early = early or [0] * length
    return [{"cycle": index + 1, "count": count, "d": code, "range": flag, "valid": good, "early": soon, "rstn": 1}
            for index, (count, code, flag, good, soon) in enumerate(zip(counts, codes, ranges, valid, early))]


def released(**columns):
    """Rows after a reset row and the tau's first conversion, which reads RANGE and which the logic discards."""
    reset = {"cycle": 1, "count": 0, "d": 8, "range": 0, "valid": 0, "early": 0, "rstn": 0}
    first = {"cycle": 2, "count": 16, "d": 15, "range": 1, "valid": 1, "early": 0, "rstn": 1}
    following = rows(**columns)
    for row in following:
        row["cycle"] += 2
    return [reset, first] + following


def test_right_count_wraps_at_256():
    counts = [(16 * index + (3 * index) // 1024 + 250) % 256 for index in range(12)]
    assert loop_checks.count_errors(rows(counts), FCW) == (0, 11)


def test_seventeen_is_a_right_count():
    counts = [0, 16, 33, 49, 65, 81]
    assert loop_checks.count_errors(rows(counts), FCW) == (0, 5)


def test_count_off_by_two_is_caught_once_per_step():
    counts = [16 * index % 256 for index in range(10)]
    counts[6:] = [(value + 2) % 256 for value in counts[6:]]
    assert loop_checks.count_errors(rows(counts), FCW) == (1, 9)


def test_half_and_double_counts_are_caught():
    assert loop_checks.count_errors(rows([8 * index % 256 for index in range(10)]), FCW) == (9, 9)
    assert loop_checks.count_errors(rows([32 * index % 256 for index in range(10)]), FCW) == (9, 9)


def test_too_short_a_run_fails():
    with pytest.raises(ValueError):
        loop_checks.count_errors(rows([0, 16, 32]), FCW)


def test_code_falling_from_four_passes():
    trend = loop_checks.code_trend(released(codes=[12, 12, 11, 11, 10, 10, 10, 9, 9, 9]))
    assert trend == {"code_start": 4, "code_end": 1, "falls": 1, "valid_cycles": 10}


def test_inverted_or_dead_loop_fails():
    assert loop_checks.code_trend(released(codes=[12, 12, 13, 13, 14, 14]))["falls"] == 0
    assert loop_checks.code_trend(released(codes=[12, 12, 12, 12, 12, 12]))["falls"] == 0


def test_code_below_mid_scale_is_judged_by_its_sign():
    # from -4 upward is the right correction for the other sign, but the run starts at +4
    assert loop_checks.code_trend(released(codes=[4, 4, 5, 6, 7, 7]))["falls"] == 0
    # overshoot to -3 from +4 is lower but not nearer mid-scale
    assert loop_checks.code_trend(released(codes=[12, 11, 9, 7, 6, 4]))["falls"] == 0


def test_range_in_the_run_fails():
    trend = loop_checks.code_trend(released(codes=[12, 15, 11, 10, 9, 9], ranges=[0, 1, 0, 0, 0, 0]))
    assert trend["falls"] == 0


def test_invalid_cycles_are_skipped():
    trend = loop_checks.code_trend(released(codes=[3, 12, 11, 10, 9, 9], valid=[0, 1, 1, 1, 1, 1]))
    assert trend["code_start"] == 4 and trend["falls"] == 1


def test_taken_cycles_skip_the_first_reading_and_early():
    rows = released(codes=[12, 11, 10, 9, 9], early=[0, 1, 0, 0, 0])
    assert [row["cycle"] for row in loop_checks.taken(rows)] == [3, 5, 6, 7]
    # a reset in cycle 3 makes the EARLY of cycle 4 the first reading after the release
    rows[2]["rstn"] = 0
    assert [row["cycle"] for row in loop_checks.taken(rows)] == [5, 6, 7]


def test_too_few_valid_cycles_do_not_fall():
    trend = loop_checks.code_trend(released(codes=[12, 11, 10, 9], valid=[0, 0, 1, 1]))
    assert trend == {"code_start": 2, "code_end": 1, "falls": 0, "valid_cycles": 2}
    trend = loop_checks.code_trend(released(codes=[12, 11, 9, 7], valid=[0, 0, 0, 0]))
    assert trend["code_start"] is None and trend["falls"] == 0


def test_residual_sign_and_scale():
    fref, phi = 1e-9, 0.1
    on_time = fref + (0.375 - phi) * PERIOD
    assert loop_checks.phase_residual(fref, on_time, PERIOD, phi) == pytest.approx(0, abs=1e-16)
    assert loop_checks.phase_residual(fref, on_time + 10e-12, PERIOD, phi) == pytest.approx(10e-12)
    assert loop_checks.phase_residual(fref, on_time - 10e-12, PERIOD, phi) == pytest.approx(-10e-12)
    assert loop_checks.phase_residual(fref, on_time + PERIOD - 30e-12, PERIOD, phi) == pytest.approx(-30e-12)


def test_residual_follows_the_fractional_phase():
    assert loop_checks.phases([1, 2, 3], FCW) == pytest.approx([0, 3 / 1024, 6 / 1024])
    fref = 2e-9
    fall = fref + 0.375 * PERIOD
    assert loop_checks.phase_residual(fref, fall, PERIOD, 0.02) == pytest.approx(0.02 * PERIOD)


def square(time, edges, rising_first):
    level = np.zeros_like(time) if rising_first else np.ones_like(time)
    for index, edge in enumerate(edges):
        high = (index % 2 == 0) == rising_first
        level = np.where(time >= edge, 1.0 if high else 0.0, level)
    return 0.7 * level


def test_reference_edges_known_answer():
    time = np.arange(0, 9e-9, 0.5e-12)
    period = 250e-12
    falls = np.arange(0.1e-9, 9e-9, period)
    ckv_edges = sorted(list(falls) + list(falls - period / 2))
    ckv = square(time, ckv_edges, rising_first=True)
    fref = square(time, [1e-9, 3e-9, 5e-9, 7e-9], rising_first=True)
    edges = loop_checks.reference_edges(time, ckv, fref, 0.7)
    assert len(edges) == 2
    (first, fall, measured), (second, _, _) = edges
    assert first == pytest.approx(1e-9, abs=1e-12) and second == pytest.approx(5e-9, abs=1e-12)
    assert fall == pytest.approx(1.1e-9, abs=1e-12)
    assert measured == pytest.approx(period, rel=1e-3)


def test_reference_edges_without_fref_fail():
    time = np.arange(0, 2e-9, 1e-12)
    ckv = square(time, list(np.arange(0.05e-9, 2e-9, 125e-12)), rising_first=True)
    with pytest.raises(ValueError):
        loop_checks.reference_edges(time, ckv, np.zeros_like(time), 0.7)


def test_lock_point_corrects_by_the_code():
    # CKV 2.5 ps early reads one code above mid-scale, so both cycles point at a residual of zero
    assert loop_checks.lock_point([-2.5e-12, 0, 2.5e-12, -2.5e-12], [1, 0, -1, 1], LSB) == pytest.approx(0)
    assert loop_checks.lock_point([1e-12] * 4, [0, 0, 0, 0], LSB) == pytest.approx(1e-12)
    assert loop_checks.lock_point([1e-12] * 4, [2, 2, 2, 2], LSB) == pytest.approx(6e-12)


def test_lock_point_skips_range_and_needs_four_cycles():
    assert loop_checks.lock_point([0, 0, 0, 0, 50e-12], [0, 0, 0, 0, None], LSB) == pytest.approx(0)
    with pytest.raises(ValueError):
        loop_checks.lock_point([0, 0, 0, 1], [0, None, 0, 0], LSB)


NETLIST = """
.subckt inv VDD VSS A Y
Np Y A VDD VDD pmos_rvt l=21n nfin=2
Nn Y A VSS VSS nmos_rvt l=21n nfin=2
cw Y VSS {wire_cap}
.ends inv
.subckt pair VDD VSS A Y
x1 VDD VSS A m inv
x2 VDD VSS m Y
+ inv
Nk Y A VSS VSS nmos_rvt l=21n nfin=1
.ends pair
.subckt top VDD VSS A Y
xa VDD VSS A b pair
xb VDD VSS b Y inv m=1
.ends top
"""


def test_transistors_counted_through_the_hierarchy():
    cells = loop_deck.subcircuits(NETLIST)
    assert loop_deck.transistors("inv", cells) == 2
    assert loop_deck.transistors("pair", cells) == 5
    assert loop_deck.transistors("top", cells) == 7


def test_block_counts_expand_the_top():
    cells = loop_deck.subcircuits(NETLIST)
    deck = "title\nxdut vdd 0 a y top\nxload vdd 0 y z pair\nNload z y 0 0 nmos_rvt l=21n nfin=1\n"
    assert loop_deck.block_counts(deck, cells, expanded=("top",)) == {"xdut.xa": 5, "xdut.xb": 2, "xload": 5,
                                                                       "nload": 1}
    assert loop_deck.block_counts(deck, cells, expanded=()) == {"xdut": 7, "xload": 5, "nload": 1}


def test_undefined_or_recursive_cell_fails():
    cells = loop_deck.subcircuits(NETLIST + ".subckt loop A\nx1 A loop\n.ends loop\n")
    with pytest.raises(ValueError):
        loop_deck.block_counts("title\nx1 a b c missing\n", cells)
    with pytest.raises(ValueError):
        loop_deck.transistors("loop", cells)


def test_kit_cells_are_reported():
    cells = loop_deck.subcircuits(NETLIST)
    assert loop_deck.kit_cells(cells, ["top", "INVx2_ASAP7_75t_R".lower(), "absent"]) == ["absent", "invx2_asap7_75t_r"]


def test_code_trend_skips_early_cycles():
    trend = loop_checks.code_trend(released(codes=[8, 12, 11, 10, 9, 9], early=[1, 0, 0, 0, 0, 0]))
    assert trend == {"code_start": 4, "code_end": 1, "falls": 1, "valid_cycles": 5}
    trend = loop_checks.code_trend(released(codes=[12, 11, 10, 9, 13, 14], early=[0, 0, 0, 0, 1, 1]))
    assert trend["code_end"] == 1 and trend["valid_cycles"] == 4


def test_first_conversion_after_each_release_is_discarded():
    trend = loop_checks.code_trend(released(codes=[12, 11, 10, 9, 9]))
    assert trend == {"code_start": 4, "code_end": 1, "falls": 1, "valid_cycles": 5}
    again = released(codes=[12, 11, 10, 9, 9])
    again[4]["rstn"] = 0
    trend = loop_checks.code_trend(again)
    assert (trend["valid_cycles"], trend["code_start"], trend["code_end"]) == (3, 4, 1)
    # without a reset row the first conversion of the run is the one discarded
    assert loop_checks.code_trend(rows(codes=[15, 12, 11, 10, 9, 9]))["code_start"] == 4
