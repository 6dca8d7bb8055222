import math
import os
import re
from pathlib import Path

import numpy as np

from nutap import measure, spice
from nutap.dco_tune import BAND_BITS, FINE_BITS

RING_NODES = [f"{side}{stage}" for stage in range(1, 5) for side in "pn"]
RAILS = ["vddr", "vssr"]
REFERENCE_NODE = "p2"

# node, charge and count of the kicks: about 2% of the swing's charge on the ring node and 6% on the
# rails, well clear of the solver's phase noise of about 10 fs. Signs alternate, so a baseline error
# averages out of the ISF's mean instead of adding to it.
KICKS = (("p2", 0.4e-15, 20), ("vddr", 4e-15, 8), ("vssr", 4e-15, 8))
KICK_WIDTH = 2e-12
# a kick disturbs up to two periods, so kicks are 3 + 1/count periods apart and the last rising edge
# before the next kick has settled
KICK_SPACING = 3
SETTLE_PERIODS = 2.0
RELEASE = 1.0e-9
BEFORE_PERIODS = 8
AFTER_PERIODS = 10
POINTS_PER_PERIOD = 100
CKV_LOAD = 2e-15

BIAS_POINTS = 16
NOISE_FREQUENCIES = (1e3, 1e9, 1)


class RingNoiseError(RuntimeError):
    pass


def plan(period):
    """Kick list [(node, time, charge)] for a ring of about this period."""
    kicks, time = [], RELEASE + BEFORE_PERIODS * period
    for node, charge, count in KICKS:
        for number in range(count):
            sign = 1 if len(kicks) % 2 == 0 else -1
            kicks.append((node, time, sign * charge))
            time += (KICK_SPACING + 1 / count) * period
    return kicks


def stop_time(kicks, period):
    return kicks[-1][1] + (KICK_SPACING + AFTER_PERIODS) * period


def _hierarchical(node):
    return f"xdco.{node}"


def kick_deck(corner, band, fine, period, kicks, scale=1.0):
    codes = [("band", bit, (band >> bit) & 1) for bit in range(BAND_BITS)]
    codes += [("fine", bit, (fine >> bit) & 1) for bit in range(FINE_BITS)]
    band_pins = " ".join(f"band{bit}" for bit in range(BAND_BITS))
    fine_pins = " ".join(f"fine{bit}" for bit in range(FINE_BITS))
    lines = ["ring impulse sensitivity", spice.includes(corner).rstrip(), "", "vdd vdd 0 {vdd}"]
    lines += [f"v{name}{bit} {name}{bit} 0 {{{level}*vdd}}" for name, bit, level in codes]
    lines += ["", f"xdco vdd 0 {band_pins} {fine_pins} ckv ckvb dco",
              "* the loads behind the CKV buffer, lumped",
              f"cckv ckv 0 {CKV_LOAD:g}", f"cckvb ckvb 0 {CKV_LOAD:g}", ""]

    # same start as the dco bench: ring held by .ic, floating switch drains at VDD
    levels = {"p1": 0, "n1": 1, "p2": 1, "n2": 0, "p3": 0, "n3": 1, "p4": 0, "n4": 1}
    held = [f"v({_hierarchical(node)})={{{level}*vdd}}" for node, level in levels.items()]
    held += [f"v(xdco.b{side}{stage}_{bit})={{vdd}}" for stage in range(1, 5) for side in "pn" for bit in range(BAND_BITS)]
    held += [f"v(xdco.f{side}1_{bit})={{vdd}}" for side in "pn" for bit in range(FINE_BITS)]
    for start in range(0, len(held), 6):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(held[start:start + 6]))
    lines.append("")

    lines.append("* charge kicks")
    for node in dict.fromkeys(node for node, _, _ in kicks):
        points = ["0 0"]
        for _, time, charge in (kick for kick in kicks if kick[0] == node):
            peak = 2 * charge / KICK_WIDTH
            points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.5e}", f"{time + KICK_WIDTH:.6e} 0"]
        lines.append(f"ikick_{node} 0 {_hierarchical(node)} pwl(" + " ".join(points) + ")")

    step = period / POINTS_PER_PERIOD * scale
    probes = " ".join(f"v({_hierarchical(node)})" for node in RING_NODES + RAILS)
    lines += ["", ".option method=trap klu rshunt=1e12 reltol=1e-4", ".control", "set wr_singlescale",
              f"tran {step:.4g} {stop_time(kicks, period):.6g}", f"wrdata ring.txt {probes}", ".endc", ".end"]
    return "\n".join(lines)


