import argparse
import importlib
from pathlib import Path

from carrel.devices.cells import device_cells
from carrel.primitives.cells import primitive_cells


def write(cells, root, only=None):
    """Every (layout, netlist) of cells into root/gds and root/netlist; a cell without a layout gets its netlist only."""
    gds = Path(root) / "gds"
    netlist = Path(root) / "netlist"
    gds.mkdir(parents=True, exist_ok=True)
    netlist.mkdir(parents=True, exist_ok=True)
    for name, (canvas, schematic) in cells.items():
        if only and name not in only:
            continue
        if canvas is not None:
            canvas.write(gds / f"{name}.gds")
        (netlist / f"{name}.spice").write_text(schematic)
    return sorted(cells)


def build(root, only=None, designs=()):
    """The library's device and primitive cells and the cells of each design, given as the name of
    a module whose cells() returns them."""
    cells = device_cells() | primitive_cells()
    for name in designs:
        cells |= importlib.import_module(name).cells()
    return write(cells, root, only)


def main():
    parser = argparse.ArgumentParser(description="Build every layout and netlist into a build folder.")
    parser.add_argument("--out", default="build")
    parser.add_argument("--design", action="append", default=[], help="module of a design's cells, repeatable")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    for name in build(arguments.out, arguments.cells, arguments.design):
        print(name)


if __name__ == "__main__":
    main()
