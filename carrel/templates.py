"""laygo2 templates over the klayout.db base cells, and the export of a laygo2 design to a
klayout.db cell with the project's layer map.

laygo2's own GDS export (laygo2.interface.gds) needs gdspy and writes every instance without
its transform, so a mirrored unit would land unmirrored. We export through klayout.db instead;
tests/test_templates.py shows the fault."""
import klayout.db as kdb
import laygo2.object.physical as physical
import numpy as np
from laygo2.object.database import Design
from laygo2.object.template import NativeInstanceTemplate

from carrel.devices import row
from carrel.devices.draw import Canvas
from carrel.tech import require_kit
from carrel.tech.grids import CUTS, LIBRARY, METALS, pads, via_name


class TemplateError(ValueError):
    pass


# laygo2 transform: klayout rotation in quarter turns, and the mirror about the x axis applied first
TRANSFORMS = {"R0": (0, False), "R180": (2, False), "MX": (0, True), "MY": (2, True)}


class Library:
    """The templates of one export: each knows the klayout.db drawing of its cell."""

    def __init__(self, kit="sky130A"):
        require_kit(kit)
        self.drawers = {}
        self.templates = {}
        for lower, upper in CUTS:
            for vertical in (lower, upper):
                name = via_name(lower, upper, vertical)
                self.drawers[name] = lambda layout, key=(lower, upper, vertical): _via(layout, *key)

    def native(self, name, drawer, bbox, pins):
        """A template of a drawn cell, its pins given as {name: (layer, kdb.Box)}."""
        if name in self.templates:
            return self.templates[name]
        laygo_pins = {pin: physical.Pin(xy=[[box.left, box.bottom], [box.right, box.top]], layer=[layer, "pin"],
                                        netname=pin)
                      for pin, (layer, box) in pins.items()}
        template = NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=bbox, pins=laygo_pins)
        self.drawers[name] = drawer
        self.templates[name] = template
        return template

    def mos(self, plan):
        """Unit, dummy and both ends of one row plan."""
        found = {}
        for kind in ("unit", "dummy"):
            canvas, pins = row.unit(plan, dummy=kind == "dummy")
            bbox = [[0, 0], [plan.width, plan.height]]
            layered = {name: ("met1", box) for name, box in pins.items()}
            found[kind] = self.native(canvas.name, lambda layout, dummy=kind == "dummy": row.unit(plan, dummy, layout)[0],
                                      bbox, layered)
        for side in ("left", "right"):
            canvas, _ = row.end(plan, side)
            found[side] = self.native(canvas.name, lambda layout, side=side: row.end(plan, side, layout)[0],
                                      [[0, 0], [plan.column, plan.height]], {})
        return found

    def export(self, design, layout=None):
        """Draw a laygo2 design as a klayout.db cell of the same name."""
        if not isinstance(design, Design):
            raise TemplateError(f"export takes a laygo2 Design, not a {type(design).__name__}")
        top = Canvas(design.name, layout)
        cells = {}
        for name, item in design.items():
            if isinstance(item, physical.Pin):
                layer, purpose = item.layer
                if purpose != "pin" or layer not in METALS:
                    raise TemplateError(f"{design.name}: pin {name} on {item.layer}, not on a metal's pin layer")
                top.pin(layer, item.netname, _box(item.xy))
            elif isinstance(item, physical.Rect):
                layer, purpose = item.layer
                if purpose != "drawing":
                    raise TemplateError(f"{design.name}: rect {name} on {item.layer}, not a drawing layer")
                xy = _box(item.xy)
                top.rect(layer, xy.left - int(item.hextension), xy.bottom - int(item.vextension),
                         xy.right + int(item.hextension), xy.top + int(item.vextension))
            elif isinstance(item, physical.Instance):
                if item.cellname not in self.drawers:
                    raise TemplateError(f"{design.name}: no drawing for cell {item.cellname}")
                if item.cellname not in cells:
                    cells[item.cellname] = self.drawers[item.cellname](top.layout)
                if item.transform not in TRANSFORMS:
                    raise TemplateError(f"{design.name}: transform {item.transform} of {name} is not drawn")
                cell = cells[item.cellname]
                for x, y in _positions(item):
                    top.cell.insert(kdb.CellInstArray(cell.cell.cell_index(),
                                                      kdb.Trans(*TRANSFORMS[item.transform], int(x), int(y))))
            else:
                raise TemplateError(f"{design.name}: export draws no {type(item).__name__} ({name})")
        return top


def _box(xy):
    xy = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))


def _positions(instance):
    origin = np.asarray(instance.xy)
    if instance.shape is None:
        return [origin]
    columns, rows = (int(value) for value in instance.shape)
    pitch = np.asarray(instance.pitch)
    return [origin + np.array([column * pitch[0], row_index * pitch[1]])
            for column in range(columns) for row_index in range(rows)]


def _via(layout, lower, upper, vertical):
    canvas = Canvas(via_name(lower, upper, vertical), layout)
    cut = CUTS[(lower, upper)]
    half = cut.size // 2
    canvas.rect(cut.layer, -half, -half, half, half)
    for metal, (x, y) in pads(lower, upper, vertical).items():
        canvas.rect(metal, -x, -y, x, y)
    return canvas
