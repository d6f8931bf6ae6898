import math
import shutil

import numpy
import pytest

from carrel.analysis import checks
from designs import preamp
from designs.preamp.analysis import cell_checks

# COMPARISON

@pytest.mark.parametrize("model", [1.099, 0.901])
def test_inside_tolerance_passes(model):
    assert checks.compare("figure", "tt_27", model, 1.0, 0.10).passed


@pytest.mark.parametrize("model", [1.101, 0.899])
def test_just_past_tolerance_fails(model):
    comparison = checks.compare("figure", "tt_27", model, 1.0, 0.10)
    assert not comparison.passed
    with pytest.raises(checks.CheckError, match="FAIL figure"):
        checks.require([comparison])


def test_factor_of_two_and_sign_fail():
    assert not checks.compare("figure", "tt_27", 2.0, 1.0, 0.10).passed
    assert not checks.compare("figure", "tt_27", -1.0, 1.0, 0.10).passed


@pytest.mark.parametrize("model, simulation", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, None)])
def test_no_number_fails(model, simulation):
    with pytest.raises(checks.CheckError):
        checks.compare("figure", "tt_27", model, simulation, 0.10)


def test_zero_simulation_fails():
    with pytest.raises(checks.CheckError, match="gives 0"):
        checks.compare("figure", "tt_27", 1.0, 0.0, 0.10)


# RATIONAL FIT

def sampled(pole_list, gain=1000.0, points=200):
    frequencies = numpy.logspace(5, 9.3, points)
    s = 2j * math.pi * frequencies
    response = numpy.full(points, gain, dtype=complex)
    for pole in pole_list:
        response *= -pole / (s - pole)
    return frequencies, response


def pair(frequency, quality):
    omega = 2 * math.pi * frequency
    real = -omega / (2 * quality)
    imaginary = math.sqrt(omega ** 2 - real ** 2)
    return [complex(real, imaginary), complex(real, -imaginary)]


def test_fit_recovers_known_poles():
    known = pair(30e6, 1.0) + [-2 * math.pi * 8e6, -2 * math.pi * 60e6]
    frequencies, response = sampled(known)
    fitted, misfit, order = checks.settled_fit(frequencies, response, 2)
    assert misfit < checks.FIT_ERROR
    found = sorted((pole / (2 * math.pi) for pole in fitted.poles() if pole.imag >= 0), key=abs)
    expected = sorted([pole / (2 * math.pi) for pole in known if pole.imag >= 0], key=abs)
    assert len(found) == len(expected)
    for got, wanted in zip(found, expected):
        assert got == pytest.approx(wanted, rel=1e-3)


def test_fit_that_never_settles_fails():
    frequencies, response = sampled(pair(30e6, 1.0))
    generator = numpy.random.default_rng(7)
    noisy = response * (1 + 0.2 * generator.standard_normal(len(response)))
    with pytest.raises(checks.CheckError, match="no rational fit"):
        checks.settled_fit(frequencies, noisy, 2, most_order=6)


def test_fit_of_nan_data_fails():
    frequencies, response = sampled(pair(30e6, 1.0))
    response[10] = complex("nan")
    with pytest.raises(checks.CheckError, match="finite"):
        checks.fit_poles(frequencies, response, 4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_poles_match_nearest_in_either_order(order):
    model = [complex(-1e6, 3e7), complex(-2e7, 0)]
    fitted = [complex(-2.05e7, 0), complex(-1.02e6, 3.02e7)]
    comparisons = checks.match_poles([model[i] for i in order], fitted, "tt_27")
    assert all(comparison.passed for comparison in comparisons)
    frequencies = sorted(comparison.simulation for comparison in comparisons if comparison.figure.endswith("frequency"))
    assert frequencies == pytest.approx(sorted(abs(pole) for pole in fitted))


def test_pole_missing_from_fit_fails():
    with pytest.raises(checks.CheckError, match="no pole left"):
        checks.match_poles([complex(-1e6, 3e7), complex(-2e7, 0)], [complex(-2e7, 0)], "tt_27")


# AC DATA

def test_ac_data_reads(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e5  2.0  1.0e5  -1.0\n 2.0e5  1.5  2.0e5  -2.0\n")
    frequencies, response = checks.read_ac(path)
    assert list(frequencies) == [1e5, 2e5]
    assert response[1] == complex(1.5, -2.0)


@pytest.mark.parametrize("text, message", [("", "no AC data"), ("1e5 2.0 1e5\n", "unparsed"),
                                           ("1e5 2.0 2e5 1.0\n", "different frequencies")])
def test_garbled_ac_data_fails(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(checks.CheckError, match=message):
        checks.read_ac(path)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        checks.read_ac(tmp_path / "none.txt")


# AGAINST NGSPICE

@pytest.fixture
def simulator():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")


@pytest.mark.parametrize("corner", ["tt_27", "sf_85"])
def test_loaded_gain_against_the_bench(simulator, tmp_path, corner):
    comparison = cell_checks.loaded_gain(preamp.corner(corner), tmp_path)
    assert comparison.passed, comparison.line()


def test_input_impedance_against_ac(simulator, tmp_path):
    comparison = cell_checks.input_impedance(preamp.corner("tt_27"), tmp_path)
    assert comparison.passed, comparison.line()


def test_closed_loop_poles_against_ac(simulator, tmp_path):
    comparisons, misfit, _ = cell_checks.closed_loop_poles(preamp.corner("tt_27"), tmp_path)
    assert misfit <= checks.FIT_ERROR
    assert any(comparison.figure.endswith("Q") for comparison in comparisons)
    checks.require(comparisons)


def test_impulse_peak_against_transient(simulator, tmp_path):
    comparison = cell_checks.impulse_peak(preamp.corner("tt_27"), tmp_path)
    assert comparison.passed, comparison.line()


def test_failed_comparison_under_a_listed_miss_passes():
    failed = checks.compare("pole near 40 MHz, frequency", "sf_85", 40.5e6, 31.0e6, 0.10)
    assert checks.miss_name(failed) == "miss:model_pole_frequency_sf_85"
    assert checks.require([failed], {"miss:model_pole_frequency_sf_85"}) == [failed]


def test_failed_comparison_under_another_corner_fails():
    failed = checks.compare("pole near 40 MHz, frequency", "tt_27", 40.5e6, 31.0e6, 0.10)
    with pytest.raises(checks.CheckError):
        checks.require([failed], {"miss:model_pole_frequency_sf_85"})
