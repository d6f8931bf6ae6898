import argparse
from dataclasses import dataclass
from pathlib import Path

from carrel.analysis import corners, opoint, spice
from carrel.devices.resistor import BODY_WIDTHS
from carrel.netlist import SizingError
from designs import preamp
from designs.preamp.netlist import SECTIONS, load_sizing, section

SIZING = preamp.SIZING
CORNER = "tt_27"
PROBE_LENGTHS = (2.0, 10.0)         # um per segment, the two copies of each body that fix its line
GRID = 0.005
NFET, PFET, NATIVE = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"
LOAD_FINGER = 10.0                  # um, one finger of every load and of the core's reference
INPUT_FINGER = 5.0                  # um, one finger of the stage-1 input


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    flavour: str
    w: float
    l: float
    nf: int
    why: str

    def fields(self):
        return {"flavour": f'"{self.flavour}"', "w": _number(self.w), "l": _number(self.l), "nf": str(self.nf)}


@dataclass(frozen=True)
class Resistor:
    w: float
    ohms: float                     # target at the sizing corner
    segments: int
    why: str


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float
    why: str

    def fields(self):
        return {"w": _number(self.w), "l": _number(self.l)}


def _number(value):
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def fingers(flavour, finger, count, l, why):
    return Mos(flavour, round(finger * count, 4), l, count, why)


