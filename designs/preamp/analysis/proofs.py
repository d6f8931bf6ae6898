"""The channel's gain and ENC from signoff's benches against the lcapy transfer and the hand noise formula."""
import contextlib
import csv
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from carrel.analysis import checks, corners, noise, opoint, poles, spice
from carrel.benches.noise import name_of
from designs import preamp
from designs.preamp.analysis import channel, dc, gain_cell

CORNER = "tt_27"
WHERE = "tt_27 cdet=15p cload=1p"
DETECTOR = 15e-12
LOAD = 1e-12
FOLDER = preamp.ROOT / "build/proofs"
SIGNOFF = ["signoff", "sim", "signoff/preamp.toml", "impulse", "noise", "--schematic", "--corner", CORNER,
           "--samples", "0", "-j", "2", "--out"]
SIGNOFF_TIME = 600              # s; the run takes about 20 s
GAIN_ROW, ENC_ROW = "charge_gain", "enc"        # rows of impulse.gain_mv_fc and noise.enc_e
GAIN_TOLERANCE = 0.15
NOISE_TOLERANCE = noise.TOLERANCE
SHARE_FLOOR = noise.SHARE_FLOOR
TOTAL_TOLERANCE = 0.005         # the element figures' power against enc_e, for print rounding
ELECTRON = noise.ELECTRON
INJECTION = f"{dc.DUT}.xcinjection"

# CHANNEL BIAS NODES
# The model holds the branch pfets' gates on vbp_bias at AC ground, so the core's noise, which
# reaches every branch that way, is left out with the other parts named in LEFT_OUT.


@dataclass(frozen=True)
class Reference:
    node: str
    device: str                 # the reference device on the node's inner side
    branch: str | None = None   # the pfet that feeds it
    filter: str | None = None   # resistor chain from the inner side to the node
    hold: str | None = None     # gate that holds the node
    divider: tuple = ()         # upper and lower chain of a Vgs multiplier, whose device is no diode
    noisy: bool = True          # False where the device's noise belongs to a part left out


REFERENCES = (Reference("vbp", "xbias.xmcorereference", filter="xrfilterload", noisy=False),
              Reference("vbn", "xbias.xmfollowerreference", "xbias.xmbranchfollower", "xrfilterfollower"),
              Reference("vbs", "xbias.xmshiftreference", "xbias.xmbranchshift", "xrfiltershift", "xmfiltershift"),
              Reference("vbc", "xbias.xmcascodereference", "xbias.xmbranchcascode", "xrfiltercascode",
                        "xmfiltercascode", ("xbias.xrcascodeupper", "xbias.xrcascodelower")),
              Reference("vbo", "xbias.xmoffsetreference", "xbias.xmbranchoffset", "xrfilteroffset"))

# parts of the channel with no hand term, by path prefix below the channel
LEFT_OUT = {"bias core": ("xbias.xmcore", "xbias.xrcore"),
            "start-up": ("xbias.xmstart",),
            "vbc divider": ("xbias.xrcascode",),
            "filter gates": ("xmfilter",)}


class ProofError(RuntimeError):
    pass


# BENCH FIGURES

def read_values(path, where=WHERE):
    """Row -> value of signoff's values.csv at one place; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no values file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ProofError(f"{path}: no header row, value, unit, netlist")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 5:
            raise ProofError(f"{path}:{number}: {len(row)} fields, not 5")
        name, place, text = row[:3]
        if place != where:
            continue
        try:
            value = float(text)
        except ValueError:
            raise ProofError(f"{path}:{number}: {name} holds {text!r}, no number") from None
        if not math.isfinite(value):
            raise ProofError(f"{path}:{number}: {name} is {text}")
        if name in found:
            raise ProofError(f"{path}: {name} appears twice at {where}")
        found[name] = value
    return found


def read_bench_log(path):
    """Every 'name = number' line that a bench printed; the noise bench prints one per element."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no bench output {path}")
    try:
        return spice.figures(path.read_text(), expect=("enc_e", "per_electron_nv"))
    except spice.SpiceError as error:
        raise ProofError(f"{path}: {error}") from None


