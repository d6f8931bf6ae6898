import klayout.db as kdb
import pytest

from carrel.devices import DeviceError, mos, resistor, tap
from carrel.devices.draw import Canvas
from carrel.tech import KitError, LAYERS


def layer_area(canvas, name):
    region = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(name)))
    return region.merged().area() / 1e6


def test_lvt_length_under_minimum_stops():
    with pytest.raises(DeviceError, match="under the 0.35 um minimum"):
        mos.check("nfet_01v8_lvt", 2.0, 0.3)
    with pytest.raises(DeviceError, match="under the 0.35 um minimum"):
        mos.check("pfet_01v8_lvt", 2.0, 0.345)


def test_lvt_length_at_minimum_passes():
    assert mos.check("pfet_01v8_lvt", 2.0, 0.35).l == 0.35


def test_native_length_other_than_half_micron_stops():
    with pytest.raises(DeviceError, match="not modelled"):
        mos.check("nfet_03v3_nvt", 2.0, 0.6)
    with pytest.raises(DeviceError, match="not modelled"):
        mos.check("nfet_03v3_nvt", 2.0, 0.45)


def test_narrow_finger_stops():
    with pytest.raises(DeviceError, match="finger width"):
        mos.check("nfet_01v8_lvt", 0.8, 0.35, nf=2)


def test_off_grid_finger_stops():
    with pytest.raises(DeviceError, match="5 nm grid"):
        mos.check("nfet_01v8_lvt", 2.0, 0.35, nf=3)


def test_resistor_width_not_in_kit_list_stops():
    with pytest.raises(DeviceError, match="not one of the kit's"):
        resistor.check(1.0, 4.0)
    with pytest.raises(DeviceError, match="not one of the kit's"):
        resistor.check(0.7, 4.0)


def test_short_resistor_segment_stops():
    with pytest.raises(DeviceError, match="segment length"):
        resistor.check(0.69, 1.2, segments=3)


def test_unknown_kit_stops_every_generator():
    with pytest.raises(KitError, match="nokit"):
        mos.check("nfet_01v8_lvt", 2.0, 0.35, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        resistor.check(0.69, 4.0, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        tap.draw_strip("p", 2.0, 0.29, kit="nokit")


def test_unknown_flavour_stops():
    with pytest.raises(DeviceError, match="no MOS flavour"):
        mos.check("nfet_01v8", 2.0, 0.35)


def test_gate_area_matches_size():
    device = mos.check("nfet_01v8_lvt", 6.0, 0.5, nf=3)
    drawn = mos.draw(device)
    gate = kdb.Region(drawn.canvas.cell.begin_shapes_rec(drawn.canvas.layer("poly"))) & \
        kdb.Region(drawn.canvas.cell.begin_shapes_rec(drawn.canvas.layer("diff")))
    assert gate.area() / 1e6 == pytest.approx(6.0 * 0.5)
    assert [kind for _, kind in drawn.columns] == ["source", "drain", "source", "drain"]


def test_pfet_sits_in_nwell_and_native_in_thick_oxide():
    pfet = mos.draw(mos.check("pfet_01v8_lvt", 2.0, 0.35)).canvas
    assert layer_area(pfet, "nwell") > layer_area(pfet, "diff")
    native = mos.draw(mos.check("nfet_03v3_nvt", 2.0, 0.5)).canvas
    for marker in ("hvi", "hvntm", "areaid_lvnative"):
        assert layer_area(native, marker) > 0
    nfet = mos.draw(mos.check("nfet_01v8_lvt", 2.0, 0.35)).canvas
    assert layer_area(nfet, "hvi") == 0 and layer_area(nfet, "nwell") == 0


def test_resistor_body_length_is_drawn():
    drawn = resistor.draw(resistor.check(0.69, 4.0, segments=2))
    body = kdb.Region(drawn.canvas.cell.begin_shapes_rec(drawn.canvas.layer("poly_res")))
    assert body.area() / 1e6 == pytest.approx(0.69 * 4.0)
    assert len(list(body.each())) == 2
    assert drawn.device.model == "sky130_fd_pr__res_xhigh_po_0p69"


def test_tap_ring_is_closed():
    canvas = Canvas("ring")
    inner = kdb.Box(0, 0, 5000, 3000)
    outer, _ = tap.ring(canvas, "p", inner)
    taps = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("tap"))).merged()
    assert len(list(taps.each())) == 1
    assert taps.holes().area() == inner.area()
    assert outer == kdb.Box(-290, -290, 5290, 3290)


def test_layer_map_has_distinct_drawing_layers():
    pairs = list(LAYERS.values())
    assert len(pairs) == len(set(pairs))


def test_instance_line_takes_total_width_and_fingers():
    line = mos.check("nfet_01v8_lvt", 1200.0, 0.35, nf=120).spice("MIN", "d", "g", "s", "b")
    assert line == "XMIN d g s b sky130_fd_pr__nfet_01v8_lvt W=1200 L=0.35 nf=120"
    assert "mult" not in line and " m=" not in line


@pytest.mark.xfail(strict=True, raises=DeviceError, reason="miss:native_length_range")
def test_native_takes_every_length_the_kit_models():
    # the kit bins nfet_03v3_nvt from L = 0.5 to 0.908 um (lmin and lmax of ntvnative_model)
    assert mos.check("nfet_03v3_nvt", 10.0, 0.9).l == 0.9
