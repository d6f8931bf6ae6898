import klayout.db as kdb

from carrel.devices import capacitor, mos, resistor, tap
from carrel.devices.draw import Canvas, grow, rule_nm

GAP = 700                       # between a device's implant and the tap strip of its body


def _subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])


def _strip_under(top, kind, above, margin=GAP):
    """A tap strip under the box above, as wide as it."""
    box = kdb.Box(above.left, above.bottom - margin - tap.WIDTH, above.right, above.bottom - margin)
    return tap.strip(top, kind, box)


def mos_cell(name, device, body_kind):
    top = Canvas(name)
    drawn = mos.draw(device, layout=top.layout)
    top.place(drawn.canvas)
    bounds = drawn.canvas.bbox()
    metal = _strip_under(top, body_kind, bounds)
    if body_kind == "n":
        wells = kdb.Region(top.cell.begin_shapes_rec(top.layer("nwell")))
        top.box("nwell", wells.bbox())
    for terminal, (layer, box) in drawn.terminals.items():
        top.pin(layer, terminal, box)
    top.pin("met1", "b", metal)
    schematic = _subckt(name, ["d", "g", "s", "b"], [device.spice("M1", "d", "g", "s", "b")])
    return top, schematic


def resistor_cell(name, device):
    top = Canvas(name)
    drawn = resistor.draw(device, layout=top.layout)
    top.place(drawn.canvas)
    bounds = drawn.canvas.bbox()
    box = kdb.Box(bounds.left - GAP - tap.WIDTH, bounds.bottom, bounds.left - GAP, bounds.top)
    metal = tap.strip(top, "p", box)
    for terminal, (layer, box) in drawn.terminals.items():
        top.pin(layer, terminal, box)
    top.pin("met1", "sub", metal)
    schematic = _subckt(name, ["r0", "r1", "sub"], [device.spice("R1", "r0", "r1", "sub")])
    return top, schematic


def ring_cell(name, device, kind, port):
    """A small transistor inside a closed tap ring that ties its body."""
    top = Canvas(name)
    drawn = mos.draw(device, layout=top.layout)
    top.place(drawn.canvas)
    inner = grow(drawn.canvas.bbox(), GAP)
    outer, metal = tap.ring(top, kind, inner)
    if kind == "n":
        top.box("nwell", grow(outer, rule_nm("difftap.10")))
    for terminal, (layer, box) in drawn.terminals.items():
        top.pin(layer, terminal, box)
    top.pin("met1", port, metal["bottom"])
    schematic = _subckt(name, ["d", "g", "s", port], [device.spice("M1", "d", "g", "s", port)])
    return top, schematic


def device_cells():
    """Every base device's test cell, with its schematic."""
    return {
        "dev_nfet_lvt": mos_cell("dev_nfet_lvt", mos.check("nfet_01v8_lvt", 4.0, 0.35, 2), "p"),
        "dev_pfet_lvt": mos_cell("dev_pfet_lvt", mos.check("pfet_01v8_lvt", 4.0, 0.35, 2), "n"),
        "dev_nfet_native": mos_cell("dev_nfet_native", mos.check("nfet_03v3_nvt", 2.0, 0.5, 1), "p"),
        "dev_res_xhigh": resistor_cell("dev_res_xhigh", resistor.check(0.69, 4.0, 2)),
        "dev_ptap": ring_cell("dev_ptap", mos.check("nfet_01v8_lvt", 0.42, 0.35, 1), "p", "vss"),
        "dev_mim": capacitor.mim_cell("dev_mim"),
        "dev_ntap": ring_cell("dev_ntap", mos.check("pfet_01v8_lvt", 0.42, 0.35, 1), "n", "vdd"),
    }

