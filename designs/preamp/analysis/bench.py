"""The fbcell_loop bench as the models see it: the stage-1 cell, its bias stand-ins and its load."""
from dataclasses import dataclass
from pathlib import Path

from carrel.analysis import corners, opoint, poles
from designs import preamp
from designs.preamp.analysis import channel, gain_cell

BENCH = preamp.ROOT / "benches/fbcell_loop.sp"
NETLIST = preamp.NETLISTS / "fbcell.spice"
CELL = "fbcell"
DUT = "xdut"
OPTIONS = gain_cell.Options(miller=True)
LOAD = "xrs2"                   # stage-2 input resistor, into a node held at AC ground
DETECTOR = 15e-12
CHARGE = channel.CHARGE
PULSE_WIDTH = 50e-12            # s, the transients' stand-in for an impulse
PULSE_EDGE = 1e-12


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Reference:
    """A bias node of the bench: a diode-connected device fed by a noiseless source, or by a unity copy
    of a reference resistor's current, with an optional resistor between the node and the diode."""
    node: str
    diode: str
    copied: str | None = None
    series: str | None = None


REFERENCES = (Reference("vbp", "xmpb"),
              Reference("vbn", "xmnb"),
              Reference("vbc", "xmcb", copied="xrrefc", series="xrcb"),
              Reference("vbs", "xmsb", copied="xrrefs"))


def bias(point, references=REFERENCES):
    """Each bias node's source: the diode as gm + gds with its gate and drain-junction capacitance,
    and the series resistor. None of them is bypassed in the bench."""
    found = {}
    for reference in references:
        if reference.diode not in point.mos:
            raise BenchError(f"the bench has no bias device {reference.diode}")
        diode = point.mos[reference.diode]
        series = 0.0
        if reference.series:
            if reference.series not in point.resistors:
                raise BenchError(f"the bench has no resistor {reference.series}")
            series = point.resistors[reference.series]
        found[reference.node] = poles.Bias(diode["gm"] + diode["gds"],
                                           diode["cgg"] + diode["cgso"] + diode["cgdo"] + diode["capbd"], series)
    return found


def values(point):
    if LOAD not in point.resistors:
        raise BenchError(f"the bench has no stage-2 input resistor {LOAD}")
    cell_values = gain_cell.values_from_point(point, OPTIONS, dut=DUT, rload=point.resistors[LOAD])
    cell_values.bias = bias(point)
    return cell_values


def operating_point(corner, folder):
    return opoint.operating_point(BENCH, NETLIST, CELL, corner, Path(folder) / "operating_point", dut=DUT)


def model_values(corner, folder):
    return values(operating_point(corner, folder))


def as_written(corner):
    """The bench with its own control block at a corner."""
    lines = Path(BENCH).read_text().splitlines()
    return (lines[0] + "\n" + corners.header(corner) + f".include {Path(NETLIST).resolve()}\n"
            + "\n".join(lines[1:]) + "\n")


def circuit_text():
    """The bench's circuit, without its title line and control block."""
    return opoint.bench_circuit(Path(BENCH).read_text())[1]


def deck(corner, extra, control):
    """The bench's circuit at a corner with extra lines and its own control block."""
    title, circuit = opoint.bench_circuit(Path(BENCH).read_text())
    return (title + "\n" + corners.header(corner) + f".include {Path(NETLIST).resolve()}\n" + circuit + extra
            + ".control\n" + control + ".endc\n.end\n")


def peak_control(name):
    """Control lines that print the largest rise and fall of v(out) from its start as NAME_high and NAME_low."""
    return ("let swing = v(out) - v(out)[0]\n"
            f'let value = vecmax(swing)\necho "{name}_high = $&value"\n'
            f'let value = vecmin(swing)\necho "{name}_low = $&value"\n')


def peak(found, name):
    """The excursion of the larger magnitude, with its sign, from what peak_control printed."""
    high, low = found[f"{name}_high"], found[f"{name}_low"]
    return high if abs(high) >= abs(low) else low


def detector(cdet=DETECTOR):
    return f"CDET in 0 {cdet:g}\n"


def charge_source(charge, delay=1e-9):
    """A charge into 'in' as a rectangular current pulse of PULSE_WIDTH."""
    current = charge / PULSE_WIDTH
    return (f"ICHARGE 0 in dc 0 pulse(0 {current:g} {delay:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
            f"{PULSE_WIDTH - PULSE_EDGE:g} 1)\n")
