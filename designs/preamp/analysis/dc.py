import re
from dataclasses import dataclass, field
from pathlib import Path

from carrel.analysis import corners, opoint, spice
from designs import preamp

NETLIST = preamp.NETLISTS / "preamp_channel.spice"
CELL = "preamp_channel"
DUT = "xdut"
DETECTOR = 15e-12
LOAD = 1e-12
MOS_VALUES = ("id", "vds", "vgs", "vdsat")
RAMP = 10e-6                    # s, supply from 0 V to vdd
SETTLE = 100e-6                 # s after the ramp; the vbp filter settles with a time constant near 7 us
EARLY = 20e-6                   # s before the end, where the settled check looks a second time
START_TOLERANCE = 10e-3         # V between the ramp's end and the operating point
SETTLED_TOLERANCE = 1e-3        # V between the two looks at the ramp's end
SUM_TOLERANCE = 0.005           # branch currents against the supply pins
SUM_FLOOR = 0.1e-6              # A, leakage that the branches leave out
HEADROOM = 0.1                  # V over Vdsat that the sizing targets for every input device
OPERATING_POINT = ".option noopiter gminsteps=0"
# Each way to the operating point in turn: source stepping, gmin stepping and plain Newton each land
# on a solution with nodes volts outside the supply at some corner and sizing, and a solution is taken
# only when it is sane.
METHODS = {"source": OPERATING_POINT, "gmin": ".option noopiter", "newton": ""}
SANE_MARGIN = 0.1                # V beyond the rails
SANE_CURRENT = 2e-3              # A from both pins
# With a nodeset of every node, plain Newton starts at the point; stepping would start again from zero.
STEERED = ".option reltol=1e-4"
SAME_CURRENT = 0.01              # share of a device's current between the DC point and its steered copy
CURRENT_FLOOR = 1e-9             # A, so the switched-off start-up devices compare

# NODES OF THE TABLE
# label: net of the channel, as a path from the bench
NODES = {"in": "in", "stage1": "xdut.stage1", "sum2": "xdut.xstage2.sum", "stage2": "xdut.stage2",
         "sum3": "xdut.xstage3.sum", "out": "out",
         "drain1": "xdut.xstage1.drain", "middle1": "xdut.xstage1.mid", "gate1": "xdut.xstage1.gate",
         "drain2": "xdut.xstage2.drain", "drain3": "xdut.xstage3.drain", "gate3": "xdut.xstage3.gate",
         "vbp": "xdut.vbp", "vbn": "xdut.vbn", "vbc": "xdut.vbc", "vbs": "xdut.vbs", "vbo": "xdut.vbo",
         "core": "xdut.xbias.core", "start": "xdut.xbias.start"}
STAGES = (1, 2, 3)


class ChannelError(ValueError):
    pass


