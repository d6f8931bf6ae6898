import tomllib
from pathlib import Path

import jinja2

from carrel.devices import capacitor, mos, resistor
from carrel.devices.mos import DeviceError

MACROS = Path(__file__).parent
FIELDS = {"mos": ("flavour", "w", "l", "nf"), "resistor": ("w", "l", "segments"), "capacitor": ("w", "l")}
# How a primitive draws the device, never what it simulates: dummy units at each row end, rows
LAYOUT_FIELDS = {"mos": {"dummies": 0, "rows": 1}}      # field -> least value


class SizingError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def _environment(templates):
    # A design's own templates come first; the shared device macros (devices.j2) sit beside this file.
    loader = jinja2.FileSystemLoader([str(templates), str(MACROS)])
    environment = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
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
    takes = FIELDS[kind] + tuple(LAYOUT_FIELDS.get(kind, ()))
    unknown = sorted(set(entry) - set(takes))
    if unknown:
        raise SizingError(f"{key}: unknown key {unknown[0]!r}; a {kind} entry takes {', '.join(takes)}")
    layout_fields(key, kind, entry)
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


def layout_fields(key, kind, entry):
    """The drawing fields that one sizing entry gives, checked."""
    given = {}
    for field, least in LAYOUT_FIELDS.get(kind, {}).items():
        if field in entry:
            value = entry[field]
            if isinstance(value, bool) or not isinstance(value, int) or value < least:
                raise SizingError(f"{key}.{field}: {value!r} is not a whole number of {least} or more")
            given[field] = value
    return given


def section(sizing, name, allowed, path="sizing", layout_keys=(), together=None):
    """Every device of one section, checked against its list. allowed maps a device name to
    (kind, required); layout_keys are other keys that the section may hold; together maps a
    label to devices that are given all or none."""
    if name not in sizing:
        raise SizingError(f"{path}: no [{name}] section")
    entries = sizing[name]
    for key in entries:
        if key not in allowed and key not in layout_keys:
            raise SizingError(f"{path}: {name}.{key} is not a device of this section; it takes "
                              + ", ".join(allowed))
    missing = [key for key, (_, required) in allowed.items() if required and key not in entries]
    if missing:
        raise SizingError(f"{path}: {name}.{missing[0]} is missing")
    for label, group in (together or {}).items():
        given = [key for key in group if key in entries]
        if given and len(given) != len(group):
            absent = next(key for key in group if key not in entries)
            raise SizingError(f"{path}: {name}.{absent} is missing; the {label} takes " + ", ".join(group))
    return {key: device(f"{name}.{key}", allowed[key][0], value)
            for key, value in entries.items() if key in allowed}


def load_sizing(path, sections):
    """A design's sizing file; sections names every section that it may hold."""
    try:
        with open(path, "rb") as handle:
            sizing = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    unknown = sorted(set(sizing) - set(sections))
    if unknown:
        raise SizingError(f"{path}: unknown section [{unknown[0]}]; the file takes " + ", ".join(sections))
    return sizing


def render(templates, template, name, devices, sizing_path, **context):
    return _environment(templates).get_template(template).render(name=name, sizing=sizing_path, **devices, **context)
