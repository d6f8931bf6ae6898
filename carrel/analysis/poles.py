"""Small-signal networks in sympy: nodal analysis, transfer functions, poles and impulse responses."""
import math
from dataclasses import dataclass

import mpmath
import numpy
import sympy
from sympy.polys.matrices import DomainMatrix

GROUND = "0"
SCALE = 1e9             # s = SCALE * p keeps capacitances and conductances of one size in the polynomials
PRECISION = 60          # decimal digits of the root finder
CANCELLATION = 1e7      # largest ratio of summed residues to the pulse that float64 sums hold

class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    kind: str                   # G conductance, C capacitance, T transconductance
    a: str                      # T: current flows from a to b inside the element
    b: str
    value: sympy.Expr
    control: tuple = ()         # T: (c, d), the current is value * (v(c) - v(d))


@dataclass
class Mos:
    """Small-signal values of one MOS device, caps as a reciprocal hand model."""
    gm: float
    gds: float
    gmbs: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    cdb: float = 0.0
    csb: float = 0.0
    current: float = 0.0

    @classmethod
    def from_bsim(cls, values):
        """BSIM4 reports intrinsic charges' derivatives (cgs, cgd, cgb negative) and overlaps apart."""
        return cls(gm=values["gm"], gds=values["gds"], gmbs=values["gmbs"],
                   cgs=-values["cgs"] + values["cgso"], cgd=-values["cgd"] + values["cgdo"],
                   cgb=-values["cgb"] + values["cgbo"], cdb=values["capbd"], csb=values["capbs"],
                   current=abs(values["id"]))


@dataclass
class Bias:
    """Source of a bias node: a conductance and a capacitance to ground at its inner node, and an
    optional series resistance from there to the node that the cell's gate sits on."""
    conductance: float
    capacitance: float = 0.0
    series: float = 0.0
    hold: float = 0.0           # farads at the outer node, a filter capacitor


# ELEMENTS

def bias_source(name, source, outer, inner, suffix=""):
    """Elements and numbers of a bias node's source: the conductance and capacitance at inner, the series
    resistor from inner to outer and the hold capacitance at outer. inner is outer without a series resistor."""
    if not (source.conductance > 0 and math.isfinite(source.conductance)):
        raise ModelError(f"bias node {name} has no finite source conductance ({source.conductance!r})")
    elements, numbers = [], {}

    def add(kind, a, b, label, number):
        symbol = sympy.Symbol(f"{label}{suffix}", positive=True)
        elements.append(Element(kind, a, b, symbol))
        numbers[symbol] = number

    add("G", inner, GROUND, f"g{name}", source.conductance)
    if source.capacitance:
        add("C", inner, GROUND, f"c{name}", source.capacitance)
    if source.series:
        add("G", outer, inner, f"g{name}_series", 1 / source.series)
    if source.hold:
        add("C", outer, GROUND, f"c{name}_hold", source.hold)
    return elements, numbers


