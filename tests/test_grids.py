import pytest

from carrel.tech import grids
from carrel.tech.grids import TRACK, WIRES, poly_pitch, routing, row_grids


def test_wire_widths_and_pitches_follow_the_rules():
    # met1 holds a 150 nm via with 55 nm beside it; met2 a 200 nm via2 with 40 nm; met3 and
    # met4 a 200 nm cut with 65 nm; each pitch adds the metal's spacing
    expected = {"li": (170, 340), "met1": (260, 400), "met2": (280, 420), "met3": (330, 630), "met4": (330, 630)}
    assert {metal: (wire.width, wire.pitch) for metal, wire in WIRES.items()} == expected
    assert TRACK == 420
    assert all(wire.rules for wire in WIRES.values())


def test_poly_pitch_is_a_contact_and_two_gate_spacings_past_the_gate():
    assert poly_pitch(350) == 350 + 170 + 2 * 55
    assert poly_pitch(1000) == 1280


def test_pads_hold_their_cut_with_the_enclosure_on_the_long_sides():
    pads = grids.pads("met1", "met2", "met1")
    assert pads["met1"] == (130, 160)       # across, along the vertical met1
    assert pads["met2"] == (160, 140)       # along, across the horizontal met2
    assert 2 * pads["met2"][1] <= WIRES["met2"].width


def test_a_pitch_under_the_wire_pitch_is_refused():
    routing("met1", "met2", "met1", 400, 420)
    with pytest.raises(ValueError, match="met1 pitch 395 nm"):
        routing("met1", "met2", "met1", 395, 420)
    with pytest.raises(ValueError, match="met2 pitch 415 nm"):
        routing("met1", "met2", "met1", 400, 415)


def test_grids_refuse_metals_that_no_cut_joins():
    with pytest.raises(ValueError, match="no cut"):
        routing("met1", "met3", "met1", 630, 630)
    with pytest.raises(ValueError, match="vertical metal"):
        routing("met1", "met2", "met3", 630, 420)


def test_row_grids_take_whole_tracks():
    found = row_grids(350, 8 * TRACK)
    assert found.placement.vgrid.range.tolist() == [0, 630]
    assert found.met1_met2.vgrid.range.tolist() == [0, 630]
    assert found.met2_met3.vgrid.elements.tolist() == [315]
    with pytest.raises(ValueError, match="whole number"):
        row_grids(350, 8 * TRACK + 5)
