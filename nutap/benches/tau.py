"""Signoff bench tau: cancellation error and offset of the TAU over the phase sweep, with mismatch."""
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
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
WORKERS = int(os.environ.get("NUTAP_WORKERS", "4"))

# step control. Keep chgtol and trtol where they are: a step that runs far into an edge can send Newton, which has no
# limiting in the kit's model, through its 100 iterations into a singular matrix and NaN, and ngspice retries each
# shorter step from that last iterate until timestep too small. chgtol at 1e-15 and 1e-14 stopped so, as did trtol
# at 14 in place of 7, and trap at 1e-16 in a 3.0 GHz sweep.
TOLERANCES = {"reltol": 1e-4, "vntol": 1e-7, "abstol": 1e-12, "chgtol": 1e-16}
METHOD = "gear maxord=2"
MAX_STEP = 20e-12
PRINT_STEP = 1e-12
SCALE_VARIABLE = "NUTAP_TAU_TOLERANCE_SCALE"
RUN_MINUTES = 45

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


# Phase sweep at phi 0 (NR 0, NC 0, SELDLY 1) and one LEAD: FREF moved from its lock phase by each shift, later
# being a higher code. A cycle at the lock phase comes first and after every shift of 45 ps or more, so that a
# shifted cycle that costs the next one shows it on a cycle of its own; after a smaller shift the next shift shows it.
PHASE_SHIFTS_PS = (0, -15, 15, -30, 30, -45, 0, 45, 0, -60, 0, 60, 0, -90, 0, 90, 0)
PHASE_FREQUENCY = 4.0e9


@dataclass(frozen=True)
class PhasePoint:
    """One cycle of the phase sweep: its shift, t(CMP_N) - t(CMP_P) where both comparators fired in the cycle
    (None otherwise), the flags that the next FREF edge captures, and whether the next cycle fired both
    comparators (None for the last cycle)."""
    shift_ps: float
    output_ps: object
    early: bool
    late: bool
    next_lost: object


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

    # the CKV source keeps its ramps: their corners are breakpoints that lead the step into each edge, and a sine or
    # tanh source without them lost more to rejected steps than it saved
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


def tolerance_scale(environment=None):
    """Factor on every tolerance of the step control, from NUTAP_TAU_TOLERANCE_SCALE (1 when unset)."""
    environment = os.environ if environment is None else environment
    text = environment.get(SCALE_VARIABLE, "1")
    try:
        scale = float(text)
    except ValueError:
        raise ValueError(f"{SCALE_VARIABLE}={text!r} is not a number") from None
    if not 0 < scale <= 1:
        raise ValueError(f"{SCALE_VARIABLE}={text!r} must lie in (0, 1]")
    return scale


def stepping(stop, scale=1.0):
    """Options and .tran line of a TAU transient: the step follows the tolerances, times scale."""
    tolerances = " ".join(f"{name}={value * scale:.3g}" for name, value in TOLERANCES.items())
    return [f".options method={METHOD} klu {tolerances}", f".tran {PRINT_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic"]


