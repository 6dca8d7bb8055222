"""Signoff bench tau: cancellation error and offset of the TAU over the phase sweep, with mismatch."""
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutap import corner as corners, measure, spice, tau_error
from nutap.rc_codes import codes

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ["tau_register", "tau_slicer", "tau_pfd", "tau_fsm"]
LOAD = "tdc_input"
NOMINAL_FREQUENCY = 3.0e9
SEEDED_FREQUENCY = 5.0e9
FREQUENCIES = (NOMINAL_FREQUENCY, SEEDED_FREQUENCY)
REFERENCE = 4e-9
FIRST_EDGE = 3.5e-9
RELEASE = 0.5e-9
STEP = 2e-12
# at ff a 2 ps step stopped the TAU's transients with "timestep too small" in the first whole cycle, at other
# nodes each time and with earlier netlists too; 1 ps runs through
CORNER_STEPS = {"ff": 1e-12}
WORKERS = int(os.environ.get("NUTAP_WORKERS", "4"))

# hand-over at the sources: NR, NC and LEAD change 100 ps after FREF (about 75 ps after it at the TAU's pin),
# SELDLY from the CKR register 1.5 periods after
CODE_DELAY = 100e-12
CKR_PERIODS = 1.5

# the TDC's DONE: both comparators plus the conversion, held until this long after the next FREF
CONVERT = 100e-12
DONE_HOLD = 60e-12

# LEAD search at one phase where the feed-forward adds nothing; the sweeps add the feed-forward, in codes over
# one full phi, that offsets the earlier first firing of the higher coarse segments
SEARCH_PHI = 1 / 1024
SEARCH_CYCLES = 16
LEAD_SLOPE = 0  # the logic's register default


def phases():
    """phi_CT of 1/1024 and 127/1024 in each coarse segment."""
    return [segment / 8 + fraction / 1024 for segment in range(8) for fraction in (1, 127)]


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
    """The .subckt blocks of the TAU leaves as signoff wrote them into the netlist, which must also hold the
    TDC's input stage that loads the comparators."""
    text = Path(netlist).read_text()
    blocks = []
    for leaf in LEAVES + [LOAD]:
        match = re.search(rf"(?ims)^\.subckt\s+{leaf}\b.*?^\.ends\b[^\n]*", text)
        if not match:
            raise spice.SimulationError(f"{leaf} is not in the netlist")
        blocks.append(match.group(0))
    return "\n".join(blocks[:-1])


def transistors(text):
    """Transistors of the TAU, with its leaves expanded as instantiated in the parent."""
    counts = {}
    text = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", text):
        body = match.group(2)
        own = len(re.findall(r"(?im)^n\S*\s", body))
        children = [child.lower() for child in re.findall(r"(?im)^x\S*\s.*\s(\S+)\s*$", body)]
        counts[match.group(1).lower()] = (own, children)
    if "tau" not in counts:
        raise ValueError("no tau subcircuit")

    def total(name):
        own, children = counts[name]
        missing = [child for child in children if child not in counts]
        if missing:
            raise ValueError(f"{name} instantiates {', '.join(missing)}, which is not given")
        return own + sum(total(child) for child in children)
    return total("tau")


def driven(name, times, values, resistance):
    points = " ".join(f"{time:.6e} {value}" for time, value in zip(times, values))
    return f"v{name} {name}_source 0 pwl({points})\nr{name} {name}_source {name} {resistance}"


def inverters(name, source, target):
    """Two inverters of kit devices, 4 and 8 fins, as a clock driver."""
    lines = []
    for index, (node_in, node_out, fins) in enumerate(((source, f"{name}_mid", 4), (f"{name}_mid", target, 8))):
        lines.append(f"N{name}{index}p {node_out} {node_in} vdrive vdrive pmos_rvt l=21n nfin={fins}")
        lines.append(f"N{name}{index}n {node_out} {node_in} 0 0 nmos_rvt l=21n nfin={fins}")
    lines.append(f"c{name}_mid {name}_mid 0 {{wire_cap}}")
    return "\n".join(lines)


