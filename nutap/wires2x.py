import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

LIMITS = Path("signoff/nutap.limits.toml")
CONFIGS = {"dco": "signoff/nutap.toml", "loop": "signoff/nutap.toml", "model": "signoff/nutap.toml",
           "tau": "benches/sweeps.toml"}
LOADS = ("1x", "2x")
WIRE_FACTOR = {"1x": 1, "2x": 2}

# ngspice processes that each bench keeps running, and its rough length in minutes for ordering
BENCH_CORES = {"dco": 2, "loop": 1, "model": 2, "tau": 2}
BENCH_MINUTES = {"tau": 75, "loop": 35, "model": 20, "dco": 12}
BENCH_ENVIRONMENT = {"tau": {"NUTAP_WORKERS": "2"}}

# files that a run depends on; the table and plot code are left out, so that changing them reruns no bench
STAMPED = ("circuits", "benches", "rtl", "model", "signoff", "nutap")
UNSTAMPED = ("nutap/wires2x.py", "nutap/plots")

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$", re.M)
CRASH = re.compile(r"the command of bench (\w+) exited with (-?\d+)")
NOT_MEASURED = re.compile(r"^\w+: not measured, ((\w+)[^:]*): (.*)$", re.M)
WIRE_PARAM = re.compile(r"(?m)^\.param wire_cap=(\S+)")


NOT_RUN = "not run"


class TableError(RuntimeError):
    pass


