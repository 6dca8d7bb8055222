import re
import subprocess
from types import SimpleNamespace

import numpy as np

from pathlib import Path

import pytest

from nutap import spice
from nutap.benches import tau

CASES = Path(__file__).parent / "cases"

LEAVES = """.subckt tau_register VDD VSS VC SWD
Nsw0 a0 g0 VSS VSS nmos_rvt l=21n nfin=24 $ switch
Ru0 VC a0 {100k*res_scale}
.ends tau_register
.subckt tau_slicer VDD VSS VC CMP
NIs1p s1 VC VDD VDD pmos_rvt l=21n nfin=1
NIs1n s1 VC VSS VSS nmos_rvt l=21n nfin=1
.ends tau_slicer
"""

PARENT = """.subckt tau VDD VSS VC_P VC_N CMP_P CMP_N
xregp VDD VSS vc_p swd_p
+ tau_register
xregn VDD VSS vc_n swd_n tau_register
xslicep VDD VSS vc_p CMP_P tau_slicer
.ends tau
"""


def draws(text, name):
    block = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", text).group(0)
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", block)]


def test_each_instance_has_its_own_draws():
    text = tau.mismatched(LEAVES, PARENT, 3, 0.015, 0.005)
    p, n = draws(text, "tau_register_xregp_3"), draws(text, "tau_register_xregn_3")
    assert len(p) == len(n) == 1 and p != n
    assert "xregp VDD VSS vc_p swd_p tau_register_xregp_3" in text
    assert ".subckt tau_3 " in text and ".ends tau_3" in text
    assert re.search(r"Ru0 VC a0 \{100k\*res_scale\*1\.00\d+|Ru0 VC a0 \{100k\*res_scale\*0\.99\d+", text)


def test_draws_repeat_per_seed_and_vanish_at_seed_zero():
    assert tau.mismatched(LEAVES, PARENT, 2, 0.015, 0.005) == tau.mismatched(LEAVES, PARENT, 2, 0.015, 0.005)
    assert tau.mismatched(LEAVES, PARENT, 2, 0.015, 0.005) != tau.mismatched(LEAVES, PARENT, 4, 0.015, 0.005)
    nominal = tau.mismatched(LEAVES, PARENT, 0, 0.015, 0.005)
    assert all(value == 0 for value in draws(nominal, "tau_slicer_xslicep_0"))


def test_draws_have_the_corner_sigma():
    block = ".subckt tau_slicer A\n" + "N1 a b c d nmos_rvt l=21n nfin=1\n" * 2000 + ".ends tau_slicer"
    text = tau.drawn(block, "tau_slicer", "copy", np.random.default_rng(5), 0.015, 0.005)
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 2000
    assert 0.013 < np.std(values) < 0.017 and abs(np.mean(values)) < 0.002


def test_transistor_count_follows_instances():
    assert tau.transistors(LEAVES + PARENT) == 2 * 1 + 2


def test_transistor_count_needs_every_child():
    with pytest.raises(ValueError, match="tau_slicer"):
        tau.transistors(LEAVES.split(".subckt tau_slicer")[0] + PARENT)


def test_phases_cover_every_segment_at_both_ends():
    phis = tau.phases()
    assert len(phis) == 16
    assert phis[0] == pytest.approx(1 / 1024) and phis[1] == pytest.approx(127 / 1024)
    assert phis[-1] == pytest.approx(7 / 8 + 127 / 1024)
    assert sorted({int(8 * phi) for phi in phis}) == list(range(8))


def test_fref_edges_place_the_snapshot():
    period = 1 / 5.0e9
    phis = [1 / 1024, 0.5 + 127 / 1024]
    edges = tau.fref_edges(5.0e9, phis)
    falls = 0.1e-9 + period / 2 + period * np.arange(200)
    for edge, phi in zip(edges, phis):
        after = falls[falls > edge]
        snapshot = (1 - phi + 3 / 8) * period
        assert np.min(np.abs(after - edge - snapshot)) < 1e-15
    assert 3.9e-9 < edges[1] - edges[0] < 4.1e-9


def test_bit_source_changes_on_its_schedule():
    text = tau.bit_source("nr0", [0, 1, 1, 0], [1e-9, 2e-9, 3e-9], 0.7)
    points = [float(value) for value in re.search(r"pwl\((.*)\)", text).group(1).split()]
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs == [(0.0, 0.0), (1e-9, 0.0), (1.02e-9, 0.7), (3e-9, 0.7), (3.02e-9, 0.0)]
    assert "rnr0 nr0_source nr0 200" in text


def trace(times, early, late):
    t = np.linspace(0, 10e-9, 1001)
    return {"t": t, "early": np.interp(t, times, early), "late": np.interp(t, times, late)}


