"""Block simulations that set the loop model's parameters at one corner."""
import dataclasses
import re
from pathlib import Path

import numpy as np

from nutap import dco_tune, icarus, rc_codes, tau_error, tau_preset
from nutap.benches import tau as tau_bench
from nutap.benches import tdc as tdc_bench

ROOT = Path(__file__).resolve().parents[1]

# short TDC sweep: one conversion a cycle at the fast reference of the TDC bench's refinements. Of an earlier
# sweep to +-153 ps, the points beyond +-119 ps moved the fitted LSB by less than 2% at every corner. A sparser
# sweep of 12 points at 25 ps read 7% more at ff, where the codes' steps are uneven.
TDC_SWEEP_PS = np.arange(-119.0, 120.0, 17.0)
TDC_TOP = 15

# C0/C_U of the tau bench's codes and of the model's TAU
C0_CU = 1024

# fewest valid points of the TAU sweep that make an error table
MINIMUM_POINTS = 8


class BlockError(RuntimeError):
    pass


def at(corner, folder):
    """The corner with its runs placed in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, folder=folder)


def oscillator(corner, target_hz, folder):
    """Band and fine code for target_hz, the frequency there, and the period steps of one FINE code and of
    one band, both taken as constant across bands as in dco_tune's period model."""
    tuning = dco_tune.tune(corner, target_hz, folder)
    band, fine = tuning["band"], tuning["fine"]
    if not 1 <= band <= dco_tune.BANDS - 2:
        raise BlockError(f"band {band} has no neighbour on both sides")
    neighbours = dco_tune.frequencies(corner, [(band - 1, fine), (band + 1, fine)], folder, "model_bands")
    band_period = (1 / neighbours[band - 1, fine] - 1 / neighbours[band + 1, fine]) / 2
    fine_period = tuning["fine_lsb_hz"] / tuning["freq_hz"] ** 2
    if band_period <= 0 or fine_period <= 0:
        raise BlockError(f"band step {band_period:.3g} s or fine step {fine_period:.3g} s is not positive")
    return dict(band=band, fine=fine, freq_hz=tuning["freq_hz"], fine_lsb_hz=tuning["fine_lsb_hz"],
                fine_period_s=fine_period, band_period_s=band_period)


def lsb_fit(dt_ps, codes, top=TDC_TOP):
    """TDC LSB in ps from the codes strictly inside the range, by a straight-line fit of code on input."""
    dt_ps, codes = np.asarray(dt_ps, dtype=float), np.asarray(codes)
    if dt_ps.ndim != 1 or dt_ps.shape != codes.shape or not np.all(np.isfinite(dt_ps)):
        raise ValueError("dt and codes must be equal finite one-dimensional arrays")
    inside = (codes > 0) & (codes < top)
    if np.count_nonzero(inside) < 6 or np.unique(codes[inside]).size < 5:
        raise ValueError(f"{np.count_nonzero(inside)} conversions inside the range, too few for a slope")
    slope = np.polyfit(dt_ps[inside], codes[inside].astype(float), 1)[0]
    if slope <= 0:
        raise ValueError(f"the code falls with the input (slope {slope:.4g} per ps)")
    return 1.0 / slope


def tdc_lsb(corner, folder):
    """TDC output LSB in ps from a short sweep over its range."""
    plan = tdc_bench.Schedule(corner.vdd, tdc_bench.FINE_REFERENCE, tdc_bench.FINE_STARTS)
    for dt in TDC_SWEEP_PS:
        plan.cycle("convert", float(dt))
    t, wave = tdc_bench.simulate(at(corner, folder), plan, "model_tdc")
    dt, codes, _, _, _ = tdc_bench.judge(t, wave, plan, corner.vdd)
    return lsb_fit(dt, codes), dt, codes


def realized(phis, c0_cu=C0_CU):
    """phi that the encoder's NR and NC codes set, as the model's TAU computes it."""
    result = []
    for code in rc_codes.codes(list(phis), c0_cu=c0_cu):
        ratio = code.nc / c0_cu
        result.append(code.nr / 8 + ratio / (1 + ratio))
    return result


