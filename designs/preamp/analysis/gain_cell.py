"""Small-signal model of the channel's feedback gain cell, and the figures it gives."""
import math
from dataclasses import dataclass, field

import sympy

from carrel.analysis import poles

# instance names of the rendered gain cell, by role
MOS_ROLES = {"input": "xmin", "cascode": "xmcascode", "load": "xmload", "shift_sink": "xmshift",
             "follower": "xmfollower", "follower_sink": "xmsink", "offset": "xmoffset"}
CHAIN_ROLES = {"shift": "xrshift", "feedback": "xrfeedback", "series": "xrseries"}
CAPACITOR_ROLES = {"bypass": "xcbypass", "miller": "xcmiller"}


@dataclass(frozen=True)
class Options:
    cascode: bool = True
    shift: bool = True
    miller: bool = False
    series: bool = False
    offset: bool = False        # a current sink on the input node, gate on vbo


@dataclass
class CellValues:
    mos: dict                   # role -> Mos
    shift: float = 0.0          # ohms
    bypass: float = 0.0         # farads
    feedback: float = 0.0
    miller: float = 0.0
    series: float = 0.0
    cload: float = 0.0          # at out, to ground
    rload: float = math.inf     # at out, to ground (the next stage's series resistor into its virtual ground)
    bias: dict = field(default_factory=dict)            # bias node (vbp, vbc, vbs, vbn) -> Bias; absent is AC ground


def values_from_point(point, options, dut="xdut", cload=0.0, rload=math.inf):
    """Cell values of one operating point (carrel.analysis.opoint) of the rendered cell."""
    mos = {}
    for role, name in MOS_ROLES.items():
        path = f"{dut}.{name}"
        if path in point.mos:
            mos[role] = poles.Mos.from_bsim(point.mos[path])
    chains = {role: sum(value for path, value in point.resistors.items()
                        if path.startswith(f"{dut}.{prefix}") and path[len(dut) + 1 + len(prefix):].isdigit())
              for role, prefix in CHAIN_ROLES.items()}
    capacitors = {role: point.capacitors.get(f"{dut}.{name}", 0.0) for role, name in CAPACITOR_ROLES.items()}
    values = CellValues(mos=mos, shift=chains["shift"], bypass=capacitors["bypass"], feedback=chains["feedback"],
                        miller=capacitors["miller"], series=chains["series"], cload=cload, rload=rload)
    check(options, values)
    return values


def check(options, values):
    needed = ["input", "load", "follower", "follower_sink"]
    if options.cascode:
        needed.append("cascode")
    if options.shift:
        needed.append("shift_sink")
    if options.offset:
        needed.append("offset")
    missing = [role for role in needed if role not in values.mos]
    if missing:
        raise poles.ModelError("no operating point for " + ", ".join(missing))
    resistors = {"feedback": True, "shift": options.shift, "series": options.series}
    for role, wanted in resistors.items():
        value = getattr(values, role)
        if wanted and not (value > 0 and math.isfinite(value)):
            raise poles.ModelError(f"the {role} resistor has no value ({value!r})")
    if options.shift and not values.bypass > 0:
        raise poles.ModelError("the shift has no bypass capacitor")
    if options.miller and not values.miller > 0:
        raise poles.ModelError("the Miller capacitor has no value")


# ELEMENTS

