import pytest

from carrel.analysis import corners, opoint, spice
from designs import preamp
from designs.preamp.analysis import dc
from designs.preamp.build import build

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def device(current, vds=0.5, vdsat=0.1, model=NFET):
    return {"id": current, "vds": vds, "vgs": 0.5, "vdsat": vdsat, "model": model}


def point(name="tt_27", supply=400e-6, input_vds=0.5, shift=0.0):
    """A channel point made up for the test: 100 uA in every load and follower, 100 uA of bias."""
    mos = {}
    for stage in dc.STAGES:
        mos[f"xdut.xstage{stage}.xmin"] = device(100e-6, vds=input_vds)
        mos[f"xdut.xstage{stage}.xmload"] = device(50e-6, model=PFET)
        mos[f"xdut.xstage{stage}.xmfollower"] = device(50e-6)
    mos["xdut.xbias.xmbranchfollower"] = device(60e-6, model=PFET)
    mos["xdut.xbias.xmcorereference"] = device(40e-6, model=PFET)
    mos["xdut.xbias.xmcorediode"] = device(40e-6)
    nodes = {label: 0.5 for label in dc.NODES}
    result = dc.ChannelPoint(name, nodes, mos, {"vdd": supply, "vdd_out": 0.0})
    nodes["start"] = 0.01
    result.start = {label: value + shift for label, value in nodes.items()}
    result.settled = dict(result.start)
    return result


# READING

def test_branches_add_to_the_pins():
    point().check_sum()


def test_branches_that_miss_the_pins_fail():
    with pytest.raises(dc.ChannelError, match="add to 400.00 uA against 410.00 uA"):
        point(supply=410e-6).check_sum()


def test_bias_counts_only_its_pmos():
    assert point().branches()["bias"] == pytest.approx(100e-6)


def test_missing_device_fails():
    with pytest.raises(dc.ChannelError, match="no device xdut.xstage2.xmcascode"):
        point().stage_device(2, "xmcascode")


def test_missing_figure_fails():
    corner = preamp.corner("tt_27")
    with pytest.raises(dc.ChannelError, match="no supply_vdd"):
        dc.read(corner, {"supply_vdd_out": 0.0} | {f"node_{label}": 0.5 for label in dc.NODES}, [])


def test_missing_node_fails():
    with pytest.raises(dc.ChannelError, match="no node_in"):
        dc.read(preamp.corner("tt_27"), {"supply_vdd": 1e-3, "supply_vdd_out": 0.0}, [])


def test_missing_ramp_node_fails():
    with pytest.raises(dc.ChannelError, match="printed no start_in"):
        dc.read_ramp(point(), {})


# SATURATION

def test_input_just_over_vdsat_is_saturated():
    assert point(input_vds=0.1001).inputs_saturated()


def test_input_just_under_vdsat_is_not_saturated():
    assert not point(input_vds=0.0999).inputs_saturated()


def test_findings_name_the_unsaturated_stage():
    below = point("sf_85")
    below.mos["xdut.xstage3.xmin"]["vds"] = 0.09
    lines = dc.findings([point(), below])
    assert lines[0].startswith("Input devices out of saturation: stage 3 at sf_85")


# START-UP

def test_ramp_just_inside_tolerance_starts():
    assert point(shift=0.0099).started()


def test_ramp_just_past_tolerance_does_not_start():
    assert not point(shift=0.0101).started()


def test_ramp_still_moving_does_not_start():
    moving = point()
    moving.settled["out"] += 0.0011
    assert not moving.started()


@pytest.mark.parametrize("first, second", [(0.002, 0.005), (0.005, 0.002)])
def test_start_error_takes_the_largest_in_either_order(first, second):
    found = point()
    found.start["in"] += first
    found.start["out"] += second
    error, label = found.start_error()
    assert error == pytest.approx(max(first, second))
    assert label == ("out" if second > first else "in")


