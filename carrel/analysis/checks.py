"""Model figures against simulation: comparisons, rational fits of AC runs and pole matching."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from carrel.analysis import poles

FIT_ERROR = 0.01                # largest relative misfit of a rational fit that is trusted
FIT_ITERATIONS = 30

TOLERANCE = {"pole_frequency": 0.10, "pole_quality": 0.20}


class CheckError(AssertionError):
    pass


@dataclass
class Comparison:
    figure: str
    corner: str
    model: float
    simulation: float
    tolerance: float

    @property
    def error(self):
        return abs(self.model - self.simulation) / abs(self.simulation)

    @property
    def passed(self):
        return self.error <= self.tolerance

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {self.figure} at {self.corner}: model {self.model:.4g}, ngspice {self.simulation:.4g}, "
                f"{100 * self.error:.1f}% (tolerance {100 * self.tolerance:.0f}%)")


def compare(figure, corner, model, simulation, tolerance):
    for name, value in (("model", model), ("ngspice", simulation)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{figure} at {corner}: the {name} value {value!r} is no finite number")
    if simulation == 0:
        raise CheckError(f"{figure} at {corner}: ngspice gives 0, so no relative error exists")
    return Comparison(figure, corner, float(model), float(simulation), tolerance)


def miss_name(comparison):
    """The pending row that lists a failed comparison as a known miss."""
    kind = "pole_quality" if comparison.figure.endswith(", Q") else (
        "pole_frequency" if comparison.figure.endswith(", frequency") else comparison.figure.replace(" ", "_"))
    return f"miss:model_{kind}_{comparison.corner}"


def require(comparisons, listed=frozenset()):
    """Every comparison passes, or fails under a listed miss row."""
    failed = [comparison.line() for comparison in comparisons
              if not comparison.passed and miss_name(comparison) not in listed]
    if failed:
        raise CheckError("\n".join(failed))
    return comparisons


# POLES

def fit_poles(frequencies, response, order, iterations=FIT_ITERATIONS):
    """Sanathanan-Koerner fit of N(s)/D(s), D of the given order with D(0) = 1 and N one order lower.
    Returns the fit as a Transfer and its largest relative misfit over the data."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if len(frequencies) != len(response) or len(frequencies) < 3 * order:
        raise CheckError("too few points for a rational fit of this order")
    if not (numpy.all(numpy.isfinite(frequencies)) and numpy.all(numpy.isfinite(response))):
        raise CheckError("the AC data holds a value that is no finite number")
    reference = 2 * math.pi * numpy.sqrt(frequencies[0] * frequencies[-1])
    s = 2j * math.pi * frequencies / reference
    numerator_powers = numpy.vstack([s ** power for power in range(order)]).T
    denominator_powers = numpy.vstack([s ** power for power in range(1, order + 1)]).T
    weight = numpy.ones(len(s))
    for _ in range(iterations):
        rows = numpy.hstack([numerator_powers, -response[:, None] * denominator_powers]) * weight[:, None]
        target = response * weight
        system = numpy.vstack([rows.real, rows.imag])
        solution = numpy.linalg.lstsq(system, numpy.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:order]
        denominator = numpy.concatenate([[1.0], solution[order:]])
        weight = 1 / numpy.abs(numpy.polyval(denominator[::-1], s))
    fitted = numpy.polyval(numerator[::-1], s) / numpy.polyval(denominator[::-1], s)
    misfit = float(numpy.max(numpy.abs(fitted - response) / numpy.abs(response)))

    # coefficients in p = s / SCALE, highest power first
    ratio = poles.SCALE / reference
    numerator = [value * ratio ** power for power, value in enumerate(numerator)][::-1]
    denominator = [value * ratio ** power for power, value in enumerate(denominator)][::-1]
    lead = denominator[0]
    return poles.Transfer([value / lead for value in numerator], [value / lead for value in denominator]), misfit


def settled_fit(frequencies, response, least_order, most_order=12):
    """The lowest order from least_order up whose fit stays within FIT_ERROR of the data."""
    best = None
    for order in range(least_order, most_order + 1):
        fitted, misfit = fit_poles(frequencies, response, order)
        if best is None or misfit < best[1]:
            best = (fitted, misfit, order)
        if misfit <= FIT_ERROR:
            return fitted, misfit, order
    raise CheckError(f"no rational fit up to order {most_order} comes within {100 * FIT_ERROR:g}% "
                     f"of the AC data (best {100 * best[1]:.2f}% at order {best[2]})")


def read_ac(path):
    """Frequency, real and imaginary part from an ngspice wrdata file of two vectors."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise CheckError(f"{path}: unparsed line {line!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise CheckError(f"{path}: no AC data")
    data = numpy.array(rows)
    if not numpy.allclose(data[:, 0], data[:, 2]):
        raise CheckError(f"{path}: the two vectors lie on different frequencies")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def match_poles(model, fitted, corner, frequency_tolerance=TOLERANCE["pole_frequency"],
                quality_tolerance=TOLERANCE["pole_quality"]):
    """Each model pole against the nearest fitted pole, each fitted pole used once."""
    comparisons = []
    candidates = list(fitted)
    for pole in model:
        if not candidates:
            raise CheckError(f"{corner}: the fit has no pole left for the model pole at {abs(pole):.4g} Hz")
        nearest = min(candidates, key=lambda other: abs(other - pole))
        candidates.remove(nearest)
        model_frequency, model_quality = poles.describe(pole)
        fit_frequency, fit_quality = poles.describe(nearest)
        label = f"pole near {model_frequency / 1e6:.0f} MHz"
        comparisons.append(compare(f"{label}, frequency", corner, model_frequency, fit_frequency,
                                   frequency_tolerance))
        if model_quality > 0.5 or fit_quality > 0.5:
            comparisons.append(compare(f"{label}, Q", corner, model_quality, fit_quality, quality_tolerance))
    return comparisons
