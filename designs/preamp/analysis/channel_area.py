"""Drawn area of every device of the channel's sizing, and an estimate of the channel."""
import argparse
import sys
from dataclasses import dataclass

from carrel.analysis.area import AreaError, NM2, Total, device_area, describe, largest, placed_area, total
from carrel.devices import DeviceError
from carrel.netlist import SizingError
from designs.preamp.netlist import SECTIONS, load_sizing, section

SIZING = "designs/preamp/sizing.toml"
SPLIT = ("input", "cascode", "load")     # stage-1 devices that layout.fbcell also splits over its columns


@dataclass(frozen=True)
class Allowance:
    cell: float                 # um2, bounding box of the drawn stage-1 cell
    devices: float              # um2, sum of its devices' own boxes
    ratio: float


@dataclass(frozen=True)
class ChannelTable:
    entries: list               # (section, device name, device, Area)
    sections: dict              # section -> Total
    devices: Total
    allowance: Allowance

    @property
    def estimate(self):
        """Sum of every device box times the allowance of the drawn stage-1 cell."""
        return self.devices.box * self.allowance.ratio


# SECTIONS

def fbcell_rows(sizing, path="sizing"):
    """Rows of every stage-1 device as layout.fbcell draws them. The input, cascode and load
    are split over the columns too, so each is drawn in rows times columns pieces."""
    rows = sizing.get("fbcell", {}).get("rows")
    if not isinstance(rows, dict):
        raise AreaError(f"{path}: fbcell.rows must be a table of row counts, not {rows!r}")
    counts = {}
    for key in ("columns",) + SPLIT + ("follower_sink",):
        value = rows.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise AreaError(f"{path}: fbcell.rows.{key} must be a whole number of 1 or more, not {value!r}")
        counts[key] = value
    columns = counts.pop("columns")
    return {key: value * columns if key in SPLIT else value for key, value in counts.items()}


def section_areas(sizing, name, path="sizing"):
    devices = section(sizing, name, path)
    rows = fbcell_rows(sizing, path) if name == "fbcell" else {}
    areas = {}
    for key, device in devices.items():
        try:
            areas[key] = device_area(device, rows.get(key, 1))
        except (AreaError, DeviceError) as error:
            raise AreaError(f"{path}: {name}.{key}: {error}") from None
    return areas


# ALLOWANCE FROM THE DRAWN CELL

def allowance(sizing, path="sizing"):
    """Routing, taps and guard rings as a ratio. It is taken from the stage-1 cell, the one cell
    that layout.fbcell draws in full, as its box over the sum of its devices' own boxes."""
    from designs.preamp import layout

    areas = section_areas(sizing, "fbcell", path)
    devices = total(areas).box
    try:
        cell = layout.fbcell(section(sizing, "fbcell", path), sizing["fbcell"]["rows"])
    except (KeyError, ValueError) as error:
        raise AreaError(f"{path}: layout.fbcell failed: {error}") from None

    # The devices are costed apart from the cell, so their pieces must be the ones placed in it.
    placed = placed_area(cell)
    if abs(placed - devices) > 1e-6 * devices:
        raise AreaError(f"{path}: the fbcell devices cost {devices:.1f} um2 apart but {placed:.1f} um2 "
                        "as placed by layout.fbcell; fbcell_rows no longer splits them as the layout does")
    box = cell.bbox().area() / NM2
    return Allowance(box, devices, box / devices)


# CHANNEL

def channel_table(sizing, path="sizing"):
    entries, sections = [], {}
    for name in SECTIONS:
        devices = section(sizing, name, path)
        areas = section_areas(sizing, name, path)
        for key, record in areas.items():
            entries.append((name, key, devices[key], record))
        sections[name] = total(areas)
    every = {(name, key): record for name, key, _, record in entries}
    return ChannelTable(entries, sections, total(every), allowance(sizing, path))


def markdown(table):
    lines = ["| Section | Device | Kind and size | Box (um2) | Active (um2) |",
             "|---|---|---|---:|---:|"]
    for name, key, device, record in table.entries:
        lines.append(f"| {name} | {key} | {describe(device, record.rows)} | {record.box:.1f} | {record.active:.1f} |")

    lines += ["", "| Section | Devices | Box (um2) | Active (um2) |", "|---|---:|---:|---:|"]
    for name, summed in table.sections.items():
        lines.append(f"| {name} | {summed.count} | {summed.box:.1f} | {summed.active:.1f} |")
    devices = table.devices
    lines.append(f"| total | {devices.count} | {devices.box:.1f} | {devices.active:.1f} |")

    every = {(name, key): record for name, key, _, record in table.entries}
    name, key = largest(every)
    share = every[(name, key)].box / devices.box
    allowance_of = table.allowance
    lines += ["",
              f"Largest device: {name}.{key}, {every[(name, key)].box:.1f} um2 ({share:.0%} of the device boxes).",
              f"Allowance for routing, taps and rings: {allowance_of.ratio:.3f}, the drawn fbcell's "
              f"{allowance_of.cell:.1f} um2 over its devices' {allowance_of.devices:.1f} um2.",
              f"Channel: {devices.box:.1f} um2 of device boxes, {table.estimate:.1f} um2 with the allowance."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn area of every device of the channel and an estimate of the channel.")
    parser.add_argument("--sizing", default=SIZING)
    arguments = parser.parse_args(argv)
    try:
        table = channel_table(load_sizing(arguments.sizing), arguments.sizing)
    except (OSError, SizingError, AreaError) as error:
        print(f"FAILED: {error}")
        return 1
    print(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
