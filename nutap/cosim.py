import argparse
import os
import resource
import shutil
import subprocess
import sys
import time as time_module
from pathlib import Path

import numpy as np

from nutap import loop_trace, measure, spice

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
SOURCES = ("regs.sv", "handover.sv", "tdc_encoder.sv", "lead_search.sv", "lead_servo.sv", "band_search.sv",
           "gain_cal.sv", "sequencer.sv", "counter_path.sv", "loop_filter.sv", "rc_encoder.sv", "lock_detect.sv",
           "nutap_logic.sv")
TOP = "nutap_cosim"
LIBRARY = TOP + ".so"

# width of each parameter in bits
PARAMETERS = {
    "FCW": 21,
    "BAND_PRESET": 6,
    "FINE_PRESET": 10,
    "INTEG_PRESET": 16,
    "LEAD_PRESET": 6,
    "LEAD_SLOPE": 8,
    "LEAD_SEARCH": 1,
    "PHASE_PRESET": 16,
    "BAND_SEARCH": 1,
    "GAIN_CAL": 1,
    "START_HOLD_CYCLES": 3,
    "ALPHA": 16,
    "RHO": 16,
    "C0_CU": 16,
    "TDC_PER_CKV": 9,
    "NC_TABLE": 128,
}
SIGNED = {"LEAD_SLOPE"}

ALPHA_FRACTION_BITS = 12
RHO_FRACTION_BITS = 16


class BuildError(RuntimeError):
    pass


def gains(alpha, rho):
    """ALPHA and RHO parameters for gains in FINE LSB per TDC LSB."""
    values = {"ALPHA": round(alpha * 2 ** ALPHA_FRACTION_BITS), "RHO": round(rho * 2 ** RHO_FRACTION_BITS)}
    for name, value in values.items():
        if not 0 < value < 2 ** 16:
            raise ValueError(f"{name} {alpha if name == 'ALPHA' else rho} does not fit its 16-bit register")
    return values


def nc_table(corrections):
    """NC_TABLE parameter from 16 signed corrections, entry i for phi in [i/16, (i+1)/16)."""
    if len(corrections) != 16:
        raise ValueError(f"the NC correction table has 16 entries, not {len(corrections)}")
    packed = 0
    for index, value in enumerate(corrections):
        if int(value) != value or not -128 <= value <= 127:
            raise ValueError(f"NC correction {index} is {value}, outside -128..127")
        packed |= (int(value) & 0xFF) << (8 * index)
    return packed


def options(parameters):
    """Verilator -G options, each value checked against its register width (LEAD_SLOPE is signed)."""
    lines = []
    for name, value in parameters.items():
        if name not in PARAMETERS:
            raise ValueError(f"{TOP} has no parameter {name}")
        bits = PARAMETERS[name]
        low, high = (-2 ** (bits - 1), 2 ** (bits - 1)) if name in SIGNED else (0, 2 ** bits)
        if name == "START_HOLD_CYCLES":
            low = 1
        if isinstance(value, bool) or not isinstance(value, (int, float)) or int(value) != value \
                or not low <= value < high:
            raise ValueError(f"{name} = {value} does not fit {bits} bits")
        lines.append(f"-G{name}={bits}'h{int(value):x}" if bits > 32 else f"-G{name}={int(value)}")
    return lines


