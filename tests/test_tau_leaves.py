import math
from pathlib import Path

import numpy as np
import pytest

from nutap import tau_leaves

VDD = 0.7
TAU8 = 1.6e-9
PERIOD = 250e-12


def ramp(t, edges, start):
    """A 0-to-VDD logic waveform with 20 ps ramps; edges are (time, level) pairs."""
    value = np.full(t.shape, start * VDD)
    level = start
    for when, new in edges:
        step = np.clip((t - when) / 20e-12 + 0.5, 0, 1)
        value = value + (new - level) * VDD * step
        level = new
    return value


def register_table(bend=0.0, swap=False, units_error=None):
    """Synthetic register run: NR pulse at a rate NR/8 (1 + bend (8 - NR)) against RT = 8, then a readout at RT = 8."""
    t = np.arange(0, 6e-9, 1e-12)
    first, ends, readout = 0.5e-9, 0.5e-9 + PERIOD + 50e-12, 1.4e-9
    columns = {"v(swd_p0)": ramp(t, [(first, 0), (ends, 1), (readout, 0)], 1),
               "v(swd_n0)": ramp(t, [(first + PERIOD, 0), (ends, 1), (readout, 0)], 1)}

    def discharge(rate, start, stop):
        inside = np.clip(t, start, stop) - start
        return rate * inside
    for units in range(9):
        rate = units / (8 * TAU8) * (1 + bend * (8 - units))
        for side, start in (("p", first), ("n", first + PERIOD)):
            level = discharge(rate, start, ends) + discharge(1 / TAU8, readout, t[-1])
            columns[f"v(vc{side}{units})"] = VDD * np.exp(-level)
    if swap:
        for units in range(9):
            columns[f"v(vcp{units})"], columns[f"v(vcn{units})"] = columns[f"v(vcn{units})"], columns[f"v(vcp{units})"]
    for units in tau_leaves.SINGLES:
        error = (units_error or {}).get(units, 0.0)
        rate = units / (8 * TAU8) / (1 + error)
        columns[f"v(vct{units})"] = VDD * np.exp(-discharge(rate, first, t[-1]))
    probes = ["v(swd_p0)", "v(swd_n0)"] + [f"v(vc{side}{units})" for units in range(9) for side in "pn"]
    probes += [f"v(vct{units})" for units in tau_leaves.SINGLES]
    table = np.column_stack([array for name in probes for array in (t, columns[name])])
    return table, {"first": first, "readout": readout, "probes": probes}


def test_bow_of_a_pure_nr_8_minus_nr_term():
    errors = [0.01 * units * (8 - units) + 0.3 * units for units in range(9)]
    assert tau_leaves.bow(errors) == pytest.approx(0.16, abs=1e-12)
    assert tau_leaves.bow([-value for value in errors]) == pytest.approx(0.16, abs=1e-12)


def test_bow_rejects_a_short_or_garbled_sweep():
    with pytest.raises(ValueError):
        tau_leaves.bow([0.0] * 8)
    with pytest.raises(ValueError):
        tau_leaves.bow([0.0] * 8 + [math.nan])


def test_headroom_known_value():
    expected = TAU8 * math.log(2) / (11 / 8 * 340e-12 + 26 / 8 * 98e-12)
    assert tau_leaves.headroom(TAU8, ratio=0.5) == pytest.approx(expected, rel=1e-12)
    assert tau_leaves.headroom(2 * TAU8, ratio=0.5) == pytest.approx(2 * expected, rel=1e-12)
    lower = tau_leaves.headroom(TAU8, excess=20e-12, ratio=0.5)
    assert lower == pytest.approx(TAU8 * math.log(2) / (11 / 8 * 340e-12 + 26 / 8 * 118e-12), rel=1e-12)
    assert tau_leaves.headroom(TAU8, ratio=0.4) > tau_leaves.headroom(TAU8, ratio=0.5)


def test_headroom_rejects_nonsense():
    for arguments in ({"tau8": 0.0}, {"tau8": TAU8, "ratio": 1.0}, {"tau8": TAU8, "excess": -1e-12}):
        with pytest.raises(ValueError):
            tau_leaves.headroom(**arguments)


def test_selection_by_unit_count():
    assert tau_leaves.selection(0) == [False] * 4
    assert tau_leaves.selection(3) == [True, True, False, False]
    assert tau_leaves.selection(4) == [False, False, True, False]
    assert tau_leaves.selection(8) == [True] * 4
    with pytest.raises(ValueError):
        tau_leaves.selection(9)


def test_register_figures_on_an_ideal_register():
    table, timing = register_table()
    figures = tau_leaves.register_figures(table, VDD, timing)
    assert figures["tau8_ns"] == pytest.approx(1.6, rel=1e-4)
    assert figures["tau1_ns"] == pytest.approx(12.8, rel=1e-4)
    assert figures["ratio_3_8"] == pytest.approx(8 / 3, rel=1e-4)
    assert figures["pulse_difference_ps"] == pytest.approx(250, abs=0.01)
    assert figures["pulse_gain_pct"] == pytest.approx(0, abs=0.01)
    assert figures["excess_ps"] == pytest.approx(0, abs=0.2)
    for key in ("static_residue_pct", "held_residue_pct", "residue_pct"):
        assert figures[key] < 0.002