@dataclass
class BenchFigures:
    gain: float                 # mV/fC
    enc: float                  # e- rms
    per_electron: float         # V
    elements: dict              # figure name -> e- rms


def bench_figures(out):
    """The figures of one signoff run: gain and ENC from values.csv, the element figures from the noise
    bench's own output, because signoff prints only the first of them."""
    out = Path(out)
    values = read_values(out / "spec/values.csv")
    for row in (GAIN_ROW, ENC_ROW):
        if row not in values:
            raise ProofError(f"values.csv has no {row} at {WHERE}")
    logs = sorted(out.glob(f"spec/noise/{CORNER}_*/command.log"))
    if len(logs) != 1:
        raise ProofError(f"{len(logs)} noise bench outputs at {CORNER} under {out}/spec/noise, not 1")
    printed = read_bench_log(logs[0])
    if not math.isclose(printed["enc_e"], values[ENC_ROW], rel_tol=1e-5):
        raise ProofError(f"the noise bench printed enc_e = {printed['enc_e']:g}, values.csv holds {values[ENC_ROW]:g}")
    return BenchFigures(values[GAIN_ROW], values[ENC_ROW], printed["per_electron_nv"] * 1e-9, element_figures(printed))


def element_figures(printed):
    """The enc_<path>_e figures of the noise bench, one for each device or resistor."""
    elements = {name: value for name, value in printed.items() if name.startswith("enc_") and name != "enc_e"}
    if not elements:
        raise ProofError("the noise bench printed no element figure")
    return elements


def run_signoff(out):
    """Starts signoff sim into an emptied folder, so that no figure of an earlier run is read."""
    if Path(out).exists():
        shutil.rmtree(out)
    return subprocess.Popen(SIGNOFF + [str(out)], cwd=preamp.ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True)


def finish_signoff(process):
    """signoff's output once it ends. A run past its time is stopped with the ngspice runs of its own
    process group, which start_new_session gave it."""
    try:
        output, _ = process.communicate(timeout=SIGNOFF_TIME)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ProofError(f"signoff sim ran past {SIGNOFF_TIME} s") from None
    if process.returncode != 0:
        raise ProofError(f"signoff sim exited with {process.returncode}\n{output[-2000:]}")
    return output


# CHANNEL MODEL

def path_of(name):
    return f"{dc.DUT}.{name}"


def chain(values, prefix):
    """Segment paths and total ohms of a resistor chain (prefix0, prefix1, ...)."""
    segments = sorted(path for path in values.resistors
                      if path.startswith(prefix) and path[len(prefix):].isdigit())
    if not segments:
        raise ProofError(f"the channel has no resistor {prefix}0")
    return tuple(segments), sum(values.resistors[path] for path in segments)


def device(values, name):
    path = path_of(name)
    if path not in values.mos:
        raise ProofError(f"the channel has no device {path}")
    return values.mos[path]


def stage_options(values, stage):
    """The options of a stage from the devices its netlist holds; a device no option covers fails."""
    dut = path_of(f"xstage{stage}")
    held = {path[len(dut) + 1:] for path in list(values.mos) + list(values.resistors) + list(values.capacitors)
            if path.startswith(dut + ".")}
    known = set(gain_cell.MOS_ROLES.values()) | set(gain_cell.CAPACITOR_ROLES.values())
    strange = sorted(name for name in held if name not in known
                     and re.sub(r"\d+$", "", name) not in gain_cell.CHAIN_ROLES.values())
    if strange:
        raise ProofError(f"stage {stage}: the cell model has no role for " + ", ".join(strange))
    return gain_cell.Options(cascode="xmcascode" in held, shift="xrshift0" in held, miller="xcmiller" in held,
                         series="xrseries0" in held, offset="xmoffset" in held)


def stages(values):
    found = []
    for stage in dc.STAGES:
        options = stage_options(values, stage)
        found.append((options, gain_cell.values_from_point(values, options, dut=path_of(f"xstage{stage}"))))
    return found


def gate_capacitance(values):
    mos = poles.Mos.from_bsim(values)
    return mos.cgs + mos.cgd + mos.cgb


