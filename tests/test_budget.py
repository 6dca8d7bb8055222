import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from nutap import budget, noise_loop, noise_ring, noise_tau, spice

CASES = Path(__file__).parent / "cases"


def flat(level_dbc):
    frequency = noise_loop.grid()
    return frequency, np.full(frequency.size, 10 ** (level_dbc / 10))


# integration

def test_flat_phase_noise_integrates_to_the_closed_form():
    frequency, noise = flat(-100)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    assert noise_loop.jitter(frequency, noise) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(5.627e-12, rel=1e-3)


def test_one_over_f_squared_integrates_to_the_closed_form():
    frequency = noise_loop.grid(per_decade=2000)
    white = 1e3
    expected = math.sqrt(2 * white * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * 4e9)
    assert noise_loop.jitter(frequency, white / frequency ** 2) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("frequency, noise", [
    (np.array([1e4, 1e5]), np.array([1e-10])),
    (np.array([1e5, 1e4]), np.array([1e-10, 1e-10])),
    (np.array([1e4, 1e5]), np.array([1e-10, np.nan])),
    (np.array([1e4, 1e5]), np.array([1e-10, -1e-10])),
])
def test_garbled_phase_noise_fails(frequency, noise):
    with pytest.raises(ValueError):
        noise_loop.jitter(frequency, noise)


# loop transfers

def test_transfers_at_dc():
    assert abs(noise_loop.low_pass(1e3)) == pytest.approx(1, abs=1e-3)
    assert abs(noise_loop.high_pass(1e3)) < 1e-3


def test_transfers_far_above_the_bandwidth():
    assert abs(noise_loop.low_pass(100e6)) < 0.15
    assert abs(noise_loop.high_pass(100e6)) == pytest.approx(1, abs=0.15)


def test_loop_meets_the_architecture_bandwidth_and_peaking():
    bandwidth, peaking = noise_loop.bandwidth()
    assert bandwidth == pytest.approx(8.0e6, rel=0.03)
    assert peaking == pytest.approx(0.7, abs=0.1)


def test_more_latency_peaks_more():
    assert noise_loop.bandwidth(latency=2)[1] > noise_loop.bandwidth(latency=1)[1]


def test_time_noise_in_band_is_white_at_the_reference_rate():
    sigma = 1e-12
    level = noise_loop.time_noise(np.array([1e3]), sigma)[0]
    assert level == pytest.approx((2 * math.pi * 4e9 * sigma) ** 2 / 250e6, rel=1e-3)


def test_dco_quantization_far_out_is_the_shaped_level():
    lsb = 1e6
    level = noise_loop.dco_quantization(np.array([60e6]), lsb)[0]
    white = (2 * math.pi / 250e6) ** 2 * lsb ** 2 / (12 * 250e6)
    shaped = white * abs(noise_loop.high_pass(60e6)) ** 2 * np.sinc(60e6 / 250e6) ** 2
    assert level == pytest.approx(shaped, rel=1e-9)
    assert noise_loop.dco_quantization(np.array([1e4]), lsb)[0] < 1e-4 * white


# impulse sensitivity

def synthetic_edges(kicks, sensitivity, period=250e-12, drift=300e-15, settle=2e-9, stop=None):
    """Rising edges of an ideal oscillator whose period settles exponentially, with each kick's phase step."""
    stop = stop or kicks[-1][1] + 20 * period
    edges, time, pending = [0.0], 0.0, list(kicks)
    while time < stop:
        step = period + drift * (1 - math.exp(-time / settle))
        following = time + step
        while pending and pending[0][1] < following:
            _, moment, charge = pending.pop(0)
            x = (moment - time) / step
            following -= sensitivity(x) * charge * step / (2 * math.pi)
        edges.append(following)
        time = following
    return np.array(edges)


def test_isf_of_a_sinusoidal_response():
    def sensitivity(x):
        return 2e13 * math.sin(2 * math.pi * x) + 3e12

    kicks = noise_ring.plan(250e-12)
    result, period = noise_ring.isf(synthetic_edges(kicks, sensitivity), kicks)
    assert period == pytest.approx(250.3e-12, rel=2e-3)
    assert len(result) == len(kicks)
    for (node, x, value), (kicked, _, _) in zip(result, kicks):
        assert node == kicked
        assert value == pytest.approx(sensitivity(x), abs=0.01 * 2e13)


