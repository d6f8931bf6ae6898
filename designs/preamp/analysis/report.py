import argparse
import copy
import math
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from carrel.analysis import checks, gmid, noise, opoint, poles, silicon, spice
from designs import preamp
from designs.preamp.analysis import (bench, cell_checks, channel_area, dc, gain_cell, response, silicon_study,
                                     stage_noise)
from designs.preamp.netlist import load_sizing

ROOT = preamp.ROOT
SIZING_PATH = preamp.SIZING
NOTE = ROOT / "doc/analysis.md"
TEMPLATE = "analysis.md.j2"
CHARGE = bench.CHARGE
DETECTORS = (5e-12, 15e-12)
ENC_GROUPS = {"input device": ("input", "input flicker"), "shift sink": ("shift_sink",),
              "vbs reference": ("xmsb via vbs", "xrrefs via vbs"), "load": ("load",),
              "vbp reference": ("xmpb via vbp",), "shift resistor": ("shift resistor",),
              "feedback resistor": ("feedback resistor",)}


@dataclass
class Loop:
    """Stage 1 closed with one detector capacitance."""
    poles: list                 # Hz, significant, slowest first
    peak: float                 # V for the charge
    rise: float                 # s
    fall: float


@dataclass
class StageFigures:
    corner: str
    loaded_gain: float
    input_impedance: float
    loops: dict                 # cdet -> Loop
    enc: float = math.nan
    enc_groups: dict = field(default_factory=dict)

    @property
    def gain_change(self):
        low, high = (self.loops[cdet].peak for cdet in DETECTORS)
        return abs(low - high) / abs(high)


def loop(values, cdet):
    response = gain_cell.closed_loop(bench.OPTIONS, values, cdet)
    shape = poles.impulse(response, CHARGE)
    return Loop(poles.significant_poles(response), shape.peak, shape.rise(), shape.fall())


def evaluate(corner, point, device_noise, bias=True):
    """The models at one corner, with the bench's bias or with every bias node at AC ground."""
    values = bench.values(point)
    references = bench.REFERENCES
    if not bias:
        values = copy.deepcopy(values)
        values.bias = {}
        references = ()
    figures = StageFigures(corner.name, gain_cell.loaded_gain(bench.OPTIONS, values),
                           gain_cell.input_impedance(bench.OPTIONS, values),
                           {cdet: loop(values, cdet) for cdet in DETECTORS})
    terms, _ = stage_noise.stage_terms(point, corner, device_noise, DETECTORS[-1], references=references, values=values)
    shares = {share.name: share.power for share in noise.shares(terms, preamp.NOISE_BAND)}
    gain = noise.per_electron(figures.loops[DETECTORS[-1]].peak, CHARGE)
    figures.enc = math.sqrt(sum(shares.values())) / gain
    for group, names in ENC_GROUPS.items():
        figures.enc_groups[group] = math.sqrt(sum(shares.get(name, 0.0) for name in names)) / gain
    return figures


def stage_one(folder, workers, progress=print):
    """Operating point and device noise of the stage-1 bench at every locked corner, then the models."""
    locked = preamp.locked_corners()
    bench_text = Path(bench.BENCH).read_text()
    progress(f"stage 1: operating points at {len(locked)} corners")
    decks = {corner.name: opoint.deck(bench_text, bench.NETLIST, bench.CELL, corner, bench.DUT) for corner in locked}
    found = spice.run_many({name: (deck[0], ()) for name, deck in decks.items()}, Path(folder) / "points",
                           workers, progress)
    points = {corner.name: opoint.read(found[corner.name], corner, *decks[corner.name][1:]) for corner in locked}

    progress(f"stage 1: device noise at {len(locked)} corners")
    devices = {name: stage_noise.noise_devices(point) for name, point in points.items()}
    jobs = {corner.name: (noise.device_noise_deck(devices[corner.name], corner),
                          noise.device_noise_names(devices[corner.name])) for corner in locked}
    found = spice.run_many(jobs, Path(folder) / "noise", workers, progress)
    device_noise = {name: noise.parse_device_noise(devices[name], found[name]) for name in found}

    progress("stage 1: models")
    results = {"bench": [], "ideal": []}
    for corner in locked:
        results["bench"].append(evaluate(corner, points[corner.name], device_noise[corner.name]))
        results["ideal"].append(evaluate(corner, points[corner.name], device_noise[corner.name], bias=False))
    return results


