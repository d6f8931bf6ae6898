import math
from pathlib import Path

import numpy as np
import pytest

from carrel.analysis import gmid
from carrel.analysis.corners import grid_corners
from carrel.analysis.spice import SpiceError, figures, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FREQUENCY = 1e6


def near(value, rel):
    """pytest.approx without its 1e-12 absolute floor, which would pass any capacitance."""
    return pytest.approx(value, rel=rel, abs=0)


# DIRECT CHECK OF THE COMMITTED TABLES

@pytest.mark.parametrize("flavour, length, corner, vds, gm_id", [
    ("nfet_01v8_lvt", 0.35, "tt_27", 0.3, 20),
    ("pfet_01v8_lvt", 1.0, "ss_85", 0.6, 10),
    ("nfet_03v3_nvt", 0.5, "ff_m40", 0.3, 15),
])
def test_table_entry_matches_direct_operating_point(tmp_path, flavour, length, corner, vds, gm_id):
    id_w, measured = gmid.check(flavour, length, corner, vds, gm_id, tmp_path)
    assert id_w == near(gmid.load(flavour, length).at(corner, vds, gm_id).id_w, rel=gmid.TOLERANCE)
    assert measured == near(gm_id, rel=gmid.TOLERANCE)


def doctored(tmp_path, flavour, length, change):
    """A copy of a committed table with one column changed in every row."""
    source = gmid.table_path(flavour, length)
    lines = source.read_text().splitlines()
    position = lines.index(",".join(gmid.COLUMNS))
    rows = [dict(zip(gmid.COLUMNS, line.split(","))) for line in lines[position + 1:]]
    for row in rows:
        change(row)
    lines[position + 1:] = [",".join(row[name] for name in gmid.COLUMNS) for row in rows]
    folder = tmp_path / "tables"
    folder.mkdir()
    gmid.table_path(flavour, length, folder).write_text("\n".join(lines) + "\n")
    return folder


def test_check_catches_doubled_current_density(tmp_path):
    tables = doctored(tmp_path, "nfet_01v8_lvt", 0.35, lambda row: row.update(id_w=f"{2 * float(row['id_w']):.4g}"))
    with pytest.raises(gmid.CheckError, match="id_w"):
        gmid.check("nfet_01v8_lvt", 0.35, "tt_27", 0.3, 20, tmp_path / "run", tables)


def test_check_catches_swapped_gate_sign(tmp_path):
    tables = doctored(tmp_path, "pfet_01v8_lvt", 1.0, lambda row: row.update(vgs=f"{-float(row['vgs']):.4g}"))
    with pytest.raises(gmid.CheckError):
        gmid.check("pfet_01v8_lvt", 1.0, "tt_27", 0.3, 15, tmp_path / "run", tables)


@pytest.mark.parametrize("name", ["id_w", "gm_id"])
@pytest.mark.parametrize("side", [1, -1])
def test_check_tolerance_trips_just_past_it(name, side):
    table = {"id_w": 1.35e-6, "gm_id": 20.0}
    inside = dict(table, **{name: table[name] * (1 + side * 0.0199)})
    outside = dict(table, **{name: table[name] * (1 + side * 0.0201)})
    gmid.agree(table, inside)
    with pytest.raises(gmid.CheckError, match=name):
        gmid.agree(table, outside)


def test_check_refuses_a_nan_measurement():
    with pytest.raises(gmid.CheckError, match="gm_id"):
        gmid.agree({"id_w": 1e-6, "gm_id": 20.0}, {"id_w": 1e-6, "gm_id": math.nan})


# CAPACITANCE SUMS AGAINST AC

