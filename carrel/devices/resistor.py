from dataclasses import dataclass

import klayout.db as kdb

from carrel.devices.draw import Canvas, cuts, grow, mcons, nm, rule_nm
from carrel.devices.mos import DeviceError
from carrel.tech import require_kit

BODY_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)     # the kit's res_xhigh_po models
HEAD = 2000                     # licon length in a resistor head, licon.1b/c
HEAD_END = 80                   # poly beyond the head licon, licon.8a
SHEET_OHMS = 2000.0
MIN_SEGMENT = 0.5               # shortest body the model's length terms are fitted for
SEGMENT_SPACE = 480             # poly.9 between resistor bodies


@dataclass(frozen=True)
class XhighPo:
    w: float                    # body width, um
    l: float                    # total body length, um, all segments together
    segments: int = 1

    @property
    def model(self):
        return f"sky130_fd_pr__res_xhigh_po_{self.w:.2f}".replace(".", "p")

    @property
    def segment_length(self):
        return self.l / self.segments

    def spice(self, name, first, second, body):
        return f"X{name} {first} {second} {body} {self.model} l={self.l:g}"


def check(w, l, segments=1, kit="sky130A"):
    require_kit(kit)
    if not any(abs(w - legal) < 1e-9 for legal in BODY_WIDTHS):
        raise DeviceError(f"res_xhigh_po: body width {w} um is not one of the kit's "
                          + ", ".join(f"{legal}" for legal in BODY_WIDTHS) + " um")
    if not isinstance(segments, int) or segments < 1:
        raise DeviceError(f"res_xhigh_po: segments must be a whole number of 1 or more, not {segments!r}")
    segment = l / segments
    if segment < MIN_SEGMENT - 1e-9:
        raise DeviceError(f"res_xhigh_po: segment length {segment:g} um is under {MIN_SEGMENT} um")
    if abs(segment * 1000 - nm(segment)) > 1e-6:
        raise DeviceError(f"res_xhigh_po: segment length {segment:g} um must lie on the 5 nm grid")
    return XhighPo(w, l, segments)


class ResistorLayout:
    def __init__(self, canvas, device, terminals, heads):
        self.canvas = canvas
        self.device = device
        self.terminals = terminals      # 'r0', 'r1' -> (layer, met1 box)
        self.heads = heads              # met1 box of every head, segment by segment, bottom then top


def draw(device, name=None, layout=None, kit="sky130A", space=SEGMENT_SPACE):
    device = check(device.w, device.l, device.segments, kit)
    canvas = Canvas(name or f"res_xhigh_po_w{nm(device.w)}_l{nm(device.l)}_s{device.segments}", layout)
    width = nm(device.w)
    body = nm(device.segment_length)
    contact = rule_nm("licon.1b/c")
    contact_space = rule_nm("licon.2")
    poly_side = rule_nm("licon.8a")
    top_head = HEAD_END + HEAD + body
    total = top_head + HEAD + HEAD_END

    heads = []
    for index in range(device.segments):
        left = index * (width + space)
        canvas.rect("poly", left, 0, left + width, total)
        canvas.rect("poly_res", left, HEAD_END + HEAD, left + width, top_head)
        segment_heads = []
        for bottom in (HEAD_END, top_head):
            xs = cuts(contact, contact_space, left, left + width, poly_side)
            if not xs:
                raise DeviceError(f"res_xhigh_po: body width {device.w} um holds no head contact")
            for x in xs:
                canvas.rect("licon", x, bottom, x + contact, bottom + HEAD)
            li = kdb.Box(left, bottom - HEAD_END, left + width, bottom + HEAD + HEAD_END)
            canvas.box("li", li)
            mcons(canvas, li)
            segment_heads.append(li)
        heads.append(segment_heads)

    # IMPLANTS
    array = kdb.Box(0, 0, device.segments * width + (device.segments - 1) * space, total)
    urpm = grow(array, rule_nm("rpm.3"))
    short = rule_nm("urpm.1a") - urpm.width()
    if short > 0:
        urpm = grow(urpm, (short + 9) // 10 * 5, 0)
    canvas.box("urpm", urpm)
    canvas.box("psdm", grow(array, rule_nm("rpm.4")))
    canvas.box("npc", grow(array, rule_nm("rpm.5")))

    # HEAD METAL
    metal_heads = []
    shapes = kdb.Region(canvas.cell.shapes(canvas.layer("mcon")))
    for segment_heads in heads:
        pair = []
        for li in segment_heads:
            inside = shapes.interacting(kdb.Region(li)).bbox()
            metal = kdb.Box(inside.left - rule_nm("m1.4"), inside.bottom - rule_nm("m1.5"),
                            inside.right + rule_nm("m1.4"), inside.top + rule_nm("m1.5"))
            canvas.box("met1", metal)
            pair.append(metal)
        metal_heads.append(pair)

    # SERIES LINKS
    for index in range(device.segments - 1):
        end = 1 if index % 2 == 0 else 0
        for layer, boxes in (("li", heads), ("met1", metal_heads)):
            first, second = boxes[index][end], boxes[index + 1][end]
            canvas.rect(layer, first.left, first.bottom, second.right, first.top)

    last_end = 1 if device.segments % 2 == 1 else 0
    terminals = {"r0": ("met1", metal_heads[0][0]), "r1": ("met1", metal_heads[-1][last_end])}
    return ResistorLayout(canvas, device, terminals, [head for pair in metal_heads for head in pair])
