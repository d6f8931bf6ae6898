import pytest

from carrel.analysis import corners, opoint, spice
from designs import preamp

CELL = """* cell
.subckt pair in out vss
XMA out in vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35
+ nf=2
XRA out in vss sky130_fd_pr__res_xhigh_po_1p41 l=0.73
XCA in out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends pair
"""


def test_instances_join_continuation_lines():
    found = opoint.instances(CELL, "pair")
    assert [(instance.name, instance.kind) for instance in found] == [
        ("xma", "mos"), ("xra", "resistor"), ("xca", "capacitor")]
    assert found[0].nodes == ("out", "in", "vss", "vss")
    assert found[0].parameters == {"w": "10", "l": "0.35", "nf": "2"}


def test_missing_cell_fails():
    with pytest.raises(opoint.OperatingPointError, match="nokit_cell"):
        opoint.instances(CELL, "nokit_cell")


def test_bench_circuit_drops_title_and_control():
    title, circuit = opoint.bench_circuit("my bench\nR1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert title == "my bench"
    assert circuit == "R1 a 0 1\n"


def test_empty_bench_fails():
    with pytest.raises(opoint.OperatingPointError):
        opoint.bench_circuit("")


def values(devices, passives, drop=None, change=None):
    figures = {}
    for path, _ in devices:
        for name in opoint.MOS_VALUES:
            figures[f"{path.replace('.', '_')}__{name}"] = 1e-3
    for index, _ in enumerate(passives):
        figures[f"passive_{index}"] = 1000.0
    if drop:
        del figures[drop]
    if change:
        figures.update(change)
    return figures


def parsed():
    found = opoint.instances(CELL, "pair")
    devices = [("xdut.xma", found[0])]
    passives = [("xdut.xra", found[1]), ("xdut.xca", found[2])]
    return devices, passives


def test_read_takes_every_value():
    devices, passives = parsed()
    point = opoint.read(values(devices, passives), preamp.corner("tt_27"), devices, passives)
    assert point.mos["xdut.xma"]["gm"] == 1e-3
    assert point.resistors == {"xdut.xra": 1000.0}
    assert point.capacitors == {"xdut.xca": 1000.0}


def test_missing_value_fails():
    devices, passives = parsed()
    with pytest.raises(opoint.OperatingPointError, match="no gds"):
        opoint.read(values(devices, passives, drop="xdut_xma__gds"), preamp.corner("tt_27"), devices, passives)


def test_missing_passive_fails():
    devices, passives = parsed()
    with pytest.raises(opoint.OperatingPointError, match="xdut.xca"):
        opoint.read(values(devices, passives, drop="passive_1"), preamp.corner("tt_27"), devices, passives)


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_passive_that_is_not_positive_fails(value):
    devices, passives = parsed()
    with pytest.raises(opoint.OperatingPointError, match="not a positive"):
        opoint.read(values(devices, passives, change={"passive_0": value}), preamp.corner("tt_27"), devices,
                    passives)


# RUNNER AND CORNERS

def test_figures_take_only_named_numbers():
    assert spice.figures("a1 = 57.5\nnoise stuff\nb = 1e-9\n") == {"a1": 57.5, "b": 1e-9}


@pytest.mark.parametrize("text", ["a1 = high\n", "a1 = nan\n", "a1 = 1\na1 = 2\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(spice.SpiceError):
        spice.figures(text)


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="no result line for a2"):
        spice.figures("a1 = 1\n", expect=("a1", "a2"))


def test_ngspice_error_fails(tmp_path):
    deck = "broken\nR1 a 0 nokit_value\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


RECOVERED_LOG = """Warning: singular matrix:  check node x1.t1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_singular_matrix_that_gmin_stepping_recovers_passes():
    assert spice.problems(RECOVERED_LOG) == []


def test_dynamic_gmin_failure_that_true_gmin_recovers_passes():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node in\n\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert spice.problems(log) == []


def test_every_stepping_failed_fails():
    log = ("Warning: singular matrix:  check node in\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")
    assert len(spice.problems(log)) == 3


def test_singular_matrix_alone_fails():
    assert spice.problems("Warning: singular matrix:  check node x1.t1\n") != []


def test_singular_matrix_with_failed_stepping_fails():
    log = RECOVERED_LOG.replace("Dynamic gmin stepping completed", "Dynamic gmin stepping failed")
    assert len(spice.problems(log)) == 2


def test_run_many_reports_every_failure(tmp_path):
    good = "good\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet v = v(a)\necho \"volts = $&v\"\n.endc\n.end\n"
    bad = "bad\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="1 of 2 runs failed"):
        spice.run_many({"good": (good, ("volts",)), "bad": (bad, ("volts",))}, tmp_path, workers=2, progress=None)


def test_locked_corners_are_read_in_order():
    names = [corner.name for corner in preamp.locked_corners()]
    assert len(names) == 15 and names[0] == "tt_27" and "ff_hh_85_1v14" in names


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="nokit_corner"):
        preamp.corner("nokit_corner")


def test_unknown_process_fails():
    with pytest.raises(corners.CornerError, match="process"):
        corners.Corner("odd", "xx", 1.2, 27)


def test_header_names_the_passive_corner():
    header = corners.header(preamp.corner("ss_hh_85"))
    assert "parameters_fet_ss.spice" in header and "parameters_res_high.spice" in header
    assert "res_high__cap_high.spice" in header and ".temp 85" in header


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match="no sky130A model library"):
        corners.header(preamp.corner("tt_27"))
