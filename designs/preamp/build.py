import argparse

from carrel.build import write
from designs import preamp
from designs.preamp import layout
from designs.preamp.netlist import channel_netlists, load_sizing, render_cell, section

SIZING = str(preamp.SIZING.relative_to(preamp.ROOT))


def cells(sizing_path=SIZING):
    """The channel's cells: the drawn stage-1 cell and every netlist of the channel."""
    sizing = load_sizing(sizing_path)
    devices = section(sizing, "fbcell", sizing_path)
    found = {name: (None, text) for name, text in channel_netlists(sizing, sizing_path).items()}
    found["fbcell"] = (layout.fbcell(devices, sizing["fbcell"]["rows"]), render_cell("fbcell", devices, sizing_path))
    return found


def build(root, only=None, sizing_path=SIZING):
    return write(cells(sizing_path), root, only)


def main():
    parser = argparse.ArgumentParser(description="Build the channel's layouts and netlists into a build folder.")
    parser.add_argument("--out", default="build")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    for name in build(arguments.out, arguments.cells, arguments.sizing):
        print(name)


if __name__ == "__main__":
    main()