def test_register_figures_find_a_known_bow_and_its_sign():
    table, timing = register_table(bend=0.001)
    figures = tau_leaves.register_figures(table, VDD, timing)
    # weight (NR/8)(1 + 0.001 (8 - NR)) against RT = 8: 0.2% of T at NR = 4
    assert figures["held_pct"][4] == pytest.approx(0.2, abs=0.002)
    assert figures["errors_pct"][4] == pytest.approx(0.2, abs=0.005)
    assert figures["held_residue_pct"] == pytest.approx(0.2, abs=0.002)
    swapped, _ = register_table(bend=0.001, swap=True)
    with pytest.raises(ValueError):
        tau_leaves.register_figures(swapped, VDD, timing)


def test_register_figures_find_a_static_error():
    table, timing = register_table(units_error={3: 0.002})
    figures = tau_leaves.register_figures(table, VDD, timing)
    assert figures["static_pct"][3] == pytest.approx(0.2, abs=0.01)
    assert figures["static_pct"][5] == pytest.approx(0.0, abs=0.01)


def test_register_figures_reject_a_missing_probe():
    table, timing = register_table()
    with pytest.raises(ValueError):
        tau_leaves.register_figures(table[:, :-2], VDD, timing)


def slicer_table(offsets_ps, cycles=4, extra_rise=False, early=False, fall=30e-12):
    """AZ pulses and, per seed, P and N CMP rising at known times; P fires offsets_ps * 8 later than N, and
    CMP falls fall after the next AZ pulse's middle."""
    t = np.arange(0, cycles * 3e-9, 1e-12)
    starts = [0.1e-9 + index * 3e-9 for index in range(cycles)]
    az = ramp(t, [edge for start in starts for edge in ((start, 1), (start + 0.2e-9, 0))], 0)
    columns, probes = [t, az, t, az], ["v(az)", "v(pren)"]
    for seed, offset in enumerate(offsets_ps, start=1):
        for side in "pn":
            fire = [start + (0.1e-9 if early and index == cycles - 1 and side == "p" else 2e-9)
                    + (offset * 8e-12 if side == "p" else 0.0) for index, start in enumerate(starts)]
            edges = []
            for start, when in zip(starts, fire):
                edges += [(when, 1), (start + 3e-9 + fall, 0)]
            if extra_rise and side == "n":
                edges.insert(1, (fire[0] + 0.2e-9, 0))
                edges.insert(2, (fire[0] + 0.4e-9, 1))
            cmp = ramp(t, sorted(edges), 0)
            vc = VDD * np.exp(-(t % 3e-9) / 5e-9)
            columns += [t, vc, t, cmp]
            probes += [f"v(vc{side}{seed})", f"v(cmp{side}{seed})"]
    return np.column_stack(columns), {"starts": starts, "probes": probes, "seeds": list(range(1, len(offsets_ps) + 1))}


def test_slicer_offset_known_values_and_sign():
    table, timing = slicer_table([1.5, -3.0])
    result = tau_leaves.slicer_figures(table, VDD, timing)
    assert result[1]["offset_ps"] == pytest.approx(1.5, abs=0.01)
    assert result[2]["offset_ps"] == pytest.approx(-3.0, abs=0.01)
    assert result[1]["spread_ps"] < 0.01


def test_slicer_rejects_a_second_firing_and_an_early_one():
    table, timing = slicer_table([1.0], extra_rise=True)
    with pytest.raises(ValueError):
        tau_leaves.slicer_figures(table, VDD, timing, skip=0)
    table, timing = slicer_table([1.0], early=True)
    with pytest.raises(ValueError):
        tau_leaves.slicer_figures(table, VDD, timing)


def test_slicer_takes_a_cmp_fall_with_the_next_az_edge_and_rejects_an_earlier_one():
    table, timing = slicer_table([1.0], fall=-5e-12)
    assert tau_leaves.slicer_figures(table, VDD, timing)[1]["offset_ps"] == pytest.approx(1.0, abs=0.01)
    table, timing = slicer_table([1.0], fall=-0.3e-9)
    with pytest.raises(ValueError):
        tau_leaves.slicer_figures(table, VDD, timing)


def test_slicer_rejects_a_missing_az_pulse():
    table, timing = slicer_table([1.0])
    timing["starts"] = timing["starts"] + [timing["starts"][-1] + 3e-9]
    with pytest.raises(ValueError):
        tau_leaves.slicer_figures(table, VDD, timing)


