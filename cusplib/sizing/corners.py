"""Corners of the supervisor and the sky130 model header that ngspice loads for each."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import SizingError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "supervisor.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typical"
    cap: str = "typical"


def _corner(entry, where):
    try:
        name, process, temp, vdd = entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{where}: a corner lacks name, process, temp or vdd ({error})") from None
    res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
    if process not in PROCESSES:
        raise SizingError(f"{where}: corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise SizingError(f"{where}: corner {name}: res and cap must be one of {', '.join(PASSIVES)}")
    return Corner(name, process, temp, vdd, res, cap)


def load_corners(path=LIMITS):
    """The corners of a signoff limits or configuration file, by name, in file order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: can't read the corners ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None
    kit = data.get("kit")
    if kit != "sky130":
        raise SizingError(f"{path}: kit {kit!r}: the sizing harness has models for sky130 only")
    corners = {}
    for entry in data.get("corner", []):
        corner = _corner(entry, path)
        if corner.name in corners:
            raise SizingError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    if not corners:
        raise SizingError(f"{path}: no [[corner]] entries")
    return corners


def pick(corners, names):
    """The named corners, refusing a name that isn't defined."""
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SizingError(f"no corner {', '.join(unknown)}; the corners are {', '.join(corners)}")
    if len(set(names)) != len(names):
        raise SizingError(f"a corner is named twice in {', '.join(names)}")
    return [corners[name] for name in names]


def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the sky130A models can't be found")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "continuous" / "models_fet.spice").is_file():
        raise SizingError(f"no sky130A models under {folder}; PDK_ROOT must hold sky130A")
    return folder


def header(corner, seed=1, mismatch=False):
    """The model section of the kit's combined library for this corner, as the kit's own .lib sections write it,
    with mismatch switched on for a sample."""
    folder = model_folder()
    res = {"typical": "nom"}.get(corner.res, corner.res)
    cap = {"typical": "nom"}.get(corner.cap, corner.cap)
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = [f"parameters_fet_{corner.process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
                  "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines += [f".include {folder}/continuous/{name}.spice" for name in continuous]
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    lines += [f".include {folder}/corners/{corner.process}.spice",
              f".include {folder}/corners/{corner.process}/specialized_cells.spice",
              f".include {folder}/rescap/{rescap}.spice",
              f".include {folder}/rescap/{rescap}__lin.spice",
              f".option seed={seed}",
              f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n"
