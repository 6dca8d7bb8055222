import json
import shutil
from pathlib import Path

import pytest

from nutap import wires2x
from nutap.wires2x import TableError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def limits():
    return wires2x.load_limits(ROOT / "signoff" / "nutap.limits.toml")


@pytest.fixture
def out(tmp_path):
    return Path(shutil.copytree(CASES / "wires2x", tmp_path / "wires2x"))


def by_row(lines):
    return {(line["row"], line["corner"]): line for line in lines}


def test_known_table(out, limits):
    lines, records = wires2x.table(out, ["dco", "model"], ["tt"], limits)
    rows = by_row(lines)
    assert [line["row"] for line in lines] == ["band_low", "band_high", "band_overlap", "frac_spur", "jitter",
                                               "jitter_stretch", "bandwidth", "peaking", "cold_lock", "relock"]
    low, high = rows["band_low", "tt"], rows["band_high", "tt"]
    assert low["limit"] == "at most 3" and low["unit"] == "GHz"
    assert (low["1x"], low["2x"]) == (2.5, 2.8)
    assert low["1x_margin"] == pytest.approx((0.5, 100 * 0.5 / 3))
    assert low["2x_margin"] == pytest.approx((0.2, 100 * 0.2 / 3))
    assert high["1x_margin"] == pytest.approx((0.63, 12.6))
    assert high["2x_margin"] == pytest.approx((-0.1, -2.0))
    assert rows["frac_spur", "tt"]["1x_margin"] == pytest.approx((15, 50))
    assert rows["bandwidth", "tt"]["1x_margin"] == pytest.approx((0.5, 5))
    assert rows["bandwidth", "tt"]["2x_margin"] == pytest.approx((0.3, 5))
    assert rows["jitter_stretch", "tt"]["stretch"]
    assert all(not record["crashed"] for record in records.values())


def test_missing_figure_keeps_the_bench_reason(out, limits):
    lines, _ = wires2x.table(out, ["dco", "model"], ["tt"], limits)
    spur = by_row(lines)["frac_spur", "tt"]
    assert spur["2x"] is None and "2x_margin" not in spur
    assert spur["2x_reason"] == ("spur: the spur needs the TAU error table; "
                                 "tau: 14 of 16 TAU cycles went EARLY or LATE or gave no output")
    text = wires2x.markdown(lines)
    assert "| frac_spur | tt | at most -30 | dBc | -45 | missing [1] | +15 (+50.0%) |  |" in text
    assert "1. frac_spur at tt 2x: spur: the spur needs the TAU error table; tau: 14 of 16" in text


def test_missing_figure_falls_back_to_signoff_line(out, limits):
    (out / "tt_2x" / "model" / "spec" / "model" / "tt_wire_cap_3e-16" / "command.log").write_text("bw_mhz = 6.3\n")
    lines, _ = wires2x.table(out, ["dco", "model"], ["tt"], limits)
    assert by_row(lines)["frac_spur", "tt"]["2x_reason"] == "no line 'spur_dbc = number' was printed"


def test_margin_sign_for_max_and_min_rows():
    high = {"name": "band_high", "min": 5.0}
    low = {"name": "band_low", "max": 3.0}
    assert wires2x.margin(high, 5.5) == pytest.approx((0.5, 10))
    assert wires2x.margin(high, 4.5) == pytest.approx((-0.5, -10))
    assert wires2x.margin(low, 2.4) == pytest.approx((0.6, 20))
    assert wires2x.margin(low, 3.6) == pytest.approx((-0.6, -20))
    window = {"name": "bandwidth", "min": 6, "max": 10}
    assert wires2x.margin(window, 11) == pytest.approx((-1, -10))
    assert wires2x.margin(window, 5.7) == pytest.approx((-0.3, -5))


def test_worst_of_several_values_in_both_orders():
    low = {"name": "band_low", "max": 3.0}
    high = {"name": "band_high", "min": 5.0}
    assert wires2x.worst(low, [2.1, 2.9]) == wires2x.worst(low, [2.9, 2.1]) == 2.9
    assert wires2x.worst(high, [5.2, 6.0]) == wires2x.worst(high, [6.0, 5.2]) == 5.2