def test_slicer_rejects_a_precharge_still_on_at_the_pre_discharge():
    table, timing = slicer_table([1.0])
    t = table[:, 0]
    timing["pren"] = ["v(pren)"]
    timing["predischarge"] = [start + 0.5e-9 for start in timing["starts"]]
    released = ramp(t, [edge for start in timing["starts"] for edge in ((start, 0), (start + 0.4e-9, 1))], 1)
    table[:, 3] = released
    tau_leaves.slicer_figures(table, VDD, timing)
    table[:, 3] = ramp(t, [edge for start in timing["starts"] for edge in ((start, 0), (start + 0.6e-9, 1))], 1)
    with pytest.raises(ValueError):
        tau_leaves.slicer_figures(table, VDD, timing)


def test_reset_chain_keeps_the_release_and_drops_the_hold(tmp_path):
    (tmp_path / "tau_fsm.sp").write_text("""\
.subckt tau_fsm VDD VSS DONE AMP RST PREN
* reset: pulled down by DONE and AMP
Nys1 ys DONE ys_1 VSS nmos_rvt l=21n nfin=4
Nys2 ys_1 AMP VSS VSS nmos_rvt l=21n nfin=4
Rys VDD ys {65k*res_scale}
Nrsp RST ys VDD VDD pmos_rvt l=21n nfin=64 $ load
Nrsn RST ys VSS VSS nmos_rvt l=21n nfin=64

* precharge
Npp PREN ys VDD VDD pmos_rvt l=21n nfin=8
Npn PREN ys VSS VSS nmos_rvt l=21n nfin=4

* start: not copied
Ngo GO PREN VSS VSS nmos_rvt l=21n nfin=1
.ends tau_fsm
""")
    chain = tau_leaves.reset_chain(tmp_path)
    assert chain.startswith(".subckt reset_chain VDD VSS HOLD RST PREN")
    for name in ("Rys", "Nrsp", "Nrsn", "Npp", "Npn", "Nhold", "Cw_ys", "Cw_RST", "Cw_PREN"):
        assert f"\n{name} " in chain
    for name in ("Nys1", "Nys2", "Ngo"):
        assert f"\n{name} " not in chain
    (tmp_path / "tau_fsm.sp").write_text(".subckt tau_fsm VDD VSS\n* start: only\n.ends tau_fsm\n")
    with pytest.raises(ValueError):
        tau_leaves.reset_chain(tmp_path)


def test_transistor_count_expands_subcircuits():
    deck = """title
.subckt inner A B
Na A B 0 0 nmos_rvt l=21n nfin=1
Nb A B 0 0 pmos_rvt l=21n nfin=1
.ends inner
.subckt outer A
x1 A b inner
x2 A c inner
Nc A c 0 0 nmos_rvt l=21n nfin=2
.ends outer
x9 n outer
xd n m drive first=1 fins=2
.subckt drive A Y first=1 fins=2
Np A Y 0 0 pmos_rvt l=21n nfin={fins}
.ends drive
Ntop n 0 0 0 nmos_rvt l=21n nfin=1
"""
    assert tau_leaves.transistors(deck) == 7
    with pytest.raises(ValueError):
        tau_leaves.transistors("title\nx1 a b missing\n")


def release_table(fires, outputs_ps, early=(), late=(), held_flag=0.0, single=None):
    """Seven FREF edges 4 ns apart, RSTN rising 0.4 ns after the second; in cycle k CMP_P rises fires[k] after
    FREF and CMP_N outputs_ps[k] later (None: no firing); EARLY and LATE set over the cycles listed."""
    t = np.arange(0, 27.6e-9, 2e-12)
    fref = [3.4e-9 + 4e-9 * index for index in range(7)]
    release = fref[1] + 0.4e-9
    columns = {"v(fref)": ramp(t, [edge for start in fref for edge in ((start, 1), (start + 2e-9, 0))], 0),
               "v(rstn)": ramp(t, [(release, 1)], 0)}
    cmp = {"p": [], "n": []}
    for index, (fire, output) in enumerate(zip(fires, outputs_ps)):
        if fire is None:
            continue
        start = fref[index]
        cmp["p"] += [(start + fire, 1), (start + 3e-9, 0)]
        if single != index:
            cmp["n"] += [(start + fire + output * 1e-12, 1), (start + 3e-9, 0)]
    columns["v(xtau.amp)"] = ramp(t, sorted([edge for index, fire in enumerate(fires) if fire is not None
                                            for edge in ((fref[index] + 0.85e-9, 1), (fref[index] + 3e-9, 0))]), 0)
    columns["v(cmp_p)"] = ramp(t, cmp["p"], 0)
    columns["v(cmp_n)"] = ramp(t, cmp["n"], 0)
    for name, chosen in (("early", early), ("late", late)):
        edges = [(fref[index] + 1.5e-9, 1) for index in chosen] + [(fref[index + 1] + 0.5e-9, 0) for index in chosen]
        columns[f"v({name})"] = np.maximum(ramp(t, sorted(edges), 0), held_flag * VDD * (t < release))
    probes = [f"v({net})" for net in tau_leaves.RELEASE_NETS] + [f"v(xtau.{net})" for net in tau_leaves.RELEASE_INSIDE]
    table = np.column_stack([array for name in probes for array in (t, columns.get(name, np.zeros_like(t)))])
    return table, {"fref": fref, "release": release, "probes": probes}


