import re
import shutil

import klayout.db as kdb
import pytest

from carrel.analysis import corners, spice
from carrel.devices.mos import DeviceError
from carrel.primitives.array import PrimitiveError
from carrel.primitives.decap import (MAX_FINGER, MAX_LENGTH, MIM_LENGTH, PLATE_GATE, PLATE_INSET, TYPICAL_BOX, decap,
                                     decap_cells, smallest_box)
from carrel.tech import LABEL_OF, KitError, rule_nm

SMALLEST = (2840, 2115)         # one unit of L = 350 nm and a 555 nm finger, in nm
SMALLEST_MIM = (9000, 2955)     # one unit of L = 1890 nm and a finger of 1560 nm or more, a plate over each gate


@pytest.fixture(scope="module")
def cells():
    return {"prim_decap": decap("prim_decap", *TYPICAL_BOX),
            "prim_decap_mim": decap("prim_decap_mim", *TYPICAL_BOX, mim=True),
            "wide_mim": decap("wide_mim", 45000, 26000, mim=True),
            "least_mim": decap("least_mim", *SMALLEST_MIM, mim=True)}


def _region(canvas, layer):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def _mos_line(netlist):
    lines = [line for line in netlist.splitlines() if "nfet_01v8_lvt" in line]
    assert len(lines) == 1
    words = lines[0].split()
    settings = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    return words[1:5], float(settings["W"]), float(settings["L"]), int(settings["nf"])


# LAYOUT AGAINST NETLIST

@pytest.mark.parametrize("name", ["prim_decap", "prim_decap_mim", "wide_mim", "least_mim"])
def test_layout_gates_equal_the_netlist(cells, name):
    primitive = cells[name]
    nets, w, l, nf = _mos_line(primitive.netlist)
    assert nets == ["vss", "vdd", "vss", "vss"]
    gates = list((_region(primitive.canvas, "poly") & _region(primitive.canvas, "diff")).merged().each())
    assert len(gates) == nf == 2 * primitive.units
    finger = round(w / nf * 1000)
    assert {(gate.bbox().width(), gate.bbox().height()) for gate in gates} == {(round(l * 1000), finger)}
    assert (finger, round(l * 1000)) == (primitive.plan.finger, primitive.plan.length)
    assert sum(gate.area() for gate in gates) / 1e6 == pytest.approx(w * l)
    assert primitive.gate_area == pytest.approx(w * l)


@pytest.mark.parametrize("name", ["prim_decap", "prim_decap_mim", "wide_mim", "least_mim"])
def test_the_netlist_names_every_plate_once(cells, name):
    primitive = cells[name]
    lines = primitive.netlist.splitlines()
    assert lines[0] == f".subckt {name} vdd vss"
    assert lines[-1] == f".ends {name}"
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in lines)
    plates = [line for line in lines if "cap_mim_m3_1" in line]
    assert len(plates) == len(primitive.plates) == len(primitive.plate_boxes)
    for line, box in zip(plates, primitive.plate_boxes):
        assert line.split()[1:3] == ["vdd", "vss"]
        assert f"w={box.width() / 1000:g} l={box.height() / 1000:g}" in line


def test_the_test_cells_are_the_typical_box():
    built = decap_cells()
    assert sorted(built) == ["prim_decap", "prim_decap_mim"]
    for name, (canvas, netlist) in built.items():
        assert netlist == decap(name, *TYPICAL_BOX, mim=name.endswith("mim")).netlist
        assert kdb.Box(0, 0, *TYPICAL_BOX).contains(canvas.bbox().p1)
        assert kdb.Box(0, 0, *TYPICAL_BOX).contains(canvas.bbox().p2)


# PORTS