def test_garbled_values_fail(out, limits):
    with pytest.raises(TableError, match="not a number"):
        wires2x.read_values(CASES / "wires2x" / "values_garbled.csv")
    shutil.copy(CASES / "wires2x" / "values_garbled.csv", out / "tt_2x" / "dco" / "spec" / "values.csv")
    with pytest.raises(TableError, match="5.6x"):
        wires2x.table(out, ["dco", "model"], ["tt"], limits)


def test_values_without_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("band_low;tt;2.5\n")
    with pytest.raises(TableError, match="columns"):
        wires2x.read_values(path)


def test_run_without_record_is_missing_and_fails(out, capsys):
    (out / "tt_2x" / "dco.json").unlink()
    assert wires2x.main(["table", str(out), "--benches", "dco model", "--corners", "tt"]) == 1
    captured = capsys.readouterr()
    assert "| band_high | tt | at least 5 | GHz | 5.63 | not run | +0.63 (+12.6%) |  |" in captured.out
    assert "dco at tt 2x: not run" in captured.err


def test_run_that_did_not_see_doubled_wires_fails(out, limits):
    header = out / "tt_2x" / "dco" / "spec" / "dco" / "tt_wire_cap_3e-16" / "header.spice"
    header.write_text(header.read_text().replace(".param wire_cap=3e-16", ".param wire_cap=1.5e-16"))
    with pytest.raises(TableError, match="header gives wire_cap"):
        wires2x.table(out, ["dco", "model"], ["tt"], limits)


def test_runs_from_two_trees_fail(out, limits):
    path = out / "tt_2x" / "model.json"
    record = json.loads(path.read_text())
    record["tree"] = "fedcba9876543210"
    path.write_text(json.dumps(record))
    with pytest.raises(TableError, match="2 trees"):
        wires2x.table(out, ["dco", "model"], ["tt"], limits)


def test_crash_fails_the_target_and_a_missed_row_does_not(out, capsys):
    assert wires2x.main(["table", str(out), "--benches", "dco model", "--corners", "tt"]) == 0
    assert "| band_high | tt | at least 5 | GHz | 5.63 | 4.9 | +0.63 (+12.6%) | -0.1 (-2.0%) |" in capsys.readouterr().out
    log = out / "tt_2x" / "model.log"
    log.write_text("row bandwidth, not measured: 1 of 1 runs gave no value: at tt wire_cap=3e-16, the command of bench "
                   "model exited with 1: model bench failed: no TDC LSB; see x\n")
    assert wires2x.main(["table", str(out), "--benches", "dco model", "--corners", "tt"]) == 1
    assert "model at tt 2x: failed to run (bench exit 1)" in capsys.readouterr().err


def test_two_times_wire_command(limits, tmp_path):
    line = wires2x.command(limits, "dco", "ss", "2x", tmp_path)
    assert line[:6] == ["signoff", "sim", "signoff/nutap.toml", "dco", "--corner", "ss"]
    assert line[-2:] == ["--at", "wire_cap=3e-16"]
    assert "--at" not in wires2x.command(limits, "dco", "ss", "1x", tmp_path)
    assert wires2x.command(limits, "tau", "ff", "1x", tmp_path)[2] == "benches/sweeps.toml"


def test_run_that_left_no_values_is_a_crash(out, capsys):
    shutil.rmtree(out / "tt_2x" / "dco")
    (out / "tt_2x" / "dco.log").write_text("signoff: cannot read signoff/nutap.toml\n")
    assert wires2x.main(["table", str(out), "--benches", "dco model", "--corners", "tt"]) == 1
    captured = capsys.readouterr()
    assert "| band_low | tt | at most 3 | GHz | 2.5 | missing [1] |" in captured.out
    assert "dco at tt 2x: failed to run (signoff exit 0, no values)" in captured.err


def test_reasons_of_two_cases_are_both_kept():
    log = ("model: not measured, relock of fcw12_up: lock was not asserted after the start\n"
           "model: not measured, relock of fcw20_up: no step\n")
    _, own = wires2x.missing_reasons("", log)
    reason = wires2x.own_reason({"name": "relock", "figure": "model.relock_us"}, own)
    assert reason == "relock of fcw12_up: lock was not asserted after the start; relock of fcw20_up: no step"
