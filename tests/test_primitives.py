import klayout.db as kdb
import pytest

from carrel.primitives.array import Group, PrimitiveError, mos_array
from carrel.primitives.cells import primitives
from carrel.primitives.diffpair import diffpair
from carrel.primitives.mirror import mirror, palindrome
from carrel.devices.mos import DeviceError
from carrel.devices.row import RowPlan
from carrel.devices.tap import WIDTH as TAP_WIDTH
from carrel.tech import KitError, rule_nm


@pytest.fixture(scope="module")
def cells():
    return primitives()


def _gates(canvas):
    layout = canvas.layout
    poly = kdb.Region(canvas.cell.begin_shapes_rec(layout.layer(66, 20)))
    diff = kdb.Region(canvas.cell.begin_shapes_rec(layout.layer(65, 20)))
    return list((poly & diff).merged().each())


ARRAYS = ["prim_mirror", "prim_mirror_1to4", "prim_diffpair", "prim_mos_array", "prim_native_array", "prim_moscap",
          "prim_bare_array"]


@pytest.mark.parametrize("name", ARRAYS)
def test_layout_gates_equal_the_netlist(cells, name):
    primitive = cells[name]
    gates = _gates(primitive.canvas)
    fingers = sum(device.nf for _, device, _ in primitive.devices)
    assert len(gates) == fingers
    for _, device, _ in primitive.devices:
        assert round(device.finger_width * 1000) == primitive.plan.finger
        assert round(device.l * 1000) == primitive.plan.length
    sizes = {(gate.bbox().width(), gate.bbox().height()) for gate in gates}
    assert sizes == {(primitive.plan.length, primitive.plan.finger)}
    lines = [line for line in primitive.netlist.splitlines() if line.startswith("X")]
    assert len(lines) == len(primitive.devices)


