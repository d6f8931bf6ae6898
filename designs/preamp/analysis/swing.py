import argparse
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from carrel.analysis import corners, opoint, spice
from carrel.devices.mos import FLAVOURS, check as check_device
from designs import preamp
from designs.preamp.analysis import dc

NETLIST = dc.NETLIST
FOLDER = preamp.ROOT / "build/analysis/swing"
WORKERS = 4
ROLES = {"input": "xmin", "load": "xmload", "cascode": "xmcascode"}
VALUES = ("id", "vds", "vgs", "vbs", "vdsat", "gm", "gds")
FLAVOUR_OF = {flavour.model: name for name, flavour in FLAVOURS.items()}
SIZE_KEYS = {"w", "l", "nf", "m"}

# PULSE, as benches/linearity.sp injects it
CHARGE = -150e-15               # C into the input
WIDTH = 50e-12                  # s, the current pulse's width
DELAY = 5e-9                    # s before the pulse
STEP = 20e-12                   # s
STOP = 300e-9                   # s
CHARGE_TOLERANCE = 0.01         # share of the charge that the source must deliver
REST_TOLERANCE = 1e-3           # V between the transient's level before the pulse and the operating point
SWING_FLOOR = 1e-3              # V; a drain that moves less has no swing
WAVE = "wave.txt"

# I-V OF ONE FINGER
# The drain current's slope is the figure, so the sweep runs at the tolerances of the gm/ID tables.
SWEEP_OPTIONS = ".options reltol=1e-6 abstol=1e-15"
SWEEP_STEP = 1e-3               # V of |Vds|
# A finger times its count against the device at the operating point. The kit scales each corner's
# threshold shift with the instance's total w (its delvto), so away from tt a finger at the same Vgs is
# not quite the device: on the channel of commit 96c6631 the input devices' fingers carry up to 5.1% more
# (sf_m40). The tolerance leaves that and fails a copy that is wrongly drawn or biased.
CURRENT_TOLERANCE = 0.08
CURVE = "iv.txt"

# WINDOW
GRID = 5e-3                     # V between the rest levels of the scan


class SwingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One kit MOS device of a stage, as the netlist draws it."""
    stage: int
    role: str                   # input, load or cascode
    path: str
    model: str
    finger: float               # um, W / nf
    length: float               # um
    count: int                  # nf times m
    instance: opoint.Instance

    @property
    def nodes(self):
        """Drain, gate, source and body nets inside the stage cell."""
        return self.instance.nodes

    @property
    def sign(self):
        return -1 if FLAVOUR_OF[self.model].startswith("pfet") else 1

    @property
    def key(self):
        return f"{self.role}{self.stage}"


def number(instance, key, path):
    if key not in instance.parameters:
        raise SwingError(f"{path}: the netlist gives no {key}")
    try:
        return float(instance.parameters[key])
    except ValueError:
        raise SwingError(f"{path}: {key}={instance.parameters[key]!r} is not a number") from None


def stage_devices(text, stages=dc.STAGES):
    """Input, load and (where the cell has one) cascode of each stage, with their sizes from the netlist."""
    found = {}
    for path, instance in dc.devices(text):
        for stage in stages:
            for role, name in ROLES.items():
                if path != f"{dc.DUT}.xstage{stage}.{name}":
                    continue
                other = sorted(set(instance.parameters) - SIZE_KEYS)
                if other:
                    raise SwingError(f"{path}: parameters {', '.join(other)} have no rule for one finger")
                count = number(instance, "nf", path)
                multiple = number(instance, "m", path) if "m" in instance.parameters else 1.0
                if count != int(count) or multiple != int(multiple):
                    raise SwingError(f"{path}: nf={count:g} and m={multiple:g} must be whole numbers")
                finger = round(number(instance, "w", path) / count, 6)
                device = check_device(FLAVOUR_OF[instance.model], finger, number(instance, "l", path), 1)
                found[(stage, role)] = Device(stage, role, path, instance.model, device.w, device.l,
                                              int(count) * int(multiple), instance)
    for stage in stages:
        for role in ("input", "load"):
            if (stage, role) not in found:
                raise SwingError(f"the channel has no {dc.DUT}.xstage{stage}.{ROLES[role]}")
        cascode = found.get((stage, "cascode"))
        if cascode is not None:
            input_drain, load_drain = found[(stage, "input")].nodes[0], found[(stage, "load")].nodes[0]
            if cascode.nodes[0] != load_drain or cascode.nodes[2] != input_drain:
                raise SwingError(f"{cascode.path} does not stand between {input_drain} and {load_drain}")
    return found


def drain_net(devices, stage):
    return f"{dc.DUT}.xstage{stage}.{devices[(stage, 'load')].nodes[0]}"


def middle_net(devices, stage):
    """The input's drain under the cascode, or None for a stage without one."""
    if (stage, "cascode") not in devices:
        return None
    return f"{dc.DUT}.xstage{stage}.{devices[(stage, 'input')].nodes[0]}"


