import math
from pathlib import Path

import pytest

from carrel.analysis import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/benches"


def run(bench, channel, folder, settings=""):
    """The bench deck as written, with a stand-in channel of ideal sources in place of the netlist."""
    title, _, rest = (ROOT / "benches" / bench).read_text().partition("\n")
    deck = f"{title}\n.include {CASES / channel}\n{rest}".replace("$ROOT", str(ROOT))
    if settings:
        deck = deck.replace("\n.control\n", f"\n{settings}\n.control\n", 1)
    return spice.run(deck, folder)


# IMPULSE

def test_impulse_reads_a_known_trapezoid(tmp_path):
    found = run("impulse.sp", "pulse_channel.spice", tmp_path)
    assert found["charge_fc"] == pytest.approx(40.0, rel=1e-3)
    assert found["gain_mv_fc"] == pytest.approx(80 / 40, rel=1e-3)
    assert found["rise_ns"] == pytest.approx(8.0, rel=1e-3)
    assert found["fall_ns"] == pytest.approx(24.0, rel=1e-3)


def test_impulse_edges_in_the_other_order(tmp_path):
    found = run("impulse.sp", "pulse_channel.spice", tmp_path, ".param rise=30n fall=10n")
    assert found["rise_ns"] == pytest.approx(24.0, rel=1e-3)
    assert found["fall_ns"] == pytest.approx(8.0, rel=1e-3)