@pytest.mark.parametrize("name", ARRAYS)
def test_ports_are_labelled_on_met3_lines_of_the_grid(cells, name):
    primitive = cells[name]
    column = primitive.grids.column
    assert sorted(primitive.canvas.pins) == sorted(primitive.ports)
    for port, pieces in primitive.canvas.pins.items():
        assert [metal for metal, _ in pieces] == ["met3"]
        centre = pieces[0][1].center().x
        assert (centre - column // 2) % column == 0, f"{name}: port {port} at x = {centre} nm is off the met3 grid"


def _centroid(primitive, letter):
    places = [(row, first) for row, first, slot in primitive.slots if slot == letter]
    return (sum(row for row, _ in places) / len(places), sum(first for _, first in places) / len(places))


def test_the_pair_and_the_mirrors_share_their_centroids(cells):
    for name in ("prim_diffpair", "prim_mirror", "prim_mirror_1to4", "prim_mos_array"):
        assert _centroid(cells[name], "A") == _centroid(cells[name], "B"), name


def test_the_mirror_counts_its_ratio(cells):
    counts = {name: device.nf for name, device, _ in cells["prim_mirror_1to4"].devices}
    assert counts["output"] == 4 * counts["reference"]
    assert palindrome({"A": 1, "B": 4}) == "BBABB"
    assert palindrome({"A": 2, "B": 2}) == "BAAB"


def test_a_pair_with_an_odd_unit_count_stops():
    with pytest.raises(PrimitiveError, match="even unit count"):
        diffpair("pair", "nfet_01v8_lvt", 2000, 500, units=3)
    with pytest.raises(PrimitiveError, match="even unit count"):
        diffpair("pair", "nfet_01v8_lvt", 2000, 500, units=0)


def test_a_ratio_that_the_array_cannot_hold_stops():
    with pytest.raises(PrimitiveError, match="2.5 output units"):
        mirror("m", "nfet_01v8_lvt", 4000, 1000, ratio=2.5)
    with pytest.raises(PrimitiveError, match="m: 1 reference and 3 output units a row are two odd counts.*"
                                             "2 reference units give 2 and 6"):
        mirror("m", "nfet_01v8_lvt", 4000, 1000, ratio=3)
    with pytest.raises(PrimitiveError, match="one: 1 reference and 1 output units a row.*2 reference units give 2 and 2"):
        mirror("one", "nfet_01v8_lvt", 4000, 1000, ratio=1)
    with pytest.raises(PrimitiveError, match="at most one odd count"):
        palindrome({"A": 1, "B": 3})
    with pytest.raises(PrimitiveError, match="do not split into 2 rows"):
        mirror("m", "nfet_01v8_lvt", 4000, 1000, ratio=4, reference_units=1, rows=2)


def test_another_kit_stops():
    with pytest.raises(KitError, match="nokit"):
        mirror("m", "nfet_01v8_lvt", 4000, 1000, ratio=1, reference_units=2, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        diffpair("pair", "nfet_01v8_lvt", 2000, 500, units=2, kit="nokit")


def test_an_array_refuses_rows_it_cannot_draw():
    groups = {"A": Group("ma", "da", "ga", "vss"), "B": Group("mb", "db", "gb", "tail")}
    with pytest.raises(PrimitiveError, match="share their source"):
        mos_array("a", "nfet_01v8_lvt", 2000, 500, groups, ["AB"], "vss")
    same = {"A": Group("ma", "da", "ga", "vss"), "B": Group("mb", "db", "gb", "vss")}
    with pytest.raises(PrimitiveError, match="same number of units"):
        mos_array("a", "nfet_01v8_lvt", 2000, 500, same, ["AB", "ABA"], "vss")
    with pytest.raises(PrimitiveError, match="no group for pattern letters C"):
        mos_array("a", "nfet_01v8_lvt", 2000, 500, same, ["ABC"], "vss")
    # a source and two drains need three tracks, which a finger of 1395 nm just holds
    mos_array("a", "nfet_01v8_lvt", 1395, 500, same, ["AB"], "vss")
    with pytest.raises(PrimitiveError, match="1390 nm finger holds 2 source and drain tracks, and a row needs 3"):
        mos_array("a", "nfet_01v8_lvt", 1390, 500, same, ["AB"], "vss")
    with pytest.raises(PrimitiveError, match="groups A, B must match, so each row end takes 1 or more dummy units, not 0"):
        mos_array("a", "nfet_01v8_lvt", 2000, 500, same, ["AB"], "vss", dummies=0)
    with pytest.raises(PrimitiveError, match="0 or more dummy units, not -1"):
        mos_array("a", "nfet_01v8_lvt", 2000, 500, {"A": same["A"]}, ["AA"], "vss", dummies=-1)
    with pytest.raises(PrimitiveError, match="are not the nets"):
        mos_array("a", "nfet_01v8_lvt", 2000, 500, same, ["AB"], "vss", ports=["da", "db"])


@pytest.mark.parametrize("length, refused", [(1000, False), (1005, True), (1010, False)])
def test_a_gate_length_off_the_10_nm_step_stops(length, refused):
    groups = {"A": Group("ma", "da", "ga", "vss")}
    makers = [lambda: mos_array("a", "nfet_01v8_lvt", 2000, length, groups, ["AA"], "vss"),
              lambda: mirror("m", "nfet_01v8_lvt", 2000, length, ratio=1, reference_units=2),
              lambda: diffpair("pair", "nfet_01v8_lvt", 2000, length, units=2)]
    for make in makers:
        if refused:
            with pytest.raises(DeviceError, match=f"not {length} nm, because the met3 lines stand half a poly pitch"):
                make()
        else:
            assert make().plan.length == length


def test_a_native_row_draws_the_thick_oxide_device():
    groups = {"A": Group("follower", "vdd", "gate", "out")}
    native = mos_array("native", "nfet_03v3_nvt", 2000, 500, groups, ["AA"], "vss")
    assert "sky130_fd_pr__nfet_03v3_nvt" in native.netlist
    assert len(_gates(native.canvas)) == 4 + 4


@pytest.mark.parametrize("pattern", [["AB", "AA"], ["AA", "AB"]])
def test_the_row_with_the_most_gates_sets_the_row_plan(pattern):
    groups = {"A": Group("ma", "da", "ga", "vss"), "B": Group("mb", "db", "gb", "vss")}
    array = mos_array("a", "nfet_01v8_lvt", 2000, 500, groups, pattern, "vss")
    assert array.plan.gate_tracks == 2
    assert len(_gates(array.canvas)) == sum(device.nf for _, device, _ in array.devices)


@pytest.mark.parametrize("flavour", ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"])
def test_a_gate_contact_clears_the_tap_of_the_row_above(flavour):
    # Magic's licon.9 + psdm.5a failed on two stacked rows of 1240 nm fingers before the row plan kept it
    for finger in range(1000, 4005, 5):
        plan = RowPlan(flavour, finger, 500)
        clearance = plan.height - TAP_WIDTH // 2 - (plan.contact + rule_nm("licon.1"))
        assert clearance >= rule_nm("licon.9 + psdm.5a"), f"{flavour}, {finger} nm"


# NO DUMMIES

def test_no_dummy_is_drawn_with_none():
    single = {"A": Group("m", "d", "g", "vss")}
    bare = mos_array("bare", "nfet_01v8_lvt", 2000, 1000, single, ["AA", "AA"], "vss", dummies=0)
    padded = mos_array("padded", "nfet_01v8_lvt", 2000, 1000, single, ["AA", "AA"], "vss")
    assert [slot for _, _, slot in bare.slots] == ["A"] * 4
    assert [name for name, _, _ in bare.devices] == ["m"]
    # the device itself is the same; only the dummies' line goes
    lines = lambda primitive: [line for line in primitive.netlist.splitlines() if line.startswith("X")]
    assert lines(bare) == [line for line in lines(padded) if not line.startswith("Xdummy")]
    assert len(_gates(bare.canvas)) == 8
    assert len(_gates(padded.canvas)) == 16
    assert bare.canvas.bbox().width() < padded.canvas.bbox().width()


def test_a_mirror_without_dummies_stops():
    with pytest.raises(PrimitiveError, match="must match"):
        mirror("m", "nfet_01v8_lvt", 4000, 1000, ratio=1, reference_units=2, dummies=0)
    with pytest.raises(PrimitiveError, match="must match"):
        diffpair("pair", "nfet_01v8_lvt", 2000, 500, units=2, dummies=0)


def test_a_mos_capacitor_ties_its_drain_to_its_source(cells):
    capacitor = cells["prim_moscap"]
    assert capacitor.netlist.splitlines()[1] == ("Xcapacitor vss top vss vss sky130_fd_pr__nfet_01v8_lvt "
                                                 "W=40 L=2 nf=8")
    assert sorted(capacitor.buses) == ["top", "vss"]
