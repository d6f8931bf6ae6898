"""Transfer functions of a small-signal network solved by lcapy, as poles.Transfer."""
import math

import lcapy
import sympy

from carrel.analysis import poles


def netlist(elements, numbers):
    """The elements as an lcapy netlist. lcapy's G source drives its current out of its first node,
    so a model element from a to b is written b a."""
    lines = []
    for index, element in enumerate(elements):
        value = float(numbers[element.value])
        if not math.isfinite(value):
            raise poles.ModelError(f"{element.value} has no finite value")
        if value == 0:
            continue
        if element.kind == "G":
            lines.append(f"R{index} {element.a} {element.b} {1 / value!r}")
        elif element.kind == "C":
            lines.append(f"C{index} {element.a} {element.b} {value!r}")
        elif element.kind == "T":
            control_plus, control_minus = element.control
            lines.append(f"G{index} {element.b} {element.a} {control_plus} {control_minus} {value!r}")
        else:
            raise poles.ModelError(f"unknown element kind {element.kind!r}")
    return "\n".join(lines) + "\n"


def transimpedance(elements, numbers, drive, sense):
    """v(sense) / i(drive), both against ground, solved by lcapy."""
    circuit = lcapy.Circuit(netlist(elements, numbers))
    response = circuit.transimpedance(drive, 0, sense, 0)
    s = lcapy.s.sympy
    scale = sympy.Integer(int(poles.SCALE))
    scaled = []
    for part in (response.N.sympy, response.D.sympy):
        coefficients = sympy.Poly(part, s).all_coeffs()
        degree = len(coefficients) - 1
        scaled.append([value * scale ** (degree - order) for order, value in enumerate(coefficients)])
    lead = scaled[1][0]
    scaled = [[float(value / lead) for value in part] for part in scaled]
    return poles.Transfer(*scaled)