def test_isf_fails_without_settled_edges_before_the_kicks():
    kicks = noise_ring.plan(250e-12)
    edges = synthetic_edges(kicks, lambda x: 1e13)
    with pytest.raises(noise_ring.RingNoiseError):
        noise_ring.isf(edges[edges > kicks[0][1] - 2 * 250e-12], kicks)


def test_isf_fails_on_kicks_closer_than_the_settling():
    kicks = [("p2", 3e-9 + number * 300e-12, 1e-16) for number in range(8)]
    kicks = [("p2", 1e-9, 1e-16)] + kicks
    edges = np.arange(0, 10e-9, 250e-12) + 10e-12
    with pytest.raises(noise_ring.RingNoiseError):
        noise_ring.isf(edges, kicks)


def test_periodic_interpolation_wraps():
    assert noise_ring.periodic(0.0, [0.25, 0.75], [1.0, 3.0]) == pytest.approx(2.0)
    assert noise_ring.periodic(1.25, [0.25, 0.75], [1.0, 3.0]) == pytest.approx(1.0)


# device noise and the Hajimiri-Lee sum

def test_thermal_and_flicker_fit():
    frequency = np.logspace(3, 9, 7)
    thermal, flicker = noise_ring.thermal_and_flicker(frequency, np.array([4e-23 + 5e-17 / frequency]))
    assert thermal[0] == pytest.approx(4e-23, rel=1e-6)
    assert flicker[0] == pytest.approx(5e-17, rel=1e-6)


def test_constant_sensitivity_gives_the_closed_form():
    devices = [dict(name="m", drain="p2", source="vss")]
    isf = [("p2", x, 1e13) for x in np.linspace(0, 1, 8, endpoint=False)]
    thermal, flicker = np.full((4, 1), 4e-23), np.full((4, 1), 1e-16)
    white, upconverted, _ = noise_ring.combine(isf, {"p2": 0.0}, devices, thermal, flicker)
    assert white == pytest.approx(1e26 * 4e-23 / (8 * math.pi ** 2))
    assert upconverted == pytest.approx(1e26 * 1e-16 / (8 * math.pi ** 2))


def test_an_odd_sensitivity_upconverts_no_flicker():
    devices = [dict(name="m", drain="p2", source="vss")]
    isf = [("p2", x, 1e13 * math.sin(2 * math.pi * x)) for x in np.linspace(0, 1, 16, endpoint=False)]
    thermal, flicker = np.full((16, 1), 4e-23), np.full((16, 1), 1e-16)
    white, upconverted, _ = noise_ring.combine(isf, {"p2": 0.0}, devices, thermal, flicker)
    assert white == pytest.approx(0.5e26 * 4e-23 / (8 * math.pi ** 2), rel=1e-6)
    assert upconverted == pytest.approx(0, abs=1e-12 * white)


def test_an_unkicked_rail_fails():
    devices = [dict(name="head", drain="vddr", source="vdd")]
    with pytest.raises(noise_ring.RingNoiseError):
        noise_ring.combine([("p2", 0.0, 1.0)], {"p2": 0.0}, devices, np.ones((2, 1)), np.ones((2, 1)))


def test_one_spectrum_reads():
    frequency, density = noise_ring.read_spectra(CASES / "budget_spectra_one.txt", 1)
    assert frequency[0] == 1e3 and density.shape == (1, 7)
    assert density[0, -1] == pytest.approx(6.28128068e-12 ** 2)


@pytest.mark.parametrize("case, count", [("budget_spectra_short.txt", 1), ("budget_spectra_nan.txt", 1),
                                         ("budget_spectra_one.txt", 2)])
def test_garbled_spectra_fail(case, count):
    with pytest.raises(noise_ring.RingNoiseError):
        noise_ring.read_spectra(CASES / case, count)


def test_missing_spectra_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise_ring.read_spectra(tmp_path / "spectra.txt", 1)


def test_netlist_without_the_ring_fails():
    with pytest.raises(noise_ring.RingNoiseError):
        noise_ring.ring_devices(CASES / "budget_netlist_no_dco.sp")


def test_ring_devices_of_the_dco():
    devices = noise_ring.ring_devices(Path(__file__).parent.parent / "circuits" / "dco.sp")
    assert len(devices) == 34
    assert {device["drain"] for device in devices} == set(noise_ring.RING_NODES + noise_ring.RAILS)


