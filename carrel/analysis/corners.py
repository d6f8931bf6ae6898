import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
LEVELS = {"nominal": "nom", "high": "high", "low": "low"}
RESCAP = {"nominal": "typical", "high": "high", "low": "low"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"{self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for kind in (self.res, self.cap):
            if kind not in LEVELS:
                raise CornerError(f"{self.name}: passive corner {kind!r} is not nominal, high or low")


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not (root / "sky130.lib.spice").is_file():
        raise CornerError(f"no sky130A model library under {root}")
    return root


def locked_corners(path):
    """The corners of the specification, in its order."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise CornerError(f"{path} names no corner")
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry.get("res", "nominal"), entry.get("cap", "nominal")) for entry in entries]


def corner(name, path):
    for candidate in locked_corners(path):
        if candidate.name == name:
            return candidate
    raise CornerError(f"no corner {name!r} in {path}")


def grid_corners(vdd=1.2):
    """Every process at every temperature, passives nominal: the grid of the gm/ID tables."""
    return [Corner(f"{process}_{'m40' if temp < 0 else temp}", process, vdd, temp)
            for process in PROCESSES for temp in TEMPERATURES]


def header(corner):
    """Model library lines, temperature and supply of one corner."""
    root = kit_root()
    res, cap = LEVELS[corner.res], LEVELS[corner.cap]
    lines = [f"* {corner.name}: {corner.process}, res {corner.res}, cap {corner.cap}, {corner.temp:g} C, {corner.vdd:g} V",
             ".param mc_mm_switch=0", ".param mc_pr_switch=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}.spice",
             f"rescap/res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise CornerError(f"{corner.name}: the kit has no {name}")
        lines.append(f".include {root / name}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
