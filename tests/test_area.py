import copy
from pathlib import Path

import pytest

from carrel.analysis import area
from carrel.devices import mos, resistor
from carrel.primitives.array import PrimitiveError
from designs.preamp.analysis import channel_area
from designs.preamp.netlist import CHANNEL_NAME, channel_netlists, load_sizing

SIZING = "designs/preamp/sizing.toml"
CASES = Path(__file__).parent / "cases" / "area"


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def netlist(sizing):
    return channel_netlists(sizing, SIZING)[CHANNEL_NAME]


@pytest.fixture(scope="module")
def drawn(sizing, netlist, tmp_path_factory):
    return channel_area.estimate(sizing, netlist, SIZING, tmp_path_factory.mktemp("area"))


# NETLIST

def test_a_subcircuit_used_twice_gives_its_devices_twice():
    leaves = area.leaves((CASES / "two_instances.spice").read_text(), "top")
    assert [leaf.path for leaf in leaves] == [("XA", "XM"), ("XA", "XR0"), ("XB", "XM"), ("XB", "XR0"), ("XC",)]
    assert leaves[0].subckt == "cell"
    assert leaves[0].nets == ("d", "g", "vss", "vss")
    assert area.number(leaves[0], "w") == 4.0


@pytest.mark.parametrize("case, message", [
    ("outside.spice", "a device line outside any subcircuit"),
    ("unclosed.spice", "subcircuit cell has no .ends"),
    ("unknown_model.spice", "neither a subcircuit of the netlist nor a kit model"),
    ("garbled_parameter.spice", "cannot read 'W='"),
    ("not_an_instance.spice", "is not a subcircuit or kit device instance"),
    ("recursive.spice", "instantiates cell inside itself"),
    ("opening_continuation.spice", "a continuation line opens the text"),
    ("nameless.spice", "a .subckt line without a name"),
])
def test_a_garbled_netlist_stops(case, message):
    with pytest.raises(area.AreaError, match=message):
        area.leaves((CASES / case).read_text(), "top")


def test_a_missing_top_stops():
    with pytest.raises(area.AreaError, match="no subcircuit absent"):
        area.leaves((CASES / "two_instances.spice").read_text(), "absent")


def test_a_line_without_its_parameter_stops():
    leaf = area.leaves((CASES / "two_instances.spice").read_text(), "top")[1]
    with pytest.raises(area.AreaError, match="no nf on its line"):
        area.number(leaf, "nf")


def test_resistor_segments_make_one_device():
    leaves = area.leaves((CASES / "segments.spice").read_text(), "top")
    assert area.device_of(leaves) == resistor.XhighPo(0.69, 9.86, 2)


# COUNTS

def test_an_entry_used_three_times_counts_three_times(sizing, netlist):
    keys = [(instance.section, instance.key) for instance, _ in channel_area.checked(sizing, netlist, SIZING)]
    assert keys.count(("bias", "branch")) == 3
    assert keys.count(("channel", "filter_resistor")) == 5
    assert keys.count(("fbcell", "input")) == 1


def test_every_instance_is_drawn_once(drawn, netlist, sizing):
    every = [instance.where for instance, _ in channel_area.checked(sizing, netlist, SIZING)]
    held = [where for cell in drawn.cells for where in cell.instances]
    assert sorted(held) == sorted(every)
    mirror = next(cell for cell in drawn.cells if cell.name.endswith("vbp_mirror"))
    assert len(mirror.instances) == 6
    assert sum(1 for cell in drawn.cells if cell.keys == ("filter_resistor",)) == 5


def test_a_group_taken_out_draws_its_instances_alone(sizing, netlist, tmp_path):
    alone = copy.deepcopy(sizing)
    del alone["bias"]["groups"]
    result = channel_area.estimate(alone, netlist, SIZING, tmp_path)
    assert sum(1 for cell in result.cells if cell.keys == ("branch",)) == 3


def test_no_device_of_the_sizing_is_refused(drawn):
    assert drawn.floor > 0
    assert {cell.section for cell in drawn.cells} == {"fbcell", "stage2", "stage3", "bias", "channel"}


def test_the_floor_is_the_sum_of_the_drawn_cells(drawn):
    boxes = area.gds_boxes(drawn.folder, [cell.name for cell in drawn.cells])
    assert drawn.floor == pytest.approx(sum(boxes.values()), rel=0.01)
    assert sum(drawn.sections.values()) == pytest.approx(drawn.floor, rel=1e-9)


