import shutil
from pathlib import Path

import pytest

from carrel.analysis import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
DECK = ROOT / "benches/startup.sp"
DEFAULTS = ".param op_value=0.5 value_90us=0.503 end_value=0.503\n"
FIGURES = ("startup_error_mv", "settled_change_mv")


def run(folder, channel):
    """The deck as written, with a stand-in channel included after its title line."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    title, _, rest = DECK.read_text().partition("\n")
    deck = f"{title}\n.include {channel}\n{rest}".replace("$ROOT", str(ROOT))
    return spice.run(deck, folder, expect=FIGURES)


def stand_in(folder, op_value, value_90us, end_value):
    text = (CASES / "startup_channel.spice").read_text()
    assert text.count(DEFAULTS) == 1
    path = folder / "channel.spice"
    path.write_text(text.replace(DEFAULTS, f".param op_value={op_value} value_90us={value_90us} "
                                           f"end_value={end_value}\n"))
    return path


# KNOWN WAVEFORMS

@pytest.mark.parametrize("value_90us, end_value, error_mv, change_mv", [
    (0.503, 0.503, 3.0, 0.0),           # ends above the operating point
    (0.497, 0.497, 3.0, 0.0),           # ends below it
    (0.5102, 0.5102, 10.2, 0.0),        # just past the startup row
    (0.4902, 0.4902, 9.8, 0.0),
    (0.5, 0.5011, 1.1, 1.1),            # just past the startup_settled row, rising
    (0.5011, 0.5, 0.0, 1.1),            # and falling
    (0.5, 0.5009, 0.9, 0.9),
])
def test_figures_of_a_known_output(tmp_path, value_90us, end_value, error_mv, change_mv):
    found = run(tmp_path, stand_in(tmp_path, 0.5, value_90us, end_value))
    assert found["startup_error_mv"] == pytest.approx(error_mv, abs=1e-3)
    assert found["settled_change_mv"] == pytest.approx(change_mv, abs=1e-3)


def test_error_is_against_the_operating_point(tmp_path):
    found = run(tmp_path, stand_in(tmp_path, 0.45, 0.5, 0.5))
    assert found["startup_error_mv"] == pytest.approx(50.0, abs=1e-3)


def test_an_output_that_never_settles_fails_both_rows(tmp_path):
    found = run(tmp_path, stand_in(tmp_path, 0.5, 0.4, 0.6))
    assert found["startup_error_mv"] == pytest.approx(100.0, abs=1e-3)
    assert found["settled_change_mv"] == pytest.approx(200.0, abs=1e-3)


# GARBLED CHANNEL

@pytest.mark.parametrize("case", ["startup_misnamed.spice", "startup_no_output.spice"])
def test_a_channel_that_does_not_fit_the_deck_fails(tmp_path, case):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, CASES / case)
