import math
from dataclasses import dataclass, field
from numbers import Real

import klayout.db as kdb
from laygo2.object.database import Design

from carrel.devices import capacitor
from carrel.devices.draw import cut_array, cuts, snap
from carrel.devices.mos import MIN_FINGER_WIDTH, check
from carrel.devices.row import RowPlan, unit
from carrel.primitives.array import Primitive, PrimitiveError
from carrel.templates import Library
from carrel.tech import require_kit, rule_nm
from carrel.tech.grids import LIBRARY, TRACK, WIRES, poly_pitch, row_grids

FLAVOUR = "nfet_01v8_lvt"
PORTS = ["vdd", "vss"]

# Fit to the box up to L = 2 um and a 10 um finger, where the lumped channel RC is 0.22 ns and the extracted poly's 0.1 ns.
MAX_LENGTH = 2000               # nm
MAX_FINGER = 10000              # nm
MIN_LENGTH = 350                # nm, the model's and the met3 grid's

# ESTIMATES, TT
# The gate is taken at 7.8 fF/um2 of W L. That is what an AC run of the tt model gives at Vgs = 1.2 V
# for L from 1 to 2 um, overlaps included, and 6% under Cox from the model's toxe of 4.148 nm.
GATE_CAP = 7.8                  # fF/um2
MIM_AREA = 2.00                 # fF/um2, camimc of cap_mim_m3_1
MIM_PERIMETER = 0.19            # fF/um, cpmimc

VIA2_TO_PLATE = 140             # nm, capm.8 of the periphery rules; Magic asks for only 100

