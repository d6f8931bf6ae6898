import math

import numpy
import pytest
import sympy

from carrel.analysis import poles
from designs.preamp.analysis import gain_cell

# SYNTHETIC CELL

def device(gm, gds, **caps):
    return poles.Mos(gm=gm, gds=gds, **caps)


def plain_values(**changes):
    """A cell without cascode or shift, with round numbers a hand calculation can follow."""
    values = gain_cell.CellValues(
        mos={"input": device(8e-3, 2e-4, cgs=2e-12, cgd=0.3e-12),
             "load": device(3e-3, 2.5e-5, cdb=0.2e-12),
             "follower": device(1e-3, 5e-5, gmbs=1e-4, cgs=5e-15),
             "follower_sink": device(1e-3, 1e-5, cdb=5e-15)},
        feedback=4500.0, rload=1000.0)
    for key, value in changes.items():
        setattr(values, key, value)
    return values


PLAIN = gain_cell.Options(cascode=False, shift=False)


def hand_forward_gain(values):
    """v(out) / v(in) at DC with in driven: drain gain times the follower into Rf and the load."""
    inp, load, follower, sink = (values.mos[role] for role in ("input", "load", "follower", "follower_sink"))
    drain = -inp.gm / (inp.gds + load.gds)
    feedback = 1 / values.feedback
    output = follower.gm + follower.gmbs + follower.gds + sink.gds + feedback + 1 / values.rload
    return (follower.gm * drain + feedback) / output


def test_forward_gain_matches_hand_formula():
    values = plain_values()
    elements, numbers = gain_cell.elements(PLAIN, values)
    gain = poles.transfer(elements, numbers, "in", "out", driven_voltage=True)(0.0)
    assert gain.real == pytest.approx(hand_forward_gain(values), rel=1e-9)
    assert gain.real < 0
    assert gain_cell.loaded_gain(PLAIN, values, frequency=1.0) == pytest.approx(abs(hand_forward_gain(values)), rel=1e-6)


def test_closed_loop_dc_is_feedback_resistor_times_loop_share():
    values = plain_values()
    forward = hand_forward_gain(values)
    closed = gain_cell.closed_loop(PLAIN, values, 15e-12)(0.0)
    assert closed.real == pytest.approx(values.feedback * forward / (1 - forward), rel=1e-9)


def test_input_impedance_at_dc():
    values = plain_values()
    forward = hand_forward_gain(values)
    assert gain_cell.input_impedance(PLAIN, values, frequency=0.0) == pytest.approx(
        values.feedback / (1 - forward), rel=1e-9)


def test_symbolic_and_numeric_solves_agree():
    values = plain_values()
    elements, numbers = gain_cell.elements(PLAIN, values)
    symbol = sympy.Symbol("cdet")
    elements.append(poles.Element("C", "in", poles.GROUND, symbol))
    numbers[symbol] = 15e-12
    response = poles.transfer(elements, numbers, "in", "out")
    for frequency in (1e3, 3e7, 1e9):
        assert response(frequency) == pytest.approx(poles.response_at(elements, numbers, "in", "out", frequency),
                                                    rel=1e-9)


def test_full_cell_has_every_node():
    values = plain_values(shift=44e3, bypass=53e-15, miller=0.3e-12)
    values.mos["cascode"] = device(7.5e-3, 1.6e-4, gmbs=1e-3)
    values.mos["shift_sink"] = device(8e-5, 1e-6)
    values.bias = {"vbc": poles.Bias(2e-4, 1e-12, 38e3), "vbp": poles.Bias(3e-4)}
    elements, _ = gain_cell.elements(gain_cell.Options(miller=True), values)
    assert set(poles.nodes_of(elements)) == {"in", "mid", "drain", "gate", "out", "vbc", "vbc_source", "vbp"}


def test_missing_device_fails():
    with pytest.raises(poles.ModelError, match="cascode"):
        gain_cell.elements(gain_cell.Options(), plain_values())


def test_missing_resistor_fails():
    with pytest.raises(poles.ModelError, match="feedback"):
        gain_cell.elements(PLAIN, plain_values(feedback=0.0))


def test_nan_value_fails():
    values = plain_values()
    values.mos["input"] = device(float("nan"), 2e-4)
    with pytest.raises(poles.ModelError, match="finite"):
        gain_cell.closed_loop(PLAIN, values, 15e-12)


def test_bias_without_conductance_fails():
    with pytest.raises(poles.ModelError, match="vbp"):
        gain_cell.elements(PLAIN, plain_values(bias={"vbp": poles.Bias(0.0)}))


# POLES

def test_rc_pole():
    conductance, capacitance = sympy.symbols("g c")
    elements = [poles.Element("G", "a", poles.GROUND, conductance), poles.Element("C", "a", poles.GROUND, capacitance)]
    response = poles.transfer(elements, {conductance: 1e-3, capacitance: 1e-12}, "a", "a")
    pole, = response.poles()
    assert pole.real == pytest.approx(-1e9, rel=1e-9)
    assert abs(response(0.0)) == pytest.approx(1000.0)


