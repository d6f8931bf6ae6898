import tomllib
from pathlib import Path

import jinja2

from carrel.devices import capacitor, mos, resistor
from carrel.devices.mos import DeviceError

TEMPLATES = Path(__file__).parent
FIELDS = {"mos": ("flavour", "w", "l", "nf"), "resistor": ("w", "l", "segments"), "capacitor": ("w", "l")}

# DEVICES OF EACH SECTION
# name: (kind, required)
GAIN_CELL = {
    "input": ("mos", True), "cascode": ("mos", False), "load": ("mos", True),
    "follower": ("mos", True), "follower_sink": ("mos", True),
    "shift": ("resistor", False), "bypass": ("capacitor", False), "shift_sink": ("mos", False),
    "feedback": ("resistor", True), "series": ("resistor", False), "miller": ("capacitor", False),
    "offset": ("mos", False),
}
BIAS_CELL = {
    "core_diode": ("mos", True), "core_source": ("mos", True), "core_resistor": ("resistor", True),
    "core_mirror": ("mos", True), "core_reference": ("mos", True),
    "start_pullup": ("mos", True), "start_sense": ("mos", True), "start_switch": ("mos", True),
    "branch": ("mos", True),
    "follower_reference": ("mos", True), "shift_reference": ("mos", True),
    "cascode_branch": ("mos", True), "cascode_reference": ("mos", True),
    "cascode_upper": ("resistor", True), "cascode_lower": ("resistor", True),
    "offset_reference": ("mos", True),
}
CHANNEL = {
    "filter_resistor": ("resistor", True), "filter_shift": ("mos", True), "filter_cascode": ("mos", True),
    "injection": ("capacitor", True),
}
SECTIONS = {"fbcell": GAIN_CELL, "stage2": GAIN_CELL, "stage3": GAIN_CELL, "bias": BIAS_CELL, "channel": CHANNEL}
LAYOUT_KEYS = {"fbcell": ("rows",)}
SHIFT_NETWORK = ("shift", "bypass", "shift_sink")


class SizingError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["number"] = number
    return environment


def _value(key, entry, field, whole=False):
    if field not in entry:
        raise SizingError(f"{key}: no {field!r}")
    value = entry[field]
    if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
        raise SizingError(f"{key}.{field}: {value!r} is not a {'whole number' if whole else 'number'}")
    if not value > 0:
        raise SizingError(f"{key}.{field}: {value!r} is not positive")
    return value


def device(key, kind, entry):
    """One sizing entry as a checked device; key names it in every error."""
    if not isinstance(entry, dict):
        raise SizingError(f"{key}: expected a table of {', '.join(FIELDS[kind])}, not {entry!r}")
    unknown = sorted(set(entry) - set(FIELDS[kind]))
    if unknown:
        raise SizingError(f"{key}: unknown key {unknown[0]!r}; a {kind} entry takes {', '.join(FIELDS[kind])}")
    try:
        if kind == "mos":
            if not isinstance(entry.get("flavour"), str):
                raise SizingError(f"{key}: no flavour name")
            return mos.check(entry["flavour"], float(_value(key, entry, "w")), float(_value(key, entry, "l")),
                             _value(key, entry, "nf", whole=True))
        if kind == "resistor":
            return resistor.check(float(_value(key, entry, "w")), float(_value(key, entry, "l")),
                                  _value(key, entry, "segments", whole=True))
        return capacitor.check(float(_value(key, entry, "w")), float(_value(key, entry, "l")))
    except DeviceError as error:
        raise SizingError(f"{key}: {error}") from None


def section(sizing, name, path="sizing"):
    """Every device of one section, checked against the section's list."""
    if name not in SECTIONS:
        raise SizingError(f"{path}: no section kind {name!r}")
    if name not in sizing:
        raise SizingError(f"{path}: no [{name}] section")
    entries = sizing[name]
    allowed = SECTIONS[name]
    for key in entries:
        if key not in allowed and key not in LAYOUT_KEYS.get(name, ()):
            raise SizingError(f"{path}: {name}.{key} is not a device of this section; it takes "
                              + ", ".join(allowed))
    missing = [key for key, (_, required) in allowed.items() if required and key not in entries]
    if missing:
        raise SizingError(f"{path}: {name}.{missing[0]} is missing")
    if allowed is GAIN_CELL:
        given = [key for key in SHIFT_NETWORK if key in entries]
        if given and len(given) != len(SHIFT_NETWORK):
            absent = next(key for key in SHIFT_NETWORK if key not in entries)
            raise SizingError(f"{path}: {name}.{absent} is missing; the shift network takes "
                              + ", ".join(SHIFT_NETWORK))
    return {key: device(f"{name}.{key}", allowed[key][0], value)
            for key, value in entries.items() if key in allowed}


def load_sizing(path):
    try:
        with open(path, "rb") as handle:
            sizing = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    unknown = sorted(set(sizing) - set(SECTIONS))
    if unknown:
        raise SizingError(f"{path}: unknown section [{unknown[0]}]; the file takes " + ", ".join(SECTIONS))
    return sizing


def cell_devices(sizing, cell, path="sizing"):
    return section(sizing, cell, path)


def cell_pins(devices):
    """Ports of a gain cell in order; a bias pin is there only when its device is."""
    pins = ["in", "out", "vdd", "vss", "vbp", "vbn"]
    if "cascode" in devices:
        pins.append("vbc")
    if "shift" in devices:
        pins.append("vbs")
    if "offset" in devices:
        pins.append("vbo")
    return pins


def render(template, name, devices, sizing_path, **context):
    return _environment().get_template(template).render(name=name, sizing=sizing_path, **devices, **context)


def render_cell(name, devices, sizing_path):
    return render("fbcell.spice.j2", name, devices, sizing_path, pins=cell_pins(devices),
                  has=set(devices))


STAGES = (("fbcell", "fbcell"), ("stage2", "fbcell_stage2"), ("stage3", "fbcell_stage3"))
BIAS = "preamp_bias"
CHANNEL_NAME = "preamp_channel"
CHANNEL_PINS = ("in", "tin", "out", "vdd", "vdd_out", "vss")


def stage_nets(index, pins):
    """Channel nets on the ports of stage index (0 to 2)."""
    nets = {"in": ("in", "stage1", "stage2")[index], "out": ("stage1", "stage2", "out")[index],
            "vdd": "vdd_out" if index == 2 else "vdd", "vss": "vss",
            "vbp": "vbp", "vbn": "vbn", "vbc": "vbc", "vbs": "vbs", "vbo": "vbo"}
    return [nets[pin] for pin in pins]


def channel_netlists(sizing, sizing_path):
    """Every subcircuit of the channel as its own netlist, and the channel with all of them."""
    texts, stages = {}, []
    for index, (key, name) in enumerate(STAGES):
        devices = section(sizing, key, sizing_path)
        texts[name] = render_cell(name, devices, sizing_path)
        stages.append({"name": name, "nets": stage_nets(index, cell_pins(devices))})
    texts[BIAS] = render("preamp_bias.spice.j2", BIAS, section(sizing, "bias", sizing_path), sizing_path)
    cells = "\n".join(texts[name] for name in [name for _, name in STAGES] + [BIAS])
    texts[CHANNEL_NAME] = render("preamp_channel.spice.j2", CHANNEL_NAME, section(sizing, "channel", sizing_path),
                                 sizing_path, cells=cells, stages=stages, bias=BIAS)
    return texts
