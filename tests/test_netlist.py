import copy
import re

import pytest

from carrel.netlist import SizingError
from designs.preamp.netlist import (CHANNEL_NAME, CHANNEL_PINS, cell_pins, channel_netlists, load_sizing, render_cell,
                                     section)

SIZING = "designs/preamp/sizing.toml"


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def netlists(sizing):
    return channel_netlists(sizing, SIZING)


def changed(sizing, path, value):
    """A copy of the sizing with one entry set, or removed when value is None."""
    result = copy.deepcopy(sizing)
    *parents, last = path.split(".")
    target = result
    for key in parents:
        target = target[key]
    if value is None:
        del target[last]
    else:
        target[last] = value
    return result


def subcircuits(text):
    return {match.group(1): match.group(2).split() for match in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.M)}


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# SIZING FILE

def test_missing_field_names_the_key(sizing):
    with pytest.raises(SizingError, match=r"stage2\.input: no 'nf'"):
        section(changed(sizing, "stage2.input.nf", None), "stage2")


def test_misspelt_field_names_the_key(sizing):
    broken = changed(sizing, "stage2.input.widht", 70.0)
    with pytest.raises(SizingError, match=r"stage2\.input: unknown key 'widht'"):
        section(broken, "stage2")


@pytest.mark.parametrize("field, value, message", [
    ("dummies", -1, "bias.start_sense.dummies: -1 is not a whole number of 0 or more"),
    ("dummies", 0.5, "bias.start_sense.dummies: 0.5 is not a whole number of 0 or more"),
    ("dummies", True, "bias.start_sense.dummies: True is not a whole number of 0 or more"),
    ("rows", 0, "bias.start_sense.rows: 0 is not a whole number of 1 or more"),
])
def test_a_drawing_field_out_of_range_names_the_key(sizing, field, value, message):
    with pytest.raises(SizingError, match=message):
        section(changed(sizing, f"bias.start_sense.{field}", value), "bias")


@pytest.mark.parametrize("field, value", [("dummies", 0), ("dummies", 2), ("rows", 1)])
def test_a_drawing_field_leaves_the_netlist_as_it_was(sizing, netlists, field, value):
    drawn = channel_netlists(changed(sizing, f"bias.start_sense.{field}", value), SIZING)
    assert drawn == netlists


def test_a_drawing_field_on_a_resistor_stops(sizing):
    with pytest.raises(SizingError, match=r"bias\.core_resistor: unknown key 'dummies'"):
        section(changed(sizing, "bias.core_resistor.dummies", 0), "bias")


def test_misspelt_device_names_the_key(sizing):
    broken = changed(sizing, "stage3.inptu", sizing["stage3"]["input"])
    with pytest.raises(SizingError, match=r"stage3\.inptu is not a device"):
        section(broken, "stage3")


def test_missing_device_names_the_key(sizing):
    with pytest.raises(SizingError, match=r"stage2\.load is missing"):
        section(changed(sizing, "stage2.load", None), "stage2")


def test_missing_bias_device_names_the_key(sizing):
    with pytest.raises(SizingError, match=r"bias\.start_switch is missing"):
        section(changed(sizing, "bias.start_switch", None), "bias")


def test_incomplete_shift_network_names_the_key(sizing):
    with pytest.raises(SizingError, match=r"stage3\.bypass is missing"):
        section(changed(sizing, "stage3.bypass", None), "stage3")


@pytest.mark.parametrize("path, value", [("stage2.input.w", -70.0), ("stage2.feedback.l", -4.0),
                                         ("stage3.miller.w", 0.0), ("bias.branch.nf", -2)])
def test_value_that_is_not_positive_names_the_key(sizing, path, value):
    with pytest.raises(SizingError, match=re.escape(f"{path}: {value!r} is not positive")):
        section(changed(sizing, path, value), path.split(".")[0])


