from dataclasses import dataclass

import klayout.db as kdb

from carrel.devices.draw import Canvas, cuts, grow, mcons, nm, rule_nm, snap
from carrel.tech import require_kit, rule


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Flavour:
    model: str
    implant: str
    well: str | None
    thick: bool
    min_length: float
    lengths: tuple | None       # the only legal lengths, where the kit models just these
    max_finger_width: float


FLAVOURS = {
    "nfet_01v8_lvt": Flavour("sky130_fd_pr__nfet_01v8_lvt", "nsdm", None, False, 0.35, None, 1010.0),
    "pfet_01v8_lvt": Flavour("sky130_fd_pr__pfet_01v8_lvt", "psdm", "nwell", False, 0.35, None, 1010.0),
    "nfet_03v3_nvt": Flavour("sky130_fd_pr__nfet_03v3_nvt", "nsdm", None, True, 0.5, (0.5,), 101.0),
}

MIN_FINGER_WIDTH = 0.42     # narrowest bin of every model above
MAX_LENGTH = 20.0


@dataclass(frozen=True)
class Mos:
    flavour: str
    w: float                    # total width, um
    l: float
    nf: int = 1

    @property
    def model(self):
        return FLAVOURS[self.flavour].model

    @property
    def finger_width(self):
        return self.w / self.nf

    def spice(self, name, drain, gate, source, body):
        return f"X{name} {drain} {gate} {source} {body} {self.model} W={self.w:g} L={self.l:g} nf={self.nf}"


def check(flavour, w, l, nf=1, kit="sky130A"):
    require_kit(kit)
    if flavour not in FLAVOURS:
        raise DeviceError(f"no MOS flavour {flavour!r}; carrel draws {', '.join(FLAVOURS)}")
    spec = FLAVOURS[flavour]
    if not isinstance(nf, int) or nf < 1:
        raise DeviceError(f"{flavour}: nf must be a whole number of 1 or more, not {nf!r}")
    if spec.lengths is not None and not any(abs(l - legal) < 1e-9 for legal in spec.lengths):
        raise DeviceError(f"{flavour}: L = {l} um is not modelled; the kit has L = "
                          + " or ".join(f"{legal} um" for legal in spec.lengths))
    if l < spec.min_length - 1e-9:
        raise DeviceError(f"{flavour}: L = {l} um is under the {spec.min_length} um minimum")
    if l > MAX_LENGTH:
        raise DeviceError(f"{flavour}: L = {l} um is over the {MAX_LENGTH} um that the kit models")
    finger = w / nf
    if finger < MIN_FINGER_WIDTH - 1e-9:
        raise DeviceError(f"{flavour}: finger width {finger:g} um is under the {MIN_FINGER_WIDTH} um minimum")
    if finger > spec.max_finger_width:
        raise DeviceError(f"{flavour}: finger width {finger:g} um is over the {spec.max_finger_width} um that the kit models")
    if nm(finger) != round(finger * 1000, 6) or nm(l) != round(l * 1000, 6):
        raise DeviceError(f"{flavour}: W/nf = {finger:g} um and L = {l:g} um must lie on the 5 nm grid")
    return Mos(flavour, w, l, nf)


class MosLayout:
    """Drawn transistor: gates on a poly bar at the top, sources to a met1 strap below,
    drains to a met2 strap across the middle."""

    def __init__(self, canvas, device, terminals, columns):
        self.canvas = canvas
        self.device = device
        self.terminals = terminals      # name -> (layer, box)
        self.columns = columns          # (x0 of each diff contact column, 'source' or 'drain')


