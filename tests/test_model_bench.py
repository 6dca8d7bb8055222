import math
import re
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from nutap import model_blocks, tau_error
from nutap.benches import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the dco at tt as dco_tune reads it at 4.0 GHz
OSCILLATOR = {"band": 51, "fine": 516, "freq_hz": 4.0007e9, "fine_lsb_hz": 640.3e3, "fine_period_s": 4.0005e-14,
              "band_period_s": 9.004e-12}


def test_oscillator_centred_on_the_channel():
    fitted = model.oscillator_at(OSCILLATOR, 12.0, True)
    assert fitted["base"] * (1 + fitted["pitch"]) ** fitted["band"] == pytest.approx(3.0e9, rel=1e-12)
    assert fitted["lsb"] == pytest.approx(4.0005e-14 * 3.0e9)
    assert fitted["pitch"] == pytest.approx(9.004e-12 * 3.0e9)
    assert fitted["band"] < OSCILLATOR["band"]


def test_oscillator_keeps_the_measured_layout():
    fitted = model.oscillator_at(OSCILLATOR, 16 + 3 / 1024, False)
    centre = fitted["base"] * (1 + fitted["pitch"]) ** OSCILLATOR["band"]
    assert centre * (1 + fitted["lsb"] * (OSCILLATOR["fine"] - 512)) == pytest.approx(4.0007e9, rel=1e-4)


def test_oscillator_band_stays_inside_the_range():
    fitted = model.oscillator_at(dict(OSCILLATOR, band=62), 20.0, True)
    assert fitted["band"] == 62
    assert fitted["base"] * (1 + fitted["pitch"]) ** 62 == pytest.approx(5.0e9, rel=1e-12)
    with pytest.raises(model.BenchError):
        model.oscillator_at(dict(OSCILLATOR, band=63), 20.0, False)


@pytest.mark.parametrize("fcw", [12.0, 13.0, 16.75, 18.0, 20.0])
def test_oscillator_bands_fall_by_the_period_steps(fcw):
    fitted = model.oscillator_at(OSCILLATOR, fcw, False)
    # the period at (band, FINE) from the measured point, a band step and a FINE step at a time
    period = (1 / OSCILLATOR["freq_hz"] - (fitted["band"] - OSCILLATOR["band"]) * OSCILLATOR["band_period_s"]
              - (512 + fitted["fine_offset"] - OSCILLATOR["fine"]) * OSCILLATOR["fine_period_s"])
    assert period == pytest.approx(1 / (fcw * model.REFERENCE_HZ), rel=1e-12)
    assert abs(fitted["fine_offset"]) <= OSCILLATOR["band_period_s"] / OSCILLATOR["fine_period_s"] / 2 + 1e-9
    at_mid = fitted["base"] * (1 + fitted["pitch"]) ** fitted["band"]
    # the model's FINE LSB is the period step times the frequency at mid-code
    assert at_mid / (1 - fitted["lsb"] * fitted["fine_offset"]) == pytest.approx(fcw * model.REFERENCE_HZ, rel=1e-9)


def test_oscillator_bands_order_with_the_channel():
    bands = [model.oscillator_at(OSCILLATOR, fcw, False)["band"] for fcw in (12.0, 16.0, 20.0)]
    assert bands[0] < bands[1] < bands[2]
    # 3.0 GHz lies 83.3 ps of period from 4.0 GHz, about nine band steps
    assert bands[1] - bands[0] == pytest.approx((1 / 3.0e9 - 1 / 4.0e9) / 9.004e-12, abs=0.5)


def test_oscillator_past_the_top_band_carries_on_fine():
    fitted = model.oscillator_at(dict(OSCILLATOR, band=62), 17.5, False)
    assert fitted["band"] == 63
    # the channel lies above the top band's mid-code by more than half a band step, so FINE must rise
    assert fitted["fine_offset"] > OSCILLATOR["band_period_s"] / OSCILLATOR["fine_period_s"] / 2


def test_events_read_times_and_calibration():
    times, calibrations = model.events(
        "event channel release 0.016000\nevent fcw20_up step 2.844394\n"
        "calibration channel status 5379 scale 4539 alpha 2542 rho 580 band 51 fine 516\n")
    assert times == {("channel", "release"): 0.016, ("fcw20_up", "step"): 2.844394}
    assert calibrations["channel"]["alpha"] == 2542 and calibrations["channel"]["rho"] == 580