def test_release_figures_of_a_first_cycle_early_and_off():
    fires = [None, None, 0.9e-9, 1.05e-9, 1.06e-9, 1.04e-9]
    table, timing = release_table(fires, [None, None, -10.0, -40.0, -36.0, -38.0], early=[2])
    figures = tau_leaves.release_figures(table, VDD, timing)
    assert figures["first_cycle"] == 2
    assert figures["first_shift_ps"] == pytest.approx(-122.0, abs=1.0)
    assert figures["output_shift_ps"] == pytest.approx(28.0, abs=1.0)
    assert figures["steady_spread_ps"] == pytest.approx(4.0, abs=1.0)
    assert [cycle["early"] for cycle in figures["cycles"]] == [False, False, True, False, False, False]
    assert not any(cycle["late"] for cycle in figures["cycles"])
    assert figures["held_early_v"] < 0.01 and figures["held_late_v"] < 0.01
    assert figures["cycles"][2]["after_amp_ns"] == pytest.approx(0.04, abs=0.002)
    assert figures["cycles"][3]["after_amp_ns"] == pytest.approx(0.16, abs=0.002)


def test_release_sweep_reports_cycles_without_a_firing():
    fires = [None, None, 1.0e-9, None, 1.1e-9, 1.0e-9]
    table, timing = release_table(fires, [None, None, -40.0, None, -30.0, -40.0], late=[3])
    timing["leads"] = [20, 20, 20, 30, 40, 50]
    figures = tau_leaves.release_figures(table, VDD, timing, compare=False)
    assert [cycle["lead"] for cycle in figures["cycles"]] == [20, 20, 20, 30, 40, 50]
    assert figures["cycles"][3]["output_ps"] is None and figures["cycles"][3]["late"]
    assert figures["cycles"][4]["output_ps"] == pytest.approx(-30.0, abs=0.5)
    assert "first_shift_ps" not in figures
    with pytest.raises(ValueError):
        tau_leaves.release_figures(table, VDD, timing)


def test_release_figures_sign_of_a_late_first_cycle_and_held_flags():
    fires = [None, None, 1.25e-9, 1.05e-9, 1.05e-9, 1.05e-9]
    table, timing = release_table(fires, [None, None, -60.0, -40.0, -40.0, -40.0], late=[2], held_flag=1.0)
    figures = tau_leaves.release_figures(table, VDD, timing)
    assert figures["first_shift_ps"] == pytest.approx(180.0, abs=1.0)
    assert figures["output_shift_ps"] == pytest.approx(-20.0, abs=1.0)
    assert figures["cycles"][2]["late"] and not figures["cycles"][3]["late"]
    assert figures["held_early_v"] == pytest.approx(VDD, abs=0.01)


def test_release_sweep_reports_a_lone_firing():
    fires = [None, None, 1.0e-9, 1.2e-9, 1.0e-9, 1.0e-9]
    table, timing = release_table(fires, [None, None, -40.0, -40.0, -40.0, -40.0], single=3)
    figures = tau_leaves.release_figures(table, VDD, timing, compare=False)
    assert figures["cycles"][3]["first_ns"] == pytest.approx(1.2, abs=0.002)
    assert figures["cycles"][3]["output_ps"] is None


def test_release_figures_tie_late_to_the_loss_of_the_next_cycle():
    fires = [None, None, 1.0e-9, 1.6e-9, None, 1.2e-9]
    outputs = [None, None, -40.0, -30.0, None, -40.0]
    table, timing = release_table(fires, outputs, late=[3], early=[5])
    timing["leads"] = [50, 50, 50, 40, 30, 20]
    t, fref, probes = table[:, 0], timing["fref"], timing["probes"]
    table[:, 2 * probes.index("v(xtau.rst)") + 1] = ramp(t, [(fref[2] + 1.2e-9, 1), (fref[2] + 1.7e-9, 0),
                                                             (fref[3] + 1.8e-9, 1), (fref[3] + 2.15e-9, 0)], 0)
    table[:, 2 * probes.index("v(xtau.pulse_f)") + 1] = ramp(t, [(fref[2] + 0.3e-9, 1), (fref[2] + 0.33e-9, 0),
                                                                 (fref[2] + 2.3e-9, 1), (fref[2] + 2.33e-9, 0)], 0)
    table[:, 2 * probes.index("v(xtau.armed)") + 1] = ramp(t, [(fref[2] + 2.0e-9, 1), (fref[2] + 2.1e-9, 0),
                                                               (fref[2] + 3.75e-9, 1), (fref[3] + 0.2e-9, 0)], 0)
    figures = tau_leaves.release_figures(table, VDD, timing, compare=False)
    cycles = figures["cycles"]
    assert [cycle["costs_next"] for cycle in cycles] == [None, None, False, True, None, None]
    assert figures["late_mismatch"] == []
    assert figures["latest_free_ns"] == pytest.approx(0.96, abs=0.002)
    assert cycles[2]["reset_ns"] == pytest.approx(0.5, abs=0.005)
    assert cycles[3]["reset_ns"] == pytest.approx(0.35, abs=0.005)
    assert [cycles[2]["pulses_f"], cycles[3]["pulses_f"]] == [2, 0]
    assert cycles[3]["hold_ps"] == pytest.approx(500.0, abs=2.0)
    assert cycles[2]["hold_ps"] == pytest.approx(1500.0, abs=2.0)
    assert figures["lead_window"] == (50, 50)
    assert cycles[2]["slack_ps"] == pytest.approx(250.0, abs=2.0) and cycles[3]["slack_ps"] is None

    # LATE on the cycle that keeps the next one and not on the one that costs it
    table, timing = release_table(fires, outputs, late=[2])
    assert tau_leaves.release_figures(table, VDD, timing, compare=False)["late_mismatch"] == [2, 3]