def model_checks(folder, progress=print):
    """Each kind of model figure against a second simulation, at tt_27 and sf_85."""
    rows, fits = [], {}
    for name in ("tt_27", "sf_85"):
        corner = preamp.corner(name)
        progress(f"checks: models at {name}")
        values = bench.model_values(corner, Path(folder) / name)
        rows.append(cell_checks.loaded_gain(corner, Path(folder) / name, values=values))
        rows.append(cell_checks.input_impedance(corner, Path(folder) / name, values=values))
        comparisons, misfit, order = cell_checks.closed_loop_poles(corner, Path(folder) / name, values=values)
        rows += comparisons
        fits[name] = (misfit, order)
        rows.append(cell_checks.impulse_peak(corner, Path(folder) / name, values=values))
    progress("checks: noise at tt_27")
    measurement = stage_noise.measure("tt_27", Path(folder) / "noise")
    noise_table = measurement.judge()
    return rows, fits, measurement, noise_table


TABLE_POINTS = (("nfet_01v8_lvt", 0.35, (15, 20, 24)), ("nfet_01v8_lvt", 1.0, (15, 20)),
                ("pfet_01v8_lvt", 1.0, (10, 15)), ("pfet_01v8_lvt", 2.0, (10, 15)), ("nfet_03v3_nvt", 0.5, (10, 15)))


def table_summary(corner="tt_27", vds=0.3):
    """A few entries of the gm/ID tables, and the spread of Vgs over the corners at each."""
    rows = []
    for flavour, length, levels in TABLE_POINTS:
        table = gmid.load(flavour, length)
        for level in levels:
            try:
                point = table.at(corner, vds, level)
            except gmid.TableError:
                continue
            spread = []
            for name in table.corners:
                try:
                    spread.append(table.at(name, vds, level).vgs)
                except gmid.TableError:
                    pass
            rows.append({"device": f"{flavour}, L = {length:g} um", "gm_id": level, "point": point,
                         "vgs_low": min(spread), "vgs_high": max(spread), "corners": len(spread),
                         "of": len(table.corners)})
    return rows


SILICON_CORNERS = ("tt_m40", "tt_85", "ff_85", "fs_85")
BUDGET_SOURCES = 10


def channel_study(folder, workers, points, netlist=dc.NETLIST, sizing_path=SIZING_PATH):
    """Pulses, noise, supply with silicon resistances, area and the planted faults of the sized channel,
    each deck steered to the DC table's operating point of its corner."""
    folder = Path(folder)
    points = {point.corner: point for point in points}
    nodesets = {name: point.nodeset() for name, point in points.items()}
    results = response.figures(folder / "figures", netlist, workers=workers, nodesets=nodesets)
    small = response.small_detector(folder / "small_detector", netlist, workers=workers, progress=None,
                                    nodesets=nodesets)
    transimpedance = response.transimpedance(folder / "transimpedance", netlist, workers, progress=None,
                                             nodesets=nodesets)
    noisiest = dc.least(results, lambda item: -item.enc)
    budget = sorted(noisiest.sources.items(), key=lambda pair: (-pair[1], pair[0]))[:BUDGET_SOURCES]
    hungriest = dc.least(results, lambda item: -item.supply)

    kits, supplies = {}, []
    for name in SILICON_CORNERS:
        corner = preamp.corner(name)
        kits[name] = silicon.read_kit(corner, folder / "silicon" / name / "kit")
        supplies.append({"corner": name, "kit": points[name].supply_current,
                         "silicon": silicon_study.supply_current(netlist, corner, folder / "silicon" / name / "scaled",
                                                           silicon=True, kit=kits[name], nodeset=nodesets[name])})

    slowest = dc.least(results, lambda item: -item.pulse().rise)
    weakest = dc.least(results, lambda item: item.pulse().gain)
    halved = response.halved_input(sizing_path, folder / "faults")
    shorted = response.shorted_feedback(netlist, folder / "faults")
    fault_corners = list(dict.fromkeys(("tt_27", slowest.corner, weakest.corner)))
    cases = [(label, path, name) for label, path in (("design", netlist), ("halved input", halved),
                                                     ("shorted Rf1", shorted))
             for name in fault_corners]
    faults = response.fault_figures(folder / "faults", cases, workers, progress=None, nodesets=nodesets)

    return {"figures": results, "small": small, "transimpedance": transimpedance, "ac_band": response.AC_BAND,
            "pole_ceiling": response.POLE_CEILING, "noisiest": noisiest, "budget": budget, "hungriest": hungriest,
            "silicon_supplies": silicon_rows(supplies), "faults": faults,
            "fault_corners": fault_corners}