@pytest.mark.parametrize("text", ["event channel release soon\n", "calibration channel status 1 scale 2\n"])
def test_events_reject_a_garbled_line(text):
    with pytest.raises(model.BenchError):
        model.events(text)


def test_calibration_misses_need_both_status_bits():
    # status 0x1503: finished and in use; 0x1505: finished out of window; 0x0001: finished, too few reads
    calibrations = {name: {"status": 0x1503} for name in model.CASES}
    assert model.calibration_misses(calibrations) == []
    calibrations["fcw12_up"] = {"status": 0x1505}
    calibrations["channel"] = {"status": 0x0001}
    assert model.calibration_misses(calibrations) == ["channel", "fcw12_up"]
    del calibrations["fcw20_down"]
    assert model.calibration_misses(calibrations) == ["channel", "fcw12_up", "fcw20_down"]


def parameter_defaults(path, names):
    text = path.read_text()
    found = {}
    for name in names:
        match = re.search(rf"parameter\s+(?:int\s+unsigned|integer)\s+{name}\s*=\s*(\d+)", text)
        if match:
            found[name] = int(match.group(1))
    return found


def test_model_runs_the_logic_reset_values():
    names = ("ALPHA", "RHO", "CAL_STEP", "CAL_EXPECT")
    reset = parameter_defaults(ROOT / "rtl" / "regs.sv", names)
    assert set(reset) == set(names)
    for path in (ROOT / "rtl" / "nutap_logic.sv", ROOT / "model" / "loop.sv"):
        assert parameter_defaults(path, names) == reset, path.name
    bench = (ROOT / "model" / "model_bench.sv").read_text()
    assert not any(f".{name}(" in bench for name in names)
    assert not any(name in model.bench_parameters(OSCILLATOR, 21.5, None)[1] for name in names)


def test_phase_record_must_be_whole_and_locked(tmp_path):
    path = tmp_path / "phase.txt"
    np.savetxt(path, np.column_stack((np.zeros(model.RECORD_CYCLES), np.ones(model.RECORD_CYCLES))))
    assert model.phase_record(path).shape == (model.RECORD_CYCLES,)
    np.savetxt(path, np.column_stack((np.zeros(100), np.ones(100))))
    with pytest.raises(model.BenchError):
        model.phase_record(path)
    flags = np.ones(model.RECORD_CYCLES)
    flags[7] = 0
    np.savetxt(path, np.column_stack((np.zeros(model.RECORD_CYCLES), flags)))
    with pytest.raises(model.BenchError):
        model.phase_record(path)


def test_transfer_scales_with_the_calibrated_gains():
    calibration = {"alpha": 2294, "rho": 524}
    # 1.6e-4 of f a FINE code and a 20.48 ps TDC LSB give a loop gain of 0.25, the logic's design value
    bandwidth, peak, gain = model.transfer(calibration, 1.6e-4, 20.48)
    assert gain == pytest.approx(0.25)
    assert bandwidth == pytest.approx(8.0e6, rel=0.03)
    assert peak < 1.0
    doubled, _, _ = model.transfer(calibration, 3.2e-4, 20.48)
    assert doubled > 1.5 * bandwidth


def quantized(dt, lsb, offset):
    return np.clip(np.floor((dt + offset) / lsb) + 8, 0, 15).astype(int)


@pytest.mark.parametrize("lsb", [18.0, 21.6, 25.0])
def test_tdc_lsb_of_an_ideal_quantizer(lsb):
    dt = model_blocks.TDC_SWEEP_PS
    assert model_blocks.lsb_fit(dt, quantized(dt, lsb, 3.0)) == pytest.approx(lsb, rel=0.03)


@pytest.mark.parametrize("codes", [lambda dt: 15 - quantized(dt, 21.6, 0.0), lambda dt: np.full(dt.size, 15),
                                   lambda dt: quantized(dt, 21.6, 0.0)[:-1]])
def test_tdc_lsb_rejects_a_bad_sweep(codes):
    dt = model_blocks.TDC_SWEEP_PS
    with pytest.raises(ValueError):
        model_blocks.lsb_fit(dt, codes(dt))


