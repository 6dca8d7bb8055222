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


def test_register_without_c0_fails():
    corner = SimpleNamespace(netlist=CASES / "budget_register_no_c0.sp", params={"cap_scale": 1, "res_scale": 1}, vdd=0.7)
    with pytest.raises(noise_tau.TauNoiseError):
        noise_tau.register(corner)


def test_register_values_at_a_corner():
    corner = SimpleNamespace(netlist=CASES / "budget_register.sp", params={"cap_scale": 1.2, "res_scale": 1.2}, vdd=0.665)
    values = noise_tau.register(corner)
    assert values["tau_s"] == pytest.approx(100e3 * 1.2 / 8 * 118e-15 * 1.2)
    assert values["threshold"] == pytest.approx(0.665 * 0.4)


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
