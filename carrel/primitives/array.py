"""MOS array with dummies on the laygo2 row grids: rows of two-finger units that share their
source columns, a dummy unit at each end of a row, and one met3 line a net over the array."""
from dataclasses import dataclass, field

from laygo2.object.database import Design

from carrel.devices.mos import check
from carrel.devices.row import RowPlan
from carrel.templates import Library
from carrel.tech import require_kit
from carrel.tech.grids import LIBRARY, RowGrids, row_grids


class PrimitiveError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """The units of one device: its netlist name and nets."""
    name: str
    drain: str
    gate: str
    source: str


@dataclass
class Primitive:
    name: str
    canvas: object              # klayout.db Canvas of the top cell
    netlist: str
    ports: list
    devices: list               # (name, Mos, (drain, gate, source, body)), dummies included
    design: Design
    grids: RowGrids
    plan: RowPlan
    slots: list = field(default_factory=list)   # (row, first column, letter or 'dummy')
    buses: dict = field(default_factory=dict)   # net -> met3 column


def units_of(device):
    """Two-finger units of a checked Mos; a unit shares its drain between its two fingers."""
    if device.nf % 2:
        raise PrimitiveError(f"{device.flavour} W = {device.w:g} um nf = {device.nf}: an odd finger count, and a unit of "
                             "the array is two fingers that share a drain")
    return device.nf // 2


def _row_nets(letters, groups):
    sources = sorted({groups[letter].source for letter in letters})
    if len(sources) != 1:
        raise PrimitiveError(f"units that share diffusion share their source, but row {''.join(letters)} "
                             f"has sources {', '.join(sources)}")
    drains, gates = [], []
    for letter in letters:
        group = groups[letter]
        # A MOS capacitor has its drain on its source net, so its drain column takes the source track.
        if group.drain != group.source and group.drain not in drains:
            drains.append(group.drain)
        if group.gate not in gates:
            gates.append(group.gate)
    return sources[0], drains, gates


