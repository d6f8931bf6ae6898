import argparse
import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from carrel.analysis.corners import grid_corners, header
from carrel.analysis.spice import SpiceError, run, run_many
from carrel.devices.mos import FLAVOURS, check as check_device

TABLES = Path(__file__).resolve().parent / "tables"
COMMAND = "python -m carrel.analysis.gmid --out carrel/analysis/tables --workers 4"
MAX_WORKERS = 4

FINGER = 5.0                # um, W = 5 and nf = 1 in every run
DRAINS = (0.3, 0.6)         # |Vds|, V
STEP = 0.002                # Vgs step of the sweep, V
GRID = tuple(range(4, 27))  # gm/ID rows, 1/V
COVER = (5, 19)             # span of gm/ID that every corner must reach
MARGIN = 1.5                # rows stop this far below the weak-inversion top, 1/V
TOLERANCE = 0.02
NUDGE = 0.001               # Vgs step of the direct gm, V

DEVICES = {
    "nfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
    "nfet_03v3_nvt": (0.5,),
}
SWEEPS = {                  # |Vgs| from, to; each starts below 0 V to reach the weak-inversion plateau
    "nfet_01v8_lvt": (-0.4, 1.8),
    "pfet_01v8_lvt": (-0.4, 1.8),
    "nfet_03v3_nvt": (-1.6, 1.8),
}
OPVARS = ("gm", "gds", "gmbs", "cgg", "cgd", "cgso", "cgdo", "cgbo", "cdb", "capbd")
ECHOED = OPVARS + ("current", "slope")
COLUMNS = ("corner", "vds", "gm_id", "id_w", "gm_gds", "cgg_w", "cgd_w", "cdb_w", "gmbs_gm", "vgs")
POSITIVE = ("gm_id", "id_w", "gm_gds", "cgg_w", "cgd_w", "cdb_w")


class TableError(ValueError):
    pass


class SweepError(RuntimeError):
    pass


class CheckError(AssertionError):
    pass


# DEVICES AND DECKS

def polarity(flavour):
    return -1 if flavour.startswith("pfet") else 1


def length_tag(length):
    return f"{length:g}".replace(".", "p")


def table_path(flavour, length, folder=TABLES):
    return Path(folder) / f"gmid_{flavour}_l{length_tag(length)}.csv"


def corner_named(name):
    for candidate in grid_corners():
        if candidate.name == name:
            return candidate
    raise TableError(f"no corner {name!r} in the gm/ID grid")


def bench(flavour, length, corner, vds):
    """Title, models and the device, with VG, VD and VB from its source to each terminal."""
    if flavour not in DEVICES:
        raise SweepError(f"no gm/ID tables for {flavour!r}; there are {', '.join(DEVICES)}")
    device = check_device(flavour, FINGER, length)
    sign = polarity(flavour)
    source = "{vdd}" if sign < 0 else "0"

    # gm is the slope of the terminal current, which the default reltol of 1e-3 leaves
    # 3% noisy in strong inversion. An abstol much under 1e-15 stalls some sweeps in gmin stepping.
    return (f"gm/ID probe of {device.model}, L = {length:g} um, {corner.name}\n"
            + header(corner)
            + ".options reltol=1e-6 abstol=1e-15\n"
            + f"VS s 0 {source}\n"
            + device.spice("M1", "d", "g", "s", "b") + "\n"
            + f"VD d s {sign * vds:g}\n"
            + "VG g s 0\n"
            + "VB b s 0\n")


def opvar(flavour, name):
    return f"@m.xm1.m{FLAVOURS[flavour].model}[{name}]"


def drain_prefix(vds):
    return f"d{round(vds * 1000)}"


def sweep_points(start, stop, step=STEP):
    return round((stop - start) / step) + 1