def test_error_table_is_sorted_and_centred(tmp_path):
    cycles = [tau_error.Cycle(phi, 250e-12, 0.0, 0.0, error) for phi, error in ((0.5, 1.0), (0.125, 3.0), (0.9, 2.0))]
    table = model_blocks.error_table(cycles)
    assert [phi for phi, _ in table] == [0.125, 0.5, 0.9]
    assert [error for _, error in table] == pytest.approx([1.0, -1.0, 0.0])
    path = model_blocks.write_table(table, tmp_path / "table.txt")
    assert path.read_text().split("\n")[:2] == ["3", "0.125000000 1.000000"]


def test_error_table_rejects_a_bad_run():
    with pytest.raises(ValueError):
        model_blocks.error_table([])
    with pytest.raises(ValueError):
        model_blocks.error_table([tau_error.Cycle(0.1, 250e-12, 0.0, 0.0, math.nan)])


def run_tau_table(folder, table_file, phis):
    """The tau model's interpolation of table_file at each phi, read through a small top in Icarus."""
    top = folder / "table_top.sv"
    probes = "\n".join(f'    $display("table %.6f", tau.table_at({phi}));' for phi in phis)
    top.write_text("`timescale 1ps/1fs\nmodule table_top;\n  logic [14:0] t;\n  logic range, done, early, late;\n"
                   f'  nutap_tau_model #(.ERROR_FILE("{table_file}")) tau (.rstn(1\'b0), .ckv(1\'b0), .fref(1\'b0),'
                   " .nr(3'd0), .nc(8'd0), .seldly(1'b0), .lead(6'd0), .t(t), .range(range), .done(done),"
                   " .early(early), .late(late));\n  initial begin\n    #1;\n" + probes + "\n    $finish;\n  end\n"
                   "endmodule\n")
    image = folder / "table_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "table_top", "-o", str(image), str(top), str(ROOT / "model" / "tau.sv")],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)


