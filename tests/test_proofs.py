import math
import re
import shutil
from pathlib import Path

import pytest
import sympy

from carrel.analysis import noise, opoint, poles
from designs.preamp.analysis import channel, dc, gain_cell, proofs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/proofs"
RUN = CASES / "run"
NOISE_LOG = "spec/noise/tt_27_cdet_15p_cload_1p/command.log"


# GAIN

@pytest.mark.parametrize("factor", [1.1499, 0.8501])
def test_gain_just_inside_the_tolerance_passes(factor):
    assert proofs.compare_gain(2.0, 2.0 * factor).passed


@pytest.mark.parametrize("factor", [1.1501, 0.8499])
def test_gain_just_past_the_tolerance_fails(factor):
    assert not proofs.compare_gain(2.0, 2.0 * factor).passed


def test_gain_of_the_other_sign_fails():
    assert not proofs.compare_gain(2.06, -2.04).passed
    assert not proofs.compare_gain(-2.06, 2.04).passed


@pytest.mark.parametrize("model", [math.nan, math.inf])
def test_gain_that_is_no_number_fails(model):
    with pytest.raises(proofs.ProofError):
        proofs.compare_gain(2.06, model)


# NOISE TERMS

BENCH = {"input": 1600.0 ** 2, "load": 1000.0 ** 2, "feedback": 620.0 ** 2, "small": 300.0 ** 2, "tiny": 100.0 ** 2}


def judge(hand, bench=BENCH, enc=None):
    bench_enc = math.sqrt(sum(bench.values()))
    hand_enc = math.sqrt(sum(hand.values())) if enc is None else enc
    rows = proofs.compare_noise(hand, bench, bench_enc, hand_enc)
    return {row.comparison.figure: row for row in rows}


def scaled(group, factor):
    hand = dict(BENCH)
    hand[group] = BENCH[group] * factor ** 2
    return hand


def test_equal_sides_pass_and_judge_only_large_groups():
    rows = judge(dict(BENCH))
    assert all(row.passed for row in rows.values())
    assert [name for name, row in rows.items() if row.judged] == ["enc_e", "input", "load", "feedback"]


@pytest.mark.parametrize("factor", [1.2499, 0.7501])
def test_judged_group_just_inside_the_tolerance_passes(factor):
    assert judge(scaled("feedback", factor))["feedback"].passed


@pytest.mark.parametrize("factor", [1.2501, 0.7499])
def test_judged_group_just_past_the_tolerance_fails(factor):
    assert not judge(scaled("feedback", factor))["feedback"].passed


def test_factor_of_two_in_one_term_fails():
    assert not judge(scaled("load", 2.0))["load"].passed
    # a 2% term four times the power crosses the share floor, so it is judged and fails
    row = judge(scaled("small", 2.0))["small"]
    assert row.judged and not row.passed


def test_listed_group_does_not_gate():
    row = judge(scaled("tiny", 1.5))["tiny"]
    assert not row.judged and row.passed and not row.comparison.passed


@pytest.mark.parametrize("factor", [1.2501, 0.7499])
def test_enc_just_past_the_tolerance_fails(factor):
    bench_enc = math.sqrt(sum(BENCH.values()))
    assert not judge(dict(BENCH), enc=bench_enc * factor)["enc_e"].passed


@pytest.mark.parametrize("hand_share_high", [True, False])
def test_share_is_the_larger_side_in_either_order(hand_share_high):
    # 'small' holds 2.2% of the bench power; at twice the power on one side it holds over 5% there
    low, high = dict(BENCH), dict(BENCH)
    high["small"] = BENCH["small"] * 2.5
    hand, bench = (high, low) if hand_share_high else (low, high)
    rows = proofs.compare_noise(hand, bench, math.sqrt(sum(bench.values())), math.sqrt(sum(hand.values())))
    small = next(row for row in rows if row.comparison.figure == "small")
    assert small.judged and small.share > proofs.SHARE_FLOOR
    assert not small.passed


def test_figures_that_miss_enc_fail():
    with pytest.raises(proofs.ProofError, match="add to"):
        proofs.compare_noise(dict(BENCH), BENCH, 1.01 * math.sqrt(sum(BENCH.values())), 2000.0)


def test_different_groups_fail():
    hand = dict(BENCH)
    del hand["tiny"]
    with pytest.raises(proofs.ProofError, match="tiny"):
        proofs.compare_noise(hand, BENCH, math.sqrt(sum(BENCH.values())), 2000.0)