def isf(edges, kicks):
    """Phase step per charge at each kick, from the rising edges of the reference node.

    The baseline period drifts by a few hundred fs over the run as the rails and the floating switch
    drains settle, so it is interpolated along the run from the periods that hold no kick and do not
    follow one. Returns ([(node, x, h)], period): x is the kick's place in the cycle after the last
    rising edge, in cycles, and h the phase step over the charge, in rad/C (positive for an advance)."""
    edges = np.asarray(edges, dtype=float)
    times = np.array([time for _, time, _ in kicks])
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise RingNoiseError("too few rising edges, or edges out of order")
    if np.any(np.diff(times) <= 0) or times[0] <= edges[0] or times[-1] >= edges[-1]:
        raise RingNoiseError("the kicks are out of order or outside the edges")
    periods, middles = np.diff(edges), (edges[1:] + edges[:-1]) / 2
    holding = np.searchsorted(edges, times, side="right") - 1

    clean = np.ones(periods.size, dtype=bool)
    clean[: max(holding[0] - BEFORE_PERIODS, 0)] = False
    for index in holding:
        clean[index:index + 2] = False
    before, after = np.sum(clean[:holding[0]]), np.sum(clean[holding[-1]:])
    if before < 4 or after < 4:
        raise RingNoiseError(f"{before} settled periods before the kicks and {after} after, 4 of each needed")
    base = np.interp(middles, middles[clean], periods[clean])
    excess = periods - base

    result = []
    ends = list(holding[1:]) + [holding[-1] + KICK_SPACING]
    for (node, time, charge), start, end in zip(kicks, holding, ends):
        if end - start < 2 or end > periods.size:
            raise RingNoiseError(f"the kick at {time:g} s has no settled edge before the next one")
        shift = np.sum(excess[start:end])
        x = (time - edges[start]) / base[start]
        result.append((node, float(x % 1.0), float(-2 * math.pi * shift / base[start] / charge)))
    return result, float(np.mean(periods[clean]))


def periodic(x, samples_x, samples_y):
    """Linear interpolation over one cycle, wrapping at 1."""
    order = np.argsort(samples_x)
    xs, ys = np.asarray(samples_x)[order], np.asarray(samples_y)[order]
    xs = np.concatenate([xs[-1:] - 1, xs, xs[:1] + 1])
    ys = np.concatenate([ys[-1:], ys, ys[:1]])
    return np.interp(np.asarray(x) % 1.0, xs, ys)


# devices