def mos_elements(prefix, role, drain, gate, source, body):
    name = f"{prefix}{role}"
    symbol = {key: sympy.Symbol(f"{key}_{name}", positive=True) for key in
              ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb", "csb")}
    return [Element("T", drain, source, symbol["gm"], (gate, source)),
            Element("T", drain, source, symbol["gmbs"], (body, source)),
            Element("G", drain, source, symbol["gds"]),
            Element("C", gate, source, symbol["cgs"]),
            Element("C", gate, drain, symbol["cgd"]),
            Element("C", gate, body, symbol["cgb"]),
            Element("C", drain, body, symbol["cdb"]),
            Element("C", source, body, symbol["csb"])], {symbol[key]: key for key in symbol}, name


# NODAL ANALYSIS

def nodes_of(elements):
    found = []
    for element in elements:
        for name in (element.a, element.b, *element.control):
            if name != GROUND and name not in found:
                found.append(name)
    return found


def admittance(elements, numbers, unknowns, s):
    """Y(s) over the unknown nodes; nodes outside them are held at AC ground."""
    index = {name: position for position, name in enumerate(unknowns)}
    matrix = sympy.zeros(len(unknowns), len(unknowns))

    def put(row, column, value):
        if row in index and column in index:
            matrix[index[row], index[column]] += value

    for element in elements:
        value = element.value.subs(numbers) if numbers is not None else element.value
        if element.kind == "T":
            control_plus, control_minus = element.control
            put(element.a, control_plus, value)
            put(element.a, control_minus, -value)
            put(element.b, control_plus, -value)
            put(element.b, control_minus, value)
            continue
        if element.kind == "C":
            value = value * s
        elif element.kind != "G":
            raise ModelError(f"unknown element kind {element.kind!r}")
        put(element.a, element.a, value)
        put(element.b, element.b, value)
        put(element.a, element.b, -value)
        put(element.b, element.a, -value)
    return matrix


def _numeric(numbers):
    """Exact rationals of the element values, so the determinants below are exact polynomials."""
    for symbol, number in numbers.items():
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ModelError(f"{symbol} has no finite value ({number!r})")
    return {symbol: sympy.Rational(number) for symbol, number in numbers.items()}


def _determinant(matrix, p):
    """Coefficients, highest power first, of det(matrix) as a polynomial in p."""
    ring = sympy.QQ[p]
    if matrix.shape == (0, 0):
        return [sympy.Integer(1)]
    value = DomainMatrix.from_Matrix(matrix).convert_to(ring).det()
    return sympy.Poly(ring.to_sympy(value), p).all_coeffs()


@dataclass
class Transfer:
    """H(s) = numerator(p) / denominator(p) with s = SCALE * p; polynomial coefficients highest first."""
    numerator: list
    denominator: list

    def __call__(self, frequency):
        p = 2j * math.pi * frequency / SCALE
        return complex(numpy.polyval(numpy.array(self.numerator, dtype=complex), p)
                       / numpy.polyval(numpy.array(self.denominator, dtype=complex), p))

    def poles(self):
        return [complex(root) * SCALE for root in _roots(self.denominator)]

    def zeros(self):
        return [complex(root) * SCALE for root in _roots(self.numerator)]


def _roots(coefficients):
    trimmed = list(coefficients)
    while trimmed and trimmed[0] == 0:
        trimmed.pop(0)
    if len(trimmed) < 2:
        return []
    with mpmath.workdps(PRECISION):
        return mpmath.polyroots([mpmath.mpf(str(value)) for value in trimmed], maxsteps=400, extraprec=400)


def transfer(elements, numbers, drive, sense, grounded=(), driven_voltage=False):
    """v(sense) / i(drive) (a current into drive), or v(sense) / v(drive) when drive is a voltage source."""
    p = sympy.Symbol("p")
    numbers = _numeric(numbers)
    unknowns = [name for name in nodes_of(elements) if name not in grounded]
    for name in (drive, sense):
        if name not in unknowns:
            raise ModelError(f"node {name!r} is not in the model")
    if driven_voltage:
        rest = [name for name in unknowns if name != drive]
        matrix = admittance(elements, numbers, rest + [drive], SCALE * p)
        size = len(rest)
        system = matrix[:size, :size]
        replaced = system.copy()
        replaced[:, rest.index(sense)] = -matrix[:size, size]
        numerator, denominator = _determinant(replaced, p), _determinant(system, p)
    else:
        matrix = admittance(elements, numbers, unknowns, SCALE * p)
        row, column = unknowns.index(drive), unknowns.index(sense)
        sign = -1 if (row + column) % 2 else 1
        numerator = [sign * value for value in _determinant(matrix.minor_submatrix(row, column), p)]
        denominator = _determinant(matrix, p)
    lead = denominator[0]
    if lead == 0:
        raise ModelError("the nodal determinant vanishes")
    return Transfer([float(value / lead) for value in numerator], [float(value / lead) for value in denominator])


class Network:
    """The model at its numbers as Y = G + sC, from the same stamps as transfer(), solved numerically
    over arrays of frequencies, which is fast enough for noise integrals."""

    def __init__(self, elements, numbers, grounded=()):
        self.nodes = [name for name in nodes_of(elements) if name not in grounded]
        s = sympy.Symbol("s")
        matrix = admittance(elements, _numeric(numbers), self.nodes, s)
        self.conductance = numpy.array(matrix.subs(s, 0), dtype=float).reshape(len(self.nodes), len(self.nodes))
        self.capacitance = numpy.array(matrix.diff(s), dtype=float).reshape(len(self.nodes), len(self.nodes))
        self._solved = (None, None)

    def index(self, node):
        if node not in self.nodes:
            raise ModelError(f"node {node!r} is not in the model")
        return self.nodes.index(node)

    def impedance(self, frequencies):
        frequencies = numpy.atleast_1d(numpy.asarray(frequencies, dtype=float))
        key = frequencies.tobytes()
        if self._solved[0] != key:
            matrix = self.conductance + 2j * math.pi * frequencies[:, None, None] * self.capacitance
            self._solved = (key, numpy.linalg.inv(matrix))
        return self._solved[1]

    def between(self, a, b, sense="out"):
        """Output per ampere flowing from a to b through a source, so injected into a and drawn from b."""
        row = self.index(sense)
        columns = [(self.index(name), sign) for name, sign in ((a, 1), (b, -1)) if name != GROUND]

        def response(frequencies):
            impedance = self.impedance(frequencies)
            return sum(sign * impedance[:, row, column] for column, sign in columns)
        return response


def response_at(elements, numbers, drive, sense, frequency, grounded=()):
    """v(sense) / i(drive) at one frequency, by the numeric solve."""
    return complex(Network(elements, numbers, grounded).between(drive, GROUND, sense)([frequency])[0])


# POLES

def significant_poles(response, highest=5e8, weight=0.1, doublet=0.25):
    """Poles under a frequency, in Hz as complex numbers with a non-negative imaginary part, slowest
    first, less the doublets: a pole with a zero within the given share of its frequency whose residue
    also carries under the given share of the DC response."""
    dc = abs(response(0.0))
    if not dc > 0:
        raise ModelError("the response has no DC value to weigh its poles against")
    derivative = numpy.polyder(numpy.array(response.denominator, dtype=float))
    zeros = response.zeros()
    found = []
    for pole in response.poles():
        if pole.imag < 0 or abs(pole) / (2 * math.pi) >= highest:
            continue
        scaled = pole / SCALE
        residue = numpy.polyval(response.numerator, scaled) / numpy.polyval(derivative, scaled)
        paired = any(abs(zero - pole) < doublet * abs(pole) for zero in zeros)
        if not paired or abs(residue / scaled) / dc >= weight:
            found.append(pole / (2 * math.pi))
    return sorted(found, key=abs)


def describe(pole):
    """Frequency in Hz and Q of a pole (Q of 0.5 or less means a real pole)."""
    frequency = abs(pole)
    quality = frequency / (-2 * pole.real) if pole.real < 0 else math.inf
    return frequency, quality


# IMPULSE RESPONSE

@dataclass
class Pulse:
    time: numpy.ndarray         # s
    voltage: numpy.ndarray      # V

    @property
    def peak_index(self):
        return int(numpy.argmax(numpy.abs(self.voltage)))

    @property
    def peak(self):
        return float(self.voltage[self.peak_index])

    def _crossing(self, level, start, stop, step):
        """First time from start toward stop (step +1 or -1) at which |v| passes level."""
        magnitude = numpy.abs(self.voltage)
        indices = range(start, stop, step)
        previous = None
        for index in indices:
            if previous is not None and (magnitude[previous] - level) * (magnitude[index] - level) <= 0:
                first, second = (previous, index) if step > 0 else (index, previous)
                span = magnitude[second] - magnitude[first]
                if span == 0:
                    return float(self.time[first])
                fraction = (level - magnitude[first]) / span
                return float(self.time[first] + fraction * (self.time[second] - self.time[first]))
            previous = index
        raise ModelError(f"the pulse never crosses {level:.3g} V in the window")

    def rise(self):
        """10-90% rise of the leading edge."""
        top = abs(self.peak)
        index = self.peak_index
        return self._crossing(0.9 * top, index, -1, -1) - self._crossing(0.1 * top, index, -1, -1)

    def fall(self):
        """90-10% fall of the trailing edge."""
        top = abs(self.peak)
        index = self.peak_index
        return (self._crossing(0.1 * top, index, len(self.time), 1)
                - self._crossing(0.9 * top, index, len(self.time), 1))


def impulse(response, charge, window=500e-9, points=50001, width=0.0):
    """Output for a charge delivered as a current impulse (or as a rectangular pulse of the given
    width), summed from the poles and residues of a strictly proper H(s)."""
    numerator, denominator = response.numerator, response.denominator
    while numerator and numerator[0] == 0:
        numerator = numerator[1:]
    if len(numerator) >= len(denominator):
        raise ModelError("the response is not strictly proper, so its impulse response holds a delta")
    with mpmath.workdps(PRECISION):
        roots = _roots(denominator)
        lead = mpmath.mpf(str(denominator[0]))
        residues = []
        for index, root in enumerate(roots):
            others = mpmath.mpf(1)
            for other_index, other in enumerate(roots):
                if other_index != index:
                    others *= root - other
            if others == 0:
                raise ModelError("repeated poles; the residue sum does not hold")
            value = mpmath.mpf(0)
            for coefficient in numerator:
                value = value * root + mpmath.mpf(str(coefficient))
            residues.append(complex(value / (lead * others)) * SCALE)
        rates = [complex(root) * SCALE for root in roots]
    if any(rate.real > 0 for rate in rates):
        raise ModelError("the response has a pole in the right half plane")
    time = numpy.linspace(0.0, window, points)
    voltage = numpy.zeros(points)
    for rate, residue in zip(rates, residues):
        if width > 0:
            start = numpy.maximum(time - width, 0.0)
            voltage += (residue / rate * (numpy.exp(rate * time) - numpy.exp(rate * start))).real / width
        else:
            voltage += (residue * numpy.exp(rate * time)).real
    terms = [abs(residue / rate) / width if width > 0 else abs(residue) for rate, residue in zip(rates, residues)]
    spread = sum(terms) / max(float(numpy.max(numpy.abs(voltage))), 1e-300)
    if spread > CANCELLATION:
        raise ModelError(f"poles too close: the residues cancel by a factor of {spread:.3g}")
    return Pulse(time, charge * voltage)
