"""Transfer function of the three-stage channel in lcapy, from the cell model of each stage."""
import math

import lcapy
import sympy

from carrel.analysis import poles

CHARGE = -40e-15                # C, the specification's test impulse


class ChannelError(ValueError):
    pass


def elements(stages, cdet, cload, bias=None):
    """Every element of the chain. Stage 1 takes the detector at 'in'; each later stage needs its
    series resistor, which joins it to the previous output; the last output is 'out'. bias maps a
    bias node that every stage shares (vbp, vbn, ...) to its source, stamped once on a node of that name."""
    if not stages:
        raise ChannelError("a channel needs at least one stage")
    joined, numbers = [], {}
    shared = {}
    for name, source in (bias or {}).items():
        inner = f"{name}_source" if source.series else name
        added, values_of = poles.bias_source(name, source, name, inner)
        joined += added
        numbers.update(values_of)
        shared[name] = name
    previous = None
    for index, (options, values) in enumerate(stages, start=1):
        if index == 1 and options.series:
            raise ChannelError("stage 1 takes the detector directly and has no series resistor")
        if index > 1 and not options.series:
            raise ChannelError(f"stage {index} has no series resistor to join it to stage {index - 1}")
        last = index == len(stages)
        added, values_of = poles.cell(options, values, prefix=f"s{index}_", source=previous,
                                      output="out" if last else None, shared=shared)
        joined += added
        numbers.update(values_of)
        previous = "out" if last else f"s{index}_out"
    for name, node, value in (("cdet", "s1_in", cdet), ("cload", "out", cload)):
        if not value > 0:
            raise ChannelError(f"{name} must be positive, not {value!r}")
        symbol = sympy.Symbol(name, positive=True)
        joined.append(poles.Element("C", node, poles.GROUND, symbol))
        numbers[symbol] = value
    return joined, numbers


def netlist(chain, numbers):
    """The chain as an lcapy netlist. lcapy's G source drives its current out of its first node,
    so a model element from a to b is written b a."""
    lines = []
    for index, element in enumerate(chain):
        value = float(numbers[element.value])
        if not math.isfinite(value):
            raise ChannelError(f"{element.value} has no finite value")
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
            raise ChannelError(f"unknown element kind {element.kind!r}")
    return "\n".join(lines) + "\n"


def transfer(stages, cdet, cload, bias=None):
    """v(out) / i(in) of the channel, solved by lcapy."""
    chain, numbers = elements(stages, cdet, cload, bias)
    circuit = lcapy.Circuit(netlist(chain, numbers))
    response = circuit.transimpedance("s1_in", 0, "out", 0)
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


def figures(response, charge=CHARGE):
    """Charge gain in mV/fC (signed, from the peak), rise and fall in ns."""
    shape = poles.impulse(response, charge)
    return {"gain_mv_fc": shape.peak / abs(charge) * 1e-12,
            "rise_ns": shape.rise() * 1e9,
            "fall_ns": shape.fall() * 1e9}