def error_table(cycles, encoded=None):
    """(phi, error in % of T_CKV) of every point, the run's mean removed, in phi order.

    The tau bench reads the error against the intended phi. The model's TAU already cancels against the phi of
    its codes, so with encoded (that phi for each cycle) the encoder's own share is taken out of the table.
    """
    if not cycles:
        raise ValueError("no TAU cycles")
    phis = np.array([item.phi for item in cycles], dtype=float)
    errors = np.array([item.error_pct for item in cycles], dtype=float)
    if encoded is not None:
        if len(encoded) != len(cycles):
            raise ValueError(f"{len(encoded)} encoded phases for {len(cycles)} cycles")
        errors = errors + 100 * (np.asarray(encoded, dtype=float) - phis)
    if not np.all(np.isfinite(errors)):
        raise ValueError("a TAU error is not finite")
    order = np.argsort(phis)
    return [(float(phi), float(error)) for phi, error in zip(phis[order], errors[order] - errors.mean())]


def sweep_cycles(edges, phis, vdd):
    """Cycle of every phi that the TAU converted cleanly, and the indices of those it did not.

    A cycle is unclean when EARLY or LATE is captured at the next FREF edge, or when a comparator edge is
    missing. Such a cycle has no valid output, as in the loop. A flag still between levels at the edge could
    be captured either way, so it counts as set.
    """
    fref = edges["fref"]
    if len(fref) != len(phis) + 1:
        raise BlockError(f"{len(fref)} FREF edges at the pin for {len(phis) + 1} placed")
    flagged = tau_bench.flags(edges, fref, vdd, strict=False)
    kept, dropped = [], []
    for index, phi in enumerate(phis):
        start, stop = fref[index], fref[index + 1]
        cmp_p, cmp_n = tau_bench.comparator_edges(edges, start, stop)
        if any(flagged[index]) or cmp_p.size == 0 or cmp_n.size == 0:
            dropped.append(index)
            continue
        kept += tau_error.cycles([start], edges["ckv_fall"], cmp_p[:1], cmp_n[:1], [phi])
    return kept, dropped


def tau_table(corner, frequency_hz, folder):
    """Error table of the nominal TAU at one frequency from the tau bench's sweep deck, with LEAD at its preset.
    Returns the table, its mean (the static offset, in % of T_CKV) and the cycles left out."""
    leaves = tau_bench.leaf_text(corner.netlist)
    parent = (ROOT / "circuits" / "tau.sp").read_text()
    nominal = tau_bench.mismatched(leaves, parent, 0, 0.0, 0.0)
    phis = tau_bench.phases()
    name = f"tau_{frequency_hz / 1e9:.0f}g"
    lead = tau_preset.lead(corner)

    deck = tau_bench.sweep_deck(corner, frequency_hz, 0, phis, nominal, lead, tau_bench.tolerance_scale())[0]
    tau_bench.transient(deck, Path(folder) / name, name)
    edges = tau_bench.waves(Path(folder) / name / "edges.txt", corner.vdd)
    kept, dropped = sweep_cycles(edges, phis, corner.vdd)
    if len(kept) < MINIMUM_POINTS:
        raise BlockError(f"{len(dropped)} of {len(phis)} TAU cycles went EARLY or LATE or gave no output, fewer"
                         f" than {MINIMUM_POINTS} points are left for the error table")
    mean = float(np.mean([item.error_pct for item in kept]))
    return error_table(kept, realized([item.phi for item in kept])), mean, dropped


def write_table(table, path):
    """The error table as the model's TAU reads it: a count, then one phi and error a line."""
    path = Path(path)
    lines = [str(len(table))] + [f"{phi:.9f} {error:.6f}" for phi, error in table]
    path.write_text("\n".join(lines) + "\n")
    return path


# a threshold that no phase error reaches, as the model's TAU takes it
NEVER = 1.0e6
FLAGS = ("early", "late", "next_lost")


def tau_phase(corner, frequency_hz, folder):
    """The tau bench's phase sweep of the nominal TAU at phi 0 with LEAD at its preset: PhasePoint of every cycle."""
    leaves = tau_bench.leaf_text(corner.netlist)
    parent = (ROOT / "circuits" / "tau.sp").read_text()
    nominal = tau_bench.mismatched(leaves, parent, 0, 0.0, 0.0)
    name = f"tau_phase_{frequency_hz / 1e9:.0f}g"
    deck = tau_bench.phase_deck(corner, frequency_hz, nominal, tau_preset.lead(corner), tau_bench.tolerance_scale())
    tau_bench.transient(deck, Path(folder) / name, name)
    edges = tau_bench.waves(Path(folder) / name / "edges.txt", corner.vdd)
    return tau_bench.phase_points(edges, tau_bench.PHASE_SHIFTS_PS, corner.vdd)