def test_describe_gives_frequency_and_q():
    frequency, quality = 2e7, 2.0
    pole = frequency * complex(-1 / (2 * quality), math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert poles.describe(pole) == pytest.approx((frequency, quality))
    assert poles.describe(complex(-5e6, 0))[1] == pytest.approx(0.5)


def two_pole(first, second, gain=1000.0):
    """gain / ((1 + s t1)(1 + s t2)) in the scaled variable p = s / SCALE."""
    t1, t2 = first * poles.SCALE, second * poles.SCALE
    return poles.Transfer([gain / (t1 * t2)], [1.0, (t1 + t2) / (t1 * t2), 1 / (t1 * t2)])


def test_doublet_is_not_significant():
    # a pole at 10 MHz almost cancelled by a zero at 10.2 MHz, beside a dominant pole at 1 MHz; the same
    # pole without its zero counts
    pole, zero, dominant = (2 * math.pi * value / poles.SCALE for value in (10e6, 10.2e6, 1e6))
    numerator = numpy.polymul([1 / zero, 1], [1.0])
    denominator = numpy.polymul([1 / pole, 1], [1 / dominant, 1])
    response = poles.Transfer(list(numerator), list(denominator))
    found = poles.significant_poles(response, highest=1e9)
    assert len(found) == 1 and abs(found[0]) == pytest.approx(1e6, rel=1e-6)
    alone = poles.Transfer([1.0], list(denominator))
    assert [abs(pole) for pole in poles.significant_poles(alone, highest=1e9)] == pytest.approx([1e6, 10e6])


# IMPULSE

def test_two_pole_impulse_peak_and_time():
    t1, t2 = 10e-9, 4e-9
    pulse = poles.impulse(two_pole(t1, t2), 1e-15)
    peak_time = t1 * t2 * math.log(t1 / t2) / (t1 - t2)
    expected = 1e-15 * 1000.0 * (math.exp(-peak_time / t1) - math.exp(-peak_time / t2)) / (t1 - t2)
    assert pulse.peak == pytest.approx(expected, rel=1e-4)
    assert pulse.time[pulse.peak_index] == pytest.approx(peak_time, abs=2e-11)


def test_rise_and_fall_of_a_two_pole_pulse():
    t1, t2 = 10e-9, 4e-9
    pulse = poles.impulse(two_pole(t1, t2), 1e-15)
    time = numpy.linspace(0, 500e-9, 500001)
    shape = numpy.exp(-time / t1) - numpy.exp(-time / t2)
    top = shape.max()
    peak = int(numpy.argmax(shape))
    rising, falling = shape[:peak], shape[peak:]
    rise = time[numpy.argmax(rising >= 0.9 * top)] - time[numpy.argmax(rising >= 0.1 * top)]
    fall = time[peak + numpy.argmax(falling <= 0.1 * top)] - time[peak + numpy.argmax(falling <= 0.9 * top)]
    assert pulse.rise() == pytest.approx(rise, rel=2e-3)
    assert pulse.fall() == pytest.approx(fall, rel=2e-3)
    assert pulse.fall() > pulse.rise()


@pytest.mark.parametrize("charge", [1e-15, -1e-15])
def test_peak_keeps_the_sign(charge):
    pulse = poles.impulse(two_pole(10e-9, 4e-9), charge)
    assert math.copysign(1, pulse.peak) == math.copysign(1, charge)


@pytest.mark.parametrize("voltage, expected", [([0.0, 0.5, -0.8, 0.1], -0.8), ([0.0, -0.5, 0.8, 0.1], 0.8)])
def test_peak_is_the_larger_excursion(voltage, expected):
    assert poles.Pulse(numpy.arange(4.0), numpy.array(voltage)).peak == expected


def test_short_pulse_approaches_impulse():
    response = two_pole(10e-9, 4e-9)
    assert poles.impulse(response, 1e-15, width=50e-12).peak == pytest.approx(
        poles.impulse(response, 1e-15).peak, rel=1e-3)


def test_right_half_plane_fails():
    with pytest.raises(poles.ModelError, match="right half"):
        poles.impulse(poles.Transfer([1.0], [1.0, -1.0]), 1e-15)


def test_improper_response_fails():
    with pytest.raises(poles.ModelError, match="proper"):
        poles.impulse(poles.Transfer([1.0, 1.0], [1.0, 1.0]), 1e-15)


def test_repeated_poles_fail():
    with pytest.raises(poles.ModelError):
        poles.impulse(poles.Transfer([1.0], [1.0, 2.0, 1.0]), 1e-15)


def test_pulse_that_never_falls_fails():
    pulse = poles.Pulse(numpy.linspace(0, 1, 5), numpy.array([0.0, 0.5, 1.0, 1.0, 1.0]))
    with pytest.raises(poles.ModelError, match="never crosses"):
        pulse.fall()
