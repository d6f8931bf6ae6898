import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from carrel.analysis.silicon import SiliconError, logical_lines
from carrel.devices import capacitor, mos, resistor
from carrel.devices.cells import GAP
from carrel.devices.draw import Canvas, nm
from carrel.devices.row import RowPlan
from carrel.primitives.array import Group, PrimitiveError, mos_array, units_of
from carrel.primitives.guard_ring import guard_ring
from carrel.primitives.res_array import res_array

NM2 = 1e6                       # nm2 in one um2
# Longest side of an array whose rows are chosen here: a channel of 10000 um2 is about 100 um
# on a side, and an array may run along most of one side of its cell.
LONGEST = 80000                 # nm
KIT_MODEL = "sky130_fd_pr__"
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$")


class AreaError(ValueError):
    pass


# NETLIST

@dataclass(frozen=True)
class Leaf:
    """One kit device line of a netlist, reached from the top through its subcircuit instances."""
    path: tuple                 # instance names from the top, the device's own name last
    subckt: str                 # the subcircuit whose line it is
    nets: tuple
    model: str
    params: tuple               # (name, value) pairs as written, names in lower case

    @property
    def name(self):
        return self.path[-1]

    def value(self, name):
        for key, value in self.params:
            if key == name:
                return value
        raise AreaError(f"{'.'.join(self.path)}: no {name} on its line")


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    try:
        return logical_lines(text.splitlines())
    except SiliconError as error:
        raise AreaError(str(error)) from None


