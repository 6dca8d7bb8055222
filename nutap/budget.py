import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

from nutap import corner as corners, dco_tune, noise_loop, noise_ring, noise_tau, spice

NOTE = ("estimate from simulated sensitivities and device noise (ring ISF from charge kicks, device noise from "
        ".noise at the ring's bias points, the registers' kT/C with tau_S and capacitance from the register deck, "
        "every slicer stage, quantization); the reference noise is excluded")
SOURCES = ("ring", "tau", "tdc", "dco_quantization")
LABELS = {"ring": "ring, through the loop high-pass", "tau": "TAU input (kT/C and slicers)",
          "tdc": "TDC quantization", "dco_quantization": "DCO fine quantization"}


def estimate(corner, folder, tuning=None, tdc_lsb_s=None):
    """Closed-loop phase noise and jitter at 4 GHz, integrated from 10 kHz to 100 MHz.

    This is an estimate from simulated sensitivities and device noise, and the reference noise is
    excluded. The ring's impulse sensitivity comes from charge kicks in one transient at the band and
    fine code that dco_tune finds for 4 GHz at the corner (or tuning, a result of dco_tune.tune), its
    device noise from .noise at bias points along the cycle, the TAU's from kT/C on the registers (tau_S and
    capacitance from a register deck) and every slicer stage (noise_tau.estimate), the TDC's from its LSB at
    the TAU input (tdc_lsb_s, or 20 ps over the TAU gain), and the DCO's from the fine LSB with first-order
    shaping. Each source is shaped by the loop of the
    architecture (alpha 0.14, rho 0.002, one cycle of latency at 250 MHz).

    Returns a dict with jitter_ps, sources (per source: frequency_hz, dbc_hz, jitter_ps), ring (white and
    flicker coefficients of L(f) = white / f^2 + flicker / f^3 at 4 GHz, flicker corner, ISF figures), tau,
    loop and note."""
    folder = Path(folder)
    if tuning is None:
        tuning = dco_tune.tune(corner, noise_loop.F_OUT, folder / "tune")
    for key in ("band", "fine", "freq_hz", "fine_lsb_hz"):
        if key not in tuning or not math.isfinite(float(tuning[key])):
            raise ValueError(f"the tuning result lacks {key}")
    ring = noise_ring.simulate(corner, int(tuning["band"]), int(tuning["fine"]), 1 / float(tuning["freq_hz"]), folder / "ring")
    tau = noise_tau.estimate(corner, folder / "tau")
    tdc_sigma = noise_tau.tdc_sigma() if tdc_lsb_s is None else noise_tau.tdc_sigma(tdc_lsb_s)
    return combine(ring, tau, tdc_sigma, float(tuning["fine_lsb_hz"]), dict(tuning))


def combine(ring, tau, tdc_sigma, fine_lsb_hz, tuning=None):
    """Loop shaping and integration of simulated or given source figures."""
    for name, number in (("ring white", ring.get("white")), ("ring flicker", ring.get("flicker")),
                         ("ring frequency", ring.get("frequency_hz")), ("TAU sigma", tau.get("sigma_s")),
                         ("TDC sigma", tdc_sigma), ("fine LSB", fine_lsb_hz)):
        if number is None or not math.isfinite(number) or number < 0:
            raise ValueError(f"{name} is {number}")
    frequency = noise_loop.grid()
    shaped = {
        "ring": noise_loop.ring(frequency, ring["white"], ring["flicker"], ring["frequency_hz"]),
        "tau": noise_loop.time_noise(frequency, tau["sigma_s"]),
        "tdc": noise_loop.time_noise(frequency, tdc_sigma),
        "dco_quantization": noise_loop.dco_quantization(frequency, fine_lsb_hz),
    }
    total = sum(shaped.values())
    sources = {name: dict(frequency_hz=frequency.tolist(), dbc_hz=noise_loop.dbc(value).tolist(),
                          jitter_ps=noise_loop.jitter(frequency, value) * 1e12) for name, value in shaped.items()}
    scale = (noise_loop.F_OUT / ring["frequency_hz"]) ** 2
    bandwidth, peaking = noise_loop.bandwidth()
    return dict(
        jitter_ps=noise_loop.jitter(frequency, total) * 1e12,
        total_dbc_hz=noise_loop.dbc(total).tolist(),
        sources=sources,
        ring=dict(white=ring["white"] * scale, flicker=ring["flicker"] * scale,
                  flicker_corner_hz=ring["flicker"] / ring["white"] if ring["white"] > 0 else float("inf"),
                  free_running_1mhz_dbc_hz=float(noise_loop.dbc((ring["white"] / 1e12 + ring["flicker"] / 1e18) * scale)),
                  **{key: ring[key] for key in ring if key not in ("white", "flicker", "flicker_corner_hz", "shares")}),
        tau=dict(tau, tdc_sigma_s=tdc_sigma),
        dco=dict(tuning or {}, fine_lsb_hz=fine_lsb_hz),
        loop=dict(alpha=noise_loop.ALPHA, rho=noise_loop.RHO, latency=noise_loop.LATENCY, f_ref_hz=noise_loop.F_REF,
                  bandwidth_hz=bandwidth, peaking_db=peaking),
        note=NOTE)


