import math

import klayout.db as kdb

from carrel.devices.draw import rule_nm, snap
from carrel.tech import rule
from carrel.tech.grids import CUTS, METALS

WIDTH = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
SPACE = {"li": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
AREA = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4"}


def width(layer):
    return rule_nm(WIDTH[layer])


def space(layer):
    return rule_nm(SPACE[layer])


def wire(canvas, layer, x0, y0, x1, y1, thickness=None):
    """A straight wire between two points, thickness wide, ends extended by half of it."""
    thickness = thickness or width(layer)
    half = snap(thickness // 2)
    if y0 == y1:
        return canvas.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if x0 == x1:
        return canvas.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError(f"wire on {layer} from ({x0}, {y0}) to ({x1}, {y1}) is neither horizontal nor vertical")


def _pad(layer, inner):
    """Square pad side that holds inner and the layer's minimum area."""
    side = max(inner, width(layer))
    least = math.ceil(math.sqrt(rule(AREA[layer]) * 1e6))
    return snap(max(side, least))


def via_stack(canvas, x, y, bottom, top, columns=1, rows=1):
    """Cuts and landing pads from metal bottom up to metal top, centred on (x, y); returns the pads."""
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"a via stack runs upwards, not from {bottom} to {top}")
    pads = {}
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        cut = CUTS[(lower, upper)]
        size, gap = cut.size, cut.space
        array_x = columns * size + (columns - 1) * gap
        array_y = rows * size + (rows - 1) * gap
        left, bottom_edge = snap(x - array_x // 2, up=False), snap(y - array_y // 2, up=False)
        for column in range(columns):
            for row in range(rows):
                cx = left + column * (size + gap)
                cy = bottom_edge + row * (size + gap)
                canvas.rect(cut.layer, cx, cy, cx + size, cy + size)
        # Each pad takes the enclosure of the cut's long sides all round.
        for metal, enclosure in ((lower, cut.lower[1]), (upper, cut.upper[1])):
            if metal == "li":
                enclosure = rule_nm("li.5")
            side_x = _pad(metal, array_x + 2 * enclosure)
            side_y = _pad(metal, array_y + 2 * enclosure)
            box = kdb.Box(left + array_x // 2 - side_x // 2, bottom_edge + array_y // 2 - side_y // 2,
                          left + array_x // 2 - side_x // 2 + side_x, bottom_edge + array_y // 2 - side_y // 2 + side_y)
            box = kdb.Box(snap(box.left, up=False), snap(box.bottom, up=False), snap(box.right), snap(box.top))
            canvas.box(metal, box)
            pads[metal] = pads[metal] + box if metal in pads else box
    return pads