# OPERATING POINT

def op_deck(corner, netlist_path=NETLIST, method="source"):
    """The channel's operating point at one corner, by one of dc.METHODS: every node voltage (print all),
    both supplies, each stage's drain and middle node, and the kit's values of each stage device."""
    devices = stage_devices(Path(netlist_path).read_text())
    lines = ["preamp_channel operating point for the swing study", corners.header(corner).rstrip(),
             dc.circuit(netlist_path, "{vdd}").rstrip(), dc.METHODS[method], ".control", "op", "print all",
             'let value = -i(vdd)\necho "supply_vdd = $&value"', 'let value = -i(vddout)\necho "supply_vdd_out = $&value"']
    for stage in dc.STAGES:
        for kind, net in (("drain", drain_net(devices, stage)), ("middle", middle_net(devices, stage))):
            if net is not None:
                lines.append(f'let value = v({net})\necho "node_{kind}{stage} = $&value"')
    for device in devices.values():
        for value in VALUES:
            lines.append(f'let value = {opoint.probe(device.path, device.instance)}[{value}]\n'
                         f'echo "{opoint.label(device.path, value)} = $&value"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", devices


@dataclass
class Point:
    """The operating point as the swing study reads it."""
    corner: str
    method: str
    nodes: dict                 # node_drain1 ... -> V
    values: dict                # (stage, role) -> {VALUES}
    voltages: dict              # every node -> V, for the nodeset
    supplies: dict              # pin -> A

    def channel(self, vdd):
        return dc.ChannelPoint(self.corner, dict(self.voltages), {}, dict(self.supplies), vdd, self.method,
                               dict(self.voltages))


def read_point(corner, figures, devices, log, method):
    def take(name):
        if name not in figures:
            raise SwingError(f"{corner.name}: the operating point printed no {name}")
        return figures[name]

    nodes = {}
    for stage in dc.STAGES:
        nodes[f"drain{stage}"] = take(f"node_drain{stage}")
        if (stage, "cascode") in devices:
            nodes[f"middle{stage}"] = take(f"node_middle{stage}")
    values = {key: {value: take(opoint.label(device.path, value)) for value in VALUES}
              for key, device in devices.items()}
    voltages = dc.node_voltages(log)
    if not voltages:
        raise SwingError(f"{corner.name}: print all gave no node voltages")
    return Point(corner.name, method, nodes, values, voltages,
                 {"vdd": take("supply_vdd"), "vdd_out": take("supply_vdd_out")})


def operating_points(chosen, netlist_path, folder, workers, progress):
    """The first way of dc.METHODS that lands within the rails at each corner, tried in rounds."""
    points, waiting = {}, list(chosen)
    for method in dc.METHODS:
        jobs, lists = {}, {}
        for corner in waiting:
            text, devices = op_deck(corner, netlist_path, method)
            jobs[f"op {method} {corner.name}"] = (text, ())
            lists[corner.name] = devices
        found = spice.run_many(jobs, folder, workers, progress, keep_logs=True)
        left = []
        for corner in waiting:
            name = f"op {method} {corner.name}"
            log = (spice.job_folder(folder, name) / "run.out").read_text()
            point = read_point(corner, found[name], lists[corner.name], log, method)
            if point.channel(corner.vdd).sane():
                points[corner.name] = point
            else:
                left.append(corner)
        waiting = left
        if not waiting:
            break
    if waiting:
        raise SwingError("no way to the operating point finds a solution within the rails at "
                         + ", ".join(corner.name for corner in waiting))
    return points


# TRANSIENT

def wave_names(devices):
    names = []
    for stage in dc.STAGES:
        names.append(f"drain{stage}")
        if middle_net(devices, stage) is not None:
            names.append(f"middle{stage}")
    return names


def tran_deck(corner, point, devices, netlist_path=NETLIST):
    """The largest charge of benches/linearity.sp into the channel, steered to its own operating point
    by a nodeset of every node, as dc.small_signal steers its deck; each stage's drain and middle node
    are written to WAVE."""
    lines = ["preamp_channel swing of the largest charge", corners.header(corner).rstrip(),
             dc.circuit(netlist_path, "{vdd}").rstrip(),
             f"ICHARGE inject 0 dc 0 pulse(0 {-CHARGE / WIDTH:g} {DELAY:g} 1p 1p {WIDTH - 1e-12:g} 1)",
             "VCHARGE in inject dc 0", dc.STEERED, point.channel(corner.vdd).nodeset().rstrip(),
             ".control", f"tran {STEP:g} {STOP:g}",
             f"meas tran delivered integ i(vcharge) from={DELAY - 1e-9:g} to={DELAY + 1e-9:g}",
             'echo "charge_delivered = $&delivered"']
    for stage in dc.STAGES:
        lines.append(f"let drain{stage} = v({drain_net(devices, stage)})")
        middle = middle_net(devices, stage)
        if middle is not None:
            lines.append(f"let middle{stage} = v({middle})")
    lines += ["let points = length(time)", 'echo "wave_points = $&points"',
              "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVE} " + " ".join(wave_names(devices)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, names, points=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: the scale, then names."""
    path = Path(path)
    if not path.is_file():
        raise SwingError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SwingError(f"{path}: the file is empty")
    header, rows = lines[0], lines[1:]
    if header[1:] != list(names):
        raise SwingError(f"{path}: the columns are {' '.join(header)}, not the scale and {' '.join(names)}")
    if points is not None and len(rows) != points:
        raise SwingError(f"{path}: {len(rows)} rows against the {points:g} points that ngspice printed")
    if len(rows) < 3:
        raise SwingError(f"{path}: {len(rows)} rows are too few")
    values = np.empty((len(rows), len(header)))
    for index, row in enumerate(rows):
        if len(row) != len(header):
            raise SwingError(f"{path}:{index + 2}: {len(row)} fields, not {len(header)}")
        try:
            values[index] = [float(field) for field in row]
        except ValueError:
            raise SwingError(f"{path}:{index + 2}: {' '.join(row)!r} holds a field that is no number") from None
    if not np.all(np.isfinite(values)):
        raise SwingError(f"{path}: a value is not finite")
    return values[:, 0], {name: values[:, index + 1] for index, name in enumerate(names)}


@dataclass(frozen=True)
class Excursion:
    """One node during the pulse."""
    before: float               # V at the pulse's start
    low: float
    high: float
    extreme: float              # the one of low and high farther from before
    time: float                 # s, of the extreme

    @property
    def swing(self):
        return self.extreme - self.before


def excursion(time, level, start=DELAY, floor=SWING_FLOOR, name="the drain"):
    """Lowest and highest level after start, and the one of them farther from the level at start."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    order = np.argsort(time, kind="stable")
    time, level = time[order], level[order]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SwingError(f"{name}: the times repeat or there are too few")
    if not time[0] <= start < time[-1]:
        raise SwingError(f"{name}: the wave spans {time[0]:g} to {time[-1]:g} s, not the pulse's start {start:g} s")
    before = float(np.interp(start, time, level))
    after = time >= start
    window_level, window_time = level[after], time[after]
    low, high = float(window_level.min()), float(window_level.max())
    if high - low < floor:
        raise SwingError(f"{name}: no swing found; it moves {1e3 * (high - low):.3f} mV during the pulse")
    index = int(np.argmax(window_level)) if high - before >= before - low else int(np.argmin(window_level))
    return Excursion(before, low, high, float(window_level[index]), float(window_time[index]))


def read_tran(corner, figures, folder, devices, point):
    """Each stage's drain excursion, and its middle node's at the same time as the drain's extreme."""
    for name in ("charge_delivered", "wave_points"):
        if name not in figures:
            raise SwingError(f"{corner.name}: the transient printed no {name}")
    delivered = abs(figures["charge_delivered"])
    if abs(delivered - abs(CHARGE)) > CHARGE_TOLERANCE * abs(CHARGE):
        raise SwingError(f"{corner.name}: the source delivered {1e15 * delivered:.2f} fC, "
                         f"not {1e15 * abs(CHARGE):.0f} fC")
    time, waves = read_columns(Path(folder) / WAVE, wave_names(devices), figures["wave_points"])
    found = {}
    for stage in dc.STAGES:
        drain = excursion(time, waves[f"drain{stage}"], name=f"{corner.name} stage {stage} drain")
        middle = None
        if f"middle{stage}" in waves:
            level = waves[f"middle{stage}"]
            at = float(np.interp(drain.time, time, level))
            before = float(np.interp(DELAY, time, level))
            after = time >= DELAY
            middle = Excursion(before, float(level[after].min()), float(level[after].max()), at, drain.time)
        for kind, found_level in (("drain", drain), ("middle", middle)):
            if found_level is None:
                continue
            rest = point.nodes[f"{kind}{stage}"]
            if abs(found_level.before - rest) > REST_TOLERANCE:
                raise SwingError(f"{corner.name}: stage {stage}'s {kind} node starts the transient at "
                                 f"{1e3 * found_level.before:.1f} mV against {1e3 * rest:.1f} mV at the "
                                 f"operating point")
        found[stage] = (drain, middle)
    return found


# I-V OF ONE FINGER

def sweep_points(top, step=SWEEP_STEP):
    return round(top / step) + 1


def iv_deck(corner, point, devices):
    """One finger of every stage device, its source at 0 V and its gate and body held at the operating
    point's Vgs and Vbs, every drain on one sweep of |Vds| from 0 V to vdd (a p device's through EP,
    at minus the sweep). Each drain's current goes to CURVE. ngspice gives a p device's vgs, vds and vbs
    with the sign of an n device, so they turn over here; current_share holds the copies to the point."""
    top = corner.vdd
    lines = [f"swing study: one finger of each stage device, {corner.name}", corners.header(corner).rstrip(),
             SWEEP_OPTIONS, "VSWEEP drain_n 0 0", "EP drain_p 0 drain_n 0 -1"]
    for device in devices.values():
        key, values = device.key, point.values[(device.stage, device.role)]
        mos = check_device(FLAVOUR_OF[device.model], device.finger, device.length, 1)
        lines += [f"VM{key} {'drain_p' if device.sign < 0 else 'drain_n'} d_{key} 0",
                  mos.spice(key, f"d_{key}", f"g_{key}", "0", f"b_{key}"),
                  f"VG{key} g_{key} 0 {device.sign * values['vgs']:.9g}",
                  f"VB{key} b_{key} 0 {device.sign * values['vbs']:.9g}"]
    names = [f"i(vm{device.key})" for device in devices.values()]
    lines += [".save " + " ".join(names), ".control", f"dc VSWEEP 0 {top:g} {SWEEP_STEP:g}",
              f"let points = length({names[0]})", 'echo "iv_points = $&points"',
              "set wr_singlescale", "set wr_vecnames", f"wrdata {CURVE} " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Curve:
    """|Id| against |Vds| of one finger, times the device's count."""

    def __init__(self, vds, current, count=1, name="the device"):
        vds, current = np.asarray(vds, dtype=float), np.asarray(current, dtype=float)
        if vds.shape != current.shape or vds.ndim != 1 or len(vds) < 3:
            raise SwingError(f"{name}: an I-V curve needs matching arrays of three points or more")
        if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(current))):
            raise SwingError(f"{name}: the I-V curve holds a value that is not finite")
        order = np.argsort(vds, kind="stable")
        self.vds, self.current = vds[order], current[order]
        if np.any(np.diff(self.vds) <= 0):
            raise SwingError(f"{name}: the I-V curve repeats a drain voltage")
        self.count, self.name = count, name
        # GDS: second-order differences, at the ends too
        self.slope = np.gradient(self.current, self.vds, edge_order=2)

    def covers(self, vds):
        return self.vds[0] <= vds <= self.vds[-1]

    def _check(self, vds):
        if not (math.isfinite(vds) and self.covers(vds)):
            raise SwingError(f"{self.name}: |Vds| {vds:.4g} V is outside the sweep's "
                             f"{self.vds[0]:g} to {self.vds[-1]:g} V")

    def gds(self, vds):
        self._check(vds)
        return self.count * float(np.interp(vds, self.vds, self.slope))

    def id(self, vds):
        self._check(vds)
        return self.count * float(np.interp(vds, self.vds, self.current))


def read_curves(corner, figures, folder, devices):
    if "iv_points" not in figures:
        raise SwingError(f"{corner.name}: the sweep printed no iv_points")
    if figures["iv_points"] != sweep_points(corner.vdd):
        raise SwingError(f"{corner.name}: the sweep gave {figures['iv_points']:g} points, "
                         f"not {sweep_points(corner.vdd)}")
    names = [f"i(vm{device.key})" for device in devices.values()]
    sweep, columns = read_columns(Path(folder) / CURVE, names, figures["iv_points"])
    if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - corner.vdd) > 1e-9:
        raise SwingError(f"{corner.name}: the sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, not 0 to {corner.vdd:g} V")
    return {(device.stage, device.role): Curve(sweep, device.sign * columns[f"i(vm{device.key})"], device.count,
                                               f"{corner.name} {device.path}")
            for device in devices.values()}


# GAIN

def cascoded(gds_cascode, gds_input, gm_cascode):
    """Output conductance of the input device under its cascode, looking into the cascode's drain:
    gds_cascode * gds_input / (gm_cascode + gds_cascode). It leaves out the cascode's gmbs and the
    input's gds in the denominator."""
    return gds_cascode * gds_input / (gm_cascode + gds_cascode)


def gain(gm_input, gds_load, gds_side):
    """Open-loop gain of a stage at its drain: A = gm_in / (g_load + g_out_of_input_side)."""
    return gm_input / (gds_load + gds_side)


def change(rest, extreme):
    return 100.0 * (extreme / rest - 1.0)


@dataclass
class Stage:
    """What one stage's gain needs: its rest Vds, its swing and its devices' curves. A shift moves the rest
    drain level and keeps the swing and both devices' bias, so the middle node stays where it is."""
    rest: float                 # V, drain at the operating point
    swing: float                # V, drain extreme less its level at the pulse's start
    middle_swing: float         # V, middle node at the drain's extreme less at the start; 0 without cascode
    load_vsd: float             # V at rest
    input_vds: float
    gm_input: float
    load: Curve
    input: Curve
    cascode_vds: float = None
    gm_cascode: float = None
    cascode: Curve = None

    def voltages(self, shift=0.0, extreme=False):
        """|Vds| of load, input and cascode (None without)."""
        moved = shift + (self.swing if extreme else 0.0)
        if self.cascode is None:
            return self.load_vsd - moved, self.input_vds + moved, None
        middle = self.middle_swing if extreme else 0.0
        return self.load_vsd - moved, self.input_vds + middle, self.cascode_vds + moved - middle

    def covers(self, shift):
        for extreme in (False, True):
            for curve, vds in zip((self.load, self.input, self.cascode), self.voltages(shift, extreme)):
                if curve is not None and not curve.covers(vds):
                    return False
        return True

    def conductances(self, shift=0.0, extreme=False):
        """Load gds and the output conductance of the input side (S)."""
        load_vsd, input_vds, cascode_vds = self.voltages(shift, extreme)
        side = self.input.gds(input_vds)
        if self.cascode is not None:
            side = cascoded(self.cascode.gds(cascode_vds), side, self.gm_cascode)
        return self.load.gds(load_vsd), side

    def gain(self, shift=0.0, extreme=False):
        return gain(self.gm_input, *self.conductances(shift, extreme))

    def change(self, shift=0.0):
        return change(self.gain(shift), self.gain(shift, extreme=True))


# WINDOW

def window(stage, limit, step=GRID):
    """The longest run of rest levels on a grid of step within which |gain change| <= limit (%), as
    (low, high) in V, or None when no level of the grid meets it. Levels whose rest or extreme leaves a
    curve's sweep are not in the scan; a scan with no such level at all fails."""
    # the load's sweep bounds the scan; covers() takes out what the other curves miss
    first = math.ceil((stage.rest + stage.load_vsd - stage.load.vds[-1]) / step - 1e-9)
    last = math.floor((stage.rest + stage.load_vsd - stage.load.vds[0]) / step + 1e-9)
    levels = [index * step for index in range(first, last + 1) if stage.covers(index * step - stage.rest)]
    if not levels:
        raise SwingError("the curves cover no rest level with its swing")
    runs, current = [], []
    for level in levels:
        inside = abs(stage.change(level - stage.rest)) <= limit
        if inside and (not current or level - current[-1] < 1.5 * step):
            current.append(level)
            continue
        if current:
            runs.append(current)
        current = [level] if inside else []
    if current:
        runs.append(current)
    if not runs:
        return None
    best = max(runs, key=lambda run: (len(run), -run[0]))
    return best[0], best[-1]


# ROWS

@dataclass
class Swing:
    corner: str
    stage: int
    side: str                   # input or cascode: the device under the drain
    rest: float                 # V, drain at the operating point
    low: float                  # V, drain's lowest during the pulse
    high: float
    extreme: float              # the one of low and high farther from the level at the pulse's start
    load_vgs: float             # V, kit values at the operating point, a p device's with the n sign
    load_id: float              # A
    input_vgs: float
    input_id: float
    load_vsd_rest: float        # V
    load_vsd_extreme: float
    load_gds_rest: float        # S, the finger's slope times the count
    load_gds_extreme: float
    load_gds_model: float       # S, the kit's gds at the operating point
    side_vds_rest: float        # V, of the input or the cascode
    side_vds_extreme: float
    side_gds_rest: float        # S
    side_gds_extreme: float
    side_gds_model: float
    gm_input: float             # S, kit's gm at the operating point
    gain_rest: float
    gain_extreme: float
    limit: float                # %
    window: tuple | None        # (low, high) V of rest levels within limit, or None
    shares: dict                # role -> the finger's current times its count over the device's
    middle_low: float = None    # V, the cascode's source, stage with a cascode only
    middle_high: float = None
    middle_extreme: float = None
    cascode_vgs: float = None
    cascode_id: float = None
    gm_cascode: float = None

    @property
    def change(self):
        return change(self.gain_rest, self.gain_extreme)


def current_share(corner, device, curve, values, tolerance=CURRENT_TOLERANCE):
    """The current of the finger times its count over the device's at the operating point; fails beyond
    tolerance."""
    vds = abs(values["vds"])
    copy, found = curve.id(vds), abs(values["id"])
    if not found > 0 or abs(copy - found) > tolerance * found:
        raise SwingError(f"{corner.name}: one finger of {device.path} times {device.count} carries "
                         f"{1e6 * copy:.3f} uA at |Vds| {1e3 * vds:.1f} mV against {1e6 * found:.3f} uA "
                         f"at the operating point")
    return copy / found


def stage_row(corner, stage, point, devices, curves, excursions, limit, step=GRID):
    drain, middle = excursions[stage]
    values = {role: point.values[(stage, role)] for role in ROLES if (stage, role) in point.values}
    shares = {role: current_share(corner, devices[(stage, role)], curves[(stage, role)], values[role])
              for role in values}
    has_cascode = "cascode" in values
    if has_cascode != (middle is not None):
        raise SwingError(f"{corner.name}: stage {stage} has a cascode but no middle node, or the reverse")
    model = Stage(point.nodes[f"drain{stage}"], drain.swing, middle.swing if middle else 0.0,
                  abs(values["load"]["vds"]), abs(values["input"]["vds"]), values["input"]["gm"],
                  curves[(stage, "load")], curves[(stage, "input")])
    side = "input"
    if has_cascode:
        side = "cascode"
        model.cascode_vds, model.gm_cascode = abs(values["cascode"]["vds"]), values["cascode"]["gm"]
        model.cascode = curves[(stage, "cascode")]
    rest_load, rest_input, rest_cascode = model.voltages()
    extreme_load, extreme_input, extreme_cascode = model.voltages(extreme=True)
    if has_cascode:
        rest_side, extreme_side, side_curve = rest_cascode, extreme_cascode, model.cascode
    else:
        rest_side, extreme_side, side_curve = rest_input, extreme_input, model.input
    row = Swing(corner.name, stage, side, model.rest, drain.low, drain.high, drain.extreme,
                values["load"]["vgs"], values["load"]["id"], values["input"]["vgs"], values["input"]["id"],
                rest_load, extreme_load, model.load.gds(rest_load), model.load.gds(extreme_load),
                values["load"]["gds"], rest_side, extreme_side, side_curve.gds(rest_side),
                side_curve.gds(extreme_side), values[side]["gds"], model.gm_input, model.gain(),
                model.gain(extreme=True), limit, window(model, limit, step), shares)
    if has_cascode:
        row.middle_low, row.middle_high, row.middle_extreme = middle.low, middle.high, middle.extreme
        row.cascode_vgs, row.cascode_id = values["cascode"]["vgs"], values["cascode"]["id"]
        row.gm_cascode = model.gm_cascode
    return row


def chosen_corners(names=None):
    locked = preamp.locked_corners()
    if names is None:
        return locked
    known = {corner.name: corner for corner in locked}
    missing = [name for name in names if name not in known]
    if missing:
        raise SwingError("no locked corner " + ", ".join(missing))
    return [known[name] for name in names]


def table(folder=FOLDER, workers=WORKERS, netlist_path=NETLIST, names=None, limits=(10.0, 10.0, 10.0),
          progress=print):
    """Rows of every chosen corner (locked corners in their order by default) and stage. limits: the
    gain change in % that each stage's window allows, stage 1 first; the default is a choice of this
    study, not a figure of the specification."""
    if len(limits) != len(dc.STAGES) or not all(limit > 0 for limit in limits):
        raise SwingError(f"limits must be {len(dc.STAGES)} positive percentages, not {limits}")
    chosen = chosen_corners(names)
    folder = Path(folder)
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise SwingError(f"no channel netlist {netlist_path}")
    # SNAPSHOT: others rebuild build/netlist, so every run of one table reads this copy
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "preamp_channel.spice"
    shutil.copyfile(netlist_path, copy)
    devices = stage_devices(copy.read_text())
    points = operating_points(chosen, copy, folder / "op", workers, progress)
    jobs = {}
    for corner in chosen:
        jobs[f"tran {corner.name}"] = (tran_deck(corner, points[corner.name], devices, copy), ())
        jobs[f"iv {corner.name}"] = (iv_deck(corner, points[corner.name], devices), ())
    found = spice.run_many(jobs, folder / "runs", workers, progress, keep_logs=True)
    rows = []
    for corner in chosen:
        point = points[corner.name]
        excursions = read_tran(corner, found[f"tran {corner.name}"],
                               spice.job_folder(folder / "runs", f"tran {corner.name}"), devices, point)
        curves = read_curves(corner, found[f"iv {corner.name}"],
                             spice.job_folder(folder / "runs", f"iv {corner.name}"), devices)
        for stage, limit in zip(dc.STAGES, limits):
            rows.append(stage_row(corner, stage, point, devices, curves, excursions, limit))
    return rows


# REPORT

def millivolts(value):
    return f"{1e3 * value:.0f}"


def microsiemens(value):
    return f"{1e6 * value:.2f}"


def markdown(rows):
    lines = ["| corner | stage | rest (mV) | extreme (mV) | load Vsd at extreme (mV) | load gds rest (uS) | "
             "load gds extreme (uS) | input or cascode | its Vds at extreme (mV) | its gds rest (uS) | "
             "its gds extreme (uS) | gain rest | gain extreme | gain change (%) | limit (%) | "
             "window low (mV) | window high (mV) |",
             "|---|---|---:|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        low, high = (millivolts(row.window[0]), millivolts(row.window[1])) if row.window else ("none", "none")
        lines.append(f"| {row.corner} | {row.stage} | {millivolts(row.rest)} | {millivolts(row.extreme)} | "
                     f"{millivolts(row.load_vsd_extreme)} | {microsiemens(row.load_gds_rest)} | "
                     f"{microsiemens(row.load_gds_extreme)} | {row.side} | {millivolts(row.side_vds_extreme)} | "
                     f"{microsiemens(row.side_gds_rest)} | {microsiemens(row.side_gds_extreme)} | "
                     f"{row.gain_rest:.1f} | {row.gain_extreme:.1f} | {row.change:+.1f} | {row.limit:g} | "
                     f"{low} | {high} |")
    return "\n".join(lines) + "\n"


def copies_markdown(rows):
    """Each finger times its count against the channel's device at the operating point: current, and the
    gds at rest against the kit's own."""
    lines = ["| corner | stage | load current | input current | cascode current | load gds over the kit's | "
             "input or cascode gds over the kit's |", "|---|---|---:|---:|---:|---:|---:|"]
    for row in rows:
        cascode = f"{row.shares['cascode']:.3f}" if "cascode" in row.shares else ""
        lines.append(f"| {row.corner} | {row.stage} | {row.shares['load']:.3f} | {row.shares['input']:.3f} | "
                     f"{cascode} | {row.load_gds_rest / row.load_gds_model:.3f} | "
                     f"{row.side_gds_rest / row.side_gds_model:.3f} |")
    return "\n".join(lines) + "\n"


def worst(rows, stage):
    """The row of a stage with the largest |gain change|; ties go to the earlier corner name."""
    found = [row for row in rows if row.stage == stage]
    if not found:
        raise SwingError(f"no rows of stage {stage}")
    return min(found, key=lambda row: (-abs(row.change), row.corner))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m designs.preamp.analysis.swing",
                                     description="Each stage's drain swing for the largest charge and its "
                                                 "open-loop gain at rest and at the extreme")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", help="locked corner names (default: all)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--limits", type=float, nargs=len(dc.STAGES),
                        help="gain change in %% that each stage's window allows, stage 1 first (default: table's)")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    limits = {} if options.limits is None else {"limits": tuple(options.limits)}
    rows = table(options.folder, options.workers, options.netlist, options.corners, **limits)
    print(markdown(rows))
    print(copies_markdown(rows))
    for stage in dc.STAGES:
        row = worst(rows, stage)
        print(f"stage {stage}: the largest gain change is {row.change:+.1f}% at {row.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