def test_flags_read_before_each_capture_edge():
    edges = trace([0, 2e-9, 2.02e-9, 6e-9, 6.02e-9, 10e-9], [0, 0, 0.7, 0.7, 0, 0], [0.7, 0.7, 0, 0, 0, 0])
    fref = [1e-9, 4e-9, 8e-9]
    assert tau.flags(edges, fref, 0.7) == [(True, False), (False, False)]
    swapped = trace([0, 2e-9, 2.02e-9, 6e-9, 6.02e-9, 10e-9], [0.7, 0.7, 0, 0, 0, 0], [0, 0, 0.7, 0.7, 0, 0])
    assert tau.flags(swapped, fref, 0.7) == [(False, True), (False, False)]


def test_flags_between_levels_fail_or_count_as_set():
    edges = trace([0, 10e-9], [0.35, 0.35], [0, 0])
    with pytest.raises(spice.SimulationError):
        tau.flags(edges, [1e-9, 4e-9], 0.7)
    assert tau.flags(edges, [1e-9, 4e-9], 0.7, strict=False) == [(True, False)]


def test_read_search_takes_the_final_base():
    fref = [1e-9, 5e-9, 9e-9]
    base, readings = tau.read_search(CASES / "tau_search_done.txt", fref, 0.7)
    assert base == 37
    assert readings == "L-"


def test_read_search_unfinished_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not finished"):
        tau.read_search(CASES / "tau_search_running.txt", [1e-9, 5e-9, 9e-9], 0.7)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(spice.SimulationError):
        tau.read_search(short, [1e-9, 5e-9, 9e-9], 0.7)
    with pytest.raises(spice.SimulationError):
        tau.read_search(tmp_path / "missing.txt", [1e-9], 0.7)


def test_sweep_deck_launches_codes_on_the_hand_over_schedule():
    corner = SimpleNamespace(vdd=0.7, header="h.sp", netlist="n.sp")
    phis = [1 / 1024, 0.5 + 127 / 1024]
    text, fref, encoded = tau.sweep_deck(corner, 5.0e9, 0, phis, "", 20)
    assert encoded[1].nr == 4 and encoded[0].nr == 0
    # the feed-forward takes the top six bits of phi: 39 at phi = 0.624
    assert [code.lead for code in encoded] == [20, 20 + (tau.LEAD_SLOPE * 39) // 64]
    nr2 = [float(value) for value in re.search(r"vnr2 nr2_source 0 pwl\((.*)\)", text).group(1).split()]
    # NR of the second cycle reaches the pins after the first FREF edge, during the first cycle
    assert nr2[2] == pytest.approx(fref[0] + tau.CODE_DELAY)
    seldly = re.search(r"vseldly seldly_source 0 pwl\((.*)\)", text).group(1).split()
    assert len(seldly) == 2
    assert "xload vdd 0 cmp_p cmp_n start stop tdc_input" in text
    assert tau.stepping(fref[-1] + 0.2e-9)[0] in text
    assert "reltol=1e-05" in tau.sweep_deck(corner, 5.0e9, 0, phis, "", 20, 0.1)[0]


WRAPPER_TB = """`timescale 1ns / 1ps
module tau_lead_tb;
    logic rst_n = 1'b1;
    logic fref = 1'b0;
    logic done = 1'b0;
    logic early = 1'b0;
    logic late = 1'b0;
    logic [12:0] outputs;

    tau_lead wrapper (.inputs({rst_n, fref, done, early, late}), .outputs(outputs));

    // a TAU that is early above LEAD 23 and late below LEAD 18; each cycle's flags follow the LEAD
    // launched at its own FREF edge and hold until the next one
    always @(posedge fref) begin
        #1;
        early <= outputs[5:0] > 6'd23;
        late <= outputs[5:0] < 6'd18;
        done <= 1'b1;
    end

    initial begin
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        repeat (40) begin
            #2 fref = 1'b1;
            #2 fref = 1'b0;
        end
        $display("result %0d %0d %0d", outputs[12], outputs[11:6], outputs[5:0]);
        $finish;
    end
endmodule
"""


def test_lead_wrapper_finds_the_window(tmp_path):
    (tmp_path / "tb.sv").write_text(WRAPPER_TB)
    root = Path(tau.__file__).resolve().parents[2]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.sv", str(root / "benches" / "tau_lead.sv"),
                               str(root / "rtl" / "lead_search.sv"), str(root / "rtl" / "lead_servo.sv")],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    words = [line.split() for line in ran.stdout.splitlines() if line.startswith("result")]
    assert words, ran.stdout + ran.stderr
    finished, base, lead = (int(value) for value in words[0][1:])
    assert finished == 1
    assert 18 <= base <= 23 and lead == base