def build(folder, parameters):
    """Build the d_cosim library of the logic in folder with ngspice vlnggen; returns its path.
    parameters maps FCW, BAND_PRESET, FINE_PRESET, INTEG_PRESET, LEAD_PRESET, LEAD_SLOPE, LEAD_SEARCH,
    START_HOLD_CYCLES, ALPHA, RHO (see gains), C0_CU, TDC_PER_CKV and NC_TABLE (see nc_table) to integers; any
    left out keep the RTL defaults."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nutap_cosim.vc").write_text("\n".join(options(parameters)) + "\n")

    # vlnggen names the library after the first .v argument
    (folder / "nutap_cosim.v").write_text(f'`include "{RTL / "nutap_cosim.sv"}"\n')
    for stale in (folder / LIBRARY, folder / (TOP + "_obj_dir")):
        if stale.is_dir():
            shutil.rmtree(stale)
        elif stale.exists():
            stale.unlink()

    # ngspice takes options for itself unless they follow --
    command = ["ngspice", "vlnggen", "--", "--top-module", TOP, "-f", "nutap_cosim.vc",
               "nutap_cosim.v", *[str(RTL / name) for name in SOURCES]]
    log = folder / "nutap_cosim_build.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    library = folder / LIBRARY
    text = log.read_text(errors="replace")
    if done.returncode != 0 or not library.exists() or "%Error" in text:
        raise BuildError(f"vlnggen did not build {library}; see {log}")
    return library


SMOKE_FCW = 16 * 65536 + 24640
SMOKE_PARAMETERS = {
    "FCW": SMOKE_FCW,
    "BAND_PRESET": 37,
    "FINE_PRESET": 600,
    "LEAD_PRESET": 22,
    "LEAD_SLOPE": -4,
    "NC_TABLE": nc_table([0, 0, 32, 0, 0, 0, 0, 0, 64, 0, 0, 0, 0, 0, 127, 0]),
    **gains(0.56, 0.008),
}
# captured by the hand-over at fref, and sampled at ckr
CAPTURED_BUSES = {"t": 15, "range": 1, "done": 1, "early": 1, "late": 1}
SAMPLED_BUSES = {"count": 8}
OUTPUT_BUSES = {"rstn": 1, "band": 6, "fine": 10, "nr": 3, "nc": 8, "seldly": 1, "lead": 6, "locked": 1}
TRACED = {"d": "t", "range": "range", "valid": "done", "early": "early", "late": "late"}
RUNNING_STATES = (1, 2)
SETTLE = 2e-9


def node_names(buses):
    """SPICE node names of buses, LSB first."""
    return [name if width == 1 else f"{name}{bit}" for name, width in buses.items() for bit in range(width)]


def bus_values(time, waves, buses, instants, vdd):
    """Each bus read as an unsigned integer at each instant; waves maps a node name to its voltage."""
    values = {name: np.zeros(len(instants), dtype=int) for name in buses}
    for name, width in buses.items():
        for bit in range(width):
            node = name if width == 1 else f"{name}{bit}"
            if node not in waves:
                raise ValueError(f"no waveform for {node}")
            level = np.interp(instants, time, waves[node])
            if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
                raise ValueError(f"{node} is between levels at a sampling instant")
            values[name] |= (level > vdd / 2).astype(int) << bit
    return values


def ones(values):
    """Thermometer codes as the count of ones, as rtl/tdc_encoder.sv reads them."""
    return np.array([bin(int(value)).count("1") for value in values], dtype=int)


def compare(time, waves, rows, vdd):
    """Check the logic's trace against the bridged nodes; returns the count of mismatches and the FINE latency.
    Row k is written at ckr k: the tdc and tau flags as captured at the last fref before it, COUNT at ckr k,
    and the outputs once the codes launched at ckr k (and at the next fref) have settled."""
    edges = measure.crossings(time, waves["ckr"], vdd / 2, edge="rise")
    if len(edges) < len(rows):
        raise ValueError(f"{len(edges)} ckr edges for {len(rows)} trace lines")
    edges = np.asarray(edges[:len(rows)])
    references = np.asarray(measure.crossings(time, waves["fref"], vdd / 2, edge="rise"))
    power = measure.crossings(time, waves["porn"], vdd / 2, edge="rise")
    if len(power) == 0:
        raise ValueError("porn never rose")

    # the hand-over holds its reset until the second ckr edge after por
    released = edges[edges > power[0]]
    if len(released) < 2:
        raise ValueError("the trace ends before the logic leaves reset")
    checked = np.array([index for index, edge in enumerate(edges)
                        if np.any((references > released[1]) & (references < edge))])
    if checked.size == 0:
        raise ValueError("no fref edge after the reset release")
    captured_at = np.array([references[references < edges[index]].max() for index in checked])

    seen = bus_values(time, waves, CAPTURED_BUSES, captured_at, vdd)
    seen["t"] = ones(seen["t"])
    counted = bus_values(time, waves, SAMPLED_BUSES, edges, vdd)
    launched = bus_values(time, waves, OUTPUT_BUSES, edges + SETTLE, vdd)
    mismatches = {}
    for name, bus in TRACED.items():
        traced = np.array([rows[index][name] for index in checked])
        mismatches[name] = int(np.sum(seen[bus] != traced))
    for name in SAMPLED_BUSES:
        mismatches[name] = int(np.sum(counted[name] != np.array([row[name] for row in rows])))
    for name in OUTPUT_BUSES:
        mismatches[name] = int(np.sum(launched[name] != np.array([row[name] for row in rows])))

    # first tdc code off mid-scale while the loop runs, and the edge where fine answers it
    fine = np.array([row["fine"] for row in rows])
    running = [(row["status"] >> 1) & 3 in RUNNING_STATES for row in rows]
    stepped = next((index for index, row in enumerate(rows)
                    if running[index] and row["valid"] and not row["early"] and row["d"] != 8), None)
    moved = None if stepped is None else next(
        (index for index in range(max(stepped, 1), len(rows)) if fine[index] != fine[index - 1]), None)
    if stepped is None or moved is None:
        raise ValueError("the trace holds no tdc step and fine answer")
    bits = [f"fine{bit}" for bit in range(10) if ((fine[moved] ^ fine[moved - 1]) >> bit) & 1]
    changes = []
    for node in bits:
        both = np.concatenate([measure.crossings(time, waves[node], vdd / 2, edge=edge) for edge in ("rise", "fall")])
        after = both[(both > edges[moved]) & (both < edges[moved] + SETTLE)]
        if after.size == 0:
            raise ValueError(f"{node} does not move after the edge that traced its change")
        changes.append(min(after))
    searched = [row["lead_base"] for row in rows if row["searching"]]
    return {"mismatches": sum(mismatches.values()), "per_bus": mismatches, "latency_cycles": moved - stepped,
            "fine_delay_ps": (max(changes) - edges[moved]) * 1e12, "lines": len(rows),
            "search_cycles": len(searched), "lead_bases": len(set(searched))}


def smoke_setup(corner, folder):
    """models, corner parameters, the pin driver and logic_cosim for a run outside signoff."""
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "nutap.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["corner"]}
    if corner not in rows:
        raise ValueError(f"unknown corner {corner}; the corners are {', '.join(rows)}")
    row = rows[corner]
    pdk = Path(os.environ["PDK_ROOT"])
    lines = [f'.include "{pdk / "asap7" / "models" / "ngspice" / ("7nm_" + row["process"].upper() + ".pm")}"',
             f".temp {row['temp']}", f".param vdd={row['vdd']}"]
    lines += [f".param {name}={value}" for name, value in row["params"].items()]
    lines += [f'.include "{ROOT / "circuits" / "logic_driver.sp"}"', f'.include "{ROOT / "benches" / "logic_cosim.sp"}"']
    (Path(folder) / "smoke_setup.sp").write_text("\n".join(lines) + "\n")
    return row["vdd"]


def smoke(folder, corner="tt"):
    """Run benches/cosim_smoke.sp in folder and check the bridges, the port order and the latency."""
    folder = Path(folder)
    started = time_module.process_time()
    build(folder, SMOKE_PARAMETERS)
    vdd = smoke_setup(corner, folder)
    trace = folder / "logic_trace.csv"
    if trace.exists():
        trace.unlink()
    ngspice_started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run((ROOT / "benches" / "cosim_smoke.sp").read_text(), folder, "cosim_smoke", minutes=20)
    ngspice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - ngspice_started

    names = ["ckr", "porn", "fref"] + node_names(CAPTURED_BUSES) + node_names(SAMPLED_BUSES) + node_names(OUTPUT_BUSES)
    table = spice.read_table(folder / "smoke_wave.txt")
    if table.shape[1] != 2 * len(names):
        raise spice.SimulationError(f"smoke_wave.txt has {table.shape[1]} columns, not {2 * len(names)}")
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    result = compare(table[:, 0], waves, loop_trace.read(trace), vdd)
    result["ngspice_cpu_s"] = ngspice_cpu
    result["cpu_s"] = time_module.process_time() - started + ngspice_cpu
    return result


def main():
    parser = argparse.ArgumentParser(description="build the logic's d_cosim library, or run the smoke run")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--smoke", action="store_true", help="run benches/cosim_smoke.sp and check it")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-G", dest="parameters", action="append", default=[], metavar="NAME=VALUE",
                        help="a parameter of the build: " + ", ".join(PARAMETERS))
    arguments = parser.parse_args()
    if arguments.smoke:
        result = smoke(arguments.folder, arguments.corner)
        for name, value in result.items():
            print(f"{name} = {value}")
        return 0 if result["mismatches"] == 0 and result["latency_cycles"] == 0 else 1
    parameters = {}
    for item in arguments.parameters:
        name, _, value = item.partition("=")
        parameters[name] = int(value, 0)
    print(build(arguments.folder, parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