def code_of(output_ps, lsb_out_ps):
    """TDC code of an output time, as the model's TAU rounds it: 8 at zero, clipped to 0..15."""
    return min(15, max(0, 8 + int(np.floor(output_ps / lsb_out_ps + 0.5))))


def flag_fit(points, lead, period_ps):
    """The model TAU's flag fit (its FLAG_FILE numbers, by name) from a phase sweep at LEAD lead.

    A negative shift whose output comes out positive took the CKV edge before the lock one: the snapshot delay
    puts the model's wrap midway between it and the nearest shift that did not wrap. Each flag's threshold lies
    midway between the last shift without it and the first with it, going out from the lock phase on either
    side over the shifts that did not wrap (with no wrapped shift, the wrap is put 15 ps past the last); a flag
    at the lock phase holds at every error. A shift read more than once has a flag where most of its cycles have
    it. The offset is the mean output of the lock-phase cycles without a flag, and the gain the slope of the
    output over the shift. A cycle lost to the one before it is left out.
    """
    return fit_and_gaps(points, lead, period_ps)[0]


def fit_and_gaps(points, lead, period_ps):
    """flag_fit's numbers, and the gap of every one of them that lies between two phase-sweep points, by name: the
    two values that it takes with its edge at either point, the one nearer the lock phase first. Each fitted number
    is the middle of its gap."""
    if not points:
        raise ValueError("no phase sweep points")
    points = [point for index, point in enumerate(points) if index == 0 or points[index - 1].next_lost is False]
    shifts = sorted({point.shift_ps for point in points})
    if 0.0 not in shifts:
        raise ValueError("the phase sweep has no cycle at the lock phase")
    lock = [point.output_ps for point in points if point.shift_ps == 0.0 and point.output_ps is not None
            and not point.early and not point.late]
    wrapped = [shift for shift in shifts if shift < 0 and any(
        point.output_ps is not None and point.output_ps > 0 for point in points if point.shift_ps == shift)]
    wrap = max(wrapped) if wrapped else None
    inside = [shift for shift in shifts if wrap is None or shift > wrap]
    gaps = {}
    if wrap is not None:
        gaps["snapshot_delay"] = (-min(inside) - period_ps / 8, -wrap - period_ps / 8)
        delay = sum(gaps["snapshot_delay"]) / 2
    elif min(shifts) < 0:
        delay = -(min(shifts) - 15.0) - period_ps / 8
    else:
        # no negative shift was read, so the snapshot takes the edge after T/2 as the encoder's phi sets it
        delay = 0.0
    fit = {"lead": float(lead), "snapshot_delay": float(delay), "offset": float(np.mean(lock)) if lock else 0.0,
           "gain": gain(points, inside)}

    def flagged(flag, shift):
        read = [bool(getattr(point, flag)) for point in points if point.shift_ps == shift]
        return 2 * sum(read) > len(read)

    for flag, key in zip(FLAGS, ("early", "late", "lost")):
        if flagged(flag, 0.0):
            fit[f"{key}_high"], fit[f"{key}_low"] = -NEVER, NEVER
            continue
        for side, ordered in (("high", [shift for shift in inside if shift >= 0]),
                              ("low", sorted((shift for shift in inside if shift <= 0), reverse=True))):
            fit[f"{key}_{side}"] = NEVER if side == "high" else -NEVER
            for before, shift in zip(ordered, ordered[1:]):
                if flagged(flag, shift):
                    gaps[f"{key}_{side}"] = (float(before), float(shift))
                    fit[f"{key}_{side}"] = (before + shift) / 2
                    break
    return fit, gaps


# how far inside its gap a variant places a number's edge, ps: the model's TAU at the lock phase reads up to a code
# (about 3 ps at the input) off the transistor's, and this keeps the reading of the sweep point at that end
VARIANT_INSET = 3.0


def flag_variants(fit, gaps, inset=VARIANT_INSET):
    """(name, fit) of the fit with one number of gaps moved to either end of its gap, inset ps inside it."""
    variants = []
    for key, (near, far) in gaps.items():
        toward = 1.0 if far > near else -1.0
        for value in (near + toward * inset, far - toward * inset):
            variants.append((f"{key}_{value:g}", dict(fit, **{key: value})))
    return variants


