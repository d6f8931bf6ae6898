import pytest

from designs.preamp import sizing
from designs.preamp.sizing import Capacitor, DesignError, Resistor, segment_length


def test_committed_sizing_is_what_the_script_writes(tmp_path):
    written = sizing.write(tmp_path / "sizing.toml", tmp_path / "runs")
    assert written == sizing.SIZING.read_text()


def test_segment_length_from_the_line():
    # 1000 ohm per um and 100 ohm of heads per segment: 2 x (1000 x 4.5 + 100) = 9200 ohm
    assert segment_length(Resistor(1.41, 9200.0, 2, ""), (1000.0, 100.0)) == pytest.approx(4.5)


def test_segment_length_lies_on_the_grid():
    length = segment_length(Resistor(1.41, 9201.3, 2, ""), (1000.0, 100.0))
    assert round(length / sizing.GRID, 9) == round(length / sizing.GRID)


def test_resistor_under_its_heads_stops():
    with pytest.raises(DesignError, match="under one segment's heads"):
        segment_length(Resistor(1.41, 150.0, 2, ""), (1000.0, 100.0))


def test_resistor_of_a_body_without_a_line_stops(monkeypatch):
    monkeypatch.setitem(sizing.DESIGN, "channel", {"injection": Capacitor(7.0, 7.0, ""),
                                                   "filter_resistor": Resistor(0.69, 5e5, 4, "")})
    with pytest.raises(DesignError, match="no resistance line for body 0.69"):
        list(sizing.entries({0.35: (7000.0, -200.0)}))


def test_body_width_not_in_the_kit_stops(monkeypatch, tmp_path):
    monkeypatch.setitem(sizing.DESIGN, "channel", {"filter_resistor": Resistor(1.0, 5e5, 4, "")})
    with pytest.raises(DesignError, match="body width 1.0 um is not one of the kit's"):
        sizing.write(tmp_path / "sizing.toml", tmp_path / "runs")
