import math

import numpy as np
import pytest

from carrel.analysis import spice
from designs import preamp
from designs.preamp.analysis import swing

CASES = preamp.ROOT / "tests/cases/swing"
TYPICAL = preamp.corner("tt_27")
MODEL_AGREEMENT = 0.02          # the finger's slope times its count against the kit's gds at the point


def quadratic(count=4, reverse=False):
    """I = 1 uA + 2 uA/V v + 3 uA/V2 v^2 from 0 to 1.2 V: gds = 2 + 6 v uA/V for one finger."""
    vds = np.linspace(0.0, 1.2, 1201)
    current = 1e-6 + 2e-6 * vds + 3e-6 * vds**2
    if reverse:
        vds, current = vds[::-1], current[::-1]
    return swing.Curve(vds, current, count)


def steep(floor, knee, reverse=False):
    """A finger whose gds falls as 1/|Vds| towards floor: I = floor v + knee ln(v), from 10 mV to 1.2 V."""
    vds = np.linspace(0.01, 1.2, 1191)
    current = floor * vds + knee * np.log(vds)
    if reverse:
        vds, current = vds[::-1], current[::-1]
    return swing.Curve(vds, current)


def stage(reverse=False, swing_volts=0.15):
    """Stage 2 or 3 in form: a load and an input that both turn steep near 0 V, the drain at 600 mV of a
    1.2 V supply, swinging up."""
    return swing.Stage(rest=0.6, swing=swing_volts, middle_swing=0.0, load_vsd=0.6, input_vds=0.6, gm_input=1e-3,
                       load=steep(5e-6, 1e-7, reverse), input=steep(10e-6, 2e-7, reverse))


# GDS FROM THE I-V

@pytest.mark.parametrize("reverse", (False, True))
def test_gds_is_the_slope_times_the_count(reverse):
    curve = quadratic(reverse=reverse)
    assert curve.gds(0.5) == pytest.approx(4 * (2e-6 + 6e-6 * 0.5), rel=1e-9)
    assert curve.gds(0.0) == pytest.approx(4 * 2e-6, rel=1e-9)
    # between two points of the sweep, the slope is interpolated
    assert curve.gds(0.5005) == pytest.approx(4 * (2e-6 + 6e-6 * 0.5005), rel=1e-9)


def test_gds_outside_the_sweep_fails():
    with pytest.raises(swing.SwingError, match="outside the sweep"):
        quadratic().gds(1.2001)


def test_curve_that_repeats_a_voltage_fails():
    with pytest.raises(swing.SwingError, match="repeats a drain voltage"):
        swing.Curve([0.0, 0.1, 0.1, 0.2], [0.0, 1.0, 1.0, 2.0])


def test_curve_with_a_value_not_finite_fails():
    with pytest.raises(swing.SwingError, match="not finite"):
        swing.Curve([0.0, 0.1, 0.2], [0.0, math.nan, 2.0])


@pytest.mark.parametrize("over, fails", ((0.079, False), (0.081, True)))
def test_finger_that_misses_the_current_fails(over, fails):
    """The quadratic finger times 4 carries 11 uA at 0.5 V, over the device's by the share over."""
    device = swing.stage_devices((CASES / "channel.spice").read_text())[(2, "input")]
    values = {"vds": 0.5, "id": 11e-6 / (1 + over)}
    if fails:
        with pytest.raises(swing.SwingError, match="times 4 carries 11.000 uA"):
            swing.current_share(TYPICAL, device, quadratic(), values)
    else:
        assert swing.current_share(TYPICAL, device, quadratic(), values) == pytest.approx(1 + over)


# GAIN

def test_cascoded_conductance_by_hand():
    # 150 uS * 200 uS / (7.8 mS + 150 uS) = 3e-8 / 7.95e-3 = 3.7736 uS
    assert swing.cascoded(150e-6, 200e-6, 7.8e-3) == pytest.approx(3.7736e-6, rel=1e-4)


