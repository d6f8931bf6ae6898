import math

import pytest

from carrel.analysis import corners
from carrel.benches import noise as bench
from designs import preamp
from designs.preamp.analysis import dc

DECK = preamp.ROOT / "benches/noise.sp"
TEMPLATE = DECK.read_text()
ARGUMENTS = ["--deck", str(DECK), "--cell", dc.CELL]


def environment(tmp_path, header=True, netlist=True):
    values = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt_27"}
    if header:
        path = tmp_path / "header.spice"
        path.write_text(corners.header(preamp.corner("tt_27")) + ".param cdet=15p\n.param cload=1p\n")
        values["SIGNOFF_HEADER"] = str(path)
    if netlist:
        values["SIGNOFF_NETLIST"] = str(dc.NETLIST)
    return values


# DECK

def test_stand_ins_go_at_the_marker_and_the_header_after_the_defaults():
    text = bench.deck(TEMPLATE, "header.spice", "cells.spice", [])
    lines = text.splitlines()
    assert lines[0] == TEMPLATE.splitlines()[0]
    defaults = next(index for index, line in enumerate(lines) if line.startswith(".param vdd="))
    assert defaults < lines.index(".include header.spice") < lines.index(".control")
    assert lines.count(bench.MARKER) == 1


@pytest.mark.parametrize("template", [
    TEMPLATE.replace(bench.MARKER + "\n", ""),
    TEMPLATE.replace(bench.MARKER, bench.MARKER + "\n" + bench.MARKER),
    "* no title\n" + TEMPLATE,
    TEMPLATE.replace(".control", ".endc", 1),
])
def test_garbled_templates_fail(template):
    with pytest.raises(bench.BenchError):
        bench.deck(template, "header.spice", "cells.spice", [])


def test_marker_after_the_control_block_fails():
    template = TEMPLATE.replace(bench.MARKER + "\n", "").replace(".endc", bench.MARKER + "\n.endc")
    with pytest.raises(bench.BenchError):
        bench.deck(template, "header.spice", "cells.spice", [])


# ENVIRONMENT

@pytest.mark.parametrize("header, netlist", [(False, True), (True, False)])
def test_missing_inputs_fail(tmp_path, monkeypatch, header, netlist):
    values = environment(tmp_path, header, netlist)
    with pytest.raises(bench.BenchError):
        bench.run(values, TEMPLATE, dc.CELL)
    monkeypatch.setattr(bench.os, "environ", values)
    assert bench.main(ARGUMENTS) == 1


def test_a_netlist_that_is_not_there_fails(tmp_path):
    values = environment(tmp_path)
    values["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    with pytest.raises(bench.BenchError):
        bench.run(values, TEMPLATE, dc.CELL)


def test_a_garbled_netlist_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(dc.NETLIST.read_text().replace(".ends preamp_channel", ""))
    values = environment(tmp_path)
    values["SIGNOFF_NETLIST"] = str(garbled)
    monkeypatch.setattr(bench.os, "environ", values)
    assert bench.main(ARGUMENTS) == 1


# THE CHANNEL AT TT_27

def test_every_body_has_a_stand_in_and_the_parts_add_up(tmp_path):
    figures, parts = bench.run(environment(tmp_path), TEMPLATE, dc.CELL)
    bodies = [name for name in parts if name.split(".")[-1].startswith("xr")]
    assert len(bodies) == sum(1 for line in dc.NETLIST.read_text().splitlines()
                              if "res_xhigh_po" in line and line.startswith("XR"))
    assert math.sqrt(sum(value * value for value in parts.values())) == pytest.approx(figures["enc_e"], rel=1e-3)
    assert 2000 < figures["enc_e"] < 3500
