import klayout.db as kdb

from carrel.devices import tap
from carrel.devices.draw import Canvas, snap
from carrel.primitives.placement import BLOCK_GAP, RING_CLEARANCE, Block, channel, place_in_row


def fbcell(devices, rows, name="fbcell"):
    top = Canvas(name)
    cache = {}

    # INPUT AND CASCODE, IN A SUBSTRATE RING
    # Each device is split over two columns with a tap strip between them, so that no
    # diffusion lies more than 15 um from a tap (LU.2, LU.3).
    stack = Block(top, cache, "stack")
    columns = rows["columns"]
    stack_nets = [({"g": "in", "s": "vss", "d": "mid"}, "input"), ({"g": "vbc", "s": "mid", "d": "drain"}, "cascode")]
    x = 0
    for column, side in zip(range(columns), ("left", "right")):
        y = 0
        for nets, part in stack_nets:
            y = stack.mos_rows(devices[part], rows[part], nets, x, y, side=side, share=columns)
        x = snap(stack.extent.right + 2 * RING_CLEARANCE + tap.WIDTH)
    middle = snap((stack.extent.left + stack.extent.right) // 2)
    stack.tie("vss", stack.ring("p", dividers=[middle]))
    stack.spines(["vss", "mid", "in", "vbc", "drain"], side="left")
    stack.spines(["vss", "mid", "in", "vbc", "drain"], side="right")

    # LOAD, IN AN N-WELL RING
    load = Block(top, cache, "load")
    x = 0
    load_nets = {"g": "vbp", "s": "vdd", "d": "drain"}
    for column, side in zip(range(columns), ("left", "right")):
        load.mos_rows(devices["load"], rows["load"], load_nets, x, 0, side=side, share=columns)
        x = snap(load.extent.right + 2 * RING_CLEARANCE + tap.WIDTH)
    wells = kdb.Region(load.top.cell.begin_shapes_rec(load.top.layer("nwell"))).bbox()
    load.top.box("nwell", wells)
    middle = snap((load.extent.left + load.extent.right) // 2)
    load.tie("vdd", load.ring("n", dividers=[middle]))
    load.spines(["vdd", "drain", "vbp"], side="left")
    load.spines(["vdd", "drain", "vbp"], side="right")

    # FOLLOWER AND SINKS, IN A SUBSTRATE RING
    small = Block(top, cache, "follower")
    x = 0
    y = small.mos_rows(devices["follower_sink"], rows["follower_sink"], {"g": "vbn", "s": "vss", "d": "out"}, x, 0)
    y = small.mos_rows(devices["shift_sink"], 1, {"g": "vbs", "s": "vss", "d": "gate"}, x, y)
    small.mos_rows(devices["follower"], 1, {"g": "gate", "s": "out", "d": "vdd"}, x, y + 1000)
    small.tie("vss", small.ring("p", metal_side="left"))
    small.spines(["vss", "out", "gate", "vdd", "vbn", "vbs"])

    # RESISTORS AND BYPASS
    passives = Block(top, cache, "passives")
    shift = passives.resistor(devices["shift"], {"r0": "drain", "r1": "gate"}, 0, 0)
    feedback = passives.resistor(devices["feedback"], {"r0": "out", "r1": "in"}, shift.right + BLOCK_GAP, 0)
    bypass = passives.capacitor(devices["bypass"], {"c0": "gate", "c1": "drain"}, feedback.right + BLOCK_GAP, 0)
    if "miller" in devices:
        passives.capacitor(devices["miller"], {"c0": "drain", "c1": "in"}, bypass.right + BLOCK_GAP, 0)

    pins = ["in", "out", "vdd", "vss", "vbp", "vbn", "vbc", "vbs"]
    place_in_row(top, [stack, load, small, passives])
    order = ["mid", "vss", "in", "vbc", "drain", "vdd", "vbp", "out", "gate", "vbn", "vbs"]
    channel(top, [stack, load, small, passives], order, pins)
    return top
