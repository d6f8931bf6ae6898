from carrel.primitives.array import Group, mos_array
from carrel.primitives.diffpair import diffpair
from carrel.primitives.mirror import mirror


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
    ]
    return {primitive.name: primitive for primitive in made}


def primitive_cells():
    return {name: (primitive.canvas, primitive.netlist) for name, primitive in primitives().items()}