def test_each_input_is_ringed(drawn):
    ringed = {cell.section: cell for cell in drawn.cells if cell.ring > 0}
    assert sorted(ringed) == ["fbcell", "stage2", "stage3"]
    assert all(cell.keys == ("input",) and cell.name.endswith("_ring") for cell in ringed.values())


def test_dummies_zero_in_the_sizing_draws_none(drawn):
    bare = {cell.keys[0] for cell in drawn.cells if "no dummies" in cell.form}
    assert bare == {"start_pullup", "start_sense", "start_switch", "filter_shift", "filter_cascode"}


# REFUSALS

def _refused(sizing, netlist, tmp_path, changes):
    broken = copy.deepcopy(sizing)
    for (name, key), fields in changes.items():
        broken[name][key].update(fields)
    rendered = channel_netlists(broken, SIZING)[CHANNEL_NAME]
    with pytest.raises(area.AreaError) as caught:
        channel_area.estimate(broken, rendered, SIZING, tmp_path)
    return str(caught.value)


def test_an_odd_finger_count_stops_with_the_primitives_message(sizing, netlist, tmp_path):
    message = _refused(sizing, netlist, tmp_path, {("stage2", "offset"): {"w": 3.66, "nf": 3}})
    assert "the primitives refuse 1 devices" in message
    assert "XSTAGE2.XMOFFSET (stage2.offset)" in message
    assert "nf = 3: an odd finger count" in message


def test_every_refusal_is_listed(sizing, netlist, tmp_path):
    message = _refused(sizing, netlist, tmp_path, {("stage2", "offset"): {"w": 3.66, "nf": 3},
                                                   ("bias", "start_switch"): {"w": 1.0, "nf": 2}})
    assert "the primitives refuse 2 devices" in message
    assert "a 500 nm finger holds 0 source and drain tracks, and a row needs 2" in message


def test_netlist_and_sizing_that_disagree_stop(sizing, netlist, tmp_path):
    changed = copy.deepcopy(sizing)
    changed["stage3"]["load"]["w"] = 100.0
    changed["stage3"]["load"]["nf"] = 10
    with pytest.raises(area.AreaError, match="XSTAGE3.XMLOAD: the netlist has .* build the netlist"):
        channel_area.estimate(changed, netlist, SIZING, tmp_path)


def test_an_instance_without_an_entry_stops(sizing, netlist, tmp_path):
    renamed = netlist.replace("XMCOREDIODE ", "XMCOREDIODES ")
    with pytest.raises(area.AreaError, match="MCOREDIODES of preamp_bias names no sizing entry"):
        channel_area.estimate(sizing, renamed, SIZING, tmp_path)


def test_an_entry_without_an_instance_stops(sizing, netlist):
    dropped = "\n".join(line for line in netlist.splitlines() if not line.startswith("XCINJECTION"))
    with pytest.raises(area.AreaError, match="channel.injection has no instance"):
        channel_area.checked(sizing, dropped, SIZING)


@pytest.mark.parametrize("groups, message", [
    ({"pair": ["core_mirror"]}, "must list two or more entries"),
    ({"pair": ["core_mirror", "core_resistor"]}, "core_resistor is not a MOS entry"),
    ({"one": ["core_mirror", "branch"], "two": ["branch", "core_reference"]}, "bias.branch is in groups one and two"),
])
def test_a_bad_group_stops(sizing, groups, message):
    broken = copy.deepcopy(sizing)
    broken["bias"]["groups"] = groups
    with pytest.raises(area.AreaError, match=message):
        channel_area.groups(broken, "bias")


def test_a_grouped_entry_with_its_own_dummies_stops(sizing):
    broken = copy.deepcopy(sizing)
    broken["bias"]["branch"]["dummies"] = 0
    with pytest.raises(area.AreaError, match="takes no rows or dummies of its own"):
        channel_area.groups(broken, "bias")


def test_a_group_of_two_bodies_stops(sizing, netlist, tmp_path):
    broken = copy.deepcopy(sizing)
    broken["bias"]["groups"] = {"pair": ["core_mirror", "follower_reference"]}
    with pytest.raises(area.AreaError, match="one array has one body, not vdd, vss"):
        channel_area.estimate(broken, netlist, SIZING, tmp_path)