def ac_capacitances(flavour, length, corner, vds, vgs, folder):
    """Gate current under a gate and a drain drive, drain current under a body drive,
    each at 1 MHz where the device is a capacitor."""
    deck = gmid.bench(flavour, length, corner, vds) + "\n".join([
        ".control",
        f"alter VG dc = {vgs}",
        "alter VG ac = 1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let y = -imag(i(VG)) / (2 * pi * {FREQUENCY:g})",
        'echo "cgg = $&y"',
        "alter VG ac = 0",
        "alter VD ac = 1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let y = imag(i(VG)) / (2 * pi * {FREQUENCY:g})",
        'echo "cgd = $&y"',
        "alter VD ac = 0",
        "alter VB ac = 1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let y = imag(i(VD)) / (2 * pi * {FREQUENCY:g})",
        'echo "cdb = $&y"',
        ".endc", ".end", ""])
    return run(deck, folder, expect=("cgg", "cgd", "cdb"))


@pytest.mark.parametrize("flavour, length, vgs, vds", [
    ("nfet_01v8_lvt", 0.35, 0.55, 0.3),
    ("pfet_01v8_lvt", 1.0, -0.55, 0.6),
    ("nfet_03v3_nvt", 0.5, -0.2, 0.3),
])
def test_capacitance_sums_match_ac(tmp_path, flavour, length, vgs, vds):
    corner = gmid.corner_named("tt_27")
    drive = gmid.polarity(flavour) * vgs
    deck = gmid.sweep_deck(flavour, length, corner, start=drive, stop=drive + gmid.STEP)
    raw = gmid.sweep_arrays(run(deck, tmp_path / "sweep", gmid.sweep_names(2)), 2)[vds]
    cgg, cgd, cdb = (float(total[0]) for total in gmid.totals(raw))
    ac = ac_capacitances(flavour, length, corner, vds, vgs, tmp_path / "ac")
    assert cgg == near(ac["cgg"], rel=0.02)
    assert cgd == near(ac["cgd"], rel=0.02)
    assert cdb == near(ac["cdb"], rel=0.02)
    assert raw["cgd"][0] < 0 < cgd


def test_capacitance_sums_keep_the_bsim_signs():
    raw = {"cgg": 7.3e-15, "cgso": 1.3e-15, "cgdo": 1.2e-15, "cgbo": 3e-21, "cgd": -3.6e-17,
           "capbd": 6.9e-16, "cdb": -4.8e-16}
    cgg, cgd, cdb = gmid.totals(raw)
    assert cgg == near(9.8e-15 + 3e-21, rel=1e-6)
    assert cgd == near(1.236e-15, rel=1e-6)
    assert cdb == near(1.17e-15, rel=1e-6)


# SWEEP PARSING AND RESAMPLING

def test_sweep_log_without_a_result_line_fails():
    names = gmid.sweep_names(2)
    log = "\n".join(f"{name} = {2 if name.endswith('_points') else 1e-6}" for name in names)
    assert figures(log, names)
    with pytest.raises(SpiceError, match="no result line"):
        figures(log.replace(f"{names[-1]} = 1e-06", ""), names)


def test_sweep_with_the_wrong_point_count_fails():
    found = {name: 2.0 if name.endswith("_points") else 1e-6 for name in gmid.sweep_names(2)}
    found["d600_points"] = 3.0
    with pytest.raises(gmid.SweepError, match="0.6 V"):
        gmid.sweep_arrays(found, 2)


@pytest.mark.parametrize("values, first", [
    ([5, 30, 29, 20, 10, 2], 1),
    ([30, 5, 29, 20, 10, 2], 2),
    ([28, 29, 28.5, 25, 10, 2], 1),
    ([28, 28.5, 29, 25, 10, 2], 2),
    ([29, 20, 10, 2, math.nan], 0),
])
def test_branch_runs_from_strong_inversion_to_the_first_fall(values, first):
    chosen = gmid.branch(values)
    last = max(index for index, value in enumerate(values) if math.isfinite(value))
    assert list(chosen) == list(range(first, last + 1))


def test_branch_without_a_positive_gm_id_fails():
    with pytest.raises(gmid.SweepError):
        gmid.branch([math.nan, -1.0, 0.0])