# DESIGN
# Each entry is a choice of the channel sizing; the currents follow from the core (one load
# finger) through the mirror ratios, and the resistors are set in ohms.
STAGE1 = {
    "input": fingers(NFET, INPUT_FINGER, 300, 0.35, "300 fingers at the load's current, 0.23 uA/um, weak inversion for noise"),
    "cascode": fingers(NFET, INPUT_FINGER, 150, 0.35, "half the input's width"),
    "load": fingers(PFET, LOAD_FINGER, 80, 2.0, "80 core fingers on vbp, about 350 uA at tt_27"),
    "follower": Mos(NATIVE, 10.0, 0.5, 1, "native follower, about 55 uA"),
    "follower_sink": fingers(NFET, 5.0, 10, 1.0, "50 uA from vbn at 1 uA/um"),
    "shift_sink": Mos(NFET, 5.0, 1.0, 1, "5 uA from vbs, PTAT"),
    "shift": Resistor(0.69, 31.1e3, 2, "about 0.16 V at the shift current; 44 kohm left the load out of room at the top of a -150 fC pulse at -40 C, and 27 kohm cost the fbcell_loop bench its A1 at sf_85 (33.9)"),
    "bypass": Capacitor(20.0, 20.0, "the largest plate (capm.6); it takes the shift sink's noise below 0.5 MHz"),
    "feedback": Resistor(1.41, 9.0e3, 4, "Rf1; 13.5 kohm gave less noise but a stage-1 swing that the drain could not hold at -40 C"),
    "miller": Capacitor(12.0, 12.0, "Cm1, input to cascode drain; it damps the loop and holds the input step of a large charge"),
}
STAGE2 = {
    "input": fingers(NFET, 5.0, 60, 0.35, "1.25 times the stage-1 density, so that the stage-1 output stands at the stage-2 input"),
    "load": fingers(PFET, LOAD_FINGER, 20, 2.0, "20 core fingers, about 87 uA"),
    "follower": Mos(NATIVE, 4.0, 0.5, 1, "dense, so that its gate stays clear of the input device at the bottom of the swing"),
    "follower_sink": fingers(NFET, 5.0, 9, 1.0, "45 uA from vbn, so that the follower conducts at the bottom of the swing"),
    "feedback": Resistor(1.41, 27.0e3, 2, "Rf2"),
    "series": Resistor(2.85, 6.0e3, 2, "Rs2, so Rf2 / Rs2 = 4.5 and the stage-1 follower drives 6 kohm"),
    "offset": fingers(NFET, 1.22, 3, 4.0, "about 7 uA from vbo, 0.2 V over Rf2"),
    "miller": Capacitor(6.0, 6.0, "Cm2, which sets the stage-2 pole and with it the rise time"),
}
STAGE3 = {
    "input": fingers(NFET, 5.0, 36, 0.35, "the stage-2 density"),
    "load": fingers(PFET, LOAD_FINGER, 12, 2.0, "12 core fingers, about 52 uA"),
    "follower": Mos(NATIVE, 30.0, 0.5, 1, "wide, so that its gate and the stage-3 drain stand low enough for the +300 mV swing at -40 C"),
    "follower_sink": fingers(NFET, 4.0, 16, 1.0, "64 uA from vbn, enough to pull 1 pF and Rf3 down on the fall"),
    "shift": Resistor(0.69, 5.0e3, 1, "about 25 mV, which keeps the input device 0.2 V at 85 C"),
    "bypass": Capacitor(5.0, 5.0, "bypass of the stage-3 shift"),
    "shift_sink": Mos(NFET, 5.0, 1.0, 1, "5 uA from vbs"),
    "feedback": Resistor(1.41, 10.0e3, 2, "Rf3"),
    "series": Resistor(1.41, 10.0e3, 2, "Rs3, gain -1; at 10 kohm the stage-3 offset is half that at 5 kohm"),
    "miller": Capacitor(8.0, 8.0, "Cm3, which keeps stage 3 flat into 1 pF"),
    "offset": fingers(NFET, 1.1, 9, 4.0, "20 uA from vbo, 0.2 V over Rs3, nine fingers against stage 2's three and a third (Rf2 / Rs3)"),
}
BIAS = {
    "core_diode": fingers(NFET, 8.0, 2, 1.0, "one core finger at gm/ID near 22"),
    "core_source": fingers(NFET, 8.0, 16, 1.0, "eight times the diode"),
    "core_resistor": Resistor(0.69, 17.0e3, 1, "sets the core current near 4.3 uA with the 74 mV that the core holds at tt_27"),
    "core_mirror": fingers(PFET, LOAD_FINGER, 1, 2.0, "one load finger"),
    "core_reference": fingers(PFET, LOAD_FINGER, 1, 2.0, "one load finger, the diode that is vbp"),
    "start_pullup": Mos(PFET, 0.42, 20.0, 1, "well under 1 uA with its gate at vss"),
    "start_sense": Mos(NFET, 4.0, 1.0, 1, "holds start near vss while the core runs"),
    "start_switch": Mos(NFET, 1.0, 1.0, 1, "draws current from vbp into the core diode while start is high"),
    "branch": fingers(PFET, LOAD_FINGER, 1, 2.0, "one core finger into each reference"),
    "follower_reference": Mos(NFET, 4.125, 1.0, 1, "1 uA/um, the follower sinks' density"),
    "shift_reference": Mos(NFET, 4.125, 1.0, 1, "1 uA/um, the shift sinks' density"),
    "cascode_branch": fingers(PFET, LOAD_FINGER, 2, 2.0, "two core fingers into the Vgs multiplier"),
    "cascode_reference": Mos(NFET, 9.2, 0.35, 1, "near the stage-1 cascode's density"),
    "cascode_upper": Resistor(0.35, 62.0e3, 2, "with cascode_lower, vbc at 1.5 times the replica's Vgs"),
    "cascode_lower": Resistor(0.35, 125.0e3, 4, "about 4 uA of divider current"),
    "offset_reference": Mos(NFET, 2.065, 4.0, 1, "2 uA/um at L = 4 um, where the offset sinks' noise is lower"),
}
CHANNEL = {
    "filter_resistor": Resistor(0.35, 500.0e3, 4, "the series resistor of every bias filter"),
    "filter_shift": Mos(NFET, 10.0, 10.0, 1, "about 0.85 pF on vbs"),
    "filter_cascode": Mos(NFET, 10.0, 10.0, 1, "about 0.85 pF on vbc"),
    "injection": Capacitor(7.0, 7.0, "about 100 fF, so that -0.4 V on tin injects -40 fC"),
}
DESIGN = {"fbcell": STAGE1, "stage2": STAGE2, "stage3": STAGE3, "bias": BIAS, "channel": CHANNEL}
LAYOUT = {"fbcell": 'rows = {columns = 2, input = 6, cascode = 3, load = 5, follower_sink = 1}'}