def test_tau_model_interpolates_the_table(tmp_path):
    run = run_tau_table(tmp_path, CASES / "model_tau_table.txt", (0.1, 0.25, 0.5, 0.95, 0.02))
    assert run.returncode == 0
    values = [float(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("table ")]
    # points (0.1, 1.0), (0.5, -1.0), (0.9, 0.5); the last segment wraps from 0.9 to 1.1
    assert values == pytest.approx([1.0, 0.25, -1.0, 0.625, 0.8], abs=1e-6)


def test_tau_model_stops_on_a_garbled_table(tmp_path):
    table = tmp_path / "garbled.txt"
    table.write_text("3\n0.1 1.0\n0.05 2.0\n0.9 0.5\n")
    run = run_tau_table(tmp_path, table, (0.2,))
    assert run.returncode != 0 or "table " not in run.stdout


def test_error_table_takes_out_the_encoder_share():
    cycles = [tau_error.Cycle(phi, 250e-12, 0.0, 0.0, error) for phi, error in ((0.1, 0.4), (0.6, 0.3))]
    table = model_blocks.error_table(cycles, [0.099, 0.6])
    assert [error for _, error in table] == pytest.approx([-0.0, 0.0], abs=1e-9)
    with pytest.raises(ValueError):
        model_blocks.error_table(cycles, [0.1])


def test_realized_phi_of_the_encoder():
    low, high = model_blocks.realized([1 / 1024, 127 / 1024])
    assert low == pytest.approx(1 / 1024, abs=2e-5)
    assert high == pytest.approx(127 / 1024 - 0.001487, abs=2e-5)


def test_cycle_jitter_of_a_white_phase_noise():
    # L(f) = -90 dBc/Hz at 1 MHz from a 4 GHz ring
    white = 10 ** (-90 / 10) * 1e6 ** 2
    assert model.cycle_jitter(white, 4e9) == pytest.approx(math.sqrt(1e3 / 4e9 ** 3))
    assert model.cycle_jitter(4 * white, 4e9) == pytest.approx(2 * model.cycle_jitter(white, 4e9))
    with pytest.raises(ValueError):
        model.cycle_jitter(0.0)


def sweep_edges(outputs, late=()):
    """Edges of a TAU sweep at 4 GHz with FREF every 4 ns; outputs holds (CMP_P, CMP_N) after FREF in ps,
    or None for a cycle without output."""
    period = 250e-12
    fref = np.arange(len(outputs) + 1) * 4e-9 + 1e-9
    t = np.linspace(0, fref[-1] + 1e-9, 20001)
    late_level = np.zeros_like(t)
    for index in late:
        late_level[(t > fref[index] + 2e-9) & (t < fref[index + 1] + 0.1e-9)] = 0.7
    cmp_p = [start + p * 1e-12 for start, item in zip(fref, outputs) if item for p in item[:1]]
    cmp_n = [start + n * 1e-12 for start, item in zip(fref, outputs) if item for n in item[1:]]
    return {"t": t, "ckv_fall": np.arange(0.1e-9, fref[-1] + 1e-9, period), "fref": fref, "cmp_p": np.array(cmp_p),
            "cmp_n": np.array(cmp_n), "done": np.array([]), "early": np.zeros_like(t), "late": late_level}


def test_sweep_drops_cycles_without_output_or_flagged():
    # every FREF edge sits 0.4 T before a CKV fall, which is the snapshot of phi = 11/8 - 0.4
    phis = [0.975] * 4
    edges = sweep_edges([(2000, 2010), None, (2000, 2020), (2000, 2030)], late=(3,))
    kept, dropped = model_blocks.sweep_cycles(edges, phis, 0.7)
    assert dropped == [1, 3]
    assert len(kept) == 2
    assert kept[1].output - kept[0].output == pytest.approx(10e-12)


def test_sweep_with_a_missing_fref_edge_fails():
    edges = sweep_edges([(2000, 2010), (2000, 2020)])
    with pytest.raises(model_blocks.BlockError):
        model_blocks.sweep_cycles(edges, [0.975] * 3, 0.7)


def stub_blocks(monkeypatch, failing=()):
    calls = []

    def block(name, value):
        def run(*args):
            calls.append(name)
            if name in failing:
                raise model_blocks.BlockError(f"{name} failed")
            return value
        return run

    monkeypatch.setattr(model_blocks, "oscillator", block("dco", OSCILLATOR))
    monkeypatch.setattr(model_blocks, "tdc_lsb", block("tdc", (21.7, [], [])))
    monkeypatch.setattr(model_blocks, "tau_table", block("tau", ([], 0.0, [])))
    monkeypatch.setattr(model_blocks, "tau_phase", block("phase", []))
    return calls


def test_blocks_in_turn_run_every_block(monkeypatch, tmp_path):
    calls = stub_blocks(monkeypatch)
    results, errors = model.blocks(types.SimpleNamespace(folder=tmp_path), workers=1)
    assert calls == ["dco", "tdc", "phase", "tau"]
    assert set(results) == {"dco", "tdc", "phase", "tau"} and not errors


def test_blocks_in_turn_skip_the_tau_after_a_failed_dco(monkeypatch, tmp_path):
    calls = stub_blocks(monkeypatch, failing=("dco",))
    results, errors = model.blocks(types.SimpleNamespace(folder=tmp_path), workers=1)
    assert calls == ["dco", "tdc", "phase"]
    assert set(errors) == {"dco"} and set(results) == {"tdc", "phase"}


def test_blocks_in_two_threads_keep_a_tau_failure_apart(monkeypatch, tmp_path):
    calls = stub_blocks(monkeypatch, failing=("tau",))
    results, errors = model.blocks(types.SimpleNamespace(folder=tmp_path), workers=2)
    assert sorted(calls) == ["dco", "phase", "tau", "tdc"]
    assert set(errors) == {"tau"} and set(results) == {"dco", "tdc", "phase"}


@pytest.mark.parametrize("text", ["0", "two"])
def test_blocks_reject_a_bad_worker_count(monkeypatch, tmp_path, text):
    stub_blocks(monkeypatch)
    monkeypatch.setenv("NUTAP_WORKERS", text)
    with pytest.raises((model.BenchError, ValueError)):
        model.blocks(types.SimpleNamespace(folder=tmp_path))


def test_deck_devices_count_each_block_written(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y\nNp y a vdd vdd pmos_rvt l=21n nfin=1\nNn y a 0 0 nmos_rvt l=21n nfin=1\n.ends\n")
    deck = tmp_path / "run" / "tau" / "tau_4g" / "tau_4g.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("tau sweep\nx1 a b inv\nx2 b c inv\nNload c c 0 0 nmos_rvt l=21n nfin=1\n.end\n")
    assert model.deck_devices(tmp_path / "run", netlist) == {"tau": 5}
    deck.write_text("tau sweep\nx1 a b buffer\n.end\n")
    with pytest.raises(ValueError):
        model.deck_devices(tmp_path / "run", netlist)