def test_leaf_text_needs_every_leaf_and_the_tdc_input(tmp_path):
    blocks = "".join(f".subckt {leaf} A B\nN1 A B VSS VSS nmos_rvt l=21n nfin=1\n.ends {leaf}\n" for leaf in tau.LEAVES)
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(blocks + ".subckt tdc_input VDD VSS CMP_P CMP_N START STOP\n.ends tdc_input\n")
    text = tau.leaf_text(netlist)
    assert all(f".subckt {leaf} " in text for leaf in tau.LEAVES) and "tdc_input" not in text
    netlist.write_text(blocks)
    with pytest.raises(spice.SimulationError, match="tdc_input"):
        tau.leaf_text(netlist)
    netlist.write_text(blocks.replace("tau_fsm", "tau_other"))
    with pytest.raises(spice.SimulationError, match="tau_fsm"):
        tau.leaf_text(netlist)


def test_transient_fails_on_a_stopped_run_without_a_rerun(monkeypatch):
    decks = []

    def run(deck, folder, name, minutes=30):
        decks.append(deck)
        raise spice.SimulationError(f"{name}: ngspice exit 1: doAnalyses: TRAN:  Timestep too small; see {name}.log")
    monkeypatch.setattr(tau.spice, "run", run)
    with pytest.raises(spice.SimulationError, match="too small"):
        tau.transient("deck", "folder", "tau_5g_seed1")
    assert decks == ["deck"]


def test_tolerance_scale_from_the_environment():
    assert tau.tolerance_scale({}) == 1.0
    assert tau.tolerance_scale({tau.SCALE_VARIABLE: "0.1"}) == pytest.approx(0.1)
    for text in ("", "tenth", "0", "-0.1", "2", "nan"):
        with pytest.raises(ValueError):
            tau.tolerance_scale({tau.SCALE_VARIABLE: text})


def test_stepping_scales_every_tolerance_and_frees_the_step():
    options, tran = tau.stepping(20e-9)
    values = dict(re.findall(r"(\w+)=(\S+)", options))
    assert float(values["reltol"]) == pytest.approx(1e-4) and float(values["vntol"]) == pytest.approx(1e-7)
    tenth = dict(re.findall(r"(\w+)=(\S+)", tau.stepping(20e-9, 0.1)[0]))
    for name in tau.TOLERANCES:
        assert float(tenth[name]) == pytest.approx(float(values[name]) / 10)
    assert tenth["method"] == values["method"]
    words = tran.split()
    assert float(words[2]) == pytest.approx(20e-9) and float(words[4]) == pytest.approx(tau.MAX_STEP)
    assert tau.MAX_STEP >= 10e-12 and words[-1] == "uic"


def test_analysis_seconds_from_the_log():
    log = "No. of Data Rows : 5065\nTotal analysis time (seconds) = 412.5\n\nTransient timepoints = 40817\n"
    assert tau.analysis_seconds(log) == pytest.approx(412.5)
    with pytest.raises(spice.SimulationError):
        tau.analysis_seconds("No. of Data Rows : 5065\nTransient timepoints = 40817\n")
    with pytest.raises(spice.SimulationError):
        tau.analysis_seconds("Total analysis time (seconds) = \n")


def test_search_stops_after_the_base_has_settled():
    corner = SimpleNamespace(vdd=0.7, header="h.sp", netlist="n.sp")
    text, fref = tau.search_deck(corner, 5.0e9, "", "/lib/tau_lead.so")
    assert len(fref) == tau.SEARCH_CYCLES
    assert "afinished out_finished finished_late finished_delay" in text
    assert re.search(r"d_buffer\(rise_delay=100p", text)
    bridge = re.search(r"(?m)^asearch_out \[(\S+) (\S+) .*\] \[(\S+) (\S+) ", text).groups()
    assert bridge == ("finished_late", "out_base5", "finished", "base5")
    assert "stop when v(finished) > 0.35" in text and "rusage time tranpoints" in text
    assert tau.stepping(fref[-1] + 0.2e-9)[1] in text


def test_marks_name_each_cycle():
    assert tau.marks([(True, False), (False, True), (False, False), (True, True)]) == "EL-E"
    assert tau.marks([]) == ""


def test_gathered_keeps_every_run_and_its_error():
    from concurrent.futures import Future
    futures = {key: Future() for key in ("seed1", "seed2", "seed3")}
    futures["seed1"].set_result(1.5)
    futures["seed2"].set_exception(ValueError("the cycle of the FREF edge at 1e-08 s has no CMP_P edge"))
    futures["seed3"].set_result(2.5)
    results, failures = tau.gathered(futures)
    assert results == {"seed1": 1.5, "seed3": 2.5}
    assert list(failures) == ["seed2"] and "CMP_P" in str(failures["seed2"])
    other = {"seed1": Future()}
    other["seed1"].set_exception(KeyError("base"))
    with pytest.raises(KeyError):
        tau.gathered(other)