def sweep_deck(corner, frequency, seed, phis, leaves, base, scale=1.0, shifts=None):
    """One transient: one reference cycle per phi, and one more FREF edge that captures the last flags. With
    shifts (s, one a phi), each FREF edge but that last one moves from its lock phase by its shift."""
    period = 1 / frequency
    fref = fref_edges(frequency, list(phis) + [phis[-1]])
    if shifts is not None:
        if len(shifts) != len(phis):
            raise ValueError(f"{len(shifts)} shifts for {len(phis)} phases")
        fref = [edge + shift for edge, shift in zip(fref, list(shifts) + [0.0])]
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
    lines += [".save v(ckv) v(fref) v(cmp_p) v(cmp_n) v(done) v(early) v(late)", *stepping(stop, scale),
              ".control", "set xtrtol=7", "run",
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


def comparator_edges(edges, start, stop):
    """CMP_P and CMP_N rising edges between start and stop, the cycle of the FREF edge at start."""
    return tuple(edges[name][(edges[name] > start) & (edges[name] < stop)] for name in ("cmp_p", "cmp_n"))


def phase_deck(corner, frequency, leaves, lead, scale=1.0, shifts_ps=PHASE_SHIFTS_PS):
    """The nominal TAU (leaves from mismatched with seed 0) at phi 0 and LEAD lead, FREF shifted by shifts_ps."""
    return sweep_deck(corner, frequency, 0, [0.0] * len(shifts_ps), leaves, lead, scale,
                      [shift * 1e-12 for shift in shifts_ps])[0]


def phase_points(edges, shifts_ps, vdd):
    """PhasePoint of every cycle of a phase sweep, from its waves."""
    fref = edges["fref"]
    if len(fref) != len(shifts_ps) + 1:
        raise spice.SimulationError(f"{len(fref)} FREF edges at the pin for {len(shifts_ps) + 1} placed")
    read = flags(edges, fref, vdd, strict=False)
    outputs, fired = [], []
    for index in range(len(shifts_ps)):
        cmp_p, cmp_n = comparator_edges(edges, fref[index], fref[index + 1])
        fired.append(cmp_p.size > 0 and cmp_n.size > 0)
        outputs.append(float(cmp_n[0] - cmp_p[0]) * 1e12 if fired[-1] else None)
    return [PhasePoint(float(shift), outputs[index], bool(read[index][0]), bool(read[index][1]),
                       None if index + 1 == len(shifts_ps) else not fired[index + 1])
            for index, shift in enumerate(shifts_ps)]


def transient(deck, folder, name):
    """Run one TAU deck and return its log. A run that stops (timestep too small among others) fails."""
    return spice.run(deck, folder, name, minutes=RUN_MINUTES)


def analysis_seconds(log):
    """Time of the transient analysis as the deck's rusage prints it (elapsed, so above the CPU on a busy machine)."""
    match = re.search(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise spice.SimulationError("the log holds no analysis time")
    return float(match.group(1))


def simulate(corner, frequency, seed, leaves, base, scale=1.0):
    """One sweep transient; returns its Cycle list, the longest FREF-to-DONE time and the flags of each cycle."""
    phis = phases()
    name = f"tau_{frequency / 1e9:.0f}g_seed{seed}"
    folder = corner.folder / name
    log = transient(sweep_deck(corner, frequency, seed, phis, leaves, base, scale)[0], folder, name)
    print(f"{name}: {analysis_seconds(log):.0f} s of analysis", file=sys.stderr)
    edges = waves(folder / "edges.txt", corner.vdd)
    fref = edges["fref"]
    if len(fref) != len(phis) + 1:
        raise spice.SimulationError(f"{name}: {len(fref)} FREF edges at the pin for {len(phis) + 1} placed")
    read = flags(edges, fref, corner.vdd, strict=False)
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
    return cycles, longest, read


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


def search_deck(corner, frequency, leaves, library, scale=1.0):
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
    lines += [f".save v(fref) v(early) v(late) {nodes}", *stepping(stop, scale), ".control", "set xtrtol=7",
              f"stop when v(finished) > {vdd / 2}", "run", f"wrdata search.txt v(fref) v(early) v(late) {nodes}",
              "rusage time tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n", fref


def search(corner, frequency, leaves, library, scale=1.0):
    """LEAD base found by the sequencer's search on the nominal TAU, and the readings it took."""
    deck, fref = search_deck(corner, frequency, leaves, library, scale)
    name = f"tau_{frequency / 1e9:.0f}g_lead"
    folder = corner.folder / name
    log = transient(deck, folder, name)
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


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    corner = corners.from_env()
    scale = tolerance_scale()
    seeds = int(corner.params["mismatch_seeds"])
    if seeds < 1:
        raise spice.SimulationError("the corner gives no mismatch seed")
    leaves = leaf_text(corner.netlist)
    parent = (ROOT / "circuits" / "tau.sp").read_text()
    vt_sigma, res_sigma = corner.params["vt_sigma"], corner.params["res_sigma"]
    nominal = mismatched(leaves, parent, 0, vt_sigma, res_sigma)
    library = lead_library(corner.folder / "lead_build")
    print(stepping(0.0, scale)[0], file=sys.stderr)
    spice.emit("tau.tolerance_scale", scale)
    spice.emit("tau.devices", transistors(leaves + "\n" + parent))

    # each frequency's sweeps start as soon as its own search has given the base, and every sweep runs to
    # its end, so that one without a figure still reports its flags
    seeded = {NOMINAL_FREQUENCY: [0], SEEDED_FREQUENCY: list(range(1, seeds + 1))}
    found, futures, failures = {}, {}, {}
    with ThreadPoolExecutor(WORKERS) as pool:
        searches = {pool.submit(search, corner, frequency, nominal, library, scale): frequency
                    for frequency in FREQUENCIES}
        for future in as_completed(searches):
            frequency = searches[future]
            try:
                found[frequency] = future.result()
            except (spice.SimulationError, ValueError) as error:
                failures[(frequency, "search")] = error
                continue
            base, readings = found[frequency]
            print(f"lead search {frequency / 1e9:.1f} GHz: base {base}, readings {readings}", file=sys.stderr)
            for seed in seeded[frequency]:
                futures[(frequency, seed)] = pool.submit(simulate, corner, frequency, seed,
                                                         mismatched(leaves, parent, seed, vt_sigma, res_sigma), base,
                                                         scale)
        results, failed = gathered(futures)
    failures.update(failed)

    for frequency, (base, _) in sorted(found.items()):
        spice.emit(f"tau.lead_base_{frequency / 1e9:.0f}g", base)
    for (frequency, seed), (cycles, longest, read) in sorted(results.items()):
        print(f"{frequency / 1e9:.1f} GHz seed {seed}: flags {marks(read)}, longest cycle {longest * 1e9:.3f} ns,"
              " error % " + " ".join(f"{item.error_pct:+.3f}" for item in cycles), file=sys.stderr)
    runs = {job: cycles for job, (cycles, _, _) in results.items()}
    flagged = sum(1 for _, _, read in results.values() for early, late in read if early or late)
    for (frequency, seed), cycles in sorted(runs.items()):
        offset = float(np.mean([item.error_pct for item in cycles]))
        spice.emit(f"tau.offset_{frequency / 1e9:.0f}g_seed{seed}_pct", offset)
    if runs:
        spice.emit("tau.cycle_ns_max", max(longest for _, longest, _ in results.values()) * 1e9)
        spice.emit("tau.flagged_cycles", flagged)
    if not failures:
        error, offset = tau_error.summary({job: [item.error_pct for item in cycles] for job, cycles in runs.items()})
        spice.emit("tau.error_pct", error)
        spice.emit("tau.offset_pct", offset)
        for segment, value in enumerate(tau_error.segments(runs)):
            spice.emit(f"tau.segment{segment}_error_pct", value)
    spice.emit("tau.cpu_s", child_seconds())

    if failures:
        for _, error in sorted(failures.items(), key=lambda item: str(item[0])):
            print(error, file=sys.stderr)
        raise spice.SimulationError(f"{len(failures)} of {len(FREQUENCIES) + seeds + 1} runs gave no figure")
    if flagged:
        raise spice.SimulationError(f"{flagged} sweep cycles went EARLY or LATE")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"tau bench failed: {error}", file=sys.stderr)
        sys.exit(1)
