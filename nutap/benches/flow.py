import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from nutap import spice

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "nutap_logic"
CORNERS = ("slow", "fast")
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

CORNER_LINE = re.compile(r"^corner (\S+) setup_ps (\S+) hold_ps (\S+) power_w (\S+)$")
CELLS_LINE = re.compile(r"^cells (\d+)$")
AREA_LINE = re.compile(r"^area_um2 (\S+)$")

# OpenSTA reports a slack of about 1e30 where no path is constrained
UNCONSTRAINED = 1e29


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
        raise FlowError(f"{what} has no constrained path: {text}")
    return value


def read_figures(text, corners=CORNERS):
    """Figures of the routed logic from the flow's figure report: worst setup and hold slack over the
    corners in ns, the larger corner's power in mW, area in um2 and the cell count."""
    found = {}
    cells = None
    area = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise FlowError(f"corner {name} reported twice")
            found[name] = (number(match.group(2), f"{name} setup slack"),
                           number(match.group(3), f"{name} hold slack"),
                           number(match.group(4), f"{name} power"))
        elif CELLS_LINE.match(line):
            cells = int(CELLS_LINE.match(line).group(1))
        elif AREA_LINE.match(line):
            area = number(AREA_LINE.match(line).group(1), "area")
        else:
            raise FlowError(f"garbled line in the figure report: {line}")
    missing = [name for name in corners if name not in found]
    if missing:
        raise FlowError("no figures for corner " + ", ".join(missing))
    unknown = [name for name in found if name not in corners]
    if unknown:
        raise FlowError("unexpected corner " + ", ".join(unknown))
    if cells is None or area is None:
        raise FlowError("the figure report has no cell count or area")
    if cells <= 0 or area <= 0.0:
        raise FlowError(f"the figure report gives {cells} cells on {area} um2")
    for name, (_, _, power) in found.items():
        if power <= 0.0:
            raise FlowError(f"no power estimate at corner {name}: {power}")
    return {
        "setup_slack_ns": min(setup for setup, _, _ in found.values()) / 1000.0,
        "hold_slack_ns": min(hold for _, hold, _ in found.values()) / 1000.0,
        "power_mw": max(power for _, _, power in found.values()) * 1000.0,
        "area_um2": area,
        "cells": cells,
    }


def read_violations(text):
    """Detailed-route DRC count from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise FlowError(f"the route metrics hold no DRC count: {value!r}")
    return int(value)


def run_flow(home, work, log):
    """The stock flow on the logic, from an empty work folder, to the final report."""
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not (home / "Makefile").exists():
        raise FlowError(f"FLOW_HOME={home} holds no flow Makefile")
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name / "asap7" / DESIGN, ignore_errors=True)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}"]
    with open(log, "w") as output:
        output.write(" ".join(command) + "\n")
        output.flush()
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if run.returncode != 0:
        raise FlowError(f"the flow stopped with exit {run.returncode}; see {log}")


def read_file(path, what):
    if not path.exists():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text()


def main():
    home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    work = ROOT / "build" / "flow"
    folder = Path(os.environ.get("SIGNOFF_DIR") or work)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(home, work, folder / "flow.log")
        reports = work / "reports" / "asap7" / DESIGN / "base"
        logs = work / "logs" / "asap7" / DESIGN / "base"
        figures = read_figures(read_file(reports / "6_figures.rpt", "the figure report"))
        violations = read_violations(read_file(logs / "5_2_route.json", "the route metrics"))
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("flow.setup_slack_ns", figures["setup_slack_ns"])
    spice.emit("flow.hold_slack_ns", figures["hold_slack_ns"])
    spice.emit("flow.route_violations", violations)
    spice.emit("flow.area_um2", figures["area_um2"])
    spice.emit("flow.cells", figures["cells"])
    spice.emit("flow.power_mw", figures["power_mw"])
    spice.emit("flow.cpu_s", used.ru_utime + used.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
