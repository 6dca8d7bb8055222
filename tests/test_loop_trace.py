from pathlib import Path

import pytest

from nutap import loop_trace

CASES = Path(__file__).parent / "cases"


def test_locked_trace():
    figures = loop_trace.lock_figures(loop_trace.read(CASES / "loop_trace_locked.csv"))
    assert figures["locked"] == 1 and figures["lock_cycle"] == 44 and figures["cycles"] == 56
    assert figures["state"]["cycle"] == 51
    assert (figures["state"]["fine"], figures["state"]["integrator"]) == (507, 32465)


def test_range_inside_the_held_cycles_is_not_lock():
    figures = loop_trace.lock_figures(loop_trace.read(CASES / "loop_trace_range_late.csv"))
    assert figures["locked"] == 0 and figures["lock_cycle"] is None
    assert figures["state"]["cycle"] == 56


def test_lock_dropped_inside_eight_cycles_is_not_lock():
    rows = loop_trace.read(CASES / "loop_trace_locked.csv")
    rows[49]["locked"] = 0
    assert rows[49]["cycle"] == 50
    assert loop_trace.lock_figures(rows)["locked"] == 0


def test_invalid_cycle_breaks_the_held_run():
    rows = loop_trace.read(CASES / "loop_trace_locked.csv")
    rows[47]["valid"] = 0
    assert loop_trace.lock_figures(rows)["lock_cycle"] == 49


def test_fewer_held_cycles_asked_lock_earlier():
    rows = loop_trace.read(CASES / "loop_trace_locked.csv")
    assert loop_trace.lock_figures(rows, held=4)["state"]["cycle"] == 47
    assert loop_trace.lock_figures(rows, held=13)["state"]["cycle"] == 56
    assert loop_trace.lock_figures(rows, held=14)["locked"] == 0


@pytest.mark.parametrize("name", ["loop_trace_garbled.csv", "loop_trace_short_row.csv", "loop_trace_skipped.csv",
                                  "loop_trace_old_columns.csv"])
def test_bad_trace_fails(name):
    with pytest.raises(ValueError):
        loop_trace.read(CASES / name)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        loop_trace.read(tmp_path / "logic_trace.csv")


def test_empty_trace_fails(tmp_path):
    path = tmp_path / "logic_trace.csv"
    path.write_text((CASES / "loop_trace_locked.csv").read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        loop_trace.read(path)


def test_trace_started_again_keeps_the_last_run():
    rows = loop_trace.read(CASES / "loop_trace_reloaded.csv")
    assert len(rows) == 56 and rows[0]["cycle"] == 1 and rows[0]["d"] == 8


def test_lead_base_read_from_its_column():
    row = loop_trace.read(CASES / "loop_trace_locked.csv")[5]
    assert loop_trace.lead_base(row) == 27
    assert loop_trace.lead_base({"lead": 31}) == 31
    assert loop_trace.lead_base({"lead": 31, "lead_base": 29}) == 29