def model_sweep(temperature_volts=0.0258, slope=1.3):
    """A smooth weak-to-strong inversion law, I = Is ln(1 + exp(Vov / 2nUT))^2."""
    vgs = np.arange(-0.4, 1.8 + 1e-9, gmid.STEP)
    width = 2 * slope * temperature_volts
    soft = np.log1p(np.exp((vgs - 0.45) / width))
    current = 1e-5 * soft**2
    derivative = 1e-5 * 2 * soft * (1 / (1 + np.exp(-(vgs - 0.45) / width))) / width
    ones = np.ones_like(vgs)
    raw = {"current": current, "slope": derivative, "gm": derivative, "gds": derivative / 40,
           "gmbs": 0.2 * derivative, "cgg": 1e-14 * ones, "cgso": 1e-15 * ones, "cgdo": 1e-15 * ones,
           "cgbo": 0 * ones, "cgd": -1e-16 * ones, "capbd": 5e-16 * ones, "cdb": -1e-16 * ones}
    return vgs, raw


def test_resample_lands_on_the_grid():
    vgs, raw = model_sweep()
    rows = gmid.resample(vgs, raw)
    top = 1 / (1.3 * 0.0258)
    assert [row["gm_id"] for row in rows] == [value for value in gmid.GRID if value <= top - gmid.MARGIN]
    for row in rows:
        index = np.searchsorted(vgs, row["vgs"])
        exact = np.interp(row["vgs"], vgs, np.log(raw["current"]))
        assert math.log(row["id_w"] * gmid.FINGER) == pytest.approx(exact, abs=1e-3)
        assert raw["slope"][index] / raw["current"][index] == near(row["gm_id"], rel=0.01)
        assert row["gm_gds"] == near(40, rel=1e-6)
        assert row["gmbs_gm"] == near(0.2, rel=1e-6)
        assert row["cgg_w"] == near(1.2e-14 / gmid.FINGER, rel=1e-6)
        assert row["cgd_w"] == near(1.1e-15 / gmid.FINGER, rel=1e-6)


def test_resample_fails_short_of_the_covered_span():
    vgs, raw = model_sweep(temperature_volts=0.04)
    with pytest.raises(gmid.SweepError, match="short of"):
        gmid.resample(vgs, raw)


# TABLE FILES AND LOOKUP

def small():
    return gmid.Table(CASES / "gmid_small.csv")


