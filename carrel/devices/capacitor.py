from dataclasses import dataclass

import klayout.db as kdb

from carrel.devices.draw import Canvas, cut_array, cuts, grow, nm, rule_nm
from carrel.devices.mos import DeviceError
from carrel.tech import require_kit, rule

MODEL = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class MimM3:
    w: float                    # capm width, um
    l: float                    # capm length, um

    @property
    def model(self):
        return MODEL

    def spice(self, name, top, bottom):
        return f"X{name} {top} {bottom} {self.model} w={self.w:g} l={self.l:g}"


def check(w, l, kit="sky130A"):
    require_kit(kit)
    least, most = rule("capm.1"), rule("capm.6")
    for side, value in (("w", w), ("l", l)):
        if value < least - 1e-9:
            raise DeviceError(f"cap_mim_m3_1: {side} = {value:g} um is under the {least:g} um minimum (capm.1)")
        if value > most + 1e-9:
            raise DeviceError(f"cap_mim_m3_1: {side} = {value:g} um is over the {most:g} um maximum (capm.6)")
        if abs(value * 1000 - nm(value)) > 1e-6:
            raise DeviceError(f"cap_mim_m3_1: {side} = {value:g} um must lie on the 5 nm grid")
    return MimM3(w, l)


class MimLayout:
    """Drawn MIM capacitor: top plate on met4 over the capm, bottom plate on met3 brought up
    to a met4 strip on the left of the plate."""

    def __init__(self, canvas, device, terminals, plate, keepout):
        self.canvas = canvas
        self.device = device
        self.terminals = terminals      # 'c0' top plate, 'c1' bottom plate -> (layer, met4 box)
        self.plate = plate              # capm box
        self.keepout = keepout          # no unrelated met3 inside this box


def draw(device, name=None, layout=None, kit="sky130A"):
    device = check(device.w, device.l, kit)
    canvas = Canvas(name or f"cap_mim_m3_1_w{nm(device.w)}_l{nm(device.l)}", layout)
    via, via_space = rule_nm("via3.1a"), rule_nm("via3.2")
    met4_enclosure = rule_nm("m4.3")

    # TOP PLATE
    plate = canvas.rect("capm", 0, 0, nm(device.w), nm(device.l))
    cut_array(canvas, "via3", via, via_space, plate, rule_nm("capm.4"), rule_nm("capm.4"))
    top_cuts = kdb.Region(canvas.cell.shapes(canvas.layer("via3"))).bbox()
    top_metal = canvas.box("met4", grow(top_cuts, met4_enclosure))

    # BOTTOM PLATE
    bottom_plate = grow(plate, rule_nm("capm.3"))
    column_right = min(top_metal.left - rule_nm("m4.5ab") - met4_enclosure, plate.left - rule_nm("capm.5"))
    strip_right = column_right + met4_enclosure
    column_left = column_right - via
    met3_side = rule_nm("via3.5")
    canvas.rect("met3", column_left - met3_side, bottom_plate.bottom, bottom_plate.right, bottom_plate.top)
    rows = cuts(via, via_space, bottom_plate.bottom, bottom_plate.top, met3_side)
    for y in rows:
        canvas.rect("via3", column_left, y, column_right, y + via)
    bottom_metal = canvas.rect("met4", column_left - met4_enclosure, rows[0] - met4_enclosure,
                               strip_right, rows[-1] + via + met4_enclosure)

    keepout = grow(plate, max(rule_nm("capm.11"), rule_nm("capm.3") + rule_nm("capm.2b")))
    terminals = {"c0": ("met4", top_metal), "c1": ("met4", bottom_metal)}
    return MimLayout(canvas, device, terminals, plate, keepout)


def mim_cell(name="dev_mim"):
    device = check(5.0, 5.0)
    top = Canvas(name)
    drawn = draw(device, layout=top.layout)
    top.place(drawn.canvas)
    for terminal, (layer, box) in drawn.terminals.items():
        top.pin(layer, terminal, box)
    schematic = "\n".join([f".subckt {name} c0 c1", device.spice("C1", "c0", "c1"), f".ends {name}", ""])
    return top, schematic