def stub_bench(monkeypatch, tmp_path, errors, read=None, failing=()):
    """main() with the searches and sweeps replaced: errors maps (frequency, seed) to each point's error."""
    corner = SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path, netlist=tmp_path / "netlist.sp",
                             params={"mismatch_seeds": 2.0, "vt_sigma": 0.015, "res_sigma": 0.005})
    monkeypatch.setattr(tau.corners, "from_env", lambda: corner)
    monkeypatch.setattr(tau, "leaf_text", lambda netlist: LEAVES)
    monkeypatch.setattr(tau, "lead_library", lambda folder: tmp_path / "tau_lead.so")
    monkeypatch.setattr(tau, "ROOT", tmp_path)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "tau.sp").write_text(PARENT)
    monkeypatch.setattr(tau, "search", lambda corner, frequency, leaves, library, scale: (30, "L-"))
    phis = tau.phases()

    def simulate(corner, frequency, seed, leaves, base, scale):
        if (frequency, seed) in failing:
            raise spice.SimulationError(f"seed {seed}: no CMP_N edge")
        cycles = [tau.tau_error.Cycle(phi, 1 / frequency, 0.0, 0.0, error)
                  for phi, error in zip(phis, errors[(frequency, seed)])]
        flags = (read or {}).get((frequency, seed), [(False, False)] * len(phis))
        return cycles, 1.5e-9, flags
    monkeypatch.setattr(tau, "simulate", simulate)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def bench_errors():
    flat = [0.0] * 16
    return {(3.0e9, 0): [0.5] + [0.0] * 15, (5.0e9, 1): [1.0, -0.6] + [0.4] * 14, (5.0e9, 2): flat}


def test_bench_takes_the_worst_seed_and_point(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, bench_errors())
    tau.main()
    figures = printed(capsys.readouterr().out)
    # seed 1: mean 0.375, so -0.975 at the second point; offsets 0.03125, 0.375 and 0
    assert figures["error_pct"] == pytest.approx(0.975)
    assert figures["offset_pct"] == pytest.approx(0.375)
    assert figures["offset_5g_seed1_pct"] == pytest.approx(0.375)
    assert figures["offset_3g_seed0_pct"] == pytest.approx(0.03125)
    assert figures["segment0_error_pct"] == pytest.approx(0.975)
    assert figures["segment1_error_pct"] == pytest.approx(0.03125)
    assert figures["devices"] == 4 and figures["flagged_cycles"] == 0 and "cpu_s" in figures
    assert figures["tolerance_scale"] == 1


def test_bench_passes_the_tolerance_scale_to_every_run(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, bench_errors())
    scales = []
    searched, simulated = tau.search, tau.simulate
    monkeypatch.setattr(tau, "search", lambda *args: scales.append(args[-1]) or searched(*args))
    monkeypatch.setattr(tau, "simulate", lambda *args: scales.append(args[-1]) or simulated(*args))
    monkeypatch.setenv(tau.SCALE_VARIABLE, "0.1")
    tau.main()
    assert scales == [0.1] * 5 and printed(capsys.readouterr().out)["tolerance_scale"] == pytest.approx(0.1)


def test_bench_worst_seed_in_the_other_order(monkeypatch, tmp_path, capsys):
    errors = bench_errors()
    errors[(5.0e9, 1)], errors[(5.0e9, 2)] = errors[(5.0e9, 2)], errors[(5.0e9, 1)]
    stub_bench(monkeypatch, tmp_path, errors)
    tau.main()
    figures = printed(capsys.readouterr().out)
    assert figures["error_pct"] == pytest.approx(0.975) and figures["offset_5g_seed2_pct"] == pytest.approx(0.375)


def test_a_flagged_point_fails_the_bench_and_is_kept(monkeypatch, tmp_path, capsys):
    # the worst point of seed 1 went EARLY; it stays in the figure
    read = {(5.0e9, 1): [(False, False), (True, False)] + [(False, False)] * 14}
    stub_bench(monkeypatch, tmp_path, bench_errors(), read)
    with pytest.raises(spice.SimulationError, match="1 sweep cycles"):
        tau.main()
    figures = printed(capsys.readouterr().out)
    assert figures["flagged_cycles"] == 1 and figures["error_pct"] == pytest.approx(0.975)


def test_a_failed_sweep_fails_the_bench(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, bench_errors(), failing=[(5.0e9, 1)])
    with pytest.raises(spice.SimulationError, match="1 of"):
        tau.main()
    figures = printed(capsys.readouterr().out)
    assert "error_pct" not in figures and "offset_5g_seed2_pct" in figures and "cpu_s" in figures