@pytest.mark.parametrize("name", ["prim_decap", "prim_decap_mim", "wide_mim", "least_mim"])
def test_ports_are_labelled_on_metal(cells, name):
    canvas = cells[name].canvas
    assert sorted(canvas.pins) == ["vdd", "vss"]
    metal = _region(canvas, "met3")
    labels = canvas.cell.shapes(canvas.layer(LABEL_OF["met3"]))
    found = {}
    for shape in labels.each():
        text = shape.text
        assert metal.interacting(kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1
        found[text.string] = found.get(text.string, 0) + 1
    assert found == {"vdd": 1, "vss": 1}
    for port, pieces in canvas.pins.items():
        assert [layer for layer, _ in pieces] == ["met3"]


# MIM

MIM_CELLS = ["prim_decap_mim", "wide_mim", "least_mim"]
DEVICE_LAYERS = ["nwell", "diff", "tap", "poly", "li", "met1"]


@pytest.mark.parametrize("name", MIM_CELLS)
def test_the_plates_lie_inside_the_box(cells, name):
    primitive = cells[name]
    box = kdb.Box(0, 0, *primitive.box)
    plates = _region(primitive.canvas, "capm")
    assert plates.count() == len(primitive.plates) >= 1
    assert (plates - kdb.Region(box)).is_empty()
    assert (_region(primitive.canvas, "met3") - kdb.Region(box)).is_empty()
    for plate in plates.each():
        assert max(plate.bbox().width(), plate.bbox().height()) <= rule_nm("capm.6")


@pytest.mark.parametrize("name", MIM_CELLS)
def test_every_gate_holds_one_plate_inset_from_its_edges(cells, name):
    primitive = cells[name]
    canvas = primitive.canvas
    gates = (_region(canvas, "poly") & _region(canvas, "diff")).merged()
    plates = _region(canvas, "capm")
    assert plates.count() == gates.count() == 2 * primitive.units
    for gate in gates.each():
        inside = plates & kdb.Region(gate.bbox().enlarged(-PLATE_INSET, -PLATE_INSET))
        assert inside.count() == 1 and (inside ^ plates.interacting(kdb.Region(gate))).is_empty()
    assert plates.space_check(rule_nm("capm.2a")).is_empty()


@pytest.mark.parametrize("name", MIM_CELLS)
@pytest.mark.parametrize("layer", DEVICE_LAYERS)
def test_no_plate_straddles_a_device_layer(cells, name, layer):
    # capm.10 as the kit's older deck codes it: no edge of the layer lies under a plate
    canvas = cells[name].canvas
    plates = _region(canvas, "capm")
    straddled = (_region(canvas, layer) & plates).edges() - plates.edges()
    assert straddled.is_empty(), f"{name}: {straddled.count()} {layer} edges under a plate"


def test_the_inset_and_the_least_length_from_the_rules():
    # plates over gates 280 nm apart (a licon and two licon.11) keep capm.2a = 840 nm at 280 nm inset;
    # the last plate to the vdd line: L / 2 + 140 + 280 + 280 / 2 - 165 >= 1340 nm gives L >= 1890 nm
    assert PLATE_INSET == 280
    assert PLATE_GATE == 1000 + 2 * 280
    assert MIM_LENGTH == 1890


@pytest.mark.parametrize("name", MIM_CELLS)
def test_no_vdd_met3_near_the_plates(cells, name):
    canvas = cells[name].canvas
    (_, line), = canvas.pins["vdd"]
    for plate in _region(canvas, "capm").each():
        gap = line.left - plate.bbox().right
        assert gap >= rule_nm("capm.11")


def test_the_mim_cell_adds_its_plates_to_its_own_rows(cells):
    plain, mim = cells["prim_decap"], cells["prim_decap_mim"]
    assert plain.mim_capacitance == 0 and plain.plates == []
    assert mim.plan.length >= MIM_LENGTH and mim.plan.finger >= PLATE_GATE
    assert mim.capacitance == pytest.approx(mim.mos_capacitance + mim.mim_capacitance)
    expected = sum(2.0 * plate.w * plate.l + 0.19 * 2 * (plate.w + plate.l) for plate in mim.plates)
    assert mim.mim_capacitance == pytest.approx(expected)
    assert mim.capacitance > plain.capacitance


# LIMITS

def test_the_smallest_box_holds_one_unit():
    assert smallest_box() == SMALLEST
    primitive = decap("least", *SMALLEST)
    assert primitive.units == 1
    assert primitive.canvas.bbox() == kdb.Box(0, 0, *SMALLEST)


@pytest.mark.parametrize("width, height", [(SMALLEST[0] - 5, SMALLEST[1]), (SMALLEST[0], SMALLEST[1] - 5)])
def test_a_box_just_too_small_stops(width, height):
    with pytest.raises(PrimitiveError, match=f"{width} x {height} nm is too small for one decap unit"):
        decap("small", width, height)


def test_the_smallest_mim_box_holds_one_unit_and_two_plates(cells):
    assert smallest_box(mim=True) == SMALLEST_MIM
    primitive = cells["least_mim"]
    assert (primitive.units, len(primitive.plates)) == (1, 2)
    assert primitive.plan.length == MIM_LENGTH and primitive.plan.finger >= PLATE_GATE


@pytest.mark.parametrize("width, height", [(SMALLEST_MIM[0] - 5, SMALLEST_MIM[1]), (SMALLEST_MIM[0], SMALLEST_MIM[1] - 5),
                                           (SMALLEST[0], 10000)])
def test_a_box_with_no_room_for_a_plate_stops(width, height):
    decap("rows_only", width, height)
    with pytest.raises(PrimitiveError, match=f"{width} x {height} nm holds no MIM plate clear of the decap rows, "
                                             f"which needs 9000 x 2955 nm.*capm.10"):
        decap("narrow", width, height, mim=True)


def test_a_given_unit_too_small_for_a_plate_stops():
    assert decap("given", *TYPICAL_BOX, mim=True, length=MIM_LENGTH, finger=PLATE_GATE).plan.length == MIM_LENGTH
    with pytest.raises(PrimitiveError, match=f"gate length of {MIM_LENGTH - 10} nm holds no MIM plate"):
        decap("given", *TYPICAL_BOX, mim=True, length=MIM_LENGTH - 10)
    with pytest.raises(PrimitiveError, match=f"finger of {PLATE_GATE - 5} nm holds no MIM plate"):
        decap("given", *TYPICAL_BOX, mim=True, finger=PLATE_GATE - 5)


def test_another_kit_stops():
    with pytest.raises(KitError, match="nokit"):
        decap("decap", *TYPICAL_BOX, kit="nokit")


@pytest.mark.parametrize("width, height, mim", [("20um", 10000, False), (20000, -10000, False), (20000.5, 10000, False),
                                                (float("nan"), 10000, False), (True, 10000, False),
                                                (20000, 10000, "yes")])
def test_a_garbled_box_stops(width, height, mim):
    with pytest.raises(PrimitiveError, match="box width|box height|mim is True or False"):
        decap("garbled", width, height, mim=mim)


def test_a_given_unit_is_kept_within_its_limits():
    primitive = decap("given", *TYPICAL_BOX, length=1000, finger=4000)
    assert (primitive.plan.length, primitive.plan.finger) == (1000, 4000)
    assert primitive.rows == 1
    with pytest.raises(PrimitiveError, match=f"over the {MAX_LENGTH} nm"):
        decap("given", *TYPICAL_BOX, length=MAX_LENGTH + 10)
    with pytest.raises(PrimitiveError, match=f"over the {MAX_FINGER} nm"):
        decap("given", *TYPICAL_BOX, finger=MAX_FINGER + 5)
    with pytest.raises(PrimitiveError, match="under the 350 nm minimum"):
        decap("given", *TYPICAL_BOX, length=340)
    with pytest.raises(PrimitiveError, match="500 nm finger holds no source track"):
        decap("given", *TYPICAL_BOX, finger=500)
    with pytest.raises(DeviceError, match="multiple of 10 nm"):
        decap("given", *TYPICAL_BOX, length=1005)


@pytest.mark.parametrize("mim", [False, True])
def test_capacitance_estimate_against_an_ac_run(mim, tmp_path):
    # a second run: ngspice at 10 MHz on the netlist at tt_27, vdd held at 1.2 V
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    drawn = decap("estimate", 20000, 10000, mim=mim)
    corner = corners.Corner("tt_27", "tt", 1.2, 27)
    deck = "\n".join(["decap capacitance", corners.header(corner).rstrip(), drawn.netlist, "X1 a 0 estimate",
                      "V1 a 0 dc 1.2 ac 1", ".control", "ac lin 1 10meg 10meg",
                      "let value = imag(-i(v1)) / (2 * 3.141592653589793 * 1e7) * 1e15", 'echo "femtofarad = $&value"',
                      ".endc", ".end", ""])
    simulated = spice.run(deck, tmp_path, expect=("femtofarad",))["femtofarad"]
    assert drawn.capacitance == pytest.approx(simulated, rel=0.03)
    assert (drawn.mim_capacitance > 0) is mim