def sweep_deck(flavour, length, corner, start=None, stop=None, step=STEP):
    """DC sweeps of Vgs at each |Vds|, echoing every operating-point value at every step."""
    low, high = SWEEPS[flavour]
    start = low if start is None else start
    stop = high if stop is None else stop
    sign = polarity(flavour)
    lines = [bench(flavour, length, corner, DRAINS[0]).rstrip("\n")]
    lines.append(".save i(VD) " + " ".join(opvar(flavour, name) for name in OPVARS))
    lines.append(".control")
    for vds in DRAINS:
        prefix = drain_prefix(vds)
        lines.append(f"alter VD dc = {sign * vds:g}")
        lines.append(f"dc VG {sign * start:g} {sign * stop:g} {sign * step:g}")
        for name in OPVARS:
            lines.append(f"let {name} = {opvar(flavour, name)}")
        lines += ["let current = abs(i(VD))", f"let slope = {sign} * deriv(current)"]
        lines += ["let k = 0", "let n = length(gm)", f'echo "{prefix}_points = $&n"', "while k < n"]
        for name in ECHOED:
            lines += [f"  let x = {name}[k]", f'  echo "{prefix}_{name}_$&k = $&x"']
        lines += ["  let k = k + 1", "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_names(points):
    names = []
    for vds in DRAINS:
        prefix = drain_prefix(vds)
        names.append(f"{prefix}_points")
        names += [f"{prefix}_{name}_{index}" for index in range(points) for name in ECHOED]
    return names


def sweep_arrays(found, points):
    """Operating-point values by |Vds|, each an array over the sweep."""
    arrays = {}
    for vds in DRAINS:
        prefix = drain_prefix(vds)
        if found.get(f"{prefix}_points") != points:
            raise SweepError(f"|Vds| {vds} V: the sweep gave {found.get(f'{prefix}_points')} points, not {points}")
        arrays[vds] = {name: np.array([found[f"{prefix}_{name}_{index}"] for index in range(points)])
                       for name in ECHOED}
    return arrays


# CAPACITANCE SUMS

def totals(raw):
    """Gate, gate-drain and drain-bulk capacitance as an AC drive sees them, in F.
    BSIM4 reports the intrinsic parts as dQ/dV with their own signs (cgd < 0) and the
    overlaps, fringe included, apart from them."""
    cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    cgd = raw["cgdo"] - raw["cgd"]
    cdb = raw["capbd"] - raw["cdb"]
    return cgg, cgd, cdb


# RESAMPLING

def branch(gm_id):
    """Indices of the sweep, taken in order of rising |Vgs|, from the strong-inversion end
    back for as long as gm/ID keeps rising. This stops on the weak-inversion plateau, where
    leakage and solver tolerance make gm/ID wander."""
    gm_id = np.asarray(gm_id, dtype=float)
    end = len(gm_id) - 1
    while end >= 0 and not (np.isfinite(gm_id[end]) and gm_id[end] > 0):
        end -= 1
    if end < 1:
        raise SweepError("the sweep has no point with a positive gm/ID")
    first = end
    while first > 0 and np.isfinite(gm_id[first - 1]) and gm_id[first - 1] > gm_id[first]:
        first -= 1
    return np.arange(first, end + 1)


def resample(vgs, raw, grid=GRID, cover=COVER, margin=MARGIN):
    """Rows of the table for one corner and |Vds|: every grid gm/ID on the monotonic branch
    that lies at least margin below its top. Fails when the rows miss part of the covered span."""
    current = raw["current"]
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, raw["slope"] / current, np.nan)
    keep = branch(gm_id)[::-1]
    axis = gm_id[keep]
    top = axis[-1] - margin
    if axis[0] > cover[0] or top < cover[1]:
        raise SweepError(f"gm/ID spans {axis[0]:.3g} to {axis[-1]:.3g} 1/V, short of {cover[0]} to {cover[1]} "
                         f"with {margin:g} to spare")
    cgg, cgd, cdb = totals(raw)

    # The kit's source and drain resistance divides gm, gds and gmbs alike, so the model's
    # ratios hold at the terminals while gm/ID comes from the terminal current.
    columns = {
        "id_w": np.log(current / FINGER),
        "gm_gds": raw["gm"] / raw["gds"],
        "cgg_w": cgg / FINGER,
        "cgd_w": cgd / FINGER,
        "cdb_w": cdb / FINGER,
        "gmbs_gm": raw["gmbs"] / raw["gm"],
        "vgs": np.asarray(vgs, dtype=float),
    }
    rows = []
    for target in grid:
        if not axis[0] <= target <= top:
            continue
        row = {"gm_id": float(target)}
        for name, values in columns.items():
            row[name] = float(np.interp(target, axis, values[keep]))
        row["id_w"] = math.exp(row["id_w"])
        rows.append(row)
    return rows