def silicon_rows(supplies):
    return [dict(row, change=row["silicon"] / row["kit"] - 1) for row in supplies]


def pending_rows(path=ROOT / "signoff/pending"):
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def write_note(path, context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    environment.filters["mhz"] = lambda value: f"{abs(value) / 1e6:.1f}"
    environment.filters["quality"] = lambda value: f"{poles.describe(value)[1]:.2f}"
    Path(path).write_text(environment.get_template(TEMPLATE).render(**context))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Regenerate the gm/ID tables, the stage-1 analysis and its note.")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default=str(ROOT / "build/analysis"))
    parser.add_argument("--note", default=str(NOTE))
    parser.add_argument("--skip-tables", action="store_true", help="keep the committed gm/ID tables")
    arguments = parser.parse_args(argv)
    start = time.time()
    folder = Path(arguments.folder)
    # The area floor first: it takes seconds, and a device that no primitive draws stops the run.
    area = channel_area.estimate(load_sizing(SIZING_PATH), Path(dc.NETLIST).read_text(), str(SIZING_PATH),
                                 folder / "area")
    print(f"area floor {area.floor:.1f} um2 in {len(area.cells)} drawn cells, one GDS each in {area.folder}")
    if not arguments.skip_tables:
        gmid.main(["--out", str(gmid.TABLES), "--workers", str(min(arguments.workers, gmid.MAX_WORKERS)),
                   "--runs", str(folder / "gmid")])
    results = stage_one(folder / "stage1", arguments.workers)
    rows, fit, measurement, noise_table = model_checks(folder / "checks")
    channel = dc.table(folder / "channel", arguments.workers)
    study = channel_study(folder / "study", arguments.workers, channel)
    minutes = (time.time() - start) / 60
    qualities = [max(poles.describe(pole)[1] for pole in item.loops[DETECTORS[-1]].poles) for item in results["ideal"]]
    changes = [100 * item.gain_change for kind in results.values() for item in kind]
    flicker = next(share for share in measurement.hand if share.name == "input flicker")
    write_note(arguments.note, {
        "quality_low": min(qualities), "quality_high": max(qualities),
        "change_low": min(changes), "change_high": max(changes),
        "flicker_e": math.sqrt(flicker.power) / measurement.hand_gain,
        "gamma_table": noise.gamma_table(measurement.gammas),
        "run": (f"`python -m designs.preamp.analysis.report` on {revision()}, {arguments.workers} workers, {minutes:.1f} min"
                + (", with the committed gm/ID tables" if arguments.skip_tables else "")),
        "results": results, "detectors": DETECTORS, "groups": list(ENC_GROUPS), "checks": rows, "fits": fit,
        "measurement": measurement, "noise_table": noise_table, "tables": table_summary(),
        "tolerance": cell_checks.TOLERANCE, "noise_tolerance": noise.TOLERANCE,
        "channel": channel, "channel_findings": dc.findings(channel), "ramp": dc.RAMP, "settle": dc.SETTLE,
        "early": dc.EARLY, "area": area, "area_table": channel_area.markdown(area)} | study)
    print(f"wrote {arguments.note} in {minutes:.1f} min")
    checks.require(rows, pending_rows())


if __name__ == "__main__":
    main()