# BENCH FIGURES

def run_with(tmp_path, name=None, replacement=None):
    """A copy of the case run with one file replaced by a case file, or removed."""
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    if name:
        target = copy / name
        target.unlink()
        if replacement:
            shutil.copy(CASES / replacement, target)
    return copy


def test_case_run_reads():
    found = proofs.bench_figures(RUN)
    assert found.gain == 2.06139 and found.enc == 2694.86
    assert found.per_electron == pytest.approx(330.271e-9)
    assert len(found.elements) == 80 and found.elements["enc_xstage1_xmin_e"] == 1664.22


@pytest.mark.parametrize("name, replacement, match", [
    ("spec/values.csv", "values_garbled.csv", "no number"),
    ("spec/values.csv", "values_short_row.csv", "fields"),
    ("spec/values.csv", "values_no_gain.csv", "charge_gain"),
    ("spec/values.csv", "values_other_enc.csv", "values.csv holds"),
    ("spec/values.csv", None, "no values file"),
    (NOISE_LOG, "noise_no_per_electron.log", "per_electron_nv"),
    (NOISE_LOG, "noise_nan.log", "not a finite number"),
    (NOISE_LOG, None, "0 noise bench outputs"),
])
def test_missing_or_garbled_figures_fail(tmp_path, name, replacement, match):
    with pytest.raises(proofs.ProofError, match=match):
        proofs.bench_figures(run_with(tmp_path, name, replacement))


# ACCOUNTING OF THE ELEMENTS

def channel_groups():
    """One group per device and per resistor chain of the case netlist."""
    groups = {}
    for path, instance in opoint.below((CASES / "preamp_channel.spice").read_text(), dc.CELL, dc.DUT):
        if instance.kind in ("mos", "resistor"):
            name = proofs.below_channel(path)
            groups.setdefault(re.sub(r"\d+$", "", name) if instance.kind == "resistor" else name, []).append(name)
    return groups


def elements_in(path):
    return proofs.element_figures(proofs.read_bench_log(path))


def test_every_bench_figure_finds_its_element():
    powers = proofs.assign(elements_in(RUN / NOISE_LOG), channel_groups())
    assert powers["xrfiltershift"] == pytest.approx(4 * 69.52 ** 2 + 4 * 2.945 ** 2, rel=1e-3)
    assert powers["xmfiltershift"] == pytest.approx(6.20794 ** 2)


def test_element_without_a_figure_fails():
    with pytest.raises(proofs.ProofError, match="xstage3.xmoffset"):
        proofs.assign(elements_in(CASES / "noise_no_offset.log"), channel_groups())


def test_figure_of_no_element_fails():
    with pytest.raises(proofs.ProofError, match="enc_xstage4_xmoffset_e"):
        proofs.assign(elements_in(CASES / "noise_stranger.log"), channel_groups())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_path_owns_a_figure_in_either_order(order):
    candidates = [("one", ("xstage1.xrfeedback1",)), ("ten", ("xstage1.xrfeedback10",))]
    groups = dict(candidates[index] for index in order)
    powers = proofs.assign({"enc_xstage1_xrfeedback1_e": 1.0, "enc_xstage1_xrfeedback10_x0_e": 2.0}, groups)
    assert powers == {"one": 1.0, "ten": 4.0}


def point_with(mos=(), resistors=(), capacitors=()):
    point = opoint.OperatingPoint("tt_27")
    point.mos = {f"xdut.{name}": {"id": 1e-5} for name in mos}
    point.resistors = {f"xdut.{name}": 1e3 for name in resistors}
    point.capacitors = {f"xdut.{name}": 1e-12 for name in capacitors}
    return point


def flat(frequencies):
    return frequencies * 0.0


def test_loose_element_fails():
    values = point_with(mos=["xstage1.xmin", "xstage1.xmextra"])
    terms = [noise.Term("xdut.xstage1.xmin", ("xdut.xstage1.xmin",), flat, flat)]
    with pytest.raises(proofs.ProofError, match="without a term: xstage1.xmextra"):
        proofs.hand_groups(terms, values)


def test_element_in_two_terms_fails():
    values = point_with(mos=["xstage1.xmin", "xbias.xmcorediode"])
    terms = [noise.Term("xdut.xstage1.xmin", ("xdut.xstage1.xmin",), flat, flat),
             noise.Term("xdut.xbias.xmcorediode", ("xdut.xbias.xmcorediode",), flat, flat)]
    with pytest.raises(proofs.ProofError, match="two terms: xbias.xmcorediode"):
        proofs.hand_groups(terms, values)


