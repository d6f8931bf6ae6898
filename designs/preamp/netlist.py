from pathlib import Path

from carrel import netlist
from carrel.netlist import SizingError

TEMPLATES = Path(__file__).resolve().parent / "templates"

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
# rows: the stage-1 placement of designs/preamp/layout.py; groups: devices drawn in one array
LAYOUT_KEYS = {"fbcell": ("rows", "groups"), "stage2": ("groups",), "stage3": ("groups",), "bias": ("groups",),
               "channel": ("groups",)}

# SIZING ENTRY OF EACH INSTANCE OF THE TEMPLATES
# by the instance's name without its X and, for a resistor, without its segment index
GAIN_CELL_INSTANCES = {
    "MIN": "input", "MCASCODE": "cascode", "MLOAD": "load", "MFOLLOWER": "follower", "MSINK": "follower_sink",
    "RSHIFT": "shift", "CBYPASS": "bypass", "MSHIFT": "shift_sink", "RFEEDBACK": "feedback", "RSERIES": "series",
    "CMILLER": "miller", "MOFFSET": "offset",
}
BIAS_INSTANCES = {
    "MCOREDIODE": "core_diode", "MCORESOURCE": "core_source", "RCORE": "core_resistor", "MCOREMIRROR": "core_mirror",
    "MCOREREFERENCE": "core_reference", "MSTARTPULLUP": "start_pullup", "MSTARTSENSE": "start_sense",
    "MSTARTSWITCH": "start_switch", "MBRANCHFOLLOWER": "branch", "MBRANCHSHIFT": "branch", "MBRANCHOFFSET": "branch",
    "MFOLLOWERREFERENCE": "follower_reference", "MSHIFTREFERENCE": "shift_reference",
    "MBRANCHCASCODE": "cascode_branch", "MCASCODEREFERENCE": "cascode_reference", "RCASCODEUPPER": "cascode_upper",
    "RCASCODELOWER": "cascode_lower", "MOFFSETREFERENCE": "offset_reference",
}
CHANNEL_INSTANCES = {
    "RFILTERLOAD": "filter_resistor", "RFILTERFOLLOWER": "filter_resistor", "RFILTEROFFSET": "filter_resistor",
    "RFILTERSHIFT": "filter_resistor", "RFILTERCASCODE": "filter_resistor", "MFILTERSHIFT": "filter_shift",
    "MFILTERCASCODE": "filter_cascode", "CINJECTION": "injection",
}
INSTANCES = {"fbcell": GAIN_CELL_INSTANCES, "stage2": GAIN_CELL_INSTANCES, "stage3": GAIN_CELL_INSTANCES,
             "bias": BIAS_INSTANCES, "channel": CHANNEL_INSTANCES}
SHIFT_NETWORK = ("shift", "bypass", "shift_sink")

STAGES = (("fbcell", "fbcell"), ("stage2", "fbcell_stage2"), ("stage3", "fbcell_stage3"))
BIAS = "preamp_bias"
CHANNEL_NAME = "preamp_channel"
CHANNEL_PINS = ("in", "tin", "out", "vdd", "vdd_out", "vss")
SUBCKT_SECTIONS = {name: key for key, name in STAGES} | {BIAS: "bias", CHANNEL_NAME: "channel"}


def section(sizing, name, path="sizing"):
    """Every device of one section of the channel's sizing, checked against the section's list."""
    if name not in SECTIONS:
        raise SizingError(f"{path}: no section kind {name!r}")
    allowed = SECTIONS[name]
    together = {"shift network": SHIFT_NETWORK} if allowed is GAIN_CELL else None
    return netlist.section(sizing, name, allowed, path, LAYOUT_KEYS.get(name, ()), together)


def load_sizing(path):
    return netlist.load_sizing(path, SECTIONS)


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


def render_cell(name, devices, sizing_path):
    return netlist.render(TEMPLATES, "fbcell.spice.j2", name, devices, sizing_path, pins=cell_pins(devices),
                          has=set(devices))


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
    texts[BIAS] = netlist.render(TEMPLATES, "preamp_bias.spice.j2", BIAS, section(sizing, "bias", sizing_path),
                                 sizing_path)
    cells = "\n".join(texts[name] for name in [name for _, name in STAGES] + [BIAS])
    texts[CHANNEL_NAME] = netlist.render(TEMPLATES, "preamp_channel.spice.j2", CHANNEL_NAME,
                                         section(sizing, "channel", sizing_path), sizing_path, cells=cells,
                                         stages=stages, bias=BIAS)
    return texts
