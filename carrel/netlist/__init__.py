import tomllib
from pathlib import Path

import jinja2

from carrel.devices import capacitor, mos, resistor

TEMPLATES = Path(__file__).parent


def number(value):
    return f"{value:.6g}"


def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["number"] = number
    return environment


def device(entry):
    """A sizing entry as a checked device."""
    if "flavour" in entry:
        return mos.check(entry["flavour"], float(entry["w"]), float(entry["l"]), int(entry["nf"]))
    if "segments" in entry:
        return resistor.check(float(entry["w"]), float(entry["l"]), int(entry["segments"]))
    return capacitor.check(float(entry["w"]), float(entry["l"]))


def load_sizing(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cell_devices(sizing, cell):
    return {key: device(value) for key, value in sizing[cell].items() if isinstance(value, dict) and key != "rows"}


def render(template, name, devices, sizing_path):
    return _environment().get_template(template).render(name=name, sizing=sizing_path, **devices)