def test_gain_and_its_change_by_hand():
    assert swing.gain(2e-3, 10e-6, 30e-6) == pytest.approx(50.0)
    assert swing.change(50.0, 45.0) == pytest.approx(-10.0)


def test_stage_with_a_cascode_takes_the_middle_swing():
    """At the extreme the cascode sees the drain's swing less the middle node's, the input the middle node's."""
    cascoded = swing.Stage(rest=0.6, swing=0.2, middle_swing=0.03, load_vsd=0.6, input_vds=0.2, gm_input=8e-3,
                           load=quadratic(1), input=quadratic(2), cascode_vds=0.4, gm_cascode=8e-3,
                           cascode=quadratic(3))
    load, input_vds, cascode = cascoded.voltages(extreme=True)
    assert (load, input_vds, cascode) == pytest.approx((0.4, 0.23, 0.57))
    expected = swing.gain(8e-3, quadratic(1).gds(0.4),
                          swing.cascoded(quadratic(3).gds(0.57), quadratic(2).gds(0.23), 8e-3))
    assert cascoded.gain(extreme=True) == pytest.approx(expected)


# WINDOW

@pytest.mark.parametrize("reverse", (False, True))
def test_window_ends_just_inside_and_just_past_the_limit(reverse):
    """The window's ends are the last grid levels whose |change| is within the limit. A limit a hair over
    an end's |change| keeps the end, a hair under it moves the end one step in; the I-V rows in either
    order give the same ends."""
    shape = stage(reverse)
    low, high = swing.window(shape, 5.0)
    assert low < shape.rest < high
    for index, end, inward in ((1, high, -swing.GRID), (0, low, swing.GRID)):
        edge = abs(shape.change(end - shape.rest))
        assert edge <= 5.0 < abs(shape.change(end - inward - shape.rest))
        kept = swing.window(shape, edge * (1 + 1e-9))
        moved = swing.window(shape, edge * (1 - 1e-9))
        assert kept[index] == pytest.approx(end)
        assert moved[index] == pytest.approx(end + inward)


def test_window_is_the_same_in_either_order():
    assert swing.window(stage(False), 5.0) == swing.window(stage(True), 5.0)


def test_window_with_no_level_within_the_limit_is_none():
    """Just under the least |change| of the scan, no level is in the window."""
    shape = stage()
    levels = [index * swing.GRID for index in range(0, 241) if shape.covers(index * swing.GRID - shape.rest)]
    least = min(abs(shape.change(level - shape.rest)) for level in levels)
    assert swing.window(shape, least * (1 + 1e-9)) is not None
    assert swing.window(shape, least * (1 - 1e-9)) is None


def test_window_without_data_fails():
    """A swing wider than the sweeps leaves no level to scan."""
    with pytest.raises(swing.SwingError, match="cover no rest level"):
        swing.window(stage(swing_volts=1.3), 5.0)


def made_row(**changes):
    values = dict(corner="tt_27", stage=2, side="input", rest=0.6, low=0.59, high=0.75, extreme=0.75, load_vgs=0.64,
                  load_id=85e-6, input_vgs=0.48, input_id=85e-6, load_vsd_rest=0.6, load_vsd_extreme=0.45,
                  load_gds_rest=10e-6, load_gds_extreme=12e-6, load_gds_model=10e-6, side_vds_rest=0.6,
                  side_vds_extreme=0.75, side_gds_rest=30e-6, side_gds_extreme=28e-6, side_gds_model=30e-6,
                  gm_input=2e-3, gain_rest=50.0, gain_extreme=49.0, limit=1.0, window=None,
                  shares={"input": 1.0, "load": 1.0})
    return swing.Swing(**(values | changes))


