import dataclasses
import os
from pathlib import Path

PARAMS = ("res_scale", "cap_scale", "wire_cap", "vt_sigma", "res_sigma", "mismatch_seeds")


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    header: Path
    netlist: Path
    folder: Path
    seed: int = None


def from_env(environment=None):
    """The corner of a signoff command bench, from its SIGNOFF_* variables."""
    environment = os.environ if environment is None else environment
    missing = [key for key in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR") if not environment.get("SIGNOFF_" + key)]
    if missing:
        raise RuntimeError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset (use signoff sim signoff/nutap.toml BENCH)")
    params = {}
    for name in PARAMS:
        text = environment.get("SIGNOFF_" + name.upper())
        if text is None:
            raise RuntimeError(f"the corner gives no {name}")
        params[name] = float(text)
    seed = environment.get("SIGNOFF_SEED", "")
    return Corner(name=environment["SIGNOFF_CORNER"], process=environment["SIGNOFF_PROCESS"],
                  vdd=float(environment["SIGNOFF_VDD"]), temp=float(environment["SIGNOFF_TEMP"]), params=params,
                  header=Path(environment["SIGNOFF_HEADER"]), netlist=Path(environment["SIGNOFF_NETLIST"]),
                  folder=Path(environment["SIGNOFF_DIR"]), seed=int(seed) if seed else None)