def test_ramp_that_leaves_the_core_off_does_not_start():
    dead = point()
    dead.start["start"] = dead.settled["start"] = dead.nodes["start"] = 1.2
    assert not dead.started()


def test_ramp_with_a_missing_node_fails():
    found = point()
    del found.start["out"]
    with pytest.raises(dc.ChannelError, match="reads"):
        found.start_error()


# WORST CORNER

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_finds_the_smaller_in_either_order(order):
    points = [point("tt_27", supply=400e-6), point("ff_85", supply=900e-6)]
    points = [points[index] for index in order]
    assert dc.least(points, lambda item: item.supply_current).corner == "tt_27"
    assert dc.least(points, lambda item: -item.supply_current).corner == "ff_85"


def test_findings_name_corners_over_the_limit():
    lines = dc.findings([point("tt_27", supply=0.9e-3), point("ff_85", supply=1.01e-3)])
    assert "over the specification's 1.0 mA at ff_85." in lines[-2]
    assert "tt_27" not in lines[-2].split("over")[1]


def test_least_of_nothing_fails():
    with pytest.raises(dc.ChannelError):
        dc.least([], lambda item: 0)


# NGSPICE

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    build(root, only=["preamp_channel"])
    return root / "netlist/preamp_channel.spice"


@pytest.fixture(scope="module")
def typical(netlist, tmp_path_factory):
    return dc.table(tmp_path_factory.mktemp("dc"), 2, netlist, names=["tt_27"], progress=None)[0]


def test_channel_biases_and_starts_at_typical(typical):
    assert typical.inputs_saturated()
    assert typical.started()


def test_stage_two_output_against_its_resistors(typical, netlist, tmp_path):
    """Stage-2 output from Kirchhoff's law at its input, with Rf2 and Rs2 read from copies of their
    segments at the same corner: out2 = sum2 + Rf2 (Ioffset - (stage1 - sum2) / Rs2)."""
    text = netlist.read_text()
    passives = [(f"xdut.xstage2.{instance.name}", instance) for instance in opoint.instances(text, "fbcell_stage2")
                if instance.kind == "resistor"]
    deck = ("resistor copies\n" + corners.header(preamp.corner("tt_27")) + opoint.passive_copies(passives)
            + opoint.control([], passives))
    found = opoint.read(spice.run(deck, tmp_path), preamp.corner("tt_27"), [], passives).resistors
    feedback = sum(value for path, value in found.items() if "xrfeedback" in path)
    series = sum(value for path, value in found.items() if "xrseries" in path)
    nodes = typical.nodes
    offset = typical.stage_device(2, "xmoffset")["id"]
    expected = nodes["sum2"] + feedback * (offset - (nodes["stage1"] - nodes["sum2"]) / series)
    assert nodes["stage2"] == pytest.approx(expected, abs=0.01)
    assert nodes["stage2"] - nodes["sum2"] > 0.1


def test_channel_without_its_start_up_stays_off(netlist, tmp_path):
    """A copy of the channel whose start-up switch is cut out: the ramp check must see it stay off
    at tt_m40. With the drawable sizes leakage starts the copy at tt_27 and the other warm
    corners, so the cold corner holds the case."""
    text = netlist.read_text()
    assert "XMSTARTSWITCH " in text
    broken = tmp_path / "preamp_channel.spice"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XMSTARTSWITCH ")) + "\n")
    found = {point.corner: point for point in dc.table(tmp_path / "runs", 2, broken, names=["tt_27", "tt_m40"],
                                                       progress=None)}
    assert not found["tt_m40"].started()
    assert found["tt_27"].started()
    # the ways to the operating point run in turn: a corner whose source stepping lands within
    # the rails runs neither gmin stepping nor plain Newton
    assert {point.method for point in found.values()} == {"source"}
    for method in ("gmin", "newton"):
        assert not spice.job_folder(tmp_path / "runs", f"op {method} tt_27").exists()
