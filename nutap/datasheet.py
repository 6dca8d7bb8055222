"""Datasheet of nutap: python3 -m nutap.datasheet build [DATASHEET]
Record of a sign-off run: python3 -m nutap.datasheet record RUN_FOLDER RECORDS --run TEXT [--commit HASH]

build writes doc/datasheet.md from the newest record in doc/records/, the limits, the pending list, the
sources of the ports and registers, doc/wires2x.md and the PNG files in doc/. record copies the values of
one sign-off run (build/signoff/nutap/) into a TOML file under RECORDS, with the figures that its benches
printed where signoff kept none and the corners at which the model bench had no TAU error table."""
import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETUP = Path("signoff/nutap.toml")
LIMITS = Path("signoff/nutap.limits.toml")
PENDING = Path("signoff/pending")
RECORDS = Path("doc/records")
RUN = Path("build/signoff/nutap")
README = Path("README.md")
TOP = Path("circuits/nutap_top.sp")
LOGIC = Path("rtl/nutap_logic.sv")
REGS = Path("rtl/regs.sv")
WIRES2X = Path("doc/wires2x.md")
DOC = Path("doc")
DATASHEET = Path("doc/datasheet.md")
CONFIG = "nutap"
# the pending key that gives the reason for the model's figures without a TAU error table
IDEAL_TAU = "model_ideal_tau"
# the model bench's line at a corner where its nominal TAU sweep gave no error table
IDEAL_TAU_LINE = "model: no TAU error table "

GROUPS = {
    "dco": "Oscillator",
    "tau": "Time-mode arithmetic unit",
    "model": "Loop model",
    "loop": "Closed loop on transistors",
    "logic": "Logic",
    "flow": "Logic implementation",
}

TOP_PINS = {
    "VDD": ("supply", "0.7 V supply of every block"),
    "VSS": ("supply", "ground"),
    "FREF_IN": ("in", "250 MHz reference clock"),
    "CKOUT": ("out", "output clock, driving the serializer clock load"),
    "CKR": ("out", "FREF retimed by two CKV edges, clock of the logic. The counter's figures hold with CKR "
                   "loaded by the logic's clock pins, about 60 flop clock inputs, the load that the refbuf's CKR "
                   "driver is sized for; with only its wire load the counter miscounts "
                   "(doc/failures/counter-ckr-wire-load.rst)"),
    "FREF": ("out", "buffered reference, clock of the hand-over registers"),
    "T": ("out", "TDC thermometer code, held until the next FREF"),
    "RANGE": ("out", "TDC out of range (first or last tap)"),
    "DONE": ("out", "TDC conversion done"),
    "COUNT": ("out", "count of CKV edges, sampled after CKR"),
    "EARLY": ("out", "a TAU slicer fired within about 0.1 ns of the end of the lead-in"),
    "LATE": ("out", "the next snapshot was not armed at the capturing FREF edge, so the next reference cycle is lost"),
    "RSTN": ("in", "reset of tau and tdc, active low"),
    "BAND": ("in", "dco coarse band"),
    "FINE": ("in", "dco fine code"),
    "NR": ("in", "TAU resistor code, floor(8 phi)"),
    "NC": ("in", "TAU capacitor code"),
    "SELDLY": ("in", "delay of FREF' for the snapshot, 0 or half a CKV period"),
    "LEAD": ("in", "TAU lead-in code"),
}

LOGIC_PINS = {
    "ckr": "clock of every module but handover",
    "fref": "clock of the hand-over registers",
    "por_n": "power-on reset, active low, released on CKR",
    "t": "TDC thermometer code",
    "range": "TDC out of range",
    "done": "TDC conversion done",
    "early": "TAU EARLY flag",
    "late": "TAU LATE flag",
    "count": "CKV edge count from the counter",
    "reg_we": "register write enable",
    "reg_addr": "register address",
    "reg_wdata": "register write data",
    "reg_rdata": "register read data",
    "rstn_tau": "reset of tau and tdc (RSTN), active low",
    "band": "dco band (BAND)",
    "fine": "dco fine code (FINE)",
    "nr": "TAU resistor code (NR)",
    "nc": "TAU capacitor code (NC)",
    "seldly": "snapshot delay select (SELDLY)",
    "lead": "TAU lead-in code (LEAD)",
    "locked": "lock detected",
}

REGISTERS = {
    "MODE": "mode bits (below)",
    "FCW_INT": "integer part of the frequency control word, loaded together with FCW_FRAC (below)",
    "FCW_FRAC": "fraction of the frequency control word, in units of 1/65536, loaded together with FCW_INT",
    "BAND_PRESET": "band used when the band search is off",
    "FINE_PRESET": "fine code loaded at start",
    "INTEG_PRESET": "loop-filter integrator loaded at start",
    "LEAD_PRESET": "LEAD base used when the LEAD search is off",
    "ALPHA": "default proportional gain of the loop filter",
    "RHO": "default integral gain of the loop filter",
    "C0_CU": "C0/CU ratio of the TAU register, used by the NC encoder",
    "TDC_PER_CKV": "TDC codes per CKV period, scale of the counter path",
    "STATUS": "loop status bits (below)",
    "FINE": "fine code in use",
    "ERROR": "last phase error into the loop filter, signed",
    "INTEGRATOR": "loop-filter integrator",
    "LEAD_SLOPE": "LEAD feed-forward slope against phi, signed",
    "NC_TABLE": "sparse correction table of the NC encoder, one entry an address",
    "CAL_STEP": "fine-code step of the loop-gain calibration",
    "CAL_EXPECT": "expected code change of the calibration step",
    "CAL_RESULT": "measured loop-gain scale of the calibration",
    "CAL_STATUS": "calibration status bits and count of reads",
    "CAL_SUM": "sum of the calibration reads, signed",
    "ALPHA_USED": "proportional gain in use after calibration",
    "RHO_USED": "integral gain in use after calibration",
    "BAND": "band in use",
    "LEAD_BASE": "LEAD base in use",
    "LEAD_MARGIN": "codes by which the LEAD search places the base below the lowest EARLY base",
}

