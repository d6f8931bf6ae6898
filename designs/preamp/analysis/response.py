import math
from dataclasses import dataclass, field
from pathlib import Path

from carrel.analysis import checks, corners, noise, poles, spice
from designs import preamp
from designs.preamp.analysis import dc
from designs.preamp.netlist import channel_netlists, load_sizing

ELECTRON = noise.ELECTRON
CHARGE = -40e-15
CHARGES = (-5e-15, -20e-15, -40e-15, -80e-15, -150e-15)
PULSE = 50e-12                          # s, width of the current pulse that stands in for an impulse
DELAY = 5e-9
STEP, STOP = 20e-12, 250e-9
NOISE_POINTS = 40                       # per decade
# At the default reltol the operating point is off by about a millivolt, and the slow vbp filter then
# drifts the output through the transient by enough to move the peak of a 5 fC pulse by 3%.
OPTIONS = dc.OPERATING_POINT + " reltol=1e-4"
# With a nodeset of every node, plain Newton starts at the point; stepping would start again from zero.
STEERED = ".option reltol=1e-4"


class ResponseError(ValueError):
    pass


@dataclass
class Pulse:
    charge: float                       # C
    peak: float                         # V above the baseline
    low: float                          # V, the largest excursion below the baseline
    rise: float                         # s, 10-90%
    fall: float                         # s, 90-10%

    @property
    def gain(self):
        """mV/fC, the specification's sense: a negative charge and a positive pulse give a positive gain."""
        return (self.peak * 1e3) / (-self.charge * 1e15)


@dataclass
class Figures:
    corner: str
    pulses: list
    supply: float                       # A
    enc: float = math.nan               # e- rms
    sources: dict = field(default_factory=dict)     # source -> e- rms

    def pulse(self, charge=CHARGE):
        for item in self.pulses:
            if math.isclose(item.charge, charge):
                return item
        raise ResponseError(f"{self.corner}: no pulse of {charge:g} C")

    @property
    def linearity(self):
        return linearity([(item.charge, item.peak) for item in self.pulses])


def linearity(points):
    """Largest deviation of the peaks from the least-squares line through the origin, as a share of the
    line's value, in percent."""
    if len(points) < 2:
        raise ResponseError("linearity needs two charges or more")
    charges = [abs(charge) for charge, _ in points]
    peaks = [peak for _, peak in points]
    if not all(math.isfinite(value) for value in charges + peaks) or min(charges) <= 0:
        raise ResponseError(f"linearity of unusable points {points!r}")
    slope = sum(charge * peak for charge, peak in zip(charges, peaks)) / sum(charge * charge for charge in charges)
    if not slope > 0:
        raise ResponseError(f"the peaks fall with the charge (slope {slope:g} V/C)")
    return 100 * max(abs(peak - slope * charge) / (slope * charge) for charge, peak in zip(charges, peaks))


# DECKS

def bench(netlist_path, nodeset="", extra=""):
    return (dc.circuit(netlist_path, "{vdd}").replace(f"CDET in 0 {dc.DETECTOR:g}", "CDET in 0 {cdet}")
            + ".param cdet=15p charge=-40f\n"
            + f"ICHARGE in 0 dc 0 ac 1 pulse(0 {{-charge/{PULSE:g}}} {DELAY:g} 1p 1p {PULSE - 1e-12:g} 1)\n"
            + (STEERED if nodeset else OPTIONS) + "\n" + nodeset + extra)


def pulse_control(index):
    """Peak, undershoot and both edges of v(out) from its value before the pulse, as PULSE<index>_*."""
    name = f"pulse{index}"
    return (f"tran {STEP:g} {STOP:g}\n"
            "let swing = v(out) - v(out)[0]\nlet high = vecmax(swing)\nlet low = vecmin(swing)\n"
            "let lower = 0.1 * high\nlet upper = 0.9 * high\n"
            "meas tran edge_a when swing=lower rise=1\nmeas tran edge_b when swing=upper rise=1\n"
            "meas tran edge_c when swing=upper fall=1\nmeas tran edge_d when swing=lower fall=1\n"
            f'echo "{name}_peak = $&high"\necho "{name}_low = $&low"\n'
            f"let value = edge_b - edge_a\necho \"{name}_rise = $&value\"\n"
            f"let value = edge_d - edge_c\necho \"{name}_fall = $&value\"\n")