def test_release_figures_reject_a_lone_firing_a_missing_cycle_and_a_short_table():
    fires = [None, None, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9]
    outputs = [None, None, -40.0, -40.0, -40.0, -40.0]
    table, timing = release_table(fires, outputs, single=3)
    with pytest.raises(ValueError):
        tau_leaves.release_figures(table, VDD, timing)
    table, timing = release_table(fires[:4] + [None, 1.0e-9], outputs)
    with pytest.raises(ValueError):
        tau_leaves.release_figures(table, VDD, timing)
    table, timing = release_table(fires, outputs)
    with pytest.raises(ValueError):
        tau_leaves.release_figures(table[: table.shape[0] // 2], VDD, timing)
    with pytest.raises(ValueError):
        tau_leaves.release_figures(table[:, :-2], VDD, timing)


def sweep_edges(errors, early=(), late=(), swap=False, period=PERIOD):
    """Pin edges of a nominal sweep with FREF placed for each phi, so that the ideal output is zero, and an
    output of 8 error % of T in each cycle; early and late list the cycles whose flag is set at the capture."""
    phis = [segment / 8 + 1 / 1024 for segment in range(len(errors))]
    falls = 0.1e-9 + period / 2 + period * np.arange(200)
    fref = []
    for index, phi in enumerate(phis + [phis[-1]]):
        edge = falls[20 + 16 * index]
        fref.append(edge - (11 / 8 - phi) * period)
    t = np.arange(0.0, fref[-1] + 0.3e-9, 1e-12)
    cmp_p, cmp_n = [], []
    for index, error in enumerate(errors):
        first = fref[index] + 1.2e-9
        cmp_p.append(first)
        cmp_n.append(first + 8 * error / 100 * period)
    if swap:
        cmp_p, cmp_n = cmp_n, cmp_p
    flag = {"early": np.zeros_like(t), "late": np.zeros_like(t)}
    for name, cycles in (("early", early), ("late", late)):
        for index in cycles:
            inside = (t > fref[index] + 1.5e-9) & (t < fref[index + 1] + 50e-12)
            flag[name][inside] = VDD
    edges = {"t": t, "ckv_fall": falls, "fref": np.array(fref), "cmp_p": np.array(cmp_p), "cmp_n": np.array(cmp_n),
             "done": np.array(cmp_p) + 0.3e-9, **flag}
    return edges, phis


def test_sweep_figures_known_errors_mean_and_sign():
    errors = [0.5, -0.3, 0.1, 0.9]
    edges, phis = sweep_edges(errors)
    figures = tau_leaves.sweep_figures(edges, phis, VDD)
    mean = np.mean(errors)
    assert figures["marks"] == "----" and figures["dropped"] == []
    assert figures["offset_pct"] == pytest.approx(mean, abs=1e-3)
    assert figures["errors_pct"] == pytest.approx([value - mean for value in errors], abs=1e-3)
    assert figures["error_pct"] == pytest.approx(0.9 - mean, abs=1e-3)
    swapped = tau_leaves.sweep_figures(*sweep_edges(errors, swap=True)[:1], phis, VDD)
    assert swapped["offset_pct"] == pytest.approx(-mean, abs=1e-3)
    assert swapped["error_pct"] == pytest.approx(0.9 - mean, abs=1e-3)


def test_sweep_figures_worst_in_either_order():
    for errors in ([0.0, 2.0, -1.0], [-1.0, 2.0, 0.0], [2.0, -1.0, 0.0]):
        figures = tau_leaves.sweep_figures(*sweep_edges(errors), VDD)
        assert figures["error_pct"] == pytest.approx(2.0 - 1 / 3, abs=1e-3)


def test_sweep_figures_drop_flagged_cycles():
    edges, phis = sweep_edges([0.4, 5.0, -0.4, 7.0], early=[1], late=[3])
    figures = tau_leaves.sweep_figures(edges, phis, VDD)
    assert figures["marks"] == "-E-L"
    assert figures["dropped"] == [1, 3]
    assert figures["error_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["offset_pct"] == pytest.approx(0.0, abs=1e-3)


def test_sweep_figures_with_no_converted_cycle_give_no_error():
    edges, phis = sweep_edges([0.1, 0.2], late=[0, 1])
    figures = tau_leaves.sweep_figures(edges, phis, VDD)
    assert figures["error_pct"] is None and figures["dropped"] == [0, 1]


def test_sweep_figures_reject_a_missing_fref_edge():
    edges, phis = sweep_edges([0.1, 0.2, 0.3])
    edges["fref"] = edges["fref"][:-1]
    with pytest.raises(ValueError):
        tau_leaves.sweep_figures(edges, phis, VDD)


def test_segment_leads_known_values():
    phis = [1 / 1024, 127 / 1024, 1 / 8 + 1 / 1024, 7 / 8 + 127 / 1024]
    assert tau_leaves.segment_leads(phis, 30, -16, 0) == [30, 28, 28, 14]
    assert tau_leaves.segment_leads(phis, 30, -16, 8) == [30, 35, 28, 21]
    assert tau_leaves.segment_leads(phis, 30, 16, -8) == [30, 24, 32, 38]


def test_segment_leads_clamp_and_reject_a_phase_out_of_range():
    assert tau_leaves.segment_leads([1 / 1024, 0.99], 60, 16, 8) == [60, 63]
    assert tau_leaves.segment_leads([0.99], 2, -16, 0) == [0]
    with pytest.raises(ValueError):
        tau_leaves.segment_leads([1.0], 30, -16, 0)


def pair_table(results_pct, period=200e-12, readout_units=8, early=None, missing=None):
    """CMP_P rising 1 ns after each copy's readout (or amplify start) and CMP_N the copy's result later, the
    result given in % of the period at RT = 8 and stretched by the gain at RT = 1."""
    t = np.arange(0, 12e-9, 1e-12)
    copies = {f"{spacing}{units}": tau_leaves.pair_plan(period, spacing, units, readout_units)
              for spacing in tau_leaves.SPACINGS for units in tau_leaves.PAIR_UNITS}
    gain = 1 if readout_units == 8 else tau_leaves.GAIN
    columns, probes = [t, ramp(t, [(0.35e-9, 0)], 1)], ["v(az)"]
    for name, plan in copies.items():
        fire = plan["amplify"] + 1e-9
        for side, when in (("p", fire), ("n", fire + gain * results_pct[name] / 100 * period)):
            if (name, side) == early:
                when = plan["amplify"] - 0.2e-9
            edges = [] if (name, side) == missing else [(when, 1)]
            columns += [t, 0.4 * VDD * np.exp(-(t - when) / 5e-9), t, ramp(t, edges, 0)]
            probes += [f"v(vc{side}{name})", f"v(cmp{side}{name})"]
    return np.column_stack(columns), {"period": period, "readout_units": readout_units, "copies": copies,
                                      "probes": probes, "az_fall": 0.35e-9}


def read_pair(case):
    table, timing = case
    return tau_leaves.pair_figures(table, VDD, timing)


PAIR_RESULTS = {"tau3": 96.0, "tau4": 75.0, "wide3": 95.0, "wide4": 82.5}


def test_pair_plan_widths_and_spacing():
    period = 200e-12
    plan = tau_leaves.pair_plan(period, "tau", 4)
    falls = {side: [when for when, level in plan["swd"][side] if level == 0] for side in "pn"}
    rises = {side: [when for when, level in plan["swd"][side] if level == 1] for side in "pn"}
    assert np.allclose(np.array(falls["n"][:3]) - np.array(falls["p"][:3]), [period, period, -period])
    assert np.allclose(rises["p"], rises["n"])
    assert rises["p"][0] - max(falls["p"][0], falls["n"][0]) == pytest.approx(65e-12)
    assert plan["starts"][1] - plan["starts"][0] == pytest.approx(2 * period)
    wide = tau_leaves.pair_plan(period, "wide", 3)
    assert wide["starts"][2] - wide["starts"][1] == pytest.approx(1.5e-9)
    # SEL2 off for pair 2 (RT = 3), on for pair 3 at NR = 4, on again for the readout
    assert [level for _, level in plan["selects"][2]] == [0, 1, 1]
    with pytest.raises(ValueError):
        tau_leaves.pair_plan(period, "tight", 3)
    with pytest.raises(ValueError):
        tau_leaves.pair_plan(period, "tau", 3, readout_units=2)


def test_pair_figures_known_difference_and_sign():
    table, timing = pair_table(PAIR_RESULTS)
    figures = tau_leaves.pair_figures(table, VDD, timing)
    assert figures["result_tau3_pct"] == pytest.approx(96.0, abs=0.01)
    assert figures["difference_tau_pct"] == pytest.approx(21.0, abs=0.01)
    assert figures["error_tau_pct"] == pytest.approx(8.5, abs=0.01)
    assert figures["error_wide_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["level_error_tau_pct"] == pytest.approx(8.5, abs=0.01)
    swapped = {"tau3": 75.0, "tau4": 96.0, "wide3": 82.5, "wide4": 95.0}
    figures = read_pair(pair_table(swapped))
    assert figures["error_tau_pct"] == pytest.approx(-33.5, abs=0.01)


def test_pair_figures_at_rt_1_refer_to_rt_8():
    figures = read_pair(pair_table(PAIR_RESULTS, readout_units=1))
    assert figures["difference_tau_pct"] == pytest.approx(21.0, abs=0.01)
    assert figures["difference_wide_pct"] == pytest.approx(12.5, abs=0.01)


def test_pair_figures_reject_a_missing_or_early_firing_and_a_missing_probe():
    with pytest.raises(ValueError):
        read_pair(pair_table(PAIR_RESULTS, missing=("wide4", "n")))
    with pytest.raises(ValueError):
        read_pair(pair_table(PAIR_RESULTS, early=("tau3", "p")))
    table, timing = pair_table(PAIR_RESULTS)
    with pytest.raises(ValueError):
        tau_leaves.pair_figures(table[:, :-2], VDD, timing)


def test_spice_values_and_garbled_ones():
    scales = {"res_scale": 1.2, "cap_scale": 0.8}
    assert tau_leaves.spice_value("125k", scales) == pytest.approx(125e3)
    assert tau_leaves.spice_value("{15.625k*res_scale}", scales) == pytest.approx(18.75e3)
    assert tau_leaves.spice_value("{0.3f*cap_scale}", scales) == pytest.approx(0.24e-15)
    assert tau_leaves.spice_value("1meg", scales) == pytest.approx(1e6)
    for text in ("{12k*vt_scale}", "abc", "{}"):
        with pytest.raises(ValueError):
            tau_leaves.spice_value(text, scales)


def test_vc_resistors_bank_capacitors_and_unit_resistance():
    netlist = (Path(__file__).parent / "cases/tau_register_units.sp").read_text()
    found = tau_leaves.vc_resistors(netlist, {"res_scale": 2.0, "cap_scale": 1.0})
    assert [(name, node) for name, node, _ in found] == [("Ru0", "a0"), ("Ru1", "a1"), ("Ru2", "a1"), ("Rlc", "lc")]
    assert found[0][2] == pytest.approx(31.25e3)
    assert tau_leaves.unit_resistance(netlist) == pytest.approx(15.625e3)
    values = tau_leaves.bank_capacitors(netlist)
    assert values[1] == pytest.approx(0.5e-15) and values[7] == pytest.approx(120e-15) and values[0] == 0.0
    with pytest.raises(ValueError):
        tau_leaves.vc_resistors(netlist.replace("tau_register", "tau_other"), {"res_scale": 1.0})


def charge_table(edge_charges_ac, level, leak=20e-9, ring=1e-6):
    """VC held at level; four SWD edges, each followed by a known charge drawn within 50 ps, on top of the
    unit resistors' current, a steady leak and a trap-like ringing from point to point."""
    t = np.arange(0, 9e-9, 2e-12)
    swd = ramp(t, list(zip(tau_leaves.CHARGE_EDGES, (0, 1, 0, 1))), 1)
    on = (swd < VDD / 2).astype(float)
    node = level * (1 - on)
    drawn = (level - node) / 125e3 + leak + ring * (-1.0) ** np.arange(t.size)
    for edge, charge in zip(tau_leaves.CHARGE_EDGES, edge_charges_ac):
        pulse = np.exp(-0.5 * ((t - edge - 20e-12) / 8e-12) ** 2)
        drawn = drawn + charge * 1e-18 * pulse / (np.sum(pulse) * 2e-12)
    return t, -drawn, node


def charge_case(high, half, **options):
    probes = ["v(swd)"]
    columns = None
    for name, level, charges in (("high", VDD, high), ("half", VDD / 2, half)):
        t, current, node = charge_table(charges, level, **options)
        if columns is None:
            columns = [t, ramp(t, list(zip(tau_leaves.CHARGE_EDGES, (0, 1, 0, 1))), 1)]
        columns += [t, current, t, node]
        probes += [f"i(vv{name})", f"v(x{name}.a0)"]
    return np.column_stack(columns), {"probes": probes, "resistors": [("Ru0", "a0", 125e3)], "levels": [VDD, VDD / 2]}


def test_edge_charges_known_values_through_leak_and_ringing():
    table, timing = charge_case([30, -10, 32, -12], [14, -6, 15, -7])
    figures = tau_leaves.charge_figures(table, VDD, timing)
    assert figures["high"]["on_ac"] == pytest.approx([30, 32], abs=0.2)
    assert figures["high"]["off_ac"] == pytest.approx([-10, -12], abs=0.2)
    assert figures["excess_on_ac"] == pytest.approx([2, 2], abs=0.3)
    assert figures["excess_off_ac"] == pytest.approx([2, 2], abs=0.3)
    swapped, timing = charge_case([14, -6, 15, -7], [30, -10, 32, -12])
    figures = tau_leaves.charge_figures(swapped, VDD, timing)
    assert figures["excess_on_ac"] == pytest.approx([-46, -49], abs=0.3)


def test_edge_charges_reject_a_garbled_or_short_input():
    t = np.arange(0, 9e-9, 2e-12)
    current = np.zeros_like(t)
    with pytest.raises(ValueError):
        tau_leaves.edge_charges(t, np.where(t > 4e-9, math.nan, current), tau_leaves.CHARGE_EDGES, t[-1])
    with pytest.raises(ValueError):
        tau_leaves.edge_charges(t[:1000], current[:1000], tau_leaves.CHARGE_EDGES, 9e-9)
    table, timing = charge_case([30, -10, 32, -12], [14, -6, 15, -7])
    with pytest.raises(ValueError):
        tau_leaves.charge_figures(table[: table.shape[0] // 2], VDD, timing)


def bank_table(shares, tau8=2.0e-9, period=200e-12, flip=None):
    """Pair 1 on each code with a bank of shares[code] C0, held after it, and one register at RT = 8."""
    t = np.arange(0, 3e-9, 1e-12)
    columns, probes = [t, VDD * np.exp(-np.clip(t - 0.5e-9, 0, None) / tau8)], ["v(vct)"]
    for code in tau_leaves.BANK_CODES:
        rate = 1 / (tau8 * (1 + shares.get(code, code / 1024)))
        levels = {"p": VDD * np.exp(-0.3 * rate * (period + 65e-12)), "n": VDD * np.exp(-0.3 * rate * 65e-12)}
        if code == flip:
            levels = {"p": levels["n"], "n": levels["p"]}
        for side in "pn":
            columns += [t, np.full(t.shape, levels[side])]
            probes.append(f"v(vc{side}{code})")
    return np.column_stack(columns), {"hold": 2e-9, "probes": probes, "period": period}


def read_bank(case):
    table, timing = case
    return tau_leaves.bank_figures(table, VDD, timing)


def test_bank_figures_known_weights_and_sign():
    figures = read_bank(bank_table({}))
    assert figures["tau8_ns"] == pytest.approx(2.0, rel=1e-3)
    assert all(abs(value) < 1e-9 for value in figures["residues_pct"].values())
    figures = read_bank(bank_table({128: 0.125 * 0.98}))
    # 2% short on bit 7: weight 1/(1 + 0.1225) against 1/(1 + 0.125), +0.198% of the period
    assert figures["residues_pct"][128] == pytest.approx(100 * (1 / 1.1225 - 1 / 1.125), abs=1e-6)
    assert figures["residues_pct"][128] > 0.19
    assert figures["capacitance"][128] == pytest.approx(0.1225, rel=1e-6)


def test_bank_figures_reject_a_swapped_pair_and_a_missing_code():
    with pytest.raises(ValueError):
        read_bank(bank_table({}, flip=4))
    table, timing = bank_table({})
    with pytest.raises(ValueError):
        tau_leaves.bank_figures(table[:, :-2], VDD, timing)


def test_bank_fit_meets_the_nominal_ratio_over_corners():
    ohms = 125e3
    old = [0.0, 0.1e-15, 0.3e-15, 0.8e-15, 1.7e-15, 3.6e-15, 7.4e-15, 15e-15]
    results = {}
    for corner, tau8, miss in ((tau_leaves.CORNERS["tt"], 2.0e-9, 0.01), (tau_leaves.CORNERS["ss"], 2.9e-9, 0.03)):
        c0 = 8 * tau8 / (ohms * corner.res_scale)
        capacitance = {code: code / 1024 * (1 - miss) for code in tau_leaves.BANK_CODES}
        results[corner] = {"tau8_ns": tau8 * 1e9, "capacitance": capacitance}
        results[corner]["c0"] = c0
    new, predicted = tau_leaves.bank_fit(results, old, ohms)
    # each corner misses by a different share, so the fit lands between them and both sides keep a residue
    for bit in range(8):
        assert new[bit] > old[bit]
    assert predicted["tt"][128] < 0 < predicted["ss"][128]
    one = {corner: figures for corner, figures in results.items() if corner.name == "tt"}
    new, predicted = tau_leaves.bank_fit(one, old, ohms)
    assert max(abs(value) for value in predicted["tt"].values()) < 1e-9
    c0 = results[tau_leaves.CORNERS["tt"]]["c0"]
    assert new[7] - old[7] == pytest.approx(0.01 * 128 / 1024 * c0, rel=1e-9)
    with pytest.raises(ValueError):
        tau_leaves.bank_fit(results, old[:7], ohms)