def bias_source(values, reference):
    """A shared bias node as the cell model takes it: a diode's gm + gds, or a Vgs multiplier's
    gds + (1 + gm Rlower) / (Rupper + Rlower), with the feeding branch's gds, behind its filter."""
    main = device(values, reference.device)
    conductance = main["gds"] + (main["gm"] if not reference.divider else 0.0)
    capacitance = main["cgg"] + main["cgso"] + main["cgdo"] + main["capbd"]
    if reference.divider:
        upper = chain(values, path_of(reference.divider[0]))[1]
        lower = chain(values, path_of(reference.divider[1]))[1]
        conductance += (1 + main["gm"] * lower) / (upper + lower)
    if reference.branch:
        branch = device(values, reference.branch)
        conductance += branch["gds"]
        capacitance += branch["capbd"]
    series = chain(values, path_of(reference.filter))[1] if reference.filter else 0.0
    hold = gate_capacitance(device(values, reference.hold)) if reference.hold else 0.0
    return poles.Bias(conductance, capacitance, series, hold)


@dataclass
class Model:
    stages: list
    bias: dict
    cdet: float                 # detector and the injection capacitor, tin being held at 0 V
    values: opoint.OperatingPoint

    def elements(self):
        return channel.elements(self.stages, self.cdet, LOAD, self.bias)

    def gain(self):
        """mV/fC of the -40 fC impulse, from the lcapy transfer."""
        return channel.figures(channel.transfer(self.stages, self.cdet, LOAD, self.bias))["gain_mv_fc"]


def model(values):
    if INJECTION not in values.capacitors:
        raise ProofError(f"the channel has no injection capacitor {INJECTION}")
    bias = {reference.node: bias_source(values, reference) for reference in REFERENCES}
    return Model(stages(values), bias, DETECTOR + values.capacitors[INJECTION], values)


# HAND NOISE TERMS

def noisy_devices(text, values):
    """(path, instance, operating values) of every device that carries a hand term."""
    instances = dict(opoint.below(text, dc.CELL, dc.DUT))
    paths = [path for path in values.mos if path.startswith(path_of("xstage"))]
    for reference in REFERENCES:
        if reference.noisy:
            paths.append(path_of(reference.device))
        if reference.branch:
            paths.append(path_of(reference.branch))
    missing = [path for path in paths if path not in instances or path not in values.mos]
    if missing:
        raise ProofError("no instance or operating point for " + ", ".join(missing))
    return [(path, instances[path], values.mos[path]) for path in paths]


def device_noise(text, values, corner, folder):
    devices = noisy_devices(text, values)
    found = spice.run(noise.device_noise_deck(devices, corner), folder, expect=noise.device_noise_names(devices))
    return noise.parse_device_noise(devices, found)


def terms(built, device_noise, temperature):
    """One hand term per device and per resistor chain of the channel, each through the whole chain."""
    chain_elements, numbers = built.elements()
    network = poles.Network(chain_elements, numbers)
    kt = noise.four_kt(temperature)
    found = []

    def mos(path, a, b):
        level = device_noise[path]
        found.append(noise.Term(path, (path,), noise.combined(noise.white(level.white), level.flicker),
                                network.between(a, b)))

    def resistor(prefix, a, b):
        segments, total = chain(built.values, prefix)
        found.append(noise.Term(prefix, segments, noise.white(kt / total), network.between(a, b)))

    previous = None
    for stage, (options, _) in enumerate(built.stages, start=1):
        prefix = f"s{stage}_"
        out = "out" if stage == len(built.stages) else f"{prefix}out"
        dut = path_of(f"xstage{stage}")
        for role, (drain, source) in gain_cell.device_nodes(options, prefix, out).items():
            mos(f"{dut}.{gain_cell.MOS_ROLES[role]}", drain, source)
        resistor(f"{dut}.xrfeedback", out, f"{prefix}in")
        if options.shift:
            resistor(f"{dut}.xrshift", f"{prefix}drain", f"{prefix}gate")
        if options.series:
            resistor(f"{dut}.xrseries", previous, f"{prefix}in")
        previous = out

    for reference in REFERENCES:
        inner = f"{reference.node}_source" if built.bias[reference.node].series else reference.node
        if reference.noisy:
            mos(path_of(reference.device), inner, poles.GROUND)
        if reference.branch:
            mos(path_of(reference.branch), inner, poles.GROUND)
        if reference.filter:
            resistor(path_of(reference.filter), reference.node, inner)
    return found


