import copy
import math

import pytest

from carrel.analysis import poles
from designs.preamp.analysis import channel, gain_cell

# SYNTHETIC STAGES

def device(gm, gds, **caps):
    return poles.Mos(gm=gm, gds=gds, **caps)


def stage(series=0.0, feedback=4500.0):
    """A damped gain cell: plain common source and follower, with caps that keep the loop stable."""
    values = gain_cell.CellValues(
        mos={"input": device(8e-3, 2e-4, cgs=2e-12, cgd=1.0e-12),
             "load": device(3e-3, 2.5e-5, cdb=0.3e-12),
             "follower": device(2e-3, 5e-5, gmbs=2e-4, cgs=10e-15),
             "follower_sink": device(1e-3, 1e-5, cdb=20e-15)},
        feedback=feedback, series=series)
    return gain_cell.Options(cascode=False, shift=False, series=bool(series)), values


STAGES = [stage(), stage(series=750.0), stage(series=4500.0)]


def test_lcapy_matches_the_numeric_solve():
    response = channel.transfer(STAGES, 15e-12, 1e-12)
    chain, numbers = channel.elements(STAGES, 15e-12, 1e-12)
    for frequency in (1e5, 1e7, 3e7, 2e8):
        assert response(frequency) == pytest.approx(poles.response_at(chain, numbers, "s1_in", "out", frequency),
                                                    rel=1e-6)


def test_three_inversions_give_a_positive_pulse_for_negative_charge():
    figures = channel.figures(channel.transfer(STAGES, 15e-12, 1e-12))
    assert figures["gain_mv_fc"] > 0
    assert 0 < figures["rise_ns"] < figures["fall_ns"]


def test_gain_unit_against_hand_number():
    # 1000 ohm over two poles of 10 and 4 ns: the peak for -40 fC follows from the two exponentials
    t1, t2 = 10e-9, 4e-9
    scaled = (t1 * poles.SCALE, t2 * poles.SCALE)
    response = poles.Transfer([1000.0 / (scaled[0] * scaled[1])],
                              [1.0, sum(scaled) / (scaled[0] * scaled[1]), 1 / (scaled[0] * scaled[1])])
    peak_time = t1 * t2 * math.log(t1 / t2) / (t1 - t2)
    peak = -40e-15 * 1000.0 * (math.exp(-peak_time / t1) - math.exp(-peak_time / t2)) / (t1 - t2)
    assert channel.figures(response)["gain_mv_fc"] == pytest.approx(peak / 40e-15 * 1e-12, rel=1e-4)


def test_stage_gain_follows_its_loop_gain():
    # stage 2 of Rf/Rs = 6 gives -6 T / (1 + T), T its forward gain over the divider Rs / (Rs + Rf)
    options, values = stage(series=750.0)
    forward = gain_cell.loaded_gain(options, values, frequency=1.0)
    loop = forward * values.series / (values.series + values.feedback)
    single = channel.transfer([stage()], 15e-12, 1e-12)(0.0).real
    double = channel.transfer([stage(), (options, values)], 15e-12, 1e-12)(0.0).real
    assert double / single == pytest.approx(-6 * loop / (1 + loop), rel=0.02)


def test_first_stage_with_series_resistor_fails():
    with pytest.raises(channel.ChannelError, match="stage 1"):
        channel.elements([stage(series=750.0)], 15e-12, 1e-12)


def test_later_stage_without_series_resistor_fails():
    with pytest.raises(channel.ChannelError, match="stage 2"):
        channel.elements([stage(), stage()], 15e-12, 1e-12)


@pytest.mark.parametrize("cdet, cload", [(0.0, 1e-12), (15e-12, -1e-12)])
def test_missing_capacitance_fails(cdet, cload):
    with pytest.raises(channel.ChannelError):
        channel.elements(STAGES, cdet, cload)


def test_nan_value_fails():
    broken = copy.deepcopy(STAGES)
    broken[1][1].mos["input"] = device(float("nan"), 2e-4)
    with pytest.raises((channel.ChannelError, poles.ModelError)):
        channel.transfer(broken, 15e-12, 1e-12)


def test_no_stage_fails():
    with pytest.raises(channel.ChannelError):
        channel.elements([], 15e-12, 1e-12)