def mos_array(name, flavour, finger, length, groups, pattern, body, ports=None, dummies=1, kit="sky130A"):
    """finger and length in nm; groups maps a pattern letter to its Group; pattern lists the
    rows from the bottom, one letter a unit. A single group whose matching does not matter may
    take dummies=0; two or more groups keep a dummy at each row end."""
    require_kit(kit)
    if not pattern or any(not row for row in pattern):
        raise PrimitiveError(f"{name}: the pattern needs at least one unit in every row")
    if len({len(row) for row in pattern}) != 1:
        raise PrimitiveError(f"{name}: every row holds the same number of units, not {[len(row) for row in pattern]}")
    unknown = sorted({letter for row in pattern for letter in row} - set(groups))
    if unknown:
        raise PrimitiveError(f"{name}: no group for pattern letters {', '.join(unknown)}")
    unused = sorted(set(groups) - {letter for row in pattern for letter in row})
    if unused:
        raise PrimitiveError(f"{name}: groups {', '.join(unused)} have no unit in the pattern")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PrimitiveError(f"{name}: each row end takes 0 or more dummy units, not {dummies!r}")
    if dummies == 0 and len(groups) > 1:
        raise PrimitiveError(f"{name}: groups {', '.join(sorted(groups))} must match, so each row end takes 1 or more "
                             "dummy units, not 0")
    rows = [_row_nets(row, groups) for row in pattern]

    plan = RowPlan(flavour, finger, length, gate_tracks=max(len(gates) for _, _, gates in rows))
    needed = max(1 + len(drains) for _, drains, _ in rows)
    if len(plan.sd_tracks) < needed:
        raise PrimitiveError(f"{name}: a {finger} nm finger holds {len(plan.sd_tracks)} source and drain tracks, "
                             f"and a row needs {needed}")
    grids = row_grids(length, plan.height)
    library = Library(kit)
    templates = library.mos(plan)
    design = Design(name=name, libname=LIBRARY)
    per_row = plan.height // grids.track

    # PLACEMENT
    slots = []
    for index, letters in enumerate(pattern):
        column = 0
        sequence = ["left"] + ["dummy"] * dummies + list(letters) + ["dummy"] * dummies + ["right"]
        for position, slot in enumerate(sequence):
            kind = slot if slot in ("left", "right", "dummy") else "unit"
            instance = templates[kind].generate(name=f"I{index}_{position}")
            design.place(instance, grids.placement, [column, index])
            if kind in ("dummy", "unit"):
                slots.append((index, column, slot))
            column += 1 if kind in ("left", "right") else 2
    columns = column

    # TRACKS AND VIAS ON MET1-MET2
    def track(row_index, height):
        return row_index * per_row + height // grids.track

    wires = {}                  # (net, track) -> columns with a via
    for row_index, first, slot in slots:
        source, drains, gates = rows[row_index]
        source_track = track(row_index, plan.sd_tracks[0])
        taps = [(source, first, source_track), (source, first + 2, source_track)]
        if slot == "dummy":
            taps.append((source, first + 1, source_track))
        else:
            group = groups[slot]
            if group.drain == source:
                taps.append((source, first + 1, source_track))
            else:
                taps.append((group.drain, first + 1, track(row_index, plan.sd_tracks[1 + drains.index(group.drain)])))
            taps.append((group.gate, first + 1, track(row_index, plan.gate_track_heights[gates.index(group.gate)])))
        for net, column, height in taps:
            wires.setdefault((net, height), set()).add(column)

    # ONE MET3 LINE A NET, SPREAD OVER THE ARRAY
    nets = []
    for source, drains, gates in rows:
        for net in [source, *drains, *gates]:
            if net not in nets:
                nets.append(net)
    if body not in nets:
        nets.append(body)
    ports = list(ports) if ports is not None else nets
    if sorted(ports) != sorted(nets):
        raise PrimitiveError(f"{name}: ports {ports} are not the nets {nets}")
    room = columns - 1
    if len(nets) > room:
        raise PrimitiveError(f"{name}: {len(nets)} nets need as many met3 lines, and the array has room for {room}")
    step = room / len(nets)
    buses = {net: int(step * (index + 0.5)) for index, net in enumerate(nets)}

    for index in range(len(pattern)):
        rail = index * per_row
        wires.setdefault((body, rail), set())
    for (net, height), vias in sorted(wires.items(), key=lambda item: (item[0][1], item[0][0])):
        bus = buses[net]
        is_rail = height % per_row == 0
        for column in sorted(vias):
            design.via(grid=grids.met1_met2, mn=[column, height])
        if is_rail:
            design.via(grid=grids.met1_met2, mn=[bus, height])
            design.route(grid=grids.met1_met2, mn=[[bus, height], [bus + 1, height]])
        else:
            low, high = min([*vias, bus]), max([*vias, bus + 1])
            design.route(grid=grids.met1_met2, mn=[[low, height], [high, height]])
        design.via(grid=grids.met2_met3, mn=[bus, height])

    top_track = len(pattern) * per_row - 1
    for net in nets:
        design.route(grid=grids.met2_met3, mn=[[buses[net], 0], [buses[net], top_track]])
        design.pin(name=net, grid=grids.met2_met3, mn=[[buses[net], 0], [buses[net], top_track]], netname=net)

    # NETLIST FROM THE SAME PATTERN
    counts = {}
    for row_index, _, slot in slots:
        key = slot if slot != "dummy" else ("dummy", rows[row_index][0])
        counts[key] = counts.get(key, 0) + 1
    devices = []
    for letter, group in groups.items():
        units = counts[letter]
        device = check(flavour, finger * 2 * units / 1000, length / 1000, 2 * units, kit)
        devices.append((group.name, device, (group.drain, group.gate, group.source, body)))
    for key, units in sorted((key, value) for key, value in counts.items() if isinstance(key, tuple)):
        device = check(flavour, finger * 2 * units / 1000, length / 1000, 2 * units, kit)
        devices.append((f"dummy_{key[1]}", device, (key[1], key[1], key[1], body)))
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device.spice(device_name, *nets_of) for device_name, device, nets_of in devices]
    lines += [f".ends {name}", ""]

    canvas = library.export(design)
    return Primitive(name, canvas, "\n".join(lines), ports, devices, design, grids, plan, slots, buses)