MODE_BITS = {
    "hold": "hold the loop in its preset state",
    "restart": "restart the start-up sequence (write 1, reads 0)",
    "search_enable": "run the LEAD search at start",
    "band_enable": "run the band search at start",
    "cal_enable": "run the loop-gain calibration at start",
}

STATUS_BITS = {
    "locked": "lock detected",
    "state_code": "sequencer state: 0 hold or band search, 1 acquisition or calibration, 2 tracking, 3 LEAD search",
    "coarse": "counter path in use",
    "count_error": "count off by two CKV periods or more",
    "range_captured": "RANGE of the last conversion",
    "valid": "last conversion valid",
    "early_captured": "EARLY of the last conversion",
    "late_captured": "LATE of the last conversion",
    "hold": "loop held",
    "searching": "LEAD search running",
    "band_busy": "band search running",
    "calibrating": "calibration running",
    "cal_status[1]": "calibration result in use",
    "cal_status[0] && !cal_status[1]": "calibration finished without a result, default gains kept",
}

PLOTS = {
    "dco_tuning.png": ("Tuning curves of the dco at tt: fine curves of the bands nearest 3, 4 and 5 GHz and the "
                       "band extremes", "dco bench at tt on the schematic, drawn by `python3 -m nutap.plots.dco_tuning`"),
    "loop_lock.png": ("Settling run and transistor run of the closed loop at tt",
                      "loop bench at tt on the schematic (`make loop`), drawn by `python3 -m nutap.plots.loop_lock` "
                      "at commit 0e5b6ec on the first-cut TAU, not on the present one"),
    "phase_noise.png": ("Phase noise at 4 GHz by source at tt, an estimate from simulated sensitivities and device "
                        "noise with the reference noise excluded",
                        "noise budget at tt (`make budget CORNER=tt`) at commit 7c91e8f on the first-cut TAU, not on "
                        "the present one"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


@dataclass
class Record:
    path: Path
    run: str
    commit: str
    tree: str
    signoff: str
    verdict: str
    finished: datetime.datetime
    statuses: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    ideal_tau: dict = field(default_factory=dict)

    @property
    def label(self):
        return self.commit[:7]


# limits and pending

def read_limits(path=SETUP, root=None):
    """Corners and rows of a sign-off configuration, added to those of the file that it includes (a path from
    root, by default the folder above the configuration's own)."""
    path = Path(path)
    root = Path(root) if root is not None else path.resolve().parent.parent
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    included = limits.pop("include", None)
    if included is not None:
        base = read_limits(root / included, root)
        limits = {**base, **limits, "corner": base["corner"] + limits.get("corner", []),
                  "spec": base["spec"] + limits.get("spec", [])}
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} holds no corners or no rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: row {row.get('name', '?')} lacks a name, a figure or a bound")
    return limits


def row_corners(row, corners):
    return [corner for corner in corners if corner in row.get("corners", corners)]


def pending_lines(path):
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        yield key, reason.strip()


def read_pending(path=PENDING, name=CONFIG):
    reasons = {}
    for key, reason in pending_lines(path):
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            reasons[parts[2]] = reason
    return reasons


def read_open_parts(path=PENDING):
    """Reasons of the pending rows whose key has no colon."""
    return {key: reason for key, reason in pending_lines(path) if ":" not in key}


# margins

def margin(row, value):
    """Distance of value inside the row's bounds, in the row's unit; negative outside."""
    if value is None:
        return None
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    return min(distances)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    return f"at least {number(row['min'])}{unit}"


def number(value, signed=False):
    if value is None:
        return ""
    if value == 0:
        return "0"
    text = f"{value:+.4g}" if signed else f"{value:.4g}"
    return text.replace("e+0", "e").replace("e-0", "e-")


# records

def write_record(folder, records, run, commit=None, limits_path=SETUP, tree=None):
    """Copy the figures of one sign-off run into records/signoff-COMMIT.toml and return its path.

    tree is the work tree that made the run, by default the one that holds build/signoff/nutap/. Its
    commit is read with git unless given, and the record says whether the run's input files differ from
    that tree or the tree from its commit."""
    folder = Path(folder)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    try:
        report = json.loads(report_path.read_text())
        with open(values_path, newline="") as stream:
            values = list(csv.DictReader(stream))
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{folder} holds no readable sign-off run: {error}") from error
    for key in ("version", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{report_path} lacks {key}")
    if report.get("name") != CONFIG:
        raise DatasheetError(f"{report_path} is a run of {report.get('name')}, not {CONFIG}")
    if not values or set(values[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{values_path} has no rows or other columns than row, where, value, unit, netlist")

    limits = read_limits(limits_path)
    rows = {row["name"]: row for row in limits["spec"]}
    corners = [corner["name"] for corner in limits["corner"]]
    tree = Path(tree) if tree is not None else folder.resolve().parent.parent.parent
    if commit is None:
        commit = git(tree, "rev-parse", "HEAD")
    state = "clean"
    changed = [path for path, digest in report.get("inputs", {}).items()
               if not (tree / path).is_file() or hashlib.sha256((tree / path).read_bytes()).hexdigest() != digest]
    if changed or (tree / ".git").exists() and git(tree, "status", "--porcelain", "--untracked-files=no"):
        state = "modified"
    finished = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)

    lines = [f"# Generated by `python3 -m nutap.datasheet record` from {RUN}/ of the run named below.",
             "# A copy of that run's row values for the datasheet. Do not edit it. Record a newer run instead.",
             f"run = {quote(run)}",
             f"commit = {quote(commit)}",
             f"tree = {quote(state)}",
             f"signoff = {quote(report['version'])}",
             f"verdict = {quote(report['verdict'])}",
             f"finished = {finished.strftime('%Y-%m-%dT%H:%M:%SZ')}"]
    if changed:
        lines.append(f"changed_inputs = [{', '.join(quote(path) for path in changed)}]")

    entries = []
    for entry in values:
        if entry["row"] not in rows or entry["where"] not in corners:
            raise DatasheetError(f"{values_path}: {entry['row']} at {entry['where']} is no row and corner of {limits_path}")
        try:
            entries.append({**entry, "value": float(entry["value"])})
        except ValueError as error:
            raise DatasheetError(f"{values_path}: {entry['row']} at {entry['where']} is {entry['value']!r}") from error

    for corner, text in ideal_tau_corners(folder, entries, rows, corners).items():
        lines += ["", "[[ideal_tau]]", f"corner = {quote(corner)}", f"text = {quote(text)}"]

    items = report["checks"].get("spec", {}).get("items", [])
    for item in items:
        lines += ["", "[[row]]", f"name = {quote(item['name'])}", f"status = {quote(item['status'])}",
                  f"text = {quote(item['text'])}"]

    for entry in entries + printed_values(folder, entries, limits, corners):
        lines += ["", "[[value]]", f"row = {quote(entry['row'])}", f"corner = {quote(entry['where'])}",
                  f"value = {entry['value']!r}", f"unit = {quote(entry['unit'])}", f"netlist = {quote(entry['netlist'])}"]
        if entry.get("printed"):
            lines.append("printed = true")
        wire_cap = bench_wire_cap(folder, bench_of(rows[entry["row"]]), entry["where"])
        if wire_cap is not None:
            lines.append(f"wire_cap = {wire_cap!r}")

    path = Path(records) / f"signoff-{commit[:7]}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    draft = path.with_suffix(".draft")
    draft.write_text("\n".join(lines) + "\n")
    try:
        read_record(draft, limits)
    except DatasheetError:
        draft.unlink()
        raise
    draft.replace(path)
    return path


def printed_values(folder, values, limits, corners):
    """Figures that a bench printed at a corner where signoff's values hold none for the row's figure, as when
    the row had no value at another corner: each is read from the bench's own line 'NAME = number' in that
    corner's command.log, and keeps the netlist of the bench's other values at the corner. A row is taken
    once for rows that share a figure and conditions."""
    rows = {row["name"]: row for row in limits["spec"]}
    figures = {row["name"]: (row["figure"], str(row.get("at"))) for row in limits["spec"]}
    recorded = {(figures[entry["row"]], entry["where"]) for entry in values}
    netlists = {(bench_of(rows[entry["row"]]), entry["where"]): entry["netlist"] for entry in values}
    found = []
    for row in limits["spec"]:
        bench, name = row["figure"].split(".", 1)
        for corner in row_corners(row, corners):
            if (figures[row["name"]], corner) in recorded or (bench, corner) not in netlists:
                continue
            log = folder / "spec" / bench / corner / "command.log"
            if not log.is_file():
                raise DatasheetError(f"{log} is missing, so {row['name']} at {corner} cannot be read")
            lines = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log.read_text(errors="replace"))
            if not lines:
                continue
            if len(lines) > 1:
                raise DatasheetError(f"{log} prints {name} {len(lines)} times")
            try:
                value = float(lines[0])
            except ValueError as error:
                raise DatasheetError(f"{log}: {name} is {lines[0]!r}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{log}: {name} is {lines[0]!r}")
            found.append({"row": row["name"], "where": corner, "value": value, "unit": row.get("unit", ""),
                          "netlist": netlists[bench, corner], "printed": True})
            recorded.add((figures[row["name"]], corner))
    return found


def ideal_tau_corners(folder, values, rows, corners):
    """Corners at which the model bench ran the loop model without a TAU error table, with the bench's own line. Every
    corner with a model figure is read, and one whose command.log is missing fails."""
    model = {entry["where"] for entry in values if bench_of(rows[entry["row"]]) == "model"}
    model |= {corner for corner in corners if (folder / "spec" / "model" / corner).is_dir()}
    found = {}
    for corner in (corner for corner in corners if corner in model):
        log = folder / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing, so whether the model had a TAU error table at {corner} is unknown")
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith(IDEAL_TAU_LINE):
                found[corner] = line[len("model: "):].strip()
    return found


def bench_of(row):
    return row["figure"].split(".")[0]


def bench_wire_cap(folder, bench, corner):
    header = folder / "spec" / bench / corner / "header.spice"
    if not header.is_file():
        return None
    found = re.search(rf"(?m)^\.param wire_cap=({NUMBER})\s*$", header.read_text())
    return float(found.group(1)) if found else None


def git(tree, *arguments):
    try:
        result = subprocess.run(["git", "--no-optional-locks", "-C", str(tree), *arguments], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} in {tree} failed; give --commit") from error
    return result.stdout.strip()


def quote(text):
    return json.dumps(str(text), ensure_ascii=False)


def read_record(path, limits):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    for key, kind in (("run", str), ("commit", str), ("tree", str), ("signoff", str), ("verdict", str),
                      ("finished", datetime.datetime)):
        if not isinstance(data.get(key), kind):
            raise DatasheetError(f"{path}: {key} is missing or not a {kind.__name__}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", data["commit"]):
        raise DatasheetError(f"{path}: commit {data['commit']!r} is no commit hash")
    finished = data["finished"]
    if finished.tzinfo is None:
        raise DatasheetError(f"{path}: finished has no time zone")

    rows = {row["name"]: row for row in limits["spec"]}
    corners = [corner["name"] for corner in limits["corner"]]
    record = Record(path=path, run=data["run"], commit=data["commit"], tree=data["tree"], signoff=data["signoff"],
                    verdict=data["verdict"], finished=finished)
    for entry in data.get("row", []):
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("status"), str):
            raise DatasheetError(f"{path}: a row entry lacks its name or status")
        record.statuses[entry["name"]] = entry["status"]
    for entry in data.get("value", []):
        name, corner, value = entry.get("row"), entry.get("corner"), entry.get("value")
        if name not in rows or corner not in corners:
            raise DatasheetError(f"{path}: {name} at {corner} is no row and corner of the limits")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} at {corner} has no finite value")
        if not isinstance(entry.get("netlist"), str):
            raise DatasheetError(f"{path}: {name} at {corner} names no netlist")
        wire_cap = entry.get("wire_cap", 0.0)
        if isinstance(wire_cap, bool) or not isinstance(wire_cap, (int, float)) or not 0 <= wire_cap < 1e-12:
            raise DatasheetError(f"{path}: {name} at {corner} has a wire_cap of {wire_cap!r}")
        if not isinstance(entry.get("printed", False), bool):
            raise DatasheetError(f"{path}: {name} at {corner} has a printed flag of {entry['printed']!r}")
        if (name, corner) in record.values:
            raise DatasheetError(f"{path}: {name} at {corner} is recorded twice")
        record.values[name, corner] = entry
    for entry in data.get("ideal_tau", []):
        corner, text = entry.get("corner"), entry.get("text")
        if corner not in corners or not isinstance(text, str) or not text:
            raise DatasheetError(f"{path}: an ideal_tau entry names no corner of the limits or no text")
        if corner in record.ideal_tau:
            raise DatasheetError(f"{path}: ideal_tau at {corner} is recorded twice")
        record.ideal_tau[corner] = text
    if not record.values:
        raise DatasheetError(f"{path} holds no values")
    return record


