import math
import shutil
from pathlib import Path

import numpy
import pytest
import sympy

from carrel.analysis import corners, noise, opoint, poles, spice
from designs import preamp
from designs.preamp.analysis import bench, gain_cell, stage_noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
KT = noise.BOLTZMANN * (27 + noise.KELVIN)
BAND = preamp.NOISE_BAND
RESISTOR_GROUPS = ("shift resistor", "feedback resistor", "stage-2 input resistor",
                   "xrrefs via vbs", "xrrefc via vbc", "xrcb via vbc")


def need_ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")


# STAGE 1 AT TT_27

@pytest.fixture(scope="module")
def measurement(tmp_path_factory):
    need_ngspice()
    return stage_noise.measure("tt_27", tmp_path_factory.mktemp("noise"))


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    need_ngspice()
    return bench.operating_point(preamp.corner("tt_27"), tmp_path_factory.mktemp("point"))


def test_hand_formula_matches_ngspice_tt_27(measurement):
    measurement.judge()


@pytest.mark.xfail(strict=True, reason="miss:kit_channel_noise_above_long_channel")
def test_kit_channel_noise_is_near_the_long_channel_value(measurement):
    for path, (kit, long_channel) in measurement.gammas.items():
        assert kit == pytest.approx(long_channel, rel=noise.TOLERANCE), f"{path}: kit {kit:.2f}, EKV {long_channel:.2f}"


def test_resistor_terms_match_ngspice_tt_27(measurement):
    hand, _ = noise.group_shares(measurement.hand)
    for group in RESISTOR_GROUPS:
        ratio = math.sqrt(hand[group] / measurement.spice_groups[group])
        assert abs(ratio - 1) <= noise.TOLERANCE, f"{group}: hand over ngspice {ratio:.3f}"


def test_network_matches_poles(point):
    values = bench.values(point)
    response = gain_cell.closed_loop(bench.OPTIONS, values, 15e-12)
    network = stage_noise.stage_network(values, 15e-12)
    frequencies = numpy.array([1e3, 1e6, 3e7, 1e9])
    expected = numpy.array([response(frequency) for frequency in frequencies])
    assert numpy.allclose(network.between("in", poles.GROUND)(frequencies), expected, rtol=1e-6)


# HAND FORMULA

def test_grid_spans_its_band():
    frequencies = noise.grid((1e3, 1e6), points=10)
    assert frequencies[0] == pytest.approx(1e3) and frequencies[-1] == pytest.approx(1e6)
    assert len(frequencies) == 31


@pytest.mark.parametrize("band", [(1e6, 1e3), (0.0, 1e9), (1e3, 1e3)])
def test_a_band_that_runs_nowhere_fails(band):
    with pytest.raises(noise.NoiseError, match="band"):
        noise.grid(band)


def test_resistor_with_capacitor_is_kt_over_c():
    ohms, farads = 100e3, 1e-12
    conductance, capacitance = sympy.symbols("g c", positive=True)
    network = poles.Network([poles.Element("G", "out", poles.GROUND, conductance),
                             poles.Element("C", "out", poles.GROUND, capacitance)],
                            {conductance: 1 / ohms, capacitance: farads})
    term = noise.Term("r", ("xr",), noise.white(4 * KT / ohms), network.between("out", poles.GROUND))
    power = noise.shares([term], BAND)[0].power
    corner = 1 / (2 * math.pi * ohms * farads)
    band = 2 / math.pi * (math.atan(BAND[1] / corner) - math.atan(BAND[0] / corner))
    assert power == pytest.approx(KT / farads * band, rel=1e-4)
    assert power == pytest.approx(KT / farads, rel=0.005)


def test_gamma_runs_from_weak_to_strong_inversion():
    thermal_voltage = KT / noise.ELECTRON
    weak = {"gm": 1e-3 / (1.3 * thermal_voltage), "id": 1e-3, "gmbs": 0.3e-3 / (1.3 * thermal_voltage)}
    strong = {"gm": 1e-3 / (1.3 * thermal_voltage * 1e4), "id": 1e-3, "gmbs": 0.3e-3 / (1.3 * thermal_voltage * 1e4)}
    assert noise.gamma(weak, 27) == pytest.approx(1.3 / 2, rel=1e-6)
    assert noise.gamma(strong, 27) == pytest.approx(1.3 * 2 / 3, rel=1e-3)


def test_no_current_fails():
    with pytest.raises(noise.NoiseError):
        noise.gamma({"gm": 1e-3, "id": 0.0, "gmbs": 0.0}, 27)


