"""Development runs of the TAU, its register and its slicer outside sign-off, with the kit models at each corner."""
import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from nutap import measure, spice, tau_error, tau_preset
from nutap.benches import tau as tau_bench
from nutap.benches.tau import drawn
from nutap.rc_codes import codes, phase_code

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "taucore"
WORKERS = 2
STEP = 2e-12
EDGE = 20e-12
GAIN = 8
PERIOD = 250e-12
COMMON = 50e-12
GAP = 0.6e-9
VT_SIGMA = 0.015
RES_SIGMA = 0.005
WIRE_CAP = "0.15f"
# time-constant levels, and the readout level of the unit-node sweep
TAU_LEVELS = (0.9, 0.7)
READOUT_LEVEL = 0.4
# eq. 17 at the jointly worst case: T_CKV = 340 ps, and the PFD reset overlap of 98 ps measured at ss
# with passives at -20% (tau-low-rc-headroom)
SLOWEST_PERIOD = 340e-12
RESET_WIDTH = 98e-12
REFERENCE_RATIO = 0.4
# CMP must be below VDD/2 this long after AZ rises, and below 0.1 VDD once AZ has fallen
RELEASE = 100e-12
# select-line drivers of the control, 4 to 12 fins by unit count, shared by the two registers
SEL_FINS = (4, 6, 12, 4)
SINGLES = (8, 7, 6, 5, 4, 3, 2, 1)
# pins and inner nets written by the release run
RELEASE_NETS = ("ckv", "fref", "rstn", "cmp_p", "cmp_n", "done", "early", "late")
RELEASE_INSIDE = ("vc_p", "vc_n", "rst", "amp", "s4", "xslicep.x", "xslicen.x", "xfsm.eb", "armed", "ldc", "ldf",
                  "xfsm.ys", "pulse_f")


# register-pair deck: TAU reset width, NR of the two pairs, the wide spacing and the readout timing
PAIR_RESET_WIDTH = 65e-12
PAIR_UNITS = (3, 4)
SPACINGS = ("tau", "wide")
WIDE_SPACING = 1.5e-9
# each register pair has its own reset drivers (first and last stage fins): a shared PREN, CTB or AZ line
# with every pair on it was slow enough to leave the precharge on into pair 1, and a late AZ edge kicks VC
# through the slicer's input capacitor, so AZ also ends well inside the precharge
PAIR_AZ_END = 0.5e-9
PAIR_PRECHARGE = 0.8e-9
PAIR_FIRST = 1.0e-9
AZ_DRIVE = (8, 64)
PREN_DRIVE = (16, 128)
CTB_DRIVE = (8, 64)
SELECT_DELAY = 40e-12
READOUT_WAIT = 0.3e-9
# the RT = 1 readout starts with the leading register this far above the slicer's threshold
LEAD_MARGIN = 1.3
# charge per switch edge: SWD edges, the VC levels in VDD, and the windows around the edges
CHARGE_EDGES = (1.0e-9, 3.0e-9, 5.0e-9, 7.0e-9)
CHARGE_HOLD = 2.0e-9
CHARGE_LEVELS = (("high", 1.0), ("half", 0.5))
CHARGE_LEAD = 0.1e-9
CHARGE_QUIET = 0.2e-9
# slicer deck: the FSM's reset chain is copied from the lines between these labels, without the devices on
# the nets that release ys in the TAU; ys is held low by HOLD for the corner's time from DONE's rise to AMP's
# fall in the release deck, and the pre-discharge starts RESET_SPAN after the cycle, scaled by the passives
RESET_FIRST = "* reset"
RESET_LAST = "* start"
RESET_OUTSIDE = r"done|amp|pulse_s|pairs|go|rstn|rstnb|ys_\d+"
HOLD_FINS = 2
RESET_HOLD = {"tt": 0.19e-9, "ss": 0.23e-9, "ff": 0.14e-9, "ss_low_rc": 0.23e-9}
RESET_SPAN = 1.0e-9
# bank trim: the codes, the nominal C0/C_U of the encoder, the period of pair 1 and the hold after it
BANK_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 147)
BANK_RATIO = 1024
BANK_PERIOD = 200e-12
BANK_HOLD = 1.0e-9
# S1 ends at CJ, when the trailing side of pair 1 sets, one flop and the state decode later
BANK_OFF = 50e-12


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float


CORNERS = {
    "tt": Corner("tt", "TT", 0.7, 25, 1.0, 1.0),
    "ss": Corner("ss", "SS", 0.665, 125, 1.2, 1.2),
    "ff": Corner("ff", "FF", 0.735, -40, 0.8, 0.8),
    "ss_low_rc": Corner("ss_low_rc", "SS", 0.665, 125, 0.8, 0.8),
}

BENCH_CELLS = """\
.subckt drive VDD VSS A Y first=1 fins=2
Np1 m A VDD VDD pmos_rvt l=21n nfin={first}
Nn1 m A VSS VSS nmos_rvt l=21n nfin={first}
Np2 Y m VDD VDD pmos_rvt l=21n nfin={fins}
Nn2 Y m VSS VSS nmos_rvt l=21n nfin={fins}
Cw_m m VSS {wire_cap}
.ends drive
* TDC input stage (two 1-fin inverter gates) and the control's logic
.subckt cmp_load VDD VSS A
Np y A VDD VDD pmos_rvt l=21n nfin=2
Nn y A VSS VSS nmos_rvt l=21n nfin=2
Cl A VSS 2f
Cw_y y VSS {wire_cap}
.ends cmp_load"""


