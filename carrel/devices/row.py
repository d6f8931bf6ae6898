"""Units of a MOS row, drawn with klayout.db: two fingers that share their drain, with a source
column at each edge that the next unit shares, and a body tap strip under them."""
from dataclasses import dataclass

import klayout.db as kdb

from carrel.devices.draw import Canvas, cuts, grow, rule_nm
from carrel.devices.mos import FLAVOURS, DeviceError, check
from carrel.devices.tap import KINDS as TAP_IMPLANTS, WIDTH as TAP_WIDTH
from carrel.tech import require_kit
from carrel.tech.grids import TRACK, WIRES, poly_pitch

# VERTICAL PLAN, FROM THE RAIL AT 0
RAIL = 230                      # met1 over the tap strip
GATE_GAP = 300                  # diffusion top to the gate contact: keeps li.3 and m1.2 to the drain column
COLUMN_REACH = 160              # via1 pad half height on a 260 nm column
GATE_PIN = 320                  # met1 gate pin, wide enough for via1.5a across it
THICK_GAP = 700                 # tap strip to a thick-oxide row's marker


@dataclass(frozen=True)
class RowPlan:
    flavour: str
    finger: int                 # finger width, nm
    length: int                 # gate length, nm
    gate_tracks: int = 1

    def __post_init__(self):
        if self.length % 10:
            raise DeviceError(f"{self.flavour}: a row's gate length must be a multiple of 10 nm, not {self.length} nm, "
                              f"because the met3 lines stand half a poly pitch ({poly_pitch(self.length)} nm) "
                              f"from the columns, which would fall off the 5 nm grid")
        if not isinstance(self.gate_tracks, int) or self.gate_tracks < 1:
            raise DeviceError(f"a row holds 1 or more gate tracks, not {self.gate_tracks!r}")
        check(self.flavour, self.finger / 1000, self.length / 1000, 1)

    @property
    def spec(self):
        return FLAVOURS[self.flavour]

    @property
    def column(self):
        return poly_pitch(self.length)

    @property
    def width(self):
        return 2 * self.column

    @property
    def diff_bottom(self):
        tap_top = TAP_WIDTH // 2
        if self.spec.thick:
            return tap_top + THICK_GAP + rule_nm("hvntm.3") + rule_nm("poly.8")
        return tap_top + max(rule_nm("difftap.3"), rule_nm("poly.6"))

    @property
    def diff_top(self):
        return self.diff_bottom + self.finger

    @property
    def contact(self):
        return self.diff_top + GATE_GAP

    @property
    def sd_tracks(self):
        """Track heights over the diffusion where a column can take a via."""
        first = -(-(self.diff_bottom + COLUMN_REACH) // TRACK)
        last = (self.diff_top - COLUMN_REACH) // TRACK
        return [index * TRACK for index in range(first, last + 1)]

    @property
    def gate_pin_bottom(self):
        return self.contact - rule_nm("m1.5")

    @property
    def gate_track_heights(self):
        first = -(-(self.gate_pin_bottom + COLUMN_REACH) // TRACK)
        return [(first + index) * TRACK for index in range(self.gate_tracks)]

    @property
    def height(self):
        top = self.gate_track_heights[-1] + COLUMN_REACH + rule_nm("m1.2") + RAIL // 2
        # Magic keeps a poly contact 235 nm from the next row's tap, which the met1 plan alone
        # misses for some fingers (810 to 835 nm, and every 420 nm on).
        top = max(top, self.contact + rule_nm("licon.1") + rule_nm("licon.9 + psdm.5a") + TAP_WIDTH // 2)
        if self.spec.thick:
            top = max(top, self.marker_top + THICK_GAP + TAP_WIDTH // 2)
        return -(-top // TRACK) * TRACK

    @property
    def bar_top(self):
        return self.contact + rule_nm("licon.1") + rule_nm("licon.8a")

    @property
    def marker_top(self):
        return self.bar_top + rule_nm("hvntm.3")

    @property
    def body(self):
        return "n" if self.spec.well else "p"

    def name(self, kind):
        short = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p", "nfet_03v3_nvt": "nn"}[self.flavour]
        return f"row{short}_{kind}_w{self.finger}_l{self.length}_g{self.gate_tracks}"


# SHARED LAYERS

def _column(canvas, plan, x):
    """Contacts, li and met1 of one source or drain column centred on x; returns the met1 box."""
    size, space = rule_nm("licon.1"), rule_nm("licon.2")
    half = size // 2
    rows = cuts(size, space, plan.diff_bottom, plan.diff_top, rule_nm("licon.5"))
    if not rows:
        raise DeviceError(f"{plan.flavour}: finger width {plan.finger} nm holds no contact")
    for y in rows:
        canvas.rect("licon", x - half, y, x + half, y + size)
    li = canvas.rect("li", x - half, rows[0] - rule_nm("li.5"), x + half, rows[-1] + size + rule_nm("li.5"))
    mcon, mcon_space = rule_nm("ct.1"), rule_nm("ct.2")
    ys = cuts(mcon, mcon_space, li.bottom, li.top)
    for y in ys:
        canvas.rect("mcon", x - mcon // 2, y, x + mcon // 2, y + mcon)
    half_metal = WIRES["met1"].width // 2
    bottom = min(plan.diff_bottom, ys[0] - rule_nm("m1.5"))
    top = max(plan.diff_top, ys[-1] + mcon + rule_nm("m1.5"))
    return canvas.rect("met1", x - half_metal, bottom, x + half_metal, top)


def _tap(canvas, plan, left, right, contacts=True):
    half = TAP_WIDTH // 2
    canvas.rect("tap", left, -half, right, half)
    canvas.box(TAP_IMPLANTS[plan.body], grow(kdb.Box(left, -half, right, half), rule_nm("n/psdm.5b")))
    if not contacts:
        return
    size, space = rule_nm("licon.1"), rule_nm("licon.2")
    xs = cuts(size, space, left, right, space // 2)
    for x in xs:
        canvas.rect("licon", x, -size // 2, x + size, size // 2)
    canvas.rect("li", left, -size // 2, right, size // 2)
    mcon, mcon_space = rule_nm("ct.1"), rule_nm("ct.2")
    for x in cuts(mcon, mcon_space, left, right, mcon_space // 2):
        canvas.rect("mcon", x, -mcon // 2, x + mcon, mcon // 2)
    canvas.rect("met1", left, -RAIL // 2, right, RAIL // 2)


def _wells(canvas, plan, left, right):
    """Implant, threshold and well layers over the stretch left to right of a row."""
    spec = plan.spec
    implant = rule_nm("n/psdm.5a")
    canvas.rect(spec.implant, left, plan.diff_bottom - implant, right, plan.diff_top + implant)
    threshold = rule_nm("lvtn.4b")
    canvas.rect("lvtn", left, plan.diff_bottom - threshold, right, plan.diff_top + threshold)
    if spec.well:
        # The well spans the whole row pitch, so rows above and below merge with it.
        below = TAP_WIDTH // 2 + rule_nm("difftap.10")
        canvas.rect(spec.well, left, -below, right, plan.height - below)
    if spec.thick:
        low = plan.diff_bottom - rule_nm("poly.8") - rule_nm("hvntm.3")
        canvas.rect("hvi", left, low, right, plan.marker_top)
        canvas.rect("hvntm", left, low, right, plan.marker_top)


# UNITS

def _gates(canvas, plan, joined_drain):
    """Both fingers, their poly bar and the gate contact over the drain column; returns the
    met1 of the gate."""
    column = plan.column
    length = plan.length
    first = rule_nm("licon.1") // 2 + rule_nm("licon.11")
    size = rule_nm("licon.1")
    bar_bottom = plan.contact - rule_nm("licon.8a")
    bar_top = plan.contact + size + rule_nm("licon.8a")
    for left in (first, column + first):
        canvas.rect("poly", left, plan.diff_bottom - rule_nm("poly.8"), left + length, bar_bottom)
    canvas.rect("poly", first, bar_bottom, column + first + length, bar_top)
    canvas.rect("licon", column - size // 2, plan.contact, column + size // 2, plan.contact + size)
    npc = 100
    canvas.rect("npc", column - size // 2 - npc, plan.contact - npc, column + size // 2 + npc, plan.contact + size + npc)
    li = rule_nm("li.5")
    canvas.rect("li", column - size // 2 - li, plan.contact, column + size // 2 + li, plan.contact + size)
    mcon = rule_nm("ct.1")
    canvas.rect("mcon", column - mcon // 2, plan.contact, column + mcon // 2, plan.contact + mcon)
    if joined_drain:
        half = WIRES["met1"].width // 2
        return canvas.rect("met1", column - half, plan.diff_bottom, column + half, plan.contact + mcon + rule_nm("m1.5"))
    half = GATE_PIN // 2
    return canvas.rect("met1", column - half, plan.gate_pin_bottom, column + half,
                       plan.gate_track_heights[-1] + COLUMN_REACH)


def unit(plan, dummy=False, layout=None, kit="sky130A"):
    """One unit: source, gate, drain, gate, source, with the body strip under it. A dummy ties
    its gates to its drain column."""
    require_kit(kit)
    canvas = Canvas(plan.name("dummy" if dummy else "unit"), layout)
    width = plan.width
    canvas.rect("diff", 0, plan.diff_bottom, width, plan.diff_top)
    sources = [_column(canvas, plan, 0), _column(canvas, plan, width)]
    drain = _column(canvas, plan, plan.column)
    gate = _gates(canvas, plan, dummy)
    _tap(canvas, plan, 0, width)
    _wells(canvas, plan, 0, width)
    if plan.spec.thick:
        canvas.rect("areaid_lvnative", 0, plan.diff_bottom - 100, width, plan.diff_top + 100)
    pins = {"S0": sources[0], "S1": sources[1], "D": drain if not dummy else gate, "B": kdb.Box(0, -RAIL // 2, width, RAIL // 2)}
    if not dummy:
        pins["G"] = gate
    return canvas, pins


def end(plan, side, layout=None, kit="sky130A"):
    """The row's end beyond its outer source column, one column wide: diffusion, tap and the
    implants closed round them. side is 'left' or 'right'."""
    require_kit(kit)
    if side not in ("left", "right"):
        raise DeviceError(f"a row end is 'left' or 'right', not {side!r}")
    canvas = Canvas(plan.name(f"end{side[0]}"), layout)
    column = plan.column
    reach = rule_nm("licon.1") // 2 + rule_nm("licon.5c")
    if side == "left":
        diff_left, diff_right, tap_left, tap_right = column - reach, column, column - reach, column
    else:
        diff_left, diff_right, tap_left, tap_right = 0, reach, 0, reach
    canvas.rect("diff", diff_left, plan.diff_bottom, diff_right, plan.diff_top)
    _tap(canvas, plan, tap_left, tap_right, contacts=False)
    _wells(canvas, plan, 0, column)
    return canvas, {}
