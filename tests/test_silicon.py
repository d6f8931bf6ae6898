import re
import shutil
from dataclasses import astuple

import pytest

from carrel.analysis import corners, noise, opoint, silicon, spice
from designs import preamp
from designs.preamp import build
from designs.preamp.netlist import channel_netlists, load_sizing

KINDS = ("XWIDE a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=0.73",
         "XNARROW b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=17")
TEMPERATURE_CORNERS = {85: "tt_85", -40: "tt_m40"}
BODY_TC1 = "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"
BODY_TC2 = "tc2 = 2.7e-6"


def need_ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")


def kit_copy(folder, old, new):
    """The kit's resistor models with one piece of text replaced; the original must hold it."""
    text = (corners.kit_root() / silicon.MODELS).read_text()
    assert text.count(old) == 1, f"the kit's model file no longer holds {old!r} once"
    path = folder / "models_resistors.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def channel_text():
    return channel_netlists(load_sizing(build.SIZING), build.SIZING)["preamp_channel"]


# COEFFICIENTS

def test_kinds_at_a_corner_name_fail(tmp_path):
    with pytest.raises(silicon.SiliconError, match="not at 'tt_85'"):
        silicon.kinds(opoint.instances(KINDS[0] + "\n"), "tt_85", None, tmp_path)


def test_corner_name_without_a_header_fails(tmp_path):
    with pytest.raises(silicon.SiliconError, match="need a header text"):
        silicon.read_kit("tt_85", tmp_path)


def test_coefficients_at_nominal_resistance(tmp_path):
    need_ngspice()
    kit = silicon.read_kit(preamp.corner("tt_85"), tmp_path)
    assert astuple(kit.body) == pytest.approx((-1.47e-3 - 5e-7 * 2000, 2.7e-6, 25), rel=1e-5)
    assert astuple(kit.heads) == pytest.approx((-4.3e-4, -1.3e-5, 25), rel=1e-5)
    assert kit.length_offset == pytest.approx(0.0592)


def test_body_coefficient_follows_the_resistor_corner(tmp_path):
    need_ngspice()
    kit = silicon.read_kit(preamp.corner("ss_hh_85"), tmp_path)
    assert kit.body.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300, rel=1e-5)


