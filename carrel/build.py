import argparse
from pathlib import Path

from carrel.devices.cells import device_cells
from carrel.netlist import cell_devices, channel_netlists, load_sizing, render_cell

SIZING = "designs/preamp/sizing.toml"


def design_cells(sizing_path=SIZING):
    from designs.preamp import layout

    sizing = load_sizing(sizing_path)
    devices = cell_devices(sizing, "fbcell", sizing_path)
    cells = {name: (None, text) for name, text in channel_netlists(sizing, sizing_path).items()}
    cells["fbcell"] = (layout.fbcell(devices, sizing["fbcell"]["rows"]), render_cell("fbcell", devices, sizing_path))
    return cells


def build(root, only=None, sizing_path=SIZING):
    gds = Path(root) / "gds"
    netlist = Path(root) / "netlist"
    gds.mkdir(parents=True, exist_ok=True)
    netlist.mkdir(parents=True, exist_ok=True)
    cells = device_cells() | design_cells(sizing_path)
    for name, (canvas, schematic) in cells.items():
        if only and name not in only:
            continue
        if canvas is not None:
            canvas.write(gds / f"{name}.gds")
        (netlist / f"{name}.spice").write_text(schematic)
    return sorted(cells)


def main():
    parser = argparse.ArgumentParser(description="Build every layout and netlist into a build folder.")
    parser.add_argument("--out", default="build")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    for name in build(arguments.out, arguments.cells, arguments.sizing):
        print(name)


if __name__ == "__main__":
    main()