def test_stage_options_follow_the_netlist():
    values = point_with(mos=["xstage2.xmin", "xstage2.xmload", "xstage2.xmfollower", "xstage2.xmsink",
                             "xstage2.xmoffset"],
                        resistors=["xstage2.xrfeedback0", "xstage2.xrseries0", "xstage2.xrseries1"],
                        capacitors=["xstage2.xcmiller"])
    assert proofs.stage_options(values, 2) == gain_cell.Options(cascode=False, shift=False, miller=True, series=True,
                                                            offset=True)


def test_stage_device_without_a_role_fails():
    values = point_with(mos=["xstage2.xmin", "xstage2.xmclamp"], resistors=["xstage2.xrfeedback0"])
    with pytest.raises(proofs.ProofError, match="xmclamp"):
        proofs.stage_options(values, 2)


# BIAS SOURCES

def bias_point():
    point = point_with(resistors=["xbias.xrcascodeupper0", "xbias.xrcascodeupper1", "xbias.xrcascodelower0",
                                  "xbias.xrcascodelower1", "xrfiltercascode0"])
    point.resistors.update({"xdut.xbias.xrcascodeupper0": 30e3, "xdut.xbias.xrcascodeupper1": 30e3,
                            "xdut.xbias.xrcascodelower0": 60e3, "xdut.xbias.xrcascodelower1": 60e3,
                            "xdut.xrfiltercascode0": 500e3})
    parts = {"cgg": 1e-13, "cgso": 1e-14, "cgdo": 1e-14, "capbd": 2e-14, "cgs": -6e-14, "cgd": -2e-14, "cgb": -2e-14,
             "cgbo": 0.0, "gmbs": 0.0, "capbs": 0.0, "id": 1e-5}
    point.mos = {"xdut.xbias.xmreference": dict(parts, gm=1e-4, gds=1e-6),
                 "xdut.xbias.xmbranch": dict(parts, gm=5e-5, gds=2e-7),
                 "xdut.xmhold": dict(parts, gm=0.0, gds=0.0)}
    return point


def test_diode_source_is_gm_and_both_gds():
    reference = proofs.Reference("vbn", "xbias.xmreference", "xbias.xmbranch")
    source = proofs.bias_source(bias_point(), reference)
    assert source.conductance == pytest.approx(1e-4 + 1e-6 + 2e-7, rel=1e-12)
    assert source.series == 0 and source.hold == 0


def test_vgs_multiplier_source_against_hand_value():
    # gds + gds_branch + (1 + gm Rlower) / (Rupper + Rlower) = 1.2 uS + 13 / 180 kohm
    reference = proofs.Reference("vbc", "xbias.xmreference", "xbias.xmbranch", "xrfiltercascode", "xmhold",
                                 ("xbias.xrcascodeupper", "xbias.xrcascodelower"))
    source = proofs.bias_source(bias_point(), reference)
    assert source.conductance == pytest.approx(1.2e-6 + 13 / 180e3, rel=1e-12)
    assert source.series == 500e3
    assert source.hold == pytest.approx(6e-14 + 1e-14 + 2e-14 + 1e-14 + 2e-14, rel=1e-12)


def test_missing_bias_device_fails():
    with pytest.raises(proofs.ProofError, match="xmnone"):
        proofs.bias_source(bias_point(), proofs.Reference("vbn", "xbias.xmnone"))


# MODEL CHANGES BEHIND THE PROOF

def cell_values(offset=None):
    values = gain_cell.CellValues(
        mos={"input": poles.Mos(8e-3, 2e-4, cgs=2e-12, cgd=0.3e-12), "load": poles.Mos(3e-3, 2.5e-5, cdb=0.2e-12),
             "follower": poles.Mos(1e-3, 5e-5, gmbs=1e-4, cgs=5e-15), "follower_sink": poles.Mos(1e-3, 1e-5, cdb=5e-15)},
        feedback=4500.0, rload=1000.0)
    if offset:
        values.mos["offset"] = offset
    return values