def sweep_rows(flavour, found):
    start, stop = SWEEPS[flavour]
    points = sweep_points(start, stop)
    vgs = polarity(flavour) * (start + STEP * np.arange(points))
    rows = []
    for vds, raw in sweep_arrays(found, points).items():
        try:
            found_rows = resample(vgs, raw)
        except SweepError as error:
            raise SweepError(f"|Vds| {vds} V: {error}") from None
        rows += [{"vds": vds, **row} for row in found_rows]
    return rows


# TABLE FILES

def cell(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def write_table(path, flavour, length, rows):
    """rows: dicts with every column, already in corner order."""
    path = Path(path)
    model = FLAVOURS[flavour].model
    lines = [f"# generated by {COMMAND}; {model} at L = {length:g} um, reference finger W = {FINGER:g} um, nf = 1",
             "# vds is |Vds| and vgs is signed, gate to source, in V; gm_id in 1/V from the slope of the drain "
             "terminal current, so with the kit's source and drain resistance; id_w in A/um; cgg_w is the total "
             "gate capacitance, cgd_w includes overlap and cdb_w the junction at the kit's default drain area, "
             "all in F/um",
             ",".join(COLUMNS)]
    lines += [",".join(cell(row[name]) for name in COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class Point:
    gm_id: float
    id_w: float
    gm_gds: float
    cgg_w: float
    cgd_w: float
    cdb_w: float
    gmbs_gm: float
    vgs: float


@dataclass(frozen=True)
class Size:
    width: float            # total, um, drawn as fingers of the reference width
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdb: float
    vgs: float


class Table:
    """One flavour and length: corner, |Vds| and gm/ID in, the per-width figures out."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no such table")
        self.rows = {}
        lines = [(number, line.strip()) for number, line in enumerate(self.path.read_text().splitlines(), 1)
                 if line.strip() and not line.lstrip().startswith("#")]
        if not lines:
            raise TableError(f"{self.path}: the table is empty")
        number, first = lines[0]
        if tuple(name.strip() for name in first.split(",")) != COLUMNS:
            raise TableError(f"{self.path}:{number}: the column line is {first!r}, not {','.join(COLUMNS)}")
        for number, line in lines[1:]:
            self._take(number, line)
        if not self.rows:
            raise TableError(f"{self.path}: the table has no rows")
        for corner_name in self.corners:
            missing = [vds for vds in DRAINS if (corner_name, vds) not in self.rows]
            if missing:
                raise TableError(f"{self.path}: {corner_name} has no rows at |Vds| "
                                 + " or ".join(f"{vds:g} V" for vds in missing))
        for key, entries in self.rows.items():
            axis = [entry.gm_id for entry in entries]
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise TableError(f"{self.path}: {key[0]} at |Vds| {key[1]:g} V repeats or reorders gm/ID")

    def _take(self, number, line):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(COLUMNS):
            raise TableError(f"{self.path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        values = {}
        for name, field in zip(COLUMNS[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{self.path}:{number}: {name} {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{self.path}:{number}: {name} is {field}")
            if name in POSITIVE and value <= 0:
                raise TableError(f"{self.path}:{number}: {name} {field} is not positive")
            values[name] = value
        given = values.pop("vds")
        drain = [vds for vds in DRAINS if abs(given - vds) < 1e-9]
        if not drain or not fields[0]:
            raise TableError(f"{self.path}:{number}: the row names no corner or a |Vds| other than "
                             + " or ".join(f"{vds:g}" for vds in DRAINS))
        self.rows.setdefault((fields[0], drain[0]), []).append(Point(**values))

    @property
    def corners(self):
        return sorted({corner_name for corner_name, _ in self.rows})

    def span(self, corner_name, vds):
        entries = self.rows[(corner_name, vds)]
        return entries[0].gm_id, entries[-1].gm_id

    def _along(self, corner_name, vds, gm_id):
        low, high = self.span(corner_name, vds)
        if not low <= gm_id <= high:
            raise TableError(f"{self.path.name}: gm/ID {gm_id:g} is outside {corner_name} at |Vds| {vds:g} V, "
                             f"which spans {low:g} to {high:g} 1/V")
        entries = self.rows[(corner_name, vds)]
        axis = [entry.gm_id for entry in entries]
        values = {}
        for name in Point.__dataclass_fields__:
            column = [getattr(entry, name) for entry in entries]
            if name == "id_w":
                values[name] = math.exp(hermite(gm_id, axis, np.log(column)))
            else:
                values[name] = hermite(gm_id, axis, column)
        values["gm_id"] = float(gm_id)
        return values

    def at(self, corner_name, vds, gm_id):
        if corner_name not in self.corners:
            raise TableError(f"{self.path.name}: no corner {corner_name!r}; the table has {', '.join(self.corners)}")
        if not all(math.isfinite(value) for value in (vds, gm_id)):
            raise TableError(f"{self.path.name}: |Vds| {vds} and gm/ID {gm_id} must be numbers")
        low, high = DRAINS
        if not low - 1e-9 <= vds <= high + 1e-9:
            raise TableError(f"{self.path.name}: |Vds| {vds:g} V is outside the {low:g} to {high:g} V of the table")
        weight = (vds - low) / (high - low)
        if weight < 1e-9:
            return Point(**self._along(corner_name, low, gm_id))
        if weight > 1 - 1e-9:
            return Point(**self._along(corner_name, high, gm_id))
        below = self._along(corner_name, low, gm_id)
        above = self._along(corner_name, high, gm_id)
        return Point(**{name: below[name] + weight * (above[name] - below[name]) for name in below})

    def size(self, corner_name, vds, gm_id, current):
        """Width and small-signal figures of a device that carries current (A) at gm_id."""
        if not current > 0:
            raise TableError(f"the drain current must be positive, not {current}")
        point = self.at(corner_name, vds, gm_id)
        width = current / point.id_w
        gm = gm_id * current
        return Size(width, gm, gm / point.gm_gds, point.cgg_w * width, point.cgd_w * width,
                    point.cdb_w * width, point.vgs)


def hermite(x, axis, values):
    """Monotone cubic (Fritsch and Carlson) through the rows. ID/W bends sharply along gm/ID
    in moderate inversion, where a straight line between rows misses by several percent."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(axis) < 2:
        return float(values[0])
    widths = np.diff(axis)
    slopes = np.diff(values) / widths
    tangents = np.empty_like(values)
    tangents[0], tangents[-1] = slopes[0], slopes[-1]
    for index in range(1, len(axis) - 1):
        before, after = slopes[index - 1], slopes[index]
        if before * after <= 0:
            tangents[index] = 0.0
        else:
            left = 2 * widths[index] + widths[index - 1]
            right = widths[index] + 2 * widths[index - 1]
            tangents[index] = (left + right) / (left / before + right / after)
    index = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    step = widths[index]
    t = (x - axis[index]) / step
    return float((2 * t**3 - 3 * t**2 + 1) * values[index] + (t**3 - 2 * t**2 + t) * step * tangents[index]
                 + (-2 * t**3 + 3 * t**2) * values[index + 1] + (t**3 - t**2) * step * tangents[index + 1])


def load(flavour, length, folder=TABLES):
    return Table(table_path(flavour, length, folder))


# DIRECT CHECK

def agree(table, direct, tolerance=TOLERANCE):
    """Raises when a direct figure differs from the table's by more than tolerance."""
    misses = []
    for name, expected in table.items():
        measured = direct[name]
        if not (math.isfinite(measured) and abs(measured - expected) <= tolerance * abs(expected)):
            misses.append(f"{name} {measured:.4g} against {expected:.4g} in the table")
    if misses:
        raise CheckError(f"beyond {tolerance:.0%}: " + "; ".join(misses))


def check(flavour, length, corner_name, vds, gm_id, folder, tables=TABLES, tolerance=TOLERANCE):
    """Direct operating point at the table's Vgs. gm is the central difference of the
    drain terminal current over +-1 mV, so it does not lean on the model's own gm.
    Returns (ID/W in A/um, gm/ID in 1/V) as measured."""
    point = load(flavour, length, tables).at(corner_name, vds, gm_id)
    sign = polarity(flavour)
    # the sweep stops half a step past the third point so that rounding cannot drop it
    low = point.vgs - sign * NUDGE
    lines = [bench(flavour, length, corner_named(corner_name), vds).rstrip("\n"), ".control",
             f"dc VG {low:.9g} {low + sign * 2.5 * NUDGE:.9g} {sign * NUDGE:g}",
             "let current = abs(i(VD))", "let n = length(current)", "let mid = current[1]",
             f"let slope = (current[2] - current[0]) / {2 * NUDGE:g}",
             'echo "points = $&n"', 'echo "current = $&mid"', 'echo "slope = $&slope"', ".endc", ".end", ""]
    found = run("\n".join(lines), folder, expect=("points", "current", "slope"))
    if found["points"] != 3:
        raise SpiceError(f"the check sweep gave {found['points']:g} points, not 3")
    id_w = found["current"] / FINGER
    gm_id_direct = found["slope"] / found["current"]
    agree({"id_w": point.id_w, "gm_id": gm_id}, {"id_w": id_w, "gm_id": gm_id_direct}, tolerance)
    return id_w, gm_id_direct


# REGENERATION

def job_name(flavour, length, corner):
    return f"{flavour} L={length:g} {corner.name}"


def jobs():
    found = {}
    for flavour, lengths in DEVICES.items():
        for length in lengths:
            for corner in grid_corners():
                deck = sweep_deck(flavour, length, corner)
                found[job_name(flavour, length, corner)] = (deck, sweep_names(sweep_points(*SWEEPS[flavour])))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m carrel.analysis.gmid")
    parser.add_argument("--out", type=Path, default=TABLES)
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--runs", type=Path, help="run folders (default: a temporary folder)")
    options = parser.parse_args(argv)
    if not 1 <= options.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        results = run_many(jobs(), options.runs or scratch, options.workers)

    # every table is resampled before any file is written
    tables = {}
    for flavour, lengths in DEVICES.items():
        for length in lengths:
            rows = []
            for corner in grid_corners():
                name = job_name(flavour, length, corner)
                try:
                    rows += [{"corner": corner.name, **row} for row in sweep_rows(flavour, results[name])]
                except SweepError as error:
                    raise SweepError(f"{name}: {error}") from None
            tables[(flavour, length)] = rows

    options.out.mkdir(parents=True, exist_ok=True)
    for (flavour, length), rows in tables.items():
        path = table_path(flavour, length, options.out)
        write_table(path, flavour, length, rows)
        print(f"{path}: {len(rows)} rows, {path.stat().st_size / 1000:.1f} kB")
    total = sum(path.stat().st_size for path in options.out.glob("gmid_*.csv"))
    print(f"{total / 1000:.1f} kB in all, {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