# TOLERANCE

def judge(hand_rms, spice_rms, hand_gain=1e-7, spice_gain=None):
    """Two groups; the gains default to equal ENCs so that only the groups are judged."""
    hand = {group: value ** 2 for group, value in hand_rms.items()}
    spice_side = {group: value ** 2 for group, value in spice_rms.items()}
    if spice_gain is None:
        spice_gain = hand_gain * math.sqrt(sum(spice_side.values()) / sum(hand.values()))
    return noise.compare(hand, spice_side, hand_gain, spice_gain)


@pytest.mark.parametrize("ratio", [1.24, 0.76])
def test_group_inside_tolerance_passes(ratio):
    rows, _, _ = judge({"big": ratio, "other": 1.0}, {"big": 1.0, "other": 1.0})
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("ratio", [1.26, 0.74])
def test_group_just_past_tolerance_fails(ratio):
    with pytest.raises(noise.NoiseCheckError, match="big"):
        judge({"big": ratio, "other": 1.0}, {"big": 1.0, "other": 1.0})


@pytest.mark.parametrize("ratio, fails", [(1.24, False), (1.26, True), (0.76, False), (0.74, True)])
def test_enc_tolerance(ratio, fails):
    groups = {"big": 1.0, "other": 1.0}
    if fails:
        with pytest.raises(noise.NoiseCheckError, match="ENC"):
            judge(groups, groups, hand_gain=1e-7, spice_gain=ratio * 1e-7)
    else:
        judge(groups, groups, hand_gain=1e-7, spice_gain=ratio * 1e-7)


def test_small_groups_are_not_judged():
    rows, _, _ = judge({"big": 1.0, "small": 0.2}, {"big": 1.0, "small": 0.1})
    assert [row.judged for row in rows] == [True, False]


@pytest.mark.parametrize("hand_small, spice_small", [(0.26, 0.13), (0.13, 0.26)])
def test_share_is_taken_from_the_larger_side(hand_small, spice_small):
    with pytest.raises(noise.NoiseCheckError, match="small"):
        judge({"big": 1.0, "small": hand_small}, {"big": 1.0, "small": spice_small})


def test_nan_power_fails():
    with pytest.raises(noise.NoiseError):
        judge({"big": 1.0, "other": float("nan")}, {"big": 1.0, "other": 1.0})


def test_unequal_groups_fail():
    with pytest.raises(noise.NoiseError):
        judge({"big": 1.0, "other": 1.0}, {"big": 1.0, "another": 1.0})


@pytest.mark.parametrize("high, low, expected", [(0.02, -0.005, 0.02), (0.005, -0.02, -0.02)])
def test_peak_takes_the_larger_excursion(high, low, expected):
    assert bench.peak({"spice_high": high, "spice_low": low}, "spice") == expected


# NGSPICE SUMMARY

GROUPS = {"input": ("x1.xmin",), "r1": ("x1.xr1",)}
ALIASES = {"rbody0": "x1.xr1"}


def summary():
    return (CASES / "noise_summary.txt").read_text()


def test_summary_groups():
    total, leaves = noise.read_summary(summary())
    assert total == pytest.approx(5e-4)
    powers = noise.spice_powers(leaves, GROUPS, ALIASES)
    assert powers["input"] == pytest.approx(16e-8, rel=1e-5)
    assert powers["r1"] == pytest.approx(9e-8, rel=1e-5)


def test_summary_missing_term_fails():
    _, leaves = noise.read_summary(summary())
    with pytest.raises(noise.NoiseError, match="x1.xmsink"):
        noise.spice_powers(leaves, {**GROUPS, "sink": ("x1.xmsink",)}, ALIASES)


def test_summary_missing_line_fails():
    text = "\n".join(line for line in summary().splitlines() if "rend2_thermal" not in line)
    with pytest.raises(noise.NoiseError, match="sum"):
        noise.read_summary(text)


def test_summary_generator_of_no_term_fails():
    _, leaves = noise.read_summary(summary())
    with pytest.raises(noise.NoiseError, match="no noise term"):
        noise.spice_powers(leaves, {"input": ("x1.xmin",)}, {})


def test_summary_nan_fails():
    text = summary().replace("onoise_total.m.x1.xmin.msky130_fd_pr__nfet_01v8_lvt.id = 4.000000e-04",
                             "onoise_total.m.x1.xmin.msky130_fd_pr__nfet_01v8_lvt.id = nan")
    with pytest.raises(noise.NoiseError):
        noise.read_summary(text)


