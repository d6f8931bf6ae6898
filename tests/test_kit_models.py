import math
import os
import re
import shutil
from pathlib import Path

import pytest

from carrel.analysis import spice

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


@pytest.fixture(scope="module")
def resistor_noise(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "tests/cases/resistor_noise.sp").read_text()
    deck = deck.replace("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return spice.run(deck, tmp_path_factory.mktemp("resistor_noise"),
                     expect=("kit_ohm", "ideal_ohm", "kit_density", "ideal_density"))


def thermal(ohm):
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohm)


def test_ideal_resistor_noise_is_four_kt_r(resistor_noise):
    assert resistor_noise["ideal_ohm"] == pytest.approx(4500, rel=1e-3)
    assert resistor_noise["ideal_density"] == pytest.approx(thermal(4500), rel=0.02)


@pytest.mark.xfail(strict=True, reason="miss:xhigh_po_body_noise")
def test_xhigh_po_noise_is_four_kt_r(resistor_noise):
    assert resistor_noise["kit_ohm"] == pytest.approx(4500, rel=0.05)
    assert resistor_noise["kit_density"] == pytest.approx(thermal(resistor_noise["kit_ohm"]), rel=0.1)


def test_every_listed_miss_is_pending():
    pending = (ROOT / "signoff/pending").read_text()
    rows = {line.split()[0] for line in pending.splitlines() if line.strip() and not line.startswith("#")}
    for path in (ROOT / "tests").glob("test_*.py"):
        for name in re.findall(r'reason="(miss:[\w.]+)"', path.read_text()):
            assert name in rows, f"{path.name} lists {name}, which signoff/pending does not hold"