def test_width_under_kit_minimum_names_the_key(sizing):
    broken = changed(sizing, "stage2.input", {"flavour": "nfet_01v8_lvt", "w": 0.4, "l": 0.35, "nf": 1})
    with pytest.raises(SizingError, match=r"stage2\.input: .*finger width 0.4 um is under the 0.42 um minimum"):
        section(broken, "stage2")


def test_width_at_kit_minimum_passes(sizing):
    fine = changed(sizing, "stage2.input", {"flavour": "nfet_01v8_lvt", "w": 0.42, "l": 0.35, "nf": 1})
    assert section(fine, "stage2")["input"].w == 0.42


def test_fraction_of_fingers_stops(sizing):
    with pytest.raises(SizingError, match=r"stage2\.input\.nf: 14\.5 is not a whole number"):
        section(changed(sizing, "stage2.input.nf", 14.5), "stage2")


def test_unknown_flavour_names_the_key(sizing):
    broken = changed(sizing, "stage2.input.flavour", "nokit_nfet")
    with pytest.raises(SizingError, match=r"stage2\.input: no MOS flavour 'nokit_nfet'"):
        section(broken, "stage2")


def test_garbled_file_stops(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[stage2.input\nflavour = nfet\n")
    with pytest.raises(SizingError, match="sizing.toml"):
        load_sizing(path)


def test_unknown_section_stops(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[stage4.input]\nw = 1.0\n")
    with pytest.raises(SizingError, match=r"unknown section \[stage4\]"):
        load_sizing(path)


# RENDERED NETLISTS

def test_channel_holds_exactly_its_six_pins_in_order(netlists):
    assert subcircuits(netlists[CHANNEL_NAME])[CHANNEL_NAME] == list(CHANNEL_PINS)
    assert CHANNEL_PINS == ("in", "tin", "out", "vdd", "vdd_out", "vss")


def test_no_own_subcircuit_instance_carries_m(netlists):
    text = netlists[CHANNEL_NAME]
    own = set(subcircuits(text))
    for words in instance_lines(text):
        keys = {word.split("=", 1)[0].lower() for word in words if "=" in word}
        if words[-1] in own:
            assert "m" not in keys, words
        assert "mult" not in keys, words


def test_every_instance_of_an_own_cell_fills_its_ports(netlists):
    text = netlists[CHANNEL_NAME]
    ports = subcircuits(text)
    for words in instance_lines(text):
        if words[-1] in ports:
            assert len(words) - 2 == len(ports[words[-1]]), words


def test_stage_one_renders_as_the_signed_off_cell(sizing, netlists):
    cell = render_cell("fbcell", section(sizing, "fbcell"), SIZING)
    assert cell in netlists[CHANNEL_NAME]
    assert cell_pins(section(sizing, "fbcell")) == ["in", "out", "vdd", "vss", "vbp", "vbn", "vbc", "vbs"]


def test_stage_forms(netlists):
    ports = subcircuits(netlists[CHANNEL_NAME])
    assert ports["fbcell_stage2"] == ["in", "out", "vdd", "vss", "vbp", "vbn", "vbo"]
    assert ports["fbcell_stage3"] == ["in", "out", "vdd", "vss", "vbp", "vbn", "vbs", "vbo"]
    stage2, stage3 = netlists["fbcell_stage2"], netlists["fbcell_stage3"]
    assert "XMCASCODE" not in stage2 and "XRSHIFT" not in stage2 and "XCMILLER drain sum" in stage2
    assert "XRSERIES0 in" in stage2 and "XMOFFSET sum vbo" in stage2
    assert "XCMILLER drain sum" in stage3 and "XRSHIFT0 drain gate" in stage3


def test_stage_three_runs_from_vdd_out(netlists):
    line = next(words for words in instance_lines(netlists[CHANNEL_NAME]) if words[0] == "XSTAGE3")
    assert line[1:5] == ["stage2", "out", "vdd_out", "vss"]


def test_no_ideal_element_in_the_channel(netlists):
    for line in netlists[CHANNEL_NAME].splitlines():
        if line and not line.startswith(("*", ".")):
            assert line[0] == "X", line
