import klayout.db as kdb

from carrel.tech import LABEL_OF, LAYERS, PIN_OF, rule_nm

DBU = 0.001


def nm(um):
    value = int(round(um * 1000))
    if value % 5:
        value = 5 * round(value / 5)
    return value


def snap(value, up=True):
    """Round a length in nm onto the 5 nm grid."""
    rest = value % 5
    if not rest:
        return value
    return value + (5 - rest) if up else value - rest


class Canvas:
    """One cell of a layout, drawn in nm."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = DBU
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.pins = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x0, y0, x1, y1):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        for value in (box.left, box.bottom, box.right, box.top):
            if value % 5:
                raise ValueError(f"{self.name}: {layer} edge {value} nm is off the 5 nm grid")
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(LABEL_OF[metal])).insert(kdb.Text(text, kdb.Trans(x, y)))

    def pin(self, metal, text, box):
        """A port: its metal, a pin shape over it and a label at its centre."""
        self.box(metal, box)
        self.cell.shapes(self.layer(PIN_OF[metal])).insert(box)
        centre = box.center()
        self.label(metal, text, centre.x, centre.y)
        self.pins.setdefault(text, []).append((metal, box))

    def place(self, canvas, x=0, y=0, mirror_x=False, rotation=0):
        trans = kdb.Trans(rotation, mirror_x, x, y)
        return self.cell.insert(kdb.CellInstArray(canvas.cell.cell_index(), trans))

    def bbox(self):
        return self.cell.bbox()

    def shapes_bbox(self, layer):
        region = kdb.Region(self.cell.begin_shapes_rec(self.layer(layer)))
        return region.bbox()

    def write(self, path):
        self.layout.write(str(path))


def cuts(size, space, start, stop, enclosure=0):
    """Origins of as many cuts as fit between start and stop, centred."""
    room = stop - start - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + enclosure + (room - used) // 2, up=False)
    return [first + index * (size + space) for index in range(count)]


def cut_array(canvas, layer, size, space, box, enclosure_x=0, enclosure_y=0):
    """Fill a box with square cuts and return how many were drawn."""
    xs = cuts(size, space, box.left, box.right, enclosure_x)
    ys = cuts(size, space, box.bottom, box.top, enclosure_y)
    for x in xs:
        for y in ys:
            canvas.rect(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def licons(canvas, box, enclosure_x=0, enclosure_y=0):
    size, space = rule_nm("licon.1"), rule_nm("licon.2")
    return cut_array(canvas, "licon", size, space, box, enclosure_x, enclosure_y)


def mcons(canvas, box, enclosure_x=0, enclosure_y=0):
    size, space = rule_nm("ct.1"), rule_nm("ct.2")
    return cut_array(canvas, "mcon", size, space, box, enclosure_x, enclosure_y)


def vias(canvas, box, enclosure_x=0, enclosure_y=0):
    size, space = rule_nm("via.1a"), rule_nm("via.2")
    return cut_array(canvas, "via", size, space, box, enclosure_x, enclosure_y)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return kdb.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)
