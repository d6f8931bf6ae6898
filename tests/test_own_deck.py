import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from carrel.tech.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "signoff/rules/poly9_capm10.drc"
BUILT = ROOT / "build/gds"
BODY = 690                      # res_xhigh_po body width, nm
PLATE = 5000


def draw(path, shapes):
    """A one-cell GDS of (layer name, box in nm) pairs."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    for name, box in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def body(left):
    """A res_xhigh_po segment with its heads, at x = left."""
    return [("poly", (left, 0, left + BODY, 5000)), ("poly_res", (left, 1000, left + BODY, 4000)),
            ("rpm", (left - 200, -200, left + BODY + 200, 5200)), ("psdm", (left - 110, -110, left + BODY + 110, 5110))]


def deck(*arguments, deck=DECK, env=None):
    return subprocess.run([sys.executable, "-m", "carrel.checks.deck", str(deck), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def verdicts(result):
    """{cell: set of failed rules, empty when it passed}."""
    found = {}
    for line in result.stdout.splitlines():
        item, _, verdict = line.partition(": ")
        if " " not in item:
            continue
        rule, cell = item.split(" ")
        found.setdefault(cell, set())
        if "marker" in verdict:
            found[cell].add(rule.rsplit("/", 1)[1])
        else:
            assert verdict.startswith("pass"), line
    return found


# SYNTHETIC CELLS
STRADDLED = ["nwell", "diff", "tap", "poly", "li", "met1", "met1_pin"]


def cases():
    expected = {}
    for space, rules in ((475, {"poly.9"}), (480, set())):
        for neighbour in ("poly", "diff", "tap"):
            left = BODY + space
            expected[f"res_{neighbour}_{space}"] = (body(0) + [(neighbour, (left, 0, left + 1000, 5000))], rules)
        expected[f"res_res_{space}"] = (body(0) + body(BODY + space), rules)
    for layer in STRADDLED:
        expected[f"capm_{layer}"] = ([("capm", (0, 0, PLATE, PLATE)), (layer, (-1000, 1000, 2000, 4000))], {"capm.10"})
    expected["capm_field"] = ([("capm", (0, 0, PLATE, PLATE))], set())
    expected["capm_inside_diff"] = ([("capm", (0, 0, PLATE, PLATE)), ("diff", (-1000, -1000, 6000, 6000))], set())
    return expected


CASES = cases()


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    files = [draw(folder / f"{name}.gds", shapes) for name, (shapes, _) in CASES.items()]
    result = deck(*files, "--workers", "4")
    assert result.returncode == 1, result.stdout + result.stderr
    return verdicts(result)


@pytest.mark.parametrize("name", CASES)
def test_synthetic_cell(synthetic, name):
    assert synthetic[name] == CASES[name][1]


# RUNS THAT CANNOT PASS
def test_a_missing_gds_fails(tmp_path):
    result = deck(tmp_path / "nothing.gds")
    assert result.returncode != 0 and "nothing.gds is missing" in result.stdout


def test_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    result = deck(garbled)
    assert result.returncode != 0 and "klayout exited with" in result.stdout


def test_no_gds_fails():
    result = deck()
    assert result.returncode != 0 and "no GDS given" in result.stderr


def test_klayout_off_path_fails(tmp_path):
    result = deck(draw(tmp_path / "capm_field.gds", CASES["capm_field"][0]), env=os.environ | {"PATH": str(tmp_path)})
    assert result.returncode != 0 and "klayout is not on PATH" in result.stderr


def test_a_report_without_a_category_fails(tmp_path):
    # capm.10 stands in the deck but never runs
    partial = tmp_path / "partial.drc"
    partial.write_text('source($input)\nreport("partial", $report)\n'
                       'polygons(66, 20).width(0.15).output("poly.9", "poly.9")\n'
                       'if $capm\n  polygons(89, 44).output("capm.10", "capm.10")\nend\n')
    result = deck(draw(tmp_path / "capm_field.gds", CASES["capm_field"][0]), deck=partial)
    assert result.returncode != 0 and "lacks the categories capm.10" in result.stdout


# BUILT CELLS
def test_every_built_cell_is_clean():
    cells = sorted(BUILT.glob("*.gds"))
    assert cells, f"{BUILT} holds no GDS; run make first"
    result = deck(*cells, "--workers", "4")
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(verdicts(result)) == {path.stem for path in cells}


# POLY.9 FAULT
def test_resistor_segments_280_nm_apart_break_poly9(tmp_path):
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    for name in ("carrel", "designs"):
        shutil.copytree(ROOT / name, tmp_path / "planted" / name)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/res_array_spacing_280.patch")],
                   cwd=tmp_path / "planted", check=True, capture_output=True)
    for source, out in ((tmp_path / "planted", tmp_path / "planted/build"), (ROOT, tmp_path / "clean")):
        subprocess.run([sys.executable, "-m", "carrel.build", "--out", str(out), "prim_res_array"], cwd=source,
                       check=True, capture_output=True)

    # the fault keeps poly.2
    layout = kdb.Layout()
    layout.read(str(tmp_path / "planted/build/gds/prim_res_array.gds"))
    bodies = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["poly_res"]))).merged()
    boxes = sorted((polygon.bbox() for polygon in bodies.each()), key=lambda box: box.left)
    assert min(after.left - before.right for before, after in zip(boxes, boxes[1:])) == 280

    planted = deck(tmp_path / "planted/build/gds/prim_res_array.gds")
    assert planted.returncode == 1 and verdicts(planted) == {"prim_res_array": {"poly.9"}}, planted.stdout
    clean = deck(tmp_path / "clean/gds/prim_res_array.gds")
    assert clean.returncode == 0 and verdicts(clean) == {"prim_res_array": set()}, clean.stdout
