import klayout.db as kdb
import pytest

from carrel.devices import DeviceError, capacitor
from carrel.tech import KitError


def layer_area(canvas, name):
    region = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(name)))
    return region.merged().area() / 1e6


def test_narrow_plate_stops():
    with pytest.raises(DeviceError, match="under the 1 um minimum"):
        capacitor.check(0.9, 5.0)


def test_plate_over_maximum_stops():
    with pytest.raises(DeviceError, match="over the 20 um maximum"):
        capacitor.check(5.0, 20.5)


def test_unknown_kit_stops():
    with pytest.raises(KitError, match="nokit"):
        capacitor.check(5.0, 5.0, kit="nokit")


@pytest.mark.parametrize("w, l", [(5.0, 5.0), (1.0, 3.2), (7.07, 7.07)])
def test_capm_area_matches_size(w, l):
    drawn = capacitor.draw(capacitor.check(w, l))
    assert layer_area(drawn.canvas, "capm") == pytest.approx(w * l)


def test_terminals_reach_met4():
    drawn = capacitor.draw(capacitor.check(5.0, 5.0))
    assert {name: layer for name, (layer, _) in drawn.terminals.items()} == {"c0": "met4", "c1": "met4"}
    assert drawn.terminals["c0"][1].inside(drawn.plate)


def test_instance_line():
    device = capacitor.check(5.0, 5.0)
    assert device.spice("C1", "c0", "c1") == "XC1 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
    _, schematic = capacitor.mim_cell()
    assert schematic.splitlines() == [".subckt dev_mim c0 c1", "XC1 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
                                      ".ends dev_mim"]
