import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"incorrect model type|could not find|unknown (model|subckt)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.()#]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\b", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!?)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def includes(corner):
    return f'.include "{corner.header}"\n.include "{corner.netlist}"\n'


def run(deck, folder, name, minutes=30):
    """Run one deck in batch in folder and return its log. Every sign of a failed run raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not deck.strip() or deck.lstrip()[0] == ".":
        raise SimulationError(f"{name}: the deck needs a title line")
    (folder / f"{name}.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
    init = folder / ".spiceinit"
    if not init.exists() and not os.environ.get("SPICE_USERINIT_DIR"):
        init.write_text(f"set num_threads=1\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes; see {log}") from None
    except OSError as error:
        raise SimulationError(f"{name}: ngspice did not start: {error}") from None
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}: {bad[0] if bad else 'no message'}; see {log}")
    if not re.search(r"(?i)(transient|operating point|ac|dc|noise) analysis|no. of data rows|Doing analysis", text):
        raise SimulationError(f"{name}: the deck ran no analysis; see {log}")
    return text


def measures(log, names):
    """The values printed as name = value for each of names. A missing, failed or non-finite value raises."""
    failed = {(a or b).lower() for a, b in FAILED.findall(log)}
    found = {}
    for key, value in VALUE.findall(log):
        found[key.lower()] = value
    result = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SimulationError(f"measure {name} failed")
        if key not in found:
            raise SimulationError(f"measure {name} was not printed")
        number = float(found[key])
        if not math.isfinite(number):
            raise SimulationError(f"measure {name} is {number}")
        result[name] = number
    return result


def read_table(path):
    """A wrdata file as a 2-D array, one row a time point."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    return data


def emit(name, value, digits=6):
    """Print one figure. signoff takes the name without its bench, so dco.f_low_ghz prints as f_low_ghz."""
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    print(f"{name.rsplit('.', 1)[-1]} = {value:.{digits}g}")
    sys.stdout.flush()
