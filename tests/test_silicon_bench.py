import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from carrel.analysis import corners, spice
from designs import preamp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "benches/silicon.py"
NETLIST = ROOT / "build/netlist/preamp_channel.spice"
FIGURE = re.compile(r"idd_ma = (\S+)\n")

# Kit values of the xhigh_po body at the nominal resistor corner
BODY_TC1 = -1.47e-3 - 5e-7 * 2000       # 1/K, sw_sky130_fd_pr__res_xhigh_po_rs = 2000
BODY_TC2 = 2.7e-6                       # 1/K^2
TNOM = 25                               # C
LENGTH_OFFSET = 0.0592                  # um, l less leff

spec = importlib.util.spec_from_file_location("silicon_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def need(path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not Path(path).is_file():
        pytest.fail(f"no {path}; run make build")


def header(folder, corner="tt_85"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(corners.header(preamp.corner(corner)))
    return path


def run(folder, netlist, corner="tt_85", drop=()):
    settings = {"SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": f"{preamp.corner(corner).temp:g}",
                "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header(folder, corner)),
                "SIGNOFF_NETLIST": str(netlist)}
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({key: value for key, value in settings.items() if key not in drop})
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=300)


def stand_in(folder, load="1k", lift=0):
    text = (CASES / "silicon_stand_in.spice").read_text()
    assert text.count(".param load=1k lift=0\n") == 1
    path = folder / "stand_in.spice"
    path.write_text(text.replace(".param load=1k lift=0\n", f".param load={load} lift={lift}\n"))
    return path


def failed(result):
    return result.returncode != 0 and "idd_ma" not in result.stdout and result.stderr.startswith("silicon: ")


# CHANNEL AT 85 C

@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    need(NETLIST)
    folder = tmp_path_factory.mktemp("silicon_tt_85")
    result = run(folder, NETLIST)
    assert result.returncode == 0, result.stderr
    match = FIGURE.fullmatch(result.stdout)
    assert match, result.stdout
    plain = spice.run(bench.op_deck(folder / "header.spice", NETLIST), folder / "plain", expect=(bench.CURRENT,))
    return float(match.group(1)), plain[bench.CURRENT] * 1e3, folder / "run/silicon.spice"


def test_silicon_current_is_above_the_kit_value_when_hot(hot):
    silicon_ma, plain_ma, _ = hot
    assert 1.10 < silicon_ma / plain_ma < 1.25


def test_body_length_follows_the_hand_calculation(hot):
    *_, written = hot
    step = 85 - TNOM
    scale = 1 + BODY_TC1 * step + BODY_TC2 * step * step
    before = re.search(r"^XRCORE0 .* l=(\S+)$", NETLIST.read_text(), re.MULTILINE | re.IGNORECASE)
    after = re.search(r"^XRCORE0 .* l=(\S+)$", written.read_text(), re.MULTILINE | re.IGNORECASE)
    assert before and after
    expected = LENGTH_OFFSET + (float(before.group(1)) - LENGTH_OFFSET) * scale
    assert float(after.group(1)) == pytest.approx(expected, rel=1e-4)


def test_header_sets_the_resistor_corner(tmp_path):
    need(NETLIST)
    kit = bench.read_kit(header(tmp_path, "ss_hh_85"), "ss_hh_85", tmp_path / "kit")
    assert kit.body.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300, rel=1e-5)
    assert kit.length_offset == pytest.approx(LENGTH_OFFSET)


@pytest.mark.parametrize("count", [0, 2])
def test_header_without_one_resistor_model_file_fails(tmp_path, count):
    text = corners.header(preamp.corner("tt_85"))
    line = next(line for line in text.splitlines() if line.endswith("/models_resistors.spice"))
    path = tmp_path / "header.spice"
    path.write_text(text.replace(line + "\n", (line + "\n") * count))
    with pytest.raises(bench.BenchError, match=f"includes {count} resistor model files"):
        bench.read_kit(path, "tt_85", tmp_path / "kit")


# SANITY LIMITS

@pytest.mark.parametrize("load, current_ma", [("612", 1.2 / 612e-3), ("594", None)])
def test_supply_current_either_side_of_2_ma(tmp_path, load, current_ma):
    need(CASES / "silicon_stand_in.spice")
    result = run(tmp_path, stand_in(tmp_path, load=load))
    if current_ma is None:
        assert failed(result) and "outside 0 to 2 mA" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert float(FIGURE.fullmatch(result.stdout).group(1)) == pytest.approx(current_ma, abs=0.005)


def test_a_node_over_the_rail_fails(tmp_path):
    need(CASES / "silicon_stand_in.spice")
    result = run(tmp_path, stand_in(tmp_path, lift=0.11))
    assert failed(result) and "xdut.lifted 1.310 V" in result.stderr


@pytest.mark.parametrize("value, passes", [
    (1.299, True), (1.301, False), (-0.099, True), (-0.101, False)])
def test_node_limits(value, passes):
    nodes = {"vdd": 1.2, "xdut.node": value}
    if passes:
        bench.judge(1e-3, nodes, 1.2)
    else:
        with pytest.raises(bench.BenchError, match="xdut.node"):
            bench.judge(1e-3, nodes, 1.2)


@pytest.mark.parametrize("current, passes", [(1.999e-3, True), (2.001e-3, False), (1e-9, True), (0, False),
                                              (-1e-6, False)])
def test_current_limits(current, passes):
    if passes:
        bench.judge(current, {"vdd": 1.2}, 1.2)
    else:
        with pytest.raises(bench.BenchError, match="mA"):
            bench.judge(current, {"vdd": 1.2}, 1.2)


def test_no_node_voltage_fails():
    with pytest.raises(bench.BenchError, match="no node voltage"):
        bench.judge(1e-3, {}, 1.2)


# MISSING AND GARBLED INPUT

def test_missing_netlist_fails(tmp_path):
    assert failed(run(tmp_path, tmp_path / "nokit_channel.spice"))


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_TEMP", "SIGNOFF_DIR"])
def test_unset_setting_fails(tmp_path, name):
    result = run(tmp_path, CASES / "silicon_stand_in.spice", drop=(name,))
    assert failed(result) and name in result.stderr


@pytest.mark.parametrize("case, message", [
    ("silicon_no_length.spice", "needs exactly one l= setting"),
    ("silicon_no_xhigh_po.spice", "no res_xhigh_po instance"),
    ("silicon_truncated.spice", "ngspice exited"),
    ("silicon_unknown_cell.spice", "ngspice exited"),
])
def test_garbled_netlist_fails(tmp_path, case, message):
    need(CASES / case)
    result = run(tmp_path, CASES / case)
    assert failed(result) and message in result.stderr
