from pathlib import Path

import pytest

from nutap import loop_trace

CASES = Path(__file__).parent / "cases"


def test_locked_trace():
    figures = loop_trace.lock_figures(loop_trace.read(CASES / "loop_trace_locked.csv"))
    assert figures == {"locked": 1, "lock_cycle": 80, "cycles": 100}


def test_range_in_the_last_cycles_is_not_lock():
    figures = loop_trace.lock_figures(loop_trace.read(CASES / "loop_trace_range_late.csv"))
    assert figures["locked"] == 0


def test_lock_dropped_at_the_end_is_not_lock():
    rows = loop_trace.read(CASES / "loop_trace_locked.csv")
    rows[-1]["locked"] = 0
    assert loop_trace.lock_figures(rows)["locked"] == 0


def test_garbled_trace_fails():
    with pytest.raises(ValueError):
        loop_trace.read(CASES / "loop_trace_garbled.csv")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        loop_trace.read(tmp_path / "logic_trace.csv")


def test_short_trace_fails():
    rows = loop_trace.read(CASES / "loop_trace_locked.csv")[:10]
    with pytest.raises(ValueError):
        loop_trace.lock_figures(rows)


def test_trace_started_again_keeps_the_last_run():
    rows = loop_trace.read(CASES / "loop_trace_reloaded.csv")
    assert len(rows) == 100 and rows[0]["cycle"] == 0