def latest_record(folder, limits):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise DatasheetError(f"{folder} holds no record of a sign-off run")
    records = [read_record(path, limits) for path in paths]
    return max(records, key=lambda record: record.finished), records


def newer_run(run_folder, records):
    """A note on build/signoff/nutap/ when it holds a run newer than every record, else None."""
    report = Path(run_folder) / "report.json"
    if not report.is_file():
        return None
    finished = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).replace(microsecond=0)
    if any(record.finished >= finished for record in records):
        return None
    shown = report.relative_to(ROOT) if report.is_relative_to(ROOT) else report
    return (f"{shown} (finished {finished:%Y-%m-%d %H:%M} UTC) is newer than every record and is not used; "
            f"record it with `make datasheet-record RUN_NAME=...` to use it")


# figures of a row

def figure_value(record, row, corner, rows):
    """The recorded value of a row at a corner, or of another row of the same figure and conditions."""
    entry = record.values.get((row["name"], corner))
    if entry is not None:
        return entry
    for other in rows:
        if other["figure"] == row["figure"] and other.get("at") == row.get("at"):
            entry = record.values.get((other["name"], corner))
            if entry is not None:
                return entry
    return None


def on_ideal_tau(row, record, corner):
    return bench_of(row) == "model" and corner in record.ideal_tau