def subcircuits(text):
    """Lines of every subcircuit of a netlist, by name."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise AreaError(f"a .subckt line without a name: {line!r}")
            if current is not None:
                raise AreaError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"an .ends line outside any subcircuit: {line!r}")
            current = None
        elif current is not None:
            found[current].append(words)
        elif not keyword.startswith("."):
            raise AreaError(f"a device line outside any subcircuit: {line!r}")
    if current is not None:
        raise AreaError(f"subcircuit {current} has no .ends")
    return found


def leaves(text, top):
    """Every kit device under subcircuit top, each instance of a subcircuit expanded."""
    found = subcircuits(text)
    if top not in found:
        raise AreaError(f"the netlist has no subcircuit {top}")
    result = []

    def expand(name, path, seen):
        for words in found[name]:
            if not words[0].upper().startswith("X"):
                raise AreaError(f"{name}: {words[0]} is not a subcircuit or kit device instance")
            positional = [word for word in words[1:] if "=" not in word]
            params = []
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    if not key or not value:
                        raise AreaError(f"{name}: {words[0]}: cannot read {word!r}")
                    params.append((key.lower(), value))
            if not positional:
                raise AreaError(f"{name}: {words[0]} names no subcircuit or model")
            target = positional[-1]
            if target in found:
                if target in seen:
                    raise AreaError(f"{name}: {words[0]} instantiates {target} inside itself")
                expand(target, path + (words[0],), seen | {target})
            elif target.startswith(KIT_MODEL):
                result.append(Leaf(path + (words[0],), name, tuple(positional[:-1]), target, tuple(params)))
            else:
                raise AreaError(f"{name}: {words[0]} names {target}, neither a subcircuit of the netlist nor a kit model")

    expand(top, (), {top})
    return result


def number(leaf, name):
    text = leaf.value(name)
    try:
        return float(text)
    except ValueError:
        raise AreaError(f"{'.'.join(leaf.path)}: {name}={text} is not a number") from None


def device_of(leaves_of_one):
    """The checked device that a group of lines forms: one MOS or MIM line, or the segments of
    one resistor."""
    first = leaves_of_one[0]
    where = ".".join(first.path)
    if len(leaves_of_one) > 1 and not RESISTOR_MODEL.match(first.model):
        raise AreaError(f"{where}: only resistor segments are drawn together, not {len(leaves_of_one)} {first.model} lines")
    try:
        if RESISTOR_MODEL.match(first.model):
            whole, fraction = RESISTOR_MODEL.match(first.model).groups()
            width = float(f"{whole}.{fraction}")
            lengths = {number(leaf, "l") for leaf in leaves_of_one}
            models = {leaf.model for leaf in leaves_of_one}
            if len(lengths) != 1 or len(models) != 1:
                raise AreaError(f"{where}: the segments of one resistor differ ({sorted(models)}, l {sorted(lengths)})")
            length = lengths.pop()
            return resistor.check(width, round(length * len(leaves_of_one), 4), len(leaves_of_one))
        if first.model == capacitor.MODEL:
            return capacitor.check(number(first, "w"), number(first, "l"))
        for flavour, spec in mos.FLAVOURS.items():
            if spec.model == first.model:
                nf = number(first, "nf")
                if nf != int(nf):
                    raise AreaError(f"{where}: nf={nf:g} is not a whole number")
                return mos.check(flavour, number(first, "w"), number(first, "l"), int(nf))
    except mos.DeviceError as error:
        raise AreaError(f"{where}: {error}") from None
    raise AreaError(f"{where}: no primitive draws {first.model}")


# DRAWN CELLS

@dataclass
class Drawn:
    """One cell that a primitive drew: a device, a matched group or a resistor, with its ring."""
    name: str
    section: str
    keys: tuple                 # sizing entries that it holds
    instances: tuple            # netlist paths that it holds
    form: str                   # what was drawn, in words
    canvas: object = field(repr=False)
    ring: float = 0.0           # um2 of the box that the guard ring adds
    box: float = 0.0            # um2, read back from its GDS


def mos_rows(device, units, dummies, rows=None, lines=1):
    """The rows of an array of one device: those given, or the least box among the counts whose
    sides are at most LONGEST and whose rows leave room for lines met3 lines (one a net), or the
    shortest longest side where no count keeps LONGEST."""
    if rows is not None:
        if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or units % rows:
            raise PrimitiveError(f"{device.flavour}: {units} units do not split into {rows!r} rows")
        return rows
    plan = RowPlan(device.flavour, nm(device.finger_width), nm(device.l))
    options = [count for count in range(1, units + 1)
               if units % count == 0 and 2 * (units // count + 2 * dummies) + 1 >= lines] or [1]

    def sides(count):
        return (2 * (units // count + 2 * dummies) + 2) * plan.column, count * plan.height

    within = [count for count in options if max(sides(count)) <= LONGEST]
    if within:
        return min(within, key=lambda count: (sides(count)[0] * sides(count)[1], count))
    return min(options, key=lambda count: (max(sides(count)), count))


def spread(units):
    """One symmetric row of letters, units[letter] of each: even counts split to both sides,
    the odd remainders in the middle in the order given."""
    side, middle = [], []
    for letter, count in units.items():
        side += [letter] * (count // 2)
        middle += [letter] * (count % 2)
    return "".join(side + middle + side[::-1])


def draw_mos(name, members, body, rows=None, dummies=1):
    """members lists (label, Mos, (drain, gate, source)), one or more devices of one flavour,
    finger and length. One device is drawn in rows; several share one symmetric row."""
    first = members[0][1]
    finger, length = nm(first.finger_width), nm(first.l)
    for label, device, _ in members:
        if (device.flavour, nm(device.finger_width), nm(device.l)) != (first.flavour, finger, length):
            raise PrimitiveError(f"{name}: {label} is {device.flavour} {nm(device.finger_width)} x {nm(device.l)} nm "
                                 f"and {members[0][0]} {first.flavour} {finger} x {length} nm; one array holds one of each")
    letters = [chr(ord("A") + index) for index in range(len(members))]
    groups, units = {}, {}
    for letter, (label, device, (drain, gate, source)) in zip(letters, members):
        groups[letter] = Group(label, drain, gate, source)
        units[letter] = units_of(device)
    if len(members) == 1:
        count = mos_rows(first, units["A"], dummies, rows, len({*members[0][2], body}))
        pattern = ["A" * (units["A"] // count)] * count
    else:
        if rows not in (None, 1):
            raise PrimitiveError(f"{name}: a group of devices is drawn in one row, not {rows}")
        pattern = [spread(units)]
    array = mos_array(name, first.flavour, finger, length, groups, pattern, body, dummies=dummies)
    form = (f"{first.flavour} {sum(units.values())} units of 2 x {finger / 1000:g} um, L {length / 1000:g}, "
            f"{len(pattern)} row{'s' if len(pattern) > 1 else ''} of {len(pattern[0])}, "
            f"{'no dummies' if dummies == 0 else f'{dummies} dummy each end'}")
    return array, form


def draw_resistor(name, device):
    """The res_array that holds device at its own segment length."""
    ohms = device.segments * resistor.segment_ohms(device.w, device.segment_length)
    array = res_array(name, ohms, device.segments, device.w)
    if abs(array.segment_length - device.segment_length) > 1e-6:
        raise AreaError(f"{name}: res_array draws {array.segment_length:g} um segments for the {device.segment_length:g} um "
                        "of the netlist")
    form = f"xhigh_po {device.segments} x {device.w:g} x {device.segment_length:g} um, 1 dummy each end"
    return array, form


def draw_mim(name, device):
    return capacitor.draw(device, name=name).canvas, f"cap_mim_m3_1 {device.w:g} x {device.l:g} um"


def ringed(canvas, label):
    """canvas placed inside a p-tap guard ring that stands GAP clear of its box."""
    top = Canvas(f"{canvas.name}_ring", canvas.layout)
    top.place(canvas)
    box = canvas.bbox()
    guard_ring(kdb.Box(box.left - GAP, box.bottom - GAP, box.right + GAP, box.top + GAP), "p", label, canvas=top)
    return top


def read_box(canvas, folder):
    """Write the cell to its own GDS under folder and read its box back, in um2."""
    canvas.write(Path(folder) / f"{canvas.name}.gds")
    return gds_boxes(folder, [canvas.name])[canvas.name]


def gds_boxes(folder, names):
    """Box of each named cell read from its GDS under folder, in um2."""
    boxes = {}
    for name in names:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise AreaError(f"{path}: no GDS")
        layout = kdb.Layout()
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise AreaError(f"{path}: no cell {name}")
        boxes[name] = cell.bbox().area() / NM2
    return boxes


# TOTALS

def by_section(drawn, sections):
    """Sum of the boxes of the cells of each section, in the order given, and the floor."""
    sums = {section: 0.0 for section in sections}
    for cell in drawn:
        if cell.section not in sums:
            raise AreaError(f"{cell.name}: section {cell.section} is not one of {', '.join(sections)}")
        sums[cell.section] += cell.box
    return sums, sum(sums.values())


def largest(drawn, count):
    """The count cells of greatest box, largest first; ties go to the earlier name."""
    if not drawn:
        raise AreaError("no cells to compare")
    return sorted(drawn, key=lambda cell: (-cell.box, cell.name))[:count]