def test_offset_sink_loads_the_input_node():
    # the sink's gds sits beside Rf / (1 - A) at the input, and A is measured with the input driven
    plain = gain_cell.Options(cascode=False, shift=False)
    with_offset = gain_cell.Options(cascode=False, shift=False, offset=True)
    forward = -gain_cell.loaded_gain(plain, cell_values(), frequency=0.0)
    expected = 1 / (2e-5 + (1 - forward) / 4500.0)
    found = gain_cell.input_impedance(with_offset, cell_values(poles.Mos(1e-4, 2e-5)), frequency=0.0)
    assert found == pytest.approx(expected, rel=1e-9)
    assert gain_cell.device_nodes(with_offset, "s2_")["offset"] == ("s2_in", poles.GROUND)


def test_offset_option_without_its_device_fails():
    with pytest.raises(poles.ModelError, match="offset"):
        gain_cell.elements(gain_cell.Options(cascode=False, shift=False, offset=True), cell_values())


def three_stages():
    first = (gain_cell.Options(cascode=False, shift=False, miller=True), cell_values())
    later = gain_cell.Options(cascode=False, shift=False, miller=True, series=True)
    second, third = cell_values(), cell_values()
    for values in (first[1], second, third):
        values.miller, values.rload = 0.3e-12, math.inf
    second.series, third.series = 750.0, 4500.0
    return [first, (later, second), (later, third)]


def test_shared_bias_node_is_stamped_once():
    chain, numbers = channel.elements(three_stages(), 15e-12, 1e-12, bias={"vbn": poles.Bias(1e-4, 1e-12, 1e5, 2e-12)})
    nodes = poles.nodes_of(chain)
    assert "vbn" in nodes and "vbn_source" in nodes
    assert not any(node.endswith("_vbn") for node in nodes)
    assert [element.value for element in chain if element.kind == "G" and element.a == "vbn_source"] == [
        sympy.Symbol("gvbn", positive=True)]
    sinks = [element for element in chain if element.kind == "T" and element.control == ("vbn", poles.GROUND)]
    assert len(sinks) == 3


def test_stiff_shared_bias_node_is_ac_ground():
    stages = three_stages()
    held = channel.elements(stages, 15e-12, 1e-12, bias={"vbn": poles.Bias(1e6)})
    grounded = channel.elements(stages, 15e-12, 1e-12)
    for frequency in (1e5, 3e7):
        assert poles.response_at(*held, "s1_in", "out", frequency) == pytest.approx(
            poles.response_at(*grounded, "s1_in", "out", frequency), rel=1e-6)


def test_walk_through_nested_cells():
    found = opoint.below((CASES / "nested.spice").read_text(), "top", "xdut")
    assert [(path, instance.kind) for path, instance in found] == [
        ("xdut.xmiddle.xleaf.xm1", "mos"), ("xdut.xmiddle.xleaf.xr0", "resistor"),
        ("xdut.xmiddle.xc0", "capacitor"), ("xdut.xm2", "mos")]


def channel_point(current):
    return dc.ChannelPoint("tt_27", {}, {"xdut.xstage1.xmin": {"id": current}}, {})


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_steered_point_just_inside_passes(factor):
    values = opoint.OperatingPoint("tt_27", mos={"xdut.xstage1.xmin": {"id": 1e-4 * factor}})
    dc.same_point(channel_point(1e-4), values)


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_steered_point_just_past_fails(factor):
    values = opoint.OperatingPoint("tt_27", mos={"xdut.xstage1.xmin": {"id": 1e-4 * factor}})
    with pytest.raises(dc.ChannelError, match="small-signal run"):
        dc.same_point(channel_point(1e-4), values)


def test_steered_point_without_a_device_fails():
    with pytest.raises(dc.ChannelError, match="no xdut.xstage1.xmin"):
        dc.same_point(channel_point(1e-4), opoint.OperatingPoint("tt_27"))


# EXIT CODE

def test_proof_that_cannot_run_exits_non_zero(monkeypatch):
    def broken():
        raise proofs.ProofError("no values file")
    monkeypatch.setattr(proofs, "prove", broken)
    assert proofs.main() == 2


def test_missed_proof_exits_non_zero(monkeypatch):
    monkeypatch.setattr(proofs, "prove", lambda: ("gain", "enc", False))
    assert proofs.main() == 1


# THE REAL RUN

def test_both_proofs_at_tt_27(tmp_path):
    for tool in ("ngspice", "signoff"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    gain, enc, passed = proofs.prove(tmp_path, progress=lambda text: None)
    assert passed, gain + "\n" + enc