@pytest.mark.parametrize("case, message", [
    ("gmid_nan.csv", "cgg_w is nan"),
    ("gmid_empty.csv", "empty"),
    ("gmid_header_only.csv", "no rows"),
    ("gmid_short_row.csv", "9 fields"),
    ("gmid_text.csv", "not a number"),
    ("gmid_columns.csv", "column line"),
    ("gmid_one_drain.csv", "ss_85 has no rows at |Vds| 0.6 V"),
    ("gmid_reordered.csv", "reorders"),
    ("gmid_negative.csv", "not positive"),
    ("gmid_missing.csv", "no such table"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(gmid.TableError, match=message.replace("|", r"\|")):
        gmid.Table(CASES / case)


def test_zero_byte_table_fails(tmp_path):
    path = tmp_path / "gmid_zero.csv"
    path.write_text("")
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.Table(path)


def test_lookup_without_the_corner_fails():
    with pytest.raises(gmid.TableError, match="no corner 'ff_85'"):
        small().at("ff_85", 0.3, 5)


@pytest.mark.parametrize("vds, gm_id", [(0.3, 3.99), (0.3, 8.01), (0.6, 7.5), (0.45, 7.5), (0.3, math.nan)])
def test_lookup_outside_the_gm_id_span_fails(vds, gm_id):
    with pytest.raises(gmid.TableError):
        small().at("tt_27", vds, gm_id)


@pytest.mark.parametrize("vds", [0.29, 0.61, -0.3])
def test_lookup_outside_the_drain_voltages_fails(vds):
    with pytest.raises(gmid.TableError, match="outside"):
        small().at("tt_27", vds, 5)


def test_lookup_on_a_row_returns_the_row():
    point = small().at("tt_27", 0.3, 6)
    assert (point.gm_gds, point.cgg_w, point.cgd_w, point.vgs) == (9, 2.45e-15, 3.6e-16, 0.82)
    assert point.id_w == near(2.3e-05, rel=1e-12)
    assert small().at("tt_27", 0.6, 6).gm_gds == 19


@pytest.mark.parametrize("gm_id", [4.5, 5.5, 6.5])
def test_lookup_between_drain_voltages_lies_between_them(gm_id):
    table = small()
    low, middle, high = (table.at("tt_27", vds, gm_id) for vds in (0.3, 0.45, 0.6))
    rising = falling = 0
    for name in ("id_w", "gm_gds", "cgg_w", "cgd_w", "cdb_w", "gmbs_gm", "vgs"):
        below, value, above = (getattr(point, name) for point in (low, middle, high))
        assert min(below, above) < value < max(below, above), name
        rising += above > below
        falling += above < below
    assert rising and falling
    third = table.at("tt_27", 0.4, gm_id)
    assert third.gm_gds == near(low.gm_gds + (high.gm_gds - low.gm_gds) / 3, rel=1e-9)
    assert third.vgs == near(low.vgs + (high.vgs - low.vgs) / 3, rel=1e-9)


@pytest.mark.parametrize("values", [[1.0, 2.0, 4.0, 8.0], [8.0, 4.0, 2.0, 1.0], [1.0, 3.0, 3.5, 2.0]])
def test_hermite_stays_between_neighbouring_rows(values):
    axis = [4.0, 5.0, 6.0, 7.0]
    for index in range(3):
        for fraction in (0.25, 0.5, 0.75):
            value = gmid.hermite(axis[index] + fraction, axis, values)
            assert min(values[index:index + 2]) <= value <= max(values[index:index + 2])
    assert gmid.hermite(6.0, axis, values) == values[2]


def test_size_scales_the_table_by_the_current():
    size = small().size("tt_27", 0.3, 6, 23e-6)
    assert size.width == near(1.0, rel=1e-6)
    assert size.gm == near(138e-6, rel=1e-6)
    assert size.gds == near(138e-6 / 9, rel=1e-6)
    assert size.cgg == near(2.45e-15, rel=1e-6)
    assert size.cgd == near(3.6e-16, rel=1e-6)
    with pytest.raises(gmid.TableError, match="positive"):
        small().size("tt_27", 0.3, 6, 0.0)


def test_written_table_reads_back(tmp_path):
    rows = [{"corner": "tt_27", "vds": vds, "gm_id": float(gm_id), "id_w": 1.23456e-6 / gm_id, "gm_gds": 40.0,
             "cgg_w": 2.1e-15, "cgd_w": 2.7e-16, "cdb_w": 2.4e-16, "gmbs_gm": 0.18, "vgs": 0.55 - 0.01 * gm_id}
            for vds in gmid.DRAINS for gm_id in (10, 11)]
    path = tmp_path / "gmid_case.csv"
    gmid.write_table(path, "nfet_01v8_lvt", 0.35, rows)
    point = gmid.Table(path).at("tt_27", 0.3, 10)
    assert point.id_w == near(1.235e-7, rel=1e-12)
    assert point.vgs == near(0.45, rel=1e-12)


# COMMITTED TABLES

def test_committed_tables_are_whole():
    names = sorted(corner.name for corner in grid_corners())
    paths = [gmid.table_path(flavour, length) for flavour, lengths in gmid.DEVICES.items() for length in lengths]
    assert sorted(gmid.TABLES.glob("gmid_*.csv")) == sorted(paths)
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert first.startswith(f"# generated by {gmid.COMMAND}") and "W = 5 um, nf = 1" in first
        table = gmid.Table(path)
        assert table.corners == names
        for name in names:
            for vds in gmid.DRAINS:
                low, high = table.span(name, vds)
                assert low <= gmid.COVER[0] and high >= gmid.COVER[1], (path.name, name, vds)
    assert sum(path.stat().st_size for path in paths) < 600e3


def test_regeneration_takes_at_most_four_workers():
    with pytest.raises(SystemExit):
        gmid.main(["--workers", "5"])