# COMPARISON

@dataclass(frozen=True)
class NoiseRow:
    comparison: checks.Comparison
    share: float                # of the noise power, the larger of the two sides
    judged: bool

    @property
    def passed(self):
        return not self.judged or self.comparison.passed


def below_channel(path):
    return path.removeprefix(f"{dc.DUT}.")


def assign(elements, groups):
    """e-^2 of the bench's element figures summed into groups of circuit paths (below the channel).
    A figure belongs to the longest path whose name heads it; one that belongs to none fails, and so
    does a group that no figure reaches."""
    keys = {name_of(path)[:-2]: group for group, paths in groups.items() for path in paths}
    powers = dict.fromkeys(groups, 0.0)
    reached = set()
    for name, value in elements.items():
        if not (math.isfinite(value) and value >= 0):
            raise ProofError(f"{name} = {value!r} is no noise figure")
        stem = name[:-2] if name.endswith("_e") else name
        owners = [key for key in keys if stem == key or stem.startswith(key + "_")]
        if not owners:
            raise ProofError(f"the bench figure {name} belongs to no term of the hand formula")
        group = keys[max(owners, key=len)]
        powers[group] += value * value
        reached.add(group)
    missing = sorted(set(groups) - reached)
    if missing:
        raise ProofError("the bench gives no figure for " + ", ".join(missing))
    return powers


def compare_gain(bench, model_gain, tolerance=GAIN_TOLERANCE):
    try:
        return checks.compare("gain_mv_fc", CORNER, model_gain, bench, tolerance)
    except checks.CheckError as error:
        raise ProofError(str(error)) from None


def compare_noise(hand, bench_powers, bench_enc, hand_enc, tolerance=NOISE_TOLERANCE, floor=SHARE_FLOOR):
    """Rows of ENC and of every group, in e- rms; hand and bench_powers map group -> e-^2. A group is
    judged when it holds floor of the power or more on either side."""
    if set(hand) != set(bench_powers):
        raise ProofError("groups differ: " + ", ".join(sorted(set(hand) ^ set(bench_powers))))
    hand_total, bench_total = sum(hand.values()), sum(bench_powers.values())
    if not (hand_total > 0 and bench_total > 0):
        raise ProofError("a side holds no noise power")
    if abs(bench_total - bench_enc ** 2) > TOTAL_TOLERANCE * bench_enc ** 2:
        raise ProofError(f"the element figures add to {math.sqrt(bench_total):.1f} e- against enc_e = {bench_enc:.1f} e-")
    try:
        rows = [NoiseRow(checks.compare("enc_e", CORNER, hand_enc, bench_enc, tolerance), 1.0, True)]
        for group in hand:
            share = max(hand[group] / hand_total, bench_powers[group] / bench_total)
            rows.append(NoiseRow(checks.compare(group, CORNER, math.sqrt(hand[group]), math.sqrt(bench_powers[group]),
                                                tolerance), share, share >= floor))
    except checks.CheckError as error:
        raise ProofError(str(error)) from None
    rows[1:] = sorted(rows[1:], key=lambda row: -row.share)
    return rows


def gain_table(comparison):
    verdict = "pass" if comparison.passed else "FAIL"
    signed = (comparison.model - comparison.simulation) / abs(comparison.simulation)
    return "\n".join([f"{'figure':12s} {'bench':>8s} {'model':>8s} {'error':>7s} {'tolerance':>9s}  verdict",
                      f"{'gain_mv_fc':12s} {comparison.simulation:8.4f} {comparison.model:8.4f} {signed:+7.1%} "
                      f"{comparison.tolerance:9.0%}  {verdict}"])


