import dataclasses
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from carrel.analysis import corners, noise, spice

MODELS = "continuous/models_resistors.spice"
CELL = "sky130_fd_pr__res_xhigh_po"
BODY = "rbody"
HEADS = ("rend1", "rend2")
COEFFICIENTS = ("tc1", "tc2", "tnom")
DRIVE = 1e-3                    # volts across a copy; small, because the body's value moves with voltage

SETTING = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
LENGTH = re.compile(r"(?<![^\s])([lL]=)(\S+)")


class SiliconError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    tc1: float                  # 1/K
    tc2: float                  # 1/K^2
    tnom: float                 # C

    def scale(self, temperature):
        step = temperature - self.tnom
        return 1 + self.tc1 * step + self.tc2 * step * step


@dataclass(frozen=True)
class Kit:
    corner: str
    body: Coefficients
    heads: Coefficients
    length_offset: float        # um, l less leff


@dataclass(frozen=True)
class Kind:
    model: str
    parameters: tuple           # sorted (key, value) pairs of the instance line
    count: int
    body: float                 # ohms at the body's tnom
    heads: float                # ohms, both heads at their tnom

    @property
    def width(self):
        match = re.search(r"_(\dp\d\d)$", self.model)
        return match.group(1).replace("p", ".") if match else dict(self.parameters).get("w", "")

    @property
    def length(self):
        return dict(self.parameters).get("l", "")

    def order(self):
        return [float(text) if NUMBER.match(text) else math.inf for text in (self.width, self.length)]


# KIT MODEL FILE