def test_markdown_says_none_for_no_window():
    lines = swing.markdown([made_row(), made_row(stage=3, window=(0.3, 0.405))]).splitlines()
    assert lines[2].endswith("| 50.0 | 49.0 | -2.0 | 1 | none | none |")
    assert lines[3].endswith("| -2.0 | 1 | 300 | 405 |")


def test_worst_picks_the_largest_change_in_either_order():
    rows = [made_row(corner="ff_85", gain_extreme=40.0), made_row(corner="ss_85", gain_extreme=55.0),
            made_row(corner="tt_27", gain_extreme=47.5)]
    assert swing.worst(rows, 2).corner == "ff_85"
    assert swing.worst(rows[::-1], 2).corner == "ff_85"


# NETLIST

def test_devices_take_their_sizes_from_the_netlist():
    devices = swing.stage_devices((CASES / "channel.spice").read_text())
    assert sorted(devices) == [(1, "cascode"), (1, "input"), (1, "load"), (2, "input"), (2, "load"),
                               (3, "input"), (3, "load")]
    first = devices[(1, "input")]
    assert (first.finger, first.length, first.count, first.nodes[0]) == (5.0, 0.5, 8, "mid")
    third = devices[(3, "load")]
    assert (third.finger, third.length, third.count, third.sign) == (3.0, 2.0, 8, -1)
    assert swing.drain_net(devices, 1) == "xdut.xstage1.drain"
    assert swing.middle_net(devices, 1) == "xdut.xstage1.mid"
    assert swing.middle_net(devices, 2) is None


@pytest.mark.parametrize("case, message", (("channel_drain_area.spice", "parameters ad have no rule"),
                                           ("channel_no_load.spice", "no xdut.xstage2.xmload"),
                                           ("channel_stray_cascode.spice", "does not stand between mid and drain")))
def test_netlist_that_the_study_cannot_read_fails(case, message):
    with pytest.raises(swing.SwingError, match=message):
        swing.stage_devices((CASES / case).read_text())


# TRANSIENT

def case_point():
    return swing.Point("tt_27", "source", {"drain1": 0.577, "middle1": 0.211, "drain2": 0.765, "drain3": 0.395},
                       {}, {}, {})


FIGURES = {"charge_delivered": 1.5e-13, "wave_points": 31}


def read_case(folder, figures=FIGURES, point=None):
    devices = swing.stage_devices((CASES / "channel.spice").read_text())
    return swing.read_tran(TYPICAL, figures, CASES / folder, devices, point or case_point())


def test_transient_finds_each_extreme():
    found = read_case("moving")
    drain, middle = found[1]
    # the case's waves are rest + size x e^(1 - x) with x = (t - 6 ns) / 10 ns, highest or lowest at 16 ns
    assert drain.extreme == drain.high == pytest.approx(0.577 + 0.187, abs=1e-8)
    assert drain.time == pytest.approx(16e-9)
    # the middle node is taken at the time of the drain's extreme
    assert middle.extreme == pytest.approx(0.211 + 0.030, abs=1e-8)
    down, _ = found[2]
    assert down.extreme == down.low < down.before
    assert down.swing == pytest.approx(down.low - 0.765)


@pytest.mark.parametrize("reverse", (False, True))
def test_extreme_is_the_farther_excursion_in_either_order(reverse):
    time = np.array([0.0, 4e-9, 5e-9, 6e-9, 8e-9, 10e-9, 12e-9])
    level = np.array([0.5, 0.5, 0.5, 0.47, 0.6, 0.52, 0.5])
    if reverse:
        time, level = time[::-1], level[::-1]
    found = swing.excursion(time, level)
    assert (found.before, found.low, found.high, found.extreme, found.time) == (0.5, 0.47, 0.6, 0.6, 8e-9)
    level = np.where(level == 0.6, 0.51, level)
    found = swing.excursion(time, level)
    assert (found.extreme, found.time) == (0.47, 6e-9)