def test_log_without_noise_result_fails():
    text = "\n".join(line for line in summary().splitlines() if not line.startswith("onoise_total"))
    with pytest.raises(noise.NoiseError, match="no integrated noise"):
        noise.read_summary(text)


@pytest.mark.parametrize("paths", [("x1", "x1.xr1"), ("x1.xr1", "x1")])
def test_owner_takes_the_longest_path(paths):
    assert noise.owner("r.x1.xr1.x0.rend1_thermal", paths, {}) == "x1.xr1"


# XHIGH_PO BODY STAND-IN

def test_netlist_without_xhigh_po_gives_no_stand_in():
    assert noise.body_stand_ins((CASES / "noise_flat.sp").read_text(), {}, {}) == []


def test_stand_in_inside_a_subcircuit():
    text = (CASES / "noise_nested.sp").read_text()
    (_, instance), = noise.xhigh_po_instances(text)
    heads = {noise.head_key(instance): 184.0}
    stand_in, = noise.body_stand_ins(text, {"x1.xr1": 22142.3}, heads)
    assert stand_in.path == "x1.xr1"
    assert stand_in.body == pytest.approx(22142.3 - 184.0)
    assert "FBODY0 x1.xr1.x0.t1 x1.xr1.x0.t2 VBODY0 1" in stand_in.lines


def test_stand_in_of_a_cell_placed_at_a_path():
    text = bench.NETLIST.read_text()
    found = noise.xhigh_po_instances(text, cell="fbcell", path="xdut")
    assert [path for path, _ in found] == ["xdut.xrshift0", "xdut.xrshift1", "xdut.xrfeedback0",
                                           "xdut.xrfeedback1", "xdut.xrfeedback2", "xdut.xrfeedback3"]


def test_garbled_instance_fails():
    with pytest.raises(noise.NoiseError, match="three nodes"):
        noise.xhigh_po_instances((CASES / "noise_garbled.sp").read_text())


def test_missing_value_fails():
    text = (CASES / "noise_nested.sp").read_text()
    (_, instance), = noise.xhigh_po_instances(text)
    with pytest.raises(noise.NoiseError, match="no measured value"):
        noise.body_stand_ins(text, {}, {noise.head_key(instance): 184.0})


def test_unknown_subcircuit_fails():
    with pytest.raises(noise.NoiseError, match="neither"):
        noise.xhigh_po_instances("deck\nX1 a b nokit_holder\n.end\n")


def test_body_is_the_value_less_both_heads(tmp_path):
    need_ngspice()
    instance, = opoint.instances("XR1 a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=0.73\n")
    heads = noise.read_heads([instance], preamp.corner("tt_27"), tmp_path)
    head = 188.2 / (1.41 - 0.056 + 1.41)        # kit: rhead0 = 188.2 / (weff + 1.41), weff = w - 0.056 at tt
    assert heads[noise.head_key(instance)] == pytest.approx(2 * head, rel=1e-4)
    stand_in, = noise.body_stand_ins("deck\n" + "XR1 a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=0.73\n",
                                     {"xr1": 1126.9}, heads)
    body = 2000.0 * (0.73 - 0.0592) / (1.41 - 0.056)  # kit: rbody0 = rs leff / weff at tt
    assert stand_in.body == pytest.approx(body, rel=1e-3)


def test_stand_in_gives_four_kt_r(tmp_path):
    need_ngspice()
    corner = preamp.corner("tt_27")
    circuit = "XR1 kit 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.014\nIKIT 0 kit dc 1u ac 1\n"
    value = spice.run("value\n" + corners.header(corner) + circuit
                      + ".control\nop\nlet ohms = v(kit) / 1u\necho \"ohms = $&ohms\"\n.endc\n.end\n",
                      tmp_path / "value", expect=("ohms",))["ohms"]
    instances = noise.xhigh_po_instances(circuit)
    heads = noise.read_heads([instance for _, instance in instances], corner, tmp_path / "heads")
    stand_ins = noise.body_stand_ins(circuit, {"xr1": value}, heads)
    density = spice.run("stand-in\n" + corners.header(corner) + circuit + noise.stand_in_text(stand_ins)
                        + ".control\nnoise v(kit) IKIT lin 1 1meg 1meg\nlet density = onoise_spectrum\n"
                        + "echo \"density = $&density\"\n.endc\n.end\n", tmp_path / "noise",
                        expect=("density",))["density"]
    assert density == pytest.approx(math.sqrt(4 * KT * value), rel=0.01)