def bit_source(name, bits, changes, vdd):
    """A code bit through 200 ohm with 20 ps edges; bits[0] from time zero, bits[k] from changes[k-1]."""
    times, values = [0.0], [vdd if bits[0] else 0.0]
    for when, bit in zip(changes, bits[1:]):
        level = vdd if bit else 0.0
        if level != values[-1]:
            times += [when, when + 20e-12]
            values += [values[-1], level]
    return driven(name, times, values, 200)


def fref_edges(frequency, phis):
    """FREF rising edges at the source, one reference period apart, each placed so that the snapshot of its
    phi is dt_S = (1 - phi + 3/8) T after it; the CKV source's first falling edge sits at 0.1 ns + T/2."""
    period = 1 / frequency
    first_fall = 0.1e-9 + period / 2
    edges = []
    for index, phi in enumerate(phis):
        snapshot = (1 - phi + 3 / 8) * period
        count = round((FIRST_EDGE + index * REFERENCE + snapshot - first_fall) / period)
        edges.append(first_fall + count * period - snapshot)
    return edges


def clocks(corner, frequency, fref, stop):
    """Supplies, CKV and FREF through their drivers, RSTN, and the TDC's input stage and DONE."""
    vdd = corner.vdd
    period = 1 / frequency
    lines = [f"vdd vdd 0 {vdd}", f"vdrive vdrive 0 {vdd}",
             f"vck ck_source 0 pulse(0 {vdd} {0.1e-9 - 10e-12:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
             "rck ck_source ck_in 100", inverters("ck", "ck_in", "ckv")]
    times, values = [0.0], [0.0]
    for start in fref:
        times += [start - 25e-12, start + 25e-12, start + 2e-9 - 25e-12, start + 2e-9 + 25e-12]
        values += [0.0, vdd, vdd, 0.0]
    lines += [driven("fref_in", times, values, 50), inverters("fr", "fref_in", "fref")]
    lines.append(driven("rstn", [0.0, RELEASE, RELEASE + 20e-12], [0.0, 0.0, vdd], 200))

    # the TDC is its input stage; DONE is driven as the TDC raises it
    lines += ["xload vdd 0 cmp_p cmp_n start stop tdc_input",
              "adone_in [cmp_p cmp_n fref] [done_p done_n done_fref] done_adc",
              f".model done_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
              "aboth [done_p done_n] done_both done_and",
              f".model done_and d_and(rise_delay={CONVERT:.3e} fall_delay=10p)",
              "ahold1 done_fref done_late1 done_hold",
              f".model done_hold d_buffer(rise_delay={DONE_HOLD - 10e-12:.3e} fall_delay=10p)",
              "ahold2 done_late1 done_late2 done_width",
              ".model done_width d_buffer(rise_delay=20p fall_delay=10p)",
              "aclear [done_late1 ~done_late2] done_clear done_gate",
              ".model done_gate d_and(rise_delay=1p fall_delay=1p)",
              "aone done_one done_pull",
              ".model done_pull d_pullup",
              "aflop done_one done_both null done_clear done_q null done_flop",
              ".model done_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
              "adone_out [done_q] [done_source] done_dac",
              f".model done_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
              "rdone done_source done 200"]
    for net in ("ckv", "fref", "cmp_p", "cmp_n", "done", "early", "late"):
        lines.append(f"cw_{net} {net} 0 {{wire_cap}}")
    lines += ["cload_early early 0 0.5f", "cload_late late 0 0.5f"]
    return lines