def test_drain_that_never_moves_fails():
    with pytest.raises(swing.SwingError, match="stage 2 drain: no swing found"):
        read_case("flat_drain")


def test_garbled_wave_fails():
    with pytest.raises(swing.SwingError, match="holds a field that is no number"):
        read_case("garbled")


def test_missing_wave_fails(tmp_path):
    with pytest.raises(swing.SwingError, match="no such file"):
        swing.read_tran(TYPICAL, FIGURES, tmp_path, swing.stage_devices((CASES / "channel.spice").read_text()),
                        case_point())


def test_wave_shorter_than_ngspice_printed_fails():
    with pytest.raises(swing.SwingError, match="31 rows against the 32 points"):
        read_case("moving", FIGURES | {"wave_points": 32})


def test_missing_figure_fails():
    with pytest.raises(swing.SwingError, match="printed no charge_delivered"):
        read_case("moving", {"wave_points": 31})


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="'0.15e-1x' is not a number"):
        spice.figures("charge_delivered = 0.15e-1x\n")


def test_charge_short_of_the_pulse_fails():
    with pytest.raises(swing.SwingError, match="delivered 140.00 fC"):
        read_case("moving", FIGURES | {"charge_delivered": 1.4e-13})


def test_transient_away_from_the_operating_point_fails():
    point = case_point()
    point.nodes["middle1"] = 0.2125
    with pytest.raises(swing.SwingError, match="middle node starts the transient at 211.0 mV against 212.5 mV"):
        read_case("moving", point=point)


def test_operating_point_without_a_gds_fails():
    devices = swing.stage_devices((CASES / "channel.spice").read_text())
    figures = {"supply_vdd": 1e-3, "supply_vdd_out": 1e-4, "node_drain1": 0.5, "node_middle1": 0.2,
               "node_drain2": 0.5, "node_drain3": 0.5}
    for device in devices.values():
        for value in swing.VALUES:
            figures[f"{device.path.replace('.', '_')}__{value}"] = 1e-6
    del figures["xdut_xstage3_xmload__gds"]
    with pytest.raises(swing.SwingError, match="printed no xdut_xstage3_xmload__gds"):
        swing.read_point(TYPICAL, figures, devices, "vdd = 1.2\n", "source")


# NGSPICE

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if not swing.NETLIST.is_file():
        pytest.fail(f"no {swing.NETLIST}; make builds it")
    return swing.table(tmp_path_factory.mktemp("swing"), 2, swing.NETLIST, ["tt_27"], progress=None)


def test_finger_slope_agrees_with_the_kit_gds_at_typical(typical):
    """The rest value of the one-finger derivative, times the count, against the kit model's own gds of
    the channel's device at the operating point: every load, and the input or cascode under each drain."""
    assert [row.stage for row in typical] == [1, 2, 3]
    for row in typical:
        assert row.load_gds_rest == pytest.approx(row.load_gds_model, rel=MODEL_AGREEMENT), row.stage
        assert row.side_gds_rest == pytest.approx(row.side_gds_model, rel=MODEL_AGREEMENT), row.stage


def test_fingers_carry_the_current_at_typical(typical):
    """At tt the kit shifts no threshold, so its w-scaled shift is zero and each finger times its count
    carries the device's current."""
    for row in typical:
        for role, share in row.shares.items():
            assert share == pytest.approx(1.0, abs=0.005), (row.stage, role)


def test_typical_swings_as_the_stages_invert(typical):
    """-150 fC lifts the drains of stages 1 and 3 and pulls down stage 2's, by more than the floor."""
    first, second, third = typical
    assert first.extreme > first.rest + swing.SWING_FLOOR and first.side == "cascode"
    assert second.extreme < second.rest - swing.SWING_FLOOR and second.side == "input"
    assert third.extreme > third.rest + swing.SWING_FLOOR
    assert first.load_gds_extreme > first.load_gds_rest
    assert second.side_gds_extreme > second.side_gds_rest
