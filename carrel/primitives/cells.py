from carrel.primitives.array import Group, mos_array
from carrel.primitives.decap import decap_cells
from carrel.primitives.diffpair import diffpair
from carrel.primitives.guard_ring import guard_ring_cells
from carrel.primitives.mirror import mirror
from carrel.primitives.res_array import res_array


def primitives():
    """The test cell of every primitive at a typical size, by cell name."""
    array_groups = {"A": Group("ma", "da", "ga", "vdd"), "B": Group("mb", "db", "gb", "vdd")}
    made = [
        mirror("prim_mirror", "nfet_01v8_lvt", 4000, 1000, ratio=1, reference_units=2),
        mirror("prim_mirror_1to4", "nfet_01v8_lvt", 4000, 1000, ratio=4, reference_units=1),
        diffpair("prim_diffpair", "nfet_01v8_lvt", 2000, 500, units=4),
        mos_array("prim_mos_array", "pfet_01v8_lvt", 2000, 500, array_groups, ["ABBAABBA", "BAABBAAB"], "vdd",
                  ports=["da", "db", "ga", "gb", "vdd"]),
        mos_array("prim_native_array", "nfet_03v3_nvt", 2000, 500, {"A": Group("follower", "vdd", "gate", "out")},
                  ["AAAA"], "vss", ports=["gate", "out", "vdd", "vss"]),
        # no dummies: a MOS capacitor, its drain on its source, and a single device of two units
        mos_array("prim_moscap", "nfet_01v8_lvt", 5000, 2000, {"A": Group("capacitor", "vss", "top", "vss")},
                  ["AA", "AA"], "vss", ports=["top", "vss"], dummies=0),
        mos_array("prim_bare_array", "pfet_01v8_lvt", 975, 1000, {"A": Group("switch", "d", "g", "s")}, ["AA"], "vdd",
                  ports=["d", "g", "s", "vdd"], dummies=0),
        res_array("prim_res_array", 9000, 4, 1.41),
        res_array("prim_res_parallel", 1000, 4, 0.69, connection="parallel"),
    ]
    return {primitive.name: primitive for primitive in made}


def primitive_cells():
    drawn = {name: (primitive.canvas, primitive.netlist) for name, primitive in primitives().items()}
    return drawn | guard_ring_cells() | decap_cells()