# RESISTOR LENGTHS

def resistance_line(widths, corner, folder):
    """Ohms per um of segment and ohms per segment (heads and the length offset) of each body, from two
    copies of every body at the corner."""
    copies = []
    for width in widths:
        model = f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")
        for length in PROBE_LENGTHS:
            copies.append((f"probe_{len(copies)}", opoint.Instance(f"x{len(copies)}", ("a", "b", "c"), model,
                                                                   {"l": f"{length:g}"})))
    deck = ("resistor lines\n" + corners.header(corner) + opoint.passive_copies(copies) + opoint.control([], copies))
    values = opoint.read(spice.run(deck, folder), corner, [], copies).resistors
    lines = {}
    for index, width in enumerate(widths):
        short, long = values[copies[2 * index][0]], values[copies[2 * index + 1][0]]
        slope = (long - short) / (PROBE_LENGTHS[1] - PROBE_LENGTHS[0])
        if not slope > 0:
            raise DesignError(f"body {width} um: resistance does not grow with length ({short:g} and {long:g} ohm)")
        lines[width] = (slope, short - slope * PROBE_LENGTHS[0])
    return lines


def segment_length(resistor, line):
    slope, offset = line
    length = (resistor.ohms / resistor.segments - offset) / slope
    if not length > 0:
        raise DesignError(f"{resistor.ohms:g} ohm in {resistor.segments} segments is under one segment's heads")
    return round(length / GRID) * GRID


# WRITING

def entries(lines):
    """Every section's entries as (section, name, fields, comment), in the file's order."""
    for name, devices in DESIGN.items():
        for key, device in devices.items():
            if isinstance(device, Resistor):
                if device.w not in lines:
                    raise DesignError(f"{name}.{key}: no resistance line for body {device.w}")
                segment = segment_length(device, lines[device.w])
                slope, offset = lines[device.w]
                ohms = device.segments * (slope * segment + offset)
                fields = {"w": _number(device.w), "l": _number(round(segment * device.segments, 4)),
                          "segments": str(device.segments)}
                comment = f"{ohms / 1e3:.2f} kohm at {CORNER}; {device.why}"
            else:
                fields = device.fields()
                comment = device.why
            yield name, key, fields, comment


def text(lines):
    parts = ["# Sizes of the preamplifier channel, written by python -m designs.preamp.sizing (make analysis).",
             f"# Resistor lengths come from copies of each body at {CORNER} in that run; every other value is",
             "# a choice of the sizing, with its reason beside it. Edit designs/preamp/sizing.py, not this file.", ""]
    current = None
    for name, key, fields, comment in entries(lines):
        if name != current:
            current = name
            if name in LAYOUT:
                parts += [f"[{name}]", LAYOUT[name], ""]
        parts.append(f"# {comment}")
        parts.append(f"[{name}.{key}]")
        parts += [f"{field} = {value}" for field, value in fields.items()]
        parts.append("")
    return "\n".join(parts)


def check(path):
    sizing = load_sizing(path)
    for name in SECTIONS:
        section(sizing, name, str(path))
    return sizing


def write(path=SIZING, folder=preamp.ROOT / "build/analysis/sizing"):
    widths = sorted({device.w for devices in DESIGN.values() for device in devices.values()
                     if isinstance(device, Resistor)})
    unknown = [width for width in widths if width not in BODY_WIDTHS]
    if unknown:
        raise DesignError(f"body width {unknown[0]} um is not one of the kit's")
    lines = resistance_line(widths, preamp.corner(CORNER), folder)
    written = text(lines)
    Path(path).write_text(written)
    try:
        check(path)
    except SizingError as error:
        raise DesignError(f"the written sizing does not check: {error}") from None
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel's sizing file from the sizing choices.")
    parser.add_argument("--out", default=str(SIZING))
    parser.add_argument("--folder", default=str(preamp.ROOT / "build/analysis/sizing"))
    arguments = parser.parse_args(argv)
    write(arguments.out, arguments.folder)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
