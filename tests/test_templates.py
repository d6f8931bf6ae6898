import sys
import types

import klayout.db as kdb
import pytest
from laygo2.object.database import Design, Library as Laygo2Library

from carrel.devices.row import RowPlan
from carrel.templates import Library, TemplateError
from carrel.tech import KitError
from carrel.tech.grids import row_grids

PLANS = [RowPlan("nfet_01v8_lvt", 2000, 350, 1), RowPlan("pfet_01v8_lvt", 4000, 1000, 2),
         RowPlan("nfet_03v3_nvt", 2000, 500, 1)]


@pytest.mark.parametrize("plan", PLANS, ids=lambda plan: plan.flavour)
def test_unit_pins_lie_on_the_met1_met2_grid(plan):
    templates = Library().mos(plan)
    grid = row_grids(plan.length, plan.height).met1_met2
    for kind in ("unit", "dummy"):
        for name, pin in templates[kind].pins().items():
            (x0, y0), (x1, y1) = pin.xy.tolist()
            if name == "B":
                assert y0 <= 0 <= y1 and (x0, x1) == (0, plan.width)
                continue
            centre = (x0 + x1) // 2
            assert centre % grid.vgrid.range[1] == 0, f"{kind} pin {name} at x = {centre} nm is off the grid"
            heights = plan.gate_track_heights if name == "G" else plan.sd_tracks
            for height in heights:
                assert y0 + 130 <= height <= y1 - 130, f"{kind} pin {name} misses the track at {height} nm"


def test_row_plan_refuses_what_the_grids_cannot_hold():
    with pytest.raises(ValueError, match="multiple of 10"):
        RowPlan("nfet_01v8_lvt", 2000, 355)
    with pytest.raises(ValueError, match="gate tracks"):
        RowPlan("nfet_01v8_lvt", 2000, 350, 0)
    with pytest.raises(ValueError, match="under the 0.35 um minimum"):
        RowPlan("nfet_01v8_lvt", 2000, 300)


def test_the_template_library_refuses_another_kit():
    with pytest.raises(KitError, match="nokit"):
        Library(kit="nokit")


def _mirrored_design(library, plan):
    unit = library.mos(plan)["unit"]
    grids = row_grids(plan.length, plan.height)
    design = Design(name="mirrored", libname="carrel")
    design.place(unit.generate(name="I0", transform="MY"), grids.placement, [2, 0])
    return design


def test_export_keeps_the_instance_transform():
    plan = PLANS[0]
    library = Library()
    canvas = library.export(_mirrored_design(library, plan))
    instances = list(canvas.cell.each_inst())
    assert len(instances) == 1
    trans = instances[0].trans
    point = trans.trans(kdb.Point(100, 300))
    assert (point.x, point.y) == (2 * plan.column - 100, 300)
    assert canvas.bbox().left >= 0 - 200 and canvas.bbox().right <= 2 * plan.column + 200


def test_laygo2_gds_export_drops_the_transform(monkeypatch):
    """laygo2.interface.gds hands gdspy an instance's position alone, so a mirrored unit would
    be written unmirrored; this is why carrel exports through klayout.db."""
    import laygo2.interface.gds as laygo2_gds

    calls = []
    fake = types.ModuleType("gdspy")
    fake.CellReference = lambda *arguments, **options: calls.append((arguments, options))
    monkeypatch.setitem(sys.modules, "gdspy", fake)
    plan = PLANS[0]
    design = _mirrored_design(Library(), plan)
    for name, item in design.items():
        laygo2_gds._translate_obj(name, item, layermap={})
    assert len(calls) == 1
    arguments, options = calls[0]
    assert arguments[0] == design.elements["I0"].cellname
    assert "x_reflection" not in options and "rotation" not in options and len(arguments) == 2


def test_export_refuses_what_it_cannot_draw():
    library = Library()
    with pytest.raises(TemplateError, match="laygo2 Design"):
        library.export(Laygo2Library(name="other"))
    design = _mirrored_design(library, PLANS[0])
    design.elements["I0"].cellname = "nokit_cell"
    with pytest.raises(TemplateError, match="no drawing for cell nokit_cell"):
        library.export(design, kdb.Layout())