@dataclass
class ChannelPoint:
    corner: str
    nodes: dict                                 # label -> V
    mos: dict                                   # path -> {id, vds, vgs, vdsat}
    supplies: dict                              # pin -> A drawn
    vdd: float = 1.2
    method: str = "source"
    voltages: dict = field(default_factory=dict)    # every node of the netlist -> V, for nodesets
    start: dict = field(default_factory=dict)   # label -> V at the end of the ramp
    settled: dict = field(default_factory=dict) # label -> V, EARLY before the end

    def device(self, path):
        if path not in self.mos:
            raise ChannelError(f"{self.corner}: the channel has no device {path}")
        return self.mos[path]

    def stage_device(self, stage, role):
        return self.device(f"{DUT}.xstage{stage}.{role}")

    @property
    def supply_current(self):
        return sum(self.supplies.values())

    def branches(self):
        """Current from the supplies by branch (A): each stage's load and follower, and the bias cell."""
        found = {}
        for stage in STAGES:
            found[f"stage{stage} load"] = self.stage_device(stage, "xmload")["id"]
            found[f"stage{stage} follower"] = self.stage_device(stage, "xmfollower")["id"]
        found["bias"] = sum(values["id"] for path, values in self.mos.items()
                            if path.startswith(f"{DUT}.xbias.") and "pfet" in values["model"])
        return found

    def check_sum(self):
        total = sum(self.branches().values())
        pins = self.supply_current
        if pins <= 0 or abs(total - pins) > SUM_TOLERANCE * pins + SUM_FLOOR:
            raise ChannelError(f"{self.corner}: the branches add to {total * 1e6:.2f} uA against "
                               f"{pins * 1e6:.2f} uA at the supply pins")

    def saturation(self, stage):
        """Vds less Vdsat of a stage's input device (V)."""
        values = self.stage_device(stage, "xmin")
        return values["vds"] - values["vdsat"]

    def sane(self):
        """Every node within the rails and a supply current that a 1.2 V channel can draw."""
        return (all(-SANE_MARGIN <= value <= self.vdd + SANE_MARGIN for value in self.nodes.values())
                and 0 < self.supply_current < SANE_CURRENT)

    def nodeset(self):
        """.nodeset lines of every node of the netlist, to steer another deck of the same netlist to this point."""
        if not self.voltages:
            raise ChannelError(f"{self.corner}: no node voltages to set")
        items = [f"v({net})={value:.9g}" for net, value in sorted(self.voltages.items())]
        return "".join(".nodeset " + " ".join(items[start:start + 8]) + "\n" for start in range(0, len(items), 8))

    def inputs_saturated(self):
        return all(self.saturation(stage) > 0 for stage in STAGES)

    def start_error(self):
        """The largest distance of the ramp's end from the operating point, and its node."""
        if set(self.start) != set(NODES):
            raise ChannelError(f"{self.corner}: the ramp reads {len(self.start)} of {len(NODES)} nodes")
        label = max(NODES, key=lambda name: abs(self.start[name] - self.nodes[name]))
        return abs(self.start[label] - self.nodes[label]), label

    def settle_error(self):
        if set(self.settled) != set(NODES):
            raise ChannelError(f"{self.corner}: the ramp's early look reads {len(self.settled)} of {len(NODES)} nodes")
        return max(abs(self.start[name] - self.settled[name]) for name in NODES)

    def running(self):
        """The bias core runs at the ramp's end: its start-up node has been pulled down. A check against
        the operating point alone would pass a channel whose operating point is the dead state."""
        return self.start["start"] < self.vdd / 2

    def started(self):
        return (self.start_error()[0] <= START_TOLERANCE and self.settle_error() <= SETTLED_TOLERANCE
                and self.running())


def devices(text, cell=CELL, prefix=DUT):
    """Every kit MOS device below the channel, as (path, instance), through the subcircuit hierarchy."""
    found = []
    for instance in opoint.instances(text, cell):
        path = f"{prefix}.{instance.name}"
        if instance.kind == "mos":
            found.append((path, instance))
        elif instance.kind == "other":
            found += devices(text, instance.model, path)
    return found


def circuit(netlist_path, supply, include=True):
    return ((f".include {Path(netlist_path).resolve()}\n" if include else "")
            + f"VDD vdd 0 {supply}\nVDDOUT vdd_out 0 {supply}\nVTIN tin 0 0\n"
            f"XDUT in tin out vdd vdd_out 0 {CELL}\n"
            f"CDET in 0 {DETECTOR:g}\nCLOAD out 0 {LOAD:g}\n")