def noise_table(rows):
    lines = [f"{'figure (e- rms)':34s} {'bench':>7s} {'model':>7s} {'error':>7s} {'share':>6s} {'tolerance':>9s}  verdict"]
    for row in rows:
        item = row.comparison
        if not row.judged:
            tolerance, verdict = "-", "listed"
        else:
            tolerance, verdict = f"{item.tolerance:.0%}", "pass" if item.passed else "FAIL"
        signed = (item.model - item.simulation) / item.simulation
        share = "" if item.figure == "enc_e" else f"{row.share:.1%}"
        model = "-" if item.model == 0 and item.figure in LEFT_OUT else f"{item.model:7.0f}"
        lines.append(f"{item.figure:34s} {item.simulation:7.0f} {model:>7s} {signed:+7.1%} {share:>6s} "
                     f"{tolerance:>9s}  {verdict}")
    return "\n".join(lines)


# PROOF

def hand_groups(hand_terms, values):
    """Group -> paths below the channel: one per hand term, and the parts that the hand formula leaves out.
    Every device and resistor of the channel must fall in exactly one."""
    groups = {below_channel(term.name): tuple(below_channel(path) for path in term.devices) for term in hand_terms}
    for group, prefixes in LEFT_OUT.items():
        groups[group] = tuple(below_channel(path) for path in list(values.mos) + list(values.resistors)
                              if below_channel(path).startswith(prefixes))
    every = [below_channel(path) for path in list(values.mos) + list(values.resistors)]
    placed = [path for paths in groups.values() for path in paths]
    loose = sorted(set(every) - set(placed))
    twice = sorted({path for path in placed if placed.count(path) > 1})
    if loose or twice:
        raise ProofError("elements without a term: " + ", ".join(loose) if loose else
                         "elements in two terms: " + ", ".join(twice))
    return groups


def prove(folder=FOLDER, progress=print):
    """Both proofs at tt_27: (gain table, noise table, passed)."""
    folder = Path(folder)
    corner = preamp.corner(CORNER)

    # the model runs one ngspice at a time beside signoff's two
    started = run_signoff(folder / "signoff")
    try:
        point, values = dc.small_signal(corner, folder / "model", dc.NETLIST)
        progress(f"operating point of {CORNER} by {point.method} stepping, {len(values.mos)} devices")
        built = model(values)
        model_gain = built.gain()
        levels = device_noise(dc.NETLIST.read_text(), values, corner, folder / "model/devices")
        hand_terms = terms(built, levels, corner.temp)
    except BaseException:
        with contextlib.suppress(ProofError):
            finish_signoff(started)
        raise
    progress(finish_signoff(started).rstrip())
    figures = bench_figures(folder / "signoff")

    gain = compare_gain(figures.gain, model_gain)
    per_electron = abs(model_gain) * 1e-3 / 1e-15 * ELECTRON
    groups = hand_groups(hand_terms, values)
    hand = dict.fromkeys(groups, 0.0)
    for share in noise.shares(hand_terms, preamp.NOISE_BAND):
        hand[below_channel(share.name)] += share.power / per_electron ** 2
    rows = compare_noise(hand, assign(figures.elements, groups), figures.enc, math.sqrt(sum(hand.values())))
    passed = gain.passed and all(row.passed for row in rows)
    return gain_table(gain), noise_table(rows), passed


def main():
    started = time.monotonic()
    try:
        gain, enc, passed = prove()
    except (ProofError, dc.ChannelError, noise.NoiseError, poles.ModelError, channel.ChannelError,
            opoint.OperatingPointError, spice.SpiceError, corners.CornerError, OSError) as error:
        print(f"PROOFS FAILED TO RUN: {error}", file=sys.stderr)
        return 2
    print(f"\nGain of the -40 fC impulse at {WHERE}, impulse bench against lcapy\n\n{gain}")
    print(f"\nENC at {WHERE}, noise bench against the hand formula\n\n{enc}")
    print(f"\n{'PROOFS PASS' if passed else 'PROOFS FAIL'} in {time.monotonic() - started:.0f} s")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