@pytest.mark.parametrize("old, new, message", [
    (BODY_TC2, "tc2 = 2.7e-6x", "neither a number nor an expression"),
    (BODY_TC1, "tc1 = {-1.47e-3-5e-7*}", "do not evaluate"),
    (BODY_TC1, "tc1 = {-1.47e-3-5e-7*nokit_rs}", "do not evaluate"),
    (BODY_TC2 + " ", "", "gives no tc2"),
    (".model resbody r", ".model nokit_body r", "no .model resbody"),
    ("leff = {l-0.0592}", "leff = {0.9*l}", "leff"),
])
def test_garbled_kit_fails(tmp_path, old, new, message):
    need_ngspice()
    path = kit_copy(tmp_path, old, new)
    with pytest.raises(silicon.SiliconError, match=re.escape(message)):
        silicon.read_kit(preamp.corner("tt_85"), tmp_path / "run", path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(silicon.SiliconError, match="no kit model file"):
        silicon.read_kit(preamp.corner("tt_85"), tmp_path, tmp_path / "nokit/models_resistors.spice")


# FACTOR

def test_factor_is_one_at_tnom_and_the_body_factor_without_heads():
    kit = silicon.Kit("any", silicon.Coefficients(-2.47e-3, 2.7e-6, 25), silicon.Coefficients(-4.3e-4, -1.3e-5, 25),
                      0.0592)
    assert silicon.silicon_factor(1000, 136, kit, 25) == pytest.approx(1)
    assert silicon.silicon_factor(1000, 0, kit, 85) == pytest.approx(1 - 2.47e-3 * 60 + 2.7e-6 * 3600)


@pytest.mark.parametrize("temperature", sorted(TEMPERATURE_CORNERS))
def test_ngspice_resistance_stands_in_the_factor(tmp_path, temperature):
    need_ngspice()
    corner = preamp.corner(TEMPERATURE_CORNERS[temperature])
    kit = silicon.read_kit(corner, tmp_path / "kit")
    plain = "\n".join(KINDS) + "\n"
    measured = silicon.kinds(opoint.instances(plain), corner, kit, tmp_path / "kinds")
    scaled = silicon.silicon_netlist(plain.replace("XWIDE a", "XWIDESI c").replace("XNARROW b", "XNARROWSI d"),
                                     temperature, corner, kit=kit)
    sources = [f"V{node.upper()} {node} 0 dc {silicon.DRIVE}" for node in "abcd"]
    control = [".control", "op"]
    for node in "abcd":
        control += [f"let value = {silicon.DRIVE} / -i(v{node})", f'echo "ohm_{node} = $&value"']
    deck = "\n".join(["one plain and one silicon copy of each kind", corners.header(corner).rstrip(),
                      plain + scaled] + sources + control + [".endc", ".end"]) + "\n"
    found = spice.run(deck, tmp_path / "ratio", expect=[f"ohm_{node}" for node in "abcd"])
    for kind, (plain_node, silicon_node) in zip(measured, ("ac", "bd")):
        ratio = found[f"ohm_{silicon_node}"] / found[f"ohm_{plain_node}"]
        factor = silicon.silicon_factor(kind.body, kind.heads, kit, temperature)
        assert ratio == pytest.approx(factor, rel=0.005), kind.model
        assert (ratio < 1) if temperature > 25 else (ratio > 1), kind.model


# NETLIST REWRITE

def test_rewrite_touches_only_the_xhigh_po_lines(channel_text):
    kit = silicon.Kit("tt_85", silicon.Coefficients(-2.47e-3, 2.7e-6, 25), silicon.Coefficients(-4.3e-4, -1.3e-5, 25),
                      0.0592)
    scale = kit.body.scale(85)
    rewritten = silicon.silicon_netlist(channel_text, 85, preamp.corner("tt_85"), kit=kit)
    before, after = channel_text.split("\n"), rewritten.split("\n")
    assert len(after) == len(before)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    xhigh_po = [index for index, line in enumerate(before)
                if re.search(r"\ssky130_fd_pr__res_xhigh_po_\dp\d\d\s", line)]
    assert len(xhigh_po) == len(noise.xhigh_po_instances(channel_text, "preamp_channel")) > 20
    assert changed == xhigh_po
    for index in changed:
        old, new = before[index].split(), after[index].split()
        assert old[:-1] == new[:-1] and old[-1].startswith("l=") and new[-1].startswith("l=")
        expected = kit.length_offset + (float(old[-1][2:]) - kit.length_offset) * scale
        assert float(new[-1][2:]) == pytest.approx(expected, rel=1e-5)


def test_rewrite_follows_continuation_lines():
    kit = silicon.Kit("tt_85", silicon.Coefficients(-2.47e-3, 0, 25), silicon.Coefficients(0, 0, 25), 0.0592)
    text = "XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69\n+ l=7.02\nRPLAIN a b l=7.02\n"
    rewritten = silicon.silicon_netlist(text, 85, preamp.corner("tt_85"), kit=kit).split("\n")
    assert rewritten[0] == "XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69"
    assert rewritten[1] == f"+ l={0.0592 + (7.02 - 0.0592) * (1 - 2.47e-3 * 60):.6g}"
    assert rewritten[2:] == ["RPLAIN a b l=7.02", ""]


@pytest.mark.parametrize("line", ["XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69",
                                  "XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}",
                                  "XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=2 L=3"])
def test_rewrite_without_one_numeric_length_fails(line):
    kit = silicon.Kit("tt_85", silicon.Coefficients(-2.47e-3, 0, 25), silicon.Coefficients(0, 0, 25), 0.0592)
    with pytest.raises(silicon.SiliconError, match="l="):
        silicon.silicon_netlist(line + "\n", 85, preamp.corner("tt_85"), kit=kit)