def source(row, entry, corner_params, ideal=False):
    bench = bench_of(row)
    if bench == "model":
        text = "model without a TAU table" if ideal and not is_noise(row) else "model"
    elif entry["netlist"] == "configured":
        text = "RTL"
    else:
        text = entry["netlist"]
        wire_cap = entry.get("wire_cap")
        nominal = corner_params.get("wire_cap")
        if text == "schematic" and wire_cap is not None and nominal:
            if math.isclose(wire_cap, 2 * nominal, rel_tol=1e-6):
                text = "doubled-wire schematic"
            elif not math.isclose(wire_cap, nominal, rel_tol=1e-6):
                text = f"schematic, wire_cap {wire_cap * 1e15:g} fF"
    if is_noise(row):
        text += ", estimate"
    return text


def is_noise(row):
    return any(word in row["figure"] for word in ("jitter", "noise"))


def status(row, record, pending, corner=None):
    """The row's status at a corner: open where the row stands in pending, failed where the model bench had no
    TAU error table, else the run's verdict on the row."""
    if row["name"] in pending:
        return "open"
    if row.get("stretch"):
        return "stretch"
    if corner is not None and on_ideal_tau(row, record, corner):
        return "failed, no TAU table"
    return {"pass": "met", "fail": "failed", "error": "failed"}.get(record.statuses.get(row["name"]), "not judged")


