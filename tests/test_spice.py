import pytest

from nutap import corner, spice


def test_measures_reads_values():
    log = "tp                  =  5.709332e-12 targ=  2.070933e-11\nfreq = 4.0e9\n"
    assert spice.measures(log, ["tp", "freq"]) == {"tp": pytest.approx(5.709332e-12), "freq": 4.0e9}


def test_failed_measure_raises():
    log = "tp = 1e-12\nError: measure  freq  (TRIG) : Failed!\n"
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["freq"])


def test_missing_measure_raises():
    with pytest.raises(spice.SimulationError):
        spice.measures("tp = 1e-12\n", ["freq"])


def test_nan_measure_raises():
    with pytest.raises(spice.SimulationError):
        spice.measures("freq = nan\n", ["freq"])


def test_aborted_run_raises(tmp_path):
    deck = "aborted run\nv1 a 0 1\nr1 a 0 {undefined_value}\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "bad")


def test_good_run_returns_its_values(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "good")
    assert spice.measures(log, ["v(b)"])["v(b)"] == pytest.approx(0.75)


def test_corner_needs_signoff_variables():
    with pytest.raises(RuntimeError):
        corner.from_env({"SIGNOFF_CORNER": "tt"})


def test_emit_prints_the_figure_without_its_bench(capsys):
    spice.emit("dco.f_low_ghz", 2.5)
    assert capsys.readouterr().out == "f_low_ghz = 2.5\n"


def test_emit_refuses_a_non_finite_value():
    with pytest.raises(spice.SimulationError):
        spice.emit("loop.power_mw", float("nan"))