def sweep_deck(corner, frequency, seed, phis, leaves, base, step=STEP):
    """One transient: one reference cycle per phi, and one more FREF edge that captures the last flags."""
    period = 1 / frequency
    fref = fref_edges(frequency, list(phis) + [phis[-1]])
    encoded = codes(phis, lead_base=base, lead_slope=LEAD_SLOPE)
    # the codes' schedule is set at the source; the FREF drivers add about 20 ps at the pin
    code_changes = [edge + CODE_DELAY for edge in fref[:-1]]
    ckr_changes = [edge + CKR_PERIODS * period for edge in fref[:-1]]
    stop = fref[-1] + 0.2e-9

    lines = [f"tau bench {frequency / 1e9:.1f} GHz seed {seed}", spice.includes(corner).rstrip(), leaves, ""]
    lines += clocks(corner, frequency, fref, stop)
    for bit in range(3):
        lines.append(bit_source(f"nr{bit}", [(code.nr >> bit) & 1 for code in encoded], code_changes, corner.vdd))
    for bit in range(8):
        lines.append(bit_source(f"nc{bit}", [(code.nc >> bit) & 1 for code in encoded], code_changes, corner.vdd))
    lines.append(bit_source("seldly", [code.seldly for code in encoded], ckr_changes, corner.vdd))
    for bit in range(6):
        lines.append(bit_source(f"lead{bit}", [(code.lead >> bit) & 1 for code in encoded], code_changes[1:],
                                corner.vdd))
    lines.append("xtau vdd 0 rstn ckv fref nr0 nr1 nr2 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3"
                 f" lead4 lead5 done cmp_p cmp_n early late tau_{seed}")
    lines += [".options method=trap klu", ".save v(ckv) v(fref) v(cmp_p) v(cmp_n) v(done) v(early) v(late)",
              f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic", ".control", "set xtrtol=7", "run",
              "wrdata edges.txt v(ckv) v(fref) v(cmp_p) v(cmp_n) v(done) v(early) v(late)", "rusage time tranpoints",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", fref, encoded


def waves(path, vdd):
    """Edges and flags of a run: CKV falls, FREF, CMP_P, CMP_N and DONE rises, and the EARLY and LATE traces."""
    table = spice.read_table(path)
    if table.shape[1] != 14:
        raise spice.SimulationError(f"{path} has {table.shape[1]} columns, not 14")
    t = table[:, 0]

    def column(index):
        return table[:, 2 * index + 1]
    return {"t": t, "ckv_fall": measure.crossings(t, column(0), vdd / 2, "fall"),
            "fref": measure.crossings(t, column(1), vdd / 2, "rise"),
            "cmp_p": measure.crossings(t, column(2), vdd / 2, "rise"),
            "cmp_n": measure.crossings(t, column(3), vdd / 2, "rise"),
            "done": measure.crossings(t, column(4), vdd / 2, "rise"), "early": column(5), "late": column(6)}


def flags(edges, fref, vdd, strict=True):
    """EARLY and LATE of each cycle, as the next FREF edge captures them (10 ps before it). A flag between
    levels raises, or with strict off counts as set, so that the cycle is still reported as flagged."""
    result = []
    for capture in fref[1:]:
        levels = [float(np.interp(capture - 10e-12, edges["t"], edges[name])) for name in ("early", "late")]
        if any(abs(level - vdd / 2) < 0.25 * vdd for level in levels):
            if strict:
                raise spice.SimulationError(f"EARLY or LATE is between levels at the FREF edge at {capture:.4e} s")
            result.append(tuple(level > 0.25 * vdd for level in levels))
            continue
        result.append(tuple(level > vdd / 2 for level in levels))
    return result


def transient(deck, folder, name, step):
    """Run the deck that deck(step) returns and return its log."""
    try:
        return spice.run(deck(step), folder, name, minutes=120)
    except spice.SimulationError as error:
        # the kit's models stop the tau now and then with timestep too small (at ff at a 2 ps step); one
        # rerun at half the step is allowed, and a second stop fails the bench
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{name}: {error}; rerun at {step / 2:.3g} s", file=sys.stderr)
        return spice.run(deck(step / 2), folder, name, minutes=120)


def analysis_seconds(log):
    """Time of the transient analysis as the deck's rusage prints it (elapsed, so above the CPU on a busy machine)."""
    match = re.search(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise spice.SimulationError("the log holds no analysis time")
    return float(match.group(1))


def simulate(corner, frequency, seed, leaves, base, step=STEP):
    """One sweep transient; returns its Cycle list, the longest FREF-to-DONE time and the flagged cycles."""
    phis = phases()
    name = f"tau_{frequency / 1e9:.0f}g_seed{seed}"
    folder = corner.folder / name
    log = transient(lambda size: sweep_deck(corner, frequency, seed, phis, leaves, base, size)[0], folder, name, step)
    print(f"{name}: {analysis_seconds(log):.0f} s of analysis", file=sys.stderr)
    edges = waves(folder / "edges.txt", corner.vdd)
    fref = edges["fref"]
    if len(fref) != len(phis) + 1:
        raise spice.SimulationError(f"{name}: {len(fref)} FREF edges at the pin for {len(phis) + 1} placed")
    read = flags(edges, fref, corner.vdd, strict=False)
    flagged = [index for index, (early, late) in enumerate(read) if early or late]
    print(f"{name}: flags {marks(read)}", file=sys.stderr)
    try:
        cycles = tau_error.cycles(fref[:-1], edges["ckv_fall"], edges["cmp_p"][edges["cmp_p"] < fref[-1]],
                                  edges["cmp_n"][edges["cmp_n"] < fref[-1]], phis)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error} (flags {marks(read)})") from None
    longest = 0.0
    for index, start in enumerate(fref[:-1]):
        after = edges["done"][(edges["done"] > start) & (edges["done"] < fref[index + 1])]
        if after.size == 0:
            raise spice.SimulationError(f"{name}: no DONE in the cycle of FREF edge {index}")
        longest = max(longest, after[0] - start)
    return cycles, longest, flagged


def marks(read):
    """E, L or - for each cycle's flags, EARLY first where both are set."""
    return "".join("E" if early else "L" if late else "-" for early, late in read)


def gathered(futures):
    """Results of the futures that ended, and the error of each that raised one, by key."""
    results, failures = {}, {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (spice.SimulationError, ValueError) as error:
            failures[key] = error
    return results, failures


def lead_library(folder):
    """Build benches/tau_lead.sv with the sequencer's lead_search and lead_servo into a d_cosim library in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tau_lead.v").write_text(f'`include "{ROOT / "benches" / "tau_lead.sv"}"\n')
    for stale in (folder / "tau_lead.so", folder / "tau_lead_obj_dir"):
        if stale.is_dir():
            shutil.rmtree(stale)
        elif stale.exists():
            stale.unlink()
    log = folder / "tau_lead_build.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "tau_lead", "tau_lead.v",
                               *[str(ROOT / "rtl" / name) for name in ("lead_search.sv", "lead_servo.sv")]],
                              cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    library = (folder / "tau_lead.so").resolve()
    if done.returncode != 0 or not library.exists() or "%Error" in log.read_text(errors="replace"):
        raise spice.SimulationError(f"vlnggen did not build {library}; see {log}")
    return library


def search_deck(corner, frequency, leaves, library, step=STEP):
    """The nominal TAU at SEARCH_PHI with LEAD from lead_search through the wrapper benches/tau_lead.sv."""
    vdd = corner.vdd
    fref = fref_edges(frequency, [SEARCH_PHI] * SEARCH_CYCLES)
    code = codes([SEARCH_PHI])[0]
    stop = fref[-1] + 0.2e-9
    lines = [f"tau lead search {frequency / 1e9:.1f} GHz", spice.includes(corner).rstrip(), leaves, ""]
    lines += clocks(corner, frequency, fref, stop)
    for name, value in [(f"nr{bit}", (code.nr >> bit) & 1) for bit in range(3)] + \
                       [(f"nc{bit}", (code.nc >> bit) & 1) for bit in range(8)] + [("seldly", code.seldly)]:
        lines.append(driven(name, [0.0], [vdd if value else 0.0], 200))

    # the search starts at the first FREF falling edge after its reset, released with the TAU. FINISHED
    # reaches its bridge 100 ps after the base, which changes on the same CKR edge, so that the run stops
    # with the base bits settled.
    lines += [driven("search_rstn", [0.0, fref[0] - 1e-9, fref[0] - 1e-9 + 20e-12], [0.0, 0.0, vdd], 200),
              "asearch_in [search_rstn fref done early late] [in_rstn in_fref in_done in_early in_late] search_adc",
              f".model search_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
              "asearch [in_rstn in_fref in_done in_early in_late] [out_finished out_base5 out_base4 out_base3"
              " out_base2 out_base1 out_base0 out_lead5 out_lead4 out_lead3 out_lead2 out_lead1 out_lead0] null"
              " search_core",
              f'.model search_core d_cosim(simulation="{library}" delay=10p)',
              "afinished out_finished finished_late finished_delay",
              ".model finished_delay d_buffer(rise_delay=100p fall_delay=100p)",
              "asearch_out [finished_late out_base5 out_base4 out_base3 out_base2 out_base1 out_base0 out_lead5"
              " out_lead4 out_lead3 out_lead2 out_lead1 out_lead0] [finished base5 base4 base3 base2 base1 base0"
              " lead_source5 lead_source4 lead_source3 lead_source2 lead_source1 lead_source0] search_dac",
              f".model search_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)"]
    lines += [f"rlead{bit} lead_source{bit} lead{bit} 200" for bit in range(6)]
    lines += [f"cw_lead{bit} lead{bit} 0 {{wire_cap}}" for bit in range(6)]
    lines.append("xtau vdd 0 rstn ckv fref nr0 nr1 nr2 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3"
                 " lead4 lead5 done cmp_p cmp_n early late tau_0")
    nodes = "v(finished) " + " ".join(f"v(base{bit})" for bit in range(6))
    lines += [".options method=trap klu", f".save v(fref) v(early) v(late) {nodes}",
              f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic", ".control", "set xtrtol=7",
              f"stop when v(finished) > {vdd / 2}", "run", f"wrdata search.txt v(fref) v(early) v(late) {nodes}",
              "rusage time tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n", fref


def search(corner, frequency, leaves, library, step=STEP):
    """LEAD base found by the sequencer's search on the nominal TAU, and the readings it took."""
    fref = search_deck(corner, frequency, leaves, library, step)[1]
    name = f"tau_{frequency / 1e9:.0f}g_lead"
    folder = corner.folder / name
    log = transient(lambda size: search_deck(corner, frequency, leaves, library, size)[0], folder, name, step)
    print(f"{name}: {analysis_seconds(log):.0f} s of analysis", file=sys.stderr)
    return read_search(folder / "search.txt", fref, corner.vdd)


def read_search(path, fref, vdd):
    """Base when the search has finished (the run stops there), and EARLY and LATE before each FREF edge."""
    table = spice.read_table(path)
    if table.shape[1] != 20:
        raise spice.SimulationError(f"{path} has {table.shape[1]} columns, not 20")
    t = table[:, 0]
    edges = measure.crossings(t, table[:, 1], vdd / 2, "rise")
    if len(edges) < 2 or len(edges) > len(fref):
        raise spice.SimulationError(f"{path}: {len(edges)} FREF edges at the pin for {len(fref)} placed")
    readings = []
    for capture in edges[1:]:
        levels = [float(np.interp(capture - 10e-12, t, table[:, column])) for column in (3, 5)]
        readings.append("E" if levels[0] > vdd / 2 else "L" if levels[1] > vdd / 2 else "-")
    final = [float(table[-1, 2 * index + 7]) for index in range(7)]
    if any(abs(level - vdd / 2) < 0.25 * vdd for level in final[1:]):
        raise spice.SimulationError(f"{path}: the base is between levels at the end")
    if final[0] < vdd / 2:
        raise spice.SimulationError(f"{path}: the search had not finished after {len(edges)} cycles "
                                    f"({''.join(readings)})")
    base = sum(1 << bit for bit, level in enumerate(final[1:]) if level > vdd / 2)
    return base, "".join(readings)


def main():
    corner = corners.from_env()
    step = CORNER_STEPS.get(corner.name, STEP) * float(os.environ.get("NUTAP_TAU_STEP_SCALE", "1"))
    seeds = int(corner.params["mismatch_seeds"])
    if seeds < 1:
        raise spice.SimulationError("the corner gives no mismatch seed")
    leaves = leaf_text(corner.netlist)
    parent = (ROOT / "circuits" / "tau.sp").read_text()
    vt_sigma, res_sigma = corner.params["vt_sigma"], corner.params["res_sigma"]
    nominal = mismatched(leaves, parent, 0, vt_sigma, res_sigma)
    library = lead_library(corner.folder / "lead_build")

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(FREQUENCIES, pool.map(lambda frequency: search(corner, frequency, nominal, library, step),
                                               FREQUENCIES)))
        for frequency, (base, readings) in found.items():
            print(f"lead search {frequency / 1e9:.1f} GHz: base {base}, readings {readings}", file=sys.stderr)
        jobs = [(NOMINAL_FREQUENCY, 0)] + [(SEEDED_FREQUENCY, seed) for seed in range(1, seeds + 1)]

        # every sweep runs to its end, so that one without a figure still reports its flags
        futures = {job: pool.submit(simulate, corner, job[0], job[1],
                                    mismatched(leaves, parent, job[1], vt_sigma, res_sigma), found[job[0]][0], step)
                   for job in jobs}
        results, failures = gathered(futures)

    spice.emit("tau.lead_base_3g", found[NOMINAL_FREQUENCY][0])
    spice.emit("tau.lead_base_5g", found[SEEDED_FREQUENCY][0])
    for (frequency, seed), (cycles, longest, flagged) in sorted(results.items()):
        print(f"{frequency / 1e9:.1f} GHz seed {seed}: longest cycle {longest * 1e9:.3f} ns, flagged cycles {flagged},"
              " error % " + " ".join(f"{item.error_pct:+.3f}" for item in cycles), file=sys.stderr)
    if failures:
        for _, error in sorted(failures.items()):
            print(error, file=sys.stderr)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.emit("tau.cpu_s", used.ru_utime + used.ru_stime)
        raise spice.SimulationError(f"{len(failures)} of {len(jobs)} sweeps gave no figure")
    runs = {job: cycles for job, (cycles, _, _) in results.items()}
    error, offset = tau_error.summary({job: [item.error_pct for item in cycles] for job, cycles in runs.items()})
    spice.emit("tau.error_pct", error)
    spice.emit("tau.offset_pct", offset)
    for segment, value in enumerate(tau_error.segments(runs)):
        spice.emit(f"tau.segment{segment}_error_pct", value)
    spice.emit("tau.cycle_ns_max", max(longest for _, longest, _ in results.values()) * 1e9)
    flagged = sum(len(item) for _, _, item in results.values())
    spice.emit("tau.flagged_cycles", flagged)
    spice.emit("tau.devices", transistors(leaves + "\n" + parent))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("tau.cpu_s", used.ru_utime + used.ru_stime)
    if flagged:
        raise spice.SimulationError(f"{flagged} sweep cycles went EARLY or LATE")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"tau bench failed: {error}", file=sys.stderr)
        sys.exit(1)