def tree_stamp(root=Path(".")):
    digest = hashlib.sha256()
    for top in STAMPED:
        for path in sorted((root / top).rglob("*")):
            relative = path.relative_to(root).as_posix()
            if not path.is_file() or "__pycache__" in relative or any(
                    relative == skip or relative.startswith(skip + "/") for skip in UNSTAMPED):
                continue
            digest.update(relative.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def load_limits(path=LIMITS):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def wire_cap(limits, corner, load):
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return entry["params"]["wire_cap"] * WIRE_FACTOR[load]
    raise TableError(f"corner {corner} is not in the limits file")


def run_folder(out, corner, load, bench):
    return Path(out) / f"{corner}_{load}" / bench


def command(limits, bench, corner, load, out):
    line = ["signoff", "sim", CONFIGS[bench], bench, "--corner", corner, "--out", str(run_folder(out, corner, load, bench))]
    if load != "1x":
        line += ["--at", f"wire_cap={wire_cap(limits, corner, load):g}"]
    return line


def finished(record_path, stamp):
    if not record_path.exists():
        return False
    record = json.loads(record_path.read_text())
    return record.get("tree") == stamp and "exit" in record


def schedule(jobs, cores):
    """Shortest bench first, at every corner before the next bench, so that a run cut short still holds the short
    benches at every corner. Jobs start in that order when their ngspice processes fit in cores."""
    waiting = sorted(jobs, key=lambda job: BENCH_MINUTES[job["bench"]])
    running = []
    while waiting or running:
        busy = sum(BENCH_CORES[job["bench"]] for job, _ in running)
        while waiting and busy + min(BENCH_CORES[waiting[0]["bench"]], cores) <= cores:
            job = waiting.pop(0)
            running.append((job, start(job)))
            busy += min(BENCH_CORES[job["bench"]], cores)
        time.sleep(5)
        for item in list(running):
            job, process = item
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                running.remove(item)
                finish(job, process, os.waitstatus_to_exitcode(status), usage)


def start(job):
    job["log"].parent.mkdir(parents=True, exist_ok=True)
    job["stream"] = open(job["log"], "w")
    job["started"] = time.time()
    print(f"wires2x: start {job['bench']} at {job['corner']} {job['load']}: {' '.join(job['command'])}", flush=True)
    return subprocess.Popen(job["command"], stdout=job["stream"], stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            env={**os.environ, **BENCH_ENVIRONMENT.get(job["bench"], {})})


def finish(job, process, code, usage):
    job["stream"].close()
    record = {"bench": job["bench"], "corner": job["corner"], "load": job["load"], "command": " ".join(job["command"]),
              "exit": code, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
              "wall_s": round(time.time() - job["started"], 1), "tree": job["tree"]}
    job["record"].write_text(json.dumps(record, indent=1) + "\n")
    print(f"wires2x: done {job['bench']} at {job['corner']} {job['load']}: exit {code}, "
          f"{record['cpu_s'] / 60:.1f} CPU minutes", flush=True)


def run(out, benches, corners, cores):
    limits = load_limits()
    stamp = tree_stamp()
    jobs = []
    for corner in corners:
        for bench in benches:
            for load in LOADS:
                folder = run_folder(out, corner, load, bench)
                record = folder.with_suffix(".json")
                if finished(record, stamp):
                    print(f"wires2x: {bench} at {corner} {load} already ran on tree {stamp}", flush=True)
                    continue
                record.unlink(missing_ok=True)
                jobs.append({"bench": bench, "corner": corner, "load": load, "tree": stamp, "record": record,
                             "log": folder.with_suffix(".log"), "command": command(limits, bench, corner, load, out)})
    schedule(jobs, cores)


def rows_of(limits, benches, corners):
    rows = []
    for spec in limits["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        for corner in spec.get("corners", corners):
            if corner in corners:
                rows.append((spec, corner))
    return rows


def read_values(path):
    """values.csv of one signoff run: {(row, where): (value, unit)}. A malformed file raises TableError."""
    if not path.exists():
        raise TableError(f"{path} was not written")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        values = {}
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise TableError(f"{path} line {number} is incomplete or not finite")
            values[line["row"], line["where"]] = (value, line.get("unit") or "")
    return values


def split_where(where):
    corner, *settings = where.split()
    params = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        params[name] = float(value)
    return corner, params


def margin(spec, value):
    """Distance to the limit in the row's unit and in % of the limit, positive when met; the nearer limit binds."""
    candidates = []
    if "max" in spec:
        candidates.append((spec["max"] - value, spec["max"]))
    if "min" in spec:
        candidates.append((value - spec["min"], spec["min"]))
    if not candidates:
        raise TableError(f"row {spec['name']} has no limit")
    distance, limit = min(candidates)
    return distance, (100 * distance / abs(limit) if limit else None)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"


def missing_reasons(log_text, command_log_text):
    """Why a row has no value: the bench's own 'not measured' line where it printed one, else signoff's line."""
    rows = {}
    for name, status, text in ROW_LINE.findall(log_text):
        if status.startswith("not measured"):
            text = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", text)
            text = re.sub(r" \(only: [^)]*\)", "", text)
            rows[name] = re.sub(r"; see \S+$", "", text).strip()
    own = {}
    for head, word, text in NOT_MEASURED.findall(command_log_text):
        line = f"{head}: {text.strip()}"
        own[word.lower()] = f"{own[word.lower()]}; {line}" if word.lower() in own else line
    return rows, own


def own_reason(spec, own):
    """The bench's line for this figure, followed by the line of any block that it names (the spur names the TAU)."""
    stem = spec["figure"].split(".")[1].split("_")[0]
    for word, text in own.items():
        if word == stem or stem.startswith(word):
            named = [other for key, other in own.items()
                     if key != word and re.search(rf"\b{key}\b", text.split(": ", 1)[1], re.I)]
            return "; ".join([text] + named)
    return None


def collect(out, limits, benches, corners):
    """Figures and reasons of every run at each corner and load, and the runs' records. Garbled values, a header
    with another wire_cap and runs from two trees raise TableError."""
    figures, records = {}, {}
    for corner in corners:
        for load in LOADS:
            expected_wire = wire_cap(limits, corner, load)
            for bench in benches:
                folder = run_folder(out, corner, load, bench)
                record_path = folder.with_suffix(".json")
                if not record_path.exists():
                    records[bench, corner, load] = {"command": " ".join(command(limits, bench, corner, load, out)),
                                                    "crashed": True, "not_run": True, "tree": None}
                    for spec in limits["spec"]:
                        if spec["figure"].split(".")[0] == bench:
                            figures[("reason", spec["name"], corner, load)] = NOT_RUN
                    continue
                record = json.loads(record_path.read_text())
                log_text = folder.with_suffix(".log").read_text(errors="replace")
                crashed = CRASH.search(log_text)
                record["crashed"] = bool(crashed) or not (folder / "spec" / "values.csv").exists()
                record["bench_exit"] = int(crashed.group(2)) if crashed else None
                records[bench, corner, load] = record
                headers = sorted((folder / "spec" / bench).glob("*/header.spice"))
                seen = {float(match) for header in headers for match in WIRE_PARAM.findall(header.read_text())}
                if not seen and (folder / "spec" / "values.csv").exists():
                    raise TableError(f"{bench} at {corner} {load}: no header gives wire_cap")
                if any(not math.isclose(value, expected_wire, rel_tol=1e-6) for value in seen):
                    raise TableError(f"{bench} at {corner} {load}: the header gives wire_cap "
                                     f"{sorted(seen)}, not {expected_wire:g}")
                values = read_values(folder / "spec" / "values.csv") if (folder / "spec" / "values.csv").exists() else {}
                command_logs = "\n".join(path.read_text(errors="replace")
                                         for path in (folder / "spec" / bench).glob("*/command.log"))
                reasons, own = missing_reasons(log_text, command_logs)
                for key, (value, unit) in values.items():
                    where_corner, params = split_where(key[1])
                    if where_corner != corner:
                        continue
                    wire = params.get("wire_cap", wire_cap(limits, corner, "1x"))
                    if not math.isclose(wire, expected_wire, rel_tol=1e-6):
                        raise TableError(f"{folder}: row {key[0]} ran at wire_cap {wire:g}, not {expected_wire:g}")
                    figures.setdefault((key[0], corner, load), []).append(value)
                for name, text in reasons.items():
                    figures.setdefault(("reason", name, corner, load), text)
                for spec in limits["spec"]:
                    if spec["figure"].split(".")[0] == bench:
                        reason = own_reason(spec, own)
                        if reason:
                            figures[("reason", spec["name"], corner, load)] = reason
    trees = {record["tree"] for record in records.values() if record["tree"]}
    if len(trees) > 1:
        raise TableError(f"the runs come from {len(trees)} trees: {sorted(trees)}")
    return figures, records


def worst(spec, values):
    return min(values, key=lambda value: margin(spec, value)[0])


def table(out, benches, corners, limits=None):
    """The rows of the table as dictionaries, and the run records."""
    limits = load_limits() if limits is None else limits
    figures, records = collect(out, limits, benches, corners)
    lines = []
    for spec, corner in rows_of(limits, benches, corners):
        line = {"row": spec["name"], "corner": corner, "unit": spec.get("unit", ""), "limit": limit_text(spec),
                "stretch": bool(spec.get("stretch"))}
        for load in LOADS:
            values = figures.get((spec["name"], corner, load))
            if values:
                value = worst(spec, values)
                line[load] = value
                line[load + "_margin"] = margin(spec, value)
            else:
                line[load] = None
                line[load + "_reason"] = figures.get(("reason", spec["name"], corner, load), "not printed")
        lines.append(line)
    return lines, records


def number(value):
    return f"{value:.4g}"


def margin_text(pair):
    distance, percent = pair
    return f"{distance:+.3g}" + (f" ({percent:+.1f}%)" if percent is not None else "")


def markdown(lines):
    text = ["| row | corner | limit | unit | 1x | 2x | margin at 1x | margin at 2x |", "|---|---|---|---|---|---|---|---|"]
    notes = []
    for line in lines:
        cells = [line["row"] + (" (stretch)" if line["stretch"] else ""), line["corner"], line["limit"], line["unit"]]
        for load in LOADS:
            if line[load] is None and line[load + "_reason"] == NOT_RUN:
                cells.append(NOT_RUN)
            elif line[load] is None:
                notes.append(f"{line['row']} at {line['corner']} {load}: {line[load + '_reason']}")
                cells.append(f"missing [{len(notes)}]")
            else:
                cells.append(number(line[load]))
        for load in LOADS:
            cells.append(margin_text(line[load + "_margin"]) if line[load] is not None else "")
        text.append("| " + " | ".join(cells) + " |")
    if notes:
        text += ["", "Missing figures:", ""] + [f"{index}. {note}" for index, note in enumerate(notes, start=1)]
    return "\n".join(text) + "\n"


def state(record):
    if record.get("not_run"):
        return "not run"
    if not record["crashed"]:
        return "ran"
    if record["bench_exit"] is None:
        return f"failed to run (signoff exit {record['exit']}, no values)"
    return f"failed to run (bench exit {record['bench_exit']})"


def crashes(records):
    return sorted(f"{bench} at {corner} {load}: {state(record)}"
                  for (bench, corner, load), record in records.items() if record["crashed"])


def runs_text(records):
    text = ["| bench | corner | load | command | result | CPU minutes |", "|---|---|---|---|---|---|"]
    for (bench, corner, load), record in sorted(records.items(), key=lambda item: (item[0][1], item[0][0], item[0][2])):
        minutes = f"{record['cpu_s'] / 60:.1f}" if "cpu_s" in record else ""
        text.append(f"| {bench} | {corner} | {load} | `{record['command']}` | {state(record)} | {minutes} |")
    return "\n".join(text) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nutap.wires2x")
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("out")
    parser.add_argument("--benches", default="dco loop model")
    parser.add_argument("--corners", default="tt ss ff")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--markdown")
    options = parser.parse_args(arguments)
    benches, corners = options.benches.split(), options.corners.split()
    unknown = [bench for bench in benches if bench not in CONFIGS]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}: valid benches are {', '.join(CONFIGS)}")
    if options.action == "run":
        run(options.out, benches, corners, options.cores)
        return 0
    try:
        lines, records = table(options.out, benches, corners)
    except TableError as error:
        print(f"wires2x: {error}", file=sys.stderr)
        return 1
    text = markdown(lines)
    tree = next((record["tree"] for record in records.values() if record["tree"]), "none")
    print(text + f"\nTree {tree}.\n\n" + runs_text(records))
    if options.markdown:
        Path(options.markdown).write_text(text + f"\nTree {tree}.\n\n" + runs_text(records))
    failed = crashes(records)
    if failed:
        print("wires2x: failed to run: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
