import math
import re
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy

from carrel.analysis import corners, opoint, spice

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15

HAND_POINTS = 200                       # per decade, trapezoid over f
SPICE_POINTS = 50                       # per decade of the ngspice .noise
TOLERANCE = 0.25                        # on rms, per judged group and on ENC
SHARE_FLOOR = 0.05                      # of total output power; smaller groups are listed only
FLICKER_AT = (1e3, 1e6)                 # Hz, the two points of the flicker law

XHIGH_PO = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\dp\d\d)?$")
KIT_CELL = "sky130_fd_pr__"
SUMMARY = re.compile(r"^onoise_total(?:[._](\S+))? = (\S+)$")


class NoiseError(ValueError):
    pass


class NoiseCheckError(NoiseError):
    def __init__(self, message, table):
        super().__init__(message + "\n" + table)
        self.table = table


# NOISE TERMS

@dataclass(frozen=True)
class Term:
    name: str
    devices: tuple              # circuit paths whose noise the term holds
    density: Callable           # injected current, A^2/Hz, over an array of frequencies
    transfer: Callable          # output volts per injected ampere, complex, over the same array


@dataclass(frozen=True)
class Share:
    name: str
    devices: tuple
    power: float                # V^2 at the output over the band


def grid(band, points=HAND_POINTS):
    """Frequencies from band[0] to band[1] (Hz), points a decade."""
    lowest, highest = band
    if not 0 < lowest < highest:
        raise NoiseError(f"the band {band!r} runs from no positive frequency to a higher one")
    decades = math.log10(highest / lowest)
    return numpy.logspace(math.log10(lowest), math.log10(highest), int(round(decades * points)) + 1)


def output_power(term, frequencies):
    spectrum = term.density(frequencies) * numpy.abs(term.transfer(frequencies)) ** 2
    if not numpy.all(numpy.isfinite(spectrum)):
        raise NoiseError(f"{term.name}: the output spectrum is not finite")
    return float(numpy.trapezoid(spectrum, frequencies))


def shares(terms, band, points=HAND_POINTS):
    frequencies = grid(band, points)
    return [Share(term.name, term.devices, output_power(term, frequencies)) for term in terms]


def per_electron(peak, charge):
    if not (math.isfinite(peak) and peak != 0):
        raise NoiseError(f"the pulse peak {peak!r} is no usable number")
    return abs(peak) / (abs(charge) / ELECTRON)


def table(rows, gain):
    """Output rms, ENC and share of power of every term; gain is the peak output per electron."""
    total = sum(row.power for row in rows)
    if not total > 0:
        raise NoiseError("the noise terms hold no power")
    lines = [f"{'term':32s} {'out uV':>9s} {'ENC e-':>8s} {'share':>7s}"]
    for row in sorted(rows, key=lambda row: -row.power):
        lines.append(f"{row.name:32s} {math.sqrt(row.power) * 1e6:9.1f} {math.sqrt(row.power) / gain:8.0f} "
                     f"{row.power / total:7.1%}")
    lines.append(f"{'total':32s} {math.sqrt(total) * 1e6:9.1f} {math.sqrt(total) / gain:8.0f} {1:7.1%}")
    return "\n".join(lines)


# DEVICE NOISE

def gamma(values, temperature):
    """Channel noise factor referred to gm, from the EKV long-channel charge model in saturation:
    n (1/2 + 2/3 qs) / (1 + qs), which runs from n/2 in weak to 2n/3 in strong inversion.
    The source charge qs comes from gm n UT / ID = 1 / (1 + qs), and n from 1 + gmbs / gm."""
    gm, current = values["gm"], abs(values["id"])
    if not (gm > 0 and current > 0):
        raise NoiseError(f"no gm or current to take an inversion level from ({gm!r}, {current!r})")
    slope = 1 + abs(values["gmbs"]) / gm
    thermal_voltage = BOLTZMANN * (temperature + KELVIN) / ELECTRON
    charge = max(current / (gm * slope * thermal_voltage) - 1, 0.0)
    return slope * (0.5 + 2 * charge / 3) / (1 + charge)


def four_kt(temperature):
    return 4 * BOLTZMANN * (temperature + KELVIN)


def white(level):
    return lambda frequencies: numpy.full(numpy.shape(frequencies), level)


def combined(*densities):
    return lambda frequencies: sum(density(frequencies) for density in densities)


@dataclass(frozen=True)
class Flicker:
    coefficient: float          # A^2/Hz at 1 Hz
    exponent: float

    def __call__(self, frequencies):
        return self.coefficient / numpy.asarray(frequencies) ** self.exponent