def pulse_deck(corner, netlist_path, charges=CHARGES, cdet=15e-12, nodeset=""):
    lines = ["preamp_channel pulses", corners.header(corner).rstrip(), bench(netlist_path, nodeset).rstrip(), ".control"]
    for index, charge in enumerate(charges):
        lines += [f"alterparam charge = {charge:g}", f"alterparam cdet = {cdet:g}", "reset", pulse_control(index).rstrip()]
    lines += ["op", "let value = -i(vdd) - i(vddout)", 'echo "supply = $&value"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pulses(found, charges, corner_name):
    pulses = []
    for index, charge in enumerate(charges):
        names = [f"pulse{index}_{part}" for part in ("peak", "low", "rise", "fall")]
        missing = [name for name in names if name not in found]
        if missing:
            raise ResponseError(f"{corner_name}: no {missing[0]}")
        peak, low, rise, fall = (found[name] for name in names)
        if not (peak > 0 and rise > 0 and fall > 0):
            raise ResponseError(f"{corner_name}: the {charge:g} C pulse reads peak {peak:g} V, rise {rise:g} s, "
                                f"fall {fall:g} s")
        pulses.append(Pulse(charge, peak, low, rise, fall))
    return pulses


def noise_deck(corner, netlist_path, stand_ins, nodeset=""):
    low, high = preamp.NOISE_BAND
    return "\n".join(["preamp_channel noise", corners.header(corner).rstrip(),
                      bench(netlist_path, nodeset, "* XHIGH_PO BODY NOISE\n" + noise.stand_in_text(stand_ins)).rstrip(),
                      ".control", f"noise v(out) ICHARGE dec {NOISE_POINTS} {low:g} {high:g} 1",
                      "setplot noise2", "print all", ".endc", ".end"]) + "\n"


# RUNS

def small_detector(folder, netlist_path=dc.NETLIST, cdet=5e-12, workers=8, progress=print, nodesets=None):
    """The -40 fC pulse with the smaller detector, at every locked corner."""
    chosen = preamp.locked_corners()
    nodesets = nodesets or {}
    jobs = {corner.name: (pulse_deck(corner, netlist_path, (CHARGE,), cdet, nodesets.get(corner.name, "")), ())
            for corner in chosen}
    found = spice.run_many(jobs, Path(folder) / "runs", workers, progress)
    return {corner.name: read_pulses(found[corner.name], (CHARGE,), corner.name)[0] for corner in chosen}


def figures(folder, netlist_path=dc.NETLIST, names=None, workers=8, with_noise=True, charges=CHARGES,
            progress=print, nodesets=None):
    """Pulses, supply current and ENC of the channel at the locked corners, in their order. A nodeset
    per corner (from the DC table's operating point) steers each deck away from the solutions outside
    the rails that plain stepping can find."""
    nodesets = nodesets or {}
    chosen = [corner for corner in preamp.locked_corners() if names is None or corner.name in names]
    if CHARGE not in charges:
        raise ResponseError(f"the charges must hold the specification's {CHARGE:g} C")
    folder = Path(folder)
    jobs, bodies = {}, {}
    for corner in chosen:
        jobs[f"pulses {corner.name}"] = (pulse_deck(corner, netlist_path, charges, nodeset=nodesets.get(corner.name, "")),
                                         ("supply",))
        if with_noise:
            found = noise.stand_ins(netlist_path, corner, folder / "stand_ins" / corner.name, dc.CELL, dc.DUT)
            bodies[corner.name] = {item.element: item.path for item in found}
            jobs[f"noise {corner.name}"] = (noise_deck(corner, netlist_path, found, nodesets.get(corner.name, "")),
                                            ("onoise_total",))
    runs = folder / "runs"
    found = spice.run_many(jobs, runs, workers, progress, keep_logs=True)
    results = []
    for corner in chosen:
        measured = found[f"pulses {corner.name}"]
        result = Figures(corner.name, read_pulses(measured, charges, corner.name), measured["supply"])
        if with_noise:
            per_electron = result.pulse().peak / (-CHARGE / ELECTRON)
            log = (spice.job_folder(runs, f"noise {corner.name}") / "run.out").read_text()
            result.enc, result.sources = noise.noise_sources(log, bodies[corner.name], per_electron, dc.DUT)
        results.append(result)
    return results


# PLANTED FAULTS
# The two faults of the specification that a sizing can answer before the layout exists: the stage-1
# input at half its width, and half of Rf1's segments shorted by metal.

def halved_input(sizing_path, folder):
    sizing = load_sizing(sizing_path)
    entry = sizing["fbcell"]["input"]
    entry["w"] = entry["w"] / 2
    path = Path(folder) / "halved_input.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(channel_netlists(sizing, str(sizing_path))[dc.CELL])
    return path


def shorted_feedback(netlist_path, folder):
    text = Path(netlist_path).read_text()
    lines, inside, segments = [], False, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "fbcell"]:
            inside = True
        elif words[:2] == [".ends", "fbcell"]:
            inside = False
        if inside and words and words[0].startswith("XRFEEDBACK"):
            segments.append(len(lines))
        lines.append(line)
    if len(segments) < 2 or len(segments) % 2:
        raise ResponseError(f"Rf1 has {len(segments)} segments, which do not halve")
    for index in segments[:len(segments) // 2]:
        words = lines[index].split()
        lines[index] = f"RSHORT{words[0][1:]} {words[1]} {words[2]} 1m"
    path = Path(folder) / "shorted_feedback.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def fault_figures(folder, cases, workers=8, progress=print, nodesets=None):
    """The -40 fC pulse of each (label, netlist, corner name)."""
    nodesets = nodesets or {}
    jobs = {f"{label} {name}": (pulse_deck(preamp.corner(name), netlist, (CHARGE,), nodeset=nodesets.get(name, "")), ())
            for label, netlist, name in cases}
    found = spice.run_many(jobs, Path(folder) / "runs", workers, progress)
    return {(label, name): read_pulses(found[f"{label} {name}"], (CHARGE,), name)[0] for label, _, name in cases}


# POLES

AC_BAND = (1e6, 3e8)
AC_POINTS = 40                          # per decade
POLE_CEILING = 2e8                      # Hz, poles listed


@dataclass
class Transimpedance:
    corner: str
    low: float                          # ohm, |v(out) / i(in)| at the band's low end
    poles: list                         # (frequency in Hz, Q), slowest first
    misfit: float
    order: int


def ac_deck(corner, netlist_path, nodeset=""):
    low, high = AC_BAND
    return "\n".join(["preamp_channel transimpedance", corners.header(corner).rstrip(),
                      bench(netlist_path, nodeset).rstrip(), ".control",
                      f"ac dec {AC_POINTS} {low:g} {high:g}",
                      "let real_part = real(v(out))", "let imaginary_part = imag(v(out))",
                      "wrdata transimpedance.txt real_part imaginary_part", ".endc", ".end"]) + "\n"


def transimpedance(folder, netlist_path=dc.NETLIST, workers=8, progress=print, nodesets=None):
    """Poles of v(out) / i(in) with 15 pF and 1 pF, from a rational fit of an AC run at every corner."""
    nodesets = nodesets or {}
    chosen = preamp.locked_corners()
    jobs = {corner.name: (ac_deck(corner, netlist_path, nodesets.get(corner.name, "")), ()) for corner in chosen}
    root = Path(folder)
    spice.run_many(jobs, root, workers, progress, keep_logs=True)
    found = []
    for corner in chosen:
        frequencies, response = checks.read_ac(spice.job_folder(root, corner.name) / "transimpedance.txt")
        fitted, misfit, order = checks.settled_fit(frequencies, response, 4)
        listed = sorted((poles.describe(pole / (2 * math.pi)) for pole in fitted.poles()
                         if pole.imag >= 0 and pole.real < 0
                         and 2 * math.pi * AC_BAND[0] <= abs(pole) < 2 * math.pi * POLE_CEILING),
                        key=lambda pair: pair[0])
        found.append(Transimpedance(corner.name, abs(response[0]), listed, misfit, order))
    return found
