import math

import pytest

from carrel.analysis.noise import NoiseError, source_of
from designs.preamp.analysis import response
from designs.preamp.analysis.response import Pulse, ResponseError, linearity, read_pulses


# LINEARITY

def test_peaks_on_a_line_through_the_origin_deviate_by_nothing():
    assert linearity([(-5e-15, 0.01), (-40e-15, 0.08), (-150e-15, 0.3)]) == pytest.approx(0.0, abs=1e-9)


def test_linearity_against_a_hand_line():
    # peaks 1, 2 and 2.7 at 1, 2 and 3: slope (1 + 4 + 8.1) / 14 = 0.935714; the worst point is
    # the first, |1 - 0.935714| / 0.935714 = 6.870%
    assert linearity([(-1e-15, 1.0), (-2e-15, 2.0), (-3e-15, 2.7)]) == pytest.approx(6.870, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_linearity_takes_the_worst_point_in_either_order(order):
    points = [(-1e-15, 1.0), (-2e-15, 2.0), (-3e-15, 2.7)]
    assert linearity([points[index] for index in order]) == pytest.approx(6.870, abs=1e-3)


def test_compression_just_past_three_percent_is_seen():
    points = [(-5e-15, 5.0), (-40e-15, 40.0), (-150e-15, 150.0 * 0.955)]
    assert linearity(points) > 3.0
    assert linearity([(-5e-15, 5.0), (-40e-15, 40.0), (-150e-15, 150.0 * 0.975)]) < 3.0


@pytest.mark.parametrize("points", [[(-5e-15, 0.01)], [(-5e-15, 0.01), (-40e-15, math.nan)],
                                    [(0.0, 0.0), (-40e-15, 0.08)], [(-5e-15, -0.01), (-40e-15, -0.08)]])
def test_unusable_points_fail(points):
    with pytest.raises(ResponseError):
        linearity(points)


def test_gain_sense_follows_the_specification():
    assert Pulse(-40e-15, 0.08, -0.001, 7e-9, 12e-9).gain == pytest.approx(2.0)


# READING

def figures_of(peak=0.08, rise=7e-9, fall=12e-9):
    return {"pulse0_peak": peak, "pulse0_low": -0.001, "pulse0_rise": rise, "pulse0_fall": fall}


def test_pulse_reads_back():
    pulse = read_pulses(figures_of(), (-40e-15,), "tt_27")[0]
    assert (pulse.peak, pulse.rise, pulse.fall) == (0.08, 7e-9, 12e-9)


def test_missing_edge_fails():
    found = figures_of()
    del found["pulse0_fall"]
    with pytest.raises(ResponseError, match="no pulse0_fall"):
        read_pulses(found, (-40e-15,), "tt_27")


@pytest.mark.parametrize("figures", [figures_of(peak=-0.08), figures_of(rise=-1e-9), figures_of(fall=0.0)])
def test_garbled_pulse_fails(figures):
    with pytest.raises(ResponseError):
        read_pulses(figures, (-40e-15,), "tt_27")


# NOISE SOURCES

def test_sources_are_named_by_device():
    assert source_of("m.xdut.xstage1.xmin.msky130_fd_pr__nfet_01v8_lvt.id", {}) == "xstage1.xmin"
    assert source_of("rbody3_thermal", {"rbody3": "xdut.xstage1.xrfeedback0"}) == "xstage1.xrfeedback0"


@pytest.mark.parametrize("generator, source", [
    ("m.xdut.xmfiltershift.msky130_fd_pr__nfet_01v8_lvt.id", "xmfiltershift"),
    ("r.xdut.xrfilterload0.x0.rend1", "xrfilterload0"),
    ("r.xdut.xstage1.xrfeedback0.x0.rend2", "xstage1.xrfeedback0"),
    ("m.xdut.xbias.xmcoresource.msky130_fd_pr__nfet_01v8_lvt.rd", "xbias.xmcoresource"),
])
def test_kit_instances_end_the_path(generator, source):
    assert source_of(generator, {}) == source


@pytest.mark.parametrize("generator", ["m.xdut.msky130_fd_pr__nfet_01v8_lvt.id", "m.x1.xmin.id"])
def test_generator_outside_the_channel_fails(generator):
    with pytest.raises(NoiseError):
        source_of(generator, {})


def test_sources_below_another_instance():
    assert source_of("m.x1.xmin.msky130_fd_pr__nfet_01v8_lvt.id", {}, dut="x1") == "xmin"
    with pytest.raises(NoiseError):
        source_of("m.xdut.xmin.msky130_fd_pr__nfet_01v8_lvt.id", {}, dut="x1")


def test_unknown_generator_fails():
    with pytest.raises(NoiseError, match="belongs to no device"):
        source_of("vbody7_thermal", {})


# FAULTS AND WORST CORNERS

def test_shorted_feedback_shorts_half_of_rf1(tmp_path):
    netlist = tmp_path / "channel.spice"
    netlist.write_text(".subckt fbcell in out\n" + "".join(
        f"XRFEEDBACK{index} a{index} a{index + 1} vss res l=1\n" for index in range(4)) + ".ends fbcell\n"
        ".subckt fbcell_stage2 in out\nXRFEEDBACK0 b0 b1 vss res l=1\n.ends fbcell_stage2\n")
    text = response.shorted_feedback(netlist, tmp_path / "out").read_text()
    assert text.count("RSHORT") == 2 and "XRFEEDBACK2 a2 a3" in text and "XRFEEDBACK0 b0 b1" in text


def test_odd_rf1_fails(tmp_path):
    netlist = tmp_path / "channel.spice"
    netlist.write_text(".subckt fbcell in out\nXRFEEDBACK0 a b vss res l=1\n.ends fbcell\n")
    with pytest.raises(ResponseError, match="do not halve"):
        response.shorted_feedback(netlist, tmp_path / "out")


# NGSPICE

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    from designs.preamp.build import build
    root = tmp_path_factory.mktemp("build")
    build(root, only=["preamp_channel"])
    return root / "netlist/preamp_channel.spice"


def test_pulse_deck_against_a_single_charge_and_the_operating_point(netlist, tmp_path):
    """The five-charge deck's -40 fC pulse and supply against a deck of that charge alone and the
    DC table's operating point, at tt_27."""
    from carrel.analysis import spice
    from designs import preamp
    from designs.preamp.analysis import dc
    corner = preamp.corner("tt_27")
    charges = (-5e-15, -40e-15)
    both = spice.run(response.pulse_deck(corner, netlist, charges), tmp_path / "both")
    alone = spice.run(response.pulse_deck(corner, netlist, (-40e-15,)), tmp_path / "alone")
    pulse = read_pulses(both, charges, "tt_27")[1]
    single = read_pulses(alone, (-40e-15,), "tt_27")[0]
    assert pulse.peak == pytest.approx(single.peak, rel=0.005)
    assert pulse.rise == pytest.approx(single.rise, rel=0.01)
    assert 1.4 < pulse.gain < 2.8
    point = dc.table(tmp_path / "dc", 2, netlist, names=["tt_27"], progress=None)[0]
    assert both["supply"] == pytest.approx(point.supply_current, rel=0.005)