def logical_lines(lines):
    """Lines with comments taken out and continuation lines joined."""
    joined = []
    for line in lines:
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SiliconError(f"a continuation line opens the text: {stripped!r}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def cell_lines(path):
    path = Path(path)
    if not path.is_file():
        raise SiliconError(f"no kit model file {path}")
    lines = logical_lines(path.read_text().splitlines())
    inside, found = False, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside = True
            found.append(line)
            continue
        if inside and head == ".ends":
            return found
        if inside:
            found.append(line)
    raise SiliconError(f"{path} holds no complete subcircuit {CELL}")


def settings(text):
    return {key.lower(): value for key, value in SETTING.findall(text)}


def element_model(lines, name, path):
    for line in lines:
        words = line.split()
        if words[0].lower() == name:
            if len(words) < 4:
                raise SiliconError(f"{path}: element {name} of {CELL} names no model")
            return words[3].lower()
    raise SiliconError(f"{path}: {CELL} has no element {name}")


def model_settings(lines, model, path):
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower() == model:
            if words[2].lower() != "r":
                raise SiliconError(f"{path}: model {model} is of type {words[2]}, not r")
            found = settings(" ".join(words[3:]))
            missing = [name for name in COEFFICIENTS if name not in found]
            if missing:
                raise SiliconError(f"{path}: model {model} of {CELL} gives no {', '.join(missing)}")
            return {name: found[name] for name in COEFFICIENTS}
    raise SiliconError(f"{path}: {CELL} has no .model {model}")


def length_offset(lines, path):
    """leff = l - offset, and rbody0 must be the sheet value times leff over a width term."""
    parameters = {}
    for line in lines:
        if line.split()[0].lower() == ".param":
            parameters.update(settings(line[len(".param"):]))
    leff = re.fullmatch(r"\{\s*l\s*-\s*([0-9.eE+-]+)\s*\}", parameters.get("leff", ""))
    if not leff or not NUMBER.match(leff.group(1)):
        raise SiliconError(f"{path}: leff of {CELL} is not l less a number ({parameters.get('leff')!r})")
    body = parameters.get("rbody0", "")
    if not re.fullmatch(r"\{\s*\w+\s*\*\s*leff\s*/\s*\([^{}]*\)\s*\}", body) or body.count("leff") != 1:
        raise SiliconError(f"{path}: rbody0 of {CELL} is not linear in leff ({body!r})")
    return float(leff.group(1))


def expressions(path):
    """The temperature coefficients of body and heads as written, and the length offset of the body."""
    lines = cell_lines(path)
    body = element_model(lines, BODY, path)
    heads = {element_model(lines, name, path) for name in HEADS}
    if len(heads) != 1:
        raise SiliconError(f"{path}: the heads of {CELL} use different models ({', '.join(sorted(heads))})")
    return ({"body": model_settings(lines, body, path), "heads": model_settings(lines, heads.pop(), path)},
            length_offset(lines, path))


# EVALUATION AT A CORNER

def evaluate_deck(written, corner, header=None):
    lines = ["xhigh_po temperature coefficients", (header or corners.header(corner)).rstrip()]
    control = [".control", "op"]
    for part, values in written.items():
        for name, text in values.items():
            label = f"{part}_{name}"
            lines.append(f"V{label.upper()} {label} 0 dc {{{text[1:-1]}}}")
            control += [f"let value = v({label})", f'echo "{label} = $&value"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_kit(corner, folder=None, path=None, header=None):
    """tc1, tc2 and tnom of body and heads at a corner. A plain number is read as written, and every
    expression is evaluated by ngspice with the corner's parameters, from carrel's own model lines
    unless a header text is given; with a header the corner may be given by its name alone."""
    if isinstance(corner, str):
        if not header:
            raise SiliconError(f"corner {corner!r} is a name only, so its model lines need a header text")
        corner = SimpleNamespace(name=corner)
    path = Path(path) if path else corners.kit_root() / MODELS
    written, offset = expressions(path)
    numbers, pending = {}, {}
    for part, values in written.items():
        for name, text in values.items():
            if NUMBER.match(text):
                numbers[f"{part}_{name}"] = float(text)
            elif text[0] + text[-1] in ("{}", "''") and text[1:-1].strip():
                pending.setdefault(part, {})[name] = text
            else:
                raise SiliconError(f"{path}: {part} {name} = {text!r} is neither a number nor an expression")
    if pending:
        names = [f"{part}_{name}" for part, values in pending.items() for name in values]
        deck = evaluate_deck(pending, corner, header)
        try:
            if folder is None:
                with tempfile.TemporaryDirectory() as scratch:
                    numbers.update(spice.run(deck, scratch, expect=names))
            else:
                numbers.update(spice.run(deck, Path(folder), expect=names))
        except spice.SpiceError as error:
            raise SiliconError(f"{path}: the coefficients do not evaluate at {corner.name}: {error}") from None
    return Kit(corner.name, *(Coefficients(*(numbers[f"{part}_{name}"] for name in COEFFICIENTS))
                              for part in ("body", "heads")), offset)


# FACTOR

def silicon_factor(body, heads, kit, temperature):
    """Silicon resistance over the value ngspice simulates. ngspice applies the head model's coefficients,
    but the body is a voltage-dependent expression that it turns into a B source without them."""
    if not (body > 0 and heads >= 0):
        raise SiliconError(f"body {body!r} and heads {heads!r} ohm are no resistor")
    head_scale = kit.heads.scale(temperature)
    return (body * kit.body.scale(temperature) + heads * head_scale) / (body + heads * head_scale)


def kind_key(instance):
    return (instance.model.lower(), tuple(sorted(instance.parameters.items())))


def inner(model, path):
    """Where the kit's own cell sits: inside x0 of the fixed-width cells."""
    return path if model == CELL else f"{path}.x0"


def kinds_deck(keys, corner):
    lines = ["xhigh_po body and heads", corners.header(corner).rstrip()]
    control = [".control", "op"]
    for index, (model, parameters) in enumerate(keys):
        settings_text = " ".join(f"{key}={value}" for key, value in parameters)
        lines += [f"XKIND{index} kind_{index} 0 0 {model} {settings_text}", f"VKIND{index} kind_{index} 0 dc {DRIVE}"]
        control += [f"let value = {DRIVE} / -i(vkind{index})", f'echo "total_{index} = $&value"']
        for end in HEADS:
            control += [f"let value = @r.{inner(model, f'xkind{index}')}.{end}[resistance]",
                        f'echo "{end}_{index} = $&value"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def kinds(instances, corner, kit, folder):
    """Body and heads of every distinct instance line, measured at the heads' tnom, where ngspice
    gives the heads their nominal value. The body has no temperature dependence in ngspice."""
    if not isinstance(corner, corners.Corner):
        raise SiliconError(f"the kinds are measured at a corner of the specification, not at {corner!r}")
    counts = {}
    for instance in instances:
        key = kind_key(instance)
        counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise SiliconError("no res_xhigh_po instance to measure")
    keys = list(counts)
    names = [f"{label}_{index}" for index in range(len(keys)) for label in ("total",) + HEADS]
    found = spice.run(kinds_deck(keys, dataclasses.replace(corner, temp=kit.heads.tnom)), folder, expect=names)
    measured = []
    for index, key in enumerate(keys):
        heads = sum(found[f"{end}_{index}"] for end in HEADS)
        body = found[f"total_{index}"] - heads
        if not (body > 0 and heads > 0):
            raise SiliconError(f"{key[0]} {key[1]}: body {body:g} and heads {heads:g} ohm at {corner.name}")
        measured.append(Kind(key[0], key[1], counts[key], body, heads))
    return measured


# NETLIST REWRITE

def groups(lines):
    """Index ranges of the logical lines: a line and the continuation lines after it."""
    start = 0
    while start < len(lines):
        end = start + 1
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        yield start, end
        start = end


def is_xhigh_po(physical):
    words = " ".join(line.lstrip().lstrip("+") for line in physical).split()
    if not words or not words[0].lower().startswith("x"):
        return False
    positional = [word for word in words[1:] if "=" not in word]
    return bool(positional) and bool(noise.XHIGH_PO.match(positional[-1].lower()))


def rescaled(physical, scale, offset):
    hits = [(index, match) for index, line in enumerate(physical) for match in LENGTH.finditer(line)]
    where = physical[0].strip()
    if len(hits) != 1:
        raise SiliconError(f"{where}: needs exactly one l= setting, not {len(hits)}")
    index, match = hits[0]
    if not NUMBER.match(match.group(2)):
        raise SiliconError(f"{where}: l={match.group(2)} is not a number")
    length = offset + (float(match.group(2)) - offset) * scale
    if not length > offset:
        raise SiliconError(f"{where}: the silicon length {length:g} um leaves no body")
    line = physical[index]
    changed = list(physical)
    changed[index] = line[:match.start(2)] + f"{length:.6g}" + line[match.end(2):]
    return changed


def silicon_netlist(text, temperature, corner, folder=None, kit=None):
    """The netlist with every res_xhigh_po line set to simulate its silicon value at the temperature.
    Only the body is scaled, through its length, because ngspice already moves the heads."""
    # Exact at low bias (the body is linear in leff), but its p2ps capacitance and voltage coefficient follow the new l.
    name = corner if isinstance(corner, str) else corner.name
    if kit is None:
        kit = read_kit(corner, folder)
    if kit.corner != name:
        raise SiliconError(f"the coefficients were read at {kit.corner}, not at {name}")
    scale = kit.body.scale(temperature)
    lines = text.split("\n")
    output, control = [], False
    for start, end in groups(lines):
        physical = lines[start:end]
        head = physical[0].strip().lower()
        if head.startswith(".control"):
            control = True
        elif head.startswith(".endc"):
            control = False
        if not control and is_xhigh_po(physical):
            physical = rescaled(physical, scale, kit.length_offset)
        output += physical
    return "\n".join(output)


# REPORT

def coefficient_table(kits):
    lines = [f"{'corner':8s} {'body tc1':>10s} {'body tc2':>10s} {'tnom C':>6s} "
             f"{'heads tc1':>10s} {'heads tc2':>10s} {'tnom C':>6s}"]
    for kit in kits:
        lines.append(f"{kit.corner:8s} {kit.body.tc1:10.4g} {kit.body.tc2:10.4g} {kit.body.tnom:6g} "
                     f"{kit.heads.tc1:10.4g} {kit.heads.tc2:10.4g} {kit.heads.tnom:6g}")
    return "\n".join(lines)
