import pytest

from carrel.build import build


def test_library_cells_alone(tmp_path):
    names = build(tmp_path)
    assert names and not any(name.startswith("fbcell") for name in names)
    for name in names:
        assert (tmp_path / "netlist" / f"{name}.spice").is_file()


def test_a_design_adds_its_cells(tmp_path):
    names = build(tmp_path, only=["fbcell", "preamp_channel"], designs=["designs.preamp.build"])
    assert {"fbcell", "preamp_channel", "dev_nfet_lvt"} <= set(names)
    assert (tmp_path / "gds/fbcell.gds").is_file()
    assert (tmp_path / "netlist/preamp_channel.spice").is_file()
    assert not (tmp_path / "netlist/dev_nfet_lvt.spice").exists()


def test_an_unknown_design_fails(tmp_path):
    with pytest.raises(ModuleNotFoundError):
        build(tmp_path, designs=["designs.nokit"])