def elements(options, values, prefix="", source=None, output=None, shared=None):
    """Elements of one gain cell and the numbers of their symbols. Node names carry the prefix;
    source and output rename the series-resistor input and the output, to join stages. shared maps a
    bias node to a node outside the cell whose source the caller stamps once for every cell on it."""
    check(options, values)

    def node(name):
        return f"{prefix}{name}"

    entry = node("in")
    drain = node("drain")
    gate = node("gate") if options.shift else drain
    out = output or node("out")
    lower = node("mid") if options.cascode else drain
    elements, numbers = [], {}

    def add_mos(role, drain_node, gate_node, source_node, body_node):
        added, keys, _ = poles.mos_elements(prefix, role, drain_node, gate_node, source_node, body_node)
        elements.extend(added)
        device = values.mos[role]
        numbers.update({symbol: getattr(device, key) for symbol, key in keys.items()})

    def add(kind, a, b, name, number):
        symbol = sympy.Symbol(f"{name}_{prefix}" if prefix else name, positive=True)
        elements.append(poles.Element(kind, a, b, symbol))
        numbers[symbol] = number

    def bias(name):
        """A bias node with its source where one is given, else AC ground."""
        if shared and name in shared:
            return shared[name]
        if name not in values.bias:
            return poles.GROUND
        source = values.bias[name]
        outer = node(name)
        inner = node(f"{name}_source") if source.series else outer
        added, numbered = poles.bias_source(name, source, outer, inner, f"_{prefix}" if prefix else "")
        elements.extend(added)
        numbers.update(numbered)
        return outer

    add_mos("input", lower, entry, poles.GROUND, poles.GROUND)
    if options.cascode:
        add_mos("cascode", drain, bias("vbc"), lower, poles.GROUND)
    add_mos("load", drain, bias("vbp"), poles.GROUND, poles.GROUND)
    if options.shift:
        add("G", drain, gate, "gshift", 1 / values.shift)
        add("C", drain, gate, "cbypass", values.bypass)
        add_mos("shift_sink", gate, bias("vbs"), poles.GROUND, poles.GROUND)
    add_mos("follower", poles.GROUND, gate, out, poles.GROUND)
    add_mos("follower_sink", out, bias("vbn"), poles.GROUND, poles.GROUND)
    if options.offset:
        add_mos("offset", entry, bias("vbo"), poles.GROUND, poles.GROUND)
    add("G", out, entry, "gfeedback", 1 / values.feedback)
    if options.miller:
        add("C", entry, drain, "cmiller", values.miller)
    if options.series:
        add("G", source or node("source"), entry, "gseries", 1 / values.series)
    if values.cload:
        add("C", out, poles.GROUND, "cload", values.cload)
    if math.isfinite(values.rload):
        add("G", out, poles.GROUND, "gload", 1 / values.rload)
    return elements, numbers


def device_nodes(options, prefix="", output=None):
    """Drain and source node of every MOS role, as elements() stamps them."""
    lower = f"{prefix}mid" if options.cascode else f"{prefix}drain"
    gate = f"{prefix}gate" if options.shift else f"{prefix}drain"
    out = output or f"{prefix}out"
    nodes = {"input": (lower, poles.GROUND), "load": (f"{prefix}drain", poles.GROUND),
             "follower": (poles.GROUND, out), "follower_sink": (out, poles.GROUND)}
    if options.cascode:
        nodes["cascode"] = (f"{prefix}drain", lower)
    if options.shift:
        nodes["shift_sink"] = (gate, poles.GROUND)
    if options.offset:
        nodes["offset"] = (f"{prefix}in", poles.GROUND)
    return nodes


# FIGURES

def loaded_gain(options, values, frequency=1e5):
    """A1: v(out) / v(in) with in driven, feedback resistor and load in place (the fbcell_loop bench)."""
    stamped, numbers = elements(options, values)
    grounded = ("source",) if options.series else ()
    gain = poles.transfer(stamped, numbers, "in", "out", grounded=grounded, driven_voltage=True)
    return abs(gain(frequency))


def closed_loop(options, values, cdet):
    """v(out) / i(in), detector capacitance at the input (at the source node when a series resistor is drawn)."""
    stamped, numbers = elements(options, values)
    drive = "source" if options.series else "in"
    symbol = sympy.Symbol("cdet", positive=True)
    stamped.append(poles.Element("C", drive, poles.GROUND, symbol))
    numbers[symbol] = cdet
    return poles.transfer(stamped, numbers, drive, "out")


def input_impedance(options, values, frequency=1e5):
    stamped, numbers = elements(options, values)
    drive = "source" if options.series else "in"
    return abs(poles.transfer(stamped, numbers, drive, drive)(frequency))
