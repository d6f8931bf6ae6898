import os
import re
import sys
from pathlib import Path

from carrel.analysis import silicon, spice
from designs.preamp.analysis import dc

MODELS = re.compile(r"^\s*\.include\s+(\S*/" + re.escape(Path(silicon.MODELS).name) + r")\s*$",
                    re.IGNORECASE | re.MULTILINE)
CURRENT = "supply_current"      # dc.node_voltages leaves out names that begin with supply_
NODESET = Path(__file__).resolve().parent / "channel_nodeset.spice"


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing(name):
    path = Path(setting(name))
    if not path.is_file():
        raise BenchError(f"{name}: no file {path}")
    return path


# KIT COEFFICIENTS

def read_kit(header, corner, folder):
    """The body and head coefficients of the model file that the header includes, with every
    expression evaluated under that header, so the run's own resistor corner sets them."""
    text = header.read_text()
    models = MODELS.findall(text)
    if len(models) != 1:
        raise BenchError(f"{header} includes {len(models)} resistor model files, not one")
    return silicon.read_kit(corner, folder, path=models[0], header=text)


# NETLIST AT SILICON VALUES

def xhigh_po_count(text):
    lines = text.split("\n")
    return sum(silicon.is_xhigh_po(lines[start:end]) for start, end in silicon.groups(lines))


def silicon_text(text, temperature, kit):
    if not xhigh_po_count(text):
        raise BenchError("the netlist holds no res_xhigh_po instance to rescale")
    return silicon.silicon_netlist(text, temperature, kit.corner, kit=kit)


# OPERATING POINT

def op_deck(header, netlist):
    return "\n".join([
        "preamp_channel supply current at silicon resistances",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vddout vdd_out 0 {vdd}",
        "Vtin tin 0 0",
        "XDUT in tin out vdd vdd_out 0 preamp_channel",
        f".include {NODESET}",
        ".control",
        "op",
        "print all",
        "let value = -(i(vdd) + i(vddout) + i(vtin))",
        f'echo "{CURRENT} = $&value"',
        ".endc",
        ".end"]) + "\n"


def judge(current, nodes, supply):
    """Fails a solution that a 1.2 V channel cannot be in."""
    if not nodes:
        raise BenchError("the operating point printed no node voltage")
    outside = sorted(name for name, value in nodes.items()
                     if not -dc.SANE_MARGIN <= value <= supply + dc.SANE_MARGIN)
    if outside:
        listed = ", ".join(f"{name} {nodes[name]:.3f} V" for name in outside[:5])
        raise BenchError(f"{len(outside)} nodes lie outside the rails: {listed}")
    if not 0 < current < dc.SANE_CURRENT:
        raise BenchError(f"the supplies give {current * 1e3:.4g} mA, outside 0 to {dc.SANE_CURRENT * 1e3:g} mA")


def measure(folder, header, netlist, corner, temperature):
    kit = read_kit(header, corner, folder / "kit")
    silicon_path = folder / "silicon.spice"
    silicon_path.write_text(silicon_text(netlist.read_text(), temperature, kit))

    found = spice.run(op_deck(header, silicon_path), folder, expect=(CURRENT, "vdd"))
    nodes = dc.node_voltages((folder / "run.out").read_text())
    judge(found[CURRENT], nodes, found["vdd"])
    return found[CURRENT]


def main():
    try:
        corner = setting("SIGNOFF_CORNER")
        temperature = float(setting("SIGNOFF_TEMP"))
        folder = Path(setting("SIGNOFF_DIR"))
        current = measure(folder, existing("SIGNOFF_HEADER"), existing("SIGNOFF_NETLIST"), corner, temperature)
    except (BenchError, silicon.SiliconError, spice.SpiceError, dc.ChannelError, ValueError, OSError) as error:
        print(f"silicon: {error}", file=sys.stderr)
        return 1
    print(f"idd_ma = {current * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