# TAU

def test_passive_values():
    assert noise_tau.value("{118f*cap_scale}", {"cap_scale": 1.2}) == pytest.approx(141.6e-15)
    assert noise_tau.value("100k", {}) == pytest.approx(1e5)
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.value("{118f*cap_scale}", {})
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.value("{c0_value}", {})


def test_register_without_a_unit_resistor_fails():
    corner = SimpleNamespace(netlist=CASES / "budget_register_no_unit.sp", params={"cap_scale": 1, "res_scale": 1}, vdd=0.7)
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.unit_resistance(corner)


def test_unit_resistance_at_a_corner():
    corner = SimpleNamespace(netlist=CASES / "budget_register.sp", params={"cap_scale": 1.2, "res_scale": 1.2}, vdd=0.665)
    assert noise_tau.unit_resistance(corner) == pytest.approx(15.625e3 * 1.2)


def test_register_pins_follow_the_ports():
    ports = noise_tau._ports(CASES / "budget_register.sp", "tau_register")
    pins = noise_tau.register_pins(ports)
    assert pins[:5] == ["vdd", "0", "vc", "swd", "pren"]
    assert pins[5:9] == ["vdd"] * 4 and pins[9:17] == ["vdd"] * 8 and pins[17:] == ["0", "0"]
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.register_pins(noise_tau._ports(CASES / "budget_register_odd_port.sp", "tau_register"))


def discharge_table(tau, vdd=0.7, start=1.4e-9, stop=8e-9, step=1e-12):
    t = np.arange(0, stop, step)
    vc = np.where(t < start, vdd, vdd * np.exp(-(t - start) / tau))
    return np.column_stack([t, vc])


def test_register_figures_of_a_known_discharge():
    figures = noise_tau.register_figures(discharge_table(2.0e-9), 0.7, 1.4e-9, 15.625e3)
    assert figures["tau_s"] == pytest.approx(2.0e-9, rel=1e-3)
    assert figures["capacitance"] == pytest.approx(8 * 2.0e-9 / 15.625e3, rel=1e-3)


@pytest.mark.parametrize("change", ["nan", "column", "flat", "rise"])
def test_garbled_register_tables_fail(change):
    table = discharge_table(2.0e-9)
    if change == "nan":
        table[100, 1] = np.nan
    elif change == "column":
        table = np.column_stack([table, table[:, 1]])
    elif change == "flat":
        table[:, 1] = 0.7
    else:
        table[:, 1] = 0.7 - table[:, 1]
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.register_figures(table, 0.7, 1.4e-9, 15.625e3)


def crossing_table(vdd=0.7, threshold=0.28, slope=17.5e6, coupling=0.5, first=30.0, divider=0.9, second=20.0,
                   invert=False, twice=False):
    """A slicer crossing its threshold on the ramp of the crossing run: x follows VC by coupling, o1 and o2 are
    linear stages about their trip points (0.35 V and 0.38 V) clipped at the rails, x2 follows o1 by divider."""
    points, _, end = noise_tau.ramp_plan(vdd, threshold, slope)
    t = np.arange(0, end, 1e-12)
    vc = np.interp(t, [time for time, _ in points], [level for _, level in points])
    x = 0.35 + coupling * (vc - threshold)
    o1 = np.clip(0.35 - first * (x - 0.35), 0, vdd)
    x2 = 0.38 + divider * (o1 - 0.35)
    o2 = np.clip(0.38 - second * (x2 - 0.38), 0, vdd)
    cmp = np.where(o2 < vdd / 2, vdd, 0.0)
    if invert:
        cmp = vdd - cmp
    if twice:
        cmp[-200:-100] = 0.0
    columns = [t, vc, t, x, t, o1, t, x2, t, o2, t, cmp]
    return np.column_stack(columns)


def test_cross_figures_of_a_known_slicer():
    figures = noise_tau.cross_figures(crossing_table(), 0.7, 0.28, 17.5e6, 0.35)
    assert figures["coupling"] == pytest.approx(0.5, rel=1e-3)
    assert figures["gain_stage"] == pytest.approx(30, rel=1e-2)
    assert figures["gain_x2"] == pytest.approx(0.5 * 30 * 0.9, rel=1e-2)
    assert figures["gain_o2"] == pytest.approx(0.5 * 30 * 0.9 * 20, rel=1e-2)
    # o2 reaches VDD / 2 where x2 is 0.38 + (0.38 - 0.35) / 20 above its trip point
    assert figures["threshold"] == pytest.approx(0.28 - 0.0015 / (0.5 * 30 * 0.9), abs=2e-5)