def result_lines(row, record, limits, pending):
    corners = [corner["name"] for corner in limits["corner"]]
    params = {corner["name"]: corner.get("params", {}) for corner in limits["corner"]}
    name = row["name"]
    if row.get("at"):
        name += " (" + ", ".join(f"{key} {value}" for key, value in row["at"].items()) + ")"
    lines = []
    for corner in row_corners(row, corners):
        entry = figure_value(record, row, corner, limits["spec"])
        value = None if entry is None else float(entry["value"])
        run = f"{record.label}, {row['figure'].split('.')[0]} bench"
        if entry is not None and entry.get("printed"):
            run += ", printed"
        cells = [name, corner, limit_text(row), "missing" if value is None else number(value),
                 number(margin(row, value), signed=True), status(row, record, pending, corner),
                 "" if entry is None else source(row, entry, params[corner], on_ideal_tau(row, record, corner)),
                 run if entry else f"no value in {record.label}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def results(record, limits, pending):
    groups = {}
    for row in limits["spec"]:
        groups.setdefault(bench_of(row), []).append(row)
    text = []
    for bench, rows in groups.items():
        text += ["", f"### {GROUPS.get(bench, bench)}", "", "| row | figure | definition |", "|---|---|---|"]
        for row in rows:
            text.append(f"| {row['name']} | {row['figure']} | {cell(row.get('about', ''))} |")
        text += ["", "| row | corner | limit | figure | margin | status | from | run |",
                 "|---|---|---|---|---|---|---|---|"]
        for row in rows:
            text += result_lines(row, record, limits, pending)
        if any(is_noise(row) for row in rows):
            text += ["", "Jitter is an estimate from simulated sensitivities and device noise, with the reference "
                         "noise excluded, because ngspice has no periodic noise analysis and its devices are "
                         "silent in transient."]
    restricted = [row for row in limits["spec"] if row.get("corners")]
    if restricted:
        text += ["", "### Rows held at some corners", "", "These rows are held at the named corners only, "
                 "for the reason given in the limits:", "", "| row | corners | reason |", "|---|---|---|"]
        text += [f"| {row['name']} | {', '.join(row['corners'])} | {cell(row.get('reason', ''))} |"
                 for row in restricted]
    return text


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


# ports and registers

def subckt_pins(path=TOP, name="nutap_top"):
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", joined)
    if not found:
        raise DatasheetError(f"{path} holds no .subckt {name}")
    return buses(found.group(1).split())


def buses(pins):
    """Group PIN0..PINn into PIN[n:0], keeping the order of first appearance."""
    indexed = {}
    for pin in pins:
        found = re.fullmatch(r"([A-Za-z_]+?)(\d+)", pin)
        if found:
            indexed.setdefault(found.group(1), []).append(int(found.group(2)))
    grouped, seen = [], set()
    for pin in pins:
        found = re.fullmatch(r"([A-Za-z_]+?)(\d+)", pin)
        if found and len(indexed[found.group(1)]) > 1:
            base = found.group(1)
            if base in seen:
                continue
            seen.add(base)
            bits = sorted(indexed[base])
            if bits != list(range(len(bits))):
                raise DatasheetError(f"bus {base} has bits {bits}")
            grouped.append((base, len(bits)))
        else:
            grouped.append((pin, 1))
    return grouped


def top_ports(path=TOP):
    lines = ["| pin | direction | width | function |", "|---|---|---|---|"]
    pins = subckt_pins(path)
    named = {pin for pin, _ in pins}
    if named != set(TOP_PINS):
        raise DatasheetError(f"{path}: pins without a function {sorted(named - set(TOP_PINS))}, "
                             f"functions without a pin {sorted(set(TOP_PINS) - named)}")
    for pin, width in pins:
        direction, function = TOP_PINS[pin]
        label = f"{pin}[{width - 1}:0]" if width > 1 else pin
        lines.append(f"| {label} | {direction} | {width} | {function} |")
    return lines


def sv_ports(path):
    text = Path(path).read_text()
    header = re.search(r"\)\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path} has no port list")
    ports = []
    for found in re.finditer(r"(input|output)\s+logic\s+(signed\s+)?((?:\[[^\]]+\])*)\s*(\w+)", header.group(1)):
        direction, signed, ranges, name = found.groups()
        ports.append((name, direction, width_of(ranges), bool(signed)))
    if not ports:
        raise DatasheetError(f"{path} has no ports")
    return ports


def width_of(ranges):
    width = 1
    for high, low in re.findall(r"\[(\d+):(\d+)\]", ranges):
        width *= int(high) - int(low) + 1
    return width


def logic_ports(path=LOGIC):
    ports = sv_ports(path)
    named = {name for name, *_ in ports}
    if named != set(LOGIC_PINS):
        raise DatasheetError(f"{path}: ports without a function {sorted(named - set(LOGIC_PINS))}, "
                             f"functions without a port {sorted(set(LOGIC_PINS) - named)}")
    lines = ["| port | direction | width | function |", "|---|---|---|---|"]
    for name, direction, width, _ in ports:
        label = f"{name}[{width - 1}:0]" if width > 1 else name
        lines.append(f"| {label} | {direction.replace('put', '')} | {width} | {LOGIC_PINS[name]} |")
    return lines


def parameters(text):
    block = re.search(r"#\((.*?)\)\s*\(", text, re.S)
    values = {}
    for name, expression in re.findall(r"parameter\s+[^=]*?(\w+)\s*=\s*([^,\n]+)", block.group(1) if block else ""):
        expression = expression.strip()
        if expression == "'0":
            values[name] = 0
            continue
        try:
            values[name] = int(eval(expression, {"__builtins__": {}}, dict(values)))
        except Exception as error:
            raise DatasheetError(f"parameter {name} = {expression} cannot be evaluated") from error
    return values


@dataclass
class Register:
    name: str
    address: str
    width: int
    reset: str
    access: str
    fields: list


def register_map(path=REGS):
    text = Path(path).read_text()
    params = parameters(text)
    signals = {name: (width, signed) for name, _, width, signed in sv_ports(path)}
    for signed, ranges, name in re.findall(r"(?m)^\s*logic\s+(signed\s+)?((?:\[[^\]]+\])*)\s*(\w+);", text):
        signals[name] = (width_of(ranges), bool(signed))
    addresses = {name: int(value) for name, value in re.findall(r"localparam\s+logic\s+\[5:0\]\s+ADDR_(\w+)\s*=\s*6'd(\d+);", text)}
    if not addresses:
        raise DatasheetError(f"{path} names no register address")

    reset_block = re.search(r"if \(!rst_n\) begin(.*?)end else begin", text, re.S)
    resets = {}
    for name, expression in re.findall(r"(\w+)\s*<=\s*([^;]+);", reset_block.group(1) if reset_block else ""):
        resets[name] = reset_value(expression.strip(), params, signals.get(name, (1, False))[0])
    for name, base, high, low in re.findall(r"assign\s+(\w+)\s*=\s*(\w+)\[(\d+):(\d+)\];", text):
        if base in resets:
            resets[name] = (resets[base] >> int(low)) & ((1 << (int(high) - int(low) + 1)) - 1)

    write_case = re.search(r"case \(addr\)(.*?)endcase", text, re.S)
    read_case = re.search(r"always_comb begin\s*case \(addr\)(.*?)endcase", text, re.S)
    if not write_case or not read_case:
        raise DatasheetError(f"{path}: the write or read case is not found")
    writes = {}
    for name, body in re.findall(r"ADDR_(\w+):\s*(begin.*?end|[^;]+;)", write_case.group(1), re.S):
        bits = [int(bit) for bit in re.findall(r"wdata\[(\d+)(?::\d+)?\]", body)]
        bits += [15 for _ in re.findall(r"<=\s*wdata\s*;", body)]
        writes[name] = (max(bits) + 1, re.findall(r"(\w+)(?:\[[^\]]*\])?\s*<=\s*wdata\[(\d+)\]", body))
    reads = dict(re.findall(r"ADDR_(\w+):\s*register_value\s*=\s*([^;]+);", read_case.group(1)))

    registers = []
    for name, address in sorted(addresses.items(), key=lambda item: item[1]):
        if name not in reads:
            raise DatasheetError(f"{path}: register {name} cannot be read")
        items = concatenation(reads[name], signals)
        if name in writes:
            width, bit_fields = writes[name]
            value = 0
            for item, item_width in items:
                value = (value << item_width) | (item_value(item, resets, signals) & ((1 << item_width) - 1))
            decimal = value
            if any(signals.get(item, (0, False))[1] for item, _ in items) and value >> 15 & 1:
                decimal -= 1 << 16
            reset = f"0x{value:04x} ({decimal})"
            access = "read, write"
        else:
            width, bit_fields = sum(item_width for item, item_width in items if not constant(item)), []
            reset, access = "", "read"
        fields = [(int(bit), signal) for signal, bit in bit_fields]
        registers.append(Register(name, str(address), width, reset, access, fields))

    table = re.search(r"assign\s+table_selected\s*=\s*addr\[5:4\]\s*==\s*2'b(\d\d);", text)
    entry = re.search(r"nc_table\[addr\[3:0\]\]\s*<=\s*wdata\[(\d+):0\];", text)
    if table and entry:
        first = int(table.group(1), 2) << 4
        registers.append(Register("NC_TABLE", f"{first} to {first + 15}", int(entry.group(1)) + 1,
                                  f"0x{resets.get('nc_table', 0) & 0xff:02x} ({resets.get('nc_table', 0) & 0xff})", "read, write", []))
    return sorted(registers, key=lambda register: int(register.address.split()[0]))


def reset_value(expression, params, width):
    cast = re.fullmatch(r"(\d+)'\((\w+)\)", expression)
    if cast:
        return params[cast.group(2)] & ((1 << int(cast.group(1))) - 1)
    literal = re.fullmatch(r"(\d+)'([bdh])(\w+)", expression)
    if literal:
        return int(literal.group(3), {"b": 2, "d": 10, "h": 16}[literal.group(2)])
    compare = re.fullmatch(r"(\w+)\s*!=\s*(\d+)", expression)
    if compare:
        return int(params[compare.group(1)] != int(compare.group(2)))
    if expression in params:
        return params[expression] & ((1 << width) - 1)
    raise DatasheetError(f"reset value {expression} is not understood")


def concatenation(expression, signals):
    expression = expression.strip()
    cast = re.fullmatch(r"(\d+)'\((\w+)\)", expression)
    if cast:
        return [(cast.group(2), int(cast.group(1)))]
    parts = expression[1:-1].split(",") if expression.startswith("{") else [expression]
    items = []
    for part in (part.strip() for part in parts):
        literal = re.fullmatch(r"(\d+)'[bdh]\w+", part)
        if literal:
            items.append((part, int(literal.group(1))))
        elif part in signals:
            items.append((part, signals[part][0]))
        else:
            raise DatasheetError(f"read value {part} is not understood")
    return items


def constant(item):
    return re.fullmatch(r"\d+'[bdh]\w+", item) is not None


def item_value(item, resets, signals):
    """Reset value of one read item, sign-extended when its signal is signed."""
    if constant(item):
        return reset_value(item, {}, 0)
    value = resets.get(item)
    if value is None:
        raise DatasheetError(f"{item} has no reset value")
    width, signed = signals[item]
    if signed and value >> (width - 1) & 1:
        value -= 1 << width
    return value


def status_bits(path=LOGIC):
    text = Path(path).read_text()
    found = re.search(r"assign\s+status\s*=\s*\{(.*?)\};", text, re.S)
    if not found:
        raise DatasheetError(f"{path} does not assign status")
    signals = {name: width for name, _, width, _ in sv_ports(path)}
    for ranges, name in re.findall(r"(?m)^\s*logic\s+(?:signed\s+)?((?:\[[^\]]+\])*)\s*(\w+);", text):
        signals[name] = width_of(ranges)
    parts = [part.strip() for part in re.split(r",(?![^\[]*\])", " ".join(found.group(1).split()))]
    widths = []
    for part in parts:
        literal = re.fullmatch(r"(\d+)'[bdh]\w+", part)
        widths.append(int(literal.group(1)) if literal else signals.get(part, 1))
    bit = sum(widths)
    fields = []
    for part, width in zip(parts, widths):
        bit -= width
        if constant(part):
            continue
        if part not in STATUS_BITS:
            raise DatasheetError(f"{path}: status field {part} has no meaning")
        fields.append((f"{bit + width - 1}:{bit}" if width > 1 else str(bit), STATUS_BITS[part]))
    return sorted(fields, key=lambda item: int(item[0].split(":")[-1]))


def register_lines(path=REGS):
    registers = register_map(path)
    named = {register.name for register in registers}
    if named != set(REGISTERS):
        raise DatasheetError(f"{path}: registers without a meaning {sorted(named - set(REGISTERS))}, "
                             f"meanings without a register {sorted(set(REGISTERS) - named)}")
    lines = ["| address | name | width | reset | access | meaning |", "|---|---|---|---|---|---|"]
    for register in registers:
        lines.append(f"| {register.address} | {register.name} | {register.width} | {register.reset} | "
                     f"{register.access} | {REGISTERS[register.name]} |")
    wait = re.search(r"localparam\s+int\s+unsigned\s+FCW_WAIT\s*=\s*(\d+);", Path(path).read_text())
    if not wait:
        raise DatasheetError(f"{path} gives no FCW_WAIT")
    lines += ["", "The loop takes the frequency control word whole. A write to FCW_INT or FCW_FRAC is held until "
              "the other half is written, in either order, and the new word is in use from the cycle after that "
              f"write. A half written alone is taken {wait.group(1)} CKR cycles after its write, with the "
              f"other half unchanged, so a change of both halves must write them within {wait.group(1)} cycles "
              "of each other. Reads return the halves last written."]
    mode = next(register for register in registers if register.name == "MODE")
    lines += ["", "MODE holds these bits:", "", "| bit | name | meaning |", "|---|---|---|"]
    for bit, signal in sorted(mode.fields):
        if signal not in MODE_BITS:
            raise DatasheetError(f"{path}: MODE bit {signal} has no meaning")
        lines.append(f"| {bit} | {signal} | {MODE_BITS[signal]} |")
    return lines


# document

def block_diagram(path=README):
    found = next((block for block in re.findall(r"```\n(.*?)```", Path(path).read_text(), re.S) if "─►" in block), None)
    if not found:
        raise DatasheetError(f"{path} holds no block diagram")
    return ["```", *found.rstrip("\n").split("\n"), "```"]


def conditions(limits):
    lines = ["| corner | process | supply (V) | temperature (C) | resistors | capacitors | wire load (fF) |",
             "|---|---|---|---|---|---|---|"]
    for corner in limits["corner"]:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{scale(params.get('res_scale'))} | {scale(params.get('cap_scale'))} | "
                     f"{params.get('wire_cap', 0) * 1e15:g} |")
    return lines