def op_deck(corner, netlist_path=NETLIST, method="source"):
    """The channel's operating point at one corner, found by one of METHODS."""
    mos = devices(Path(netlist_path).read_text())
    lines = ["preamp_channel operating point", corners.header(corner).rstrip(),
             circuit(netlist_path, "{vdd}").rstrip(), METHODS[method], ".control", "op", "print all",
             'let value = -i(vdd)\necho "supply_vdd = $&value"', 'let value = -i(vddout)\necho "supply_vdd_out = $&value"']
    for label, net in NODES.items():
        lines.append(f'let value = v({net})\necho "node_{label} = $&value"')
    for path, instance in mos:
        for value in MOS_VALUES:
            lines.append(f'let value = {opoint.probe(path, instance)}[{value}]\necho "{opoint.label(path, value)} = $&value"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", mos


def ramp_deck(corner, netlist_path=NETLIST):
    """Supplies ramped from 0 V with every node starting at 0 V and no nodeset."""
    supply = f"pwl(0 0 {RAMP:g} {{vdd}})"
    stop = RAMP + SETTLE
    lines = ["preamp_channel supply-ramp start-up", corners.header(corner).rstrip(),
             circuit(netlist_path, supply).rstrip(), ".control", f"tran 20n {stop:g} uic"]
    for label, net in NODES.items():
        lines.append(f'let value = v({net})[length(v({net})) - 1]\necho "start_{label} = $&value"')
        lines.append(f"meas tran early_{label} find v({net}) at={stop - EARLY:g}")
        lines.append(f'echo "settled_{label} = $&early_{label}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(corner, figures, mos):
    def take(name):
        if name not in figures:
            raise ChannelError(f"{corner.name}: no {name}")
        return figures[name]

    point = ChannelPoint(corner.name, {label: take(f"node_{label}") for label in NODES}, {},
                         {"vdd": take("supply_vdd"), "vdd_out": take("supply_vdd_out")}, corner.vdd)
    for path, instance in mos:
        point.mos[path] = {value: take(opoint.label(path, value)) for value in MOS_VALUES}
        point.mos[path]["model"] = instance.model
    return point


def read_ramp(point, figures):
    for label in NODES:
        for kind, target in (("start", point.start), ("settled", point.settled)):
            name = f"{kind}_{label}"
            if name not in figures:
                raise ChannelError(f"{point.corner}: the ramp printed no {name}")
            target[label] = figures[name]
    return point


NODE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")


def node_voltages(log):
    """Every node voltage that print all wrote after the operating point; model-internal nodes (with #)
    and the echoed figures are left out."""
    found = {}
    for line in log.splitlines():
        match = NODE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name.startswith(("node_", "supply_", "xdut_")) or "__" in name:
            continue
        try:
            found[name] = float(text)
        except ValueError:
            raise ChannelError(f"print all: {line.strip()!r} holds no number") from None
    return found


def first_sane(corner, found, mos, root):
    for method in METHODS:
        name = f"op {method} {corner.name}"
        if name not in found:
            break
        point = read(corner, found[name], mos)
        if point.sane():
            point.method = method
            point.voltages = node_voltages((spice.job_folder(root, name) / "run.out").read_text())
            return point
    raise ChannelError(f"{corner.name}: no way to the operating point finds a solution within the rails")


def sane_point(corner, folder, netlist_path=NETLIST):
    """The operating point of the first way in METHODS that lands within the rails, tried one after the other."""
    for method in METHODS:
        text, mos = op_deck(corner, netlist_path, method)
        run_folder = Path(folder) / f"op_{method}"
        point = read(corner, spice.run(text, run_folder), mos)
        if point.sane():
            point.method = method
            point.voltages = node_voltages((run_folder / "run.out").read_text())
            return point
    raise ChannelError(f"{corner.name}: no way to the operating point finds a solution within the rails")


def same_point(point, values):
    """Fails unless every device of the small-signal run carries the current of the DC point."""
    for path, found in point.mos.items():
        if path not in values.mos:
            raise ChannelError(f"{point.corner}: the small-signal run has no {path}")
        current, steered = found["id"], values.mos[path]["id"]
        if abs(steered - current) > SAME_CURRENT * abs(current) + CURRENT_FLOOR:
            raise ChannelError(f"{point.corner}: {path} carries {steered:.4g} A in the small-signal run against "
                               f"{current:.4g} A at the operating point")


def small_signal(corner, folder, netlist_path=NETLIST):
    """The DC point and every device, resistor and capacitor of the channel at it (carrel.analysis.opoint
    values), read by a deck that a nodeset of every node steers to that point."""
    point = sane_point(corner, folder, netlist_path)
    bench_text = ("preamp_channel small-signal values\n" + circuit(netlist_path, "{vdd}", include=False)
                  + STEERED + "\n" + point.nodeset())
    text, mos, passives = opoint.deck(bench_text, netlist_path, CELL, corner, DUT)
    values = opoint.read(spice.run(text, Path(folder) / "small_signal"), corner, mos, passives)
    same_point(point, values)
    return point, values


def table(folder, workers=8, netlist_path=NETLIST, names=None, progress=print):
    """Operating point and start-up of the channel at the locked corners, in their order."""
    chosen = [corner for corner in preamp.locked_corners() if names is None or corner.name in names]
    lists, found = {}, {}
    # The ways to the operating point run in rounds, as sane_point tries them one after the
    # other: a corner takes the next way only where every earlier one left the rails.
    waiting = list(chosen)
    for round_index, method in enumerate(METHODS):
        jobs = {}
        for corner in waiting:
            text, mos = op_deck(corner, netlist_path, method)
            jobs[f"op {method} {corner.name}"] = (text, ())
            lists[corner.name] = mos
            if round_index == 0:
                jobs[f"ramp {corner.name}"] = (ramp_deck(corner, netlist_path), ())
        found |= spice.run_many(jobs, Path(folder), workers, progress, keep_logs=True)
        waiting = [corner for corner in waiting
                   if not read(corner, found[f"op {method} {corner.name}"], lists[corner.name]).sane()]
        if not waiting:
            break
    points = []
    for corner in chosen:
        point = first_sane(corner, found, lists[corner.name], Path(folder))
        read_ramp(point, found[f"ramp {corner.name}"])
        point.check_sum()
        points.append(point)
    return points


def least(points, value):
    """The point with the least value(point); ties go to the earlier corner name."""
    if not points:
        raise ChannelError("no operating points")
    return min(points, key=lambda point: (value(point), point.corner))


def findings(points, limit=1.0e-3):
    """Plain sentences on saturation, supply current and start-up."""
    lines = []
    margins = [(point.saturation(stage), stage, point.corner) for point in points for stage in STAGES]
    margin, stage, corner = min(margins)
    failing = sorted({(name, number) for value, number, name in margins if value <= 0})
    if failing:
        lines.append("Input devices out of saturation: " + ", ".join(f"stage {number} at {name}" for name, number in failing)
                     + f"; the worst stands {-1e3 * margin:.0f} mV under its Vdsat.")
    else:
        lines.append(f"Every input device is in saturation at every corner. The least margin over Vdsat is "
                     f"{1e3 * margin:.0f} mV (stage {stage} at {corner}).")
    thin = sorted({(name, number) for value, number, name in margins if 0 < value < HEADROOM})
    if thin:
        lines.append(f"Under the {1e3 * HEADROOM:.0f} mV over Vdsat that the sizing targets: "
                     + ", ".join(f"stage {number} at {name}" for name, number in thin) + ".")
    low = least(points, lambda point: point.supply_current)
    high = least(points, lambda point: -point.supply_current)
    over = [point.corner for point in points if point.supply_current > limit]
    text = (f"The supply current is {1e3 * low.supply_current:.3f} mA ({low.corner}) to "
            f"{1e3 * high.supply_current:.3f} mA ({high.corner}).")
    if over:
        text += f" It is over the specification's {1e3 * limit:.1f} mA at " + ", ".join(over) + "."
    lines.append(text)
    stuck = [point.corner for point in points if not point.started()]
    worst = least(points, lambda point: -point.start_error()[0])
    if stuck:
        lines.append("The supply ramp does not reach the operating point at " + ", ".join(stuck) + ".")
    else:
        error, label = worst.start_error()
        lines.append(f"From the supply ramp the channel reaches its operating point at every corner, within "
                     f"{1e6 * error:.1f} uV ({label} at {worst.corner}).")
    return lines
