"""Signoff bench tau: cancellation error and offset of the TAU over the phase sweep, with mismatch."""
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutap import corner as corners, measure, spice, tau_error
from nutap.rc_codes import codes

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ["tau_register", "tau_slicer", "tau_pfd", "tau_fsm", "tau_shadow"]
FREQUENCIES = (3.0e9, 5.0e9)
POINTS = 24
REFERENCE = 4e-9
WORKERS = int(os.environ.get("NUTAP_WORKERS", "2"))

# The lead-in servo is not built yet. The bench finds the LEAD base for each frequency from a short
# run at one phase, as the sequencer's search would, starting from the typical values below, and
# adds the feed-forward of NR (one code per two coarse segments).
LEAD_START = {3.0e9: 22, 5.0e9: 40}
LEAD_STEP = 88e-12
AMPLIFY_TARGET = 400e-12
EARLY_LIMIT = 60e-12
CALIBRATION_PHI = 0.5625
CALIBRATION_RUNS = 4


def phases(points=POINTS):
    return [(index + 0.5) / points for index in range(points)]


def lead_code(base, nr):
    return max(0, min(63, base - nr // 2))


def mismatched(leaves, parent, seed, vt_sigma, res_sigma):
    """The TAU with its own copy of a leaf for each instance, a threshold draw for each transistor
    and a factor for each resistor, from a generator seeded by seed; seed 0 gives the nominal TAU."""
    generator = np.random.default_rng(seed)
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", leaves):
        blocks[match.group(1).lower()] = match.group(0)
    parent = re.sub(r"\n\+", " ", parent)
    copies, lines = [], []
    for line in parent.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in blocks:
            leaf = words[-1].lower()
            name = f"{leaf}_{words[0].lower()}_{seed}"
            copies.append(drawn(blocks[leaf], leaf, name, generator, vt_sigma if seed else 0.0, res_sigma if seed else 0.0))
            line = " ".join(words[:-1] + [name])
        elif re.match(r"(?i)^\.(subckt|ends)\s+tau\b", line):
            line = re.sub(r"(?i)\btau\b", f"tau_{seed}", line, count=1)
        lines.append(line)
    return "\n".join(copies + lines)


def drawn(block, leaf, name, generator, vt_sigma, res_sigma):
    lines = []
    for line in re.sub(r"\n\+", " ", block).split("\n"):
        if re.match(rf"(?i)^\.(subckt|ends)\s+{leaf}\b", line):
            line = re.sub(rf"(?i)\b{leaf}\b", name, line, count=1)
        elif re.match(r"(?i)^n\S*\s.*(nmos|pmos)_\w+", line):
            line = line.split("$")[0].rstrip() + f" delvtrand={generator.normal(0, vt_sigma):.6g}"
        elif re.match(r"(?i)^r\S*\s", line):
            words = line.split("$")[0].split()
            value = words[3].strip("{}")
            line = " ".join(words[:3] + [f"{{{value}*{generator.normal(1, res_sigma):.8f}}}"])
        lines.append(line)
    return "\n".join(lines)


def leaf_text(netlist):
    """The .subckt blocks of the TAU leaves as signoff wrote them into the netlist."""
    text = Path(netlist).read_text()
    blocks = []
    for leaf in LEAVES:
        match = re.search(rf"(?ims)^\.subckt\s+{leaf}\b.*?^\.ends\b[^\n]*", text)
        if not match:
            raise spice.SimulationError(f"{leaf} is not in the netlist")
        blocks.append(match.group(0))
    if not re.search(r"(?im)^\.subckt\s+tdc\b", text):
        raise spice.SimulationError("the netlist holds no tdc; the tau bench loads its comparators with the real TDC")
    return "\n".join(blocks)


def transistors(text):
    """Transistors of the TAU, with its leaves expanded as instantiated in the parent."""
    counts = {}
    text = re.sub(r"\n\+", " ", text)
    for leaf in LEAVES + ["tau"]:
        match = re.search(rf"(?ims)^\.subckt\s+{leaf}\b(.*?)^\.ends", text)
        body = match.group(1) if match else ""
        own = len(re.findall(r"(?im)^n\S*\s", body))
        children = re.findall(r"(?im)^x\S*\s.*\s(\S+)\s*$", body)
        counts[leaf] = (own, children)

    def total(name):
        own, children = counts[name]
        return own + sum(total(child) for child in children if child in counts)
    return total("tau")


def driven(name, times, values, vdd, resistance):
    points = " ".join(f"{time:.6e} {value}" for time, value in zip(times, values))
    return f"v{name} {name}_source 0 pwl({points})\nr{name} {name}_source {name} {resistance}\n"


def inverters(name, source, target):
    """Two inverters of kit devices, 4 and 8 fins, as a clock driver."""
    lines = []
    for index, (node_in, node_out, fins) in enumerate(((source, f"{name}_mid", 4), (f"{name}_mid", target, 8))):
        lines.append(f"N{name}{index}p {node_out} {node_in} vdrive vdrive pmos_rvt l=21n nfin={fins}")
        lines.append(f"N{name}{index}n {node_out} {node_in} 0 0 nmos_rvt l=21n nfin={fins}")
    lines.append(f"c{name}_mid {name}_mid 0 {{wire_cap}}")
    return "\n".join(lines)


def bit_source(name, bits, changes, vdd):
    times, values = [0.0], [vdd if bits[0] else 0.0]
    for when, bit in zip(changes, bits[1:]):
        level = vdd if bit else 0.0
        if level != values[-1]:
            times += [when, when + 20e-12]
            values += [values[-1], level]
    return driven(name, times, values, vdd, 200)


def deck(corner, frequency, seed, phis, leaves, lead_base, tail=3.6e-9):
    """Deck for one transient: a warm-up FREF edge under reset, then one reference cycle per phase.

    FREF is placed at its source so that dt_S = (1 - phi + 3/8) T; the two drivers differ by a few ps,
    and the error is taken against dt_S and T as they arrive at the TAU's pins.
    """
    vdd = corner.vdd
    period = 1 / frequency
    delay = 0.1e-9
    edge = 20e-12
    first_fall = delay + edge + (period / 2 - edge) + edge / 2
    schedule = [phis[0]] + list(phis)
    fref = []
    for index, phi in enumerate(schedule):
        snapshot = (1 - phi + 3 / 8) * period
        count = round((1.0e-9 + index * REFERENCE + snapshot - first_fall) / period)
        fref.append(first_fall + count * period - snapshot)
    encoded = codes(schedule)
    leads = [lead_code(lead_base, code.nr) for code in encoded]
    # codes for edge k sit on the pins from FREF k-2 plus 1 ns to FREF k-1 plus 1 ns, as the logic launches them
    changes = [fref[index - 1] + 1e-9 for index in range(1, len(schedule))]

    text = [f"tau bench {frequency / 1e9:.1f} GHz seed {seed}", spice.includes(corner).rstrip(), leaves, ""]
    text.append(f"vdd vdd 0 {vdd}")
    text.append(f"vdrive vdrive 0 {vdd}")
    text.append("* ckv and fref from sources with real edges through two inverters each")
    text.append(f"vck ck_source 0 pulse(0 {vdd} {delay} {edge} {edge} {period / 2 - edge} {period})")
    text.append("rck ck_source ck_in 100")
    text.append(inverters("ck", "ck_in", "ckv"))
    times, values = [0.0], [0.0]
    for start in fref:
        times += [start - 25e-12, start + 25e-12, start + 2e-9 - 25e-12, start + 2e-9 + 25e-12]
        values += [0.0, vdd, vdd, 0.0]
    text.append(driven("fref_in", times, values, vdd, 50).rstrip())
    text.append(inverters("fr", "fref_in", "fref"))
    text.append("* codes on the hand-over schedule; the first edge loads the shadow register under reset")
    for bit in range(3):
        text.append(bit_source(f"nr{bit}", [(code.nr >> bit) & 1 for code in encoded], changes, vdd).rstrip())
    for bit in range(8):
        text.append(bit_source(f"nc{bit}", [(code.nc >> bit) & 1 for code in encoded], changes, vdd).rstrip())
    text.append(bit_source("seldly", [code.seldly for code in encoded], changes, vdd).rstrip())
    for bit in range(6):
        text.append(bit_source(f"lead{bit}", [(lead >> bit) & 1 for lead in leads], changes, vdd).rstrip())
    release = fref[0] + 0.2e-9
    text.append(driven("rstn", [0.0, release, release + 20e-12], [0.0, 0.0, vdd], vdd, 200).rstrip())
    text.append("xtau vdd 0 rstn ckv fref nr0 nr1 nr2 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3"
                f" lead4 lead5 done cmp_p cmp_n early late tau_{seed}")
    text.append("xtdc vdd 0 rstn cmp_p cmp_n fref d0 d1 d2 d3 range valid par done tdc")
    for net in ("ckv", "fref", "cmp_p", "cmp_n", "done"):
        text.append(f"cw_{net} {net} 0 {{wire_cap}}")
    stop = fref[-1] + tail
    text += [".options method=trap", ".save v(ckv) v(fref) v(cmp_p) v(cmp_n) v(done) v(xtau.amp)",
             f".tran 2p {stop:.6e} uic", ".control", "run",
             "wrdata edges.txt v(ckv) v(fref) v(cmp_p) v(cmp_n) v(done) v(xtau.amp)", ".endc", ".end"]
    return "\n".join(text) + "\n", schedule


def simulate(corner, frequency, seed, leaves, phis, lead_base, tag="", tail=3.6e-9):
    """One transient; returns the Cycle list, the longest FREF-to-DONE time and the amplify times."""
    text, schedule = deck(corner, frequency, seed, phis, leaves, lead_base, tail)
    name = f"tau_{frequency / 1e9:.0f}g_seed{seed}{tag}"
    folder = corner.folder / name
    spice.run(text, folder, name, minutes=120)
    table = spice.read_table(folder / "edges.txt")
    t = table[:, 0]
    vdd = corner.vdd

    def column(index):
        return table[:, 2 * index + 1]
    falls = measure.crossings(t, column(0), vdd / 2, "fall")
    fref = measure.crossings(t, column(1), vdd / 2, "rise")
    fref = fref[fref > 0.5e-9]
    cmp_p = measure.crossings(t, column(2), vdd / 2, "rise")
    cmp_n = measure.crossings(t, column(3), vdd / 2, "rise")
    done = measure.crossings(t, column(4), vdd / 2, "rise")
    amp = measure.crossings(t, column(5), vdd / 2, "rise")
    if len(fref) != len(schedule):
        raise spice.SimulationError(f"{name}: {len(fref)} FREF edges at the pin for {len(schedule)} placed")
    # the first edge only loads the shadow register
    result = tau_error.cycles(fref[1:], falls, cmp_p[cmp_p > fref[1]], cmp_n[cmp_n > fref[1]], phis)
    cycle, amplify = 0.0, []
    for index, start in enumerate(fref[1:], start=1):
        stop = fref[index + 1] if index + 1 < len(fref) else t[-1]
        after = done[(done > start) & (done < stop)]
        began = amp[(amp > start) & (amp < stop)]
        first = min(cmp_p[cmp_p > start][0], cmp_n[cmp_n > start][0])
        if len(after) == 0 or len(began) == 0:
            raise spice.SimulationError(f"{name}: no DONE or no amplify phase in the cycle of FREF edge {index}")
        cycle = max(cycle, after[0] - start)
        amplify.append(first - began[0])
    return result, cycle, amplify


def lead_base(corner, frequency, leaves):
    """LEAD base that puts the first comparator about AMPLIFY_TARGET after the lead-in at one phase.

    A comparator that fires within EARLY_LIMIT of the lead-in's end may already have crossed during it,
    so the step is then a fixed four codes down rather than one taken from the time.
    """
    starts = os.environ.get("NUTAP_TAU_LEAD_START")
    base = dict(zip(FREQUENCIES, map(int, starts.split(","))))[frequency] if starts else LEAD_START[frequency]
    step = LEAD_STEP * corner.params["res_scale"] * corner.params["cap_scale"]
    for attempt in range(CALIBRATION_RUNS):
        _, _, amplify = simulate(corner, frequency, 0, leaves, [CALIBRATION_PHI], base, tag=f"_lead{attempt}", tail=8e-9)
        change = -4 if amplify[0] < EARLY_LIMIT else round((amplify[0] - AMPLIFY_TARGET) / step)
        if change == 0:
            return base
        base = max(0, min(60, base + change))
    return base


def main():
    corner = corners.from_env()
    # NUTAP_TAU_SEEDS, NUTAP_TAU_POINTS and NUTAP_TAU_LEAD_START shorten runs while designing; signoff sets none
    seeds = int(os.environ.get("NUTAP_TAU_SEEDS", corner.params["mismatch_seeds"]))
    points = int(os.environ.get("NUTAP_TAU_POINTS", POINTS))
    if seeds < 1 or points < 1:
        raise spice.SimulationError("the bench has no seed or no phase point to run")
    netlist_leaves = leaf_text(corner.netlist)
    parent = Path(ROOT / "circuits/tau.sp").read_text()
    vt_sigma, res_sigma = corner.params["vt_sigma"], corner.params["res_sigma"]
    nominal = mismatched(netlist_leaves, parent, 0, vt_sigma, res_sigma)
    with ThreadPoolExecutor(WORKERS) as pool:
        bases = dict(zip(FREQUENCIES, pool.map(lambda frequency: lead_base(corner, frequency, nominal), FREQUENCIES)))
        jobs = [(frequency, seed) for frequency in FREQUENCIES for seed in range(1, seeds + 1)]
        runs = pool.map(lambda job: simulate(corner, job[0], job[1], mismatched(netlist_leaves, parent, job[1], vt_sigma,
                                                                                res_sigma), phases(points), bases[job[0]]), jobs)
        results = dict(zip(jobs, runs))
    error, offset = tau_error.summary({job: [item.error_pct for item in cycles] for job, (cycles, _, _) in results.items()})
    spice.emit("tau.error_pct", error)
    spice.emit("tau.offset_pct", offset)
    spice.emit("tau.cycle_ns_max", max(cycle for _, cycle, _ in results.values()) * 1e9)
    spice.emit("tau.devices", transistors(netlist_leaves + "\n" + parent))
    for (frequency, seed), (cycles, cycle, amplify) in sorted(results.items()):
        print(f"{frequency / 1e9:.1f} GHz seed {seed} lead base {bases[frequency]}: cycle {cycle * 1e9:.3f} ns, "
              f"amplify {min(amplify) * 1e12:.0f} to {max(amplify) * 1e12:.0f} ps, error % "
              + " ".join(f"{item.error_pct:+.3f}" for item in cycles), file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"tau bench failed: {error}", file=sys.stderr)
        sys.exit(1)
