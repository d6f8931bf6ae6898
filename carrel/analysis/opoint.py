import re
from dataclasses import dataclass, field
from pathlib import Path

from carrel.analysis import corners, spice
from carrel.devices.mos import FLAVOURS

MOS_MODELS = {flavour.model for flavour in FLAVOURS.values()}
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po_\dp\d\d$")
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
MOS_VALUES = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vbs", "vdsat", "vth",
              "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb",
              "capbd", "capbs", "cgso", "cgdo", "cgbo")
DRIVE = 1e-3            # volts across a resistor copy; small, because the body's value moves with voltage
PROBE_FREQUENCY = 1e6


class OperatingPointError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: dict

    @property
    def kind(self):
        if self.model in MOS_MODELS:
            return "mos"
        if RESISTOR.match(self.model):
            return "resistor"
        if self.model == CAPACITOR:
            return "capacitor"
        return "other"


@dataclass
class OperatingPoint:
    corner: str
    mos: dict = field(default_factory=dict)             # path -> {value name: number}
    resistors: dict = field(default_factory=dict)       # path -> ohms
    capacitors: dict = field(default_factory=dict)      # path -> farads


def instances(text, cell=None):
    """X lines of one subcircuit (or of the top level when cell is None), continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    inside = cell is None
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = cell is not None and words[1] == cell
            continue
        if head == ".ends":
            inside = cell is None
            continue
        if head == ".control":
            break
        if not inside or not head.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        found.append(Instance(words[0].lower(), tuple(node.lower() for node in positional[:-1]),
                              positional[-1], parameters))
    if cell is not None and not found:
        raise OperatingPointError(f"no instance of subcircuit {cell!r} found")
    return found


def below(text, cell, prefix):
    """(path, instance) of every instance under the cell, through the subcircuits that the text defines."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    found = []
    for instance in instances(text, cell):
        path = f"{prefix}.{instance.name}"
        if instance.kind == "other" and instance.model.lower() in defined:
            found += below(text, instance.model, path)
        else:
            found.append((path, instance))
    return found


def probe(path, instance):
    return f"@m.{path}.m{instance.model}"


def label(path, value):
    return f"{path.replace('.', '_')}__{value}"


def control(devices, passives):
    """The .control block that prints every value the models need."""
    lines = [".control", "op"]
    for path, instance in devices:
        for value in MOS_VALUES:
            lines += [f"let value = {probe(path, instance)}[{value}]", f'echo "{label(path, value)} = $&value"']
    for index, (_, instance) in enumerate(passives):
        if instance.kind == "resistor":
            lines += [f"let value = {DRIVE} / -i(vpassive{index})", f'echo "passive_{index} = $&value"']
    lines += [f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    for index, (_, instance) in enumerate(passives):
        if instance.kind == "capacitor":
            lines += [f"let value = imag(-i(vpassive{index})) / (2 * pi * {PROBE_FREQUENCY:g})",
                      f'echo "passive_{index} = $&value"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def passive_copies(passives):
    """One copy of each resistor and capacitor, alone on its own nodes, driven so that its value reads off."""
    lines = ["* PASSIVE COPIES"]
    for index, (_, instance) in enumerate(passives):
        settings = " ".join(f"{key}={value}" for key, value in instance.parameters.items())
        if instance.kind == "resistor":
            lines += [f"XPASSIVE{index} passive_{index} 0 0 {instance.model} {settings}",
                      f"VPASSIVE{index} passive_{index} 0 dc {DRIVE}"]
        else:
            lines += [f"XPASSIVE{index} passive_{index} 0 {instance.model} {settings}",
                      f"VPASSIVE{index} passive_{index} 0 dc 0 ac 1"]
    return "\n".join(lines) + "\n"


def bench_circuit(bench_text):
    """A bench deck without its title, control block and .end."""
    lines = bench_text.splitlines()
    if not lines:
        raise OperatingPointError("empty bench deck")
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith((".control", ".end")):
            break
        body.append(line)
    return lines[0], "\n".join(body) + "\n"


def deck(bench_text, netlist_path, cell, corner, dut="xdut"):
    """The bench's circuit at one corner, with a control block that reads its operating point."""
    title, circuit = bench_circuit(bench_text)
    inside = below(Path(netlist_path).read_text(), cell, dut)
    top = [(instance.name, instance) for instance in instances(circuit)]
    devices = [(path, instance) for path, instance in inside + top if instance.kind == "mos"]
    passives = [(path, instance) for path, instance in inside + top if instance.kind in ("resistor", "capacitor")]
    text = (title + "\n" + corners.header(corner) + f".include {Path(netlist_path).resolve()}\n" + circuit
            + passive_copies(passives) + control(devices, passives))
    return text, devices, passives


def read(figures, corner, devices, passives):
    point = OperatingPoint(corner.name)
    for path, _ in devices:
        values = {}
        for value in MOS_VALUES:
            name = label(path, value)
            if name not in figures:
                raise OperatingPointError(f"{corner.name}: no {value} for {path}")
            values[value] = figures[name]
        point.mos[path] = values
    for index, (path, instance) in enumerate(passives):
        name = f"passive_{index}"
        if name not in figures:
            raise OperatingPointError(f"{corner.name}: no value for {path}")
        value = figures[name]
        if value <= 0:
            raise OperatingPointError(f"{corner.name}: {path} reads {value:g}, not a positive value")
        target = point.resistors if instance.kind == "resistor" else point.capacitors
        target[path] = value
    return point


def operating_point(bench_path, netlist_path, cell, corner, folder, dut="xdut"):
    text, devices, passives = deck(Path(bench_path).read_text(), netlist_path, cell, corner, dut)
    return read(spice.run(text, folder), corner, devices, passives)