@pytest.mark.parametrize("change", [dict(invert=True), dict(twice=True)])
def test_cross_figures_reject_a_wrong_firing(change):
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.cross_figures(crossing_table(**change), 0.7, 0.28, 17.5e6, 0.35)


def test_cross_figures_reject_a_garbled_table():
    table = crossing_table()
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.cross_figures(table[:, :10], 0.7, 0.28, 17.5e6, 0.35)
    table[50, 3] = np.inf
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.cross_figures(table, 0.7, 0.28, 17.5e6, 0.35)


def test_held_slicer_holds_x_and_x2():
    text = noise_tau.held_subcircuit(CASES / "budget_register.sp", 0.35, 0.38)
    assert text.startswith(".subckt tau_slicer_held VDD VSS VC AZ CMP")
    assert "Ghold_x x VSS x hold_x" in text and "Vhold_x2 hold_x2 VSS 0.38" in text
    assert text.rstrip().endswith(".ends tau_slicer_held")


def test_estimate_adds_the_parts_in_power(monkeypatch, tmp_path):
    register = dict(tau_s=2.0e-9, capacitance=1.0e-12, unit_resistance=15.625e3)
    stages = dict(threshold=0.28, stored_x_referred_v=100e-6, stored_x2_referred_v=20e-6, hold_referred_v=30e-6)
    monkeypatch.setattr(noise_tau, "register", lambda corner, folder: dict(register))
    monkeypatch.setattr(noise_tau, "slicer", lambda corner, folder, threshold, slope: dict(stages))
    corner = SimpleNamespace(vdd=0.7, temp=25.0)
    result = noise_tau.estimate(corner, tmp_path)
    scale = math.sqrt(2) * 2.0e-9 / 0.28
    assert result["stored_x_s"] == pytest.approx(100e-6 * scale)
    assert result["ktc_s"] == pytest.approx(noise_tau.ktc_sigma(1.0e-12, 2.0e-9, 0.28, 25.0))
    slicers = math.sqrt(100e-6 ** 2 + 20e-6 ** 2 + 30e-6 ** 2) * scale
    assert result["slicer_s"] == pytest.approx(slicers)
    assert result["sigma_s"] == pytest.approx(math.hypot(result["ktc_s"], slicers))


def test_ktc_in_closed_form():
    sigma = noise_tau.ktc_sigma(100e-15, 1e-9, 0.28, 26.85)
    assert sigma == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 100e-15) * 1e-9 / 0.28, rel=1e-9)


def test_tdc_quantization_at_the_tau_input():
    assert noise_tau.tdc_sigma() == pytest.approx(2.5e-12 / math.sqrt(12))


# assembly

def ring_figures(**changes):
    figures = dict(white=700.0, flicker=1.5e8, frequency_hz=4e9, isf_rms_rad_per_fc=0.01, isf_mean_rad_per_fc=0.0)
    figures.update(changes)
    return figures


def test_sources_add_in_power():
    result = budget.combine(ring_figures(), dict(sigma_s=1e-12), 0.7e-12, 600e3)
    parts = [result["sources"][name]["jitter_ps"] for name in budget.SOURCES]
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-9)
    assert "reference noise is excluded" in result["note"]


@pytest.mark.parametrize("ring, tau", [(ring_figures(white=None), dict(sigma_s=1e-12)),
                                       (ring_figures(flicker=float("nan")), dict(sigma_s=1e-12)),
                                       (ring_figures(), {}),
                                       (ring_figures(), dict(sigma_s=-1e-12))])
def test_missing_or_garbled_figures_fail(ring, tau):
    with pytest.raises(ValueError):
        budget.combine(ring, tau, 0.7e-12, 600e3)


def test_tuning_without_a_code_fails(tmp_path):
    corner = SimpleNamespace(name="tt", netlist=tmp_path / "cells.spice", header=tmp_path / "header.spice")
    with pytest.raises(ValueError):
        budget.estimate(corner, tmp_path, tuning=dict(band=51, freq_hz=4e9, fine_lsb_hz=6e5))
