import argparse
import dataclasses
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from carrel.analysis import area
from carrel.analysis.area import AreaError
from carrel.devices import capacitor, mos, resistor
from carrel.devices.mos import DeviceError
from carrel.netlist import SizingError, layout_fields
from carrel.primitives.array import PrimitiveError
from designs.preamp.netlist import CHANNEL_NAME, INSTANCES, SECTIONS, SUBCKT_SECTIONS, load_sizing, section

SIZING = "designs/preamp/sizing.toml"
NETLIST = "build/netlist/preamp_channel.spice"
FOLDER = "build/area"
LIMIT = 10000.0                 # um2, the area row
AIM = 9000.0                    # um2, the plan's aim under it
PLANNED_ALLOWANCE = 1.4         # the plan's wiring, rail and spacing allowance over the drawn floor
# Each stage's input device stands in a p-tap guard ring of its own (architecture, section Floorplan).
GUARDED = {"fbcell": "input", "stage2": "input", "stage3": "input"}
KINDS = {mos.Mos: "mos", resistor.XhighPo: "resistor", capacitor.MimM3: "capacitor"}


def cell_name(path):
    """The drawn cell of an instance path: area_, then each name without its X, in lower case."""
    return "area_" + "_".join(part[1:].lower() if part.upper().startswith("X") else part.lower() for part in path)


@dataclass
class Instance:
    section: str
    key: str                    # sizing entry
    base: str                   # template instance name, no X and no segment index
    path: tuple                 # subcircuit instances from the top, then the template instance
    leaves: list                # its netlist lines, one a resistor segment

    @property
    def where(self):
        return ".".join(self.path)

    @property
    def cell(self):
        return cell_name(self.path)


@dataclass
class Estimate:
    cells: list                 # area.Drawn, in the netlist's order within each section
    sections: dict              # section -> um2
    floor: float                # um2, the sum of every drawn cell's box
    folder: str


# NETLIST AGAINST SIZING

def instances(text):
    """Every device instance of the channel netlist with its sizing entry, resistor segments joined."""
    found = {}
    for leaf in area.leaves(text, CHANNEL_NAME):
        if leaf.subckt not in SUBCKT_SECTIONS:
            raise AreaError(f"{'.'.join(leaf.path)}: subcircuit {leaf.subckt} is not a cell of the channel")
        name = SUBCKT_SECTIONS[leaf.subckt]
        base = leaf.name[1:]
        if area.RESISTOR_MODEL.match(leaf.model):
            base = re.sub(r"\d+$", "", base)
        if base not in INSTANCES[name]:
            raise AreaError(f"{'.'.join(leaf.path)}: {base} of {leaf.subckt} names no sizing entry "
                            "(designs.preamp.netlist.INSTANCES)")
        path = leaf.path[:-1] + (f"X{base}",)
        if path not in found:
            found[path] = Instance(name, INSTANCES[name][base], base, path, [])
        found[path].leaves.append(leaf)
    return list(found.values())


def _same(first, second):
    if type(first) is not type(second):
        return False
    for item in dataclasses.fields(first):
        one, other = getattr(first, item.name), getattr(second, item.name)
        if isinstance(one, float) or isinstance(other, float):
            if abs(one - other) > 1e-6 * max(1.0, abs(one)):
                return False
        elif one != other:
            return False
    return True


def checked(sizing, text, path="sizing"):
    """The channel's instances, each with the device that its lines give, held against the sizing."""
    devices = {name: section(sizing, name, path) for name in SECTIONS}
    result, used = [], set()
    for instance in instances(text):
        drawn = area.device_of(instance.leaves)
        sized = devices[instance.section][instance.key]
        if not _same(drawn, sized):
            raise AreaError(f"{instance.where}: the netlist has {drawn} and {path} has {instance.section}.{instance.key} "
                            f"= {sized}; build the netlist from this sizing (make build)")
        result.append((instance, drawn))
        used.add((instance.section, instance.key))
    for name, entries in devices.items():
        for key in entries:
            if (name, key) not in used:
                raise AreaError(f"{path}: {name}.{key} has no instance in the netlist")
    return result


def groups(sizing, name, path="sizing"):
    """Sizing entries drawn together in one array, as the section's groups table gives them."""
    table = sizing.get(name, {}).get("groups", {})
    if not isinstance(table, dict):
        raise AreaError(f"{path}: {name}.groups must be a table of entry lists, not {table!r}")
    owner = {}
    for group, keys in table.items():
        if not isinstance(keys, list) or len(keys) < 2 or not all(isinstance(key, str) for key in keys):
            raise AreaError(f"{path}: {name}.groups.{group} must list two or more entries, not {keys!r}")
        for key in keys:
            if SECTIONS[name].get(key, ("", False))[0] != "mos":
                raise AreaError(f"{path}: {name}.groups.{group}: {key} is not a MOS entry of the section")
            if key in owner:
                raise AreaError(f"{path}: {name}.{key} is in groups {owner[key]} and {group}")
            if layout_fields(f"{name}.{key}", "mos", sizing[name].get(key, {})):
                raise AreaError(f"{path}: {name}.{key} is in group {group}, which draws one row with a dummy at each end, "
                                "so it takes no rows or dummies of its own")
            owner[key] = group
    return owner


# DRAWING

