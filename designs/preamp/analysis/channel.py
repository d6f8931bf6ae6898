"""Transfer function of the three-stage channel in lcapy, from the cell model of each stage."""
import sympy

from carrel.analysis import laplace, poles
from designs.preamp.analysis import gain_cell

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
        added, values_of = gain_cell.elements(options, values, prefix=f"s{index}_", source=previous,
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


def transfer(stages, cdet, cload, bias=None):
    """v(out) / i(in) of the channel, solved by lcapy."""
    chain, numbers = elements(stages, cdet, cload, bias)
    return laplace.transimpedance(chain, numbers, "s1_in", "out")


def figures(response, charge=CHARGE):
    """Charge gain in mV/fC (signed, from the peak), rise and fall in ns."""
    shape = poles.impulse(response, charge)
    return {"gain_mv_fc": shape.peak / abs(charge) * 1e-12,
            "rise_ns": shape.rise() * 1e9,
            "fall_ns": shape.fall() * 1e9}