def scale(value):
    if value is None:
        return ""
    change = round((value - 1) * 100)
    return "nominal" if change == 0 else f"{change:+d}%"


def wires2x(root=ROOT):
    path = WIRES2X
    if not (root / path).is_file():
        return [f"The doubled-wire sweep (`make wires2x`) has not been recorded yet, because {path} does not "
                "exist. No figure in this datasheet is from the doubled-wire schematic."]
    lines = (root / path).read_text().splitlines()
    while lines and (lines[0].startswith("<!--") or lines[0].startswith("# ") or not lines[0].strip()):
        lines.pop(0)
    shifted = [("##" + line) if line.startswith("#") else line for line in lines]
    return [f"The following is {path}, the record of `make wires2x`.", "", *shifted]


def plots(folder=DOC):
    lines = []
    for png in sorted(Path(folder).glob("*.png")):
        title, run = png_caption(png) or PLOTS.get(png.name) or (png.stem.replace("_", " "), "not named in the file")
        lines += ["", f"![{title}]({png.name})", "", f"*{title}. Run: {run}.*"]
    return lines


def png_caption(path):
    """Title and run from a PNG's Title and Description text chunks, or None."""
    data = path.read_bytes()
    texts, position = {}, 8
    while position + 8 <= len(data):
        length = int.from_bytes(data[position:position + 4], "big")
        kind = data[position + 4:position + 8]
        if kind == b"tEXt":
            key, _, value = data[position + 8:position + 8 + length].partition(b"\0")
            texts[key.decode("latin-1")] = value.decode("latin-1")
        position += 12 + length
    if "Title" in texts and "Description" in texts:
        return texts["Title"].rstrip("."), texts["Description"].rstrip(".")
    return None