DEVICE = re.compile(r"^(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def ring_devices(netlist):
    """The ring's transistors from the dco subcircuit of netlist: those whose drain is a ring node or a rail."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(r"(?ims)^\.subckt\s+dco\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise RingNoiseError(f"{netlist} holds no dco subcircuit")
    devices = []
    for line in match.group(1).split("\n"):
        found = DEVICE.match(line.split("$")[0].strip())
        if not found:
            continue
        name, drain, gate, source, bulk, model, size = found.groups()
        if drain.lower() in RING_NODES + RAILS:
            devices.append(dict(name=name, drain=drain.lower(), gate=gate.lower(), source=source.lower(),
                                bulk=bulk.lower(), model=model, size=size.strip()))
    if len(devices) < len(RING_NODES) + len(RAILS):
        raise RingNoiseError(f"found {len(devices)} ring transistors in the dco subcircuit")
    return devices


def noise_deck(corner, devices, bias):
    """Copies of the ring's transistors with their terminals held at one bias point, a noise analysis each.

    bias maps node names to voltages; vdd and vss are the supplies. Every copy's drain current drives a
    unit transresistance, so each output spectrum is that transistor's drain current noise."""
    lines = ["ring device noise", spice.includes(corner).rstrip(), ""]

    def level(node):
        return bias[node] if node in bias else (corner.vdd if node == "vdd" else 0.0)

    for number, device in enumerate(devices):
        lines += [f"vd{number} d{number} 0 dc {level(device['drain']):.6g}",
                  f"vg{number} g{number} 0 dc {level(device['gate']):.6g} ac 1",
                  f"vs{number} s{number} 0 dc {level(device['source']):.6g}",
                  f"vb{number} b{number} 0 dc {level(device['bulk']):.6g}",
                  f"N{number} d{number} g{number} s{number} b{number} {device['model']} {device['size']}",
                  f"h{number} o{number} 0 vd{number} 1"]
    start, stop, per = NOISE_FREQUENCIES
    # KLU gives wrong .noise results, so this deck uses the sparse solver
    lines += ["", ".option sparse", ".control", "set wr_singlescale", "set appendwrite"]
    for number in range(len(devices)):
        lines += [f"noise v(o{number}) vg{number} dec {per} {start:g} {stop:g}", "setplot previous",
                  "wrdata spectra.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_spectra(path, count):
    table = spice.read_table(path)
    start, stop, per = NOISE_FREQUENCIES
    points = int(round(math.log10(stop / start) * per)) + 1
    if table.shape[0] != count * points or table.shape[1] < 2:
        raise RingNoiseError(f"{path}: {table.shape[0]} rows where {count} spectra of {points} points were due")
    frequency = table[:points, 0]
    density = table[:, 1].reshape(count, points) ** 2
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise RingNoiseError(f"{path}: a noise density is zero, negative or not a number")
    return frequency, density


def thermal_and_flicker(frequency, density):
    """Fit S(f) = thermal + flicker / f to each row, weighted by 1/S. Returns (thermal, flicker) arrays."""
    design = np.column_stack([np.ones_like(frequency), 1 / frequency])
    thermal, flicker = [], []
    for row in density:
        weights = 1 / row
        solution, _, _, _ = np.linalg.lstsq(design * weights[:, None], row * weights, rcond=None)
        thermal.append(max(solution[0], 0.0))
        flicker.append(max(solution[1], 0.0))
    return np.array(thermal), np.array(flicker)


def node_delays(time, waves, vdd, reference):
    """Each node's first rising crossing after the reference's, in cycles."""
    start = measure.crossings(time, waves[reference], vdd / 2)
    if start.size < 2:
        raise RingNoiseError("the reference node does not cross twice in the bias window")
    cycle = start[1] - start[0]
    delays = {}
    for node, wave in waves.items():
        rising = measure.crossings(time, wave, vdd / 2)
        later = rising[rising >= start[0]]
        if later.size == 0:
            raise RingNoiseError(f"{node} does not rise in the bias window")
        delays[node] = ((later[0] - start[0]) / cycle) % 1.0
    return start[0], cycle, delays


def combine(kicks_isf, delays, devices, thermal, flicker):
    """Hajimiri-Lee phase noise coefficients of the free-running ring.

    thermal and flicker are arrays [bias point, device] of drain current noise (A^2/Hz, and A^2 for the
    flicker term K/f), at bias points evenly spread over one cycle from the reference node's rising edge.
    Returns (white, flicker) with L(f) = white / f^2 + flicker / f^3 in 1/Hz, and each device's share."""
    points = thermal.shape[0]
    x = np.arange(points) / points
    kicked = {}
    for node, place, value in kicks_isf:
        kicked.setdefault(node, ([], []))
        kicked[node][0].append(place)
        kicked[node][1].append(value)

    def sensitivity(node):
        if node in RAILS:
            if node not in kicked:
                raise RingNoiseError(f"rail {node} was not kicked")
            return periodic(x, *kicked[node])
        if node in ("vdd", "vss"):
            return np.zeros(points)
        if REFERENCE_NODE not in kicked:
            raise RingNoiseError(f"ring node {REFERENCE_NODE} was not kicked")
        # every ring node is taken to respond as the kicked one does, shifted to its own rising edge
        shift = delays[node] - delays[REFERENCE_NODE]
        return periodic(x - shift, *kicked[REFERENCE_NODE])

    white, upconverted, shares = 0.0, 0.0, {}
    for number, device in enumerate(devices):
        # drain noise current leaves the drain node and enters the source node
        effective = sensitivity(device["source"]) - sensitivity(device["drain"])
        part_white = np.mean(effective ** 2 * thermal[:, number]) / (8 * math.pi ** 2)
        part_flicker = np.mean(effective * np.sqrt(flicker[:, number])) ** 2 / (8 * math.pi ** 2)
        white += part_white
        upconverted += part_flicker
        shares[device["name"]] = (part_white, part_flicker)
    return white, upconverted, shares


def simulate(corner, band, fine, period, folder, scale=None):
    """The ring's phase noise at one code: kicks in one transient, then .noise at BIAS_POINTS bias points."""
    folder = Path(folder)
    scale = float(os.environ.get("NUTAP_BUDGET_STEP_SCALE", "1")) if scale is None else scale
    kicks = plan(period)
    spice.run(kick_deck(corner, band, fine, period, kicks, scale), folder / "kicks", "kicks")
    return analyse(corner, kicks, spice.read_table(folder / "kicks" / "ring.txt"), folder)


def analyse(corner, kicks, table, folder):
    folder = Path(folder)
    names = RING_NODES + RAILS
    if table.shape[1] != 1 + len(names):
        raise RingNoiseError(f"ring.txt has {table.shape[1]} columns, {1 + len(names)} expected")
    time = table[:, 0]
    waves = {name: table[:, index + 1] for index, name in enumerate(names)}
    edges = measure.crossings(time, waves[REFERENCE_NODE], corner.vdd / 2)
    sensitivities, cycle = isf(edges, kicks)

    # bias points over the last settled cycle before the kicks
    window = (time > kicks[0][1] - 3 * cycle) & (time < kicks[0][1])
    start, _, delays = node_delays(time[window], {name: waves[name][window] for name in RING_NODES}, corner.vdd, REFERENCE_NODE)
    moments = start + np.arange(BIAS_POINTS) / BIAS_POINTS * cycle
    biases = [{name: float(np.interp(moment, time, waves[name])) for name in names} for moment in moments]

    devices = ring_devices(corner.netlist)
    thermal, flicker = [], []
    for point, bias in enumerate(biases):
        name = f"device_noise{point}"
        spectra = folder / name / "spectra.txt"
        if spectra.exists():
            spectra.unlink()
        spice.run(noise_deck(corner, devices, bias), folder / name, name)
        frequency, density = read_spectra(spectra, len(devices))
        parts = thermal_and_flicker(frequency, density)
        thermal.append(parts[0])
        flicker.append(parts[1])
    thermal, flicker = np.array(thermal), np.array(flicker)
    white, upconverted, shares = combine(sensitivities, delays, devices, thermal, flicker)

    ring_values = np.array([value for node, _, value in sensitivities if node == REFERENCE_NODE])
    return dict(frequency_hz=1 / cycle, white=white, flicker=upconverted,
                flicker_corner_hz=upconverted / white if white > 0 else float("inf"),
                isf=[dict(node=node, x=x, rad_per_fc=value * 1e-15) for node, x, value in sensitivities],
                isf_rms_rad_per_fc=float(np.sqrt(np.mean(ring_values ** 2)) * 1e-15),
                isf_mean_rad_per_fc=float(np.mean(ring_values) * 1e-15),
                shares=shares, bias_points=BIAS_POINTS, kicks=len(kicks), devices=len(devices))