def header(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise spice.SimulationError("PDK_ROOT is not set")
    return (f".include \"{pdk}/asap7/models/ngspice/7nm_{corner.models}.pm\"\n.temp {corner.temp}\n"
            f".param vdd={corner.vdd} res_scale={corner.res_scale} cap_scale={corner.cap_scale} wire_cap={WIRE_CAP}")


def control(name, vdd, start, changes, first, fins):
    """A PWL source with 20 ps edges centred on each change, 100 ohm, and a two-inverter driver to net name."""
    times, values = [0.0], [start * vdd]
    for when, level in sorted(changes):
        if level * vdd == values[-1]:
            continue
        if when - EDGE / 2 <= times[-1]:
            raise ValueError(f"{name}: change at {when:.4e} s overlaps the one before")
        times += [when - EDGE / 2, when + EDGE / 2]
        values += [values[-1], level * vdd]
    points = " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))
    return (f"v{name} {name}_source 0 pwl({points})\nr{name} {name}_source {name}_in 100\n"
            f"x{name} vdd 0 {name}_in {name} drive first={first} fins={fins}\ncw_{name} {name} 0 {{wire_cap}}")


def register(name, vc, swd, selects, loaded=True, slicer="tau_slicer", cmp=None, bank=None, az="az", pren="pren"):
    """A register instance with its bank precharged in reset and off after it (or on the eight lines of
    bank), the lead-in off, its slicer and the slicer's load."""
    lines = [f"x{name} vdd 0 {vc} {swd} {pren} {' '.join(selects)} {' '.join(bank or ['ctb'] * 8)} lo lo"
             " tau_register", f"cw_{vc} {vc} 0 {{wire_cap}}"]
    if loaded:
        cmp = cmp or f"cmp_{vc}"
        lines += [f"xs{name} vdd 0 {vc} {az} {cmp} {slicer}", f"xl{name} vdd 0 {cmp} cmp_load"]
    return "\n".join(lines)


def selection(units):
    """SEL0..SEL3 for a unit count: NR bits on SEL0 (1 unit), SEL1 (2), SEL2 (4), and SEL3 (1) only at 8."""
    if not 0 <= units <= 8:
        raise ValueError(f"no selection for {units} units")
    if units == 8:
        return [True] * 4
    return [bool(units & 1), bool(units & 2), bool(units & 4), False]


def estimates(corner):
    tau8 = 2.0e-9 * corner.res_scale * corner.cap_scale
    return tau8, GAIN * tau8


def register_deck(corner, step=STEP, common=COMMON, gap=GAP):
    """The unit-node sweep (NR = 0 to 8) and the time constants at RT = 1 to 8, in one transient."""
    vdd = corner.vdd
    tau8, tau1 = estimates(corner)
    first = PAIR_FIRST
    ends = first + PERIOD + common
    readout = ends + gap
    stop = max(readout + 1.3 * tau8 * math.log(1 / READOUT_LEVEL),
               first + 1.15 * tau1 * math.log(1 / TAU_LEVELS[1]) + 0.3e-9)
    controls = [control("lo", vdd, 0, [], 1, 4), control("hi", vdd, 1, [], 1, 4)]
    pairs, probes = [], ["v(swd_p0)", "v(swd_n0)"]
    for units in range(9):
        pairs += reset_controls(units, vdd)
        pairs.append(control(f"swd_p{units}", vdd, 1, [(first, 0), (ends, 1), (readout, 0)], 2, 8))
        pairs.append(control(f"swd_n{units}", vdd, 1, [(first + PERIOD, 0), (ends, 1), (readout, 0)], 2, 8))
        selects = []
        for line, on in enumerate(selection(units)):
            selects.append(f"sel{line}_{units}")
            pairs.append(control(selects[-1], vdd, 1 if on else 0, [] if on else [(ends + gap / 2, 1)], 2, SEL_FINS[line]))
        for side in "pn":
            pairs.append(register(f"{side}{units}", f"vc{side}{units}", f"swd_{side}{units}", selects,
                                  bank=[f"ctb_{units}"] * 8, az=f"az_{units}", pren=f"pren_{units}"))
        probes += [f"v(vcp{units})", f"v(vcn{units})"]
    singles = []
    for units in SINGLES:
        singles += reset_controls(f"t{units}", vdd)
        singles.append(control(f"swd_t{units}", vdd, 1, [(first, 0)], 2, 8))
        selects = []
        for line, on in enumerate(selection(units)):
            selects.append(f"sel{line}_t{units}")
            singles.append(control(selects[-1], vdd, 1 if on else 0, [], 1, SEL_FINS[line] // 2))
        singles.append(register(f"t{units}", f"vct{units}", f"swd_t{units}", selects, bank=[f"ctb_t{units}"] * 8,
                                az=f"az_t{units}", pren=f"pren_t{units}"))
        probes.append(f"v(vct{units})")
    text = Template((ROOT / "benches/tau_register_run.sp").read_text()).substitute(
        header=header(corner), root=ROOT, bench_cells=BENCH_CELLS, controls="\n".join(controls),
        pairs="\n".join(pairs), singles="\n".join(singles), step=f"{step:.3g}", stop=f"{stop:.6e}",
        table="register.txt", probes=" ".join(probes))
    return text, {"first": first, "readout": readout, "probes": probes}


def probed(table, probes):
    """The wrdata columns by probe name; wrdata writes a time column before each value."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * len(probes) or table.shape[0] < 2:
        raise ValueError(f"the table has {table.shape} values for {len(probes)} probes")
    if not np.all(np.isfinite(table)):
        raise ValueError("the table holds a value that is not finite")
    return {name: table[:, 2 * index + 1] for index, name in enumerate(probes)}


def register_figures(table, vdd, timing):
    """Time constants, their ratios, and the unit-node error over NR = 0..8 in % of the pulse-width difference."""
    t = table[:, 0]
    columns = probed(table, timing["probes"])
    falls_p = measure.crossings(t, columns["v(swd_p0)"], vdd / 2, "fall")
    falls_n = measure.crossings(t, columns["v(swd_n0)"], vdd / 2, "fall")
    if falls_p.size != 2 or falls_n.size != 2:
        raise ValueError(f"SWD_P falls {falls_p.size} times and SWD_N {falls_n.size} times, not twice each")
    difference = falls_n[0] - falls_p[0]
    figures = {"pulse_difference_ps": difference * 1e12}

    for units in SINGLES:
        high, low = (measure.crossings(t, columns[f"v(vct{units})"], level * vdd, "fall") for level in TAU_LEVELS)
        if high.size != 1 or low.size != 1:
            raise ValueError(f"RT = {units}: VC crosses {TAU_LEVELS} {high.size} and {low.size} times, not once")
        figures[f"tau{units}_ns"] = (low[0] - high[0]) / math.log(TAU_LEVELS[0] / TAU_LEVELS[1]) * 1e9
    figures["ratio_1_8"] = figures["tau1_ns"] / figures["tau8_ns"]
    figures["ratio_3_8"] = figures["tau3_ns"] / figures["tau8_ns"]
    tau8 = figures["tau8_ns"] * 1e-9
    static = [0.0] + [100 * (units * figures[f"tau{units}_ns"] / (8 * figures["tau8_ns"]) - 1) for units in range(1, 9)]

    # weight of the pair at RT = NR against the same pair at RT = 8, from the log ratio of the two registers
    # settled before the readout, and from their readout crossings
    before = falls_p[1] - 0.03e-9
    logs, spans = [], []
    for units in range(9):
        logs.append(math.log(np.interp(before, t, columns[f"v(vcn{units})"]) / np.interp(before, t, columns[f"v(vcp{units})"])))
        late = [measure.crossings(t, columns[f"v(vc{side}{units})"], READOUT_LEVEL * vdd, "fall") for side in "pn"]
        late = [times[times > timing["readout"]] for times in late]
        if late[0].size != 1 or late[1].size != 1:
            raise ValueError(f"NR = {units}: the readout crosses {READOUT_LEVEL} VDD {late[0].size} and {late[1].size} times")
        spans.append(late[1][0] - late[0][0])
    if logs[8] <= 0 or spans[8] <= 0:
        raise ValueError("the P register is not below the N register after the pair at RT = 8")
    held = [100 * (value / logs[8] - units / 8) for units, value in enumerate(logs)]
    errors = [100 * (value / spans[8] - units / 8) for units, value in enumerate(spans)]
    figures["pulse_gain_pct"] = 100 * (logs[8] * tau8 / difference - 1)

    # common-mode discharge of one short pulse at RT = 8 beyond its width at the pin
    rises_n = measure.crossings(t, columns["v(swd_n0)"], vdd / 2, "rise")
    start, stop = falls_n[0], rises_n[rises_n > falls_n[0]][0]
    drop = math.log(np.interp(start - 0.02e-9, t, columns["v(vcn8)"]) / np.interp(before, t, columns["v(vcn8)"]))
    figures["excess_ps"] = (drop * tau8 - (stop - start)) * 1e12
    figures.update(static_pct=static, held_pct=held, errors_pct=errors, static_residue_pct=bow(static),
                   held_residue_pct=bow(held), residue_pct=bow(errors))
    return figures


def bow(errors):
    """Largest departure of the NR sweep from the straight line through its ends (the NR (8 - NR) term)."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (9,) or not np.all(np.isfinite(errors)):
        raise ValueError("the sweep needs nine finite errors, NR = 0 to 8")
    line = errors[0] + (errors[-1] - errors[0]) * np.arange(9) / 8
    return float(np.max(np.abs(errors - line)))


def headroom(tau8, excess=0.0, ratio=REFERENCE_RATIO, period=SLOWEST_PERIOD, reset=RESET_WIDTH):
    """Eq. 17 headroom: tau_S ln(VDD/V_th) over 11/8 T_CKV plus 26/8 of the common-mode width of a pair,
    which is the PFD reset width and the register's own excess per pulse."""
    if tau8 <= 0 or not 0 < ratio < 1 or excess < 0:
        raise ValueError("the time constant must be positive, the excess not negative and the ratio within (0, 1)")
    return tau8 * math.log(1 / ratio) / (11 / 8 * period + 26 / 8 * (reset + excess))


def reset_controls(name, vdd):
    """PREN, CTB (bank precharged with VC, then off) and AZ of one register pair."""
    return [control(f"pren_{name}", vdd, 0, [(PAIR_PRECHARGE, 1)], *PREN_DRIVE),
            control(f"ctb_{name}", vdd, 0, [(PAIR_PRECHARGE - 0.1e-9, 1)], *CTB_DRIVE),
            control(f"az_{name}", vdd, 1, [(PAIR_AZ_END, 0)], *AZ_DRIVE)]


def pair_plan(period, spacing, units, readout_units=8, tau8=2.0e-9, vdd=0.7):
    """SWD_P, SWD_N and SEL0..SEL3 changes of one register pair driven as the TAU drives it: pair 1 at RT = 8
    and pair 2 at RT = 3 with P leading by a period, pair 3 at RT = units with N leading, the next pair two
    periods after the last (spacing "tau") or WIDE_SPACING after it, then the readout of both registers."""
    if spacing not in SPACINGS or readout_units not in (1, 8) or not 1 <= units <= 7:
        raise ValueError(f"no pair plan for spacing {spacing}, NR = {units} and readout RT = {readout_units}")
    gap = 2 * period if spacing == "tau" else WIDE_SPACING
    starts = [PAIR_FIRST + index * gap for index in range(3)]
    swd = {"p": [], "n": []}
    selects = [[] for _ in range(4)]
    for start, leader, after in zip(starts, "ppn", (3, units, 8)):
        trailer = "n" if leader == "p" else "p"
        end = start + period + PAIR_RESET_WIDTH
        swd[leader] += [(start, 0), (end, 1)]
        swd[trailer] += [(start + period, 0), (end, 1)]
        for line, on in enumerate(selection(after)):
            selects[line].append((end + SELECT_DELAY, int(on)))
    readout = starts[-1] + period + PAIR_RESET_WIDTH + READOUT_WAIT
    plan = {"starts": starts, "readout": readout, "amplify": readout}

    # the leading register of the readout is P; its level sets the lead-in before an RT = 1 readout
    width_p = (period + PAIR_RESET_WIDTH) * (1 + 3 / 8) + PAIR_RESET_WIDTH * units / 8
    level_p = vdd * math.exp(-width_p / tau8)
    if readout_units == 8:
        for side in "pn":
            swd[side].append((readout, 0))
        plan["stop"] = readout + 2 * tau8 * math.log(1 / READOUT_LEVEL) + 1.3 * period + 0.3e-9
    else:
        lead_in = tau8 * math.log(level_p / (LEAD_MARGIN * READOUT_LEVEL * vdd))
        amplify = readout + lead_in + 0.06e-9
        for side in "pn":
            swd[side] += [(readout, 0), (readout + lead_in, 1), (amplify, 0)]
        for line, on in enumerate(selection(1)):
            selects[line].append((readout + lead_in + 0.03e-9, int(on)))
        plan["amplify"] = amplify
        plan["stop"] = amplify + 1.5 * GAIN * tau8 * math.log(LEAD_MARGIN) + 1.3 * GAIN * period + 0.3e-9
    plan.update(swd=swd, selects=selects)
    return plan


def pair_deck(corner, period, readout_units=8, step=STEP, circuits=ROOT / "circuits"):
    """Register pairs at NR = 3 and 4, each at the TAU's spacing and at WIDE_SPACING, in one transient."""
    vdd = corner.vdd
    tau8, _ = estimates(corner)
    controls = [control("lo", vdd, 0, [], 1, 4)]
    pairs, probes, copies = [], [], {}
    for spacing in SPACINGS:
        for units in PAIR_UNITS:
            name = f"{spacing}{units}"
            plan = pair_plan(period, spacing, units, readout_units, tau8, vdd)
            copies[name] = plan
            pairs += reset_controls(name, vdd)
            for side in "pn":
                pairs.append(control(f"swd_{side}{name}", vdd, 1, plan["swd"][side], 2, 8))
            selects = []
            for line, changes in enumerate(plan["selects"]):
                selects.append(f"sel{line}_{name}")
                pairs.append(control(selects[-1], vdd, 1, changes, 2, SEL_FINS[line]))
            for side in "pn":
                pairs.append(register(f"{side}{name}", f"vc{side}{name}", f"swd_{side}{name}", selects,
                                      cmp=f"cmp{side}{name}", bank=[f"ctb_{name}"] * 8, az=f"az_{name}",
                                      pren=f"pren_{name}"))
                probes += [f"v(vc{side}{name})", f"v(cmp{side}{name})"]
    stop = max(plan["stop"] for plan in copies.values())
    text = Template((ROOT / "benches/tau_pair_run.sp").read_text()).substitute(
        header=header(corner), circuits=Path(circuits).resolve(), bench_cells=BENCH_CELLS,
        controls="\n".join(controls), pairs="\n".join(pairs), step=f"{step:.3g}", stop=f"{stop:.6e}",
        table="pair.txt", probes=" ".join(probes))
    return text, {"period": period, "readout_units": readout_units, "copies": copies, "probes": probes,
                  "az_fall": PAIR_AZ_END}


def pair_figures(table, vdd, timing):
    """Per register pair, the result t(CMP_N) - t(CMP_P) as time at RT = 8 in % of the period; per spacing,
    the NR = 3 result less the NR = 4 one (due 12.5%) and its error. Each slicer must fire exactly once after
    the auto-zero, and not before its readout (RT = 8) or its amplify phase (RT = 1). The same figures from
    the VC crossings of READOUT_LEVEL carry the prefix level_ and hold whatever the slicers' thresholds."""
    t = table[:, 0]
    columns = probed(table, timing["probes"])
    period, gain = timing["period"], 1 if timing["readout_units"] == 8 else GAIN
    figures = {}
    for name, plan in timing["copies"].items():
        fired = {}
        for side in "pn":
            rises = measure.crossings(t, columns[f"v(cmp{side}{name})"], vdd / 2, "rise")
            rises = rises[rises > timing["az_fall"] + RELEASE]
            if rises.size != 1:
                raise ValueError(f"{name} {side}: CMP rises {rises.size} times after the auto-zero, not once")
            if rises[0] < plan["amplify"]:
                raise ValueError(f"{name} {side}: the slicer fires at {rises[0]:.4e} s, before the readout")
            fired[side] = rises[0]
            crossed = measure.crossings(t, columns[f"v(vc{side}{name})"], READOUT_LEVEL * vdd, "fall")
            crossed = crossed[crossed > plan["amplify"]]
            if crossed.size != 1:
                raise ValueError(f"{name} {side}: VC crosses {READOUT_LEVEL} VDD {crossed.size} times in the readout")
            fired[f"level_{side}"] = crossed[0]
        figures[f"result_{name}_pct"] = 100 * (fired["n"] - fired["p"]) / gain / period
        figures[f"level_result_{name}_pct"] = 100 * (fired["level_n"] - fired["level_p"]) / gain / period
    for prefix in ("", "level_"):
        for spacing in SPACINGS:
            results = [figures[f"{prefix}result_{spacing}{units}_pct"] for units in PAIR_UNITS]
            difference = results[0] - results[1]
            figures[f"{prefix}difference_{spacing}_pct"] = difference
            figures[f"{prefix}error_{spacing}_pct"] = difference - 100 * (PAIR_UNITS[1] - PAIR_UNITS[0]) / 8
    return figures


def spice_value(text, scales):
    """A SPICE value such as 125k, {15.625k*res_scale} or {0.3f*cap_scale} in SI units."""
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    value = 1.0
    for factor in text.strip().strip("{}").strip().lower().split("*"):
        factor = factor.strip()
        if factor in scales:
            value *= scales[factor]
            continue
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", factor)
        if not match:
            raise ValueError(f"unreadable value {text!r}")
        value *= float(match.group(1)) * suffixes.get(match.group(2) or "", 1.0)
    return value


def vc_resistors(netlist, scales, cell="tau_register"):
    """(name, far node, ohms) of each resistor of cell with one end on VC."""
    netlist = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends", netlist)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    found = []
    for line in match.group(1).split("\n"):
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0][0].lower() != "r":
            continue
        nodes = [word.lower() for word in words[1:3]]
        if "vc" in nodes and nodes[0] != nodes[1]:
            found.append((words[0], words[1] if nodes[1] == "vc" else words[2], spice_value(words[3], scales)))
    if not found:
        raise ValueError(f"{cell} has no resistor on VC")
    return found


def charge_deck(corner, step=STEP, circuits=ROOT / "circuits"):
    """One register with VC held at VDD and one at VDD/2, all units selected, SWD toggled twice."""
    vdd = corner.vdd
    controls = [
        control("pren", vdd, 1, [], 8, 48),
        control("ctb", vdd, 0, [(0.3e-9, 1)], 4, 16),
        control("lo", vdd, 0, [], 1, 4),
        control("swd", vdd, 1, [(when, level) for when, level in zip(CHARGE_EDGES, (0, 1, 0, 1))], 2, 8),
    ]
    selects = []
    for line in range(4):
        selects.append(f"sel{line}")
        controls.append(control(selects[-1], vdd, 1, [], 2, SEL_FINS[line]))
    resistors = vc_resistors((Path(circuits) / "tau_register.sp").read_text(),
                             {"res_scale": corner.res_scale, "cap_scale": corner.cap_scale})
    registers, probes = [], ["v(swd)"]
    for name, level in CHARGE_LEVELS:
        registers += [f"vv{name} v{name} 0 {level * vdd:.6g}", register(name, f"v{name}", "swd", selects, loaded=False)]
        probes += [f"i(vv{name})"] + [f"v(x{name}.{node})" for node in dict.fromkeys(node for _, node, _ in resistors)]
    text = Template((ROOT / "benches/tau_charge_run.sp").read_text()).substitute(
        header=header(corner), circuits=Path(circuits).resolve(), bench_cells=BENCH_CELLS,
        controls="\n".join(controls), registers="\n".join(registers), step=f"{step:.3g}",
        stop=f"{CHARGE_EDGES[-1] + CHARGE_HOLD:.6e}", table="charge.txt", probes=" ".join(probes))
    return text, {"probes": probes, "resistors": resistors, "levels": [level * vdd for _, level in CHARGE_LEVELS]}


def edge_charges(t, current, edges, stop, lead=CHARGE_LEAD, quiet=CHARGE_QUIET):
    """Charge of current over each edge's window, from lead before the edge to lead before the next one (or
    stop), less the steady current of the state before and after the edge, each taken as the mean over the
    quiet span that ends the window before and the window itself."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2 or not np.all(np.isfinite(current)) or np.any(np.diff(t) <= 0):
        raise ValueError("the current and its time axis must be finite, equal in length and increasing")
    edges = np.asarray(edges, dtype=float)
    bounds = list(edges - lead) + [stop]
    if bounds[0] - quiet < t[0] or bounds[-1] > t[-1] or np.any(np.diff(bounds) <= quiet):
        raise ValueError("the edges leave no quiet span before each window or run past the table")

    # bounds snap to time points, because trap rings from point to point and an interpolated bound would
    # take a part of one swing
    def point(when):
        return int(np.argmin(np.abs(t - when)))

    def integral(first, last):
        return float(np.sum((current[first + 1:last + 1] + current[first:last]) * np.diff(t[first:last + 1])) / 2)
    charges = []
    for index, edge in enumerate(edges):
        start, end = point(bounds[index]), point(bounds[index + 1])
        early, late = point(t[start] - quiet), point(t[end] - quiet)
        before = integral(early, start) / (t[start] - t[early])
        after = integral(late, end) / (t[end] - t[late])
        charges.append(integral(start, end) - before * (edge - t[start]) - after * (t[end] - edge))
    return charges


def charge_figures(table, vdd, timing):
    """Charge drawn from VC past the unit resistors at each SWD edge, in aC, at VC = VDD and VDD/2, and the
    part not proportional to VC, Q(VDD) - 2 Q(VDD/2)."""
    t = table[:, 0]
    columns = probed(table, timing["probes"])
    falls, rises = (measure.crossings(t, columns["v(swd)"], vdd / 2, edge) for edge in ("fall", "rise"))
    # the driver settles from its zero initial condition first
    falls, rises = falls[falls > CHARGE_EDGES[0] / 2], rises[rises > CHARGE_EDGES[0] / 2]
    if falls.size != 2 or rises.size != 2 or not falls[0] < rises[0] < falls[1] < rises[1]:
        raise ValueError(f"SWD falls {falls.size} and rises {rises.size} times, not twice each in turn")
    edges = np.sort(np.concatenate([falls, rises]))
    figures = {}
    for (name, _), level in zip(CHARGE_LEVELS, timing["levels"]):
        drawn = -columns[f"i(vv{name})"]
        for _, node, ohms in timing["resistors"]:
            drawn = drawn - (level - columns[f"v(x{name}.{node})"]) / ohms
        charges = edge_charges(t, drawn, edges, t[-1])
        figures[name] = {"on_ac": [charges[0] * 1e18, charges[2] * 1e18], "off_ac": [charges[1] * 1e18, charges[3] * 1e18]}
    high, half = (figures[name] for name, _ in CHARGE_LEVELS)
    for kind in ("on_ac", "off_ac"):
        figures[f"excess_{kind}"] = [value - 2 * other for value, other in zip(high[kind], half[kind])]
    return figures


def charge_run(corner, step=STEP, tag="", folder=FOLDER, circuits=ROOT / "circuits"):
    deck, timing = charge_deck(corner, step, circuits)
    folder = Path(folder) / corner.name / f"charge{tag}"
    seconds = run(deck, folder, "charge")
    figures = charge_figures(spice.read_table(folder / "charge.txt"), corner.vdd, timing)
    figures.update(devices=transistors(expanded(deck)), cpu_s=seconds)
    return figures


def report_charge(corner, figures, stream=sys.stdout):
    print(f"charge {corner.name}: devices {figures['devices']}, analysis {figures['cpu_s']:.0f} s", file=stream)
    for name, level in CHARGE_LEVELS:
        for kind, label in (("on_ac", "turn-on"), ("off_ac", "turn-off")):
            print(f"{corner.name} VC {level * corner.vdd:.4g} V {label} aC: "
                  + " ".join(f"{value:+.2f}" for value in figures[name][kind]), file=stream)
    # every unit is selected, so a SWD edge is eight unit edges
    high = CHARGE_LEVELS[0][0]
    for kind, label in (("on_ac", "on"), ("off_ac", "off")):
        print(f"{corner.name}.charge_{label}_unit_ac = {figures[high][kind][-1] / 8:.4g}", file=stream)
        print(f"{corner.name}.charge_{label}_unit_excess_ac = {figures[f'excess_{kind}'][-1] / 8:.4g}", file=stream)


def bank_deck(corner, period=BANK_PERIOD, step=STEP, circuits=ROOT / "circuits"):
    """Pair 1 alone (P leading by a period at RT = 8) on one register pair a bank code, the code's bits on
    from the reset until S1 ends within the pair, VC held after it; and one register at RT = 8 for tau_S."""
    vdd = corner.vdd
    tau8, _ = estimates(corner)
    end = PAIR_FIRST + period + PAIR_RESET_WIDTH
    controls = [control("lo", vdd, 0, [], 1, 4), control("swd_t", vdd, 1, [(PAIR_FIRST, 0)], 2, 8)]
    controls += reset_controls("t", vdd)
    pairs, probes = [], ["v(vct)"]
    for code in BANK_CODES:
        selects, bank = [], []
        pairs += reset_controls(code, vdd)
        for line in range(4):
            selects.append(f"sel{line}_{code}")
            pairs.append(control(selects[-1], vdd, 1, [], 2, SEL_FINS[line]))
        for bit in range(8):
            if code >> bit & 1:
                bank.append(f"ct{bit}_{code}")
                pairs.append(control(bank[-1], vdd, 0, [(PAIR_FIRST + period + BANK_OFF, 1)], 1, 2 if bit >= 6 else 1))
            else:
                bank.append(f"ctb_{code}")
        pairs.append(control(f"swd_p{code}", vdd, 1, [(PAIR_FIRST, 0), (end, 1)], 2, 8))
        pairs.append(control(f"swd_n{code}", vdd, 1, [(PAIR_FIRST + period, 0), (end, 1)], 2, 8))
        for side in "pn":
            pairs.append(register(f"{side}{code}", f"vc{side}{code}", f"swd_{side}{code}", selects, bank=bank,
                                  az=f"az_{code}", pren=f"pren_{code}"))
            probes.append(f"v(vc{side}{code})")
    selects = []
    for line in range(4):
        selects.append(f"sel{line}_t")
        pairs.append(control(selects[-1], vdd, 1, [], 2, SEL_FINS[line]))
    pairs.append(register("t", "vct", "swd_t", selects, bank=["ctb_t"] * 8, az="az_t", pren="pren_t"))
    hold = end + BANK_HOLD
    stop = max(hold + 0.05e-9, PAIR_FIRST + 2 * tau8 * math.log(1 / TAU_LEVELS[1]) + 0.1e-9)
    text = Template((ROOT / "benches/tau_bank_run.sp").read_text()).substitute(
        header=header(corner), circuits=Path(circuits).resolve(), bench_cells=BENCH_CELLS,
        controls="\n".join(controls), pairs="\n".join(pairs), step=f"{step:.3g}", stop=f"{stop:.6e}",
        table="bank.txt", probes=" ".join(probes))
    return text, {"hold": hold, "probes": probes, "period": period}


def bank_figures(table, vdd, timing):
    """tau_S, and per bank code the weight of pair 1 against code 0 from ln(VC_N / VC_P) held after it, the
    bank capacitance it implies in C0 (1/weight - 1) and the weight's departure from 1 / (1 + NC/1024) in %
    of the period."""
    t = table[:, 0]
    columns = probed(table, timing["probes"])
    high, low = (measure.crossings(t, columns["v(vct)"], level * vdd, "fall") for level in TAU_LEVELS)
    if high.size != 1 or low.size != 1:
        raise ValueError(f"RT = 8: VC crosses {TAU_LEVELS} {high.size} and {low.size} times, not once")
    figures = {"tau8_ns": (low[0] - high[0]) / math.log(TAU_LEVELS[0] / TAU_LEVELS[1]) * 1e9, "weights": {},
               "capacitance": {}, "residues_pct": {}}
    logs = {}
    for code in BANK_CODES:
        held = [float(np.interp(timing["hold"], t, columns[f"v(vc{side}{code})"])) for side in "pn"]
        if min(held) <= 0 or held[1] <= held[0]:
            raise ValueError(f"NC = {code}: VC_P {held[0]:.4f} V is not below VC_N {held[1]:.4f} V after pair 1")
        logs[code] = math.log(held[1] / held[0])
    for code in BANK_CODES:
        weight = logs[code] / logs[0]
        figures["weights"][code] = weight
        figures["capacitance"][code] = 1 / weight - 1
        figures["residues_pct"][code] = 100 * (weight - 1 / (1 + code / BANK_RATIO))
    return figures


def bank_capacitors(netlist):
    """Cb0..Cb7 of the register in F, before cap_scale; a bit without its own capacitor reads 0."""
    netlist = re.sub(r"\n\+", " ", netlist)
    values = [0.0] * 8
    for bit, text in re.findall(r"(?im)^Cb([0-7])\s+\S+\s+\S+\s+(\S+)", netlist):
        values[int(bit)] = spice_value(text, {"cap_scale": 1.0})
    return values


def bank_fit(results, old, unit_ohms):
    """Bit capacitors (F, before cap_scale) that bring the single-bit weights closest to NC/1024 in the
    least-squares sense over the corners together. results maps a Corner to its bank_figures; a bit's
    capacitance in C0 moves by cap_scale / C0 a farad, with C0 = 8 tau_S / (R_U res_scale). Returns the new
    values, none below zero, and per corner the residues (% of the period) the fit predicts for every code."""
    if len(old) != 8 or not results:
        raise ValueError("the fit needs eight bit capacitors and at least one corner")
    slopes = {corner.name: corner.cap_scale * corner.res_scale * unit_ohms / (8 * figures["tau8_ns"] * 1e-9)
              for corner, figures in results.items()}
    new = []
    for bit in range(8):
        code = 1 << bit
        target = code / BANK_RATIO
        moves = [(slopes[corner.name], target - figures["capacitance"][code]) for corner, figures in results.items()]
        # a bit whose switch and wire alone outweigh its share gets no capacitor
        new.append(max(0.0, old[bit] + sum(slope * miss for slope, miss in moves) / sum(slope ** 2 for slope, _ in moves)))
    predicted = {}
    for corner, figures in results.items():
        slope = slopes[corner.name]
        predicted[corner.name] = {}
        for code in BANK_CODES:
            share = figures["capacitance"][code] + slope * sum(new[bit] - old[bit] for bit in range(8) if code >> bit & 1)
            predicted[corner.name][code] = 100 * (1 / (1 + share) - 1 / (1 + code / BANK_RATIO))
    return new, predicted


def bank_run(corner, step=STEP, tag="", folder=FOLDER, circuits=ROOT / "circuits"):
    deck, timing = bank_deck(corner, step=step, circuits=circuits)
    folder = Path(folder) / corner.name / f"bank{tag}"
    seconds = run(deck, folder, "bank")
    figures = bank_figures(spice.read_table(folder / "bank.txt"), corner.vdd, timing)
    figures.update(devices=transistors(expanded(deck)), cpu_s=seconds)
    return figures


def unit_resistance(netlist):
    """R_U before res_scale: the value shared by most resistors on VC."""
    values = [ohms for _, _, ohms in vc_resistors(netlist, {"res_scale": 1.0, "cap_scale": 1.0})]
    return max(set(values), key=values.count)


def report_bank(results, circuits=ROOT / "circuits", stream=sys.stdout):
    netlist = (Path(circuits) / "tau_register.sp").read_text()
    old = bank_capacitors(netlist)
    for corner, figures in results.items():
        print(f"bank {corner.name}: devices {figures['devices']}, analysis {figures['cpu_s']:.0f} s, "
              f"tau_S {figures['tau8_ns']:.4f} ns", file=stream)
        print(f"{corner.name} residue % of T by NC: " + " ".join(
            f"{code}:{figures['residues_pct'][code]:+.4f}" for code in BANK_CODES), file=stream)
        print(f"{corner.name}.bank_residue_pct = {max(abs(value) for value in figures['residues_pct'].values()):.4g}",
              file=stream)
    new, predicted = bank_fit(results, old, unit_resistance(netlist))
    print("fitted bit capacitors fF before cap_scale: " + " ".join(
        f"Cb{bit} {old[bit] * 1e15:.4g}->{new[bit] * 1e15:.4g}" for bit in range(8)), file=stream)
    for name, residues in predicted.items():
        print(f"{name} predicted residue % of T by NC: " + " ".join(
            f"{code}:{value:+.4f}" for code, value in residues.items()), file=stream)
        print(f"{name}.bank_predicted_residue_pct = {max(abs(value) for value in residues.values()):.4g}", file=stream)


def reset_chain(circuits=ROOT / "circuits"):
    """The FSM's reset and precharge sections as a subcircuit, ys released by HOLD instead of DONE, AMP and GO,
    with the wire load of every net that it keeps."""
    text = re.sub(r"\n\+", " ", (Path(circuits) / "tau_fsm.sp").read_text())
    lines = text.split("\n")
    first = next((index for index, line in enumerate(lines) if line.startswith(RESET_FIRST)), None)
    last = next((index for index, line in enumerate(lines) if line.startswith(RESET_LAST)), None)
    if first is None or last is None or last <= first:
        raise ValueError("tau_fsm.sp has no reset section ahead of its start section")
    devices, nets = [], set()
    for line in lines[first:last]:
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() not in "nrc":
            continue
        ends = words[1:5] if words[0][0].lower() == "n" else words[1:3]
        if any(re.fullmatch(RESET_OUTSIDE, net, re.I) for net in ends):
            continue
        devices.append(line)
        nets.update(net for net in ends if net not in ("VDD", "VSS"))
    for port in ("ys", "RST", "PREN"):
        if port not in nets:
            raise ValueError(f"the reset section of tau_fsm.sp has no net {port}")
    wires = [f"Cw_{net} {net} VSS {{wire_cap}}" for net in sorted(nets)]
    return "\n".join([".subckt reset_chain VDD VSS HOLD RST PREN",
                      f"Nhold ys HOLD VSS VSS nmos_rvt l=21n nfin={HOLD_FINS}"] + devices + wires + [".ends reset_chain"])


def slicer_deck(corner, seeds, step=STEP, cycles=4, hold=None, circuits=ROOT / "circuits"):
    """Pairs of nominal registers with mismatched slicers, one pair a seed, over several TAU cycles. Each pair has
    its own copy of the FSM's reset chain, which drives both slicers' AZ and both precharges as RST and PREN do in
    the TAU; its ys is held low for hold (by default the corner's time from DONE to AMP's fall in the release
    deck) and then recovers as in the FSM. The slicers of a seed draw from their own supply."""
    vdd = corner.vdd
    hold = RESET_HOLD[corner.name] if hold is None else hold
    tau8, tau1 = estimates(corner)
    circuits = Path(circuits)
    nominal = (circuits / "tau_slicer.sp").read_text()
    slicers = []
    for seed in seeds:
        generator = np.random.default_rng(seed)
        for side in "pn":
            slicers.append(drawn(nominal, "tau_slicer", f"tau_slicer_{side}{seed}", generator, VT_SIGMA, RES_SIGMA))

    reset = RESET_SPAN * corner.res_scale * corner.cap_scale

    # RT = 8 down to 8% above the threshold, then RT = 1 through it, with room for the azb step's share of
    # VC and the register's tau_S off the estimate
    predischarge = tau8 * math.log(1 / (1.08 * REFERENCE_RATIO))
    amplify = 0.15 * tau1 + 0.4e-9
    length = reset + 0.1e-9 + predischarge + 0.06e-9 + amplify + 0.1e-9
    holds, swd, amp = [], [], []
    starts = [0.1e-9 + index * length for index in range(cycles)]
    for start in starts:
        holds += [(start, 1), (start + hold, 0)]
        begin = start + reset + 0.1e-9
        swd += [(begin, 0), (begin + predischarge, 1), (begin + predischarge + 0.06e-9, 0),
                (begin + predischarge + 0.06e-9 + amplify, 1)]
        amp += [(start, 1), (begin + predischarge + 0.03e-9, 0)]
    controls = [
        control("hold", vdd, 0, holds, 4, 16),
        control("swd", vdd, 1, swd, 4, 16),
        control("sel_on", vdd, 1, [], 4, 16),
        control("sel_amp", vdd, 1, amp, 4, 16),
        control("ctb", vdd, 1, [(start + change, level) for start in starts for change, level in ((0.0, 0), (reset - 0.05e-9, 1))], 4, 16),
        control("lo", vdd, 0, [], 1, 4),
        control("hi", vdd, 1, [], 1, 4),
    ]
    first = seeds[0]
    pairs, probes = [], [f"v(az{first})", f"v(pren{first})"]
    for seed in seeds:
        selects = ["sel_on", "sel_amp", "sel_amp", "sel_amp"]
        pairs += [f"vs{seed} vdd vs{seed} 0", f"xreset{seed} vdd 0 hold az{seed} pren{seed} reset_chain",
                  f"cw_az{seed} az{seed} 0 {{wire_cap}}", f"cw_pren{seed} pren{seed} 0 {{wire_cap}}"]
        for side in "pn":
            pairs.append(register(f"{side}{seed}", f"vc{side}{seed}", "swd", selects, slicer=f"tau_slicer_{side}{seed}",
                                  cmp=f"cmp{side}{seed}", az=f"az{seed}", pren=f"pren{seed}")
                         .replace(f"xs{side}{seed} vdd ", f"xs{side}{seed} vs{seed} "))
            probes += [f"v(vc{side}{seed})", f"v(cmp{side}{seed})"]
        probes += [f"i(vs{seed})", f"v(pren{seed})"] if seed != first else [f"i(vs{seed})"]
    stop = starts[-1] + length
    text = Template((ROOT / "benches/tau_slicer_run.sp").read_text()).substitute(
        header=header(corner), root=circuits.resolve().parent, slicers="\n".join(slicers + [reset_chain(circuits)]),
        bench_cells=BENCH_CELLS, controls="\n".join(controls), pairs="\n".join(pairs), step=f"{step:.3g}",
        stop=f"{stop:.6e}", table="slicer.txt", probes=" ".join(probes))
    return text, {"starts": starts, "length": length, "probes": probes, "seeds": list(seeds), "az": f"v(az{first})",
                  "pren": [f"v(pren{seed})" for seed in seeds], "predischarge": [start + reset + 0.1e-9 for start in starts]}


def slicer_figures(table, vdd, timing, skip=2):
    """Per seed, the firing offset referred to the TAU input ((P - N) / 8) in each cycle after the first skip,
    the VC level at firing, and the check that CMP falls with AZ, stays low until VC crosses and rises once."""
    t = table[:, 0]
    columns = probed(table, timing["probes"])
    az = columns[timing.get("az", "v(az)")]
    az_rises = measure.crossings(t, az, vdd / 2, "rise")
    az_falls = measure.crossings(t, az, vdd / 2, "fall")
    cycles = len(timing["starts"])
    if az_rises.size != cycles or az_falls.size != cycles:
        raise ValueError(f"AZ rises {az_rises.size} and falls {az_falls.size} times for {cycles} cycles")
    releases = {name: measure.crossings(t, columns[name], vdd / 2, "rise") for name in timing.get("pren", [])}
    for name, released in releases.items():
        for index, begin in enumerate(timing["predischarge"]):
            if not np.any((released > timing["starts"][index]) & (released < begin)):
                raise ValueError(f"{name} has not released the precharge when the pre-discharge of cycle {index} starts")
    # a cycle ends where the next reset starts to lift AZ: CMP may fall with azb before AZ is at VDD/2
    lifts = measure.crossings(t, az, 0.1 * vdd, "rise")
    bounds = [az_rises[0]]
    for index in range(1, cycles):
        lift = lifts[(lifts > az_falls[index - 1]) & (lifts <= az_rises[index])]
        if lift.size != 1:
            raise ValueError(f"AZ leaves VSS {lift.size} times before cycle {index}")
        bounds.append(lift[0])
    bounds.append(t[-1])
    reset = {"reset_ns": float(np.mean(az_falls - az_rises) * 1e9)}
    if releases:
        released = releases[timing["pren"][0]]
        reset["precharge_ns"] = float(np.mean([released[released > rise][0] - rise for rise in az_rises]) * 1e9)
    result = {}
    for seed in timing["seeds"]:
        fired = {}
        for side in "pn":
            cmp = columns[f"v(cmp{side}{seed})"]
            vc = columns[f"v(vc{side}{seed})"]
            times, levels = [], []
            for index in range(cycles):
                window = (t >= az_rises[index] + RELEASE) & (t < bounds[index + 1])
                rises = measure.crossings(t[window], cmp[window], vdd / 2, "rise")
                falls = measure.crossings(t[window], cmp[window], vdd / 2, "fall")
                if index >= skip and (rises.size != 1 or falls.size != 0):
                    raise ValueError(f"seed {seed} {side}: CMP rises {rises.size} and falls {falls.size} times in cycle {index}")
                if rises.size == 0:
                    raise ValueError(f"seed {seed} {side}: CMP never rises in cycle {index}")
                quiet = (t >= az_falls[index]) & (t < rises[0] - 0.05e-9)
                if index >= skip and np.max(cmp[quiet]) > 0.1 * vdd:
                    raise ValueError(f"seed {seed} {side}: CMP reaches {np.max(cmp[quiet]):.3f} V before firing in cycle {index}")
                if index >= skip and rises[0] < az_falls[index]:
                    raise ValueError(f"seed {seed} {side}: CMP rose while AZ was high in cycle {index}")
                times.append(rises[0])
                levels.append(float(np.interp(rises[0], t, vc)))
            fired[side] = (np.array(times), np.array(levels))
        offsets = (fired["p"][0] - fired["n"][0])[skip:] / GAIN
        result[seed] = {**reset, "offsets_ps": list(offsets * 1e12), "offset_ps": float(np.mean(offsets) * 1e12),
                        "spread_ps": float(np.ptp(offsets) * 1e12),
                        "level_v": float(np.mean(np.concatenate([fired["p"][1][skip:], fired["n"][1][skip:]])))}

        # mean supply current of one slicer over the whole cycles after the first skip
        if f"i(vs{seed})" in columns:
            window = t >= az_rises[skip]
            span = t[window][-1] - t[window][0]
            if span <= 0:
                raise ValueError(f"seed {seed}: no time after cycle {skip} for the supply current")
            result[seed]["supply_ua"] = float(np.trapezoid(columns[f"i(vs{seed})"][window], t[window]) / span / 2 * 1e6)
    return result


def release_deck(corner, step=STEP, frequency=4.0e9, phi=1 / 1024, lead=29, cycles=6, release=0.4e-9,
                 circuits=ROOT / "circuits", leads=None):
    """The TAU with the TDC's input stage over cycles reference periods at one phi and LEAD, RSTN low from the
    start and released release after the second FREF edge; circuits is the folder of the TAU's netlists.
    leads, if given, is the LEAD of each cycle from the third on, launched as the logic launches it."""
    vdd = corner.vdd
    if leads is not None:
        leads = [int(value) for value in leads]
        if not leads or any(not 0 <= value < 64 for value in leads):
            raise ValueError("each LEAD must lie in 0..63")
        cycles = len(leads) + 2
    fref = tau_bench.fref_edges(frequency, [phi] * (cycles + 1))
    code = codes([phi])[0]
    stop = fref[-1] + 0.2e-9
    sources = tau_bench.clocks(corner, frequency, fref, stop)
    held = tau_bench.driven("rstn", [0.0, tau_bench.RELEASE, tau_bench.RELEASE + 20e-12], [0.0, 0.0, vdd], 200)
    if held not in sources:
        raise ValueError("the clocks of the tau bench no longer drive RSTN as expected")
    start = fref[1] + release
    sources[sources.index(held)] = tau_bench.driven("rstn", [0.0, start, start + 20e-12], [0.0, 0.0, vdd], 200)
    bits = [(f"nr{bit}", (code.nr >> bit) & 1) for bit in range(3)] + \
           [(f"nc{bit}", (code.nc >> bit) & 1) for bit in range(8)] + [("seldly", code.seldly)]
    lines = [tau_bench.driven(name, [0.0], [vdd if value else 0.0], 200) for name, value in bits]
    schedule = [lead] * cycles if leads is None else leads[:1] * 2 + leads
    changes = [edge + tau_bench.CODE_DELAY for edge in fref[1:cycles]]
    for bit in range(6):
        lines.append(tau_bench.bit_source(f"lead{bit}", [(value >> bit) & 1 for value in schedule], changes, vdd))
    nets = [name for name, _ in bits] + [f"lead{bit}" for bit in range(6)]
    lines += [f"cw_{name} {name} 0 {{wire_cap}}" for name in nets]
    probes = [f"v({net})" for net in RELEASE_NETS] + [f"v(xtau.{net})" for net in RELEASE_INSIDE]
    text = Template((ROOT / "benches/tau_release.sp").read_text()).substitute(
        header=header(corner), circuits=Path(circuits).resolve(), sources="\n".join(sources), codes="\n".join(lines),
        step=f"{step:.3g}", stop=f"{stop:.6e}", table="release.txt", probes=" ".join(probes))
    return text, {"fref": fref, "release": start, "probes": probes, "leads": schedule}


def release_figures(table, vdd, timing, compare=True):
    """Per reference cycle: the first firing after FREF and after AMP, the output t(CMP_N) - t(CMP_P), EARLY and
    LATE as the next FREF edge captures them and how long they hold past it, whether the next cycle converts, the
    length of the reset that follows the firing, the PULSE_F pulses and how long before the capture the next
    snapshot was armed; the highest EARLY and LATE while RSTN is
    low; over the whole cycles that fire and have a next one, those whose LATE differs from the loss of the
    next cycle, and the latest first firing that keeps the next; with LEAD per cycle, the codes without a flag;
    and with compare, the first whole cycle after the release against the mean of the later ones, all of which
    must fire."""
    t = table[:, 0]
    columns = probed(table, timing["probes"])
    fref = measure.crossings(t, columns["v(fref)"], vdd / 2, "rise")
    release = measure.crossings(t, columns["v(rstn)"], vdd / 2, "rise")
    if fref.size != len(timing["fref"]):
        raise ValueError(f"{fref.size} FREF edges at the pin for {len(timing['fref'])} placed")
    if release.size != 1:
        raise ValueError(f"RSTN rises {release.size} times, not once")
    held = (t >= fref[0] - 1e-9) & (t < release[0])
    if not np.any(held):
        raise ValueError("RSTN is not low before the first FREF edge")
    rises = {side: measure.crossings(t, columns[f"v(cmp_{side})"], vdd / 2, "rise") for side in "pn"}
    amp = measure.crossings(t, columns["v(xtau.amp)"], vdd / 2, "rise") if "v(xtau.amp)" in columns else np.array([])
    resets = []
    if "v(xtau.rst)" in columns:
        falls = measure.crossings(t, columns["v(xtau.rst)"], vdd / 2, "fall")
        resets = [(rise, falls[falls > rise][0]) for rise in measure.crossings(t, columns["v(xtau.rst)"], vdd / 2, "rise")
                  if np.any(falls > rise)]
    pulses = measure.crossings(t, columns["v(xtau.pulse_f)"], vdd / 2, "rise") if "v(xtau.pulse_f)" in columns else None
    armed = measure.crossings(t, columns["v(xtau.armed)"], vdd / 2, "rise") if "v(xtau.armed)" in columns else None
    changes = [np.concatenate([measure.crossings(t, columns[f"v({name})"], vdd / 2, edge) for edge in ("rise", "fall")])
               for name in ("early", "late")]
    cycles = []
    for index, start in enumerate(fref[:-1]):
        stop = fref[index + 1]
        fired = {side: times[(times > start) & (times < stop)] for side, times in rises.items()}
        flags = [float(np.interp(stop - 10e-12, t, columns[f"v({name})"])) > vdd / 2 for name in ("early", "late")]
        cycle = {"start": float(start), "early": flags[0], "late": flags[1], "first_ns": None, "output_ps": None,
                 "after_amp_ns": None, "lead": timing["leads"][index] if "leads" in timing else None,
                 "reset_ns": None, "pulses_f": None if pulses is None else int(np.sum((pulses > start) & (pulses < stop)))}
        after = np.concatenate([times[times > stop - 10e-12] for times in changes])
        cycle["hold_ps"] = float((after.min() - stop) * 1e12) if after.size else None
        ready = None if armed is None else armed[(armed > start) & (armed < stop)]
        cycle["slack_ps"] = float((stop - ready[-1]) * 1e12) if ready is not None and ready.size else None
        if fired["p"].size and fired["n"].size:
            first = min(fired["p"][0], fired["n"][0])
            cycle["first_ns"] = (first - start) * 1e9
            cycle["output_ps"] = (fired["n"][0] - fired["p"][0]) * 1e12
            amplify = amp[(amp > start) & (amp < stop)]
            if amplify.size:
                cycle["after_amp_ns"] = (first - amplify[0]) * 1e9
        elif fired["p"].size or fired["n"].size:
            if compare:
                raise ValueError(f"only one slicer fires in the cycle of the FREF edge at {start:.4e} s")
            cycle["first_ns"] = (np.concatenate([fired["p"], fired["n"]])[0] - start) * 1e9
        if cycle["first_ns"] is not None:
            following = [fall - rise for rise, fall in resets if start + cycle["first_ns"] * 1e-9 < rise < stop]
            cycle["reset_ns"] = following[0] * 1e9 if following else None
        cycles.append(cycle)
    for cycle, following in zip(cycles, cycles[1:] + [None]):
        cycle["costs_next"] = None if following is None or cycle["output_ps"] is None else following["output_ps"] is None
    figures = {"cycles": cycles, "held_early_v": float(np.max(columns["v(early)"][held])),
               "held_late_v": float(np.max(columns["v(late)"][held]))}
    whole = [index for index, cycle in enumerate(cycles) if cycle["start"] > release[0]]
    judged = [index for index in whole if cycles[index]["costs_next"] is not None]
    kept = [cycles[index]["first_ns"] for index in judged if not cycles[index]["costs_next"]]
    figures.update(late_mismatch=[index for index in judged if cycles[index]["late"] != cycles[index]["costs_next"]],
                   latest_free_ns=max(kept) if kept else None)
    if "leads" in timing:
        clean = [cycles[index]["lead"] for index in whole
                 if cycles[index]["output_ps"] is not None and not (cycles[index]["early"] or cycles[index]["late"])]
        figures["lead_window"] = (min(clean), max(clean)) if clean else None
    if not compare:
        return figures
    if len(whole) < 3:
        raise ValueError(f"{len(whole)} whole cycles after the release, at least 3 needed")
    missing = [index for index in whole if cycles[index]["output_ps"] is None]
    if missing:
        raise ValueError(f"cycles {missing} after the release have no firing")
    first, steady = cycles[whole[0]], [cycles[index] for index in whole[1:]]
    figures.update(first_cycle=whole[0],
                   first_shift_ps=(first["first_ns"] - np.mean([item["first_ns"] for item in steady])) * 1e3,
                   output_shift_ps=first["output_ps"] - float(np.mean([item["output_ps"] for item in steady])),
                   steady_spread_ps=float(np.ptp([item["output_ps"] for item in steady])))
    return figures


def sweep_netlist(circuits, folder):
    """The TAU leaves and the TDC's input stage from circuits, as one netlist file in folder, and the nominal TAU."""
    circuits = Path(circuits)
    leaves = "\n".join((circuits / f"{leaf}.sp").read_text() for leaf in tau_bench.LEAVES + [tau_bench.LOAD])
    netlist = Path(folder) / "netlist.sp"
    netlist.write_text(leaves + "\n")
    parent = (circuits / "tau.sp").read_text()
    return netlist, tau_bench.mismatched(tau_bench.leaf_text(netlist), parent, 0, 0.0, 0.0)


@dataclass(frozen=True)
class SweepCorner:
    name: str
    vdd: float
    header: Path
    netlist: Path


def sweep_figures(edges, phis, vdd):
    """Flags of each cycle, and the error (% of T_CKV) of each converted cycle with the mean of those removed,
    as the model bench reads the nominal sweep. A cycle with a flag or a missing comparator edge is dropped."""
    fref = edges["fref"]
    if len(fref) != len(phis) + 1:
        raise ValueError(f"{len(fref)} FREF edges at the pin for {len(phis) + 1} placed")
    read = tau_bench.flags(edges, fref, vdd, strict=False)
    kept, dropped = [], []
    for index, phi in enumerate(phis):
        start, stop = fref[index], fref[index + 1]
        cmp_p, cmp_n = tau_bench.comparator_edges(edges, start, stop)
        if any(read[index]) or cmp_p.size == 0 or cmp_n.size == 0:
            dropped.append(index)
            continue
        kept += tau_error.cycles([start], edges["ckv_fall"], cmp_p[:1], cmp_n[:1], [phi])
    figures = {"marks": tau_bench.marks(read), "dropped": dropped, "phis": [item.phi for item in kept],
               "errors_pct": [], "error_pct": None, "offset_pct": None}
    if kept:
        values = np.array([item.error_pct for item in kept])
        mean = float(values.mean())
        figures.update(errors_pct=list(values - mean), error_pct=float(np.max(np.abs(values - mean))),
                       offset_pct=mean, outputs_ps=[item.output * 1e12 for item in kept])
    return figures


def segment_leads(phis, base, slope, segment):
    """LEAD with a second feed-forward term over each coarse segment: base, plus slope codes over one full phi
    from the top six bits of phi as the encoder takes them, plus segment codes over one segment from the three
    bits of phi below NR, each term rounded down and the sum clamped to 0..63."""
    result = []
    for phi in phis:
        phase = phase_code(phi)
        value = base + (slope * (phase >> 10)) // 64 + (segment * ((phase >> 10) & 7)) // 8
        result.append(min(63, max(0, value)))
    return result


def relaunched(text, frequency, phis, old, new, vdd):
    """The sweep deck with its LEAD sources carrying new in place of old, launched at the same edges."""
    fref = tau_bench.fref_edges(frequency, list(phis) + [phis[-1]])
    changes = [edge + tau_bench.CODE_DELAY for edge in fref[:-1]][1:]
    for bit in range(6):
        before = tau_bench.bit_source(f"lead{bit}", [(value >> bit) & 1 for value in old], changes, vdd)
        if before not in text:
            raise ValueError(f"the sweep deck does not hold the source of lead{bit} as expected")
        text = text.replace(before, tau_bench.bit_source(f"lead{bit}", [(value >> bit) & 1 for value in new], changes, vdd))
    return text


def sweep_run(corner, base, scale=1.0, tag="", folder=FOLDER, frequency=4.0e9, circuits=ROOT / "circuits",
              segment=None, slope=tau_bench.LEAD_SLOPE):
    """The model bench's nominal 16-point sweep: seed 0, LEAD from base and the logic's slope, or with segment
    given, from segment_leads with slope and segment. scale multiplies the tolerances of the step control."""
    folder = Path(folder).resolve() / corner.name / f"sweep{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist, nominal = sweep_netlist(circuits, folder)
    head = folder / "header.sp"
    head.write_text(header(corner) + "\n")
    phis = tau_bench.phases()
    target = SweepCorner(corner.name, corner.vdd, head, netlist)
    text, _, encoded = tau_bench.sweep_deck(target, frequency, 0, phis, nominal, base, scale)
    leads = [code.lead for code in encoded]
    if segment is not None:
        chosen = segment_leads(phis, base, slope, segment)
        text = relaunched(text, frequency, phis, leads, chosen, corner.vdd)
        leads = chosen
    seconds = run(text, folder, "sweep")
    figures = sweep_figures(tau_bench.waves(folder / "edges.txt", corner.vdd), phis, corner.vdd)
    figures.update(cpu_s=seconds, leads=leads, base=base,
                   tau_devices=tau_bench.transistors(tau_bench.leaf_text(netlist) + "\n" + (Path(circuits) / "tau.sp").read_text()))
    return figures


def report_sweep(corner, figures, stream=sys.stdout):
    print(f"sweep {corner.name}: tau devices {figures['tau_devices']}, base {figures['base']}, "
          f"analysis {figures['cpu_s']:.0f} s", file=stream)
    print(f"{corner.name} LEAD by cycle: " + " ".join(str(value) for value in figures["leads"]), file=stream)
    print(f"{corner.name} flags: {figures['marks']}, dropped {len(figures['dropped'])}", file=stream)
    if figures["error_pct"] is None:
        print(f"{corner.name}: no converted cycle", file=stream)
        return
    print(f"{corner.name} error % by phi: " + " ".join(f"{phi:.3f}:{value:+.2f}" for phi, value
                                                     in zip(figures["phis"], figures["errors_pct"])), file=stream)
    print(f"{corner.name} output ps: " + " ".join(f"{value:+.1f}" for value in figures["outputs_ps"]), file=stream)
    print(f"{corner.name}.sweep_error_pct = {figures['error_pct']:.4g}", file=stream)
    print(f"{corner.name}.sweep_offset_pct = {figures['offset_pct']:.4g}", file=stream)


def release_run(corner, step=STEP, tag="", folder=FOLDER, **options):
    deck, timing = release_deck(corner, step, **options)
    folder = Path(folder) / corner.name / f"release{tag}"
    seconds = run(deck, folder, "release")
    figures = release_figures(spice.read_table(folder / "release.txt"), corner.vdd, timing,
                              compare=options.get("leads") is None)
    figures["devices"] = transistors(expanded(deck))
    figures["tau_devices"] = tau_transistors(options.get("circuits", ROOT / "circuits"))
    figures["cpu_s"] = seconds
    return figures


def tau_transistors(circuits=ROOT / "circuits"):
    """Transistors of the TAU alone, from its leaves in circuits."""
    circuits = Path(circuits)
    leaves = "\n".join((circuits / f"{leaf}.sp").read_text() for leaf in tau_bench.LEAVES)
    return tau_bench.transistors(leaves + "\n" + (circuits / "tau.sp").read_text())


def report_release(corner, figures, stream=sys.stdout):
    print(f"release {corner.name}: devices {figures['devices']} (tau {figures['tau_devices']}), "
          f"analysis {figures['cpu_s']:.0f} s", file=stream)
    for index, cycle in enumerate(figures["cycles"]):
        if cycle["first_ns"] is None:
            fired = "no firing"
        elif cycle["output_ps"] is None:
            fired = f"one slicer fires, at {cycle['first_ns']:.4f} ns"
        else:
            fired = f"first firing {cycle['first_ns']:.4f} ns, output {cycle['output_ps']:+.2f} ps"
        if cycle["after_amp_ns"] is not None:
            fired += f", {cycle['after_amp_ns']:+.3f} ns after AMP"
        if cycle["lead"] is not None:
            fired = f"LEAD {cycle['lead']}, " + fired
        if cycle["costs_next"] is not None:
            fired += ", costs the next cycle" if cycle["costs_next"] else ", next cycle converts"
        if cycle["reset_ns"] is not None:
            fired += f", reset {cycle['reset_ns']:.3f} ns"
        if cycle["pulses_f"] is not None:
            fired += f", {cycle['pulses_f']} PULSE_F"
        print(f"{corner.name} cycle {index}: {fired}, EARLY {int(cycle['early'])} LATE {int(cycle['late'])}"
              + ("" if cycle["hold_ps"] is None else f" held {cycle['hold_ps']:.0f} ps")
              + ("" if cycle["slack_ps"] is None else f", armed {cycle['slack_ps']:.0f} ps before the capture")
              + (" (first whole cycle)" if index == figures.get("first_cycle") else ""), file=stream)
    print(f"{corner.name}: LATE differs from the loss of the next cycle in cycles {figures['late_mismatch'] or 'none'}",
          file=stream)
    if figures["latest_free_ns"] is not None:
        print(f"{corner.name}.release_latest_free_ns = {figures['latest_free_ns']:.4g}", file=stream)
    if figures.get("lead_window") is not None:
        print(f"{corner.name}: LEAD without a flag {figures['lead_window'][0]} to {figures['lead_window'][1]}", file=stream)
    for key in ("held_early_v", "held_late_v", "first_shift_ps", "output_shift_ps", "steady_spread_ps"):
        if key in figures:
            print(f"{corner.name}.release_{key} = {figures[key]:.4g}", file=stream)


def transistors(text):
    """Transistors in the top level of a deck, its subcircuits expanded."""
    text = re.sub(r"\n\+", " ", text)
    bodies = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        bodies[match.group(1).lower()] = match.group(2)
    top = re.sub(r"(?ims)^\.subckt\s.*?^\.ends[^\n]*", "", text)

    def count(body):
        total = len(re.findall(r"(?im)^n\S*\s", body))
        for line in re.findall(r"(?im)^x\S*\s.*$", body):
            words = [word for word in line.split() if "=" not in word]
            name = words[-1].lower()
            if name not in bodies:
                raise ValueError(f"no subcircuit {name}")
            total += count(bodies[name])
        return total
    return count(top)


def expanded(deck):
    """The deck with its .include lines of project circuits read in, for counting."""
    def read(match):
        path = Path(match.group(1))
        return path.read_text() if path.is_relative_to(ROOT) else ""
    return re.sub(r'(?im)^\.include\s+"([^"]+)"', read, deck)


def run(deck, folder, name):
    log = spice.run(deck, folder, name, minutes=60)
    seconds = re.findall(r"Total analysis time \(seconds\) =\s*([0-9.eE+-]+)", log)
    if not seconds:
        raise spice.SimulationError(f"{name}: the log gives no analysis time")
    return float(seconds[-1])


def register_run(corner, step=STEP, tag="", common=COMMON, folder=FOLDER):
    deck, timing = register_deck(corner, step, common)
    folder = Path(folder) / corner.name / f"register{tag}"
    seconds = run(deck, folder, "register")
    figures = register_figures(spice.read_table(folder / "register.txt"), corner.vdd, timing)
    figures["devices"] = transistors(expanded(deck))
    figures["cpu_s"] = seconds
    return figures


def slicer_run(corner, seeds, step=STEP, tag="", folder=FOLDER, **timing_options):
    deck, timing = slicer_deck(corner, seeds, step, **timing_options)
    folder = Path(folder) / corner.name / f"slicer{tag}"
    seconds = run(deck, folder, "slicer")
    result = slicer_figures(spice.read_table(folder / "slicer.txt"), corner.vdd, timing)
    return result, transistors(expanded(deck)), seconds


def report_register(corner, figures, stream=sys.stdout):
    print(f"register {corner.name}: devices {figures['devices']}, analysis {figures['cpu_s']:.0f} s", file=stream)
    for key in ("tau8_ns", "tau3_ns", "tau1_ns", "ratio_3_8", "ratio_1_8", "static_residue_pct", "held_residue_pct",
                "residue_pct", "pulse_gain_pct", "excess_ps", "pulse_difference_ps"):
        print(f"{corner.name}.{key} = {figures[key]:.6g}", file=stream)
    print(f"{corner.name}.headroom = {headroom(figures['tau8_ns'] * 1e-9, max(0.0, figures['excess_ps'] * 1e-12)):.4g}",
          file=stream)
    for key, label in (("static_pct", "static"), ("held_pct", "held"), ("errors_pct", "readout")):
        print(f"{corner.name} {label} error % by NR: " + " ".join(f"{value:+.3f}" for value in figures[key]), file=stream)


def pair_run(corner, frequency, readout_units=8, step=STEP, tag="", folder=FOLDER, circuits=ROOT / "circuits"):
    deck, timing = pair_deck(corner, 1 / frequency, readout_units, step, circuits)
    folder = Path(folder) / corner.name / f"pair_{frequency / 1e9:g}g_rt{readout_units}{tag}"
    seconds = run(deck, folder, "pair")
    figures = pair_figures(spice.read_table(folder / "pair.txt"), corner.vdd, timing)
    figures.update(devices=transistors(expanded(deck)), cpu_s=seconds, frequency=frequency, readout_units=readout_units)
    return figures


def report_pair(corner, figures, stream=sys.stdout):
    label = f"{corner.name} {figures['frequency'] / 1e9:g} GHz"
    print(f"pair {label}: readout at RT = {figures['readout_units']}, devices {figures['devices']}, "
          f"analysis {figures['cpu_s']:.0f} s", file=stream)
    due = 100 * (PAIR_UNITS[1] - PAIR_UNITS[0]) / 8
    for spacing in SPACINGS:
        results = " ".join(f"NR {units} {figures[f'result_{spacing}{units}_pct']:.3f}%" for units in PAIR_UNITS)
        print(f"{label} {spacing} spacing: {results}, difference {figures[f'difference_{spacing}_pct']:.3f}% "
              f"(due {due:g}%), error {figures[f'error_{spacing}_pct']:+.3f}%", file=stream)
    for spacing in SPACINGS:
        results = " ".join(f"NR {units} {figures[f'level_result_{spacing}{units}_pct']:.3f}%" for units in PAIR_UNITS)
        print(f"{label} {spacing} spacing at VC = {READOUT_LEVEL} VDD: {results}, difference "
              f"{figures[f'level_difference_{spacing}_pct']:.3f}%, error {figures[f'level_error_{spacing}_pct']:+.3f}%",
              file=stream)
    for spacing in SPACINGS:
        for prefix in ("", "level_"):
            print(f"{corner.name}.pair_{figures['frequency'] / 1e9:g}g_{spacing}_{prefix}error_pct = "
                  f"{figures[f'{prefix}error_{spacing}_pct']:.4g}", file=stream)


def report_slicer(corner, result, devices, seconds, stream=sys.stdout):
    print(f"slicer {corner.name}: devices {devices}, analysis {seconds:.0f} s", file=stream)
    first = next(iter(result.values()))
    if "precharge_ns" in first:
        print(f"{corner.name} reset {first['reset_ns']:.3f} ns, precharge released {first['precharge_ns']:.3f} ns "
              "after AZ rises", file=stream)
    for seed, item in sorted(result.items()):
        print(f"{corner.name} seed {seed}: offset {item['offset_ps']:+.3f} ps (cycles "
              + " ".join(f"{value:+.3f}" for value in item["offsets_ps"])
              + f"), fires at VC = {item['level_v']:.4f} V"
              + (f", {item['supply_ua']:.1f} uA a slicer" if "supply_ua" in item else ""), file=stream)
    worst = max(abs(item["offset_ps"]) for item in result.values())
    print(f"{corner.name}.slicer_offset_max_ps = {worst:.4g}", file=stream)
    currents = [item["supply_ua"] for item in result.values() if "supply_ua" in item]
    if currents:
        print(f"{corner.name}.slicer_supply_ua = {np.mean(currents):.4g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["register", "slicer", "release", "sweep", "pair", "charge", "bank", "all"])
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--half-step", action="store_true")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--frequency", help="GHz; pair runs take a comma-separated list (3.0,5.0 if not given), "
                        "release and sweep runs one (4.0 if not given)")
    parser.add_argument("--readout", type=int, choices=(1, 8), default=8, help="pair run: RT of the readout")
    parser.add_argument("--phi", type=float, default=1 / 1024, help="release run")
    parser.add_argument("--lead", type=int, help="release run; the corner's preset if not given")
    parser.add_argument("--leads", help="release run: the LEAD of each cycle from the first whole one on, comma-separated")
    parser.add_argument("--base", type=int, help="sweep run: the LEAD base; the corner's preset if not given")
    parser.add_argument("--slope", type=int, default=tau_bench.LEAD_SLOPE, help="sweep run with --segment: LEAD codes over phi")
    parser.add_argument("--segment", type=int, help="sweep run: LEAD codes over one coarse segment, added to the slope")
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits", help="the folder of the TAU netlists (slicer, release, sweep, pair, charge and bank runs)")
    parser.add_argument("--tag", default="", help="added to the run folder's name")
    options = parser.parse_args(argv)
    names = options.corner.split(",")
    try:
        frequencies = [float(value) for value in (options.frequency or ("3.0,5.0" if options.part == "pair" else "4.0")).split(",")]
    except ValueError:
        parser.error(f"unreadable frequency list {options.frequency}")
    if options.part != "pair" and len(frequencies) != 1:
        parser.error("only the pair run takes more than one frequency")
    options.frequency = frequencies[0]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or options.seeds < 1:
        parser.error(f"unknown corner {unknown} or no seed")
    if (options.lead is not None and not 0 <= options.lead < 64) or not 0 <= options.phi < 1 \
            or not all(3.0 <= value <= 5.0 for value in frequencies):
        parser.error("LEAD must lie in 0..63, phi in [0, 1) and the frequency in 3.0 to 5.0 GHz")
    step, tag = (STEP / 2, "_half") if options.half_step else (STEP, "")
    jobs = []
    for name in names:
        for part in ("register", "slicer", "release", "sweep", "charge", "bank"):
            if options.part == part or (options.part == "all" and part in ("register", "slicer")):
                jobs.append((part, CORNERS[name]))
        if options.part == "pair":
            jobs += [("pair", CORNERS[name], value * 1e9) for value in frequencies]

    def work(job):
        part, corner = job[:2]
        if part == "pair":
            return pair_run(corner, job[2], options.readout, step, f"{options.tag}{tag}", options.folder, options.circuits)
        if part == "charge":
            return charge_run(corner, step, f"{options.tag}{tag}", options.folder, options.circuits)
        if part == "bank":
            return bank_run(corner, step, f"{options.tag}{tag}", options.folder, options.circuits)
        if part == "register":
            return register_run(corner, step, tag, folder=options.folder)
        if part == "slicer":
            return slicer_run(corner, range(1, options.seeds + 1), step, tag, folder=options.folder,
                              circuits=options.circuits)
        # the release deck keeps a forced step, which must be 1 ps at ff to run through
        release_step = step / 2 if corner.name == "ff" else step
        if part == "sweep":
            base = tau_preset.lead(corner) if options.base is None else options.base
            shape = "" if options.segment is None else f"_slope{options.slope}_segment{options.segment}"
            return sweep_run(corner, base, tau_bench.tolerance_scale(),
                             f"_{options.frequency:g}g_base{base}{shape}{options.tag}{tag}",
                             folder=options.folder, frequency=options.frequency * 1e9, circuits=options.circuits,
                             segment=options.segment, slope=options.slope)
        lead = tau_preset.lead(corner) if options.lead is None else options.lead
        leads = None if options.leads is None else [int(value) for value in options.leads.split(",")]
        name = f"lead{lead}" if leads is None else f"leads{leads[0]}to{leads[-1]}"
        suffix = f"_{options.frequency:g}g_{name}_phi{options.phi:.4f}{options.tag}{tag}"
        return release_run(corner, release_step, suffix, folder=options.folder, frequency=options.frequency * 1e9,
                           phi=options.phi, lead=lead, leads=leads, circuits=options.circuits)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(work, jobs))
    for job, result in zip(jobs, results):
        part, corner = job[:2]
        if part == "pair":
            report_pair(corner, result)
        elif part == "charge":
            report_charge(corner, result)
        elif part == "bank":
            continue
        elif part == "register":
            report_register(corner, result)
        elif part == "slicer":
            report_slicer(corner, *result)
        elif part == "sweep":
            report_sweep(corner, result)
        else:
            report_release(corner, result)
    if options.part == "bank":
        report_bank({job[1]: result for job, result in zip(jobs, results)}, options.circuits)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu {used.ru_utime + used.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"tau leaves failed: {error}", file=sys.stderr)
        sys.exit(1)
