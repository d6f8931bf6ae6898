from pathlib import Path

from carrel.analysis import corners

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff/preamp.limits.toml"
SIZING = HERE / "sizing.toml"
NETLISTS = ROOT / "build/netlist"
NOISE_BAND = (1e3, 1e9)                 # Hz, the band of the specification


def locked_corners():
    return corners.locked_corners(LIMITS)


def corner(name):
    return corners.corner(name, LIMITS)