@dataclass(frozen=True)
class DeviceNoise:
    white: float                # A^2/Hz of the drain current, the kit's channel-noise generator
    flicker: Flicker

    def gamma(self, values, temperature):
        """The kit's channel-noise factor referred to gm, to set beside the long-channel one."""
        return self.white / (four_kt(temperature) * values["gm"])


def device_noise_deck(devices, corner):
    """A copy of every device at its operating point, source grounded, each drain current sensed by a
    current-controlled source in one series chain, so that every generator reaches the output at unity.
    BSIM reports a p-channel device's voltages with the type taken out, so their signs are put back."""
    lines = ["drain-current noise of every device at its operating point", corners.header(corner).rstrip()]
    control = [".control", "op"]
    for index, (_, instance, values) in enumerate(devices):
        settings = " ".join(f"{key}={value}" for key, value in instance.parameters.items())
        sign = -1 if "pfet" in instance.model else 1
        lines += [f"XCOPY{index} drain_{index} gate_{index} 0 body_{index} {instance.model} {settings}",
                  f"VGATE{index} gate_{index} 0 dc {sign * values['vgs']:.6g}" + (" ac 1" if index == 0 else ""),
                  f"VDRAIN{index} drain_{index} 0 dc {sign * values['vds']:.6g}",
                  f"VBODY{index} body_{index} 0 dc {sign * values['vbs']:.6g}",
                  f"HSENSE{index} sense_{index + 1} sense_{index} VDRAIN{index} 1"]
        control += [f"let value = @m.xcopy{index}.m{instance.model}[id]", f'echo "current_{index} = $&value"']
    lines.append("RSENSE sense_0 0 1e-3")
    low, high = FLICKER_AT
    decades = int(round(math.log10(high / low)))
    control += [f"noise v(sense_{len(devices)}) VGATE0 dec 1 {low:g} {high:g} 1", "setplot noise1"]
    for index, (_, instance, _) in enumerate(devices):
        generator = f"onoise.m.xcopy{index}.m{instance.model}"
        control += [f"let flicker = {generator}.1overf", f"let white = {generator}.id",
                    "let value = flicker[0]", f'echo "flicker_low_{index} = $&value"',
                    f"let value = flicker[{decades}]", f'echo "flicker_high_{index} = $&value"',
                    f"let value = white[{decades}]", f'echo "white_{index} = $&value"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def noise_devices(point, netlist, cell, circuit_text, dut="xdut"):
    """(path, instance, operating values) of every MOS of the operating point, from the cell placed at
    dut and the bench's own circuit text."""
    instances = {f"{dut}.{instance.name}": instance
                 for instance in opoint.instances(Path(netlist).read_text(), cell) if instance.kind == "mos"}
    instances.update({instance.name: instance for instance in opoint.instances(circuit_text)
                      if instance.kind == "mos"})
    devices = []
    for path in sorted(point.mos):
        if path not in instances:
            raise NoiseError(f"{path}: no instance line to copy")
        devices.append((path, instances[path], point.mos[path]))
    return devices


def device_noise_names(devices):
    return [f"{name}_{index}" for index in range(len(devices))
            for name in ("current", "flicker_low", "flicker_high", "white")]


def parse_device_noise(devices, found):
    low, high = FLICKER_AT
    noise = {}
    for index, (path, _, values) in enumerate(devices):
        if abs(abs(found[f"current_{index}"]) / values["id"] - 1) > 0.02:
            raise NoiseError(f"{path}: the copy draws {found[f'current_{index}']:.4g} A against {values['id']:.4g} A")
        white_level = found[f"white_{index}"] ** 2
        flicker_low, flicker_high = found[f"flicker_low_{index}"] ** 2, found[f"flicker_high_{index}"] ** 2
        if not (white_level > 0 and flicker_low > 0 and flicker_high > 0):
            raise NoiseError(f"{path}: the kit gives no drain-current noise ({white_level!r}, {flicker_low!r})")
        exponent = math.log10(flicker_low / flicker_high) / math.log10(high / low)
        noise[path] = DeviceNoise(white_level, Flicker(flicker_low * low ** exponent, exponent))
    return noise


def read_device_noise(point, corner, folder, netlist, cell, circuit_text, dut="xdut"):
    """White and flicker drain-current noise of every MOS of the operating point, read from the kit model's
    generators (id and 1overf) in one ngspice .noise of single-device copies at the same bias."""
    devices = noise_devices(point, netlist, cell, circuit_text, dut)
    found = spice.run(device_noise_deck(devices, corner), folder, expect=device_noise_names(devices))
    return parse_device_noise(devices, found)


# XHIGH_PO BODY NOISE STAND-IN

def _instances(text, cell):
    try:
        return opoint.instances(text, cell)
    except IndexError:
        raise NoiseError(f"garbled instance line in {cell or 'the top level'}") from None
    except opoint.OperatingPointError:
        return []


def xhigh_po_instances(text, cell=None, path=""):
    """(path, instance) of every res_xhigh_po in the netlist text, through its subcircuits, from the top level
    or from the named cell placed at path."""
    defined = {name.lower(): name for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    if cell is not None and cell.lower() not in defined:
        raise NoiseError(f"no subcircuit {cell} in the netlist text")
    found = []

    def walk(instances, prefix, trail):
        for instance in instances:
            where = f"{prefix}.{instance.name}" if prefix else instance.name
            model = instance.model.lower()
            if XHIGH_PO.match(model):
                if len(instance.nodes) != 3:
                    raise NoiseError(f"{where}: an xhigh_po instance takes three nodes, not {len(instance.nodes)}")
                found.append((where, instance))
            elif model in defined:
                if model in trail:
                    raise NoiseError(f"{where}: subcircuit {model} holds itself")
                walk(_instances(text, defined[model]), where, trail + (model,))
            elif not model.startswith(KIT_CELL):
                raise NoiseError(f"{where}: subcircuit {instance.model} is neither in the netlist text nor in the kit")

    walk(_instances(text, defined[cell.lower()] if cell else None), path, ())
    return found


def head_key(instance):
    """Heads depend on the model and its width, never on the length."""
    return (instance.model.lower(),) + tuple(sorted((key, value) for key, value in instance.parameters.items()
                                                    if key not in ("l", "m", "mult")))


def _inner(instance, path):
    """Where the kit's sky130_fd_pr__res_xhigh_po sits: inside x0 of the fixed-width cells."""
    return path if instance.model.lower() == "sky130_fd_pr__res_xhigh_po" else f"{path}.x0"


def heads_deck(instances, corner, header=None):
    lines = ["xhigh_po head resistance", (header or corners.header(corner)).rstrip()]
    control = [".control", "op"]
    for index, instance in enumerate(instances):
        settings = " ".join(f"{key}={value}" for key, value in instance.parameters.items())
        lines.append(f"XHEAD{index} head_{index} 0 0 {instance.model} {settings}")
        lines.append(f"VHEAD{index} head_{index} 0 dc 0")
        for end in (1, 2):
            control += [f"let value = @r.{_inner(instance, f'xhead{index}')}.rend{end}[resistance]", f'echo "head_{index}_{end} = $&value"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_heads(instances, corner, folder, header=None):
    """Both heads of every distinct xhigh_po kind, in ohms, as ngspice evaluates the kit model at the corner."""
    kinds = {}
    for instance in instances:
        kinds.setdefault(head_key(instance), instance)
    if not kinds:
        return {}
    expect = [f"head_{index}_{end}" for index in range(len(kinds)) for end in (1, 2)]
    found = spice.run(heads_deck(list(kinds.values()), corner, header), folder, expect=expect)
    return {key: found[f"head_{index}_1"] + found[f"head_{index}_2"] for index, key in enumerate(kinds)}


@dataclass(frozen=True)
class StandIn:
    path: str
    body: float                 # ohms
    element: str                # the noisy resistor, as ngspice names its generator
    lines: tuple


def body_stand_ins(text, resistances, heads, cell=None, path=""):
    """Noise-only 4kT/R stand-ins across the body of every res_xhigh_po in the text. The kit writes the body
    as a voltage-dependent resistor, to which ngspice gives no thermal noise. Each stand-in is a linear
    resistor of the body's value shorted by a 0 V source, whose current an F source copies across the
    body's two inner nodes, so the operating point does not move."""
    stand_ins = []
    for index, (where, instance) in enumerate(xhigh_po_instances(text, cell, path)):
        if where not in resistances:
            raise NoiseError(f"{where}: no measured value")
        key = head_key(instance)
        if key not in heads:
            raise NoiseError(f"{where}: no head value for {instance.model}")
        body = resistances[where] - heads[key]
        if not (math.isfinite(body) and body > 0):
            raise NoiseError(f"{where}: body of {body!r} ohm ({resistances[where]!r} less heads of {heads[key]!r})")
        inner = _inner(instance, where)
        lines = (f"* body noise of {where}, {body:.6g} ohm",
                 f"RBODY{index} body_noise_{index} 0 {body:.6g}",
                 f"VBODY{index} body_noise_{index} 0 dc 0",
                 f"FBODY{index} {inner}.t1 {inner}.t2 VBODY{index} 1")
        stand_ins.append(StandIn(where, body, f"rbody{index}", lines))
    return stand_ins


def stand_in_text(stand_ins):
    return "".join(line + "\n" for stand_in in stand_ins for line in stand_in.lines)


def stand_ins(netlist_path, corner, folder, cell, dut="xdut", header=None):
    """Noise-only 4kT/R stand-ins across every xhigh_po body of the cell placed at dut, with each body
    measured at the corner. The corner's model lines are carrel's own unless a header text is given."""
    text = Path(netlist_path).read_text()
    instances = xhigh_po_instances(text, cell, dut)
    header = header or corners.header(corner)
    deck = "resistor copies\n" + header + opoint.passive_copies(instances) + opoint.control([], instances)
    values = opoint.read(spice.run(deck, Path(folder) / "copies"), corner, [], instances).resistors
    heads = read_heads([instance for _, instance in instances], corner, Path(folder) / "heads", header)
    return body_stand_ins(text, values, heads, cell, dut)


# NGSPICE .NOISE

def read_summary(log):
    """onoise_total (V rms) and every leaf generator's integrated output noise from ngspice's noise2 print."""
    total, generators = None, {}
    for line in log.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"noise summary: {line.strip()!r} holds no number") from None
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"noise summary: {line.strip()!r} is no finite noise")
        if name is None:
            total = value
        else:
            generators[name] = value
    if total is None:
        raise NoiseError("the ngspice log holds no integrated noise result")
    leaves = {name: value for name, value in generators.items()
              if not any(other.startswith((name + ".", name + "_")) for other in generators)}
    summed = math.sqrt(sum(value ** 2 for value in leaves.values()))
    if abs(summed - total) > 1e-3 * total:
        raise NoiseError(f"the generators sum to {summed:.4g} V against onoise_total of {total:.4g} V")
    return total, leaves


def owner(generator, paths, aliases):
    """The circuit path a generator belongs to: a stand-in by its element, a device by the longest path
    that heads its hierarchical name."""
    for element, path in aliases.items():
        if generator == element or generator.startswith((element + "_", element + ".")):
            matches = [path] if path in paths else []
            break
    else:
        name = re.sub(r"^[a-z]\.", "", generator)
        matches = [path for path in paths if name.startswith(path + ".")]
    if not matches:
        raise NoiseError(f"ngspice generator {generator} belongs to no noise term")
    return max(matches, key=len)


def spice_powers(leaves, groups, aliases):
    """Output power of every group of circuit paths from the ngspice generators."""
    paths = {path: group for group, devices in groups.items() for path in devices}
    powers = dict.fromkeys(groups, 0.0)
    seen = set()
    for generator, value in leaves.items():
        path = owner(generator, paths, aliases)
        powers[paths[path]] += value ** 2
        seen.add(path)
    missing = sorted(set(paths) - seen)
    if missing:
        raise NoiseError("ngspice reports no noise for " + ", ".join(missing))
    return powers


# NOISE BY SOURCE

def source_of(generator, bodies, dut="xdut"):
    """The device or resistor that a noise generator belongs to, as a path below the cell placed at dut."""
    for element, path in bodies.items():
        if generator == element or generator.startswith(element + "_"):
            return path.removeprefix(f"{dut}.")
    parts = generator.split(".")
    if parts[0] in ("m", "r") and len(parts) >= 3 and parts[1] == dut:
        path = []
        for part in parts[2:]:
            # the kit's own instances inside a device cell end the path
            if not part.startswith("x") or part == "x0" or part.startswith("xsky130"):
                break
            path.append(part)
        if path:
            return ".".join(path)
    raise NoiseError(f"noise generator {generator!r} belongs to no device below {dut}")


def noise_sources(log, bodies, per_electron, dut="xdut"):
    """ENC of the whole and of every device and resistor alone, from ngspice's integrated noise."""
    total, generators = read_summary(log)
    powers = {}
    for generator, value in generators.items():
        source = source_of(generator, bodies, dut)
        powers[source] = powers.get(source, 0.0) + value * value
    return total / per_electron, {source: math.sqrt(power) / per_electron for source, power in powers.items()}


# CHECK

@dataclass(frozen=True)
class Row:
    group: str
    hand: float                 # V rms
    spice: float
    share: float                # of total power, the larger of the two sides
    judged: bool

    @property
    def ratio(self):
        return self.hand / self.spice if self.spice else math.inf

    @property
    def passed(self):
        return not self.judged or abs(self.hand - self.spice) <= TOLERANCE * self.spice


def group_shares(rows):
    """Hand terms summed over identical device sets; a device in two sets fails."""
    groups, devices = {}, {}
    for row in rows:
        name = next((group for group, held in devices.items() if held == row.devices), None)
        if name is None:
            clash = [path for path in row.devices for held in devices.values() if path in held]
            if clash:
                raise NoiseError(f"{row.name}: {', '.join(clash)} already belongs to another term")
            name = row.name
            devices[name], groups[name] = row.devices, 0.0
        else:
            merged = f"{name} + {row.name}"
            devices[merged], groups[merged] = devices.pop(name), groups.pop(name)
            name = merged
        groups[name] += row.power
    return groups, devices


def compare(hand, spice_side, hand_gain, spice_gain):
    """Hand against ngspice output power per group, with each side's peak output per electron. Raises
    with the table when a group holding at least SHARE_FLOOR of the power on either side, or the ENC,
    is past TOLERANCE in rms."""
    for side in (hand, spice_side):
        for group, power in side.items():
            if not (math.isfinite(power) and power >= 0):
                raise NoiseError(f"{group}: output power {power!r} is no number")
    if set(hand) != set(spice_side):
        raise NoiseError("groups differ: " + ", ".join(sorted(set(hand) ^ set(spice_side))))
    for gain in (hand_gain, spice_gain):
        if not (math.isfinite(gain) and gain > 0):
            raise NoiseError(f"a gain of {gain!r} V per electron is no number")
    hand_total, spice_total = sum(hand.values()), sum(spice_side.values())
    if not (hand_total > 0 and spice_total > 0):
        raise NoiseError("a side holds no noise power")
    rows = []
    for group in hand:
        share = max(hand[group] / hand_total, spice_side[group] / spice_total)
        rows.append(Row(group, math.sqrt(hand[group]), math.sqrt(spice_side[group]), share, share >= SHARE_FLOOR))
    rows.sort(key=lambda row: -row.share)
    enc = Row("ENC", math.sqrt(hand_total) / hand_gain, math.sqrt(spice_total) / spice_gain, 1.0, True)
    text = comparison_table(rows, enc, hand_gain, spice_gain)
    failed = [row.group for row in rows + [enc] if not row.passed]
    if failed:
        raise NoiseCheckError("past the tolerance of {:.0%}: {}".format(TOLERANCE, ", ".join(failed)), text)
    return rows, enc, text


def comparison_table(rows, enc, hand_gain, spice_gain):
    lines = [f"{'group':30s} {'hand uV':>8s} {'ngspice':>8s} {'hand e-':>8s} {'ngspice':>8s} {'ratio':>6s} "
             f"{'share':>6s}  judged"]
    for row in rows + [enc]:
        verdict = ("pass" if row.passed else "FAIL") if row.judged else "-"
        if row is enc:
            volts = f"{math.sqrt(sum(r.hand ** 2 for r in rows)) * 1e6:8.1f} {math.sqrt(sum(r.spice ** 2 for r in rows)) * 1e6:8.1f}"
            electrons, share = f"{enc.hand:8.0f} {enc.spice:8.0f}", ""
        else:
            volts = f"{row.hand * 1e6:8.1f} {row.spice * 1e6:8.1f}"
            electrons, share = f"{row.hand / hand_gain:8.0f} {row.spice / spice_gain:8.0f}", f"{row.share:.1%}"
        lines.append(f"{row.group:30s} {volts} {electrons} {row.ratio:6.2f} {share:>6s}  {verdict}")
    return "\n".join(lines)


def gamma_table(found):
    lines = [f"{'device':24s} {'gamma kit':>9s} {'gamma EKV':>9s}"]
    lines += [f"{path:24s} {kit:9.2f} {long_channel:9.2f}" for path, (kit, long_channel) in found.items()]
    return "\n".join(lines)


def gammas(point, corner, device_noise):
    """Channel-noise factor of every device: the kit's against the long-channel one."""
    return {path: (device_noise[path].gamma(point.mos[path], corner.temp), gamma(point.mos[path], corner.temp))
            for path in sorted(device_noise)}