def inputs_line(record, root=ROOT):
    names = [record.path.as_posix(), SETUP, LIMITS, PENDING, README, TOP, LOGIC, REGS]
    if (root / WIRES2X).is_file():
        names.append(WIRES2X)
    names += [(DOC / png.name).as_posix() for png in sorted((root / DOC).glob("*.png"))]
    return f"<!-- Generated by `make datasheet` (python3 -m nutap.datasheet) from {', '.join(str(name) for name in names)}. Do not edit. -->"


def ideal_tau_lines(record, limits, parts, pending=None):
    """The corners at which the model ran without a TAU error table, with the pending reason that must stand for them."""
    if not record.ideal_tau:
        return []
    if IDEAL_TAU not in parts:
        raise DatasheetError(f"{record.path} has model figures without a TAU error table at {', '.join(record.ideal_tau)}, "
                             f"and signoff/pending has no row {IDEAL_TAU} for them")
    rows = [row["name"] for row in limits["spec"]
            if bench_of(row) == "model" and row["name"] not in (pending or {}) and not row.get("stretch")
            and any(corner in record.ideal_tau for corner in row_corners(
                row, [corner["name"] for corner in limits["corner"]]))]
    lines = ["", "### Model figures without a TAU table", "",
             f"At these corners the model bench's nominal TAU sweep gave no error table, so the bench ran the loop "
             f"model without the TAU's cancellation error, on the flags fitted to the TAU's phase sweep there, and the "
             f"jitter of the noise budget assumes a loop that updates every cycle. The entries of {', '.join(rows[:-1]) + ' and ' + rows[-1] if len(rows) > 1 else ''.join(rows)} "
             f"at these corners are shown as failed, whatever the run's "
             f"verdict on the row, for the reason that signoff/pending gives under {IDEAL_TAU}:", "",
             "| corner | the bench's note |", "|---|---|"]
    lines += [f"| {corner} | {cell(text)} |" for corner, text in record.ideal_tau.items()]
    lines += ["", f"{IDEAL_TAU}: {parts[IDEAL_TAU]}"]
    return lines