# PLATES OVER THE GATES
# capm.10 lets no nwell, diff, tap, poly, li1 or met1 edge lie under a plate, so every plate sits
# inside one gate, inset far enough that plates over neighbouring gates keep capm.2a.
PLATE_INSET = snap(max(0, -(-(rule_nm("capm.2a") - poly_pitch(0)) // 2)))
PLATE_GATE = rule_nm("capm.1") + 2 * PLATE_INSET     # nm, least gate length and finger under a plate


@dataclass
class Decap(Primitive):
    box: tuple = (0, 0)                         # width, height of the box filled, nm
    offset: tuple = (0, 0)                      # laygo2 design origin in the cell, nm
    rows: int = 0
    units: int = 0                              # two-finger units over all rows
    gate_area: float = 0.0                      # um2, W * L
    plates: list = field(default_factory=list)  # capacitor.MimM3 of each plate
    plate_boxes: list = field(default_factory=list)  # capm boxes in the cell, nm
    mos_capacitance: float = 0.0                # fF, GATE_CAP * gate area
    mim_capacitance: float = 0.0                # fF, MIM_AREA * w l + MIM_PERIMETER * 2 (w + l), summed

    @property
    def capacitance(self):
        return self.mos_capacitance + self.mim_capacitance


# FIT TO THE BOX

def _met2_reach():
    """How far a met2 track reaches past its end column on the met1-met2 grid."""
    grids = row_grids(MIN_LENGTH, TRACK)
    return int(grids.met1_met2.hextension[0])


REACH = _met2_reach()


def _least_mim_length():
    """Least gate length, nm, whose plates hold capm.1 and whose last plate keeps capm.11 from the
    vdd line over the right row end."""
    gate_offset = rule_nm("licon.1") // 2 + rule_nm("licon.11")     # source column to its gate
    clear = rule_nm("capm.11") + WIRES["met3"].width // 2 - gate_offset - PLATE_INSET
    least = max(PLATE_GATE, 2 * clear - poly_pitch(0))
    return -(-least // 10) * 10


MIM_LENGTH = _least_mim_length()
_PLATE_RULES = (f"a plate lies inside one gate, {PLATE_INSET} nm in from its edges, so that it straddles no device "
                f"layer (capm.10) and keeps capm.2a to the next plate, capm.1 across and capm.11 from the vdd line")


def _span(plan, rows):
    """Bottom and top of the drawn rows, nm, from the rail of the first row."""
    canvas, _ = unit(plan)
    box = canvas.bbox()
    line = WIRES["met3"].width // 2
    bottom = min(box.bottom, -line)
    top = max((rows - 1) * plan.height + box.top, rows * plan.height - TRACK + line)
    return bottom, top


def _width(units, length):
    return (2 * units + 2) * poly_pitch(length) + 2 * REACH


def _plan(finger, length):
    plan = RowPlan(FLAVOUR, finger, length)
    return plan if plan.sd_tracks else None


def _least_finger(length):
    finger = snap(round(MIN_FINGER_WIDTH * 1000))
    while _plan(finger, length) is None:
        finger += 5
    return finger


def _columns(width, length=None, mim=False):
    """(units a row, gate length) that give the most capacitance across width."""
    least = MIM_LENGTH if mim else MIN_LENGTH
    if length is not None:
        units = (width - 2 * REACH) // (2 * poly_pitch(length)) - 1
        return (units, length) if units >= 1 and length >= least else None
    best = None
    for units in range(1, width // (2 * poly_pitch(MIN_LENGTH)) + 1):
        pitch = (width - 2 * REACH) // (2 * units + 2)
        length = min(MAX_LENGTH, (pitch - poly_pitch(0)) // 10 * 10)
        if length < least:
            break
        score = 2 * units * _per_finger(length, mim)
        if best is None or score >= best[0]:
            best = (score, units, length)
    return best and best[1:]


def _per_finger(length, mim):
    """Estimated capacitance of one gate and its plate, per nm of finger, tt."""
    plate = MIM_AREA * (length - 2 * PLATE_INSET) if mim else 0
    return GATE_CAP * length + plate


def _fits(height, rows, finger, length):
    plan = _plan(finger, length)
    if plan is None:
        return False
    bottom, top = _span(plan, rows)
    return top - bottom <= height


def _stack(height, length, finger=None, mim=False):
    """(rows, finger) that put the most finger width up height."""
    least = max(_least_finger(length), PLATE_GATE) if mim else _least_finger(length)
    if finger is not None:
        if finger < least:
            return None
        rows = 0
        while _fits(height, rows + 1, finger, length):
            rows += 1
        return (rows, finger) if rows else None
    best = None
    rows = 1
    while _fits(height, rows, least, length):
        low, high = least, MAX_FINGER
        while low < high:
            middle = snap((low + high + 5) // 2, up=False)
            if middle <= low:
                middle = low + 5
            if _fits(height, rows, middle, length):
                low = middle
            else:
                high = middle - 5
        if best is None or rows * low > best[0] * best[1]:
            best = (rows, low)
        rows += 1
    return best


def _nm(value, what, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise PrimitiveError(f"{name}: the box {what} is a number of nm, not {value!r}")
    if value != int(value) or value <= 0:
        raise PrimitiveError(f"{name}: the box {what} is a whole number of nm above 0, not {value!r}")
    return int(value)


def smallest_box(length=None, finger=None, mim=False):
    """Width and height, nm, of the smallest box that holds one decap unit, and with mim a plate
    over each of its gates."""
    least = MIM_LENGTH if mim else MIN_LENGTH
    length = least if length is None else length
    finger = max(_least_finger(length), PLATE_GATE if mim else 0) if finger is None else finger
    bottom, top = _span(RowPlan(FLAVOUR, finger, length), 1)
    return _width(1, length), top - bottom


# DECAP

def decap(name, width, height, mim=False, length=None, finger=None, kit="sky130A"):
    """Fill a box of width x height nm with decap units between vdd and vss, and with mim a
    cap_mim_m3_1 plate inside each of their gates. length and finger (nm) fix the unit, else both are fit
    to the box."""
    require_kit(kit)
    if not isinstance(name, str) or not name:
        raise PrimitiveError(f"a decap needs a cell name, not {name!r}")
    width, height = _nm(width, "width", name), _nm(height, "height", name)
    if not isinstance(mim, bool):
        raise PrimitiveError(f"{name}: mim is True or False, not {mim!r}")
    for value, what, most in ((length, "gate length", MAX_LENGTH), (finger, "finger", MAX_FINGER)):
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, int):
            raise PrimitiveError(f"{name}: the {what} is a whole number of nm, not {value!r}")
        if value > most:
            raise PrimitiveError(f"{name}: a {what} of {value} nm is over the {most} nm that keeps the decap's RC short")
    if length is not None and length < MIN_LENGTH:
        raise PrimitiveError(f"{name}: a gate length of {length} nm is under the {MIN_LENGTH} nm minimum")
    if finger is not None or length is not None:
        given = RowPlan(FLAVOUR, finger or _least_finger(length or MIN_LENGTH), length or MIN_LENGTH)
        if not given.sd_tracks:
            raise PrimitiveError(f"{name}: a {finger} nm finger holds no source track")

    if mim:
        for value, what in ((length, "gate length"), (finger, "finger")):
            least = MIM_LENGTH if what == "gate length" else PLATE_GATE
            if value is not None and value < least:
                raise PrimitiveError(f"{name}: a {what} of {value} nm holds no MIM plate clear of the decap rows, "
                                     f"which needs {least} nm ({_PLATE_RULES})")

    fit = _columns(width, length, mim)
    stack = fit and _stack(height, fit[1], finger, mim)
    if not fit or not stack:
        rows_fit = _columns(width, length)
        if not mim or not rows_fit or not _stack(height, rows_fit[1], finger):
            least = smallest_box(length, finger)
            raise PrimitiveError(f"{name}: a box of {width} x {height} nm is too small for one decap unit, "
                                 f"which needs {least[0]} x {least[1]} nm")
        least = smallest_box(length, finger, mim=True)
        raise PrimitiveError(f"{name}: a box of {width} x {height} nm holds no MIM plate clear of the decap rows, "
                             f"which needs {least[0]} x {least[1]} nm for one unit with a plate over each gate "
                             f"({_PLATE_RULES})")
    per_row, length = fit
    rows, finger = stack

    plan = RowPlan(FLAVOUR, finger, length)
    grids = row_grids(length, plan.height)
    library = Library(kit)
    templates = library.mos(plan)
    design = Design(name=name, libname=LIBRARY)
    tracks = plan.height // TRACK
    last = 2 * per_row + 1                  # outer source column
    buses = {"vss": 0, "vdd": last}         # met3 over the row ends, clear of the plate

    # PLACEMENT
    slots = []
    for row in range(rows):
        column = 0
        for position, kind in enumerate(["left"] + ["unit"] * per_row + ["right"]):
            design.place(templates[kind].generate(name=f"I{row}_{position}"), grids.placement, [column, row])
            if kind == "unit":
                slots.append((row, column, "decap"))
            column += 2 if kind == "unit" else 1

    # MET2 TRACKS
    # Every source and drain column goes to the first source track, and every gate to the gate
    # track. The rail reaches the vss line by a stub from the first source column.
    for row in range(rows):
        rail = row * tracks
        source = rail + plan.sd_tracks[0] // TRACK
        gate = rail + plan.gate_track_heights[0] // TRACK
        for column in range(1, last + 1):
            design.via(grid=grids.met1_met2, mn=[column, source])
        for column in range(2, last, 2):
            design.via(grid=grids.met1_met2, mn=[column, gate])
        design.via(grid=grids.met1_met2, mn=[1, rail])
        design.route(grid=grids.met1_met2, mn=[[0, rail], [1, rail]])
        design.route(grid=grids.met1_met2, mn=[[0, source], [last, source]])
        design.route(grid=grids.met1_met2, mn=[[2, gate], [last + 1, gate]])
        for track in (rail, source):
            design.via(grid=grids.met2_met3, mn=[buses["vss"], track])
        design.via(grid=grids.met2_met3, mn=[buses["vdd"], gate])

    # MET3 LINES
    top_track = rows * tracks - 1
    for net in PORTS:
        line = [[buses[net], 0], [buses[net], top_track]]
        design.route(grid=grids.met2_met3, mn=line)
        design.pin(name=net, grid=grids.met2_met3, mn=line, netname=net)

    canvas = library.export(design)
    bottom, top = _span(plan, rows)
    drawn = kdb.Box(-REACH, bottom, _width(per_row, length) - REACH, top)
    if not drawn.contains(canvas.bbox().p1) or not drawn.contains(canvas.bbox().p2):
        raise PrimitiveError(f"{name}: drew {canvas.bbox()} beyond the planned {drawn}")

    plates, plate_boxes = [], []
    if mim:
        plates, plate_boxes = _plates(name, canvas, grids, buses)

    # INTO THE BOX
    dx = snap((width - drawn.width()) // 2, up=False) - drawn.left
    dy = snap((height - drawn.height()) // 2, up=False) - drawn.bottom
    canvas.cell.transform(kdb.Trans(dx, dy))
    canvas.pins = {net: [(metal, box.moved(dx, dy)) for metal, box in pieces] for net, pieces in canvas.pins.items()}
    plate_boxes = [box.moved(dx, dy) for box in plate_boxes]

    # NETLIST FROM THE SAME COUNTS
    units = rows * per_row
    device = check(FLAVOUR, 2 * units * finger / 1000, length / 1000, 2 * units, kit)
    devices = [("decap", device, ("vss", "vdd", "vss", "vss"))]
    lines = [f".subckt {name} {' '.join(PORTS)}", device.spice("decap", "vss", "vdd", "vss", "vss")]
    lines += [plate.spice(f"mim{index}", "vdd", "vss") for index, plate in enumerate(plates)]
    lines += [f".ends {name}", ""]

    gate_area = device.w * device.l
    mim_capacitance = sum(MIM_AREA * plate.w * plate.l + MIM_PERIMETER * 2 * (plate.w + plate.l) for plate in plates)
    return Decap(name, canvas, "\n".join(lines), list(PORTS), devices, design, grids, plan, slots, buses,
                 box=(width, height), offset=(dx, dy), rows=rows, units=units, gate_area=gate_area,
                 plates=plates, plate_boxes=plate_boxes, mos_capacitance=GATE_CAP * gate_area,
                 mim_capacitance=mim_capacitance)


# MIM OVER THE GATES

def _plates(name, canvas, grids, buses):
    """A capm plate inside every gate: the bottom plate is one met3 sheet joined to the vss line,
    the top plates one met4 sheet brought down to the vdd line by via3."""
    column = grids.column
    half_line = WIRES["met3"].width // 2
    vss_x = buses["vss"] * column + column // 2
    vdd_x = buses["vdd"] * column + column // 2
    enclosure = rule_nm("capm.3")
    left = vss_x + rule_nm("via2.1a") // 2 + VIA2_TO_PLATE
    right = vdd_x - half_line - rule_nm("capm.11")

    # PLATES
    gates = (kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("poly")))
             & kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("diff"))))
    via3, via3_space = rule_nm("via3.1a"), rule_nm("via3.2")
    boxes = []
    for gate in sorted((polygon.bbox() for polygon in gates.merged().each()), key=lambda box: (box.bottom, box.left)):
        plate = gate.enlarged(-PLATE_INSET, -PLATE_INSET)
        if min(plate.width(), plate.height()) < rule_nm("capm.1") or plate.left < left or plate.right > right:
            raise PrimitiveError(f"{name}: the gate {gate} holds no MIM plate clear of the decap rows ({_PLATE_RULES})")
        canvas.box("capm", plate)
        cut_array(canvas, "via3", via3, via3_space, plate, rule_nm("capm.4"), rule_nm("capm.4"))
        boxes.append(plate)
    if not boxes:
        raise PrimitiveError(f"{name}: the decap rows hold no gate for a MIM plate")
    device = capacitor.check(boxes[0].width() / 1000, boxes[0].height() / 1000)
    extent = kdb.Region(boxes).bbox()

    # BOTTOM PLATE ON THE VSS LINE
    canvas.rect("met3", vss_x - half_line, extent.bottom - enclosure, extent.right + enclosure, extent.top + enclosure)

    # TOP PLATE TO THE VDD LINE
    cut_box = kdb.Region(canvas.cell.shapes(canvas.layer("via3"))).bbox()
    metal = rule_nm("m4.3")
    sheet = canvas.rect("met4", cut_box.left - metal, cut_box.bottom - metal, vdd_x + via3 // 2 + metal,
                        cut_box.top + metal)
    for y in cuts(via3, via3_space, sheet.bottom, sheet.top, metal):
        canvas.rect("via3", vdd_x - via3 // 2, y, vdd_x + via3 // 2, y + via3)
    return [device] * len(boxes), boxes


# TEST CELLS

TYPICAL_BOX = (20000, 10000)


def decap_cells():
    made = [decap("prim_decap", *TYPICAL_BOX), decap("prim_decap_mim", *TYPICAL_BOX, mim=True)]
    return {primitive.name: (primitive.canvas, primitive.netlist) for primitive in made}
