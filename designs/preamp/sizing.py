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
LOAD_FINGER = 5.0                   # um, one finger of every device on vbp, a width the kit's models are binned at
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
    dummies: int | None = None      # dummy units at each end of its array, where not the primitive's one

    def fields(self):
        fields = {"flavour": f'"{self.flavour}"', "w": _number(self.w), "l": _number(self.l), "nf": str(self.nf)}
        if self.dummies is not None:
            fields["dummies"] = str(self.dummies)
        return fields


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


def fingers(flavour, finger, count, l, why, dummies=None):
    return Mos(flavour, round(finger * count, 4), l, count, why, dummies)


# Every MOS is drawn by carrel.primitives.array in units of two fingers that share a drain, so
# nf is even and W / nf lies on the 5 nm grid and holds a source and a drain track (0.975 um
# for the 1.8 V flavours, 1.1 um for the native one). A device whose matching does not matter
# is drawn with no dummy units.
NO_MATCH = "no dummy units, since its matching does not matter"


# DESIGN
# Each entry is a choice of the channel sizing; the currents follow from the core (one load
# finger) through the mirror ratios, and the resistors are set in ohms.
STAGE1 = {
    "input": fingers(NFET, INPUT_FINGER, 300, 0.35, "300 fingers at the load's current, 0.23 uA/um, weak inversion for noise"),
    "cascode": fingers(NFET, INPUT_FINGER, 150, 0.35, "half the input's width"),
    "load": fingers(PFET, LOAD_FINGER, 160, 2.0, "160 fingers on vbp, 80 times the core's current, about 350 uA at tt_27; 5 um fingers like the vbp diode's, since with 10 um fingers, in another bin of the kit's model, the channel drew 16% less at sf_m40"),
    "follower": fingers(NATIVE, 5.0, 2, 0.5, "native follower, about 55 uA; two fingers, one unit"),
    "follower_sink": fingers(NFET, 5.0, 10, 1.0, "50 uA from vbn at 1 uA/um"),
    "shift_sink": fingers(NFET, 2.5, 2, 1.0, "5 uA from vbs, PTAT; two fingers, one unit"),
    "shift": Resistor(0.69, 31.1e3, 2, "about 0.16 V at the shift current; 44 kohm left the load out of room at the top of a -150 fC pulse at -40 C, and 27 kohm cost the fbcell_loop bench its A1 at sf_85 (33.9)"),
    "bypass": Capacitor(20.0, 20.0, "the largest plate (capm.6); it takes the shift sink's noise below 0.5 MHz"),
    "feedback": Resistor(1.41, 9.0e3, 4, "Rf1; 13.5 kohm gave less noise but a stage-1 swing that the drain could not hold at -40 C"),
    "miller": Capacitor(12.0, 12.0, "Cm1, input to cascode drain; it damps the loop and holds the input step of a large charge"),
}
STAGE2 = {
    "input": fingers(NFET, 5.0, 60, 0.35, "1.25 times the stage-1 density, so that the stage-1 output stands at the stage-2 input"),
    "load": fingers(PFET, LOAD_FINGER, 40, 2.0, "40 fingers on vbp, about 87 uA"),
    "follower": fingers(NATIVE, 2.0, 2, 0.5, "dense, so that its gate stays clear of the input device at the bottom of the swing; two fingers, one unit"),
    "follower_sink": fingers(NFET, 4.5, 10, 1.0, "45 uA from vbn, so that the follower conducts at the bottom of the swing; ten fingers of 4.5 um for the nine of 5 um, which an array of two-finger units cannot hold"),
    "feedback": Resistor(1.41, 27.0e3, 2, "Rf2"),
    "series": Resistor(2.85, 6.0e3, 2, "Rs2, so Rf2 / Rs2 = 4.5 and the stage-1 follower drives 6 kohm"),
    "offset": fingers(NFET, 1.6, 2, 4.0, "about 7 uA from vbo, 0.2 V over Rf2; two fingers of 1.6 um for three of 1.22 um, which the array cannot draw: at 1.83 um the wider finger, in another bin of the kit's model, carried 13 to 19% more, and 1.6 um keeps its current within 2.5% of the three fingers' at fs_85, sf_m40, ff_ll_m40, tt_27, ss_hh_85 and fs_m40"),
    "miller": Capacitor(6.0, 6.0, "Cm2, which sets the stage-2 pole and with it the rise time"),
}
STAGE3 = {
    "input": fingers(NFET, 5.0, 36, 0.35, "the stage-2 density"),
    "load": fingers(PFET, LOAD_FINGER, 24, 2.0, "24 fingers on vbp, about 52 uA"),
    "follower": fingers(NATIVE, 15.0, 2, 0.5, "wide, so that its gate and the stage-3 drain stand low enough for the +300 mV swing at -40 C; two fingers, one unit"),
    "follower_sink": fingers(NFET, 4.0, 16, 1.0, "64 uA from vbn, enough to pull 1 pF and Rf3 down on the fall"),
    "shift": Resistor(0.69, 5.0e3, 1, "about 25 mV, which keeps the input device 0.2 V at 85 C"),
    "bypass": Capacitor(5.0, 5.0, "bypass of the stage-3 shift"),
    "shift_sink": fingers(NFET, 2.5, 2, 1.0, "5 uA from vbs; two fingers, one unit"),
    "feedback": Resistor(1.41, 10.0e3, 2, "Rf3"),
    "series": Resistor(1.41, 10.0e3, 2, "Rs3, gain -1; at 10 kohm the stage-3 offset is half that at 5 kohm"),
    "miller": Capacitor(8.0, 8.0, "Cm3, which keeps stage 3 flat into 1 pF"),
    "offset": fingers(NFET, 1.13, 8, 4.0, "20 uA from vbo, 0.2 V over Rs3, 2.7 times stage 2's current (Rf2 / Rs3); eight fingers of 1.13 um for nine of 1.1 um, which the array cannot draw, the width chosen as stage 2's"),
}
BIAS = {
    "core_diode": fingers(NFET, 8.0, 2, 1.0, "one core finger at gm/ID near 22"),
    "core_source": fingers(NFET, 8.0, 16, 1.0, "eight times the diode"),
    "core_resistor": Resistor(0.69, 17.0e3, 1, "sets the core current near 4.3 uA with the 74 mV that the core holds at tt_27"),
    "core_mirror": fingers(PFET, LOAD_FINGER, 2, 2.0, "one unit of the loads' fingers"),
    "core_reference": fingers(PFET, LOAD_FINGER, 2, 2.0, "one unit of the loads' fingers, the diode that is vbp"),
    "start_pullup": fingers(PFET, 0.975, 2, 20.0, "the narrowest unit that holds its tracks, its gate on core: it pulls start up while the core is off and conducts weakly once the core runs, where with its gate at vss this width would draw about five times the 0.42 um device's current", dummies=0),
    "start_sense": fingers(NFET, 2.0, 2, 1.0, "holds start near vss while the core runs; two fingers, one unit", dummies=0),
    "start_switch": fingers(NFET, 0.975, 4, 1.0, "draws current from vbp into the core diode while start is high; two units of the narrowest fingers, since one unit without dummies has no room for the met3 lines of its four nets", dummies=0),
    "branch": fingers(PFET, LOAD_FINGER, 2, 2.0, "one unit, the core's current, into each reference"),
    "follower_reference": fingers(NFET, 2.3, 2, 1.0, "near 1 uA/um, the follower sinks' density; two fingers of 2.3 um for one of 4.125 um, which the array cannot draw, chosen so that the channel draws no more at fs_85 than with the one finger"),
    "shift_reference": fingers(NFET, 2.15, 2, 1.0, "near 1 uA/um, the shift sinks' density; two fingers of 2.15 um for one of 4.125 um, which the array cannot draw, chosen so that the stage-1 drain stands within 6 mV of its level with the one finger at fs_85 and sf_m40"),
    "cascode_branch": fingers(PFET, LOAD_FINGER, 4, 2.0, "two units, twice the core's current, into the Vgs multiplier"),
    "cascode_reference": fingers(NFET, 4.6, 2, 0.35, "near the stage-1 cascode's density; two fingers, one unit"),
    "cascode_upper": Resistor(0.35, 62.0e3, 2, "with cascode_lower, vbc at 1.5 times the replica's Vgs"),
    "cascode_lower": Resistor(0.35, 125.0e3, 4, "about 4 uA of divider current"),
    "offset_reference": fingers(NFET, 1.035, 2, 4.0, "2 uA/um at L = 4 um, where the offset sinks' noise is lower; two fingers of 1.035 um for one of 2.065 um, whose half falls off the 5 nm grid"),
}
CHANNEL = {
    "filter_resistor": Resistor(0.35, 500.0e3, 4, "the series resistor of every bias filter"),
    "filter_shift": fingers(NFET, 5.0, 2, 10.0, "about 0.85 pF on vbs; two fingers, one unit", dummies=0),
    "filter_cascode": fingers(NFET, 5.0, 2, 10.0, "about 0.85 pF on vbc; two fingers, one unit", dummies=0),
    "injection": Capacitor(7.0, 7.0, "about 100 fF, so that -0.4 V on tin injects -40 fC"),
}
DESIGN = {"fbcell": STAGE1, "stage2": STAGE2, "stage3": STAGE3, "bias": BIAS, "channel": CHANNEL}
LAYOUT = {"fbcell": '# the placement of designs/preamp/layout.py: rows of each device in each of its two columns\n'
                    'rows = {columns = 2, input = 6, cascode = 3, load = 10, follower_sink = 1}',
          "bias": '# the vbp mirror: one row of 5 um fingers at L = 2 um, the diode among its copies\n'
                  'groups = {vbp_mirror = ["core_reference", "core_mirror", "branch", "cascode_branch"]}'}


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
                comment = device.why + (f"; {NO_MATCH}" if getattr(device, "dummies", None) == 0 else "")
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