def draw(device, name=None, layout=None, kit="sky130A"):
    device = check(device.flavour, device.w, device.l, device.nf, kit)
    spec = FLAVOURS[device.flavour]
    canvas = Canvas(name or f"{device.flavour}_w{nm(device.w)}_l{nm(device.l)}_nf{device.nf}", layout)

    contact = rule_nm("licon.1")
    contact_space = rule_nm("licon.2")
    to_gate = rule_nm("licon.11")
    enclosure = rule_nm("licon.5")
    enclosure_one_way = rule_nm("licon.5c")
    length = nm(device.l)
    finger = nm(device.finger_width)
    end = to_gate + contact + enclosure_one_way
    pitch = length + contact + 2 * to_gate

    gates = [end + index * pitch for index in range(device.nf)]
    columns = [enclosure_one_way] + [gate + length + to_gate for gate in gates]
    diff = kdb.Box(0, 0, columns[-1] + contact + enclosure_one_way, finger)
    canvas.box("diff", diff)

    # SOURCE AND DRAIN COLUMNS
    rows = cuts(contact, contact_space, 0, finger, enclosure)
    if not rows:
        raise DeviceError(f"{device.flavour}: finger width {device.finger_width} um holds no contact")
    li_enclosure = rule_nm("li.5")
    m1_enclosure = rule_nm("m1.5")
    via_enclosure = rule_nm("via1.5a")
    via = rule_nm("via.1a")
    column_metal = []
    for x in columns:
        for y in rows:
            canvas.rect("licon", x, y, x + contact, y + contact)
        canvas.rect("li", x, rows[0] - li_enclosure, x + contact, rows[-1] + contact + li_enclosure)
        span = kdb.Box(x, rows[0], x + contact, rows[-1] + contact)
        mcon_count = mcons(canvas, span)
        if not mcon_count:
            raise DeviceError(f"{device.flavour}: finger width {device.finger_width} um holds no mcon")
        centre = x + contact // 2
        half = via // 2 + via_enclosure
        column_metal.append(kdb.Box(centre - half, span.bottom - m1_enclosure - 10, centre + half, span.top + m1_enclosure + 10))

    # GATES
    poly_end = rule_nm("poly.8")
    head = finger + max(rule_nm("licon.14"), rule_nm("licon.9 + psdm.5a")) + 5
    poly_enclosure = rule_nm("licon.8a")
    bar = kdb.Box(gates[0], head - poly_enclosure, gates[-1] + length, head + contact + poly_enclosure)
    for gate in gates:
        canvas.rect("poly", gate, -poly_end, gate + length, bar.bottom)
    canvas.box("poly", bar)
    gate_contacts = []
    for gate in gates:
        x = gate + snap((length - contact) // 2, up=False)
        canvas.rect("licon", x, head, x + contact, head + contact)
        gate_contacts.append(x)
    npc_enclosure = 100
    canvas.rect("npc", gate_contacts[0] - npc_enclosure, head - npc_enclosure,
                gate_contacts[-1] + contact + npc_enclosure, head + contact + npc_enclosure)
    strap = kdb.Box(gate_contacts[0] - li_enclosure, head, gate_contacts[-1] + contact + li_enclosure,
                    head + 2 * contact + 10)
    canvas.box("li", strap)
    mcon_row = kdb.Box(strap.left, strap.top - contact, strap.right, strap.top)
    mcons(canvas, mcon_row, enclosure_x=rule_nm("m1.5"))
    gate_metal = kdb.Box(strap.left, mcon_row.bottom - rule_nm("m1.4"), strap.right, mcon_row.top + rule_nm("m1.4"))
    short = snap(round(rule("m1.6") * 1e6) // gate_metal.height() + 1 - gate_metal.width())
    if short > 0:
        gate_metal = grow(gate_metal, snap((short + 1) // 2), 0)
    canvas.box("met1", gate_metal)

    # SOURCE STRAP, MET1
    sources = [metal for index, metal in enumerate(column_metal) if index % 2 == 0]
    drains = [metal for index, metal in enumerate(column_metal) if index % 2 == 1]
    strap_top = min(metal.bottom for metal in column_metal) - 180
    source_strap = kdb.Box(sources[0].left, strap_top - 230, sources[-1].right, strap_top)
    canvas.box("met1", source_strap)
    for metal in sources:
        canvas.rect("met1", metal.left, source_strap.bottom, metal.right, metal.top)
    for metal in drains:
        canvas.box("met1", metal)

    # DRAIN STRAP, MET2
    middle = snap(finger // 2, up=False)
    drain_strap = kdb.Box(drains[0].left, middle - 150, drains[-1].right, middle + 150)
    canvas.box("met2", drain_strap)
    for metal in drains:
        centre = (metal.left + metal.right) // 2
        canvas.rect("via", centre - via // 2, middle - via // 2, centre + via // 2, middle + via // 2)

    # IMPLANTS AND WELLS
    canvas.box(spec.implant, grow(diff, rule_nm("n/psdm.5a")))
    canvas.box("lvtn", grow(diff, rule_nm("lvtn.4b")))
    if spec.well:
        well = grow(diff, rule_nm("difftap.8"))
        short = rule_nm("nwell.1") - well.height()
        if short > 0:
            well = grow(well, 0, snap((short + 1) // 2))
        canvas.box(spec.well, well)
    if spec.thick:
        poly_box = kdb.Box(gates[0], -poly_end, gates[-1] + length, bar.top)
        thick = grow(diff + poly_box, rule_nm("hvntm.3"))
        canvas.box("hvi", thick)
        canvas.box("hvntm", thick)
        channel = kdb.Box(gates[0], 0, gates[-1] + length, finger)
        canvas.box("areaid_lvnative", grow(channel, 100))

    terminals = {"g": ("met1", gate_metal), "s": ("met1", source_strap), "d": ("met2", drain_strap)}
    kinds = ["source" if index % 2 == 0 else "drain" for index in range(len(columns))]
    return MosLayout(canvas, device, terminals, list(zip(columns, kinds)))

