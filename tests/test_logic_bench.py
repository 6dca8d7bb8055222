from pathlib import Path

import pytest

from nutap.benches import logic

CASES = Path(__file__).parent / "cases"


def sample(name):
    return (CASES / name).read_text()


def test_failures_are_summed_over_the_cases():
    failures, figures = logic.bench_result(sample("logic_tb_sample.log"))
    assert failures == 3
    assert figures["lock_us"] == pytest.approx(0.286)
    assert figures["relock_up_us"] == -1.0
    assert figures["latency_cycles"] == 2


def test_new_cases_are_required():
    for name in ("handover_fcw_12_4375", "handover_fcw_19_75", "early_forced", "watchdog", "cold_start",
                 "calibration_tt", "calibration_ff", "cal_fails", "rail_step", "lead_preset", "channel_change",
                 "fcw_fraction_first", "fcw_integer_first", "fcw_integer_alone"):
        text = "\n".join(line for line in sample("logic_tb_sample.log").splitlines() if f"case {name} " not in line)
        with pytest.raises(logic.BenchError):
            logic.bench_result(text)


def test_a_failed_new_case_counts():
    text = sample("logic_tb_sample.log").replace("case early_forced checks 6 failures 0",
                                                 "case early_forced checks 6 failures 2")
    text = text.replace("bench cases 22 failures 3", "bench cases 22 failures 5")
    assert logic.bench_result(text)[0] == 5


def test_missing_case_fails():
    text = "\n".join(line for line in sample("logic_tb_sample.log").splitlines() if "case latency" not in line)
    with pytest.raises(logic.BenchError):
        logic.bench_result(text)


def test_repeated_case_fails():
    text = sample("logic_tb_sample.log") + "case latency checks 3 failures 0\n"
    with pytest.raises(logic.BenchError):
        logic.bench_result(text)


def test_garbled_case_line_fails():
    text = sample("logic_tb_sample.log").replace("case latency checks 3 failures 0", "case latency checks 3 failures")
    with pytest.raises(logic.BenchError):
        logic.bench_result(text)


def test_total_that_disagrees_fails():
    text = sample("logic_tb_sample.log").replace("bench cases 22 failures 3", "bench cases 22 failures 0")
    with pytest.raises(logic.BenchError):
        logic.bench_result(text)


def test_unfinished_bench_fails():
    text = sample("logic_tb_sample.log").replace("bench cases 22 failures 3", "")
    with pytest.raises(logic.BenchError):
        logic.bench_result(text)


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_result("")


def test_unknown_outputs_are_read():
    assert logic.reset_result(sample("logic_reset_sample.log")) == 2


def test_reset_result_missing_or_garbled_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_result("unknown fine 3 cycles after release\n")
    with pytest.raises(logic.BenchError):
        logic.reset_result("reset outputs 9 unknown two\n")
    with pytest.raises(logic.BenchError):
        logic.reset_result("reset outputs 7 unknown 0\n")


def test_relock_is_the_worse_step_in_either_order():
    up_slower = logic.own_figures({"lock_us": 0.3, "relock_up_us": 0.9, "relock_down_us": 0.4})
    down_slower = logic.own_figures({"lock_us": 0.3, "relock_up_us": 0.4, "relock_down_us": 0.9})
    assert up_slower["logic.relock_us"] == 0.9
    assert down_slower["logic.relock_us"] == 0.9


def test_latency_is_printed_when_measured():
    assert logic.own_figures({"latency_cycles": 1.0})["logic.latency_cycles"] == 1.0
    assert "logic.latency_cycles" not in logic.own_figures({"latency_cycles": -1.0})


def test_unmeasured_time_is_left_out():
    figures = logic.own_figures({"lock_us": 0.3, "relock_up_us": -1.0, "relock_down_us": 1.5})
    assert "logic.relock_us" not in figures and "logic.relock_up_us" not in figures
    assert figures == {"logic.lock_us": 0.3, "logic.relock_down_us": 1.5}


def test_a_failed_calibration_case_counts():
    text = sample("logic_tb_sample.log").replace("case cal_fails checks 7 failures 0",
                                                 "case cal_fails checks 7 failures 1")
    with pytest.raises(logic.BenchError):
        logic.bench_result(text)
    text = text.replace("bench cases 22 failures 3", "bench cases 22 failures 4")
    assert logic.bench_result(text)[0] == 4


def test_old_case_count_fails():
    text = sample("logic_tb_sample.log").replace("bench cases 22 failures 3", "bench cases 12 failures 3")
    with pytest.raises(logic.BenchError):
        logic.bench_result(text)


def test_cold_start_figures_are_read():
    figures = logic.own_figures(logic.bench_result(sample("logic_tb_sample.log"))[1])
    assert figures["logic.cold_start_us"] == pytest.approx(2.902)
    assert figures["logic.band_search_us"] == pytest.approx(0.4305)
    assert figures["logic.calibration_us"] == pytest.approx(1.028)
    assert figures["logic.rail_relock_us"] == pytest.approx(2.048)
    assert figures["logic.channel_relock_us"] == pytest.approx(1.804)
    assert figures["logic.cold_start_fcw_16_us"] == pytest.approx(3.11)
    assert figures["logic.fcw_fraction_first_relock_us"] == pytest.approx(0.412)
    assert figures["logic.fcw_integer_first_relock_us"] == pytest.approx(0.396)
    assert figures["logic.fcw_integer_alone_relock_us"] == pytest.approx(1.744)
    assert figures["logic.gain_error_pct"] == pytest.approx(1.52)


def test_gain_error_is_the_worst_ratio_in_either_direction():
    low = {"gain_ratio_tt": 0.90, "gain_ratio_ff": 1.02, "cold_start_gain_ratio": 1.0}
    high = {"gain_ratio_tt": 1.02, "gain_ratio_ff": 0.90, "cold_start_gain_ratio": 1.0}
    above = {"gain_ratio_tt": 1.0, "gain_ratio_ff": 1.02, "cold_start_gain_ratio": 1.10}
    assert logic.own_figures(low)["logic.gain_error_pct"] == pytest.approx(10.0)
    assert logic.own_figures(high)["logic.gain_error_pct"] == pytest.approx(10.0)
    assert logic.own_figures(above)["logic.gain_error_pct"] == pytest.approx(10.0)


def test_gain_error_needs_every_calibration():
    figures = logic.own_figures({"gain_ratio_tt": 1.0, "gain_ratio_ff": -1.0, "cold_start_gain_ratio": 1.0})
    assert "logic.gain_error_pct" not in figures
    assert "logic.gain_error_pct" not in logic.own_figures({"gain_ratio_tt": 1.0, "gain_ratio_ff": 1.0})


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.simulate("logic_reset_tb", [], tmp_path)
