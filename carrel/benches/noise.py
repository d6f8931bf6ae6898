"""Noise bench of a block with 4kT/R stand-ins across its xhigh_po bodies, in signoff's command form."""
import argparse
import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

from carrel.analysis import noise, spice

ROOT = Path(__file__).resolve().parents[2]
MARKER = "* XHIGH_PO BODY NOISE"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
EXPECT = ("enc_e", "per_electron_nv")


class BenchError(RuntimeError):
    pass


def environment(values):
    missing = [name for name in ENVIRONMENT if not values.get(name)]
    if missing:
        raise BenchError("signoff did not set " + ", ".join(missing))
    paths = {name: Path(values[name]) for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names no file: {paths[name]}")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def deck(template, header, netlist, stand_ins):
    """The bench deck with the netlist, the run's header and the stand-ins at the marker. The header
    comes after the deck's own .param line, so the run's vdd, cdet and cload are the ones that hold."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise BenchError("the bench deck has no title line")
    if lines.count(MARKER) != 1:
        raise BenchError(f"the bench deck must hold the line {MARKER!r} once")
    marker = lines.index(MARKER)
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1 or controls[0] < marker:
        raise BenchError("the bench deck must hold one .control block, after the marker")
    inserted = [f".include {netlist}", f".include {header}", MARKER] + noise.stand_in_text(stand_ins).splitlines()
    return ("\n".join(lines[:marker] + inserted + lines[marker + 1:]) + "\n").replace("$ROOT", str(ROOT))


def sources(log, stand_ins, per_electron, dut):
    """ENC of every device and resistor of the block alone, from ngspice's integrated noise."""
    bodies = {item.element: item.path for item in stand_ins}
    try:
        return noise.noise_sources(log, bodies, per_electron, dut)
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None


def run(values, template, cell, dut="xdut"):
    """The deck template's figures, and the ENC of every source, for the cell placed at dut."""
    header, netlist, folder = environment(values)
    corner = SimpleNamespace(name=values.get("SIGNOFF_CORNER", "run"))
    header_text = header.read_text()
    found = noise.stand_ins(netlist, corner, folder / "stand_ins", cell, dut, header_text.rstrip() + "\n")
    text = deck(template, header, netlist, found)
    figures = spice.run(text, folder / "noise", expect=EXPECT)
    log = (folder / "noise" / "run.out").read_text()
    per_electron = figures["per_electron_nv"] * 1e-9
    if not (math.isfinite(per_electron) and per_electron > 0):
        raise BenchError(f"the impulse gives {per_electron!r} V per electron")
    total, parts = sources(log, found, per_electron, dut)
    if not math.isclose(total, figures["enc_e"], rel_tol=1e-3):
        raise BenchError(f"ENC from the noise summary, {total:.6g} e-, is not the deck's {figures['enc_e']:.6g} e-")
    return figures, parts


def name_of(source):
    return "enc_" + "".join(character if character.isalnum() else "_" for character in source.lower()) + "_e"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise bench with xhigh_po body stand-ins, run by signoff.")
    parser.add_argument("--deck", required=True, help="bench deck holding the stand-in marker line")
    parser.add_argument("--cell", required=True, help="subcircuit that the deck places")
    parser.add_argument("--dut", default="xdut", help="instance of the cell in the deck")
    arguments = parser.parse_args(argv)
    try:
        template = Path(arguments.deck).read_text()
        figures, parts = run(os.environ, template, arguments.cell, arguments.dut)
    except (BenchError, spice.SpiceError, noise.NoiseError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    print(f"enc_e = {figures['enc_e']:.6g}")
    print(f"per_electron_nv = {figures['per_electron_nv']:.6g}")
    for source, value in sorted(parts.items(), key=lambda pair: -pair[1]):
        print(f"{name_of(source)} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