def test_a_negative_going_pulse_gives_a_negative_gain(tmp_path):
    found = run("impulse.sp", "pulse_channel.spice", tmp_path, ".param height=-0.08")
    assert found["gain_mv_fc"] == pytest.approx(-2.0, rel=1e-3)
    assert found["rise_ns"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("channel", ["flat_channel.spice", "step_channel.spice"])
def test_impulse_without_a_whole_pulse_fails(tmp_path, channel):
    with pytest.raises(spice.SpiceError):
        run("impulse.sp", channel, tmp_path)


# LINEARITY

CHARGES = (5, 10, 20, 40, 80, 120, 150)


def line_deviation(peaks):
    slope = sum(charge * peak for charge, peak in zip(CHARGES, peaks)) / sum(charge * charge for charge in CHARGES)
    deviations = [abs(peak - slope * charge) / abs(slope * charge) * 100 for charge, peak in zip(CHARGES, peaks)]
    return max(deviations), deviations.index(max(deviations))


def compressed(gain, compression):
    return [gain * charge * (1 - compression * charge / 150) for charge in CHARGES]


def test_a_straight_channel_deviates_by_nothing(tmp_path):
    found = run("linearity.sp", "stages_channel.spice", tmp_path)
    assert found["max_dev_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["slope_mv_fc"] == pytest.approx(2.0, rel=1e-3)
    assert found["stage1_dev_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["stage1_slope_mv_fc"] == pytest.approx(1.0, rel=1e-3)
    assert found["stage2_dev_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["stage2_slope_mv_fc"] == pytest.approx(-1.5, rel=1e-3)


@pytest.mark.parametrize("settings, peaks, worst", [
    # an offset of 1 mV is worst at the smallest charge, a sharp compression at the largest
    (".param offset=1m", [2 * charge + 1 for charge in CHARGES], 0),
    (".param compression=0.1 power=30", [2 * charge * (1 - 0.1 * (charge / 150) ** 30) for charge in CHARGES], 6),
    (".param compression=0.05", compressed(2, 0.05), 0),
])
def test_linearity_against_a_hand_line(tmp_path, settings, peaks, worst):
    expected, index = line_deviation(peaks)
    assert index == worst
    found = run("linearity.sp", "stages_channel.spice", tmp_path, settings)
    assert found["max_dev_pct"] == pytest.approx(expected, rel=2e-3)


def test_compression_just_past_three_percent_is_seen(tmp_path):
    inside = run("linearity.sp", "stages_channel.spice", tmp_path / "inside", ".param compression=0.036")
    outside = run("linearity.sp", "stages_channel.spice", tmp_path / "outside", ".param compression=0.0375")
    assert inside["max_dev_pct"] < 3 < outside["max_dev_pct"]


def test_linearity_of_a_flat_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run("linearity.sp", "flat_channel.spice", tmp_path)


def test_stage1_line_against_hand_numbers(tmp_path):
    # stage 1 at 1 mV/fC compressed by 5% at 150 fC: peaks 4.9917, 9.9667, 19.8667, 39.4667, 77.8667, 115.2
    # and 142.5 mV; sum(q p) = 43528.96 and sum(q q) = 45425, so the slope is 0.95826 mV/fC and the worst
    # point is 5 fC, |4.9917 - 4.7913| / 4.7913 = 4.1819%
    peaks = compressed(1, 0.05)
    slope = sum(charge * peak for charge, peak in zip(CHARGES, peaks)) / sum(charge * charge for charge in CHARGES)
    assert slope == pytest.approx(0.95826, rel=1e-5)
    assert line_deviation(peaks) == (pytest.approx(4.1819, rel=1e-4), 0)
    found = run("linearity.sp", "stages_channel.spice", tmp_path, ".param stage1_compression=0.05")
    assert found["stage1_slope_mv_fc"] == pytest.approx(slope, rel=2e-3)
    assert found["stage1_dev_pct"] == pytest.approx(4.1819, rel=2e-3)
    assert found["stage2_dev_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["max_dev_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("stage1_compression, stage2_compression", [(0.05, 0.02), (0.02, 0.05)])
def test_each_stage_keeps_its_own_deviation(tmp_path, stage1_compression, stage2_compression):
    # 5% compression gives 4.1819% and 2% gives 1.6302% at either sign of gain, and the 1 mV offset at out
    # gives a third figure, so a swapped label shows
    stage1, _ = line_deviation(compressed(1, stage1_compression))
    stage2, _ = line_deviation(compressed(-1.5, stage2_compression))
    out, _ = line_deviation([2 * charge + 1 for charge in CHARGES])
    settings = f".param stage1_compression={stage1_compression} stage2_compression={stage2_compression} offset=1m"
    found = run("linearity.sp", "stages_channel.spice", tmp_path, settings)
    assert found["stage1_dev_pct"] == pytest.approx(stage1, rel=2e-3)
    assert found["stage2_dev_pct"] == pytest.approx(stage2, rel=2e-3)
    assert found["max_dev_pct"] == pytest.approx(out, rel=2e-3)
    assert found["stage1_slope_mv_fc"] > 0 > found["stage2_slope_mv_fc"]


@pytest.mark.parametrize("channel, settings, stage", [
    # a stage that stays flat but for rounding, one that moves 1 uV/fC (under the deck's 0.01 mV floor at 5 fC),
    # and a channel without a net named stage2
    ("stages_channel.spice", ".param stage1_gain=0", "stage1"),
    ("stages_channel.spice", ".param stage2_gain=-1e9", "stage2"),
    ("stages_no_stage2.spice", "", "stage2"),
])
def test_linearity_of_a_stage_without_peaks_fails(tmp_path, channel, settings, stage):
    with pytest.raises(spice.SpiceError):
        run("linearity.sp", channel, tmp_path, settings)
    printed = spice.figures((tmp_path / "run.out").read_text())
    assert f"{stage}_dev_pct" not in printed
    assert f"{stage}_slope_mv_fc" not in printed


# DETECTOR CAPACITANCE

@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_gain_change_in_both_senses(tmp_path, slope):
    # gain at 5 pF is (1 + slope) times the gain at 15 pF
    found = run("cdet.sp", "charge_channel.spice", tmp_path, f".param cdet_slope={slope}")
    assert found["gain_15p_mv_fc"] == pytest.approx(2.0, rel=1e-3)
    assert found["gain_5p_mv_fc"] == pytest.approx(2.0 * (1 + slope), rel=1e-3)
    assert found["gain_change_pct"] == pytest.approx(5.0, rel=1e-3)


def test_gain_change_of_a_flat_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run("cdet.sp", "flat_channel.spice", tmp_path)


# TEST INJECTION

@pytest.mark.parametrize("error", [0.025, -0.025])
def test_injection_error_in_both_senses(tmp_path, error):
    found = run("injection.sp", "charge_channel.spice", tmp_path, f".param miscalibration={error}")
    assert found["impulse_mv"] == pytest.approx(80.0, rel=1e-3)
    assert found["injection_error_pct"] == pytest.approx(100 * error, rel=0.01)


def test_injection_of_a_flat_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run("injection.sp", "flat_channel.spice", tmp_path)


# INPUT IMPEDANCE AND OPERATING POINT

def test_input_impedance_of_a_resistor(tmp_path):
    found = run("zin.sp", "levels_channel.spice", tmp_path)
    assert found["zin_ohm"] == pytest.approx(1000.0, rel=1e-6)
    assert found["zin_phase_deg"] == pytest.approx(0.0, abs=1e-6)


def test_operating_point_reads_known_levels(tmp_path):
    found = run("op.sp", "levels_channel.spice", tmp_path)
    assert found["idd_ma"] == pytest.approx(1.2 / 2 + 1.2 / 4, rel=1e-6)
    assert found["vout_mv"] == pytest.approx(480.0)
    assert found["vds_input1_mv"] == pytest.approx(200.0)
    assert found["vds_cascode1_mv"] == pytest.approx(380.0)
    assert found["vds_input2_mv"] == pytest.approx(770.0)
    assert found["vds_input3_mv"] == pytest.approx(390.0)
    assert found["vsd_load1_mv"] == pytest.approx(620.0)
    assert found["vsd_load2_mv"] == pytest.approx(430.0)
    assert found["vsd_load3_mv"] == pytest.approx(810.0)


def test_operating_point_without_inner_nodes_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run("op.sp", "flat_channel.spice", tmp_path)