def document(record, limits, pending, root=ROOT, parts=None):
    ranges = ["| quantity | range |", "|---|---|",
              "| output frequency | 3.0 to 5.0 GHz |",
              "| reference frequency | 250 MHz |",
              "| frequency control word | 12.0 to 20.0 (5 integer and 16 fraction bits) |",
              "| loop bandwidth | 8 MHz |",
              "| supply | 0.665 to 0.735 V (0.7 V nominal) |",
              "| temperature | -40 to 125 C |"]
    params = limits["corner"][0].get("params", {})
    text = [
        inputs_line(record, root),
        "# nutap datasheet",
        "",
        "nutap is a fractional-N digital PLL IP that makes a 3.0 to 5.0 GHz transmit clock for a multi-rate "
        "serial link on ASAP7 at 0.7 V. It locks to a 250 MHz reference. A time-mode arithmetic unit (TAU) "
        "cancels the fractional phase offset against the oscillator's own period, and a 4-bit flash TDC "
        "digitises the remainder. A counter of oscillator edges pulls the frequency whenever the phase error "
        "leaves the TDC's range. The ring DCO has 64 coarse bands and a 10-bit fine bank. The logic runs at the "
        "reference rate and holds the start-up sequencer, the band and LEAD searches, the loop filter, the "
        "loop-gain calibration, the lock detector and the registers. The analog blocks are transistor "
        "schematics on the kit's models, and no block is drawn yet.",
        "",
        "## Block diagram",
        "",
        *block_diagram(root / README),
        "",
        "The codes for the TAU and its results cross into the logic on FREF rising edges. NR and NC are launched "
        "for the next cycle, LEAD for the running one, and SELDLY comes from a CKR register. T, RANGE, DONE, "
        "EARLY and LATE are captured at the next FREF edge.",
        "",
        "## Operating conditions",
        "",
        *ranges,
        "",
        "Every figure is judged at these corners:",
        "",
        *conditions(limits),
        "",
        f"Resistors and capacitors are ideal and scale with the corner. Every device draws its own threshold "
        f"mismatch ({params.get('vt_sigma', 0) * 1e3:g} mV sigma) and every resistor unit its own spread "
        f"({params.get('res_sigma', 0) * 100:g}% sigma) in the benches that run mismatch seeds "
        f"({params.get('mismatch_seeds', 0)} seeds from seed 1).",
        "",
        "## Ports",
        "",
        "The pins of the analog top level are those of subcircuit nutap_top in circuits/nutap_top.sp, and the "
        "ports of the logic those of module nutap_logic in rtl/nutap_logic.sv. Their directions and functions are "
        "kept in nutap/datasheet.py, which stops when a pin or port has none.",
        "",
        "The pins of the analog top level:",
        "",
        *top_ports(root / TOP),
        "",
        "The ports of the logic:",
        "",
        *logic_ports(root / LOGIC),
        "",
        "## Registers",
        "",
        "The registers are 16 bits wide on the register bus and are written on CKR when reg_we is asserted. "
        "Addresses, widths and reset values are read from rtl/regs.sv, and the meanings are kept in "
        "nutap/datasheet.py. Read-only registers have no reset value of their own.",
        "",
        *register_lines(root / REGS),
        "",
        "STATUS holds these bits (rtl/nutap_logic.sv):",
        "",
        "| bit | meaning |",
        "|---|---|",
        *[f"| {bit} | {meaning} |" for bit, meaning in status_bits(root / LOGIC)],
        "",
        "## Results",
        "",
        f"The figures come from sign-off run {record.label}, which is {record.run}, made on commit "
        f"{record.commit[:7]} ({'with modified files' if record.tree != 'clean' else 'clean tree'}) with signoff "
        f"{record.signoff}. Its verdict was {record.verdict}, and it finished at {record.finished:%Y-%m-%d %H:%M} UTC. "
        f"The figures are copied in {record.path.as_posix()}. Each row is shown at its corners. The margin is the "
        "distance of the figure "
        "inside its limit, in the row's unit, and is negative outside it. A figure that the run did not give is "
        "shown as missing. The status is the run's own verdict on the row (met or failed), or open where the row "
        "stands in signoff/pending, and a stretch row gates nothing. A model figure at a corner where the model "
        "bench had no TAU error table is shown as failed (below). The column \"from\" "
        "says whether the figure comes from the model (fed with block simulations on the schematic at the same "
        "corner), the schematic, the doubled-wire schematic or the RTL. A figure marked printed in the column "
        "\"run\" is the line that the bench printed at that corner, where signoff kept no value for the row, as "
        "when the row had none at another corner or the bench exited with an error after printing it.",
        *results(record, limits, pending),
        *ideal_tau_lines(record, limits, parts or {}, pending),
    ]
    open_rows = [row for row in limits["spec"] if row["name"] in pending]
    if open_rows:
        text += ["", "### Open rows", "", "These rows stand in signoff/pending, with the reason given there:", "",
                 "| row | reason |", "|---|---|"]
        text += [f"| {row['name']} | {cell(pending[row['name']])} |" for row in open_rows]
    text += ["", "## Doubled wire load", "", *wires2x(root), "", "## Figures", *plots(root / DOC)]
    return "\n".join(text) + "\n"


def build(output=DATASHEET, root=ROOT, run_folder=None):
    root = Path(root)
    limits = read_limits(root / SETUP, root)
    pending = read_pending(root / PENDING)
    record, records = latest_record(root / RECORDS, limits)
    record.path = record.path.relative_to(root) if record.path.is_relative_to(root) else record.path
    notes = [f"datasheet: figures from {record.path} (run {record.label}, finished {record.finished:%Y-%m-%d %H:%M} UTC)"]
    newer = newer_run(run_folder if run_folder is not None else root / RUN, records)
    if newer:
        notes.append(f"datasheet: {newer}")
    text = document(record, limits, pending, root, read_open_parts(root / PENDING))
    Path(output).write_text(text)
    return notes


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nutap.datasheet")
    modes = parser.add_subparsers(dest="mode", required=True)
    builder = modes.add_parser("build")
    builder.add_argument("output", nargs="?", default=str(DATASHEET))
    recorder = modes.add_parser("record")
    recorder.add_argument("folder")
    recorder.add_argument("records")
    recorder.add_argument("--run", required=True)
    recorder.add_argument("--commit")
    options = parser.parse_args(arguments)
    try:
        if options.mode == "record":
            path = write_record(options.folder, options.records, options.run, options.commit, ROOT / SETUP)
            print(f"datasheet: recorded {options.folder} in {path}")
        else:
            for note in build(options.output):
                print(note)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
