import klayout.db as kdb

from carrel.devices import capacitor, mos, resistor, tap
from carrel.devices.draw import Canvas, grow, snap
from carrel.devices.route import via_stack

SPINE = 600                     # met4 spine width
SPINE_PITCH = 1100
TRACK = 600                     # met3 channel track width
TRACK_PITCH = 1300
ROW_GAP = 400
RING_CLEARANCE = 700
BLOCK_GAP = 2000


class Block:
    """Devices placed together; every terminal is brought to a vertical met4 spine of its net."""

    def __init__(self, top, cache, name):
        self.top = Canvas(f"{top.name}_{name}", top.layout)
        self.cache = cache
        self.straps = []        # (net, layer, box, side), each run out to a spine on its side
        self.posts = []         # (net, met4 box), spines that stand where they are
        self.extent = kdb.Box()

    def _drawn(self, key, make):
        if key not in self.cache:
            self.cache[key] = make()
        return self.cache[key]

    def mos_rows(self, device, rows, nets, x, y, side="right", share=1):
        """Stack rows of one transistor upward from y, each holding 1/share of it; nets maps
        g, s, d to net names."""
        pieces = rows * share
        if device.nf % pieces:
            raise ValueError(f"{device.flavour}: {device.nf} fingers do not split into {pieces} rows")
        row = mos.check(device.flavour, device.w / pieces, device.l, device.nf // pieces)
        drawn = self._drawn(("mos", row), lambda: mos.draw(row, layout=self.top.layout))
        bounds = drawn.canvas.bbox()
        for index in range(rows):
            dy = y - bounds.bottom
            self.top.place(drawn.canvas, x, dy)
            for terminal, (layer, box) in drawn.terminals.items():
                self.straps.append((nets[terminal], layer, box.moved(x, dy), side))
            self.extent += bounds.moved(x, dy)
            y = dy + bounds.top + ROW_GAP
        return y

    def _place(self, drawn, x, y, nets):
        """Place a drawn passive with its corner at (x, y) and post every terminal on met4."""
        bounds = drawn.canvas.bbox()
        dx, dy = x - bounds.left, y - bounds.bottom
        self.top.place(drawn.canvas, dx, dy)
        self.extent += bounds.moved(dx, dy)
        for terminal, (layer, box) in drawn.terminals.items():
            box = box.moved(dx, dy)
            if layer != "met4":
                centre = box.center()
                box = via_stack(self.top, centre.x, centre.y, layer, "met4")["met4"]
            self.posts.append((nets[terminal], box))
        return bounds.moved(dx, dy)

    def resistor(self, device, nets, x, y):
        drawn = self._drawn(("res", device), lambda: resistor.draw(device, layout=self.top.layout))
        return self._place(drawn, x, y, nets)

    def capacitor(self, device, nets, x, y):
        drawn = self._drawn(("cap", device), lambda: capacitor.draw(device, layout=self.top.layout))
        return self._place(drawn, x, y, nets)

    def ring(self, kind, metal_side="top", dividers=()):
        """A tap ring round everything placed so far, metal only on one side, with vertical
        tap strips at the x positions in dividers."""
        inner = grow(self.extent, RING_CLEARANCE)
        outer, metal = tap.ring(self.top, kind, inner, metal_sides=(metal_side,))
        for x in dividers:
            x = snap(x - tap.WIDTH // 2, up=False)
            full = kdb.Box(x, inner.bottom, x + tap.WIDTH, inner.top)
            self.top.box("tap", full)
            self.top.box(tap.KINDS[kind], grow(full, 125))
            tap.strip(self.top, kind, kdb.Box(x, inner.bottom + 500, x + tap.WIDTH, inner.top - 500))
        if kind == "n":
            self.top.box("nwell", grow(outer, 180))
        self.extent += outer
        return metal[metal_side]

    def tie(self, net, metal, count=3):
        """Via stacks from a ring side up to met4 posts of its net."""
        horizontal = metal.width() >= metal.height()
        for index in range(count):
            if horizontal:
                x, y = snap(metal.left + (index + 1) * metal.width() // (count + 1), up=False), metal.center().y
            else:
                x, y = metal.center().x, snap(metal.bottom + (index + 1) * metal.height() // (count + 1), up=False)
            pads = via_stack(self.top, x, y, "met1", "met4")
            self.posts.append((net, pads["met4"]))

    def spines(self, order, side="right"):
        """One met4 spine a net beside the block, nearest first; straps run out to them."""
        step = SPINE_PITCH if side == "right" else -SPINE_PITCH
        x = snap(self.extent.right + SPINE_PITCH) if side == "right" else snap(self.extent.left - SPINE_PITCH)
        start = x
        for net in order:
            mine = [(layer, box) for name, layer, box, where in self.straps if name == net and where == side]
            if not mine:
                raise ValueError(f"no strap of net {net} on the {side} of this block")
            tops = []
            for layer, box in mine:
                if side == "right":
                    self.top.rect(layer, box.left, box.bottom, x + 200, box.top)
                else:
                    self.top.rect(layer, x - 200, box.bottom, box.right, box.top)
                pads = via_stack(self.top, x, box.center().y, layer, "met4")
                tops.append(pads["met4"])
            low = min(box.bottom for box in tops)
            high = max(box.top for box in tops)
            self.posts.append((net, kdb.Box(x - SPINE // 2, low, x + SPINE // 2, high)))
            self.top.rect("met4", x - SPINE // 2, low, x + SPINE // 2, high)
            x += step
        last = x - step
        self.extent += kdb.Box(min(start, last) - SPINE, self.extent.bottom, max(start, last) + SPINE, self.extent.top)


def place_in_row(top, blocks, gap=BLOCK_GAP):
    """Place the blocks left to right, gap apart, and move their posts with them."""
    x = 0
    for block in blocks:
        dx = x - block.extent.left
        top.place(block.top, dx, 0)
        block.extent = block.extent.moved(dx, 0)
        block.posts = [(net, box.moved(dx, 0)) for net, box in block.posts]
        x = block.extent.right + gap


def channel(top, blocks, order, pins, local=()):
    """Horizontal met3 tracks above every block, one a net, with met4 posts run up to them.
    Nets in local are joined by their spine alone and get no track."""
    extent = kdb.Box()
    for block in blocks:
        extent += block.extent
    base = snap(extent.top + TRACK_PITCH)
    posts = [post for block in blocks for post in block.posts]
    tracks = {}
    for index, net in enumerate(order):
        y = base + index * TRACK_PITCH
        mine = [box for name, box in posts if name == net]
        if not mine:
            raise ValueError(f"net {net} has no post to reach its track")
        left = min(box.left for box in mine)
        right = max(box.right for box in mine)
        if net in pins:
            left = min(left, extent.left)
        track = kdb.Box(left, y - TRACK // 2, right, y + TRACK // 2)
        top.box("met3", track)
        tracks[net] = track
        for box in mine:
            centre = snap(box.center().x, up=False)
            half = min(box.width(), SPINE) // 2
            top.rect("met4", centre - half, box.top - half, centre + half, y + TRACK // 2)
            via_stack(top, centre, y, "met3", "met4")
        if net in pins:
            pin = kdb.Box(track.left, track.bottom, track.left + 2 * TRACK, track.top)
            top.pin("met3", net, pin)
    unused = set(name for name, _ in posts) - set(order) - set(local)
    if unused:
        raise ValueError(f"nets with posts but no track: {sorted(unused)}")
    return tracks
