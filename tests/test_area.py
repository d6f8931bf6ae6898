import copy

import pytest

from carrel.analysis import area
from carrel.devices import mos, resistor
from carrel.netlist import SizingError
from carrel.tech import rule
from designs.preamp.analysis import channel_area
from designs.preamp.netlist import load_sizing

SIZING = "designs/preamp/sizing.toml"


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


# ONE DEVICE

@pytest.mark.parametrize("w, l, segments", [(2.85, 1.33, 1), (1.41, 2.92, 4)])
def test_resistor_box_matches_rules(w, l, segments):
    # The urpm implant is the outermost layer: rpm.3 round the poly of every segment and heads.
    heads = 2 * (resistor.HEAD + resistor.HEAD_END) / 1000
    width = segments * w + (segments - 1) * resistor.SEGMENT_SPACE / 1000 + 2 * rule("rpm.3")
    height = l / segments + heads + 2 * rule("rpm.3")
    record = area.device_area(resistor.check(w, l, segments))
    assert record.box == pytest.approx(width * height, rel=0.03)
    assert record.active == pytest.approx(w * l, rel=1e-6)


@pytest.mark.parametrize("rows", [1, 2, 4])
def test_mos_diffusion_matches_rules_in_rows(rows):
    device = mos.check("nfet_01v8_lvt", 20.0, 0.5, nf=8)
    pitch = device.l + rule("licon.1") + 2 * rule("licon.11")
    row = (device.nf // rows * pitch + rule("licon.1") + 2 * rule("licon.5c")) * device.finger_width
    record = area.device_area(device, rows)
    assert record.active == pytest.approx(rows * row, rel=1e-6)
    assert record.rows == rows


def test_fingers_that_do_not_split_stop():
    with pytest.raises(area.AreaError, match="10 fingers do not split into 3 rows"):
        area.device_area(mos.check("nfet_01v8_lvt", 10.0, 0.5, nf=10), rows=3)


def test_resistor_in_rows_stops():
    with pytest.raises(area.AreaError, match="only a MOS"):
        area.device_area(resistor.check(0.69, 4.0), rows=2)


# SECTIONS AND TOTALS

def test_missing_section_stops(sizing):
    broken = copy.deepcopy(sizing)
    del broken["stage2"]
    with pytest.raises(SizingError, match=r"no \[stage2\] section"):
        channel_area.section_areas(broken, "stage2")
    with pytest.raises(SizingError, match=r"no \[stage2\] section"):
        channel_area.channel_table(broken)


def test_missing_rows_stop(sizing):
    broken = copy.deepcopy(sizing)
    del broken["fbcell"]["rows"]["load"]
    with pytest.raises(area.AreaError, match="fbcell.rows.load"):
        channel_area.section_areas(broken, "fbcell")


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_total_and_largest_in_both_orders(order):
    records = {"small": area.Area(10.0, 4.0), "large": area.Area(250.0, 90.0)}
    areas = {key: records[key] for key in order}
    assert area.total(areas) == area.Total(260.0, 94.0, 2)
    assert area.largest(areas) == "large"


# ALLOWANCE AND CHANNEL

def test_fbcell_allowance_above_one(sizing):
    allowance = channel_area.allowance(sizing)
    assert allowance.ratio > 1
    assert allowance.cell == pytest.approx(allowance.devices * allowance.ratio)


def test_main_prints_totals(capsys):
    assert channel_area.main(["--sizing", SIZING]) == 0
    text = capsys.readouterr().out
    assert "| fbcell | load |" in text
    assert "| total |" in text


def test_main_fails_without_sizing(tmp_path, capsys):
    assert channel_area.main(["--sizing", str(tmp_path / "absent.toml")]) == 1
    assert "FAILED" in capsys.readouterr().out