def report(result, stream=sys.stdout):
    print(f"noise budget at {noise_loop.F_OUT / 1e9:g} GHz, {noise_loop.BAND[0] / 1e3:g} kHz to "
          f"{noise_loop.BAND[1] / 1e6:g} MHz: {result['note']}", file=stream)
    ring = result["ring"]
    print(f"ring at {ring['frequency_hz'] / 1e9:.4f} GHz: {ring['free_running_1mhz_dbc_hz']:.1f} dBc/Hz at 1 MHz free-running, "
          f"flicker corner {ring['flicker_corner_hz'] / 1e3:.3g} kHz, ISF rms {ring['isf_rms_rad_per_fc']:.4g} rad/fC, "
          f"mean {ring['isf_mean_rad_per_fc']:.3g} rad/fC", file=stream)
    tau = result["tau"]
    print(f"TAU input a conversion: {tau['sigma_s'] * 1e12:.3g} ps rms, of which registers' kT/C "
          f"{tau['ktc_s'] * 1e12:.3g} ps, slicers {tau['slicer_s'] * 1e12:.3g} ps (stored on x "
          f"{tau['stored_x_s'] * 1e12:.3g} ps, on x2 {tau['stored_x2_s'] * 1e12:.3g} ps, at the crossing "
          f"{tau['hold_s'] * 1e12:.3g} ps); tau_S {tau['tau_s'] * 1e9:.4g} ns and {tau['capacitance'] * 1e12:.4g} pF "
          f"from the register deck, threshold {tau['threshold']:.4g} V; TDC quantization "
          f"{tau['tdc_sigma_s'] * 1e12:.3g} ps rms", file=stream)
    print(f"loop: bandwidth {result['loop']['bandwidth_hz'] / 1e6:.2f} MHz, peaking {result['loop']['peaking_db']:.2f} dB",
          file=stream)
    for name in SOURCES:
        print(f"  {LABELS[name]:36s} {result['sources'][name]['jitter_ps']:7.3f} ps rms", file=stream)
    print(f"  {'total':36s} {result['jitter_ps']:7.3f} ps rms", file=stream)
    stream.flush()


def plot(result, path, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name in SOURCES:
        source = result["sources"][name]
        axes.semilogx(source["frequency_hz"], source["dbc_hz"], label=f"{LABELS[name]}, {source['jitter_ps']:.2f} ps")
    axes.semilogx(result["sources"]["ring"]["frequency_hz"], result["total_dbc_hz"], "k", linewidth=2,
                  label=f"total, {result['jitter_ps']:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at 4 GHz (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"nutap closed-loop phase noise by source, {corner_name}", fontsize=9)
    figure.text(0.01, 0.01, "Estimate from simulated sensitivities and device noise. Reference noise excluded.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main():
    corner = corners.from_env()
    folder = corner.folder
    result = estimate(corner, folder)
    (folder / "budget.json").write_text(json.dumps(result, indent=1))
    plot(result, folder / "phase_noise.png", corner.name)
    report(result)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    spice.emit("budget.jitter_ps", result["jitter_ps"])
    for name in SOURCES:
        spice.emit(f"budget.{name}_jitter_ps", result["sources"][name]["jitter_ps"])
    spice.emit("budget.cpu_s", used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "plot":
        run = Path(sys.argv[2])
        plot(json.loads((run / "budget.json").read_text()), sys.argv[3], run.name)
        sys.exit(0)
    try:
        main()
    except (spice.SimulationError, dco_tune.TuningError, noise_ring.RingNoiseError, noise_tau.TauNoiseError,
            ValueError, OSError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
