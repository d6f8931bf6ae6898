import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def figures(log):
    """name = number lines that a deck echoes; a line that names no number fails."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def resistor_noise(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("resistor_noise")
    deck = (ROOT / "tests/cases/resistor_noise.sp").read_text()
    deck = deck.replace("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = figures(run.stdout)
    for name in ("kit_ohm", "ideal_ohm", "kit_density", "ideal_density"):
        assert name in found, f"ngspice printed no {name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    return found


def thermal(ohm):
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohm)


def test_ideal_resistor_noise_is_four_kt_r(resistor_noise):
    assert resistor_noise["ideal_ohm"] == pytest.approx(4500, rel=1e-3)
    assert resistor_noise["ideal_density"] == pytest.approx(thermal(4500), rel=0.02)


@pytest.mark.xfail(strict=True, reason="miss:xhigh_po_body_noise")
def test_xhigh_po_noise_is_four_kt_r(resistor_noise):
    assert resistor_noise["kit_ohm"] == pytest.approx(4500, rel=0.05)
    assert resistor_noise["kit_density"] == pytest.approx(thermal(resistor_noise["kit_ohm"]), rel=0.1)


def test_figures_reader_takes_only_named_numbers():
    assert figures("a1 = 57.5\nnoise stuff\nb = 1e-9\n") == {"a1": 57.5, "b": 1e-9}
    with pytest.raises(ValueError):
        figures("a1 = high\n")


def test_every_listed_miss_is_pending():
    pending = (ROOT / "signoff/pending").read_text()
    rows = {line.split()[0] for line in pending.splitlines() if line.strip() and not line.startswith("#")}
    for path in (ROOT / "tests").glob("test_*.py"):
        for name in re.findall(r'reason="(miss:[\w.]+)"', path.read_text()):
            assert name in rows, f"{path.name} lists {name}, which signoff/pending does not hold"