FLAG_ORDER = ("lead", "early_high", "late_high", "lost_high", "early_low", "late_low", "lost_low", "snapshot_delay",
              "offset", "gain")
# the TAU's nominal gain, taken where fewer than three shifts convert without a flag
TAU_GAIN = 8.0


def gain(points, inside):
    """Output over shift, by a straight-line fit over the cycles that converted without a flag and did not wrap."""
    used = [(point.shift_ps, point.output_ps) for point in points if point.shift_ps in inside
            and point.output_ps is not None and not point.early and not point.late]
    if len({shift for shift, _ in used}) < 3:
        return TAU_GAIN
    slope = float(np.polyfit([shift for shift, _ in used], [output for _, output in used], 1)[0])
    if slope <= 0:
        raise ValueError(f"the TAU's output falls as FREF comes later (gain {slope:.3g})")
    return slope


def write_flags(fit, path):
    """The flag fit as the model's TAU reads it: its 10 numbers on one line, in FLAG_ORDER."""
    path = Path(path)
    path.write_text(" ".join(f"{fit[name]:.6g}" for name in FLAG_ORDER) + "\n")
    return path


POINT_LINE = re.compile(r"^point (\d+) code (\d+) range ([01]) early ([01]) late ([01]) done ([01])$")


def model_phase(folder, shifts_ps, lsb_out_ps, lead, flag_path, table_path=None):
    """The model's TAU through the same phase sweep (model/tau_phase_bench.sv): (code, early, late, next_lost, done)
    of every shift, next_lost None for the last."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shift_file = folder / "shifts.txt"
    shift_file.write_text("\n".join([str(len(shifts_ps))] + [f"{shift:.6g}" for shift in shifts_ps]) + "\n")
    options = [f"-Ptau_phase_bench.LSB_OUT={lsb_out_ps:.12g}", f"-Ptau_phase_bench.LEAD={int(lead)}",
               f'-Ptau_phase_bench.FLAG_FILE="{Path(flag_path).resolve()}"',
               f'-Ptau_phase_bench.SHIFT_FILE="{shift_file.resolve()}"']
    if table_path is not None:
        options.append(f'-Ptau_phase_bench.ERROR_FILE="{Path(table_path).resolve()}"')
    text = icarus.run("tau_phase_bench", [ROOT / "model" / "tau_phase_bench.sv", ROOT / "model" / "tau.sv"], folder,
                      options=options, minutes=5)
    rows = {}
    for line in text.splitlines():
        if line.startswith("point "):
            match = POINT_LINE.match(line.strip())
            if not match:
                raise BlockError(f"garbled line of the model's phase sweep: {line}")
            rows[int(match.group(1))] = [int(value) for value in match.groups()[1:]]
    if sorted(rows) != list(range(len(shifts_ps))):
        raise BlockError(f"the model's phase sweep printed {len(rows)} of {len(shifts_ps)} points")
    result = []
    for index in range(len(shifts_ps)):
        code, _, early, late, done = rows[index]
        lost = None if index + 1 == len(shifts_ps) else not rows[index + 1][4]
        result.append((code, bool(early), bool(late), lost, bool(done)))
    return result


def misfits(points, modelled, lsb_out_ps):
    """Shifts where the model's TAU and the transistor TAU differ: in EARLY, LATE or the next cycle's loss, or,
    where neither flags, by more than one code, or in whether the cycle converted at all. A cycle whose
    comparators did not both fire has no code."""
    if len(points) != len(modelled):
        raise ValueError(f"{len(modelled)} model points for {len(points)} transistor points")
    found = []
    for point, (code, early, late, lost, done) in zip(points, modelled):
        reasons = []
        if (point.output_ps is not None) != done:
            reasons.append("conversion")
        if (point.early, point.late) != (early, late):
            reasons.append("flags")
        if point.next_lost is not None and lost is not None and point.next_lost != lost:
            reasons.append("next cycle")
        if not (point.early or point.late or early or late) and point.output_ps is not None and done:
            if abs(code_of(point.output_ps, lsb_out_ps) - code) > 1:
                reasons.append("code")
        if reasons:
            found.append((point.shift_ps, reasons))
    return found