def test_a_group_of_two_lengths_stops(sizing, netlist, tmp_path):
    broken = copy.deepcopy(sizing)
    broken["bias"]["groups"] = {"pair": ["core_mirror", "start_pullup"]}
    del broken["bias"]["start_pullup"]["dummies"]
    with pytest.raises(area.AreaError, match="one array holds one of each"):
        channel_area.estimate(broken, netlist, SIZING, tmp_path)


# HAND FIGURES

def test_two_small_arrays_sum_to_their_hand_boxes(tmp_path):
    single = mos.check("nfet_01v8_lvt", 4.0, 1.0, 2)
    four = mos.check("nfet_01v8_lvt", 16.0, 1.0, 8)
    cells = []
    for name, device, rows, dummies in (("bare", single, 1, 0), ("four", four, 2, 1)):
        array, _ = area.draw_mos(name, [("m", device, ("d", "g", "vss"))], "vss", rows, dummies)
        cells.append(area.Drawn(name, "stage", ("m",), (name,), "", array.canvas, box=area.read_box(array.canvas, tmp_path)))
    # At L = 1 um a column is 1280 nm and a row 3360 nm. The bare unit has 4 columns (an end,
    # two for the unit, an end) and its vss line on column 0, whose via pad reaches 160 nm left;
    # the tap's implant reaches 270 nm under the row, and the met3 lines stop 165 nm over their
    # top track, 420 nm under the row's top: 5280 x 3375 nm. Two rows of two units and two dummies
    # take 10 columns: 12800 x (270 + 6720 - 420 + 165) nm.
    hand = 5.280 * 3.375 + 12.800 * 6.735
    _, floor = area.by_section(cells, ["stage"])
    assert floor == pytest.approx(hand, rel=1e-6)


# ROWS AND TOTALS

def test_rows_keep_the_longest_side():
    # At L = 0.35 um a column is 630 nm. One row of 60 units and two dummies is
    # (2 x 62 + 2) x 630 = 79380 nm long, inside 80 um; one row of 62 units would be 81900 nm.
    assert area.mos_rows(mos.check("nfet_01v8_lvt", 600.0, 0.35, 120), 60, 1) == 1
    assert area.mos_rows(mos.check("nfet_01v8_lvt", 620.0, 0.35, 124), 62, 1) == 2


def test_given_rows_that_do_not_split_stop():
    with pytest.raises(PrimitiveError, match="8 units do not split into 3 rows"):
        area.mos_rows(mos.check("nfet_01v8_lvt", 80.0, 0.35, 16), 8, 1, rows=3)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_largest_and_sums_in_both_orders(order):
    boxes = {"small": 10.0, "large": 250.0}
    cells = [area.Drawn(name, "stage" if name == "small" else "bias", (name,), (name,), "", None, box=boxes[name])
             for name in order]
    assert [cell.name for cell in area.largest(cells, 1)] == ["large"]
    assert [cell.name for cell in area.largest(cells, 2)] == ["large", "small"]
    sums, floor = area.by_section(cells, ["stage", "bias"])
    assert sums == {"stage": 10.0, "bias": 250.0}
    assert floor == 260.0


def test_no_cells_to_compare_stops():
    with pytest.raises(area.AreaError, match="no cells to compare"):
        area.largest([], 1)


def test_a_cell_of_an_unknown_section_stops():
    with pytest.raises(area.AreaError, match="section other"):
        area.by_section([area.Drawn("x", "other", (), (), "", None, box=1.0)], ["stage"])


def test_a_missing_gds_stops(tmp_path):
    with pytest.raises(area.AreaError, match="no GDS"):
        area.gds_boxes(tmp_path, ["absent"])


# MAIN

def test_main_prints_the_floor(capsys, tmp_path):
    assert channel_area.main(["--netlist", "build/netlist/preamp_channel.spice", "--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "| floor |" in text
    assert text.strip().splitlines()[-1].startswith("floor ")


@pytest.mark.parametrize("argument", ["--sizing", "--netlist"])
def test_main_fails_without_its_input(argument, tmp_path, capsys):
    assert channel_area.main([argument, str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
    assert "FAILED" in capsys.readouterr().out