def _nets(instance):
    nets = instance.leaves[0].nets
    if len(nets) != 4:
        raise AreaError(f"{instance.where}: a MOS line has drain, gate, source and body, not {' '.join(nets)}")
    return nets


def _draw(name, members, sizing, owner):
    """One cell from one instance, or from every instance of a group."""
    first, device = members[0]
    try:
        if isinstance(device, mos.Mos):
            bodies = {_nets(instance)[3] for instance, _ in members}
            if len(bodies) != 1:
                raise AreaError(f"{name}: one array has one body, not {', '.join(sorted(bodies))}")
            fields = {} if first.key in owner else layout_fields(f"{first.section}.{first.key}", "mos",
                                                                  sizing[first.section][first.key])
            listed = [(instance.base, drawn, _nets(instance)[:3]) for instance, drawn in members]
            return area.draw_mos(name, listed, bodies.pop(), fields.get("rows"), fields.get("dummies", 1))
        if len(members) > 1:
            raise AreaError(f"{name}: only MOS entries are drawn in groups")
        if isinstance(device, resistor.XhighPo):
            return area.draw_resistor(name, device)
        return area.draw_mim(name, device)
    except (PrimitiveError, DeviceError) as error:
        where = ", ".join(f"{instance.where} ({instance.section}.{instance.key})" for instance, _ in members)
        raise AreaError(f"{where}: {error}") from None


def estimate(sizing, text, path="sizing", folder=FOLDER):
    """Every instance of the channel netlist drawn by its primitive, each cell written to its own
    GDS under folder and its box read back."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    owners = {name: groups(sizing, name, path) for name in SECTIONS}
    planned, grouped = [], {}
    for instance, device in checked(sizing, text, path):
        group = owners[instance.section].get(instance.key)
        if group is None:
            planned.append((instance.cell, [(instance, device)]))
            continue
        label = (instance.section, group, instance.path[:-1])
        if label not in grouped:
            grouped[label] = []
            planned.append((cell_name(instance.path[:-1] + (group,)), grouped[label]))
        grouped[label].append((instance, device))

    cells, refused = [], []
    for name, members in planned:
        try:
            drawn, form = _draw(name, members, sizing, owners[members[0][0].section])
        except AreaError as error:
            refused.append(str(error))
            continue
        canvas = getattr(drawn, "canvas", drawn)
        first = members[0][0]
        cell = area.Drawn(name, first.section, tuple(dict.fromkeys(instance.key for instance, _ in members)),
                          tuple(instance.where for instance, _ in members), form, canvas)
        if GUARDED.get(first.section) == first.key:
            inside = area.read_box(canvas, folder)
            cell.canvas = area.ringed(canvas, f"{first.section}_{first.key}")
            cell.box = area.read_box(cell.canvas, folder)
            cell.ring = cell.box - inside
            cell.name = cell.canvas.name
            cell.form += ", in a p-tap guard ring"
        else:
            cell.box = area.read_box(canvas, folder)
        cells.append(cell)
    if refused:
        raise AreaError(f"the primitives refuse {len(refused)} devices:\n" + "\n".join(refused))
    sums, floor = area.by_section(cells, list(SECTIONS))
    return Estimate(cells, sums, floor, str(folder))


# REPORT

def markdown(result):
    lines = ["| Section | Cell | Instances | Sizing entry | Drawn | Box (um2) | Ring (um2) |",
             "|---|---|---|---|---|---:|---:|"]
    for cell in result.cells:
        instances = ", ".join(cell.instances) if len(cell.instances) <= 2 else f"{len(cell.instances)} instances"
        lines.append(f"| {cell.section} | {cell.name} | {instances} | {', '.join(cell.keys)} | {cell.form} | "
                     f"{cell.box:.1f} | {cell.ring:.1f} |")
    lines += ["", "| Section | Cells | Box (um2) | Share of the floor |", "|---|---:|---:|---:|"]
    for name, summed in result.sections.items():
        count = sum(1 for cell in result.cells if cell.section == name)
        lines.append(f"| {name} | {count} | {summed:.1f} | {summed / result.floor:.1%} |")
    lines.append(f"| floor | {len(result.cells)} | {result.floor:.1f} | 100.0% |")
    top = area.largest(result.cells, 6)
    lines += ["", "Largest cells: " + ", ".join(f"{cell.name} {cell.box:.0f} um2" for cell in top) + ".",
              f"Drawn floor: {result.floor:.1f} um2, the sum of the {len(result.cells)} cells' boxes read back from "
              f"their GDS. The area row's {LIMIT:.0f} um2 leaves an allowance of {LIMIT / result.floor:.2f} over it for "
              f"wiring, rails and spacing, and the plan's {AIM:.0f} um2 aim {AIM / result.floor:.2f}, against the "
              f"{PLANNED_ALLOWANCE} that the plan counts on."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The channel's devices drawn by their primitives, and their floor.")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--netlist", default=NETLIST, help="the built channel netlist (make build)")
    parser.add_argument("--out", default=FOLDER, help="folder for one GDS a drawn cell")
    arguments = parser.parse_args(argv)
    try:
        sizing = load_sizing(arguments.sizing)
        text = Path(arguments.netlist).read_text()
        result = estimate(sizing, text, arguments.sizing, arguments.out)
    except (OSError, SizingError, AreaError) as error:
        print(f"FAILED: {error}")
        return 1
    print(markdown(result))
    print(f"floor {result.floor:.1f} um2 in {len(result.cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
