import functools
from dataclasses import dataclass

import klayout.db as kdb

from carrel.devices import capacitor, mos, resistor

NM2 = 1e6                       # nm2 in one um2
ACTIVE = {mos.Mos: "diff", resistor.XhighPo: "poly_res", capacitor.MimM3: "capm"}


class AreaError(ValueError):
    pass


@dataclass(frozen=True)
class Area:
    box: float                  # um2, bounding box of the drawn device
    active: float               # um2, diffusion, resistor body or capm plate
    rows: int = 1


@dataclass(frozen=True)
class Total:
    box: float
    active: float
    count: int


# ONE DEVICE

@functools.lru_cache(maxsize=None)
def _drawn(device):
    if isinstance(device, mos.Mos):
        drawn = mos.draw(device)
    elif isinstance(device, resistor.XhighPo):
        drawn = resistor.draw(device)
    elif isinstance(device, capacitor.MimM3):
        drawn = capacitor.draw(device)
    else:
        raise AreaError(f"no generator draws a {type(device).__name__}")
    canvas = drawn.canvas
    active = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(ACTIVE[type(device)]))).merged().area()
    if not active:
        raise AreaError(f"{canvas.name}: no {ACTIVE[type(device)]} shape was drawn")
    return canvas.bbox().area() / NM2, active / NM2


def device_area(device, rows=1):
    """Box and active area of one device drawn on its own. A MOS can be drawn as rows, each
    holding nf / rows fingers, as a layout stacks the wide ones."""
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise AreaError(f"rows must be a whole number of 1 or more, not {rows!r}")
    if rows > 1:
        if not isinstance(device, mos.Mos):
            raise AreaError(f"only a MOS is drawn in rows, not a {type(device).__name__}")
        if device.nf % rows:
            raise AreaError(f"{device.flavour}: {device.nf} fingers do not split into {rows} rows")
        device = mos.check(device.flavour, device.w / rows, device.l, device.nf // rows)
    box, active = _drawn(device)
    return Area(box * rows, active * rows, rows)


def describe(device, rows=1):
    if isinstance(device, mos.Mos):
        text = f"{device.flavour} W = {device.w:g} L = {device.l:g} nf = {device.nf}"
        return text + (f", {rows} rows" if rows > 1 else "")
    if isinstance(device, resistor.XhighPo):
        text = f"xhigh_po W = {device.w:g} L = {device.l:g}"
        return text + (f", {device.segments} segments" if device.segments > 1 else "")
    return f"mim_m3 {device.w:g} x {device.l:g}"


# TOTALS

def total(areas):
    records = list(areas.values())
    return Total(sum(record.box for record in records), sum(record.active for record in records), len(records))


def largest(areas):
    if not areas:
        raise AreaError("no devices to compare")
    return max(areas, key=lambda key: areas[key].box)


# PLACED CELLS

def placed_area(canvas):
    """Sum of the boxes of every leaf cell placed under canvas, in um2."""
    area = 0
    iterator = kdb.RecursiveInstanceIterator(canvas.layout, canvas.cell)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.child_cells() == 0:
            area += cell.bbox().area()
        iterator.next()
    return area / NM2
