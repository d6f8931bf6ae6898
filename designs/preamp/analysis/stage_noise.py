"""Noise of the stage-1 cell in the fbcell_loop bench: the hand terms against ngspice .noise."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import sympy

from carrel.analysis import noise, poles, spice
from designs import preamp
from designs.preamp.analysis import bench, gain_cell

CHARGE = bench.CHARGE
TRANSIENT = (20e-12, 150e-9)            # step, stop


def noise_devices(point):
    """(path, instance, operating values) of every MOS of the bench's operating point."""
    return noise.noise_devices(point, bench.NETLIST, bench.CELL, bench.circuit_text(), bench.DUT)


# STAGE 1 WITH ITS BENCH

CHAINS = {"shift": ("xrshift", "drain", "gate"), "feedback": ("xrfeedback", "out", "in")}


def stage_network(values, cdet, options=bench.OPTIONS):
    elements, numbers = gain_cell.elements(options, values)
    symbol = sympy.Symbol("cdet", positive=True)
    elements.append(poles.Element("C", "in", poles.GROUND, symbol))
    numbers[symbol] = cdet
    return poles.Network(elements, numbers)


def stage_terms(point, corner, device_noise, cdet=15e-12, options=bench.OPTIONS, dut=bench.DUT, load=bench.LOAD,
                references=bench.REFERENCES, values=None):
    """Noise terms of the stage-1 cell in the fbcell_loop bench closed with cdet, and the cell values.
    Without references (and values whose bias nodes are AC ground) the bias adds no noise."""
    if values is None:
        values = bench.values(point)
    network = stage_network(values, cdet, options)
    kt = noise.four_kt(corner.temp)
    terms = []

    # channel noise of the cell
    for role, (drain, source) in gain_cell.device_nodes(options).items():
        path = f"{dut}.{gain_cell.MOS_ROLES[role]}"
        device = device_noise[path]
        transfer = network.between(drain, source)
        if role == "input":
            terms.append(noise.Term("input", (path,), noise.white(device.white), transfer))
            terms.append(noise.Term("input flicker", (path,), device.flicker, transfer))
        else:
            terms.append(noise.Term(role, (path,), noise.combined(noise.white(device.white), device.flicker),
                                    transfer))

    # resistors, a chain's segments in series giving 4kT/R of their sum across its ends
    for role, (prefix, a, b) in CHAINS.items():
        if role == "shift" and not options.shift:
            continue
        segments = sorted(path for path in point.resistors
                          if path.startswith(f"{dut}.{prefix}") and path[len(dut) + 1 + len(prefix):].isdigit())
        total = sum(point.resistors[path] for path in segments)
        terms.append(noise.Term(f"{role} resistor", tuple(segments), noise.white(kt / total),
                                network.between(a, b)))
    terms.append(noise.Term("stage-2 input resistor", (load,), noise.white(kt / point.resistors[load]),
                            network.between("out", poles.GROUND)))

    # bias references
    for reference in references:
        inner = f"{reference.node}_source" if reference.series else reference.node
        device = device_noise[reference.diode]
        terms.append(noise.Term(f"{reference.diode} via {reference.node}", (reference.diode,),
                                noise.combined(noise.white(device.white), device.flicker),
                                network.between(inner, poles.GROUND)))
        if reference.copied:
            terms.append(noise.Term(f"{reference.copied} via {reference.node}", (reference.copied,),
                                    noise.white(kt / point.resistors[reference.copied]),
                                    network.between(reference.node, poles.GROUND)))
        if reference.series:
            terms.append(noise.Term(f"{reference.series} via {reference.node}", (reference.series,),
                                    noise.white(kt / point.resistors[reference.series]),
                                    network.between(reference.node, inner)))
    return terms, values



# NGSPICE .NOISE

def spice_deck(corner, stand_ins, cdet, charge=CHARGE, points=noise.SPICE_POINTS):
    step, stop = TRANSIENT
    extra = ("\n* DETECTOR AND CHARGE\n" + bench.detector(cdet) + bench.charge_source(charge)
             + "\n* XHIGH_PO BODY NOISE\n" + noise.stand_in_text(stand_ins))
    control = (f"noise v(out) IIN dec {points} {preamp.NOISE_BAND[0]:g} {preamp.NOISE_BAND[1]:g} 1\n"
               "setplot noise2\nprint all\n"
               f"tran {step:g} {stop:g} 0 {step:g}\n" + bench.peak_control("spice"))
    return bench.deck(corner, extra, control)


# CHECK

@dataclass
class Measurement:
    corner: str
    hand: list                  # Share per term
    hand_peak: float            # V, for the charge
    spice_peak: float
    spice_groups: dict          # group -> V^2 at the output, from ngspice
    gammas: dict = None         # path -> (kit, long-channel) channel-noise factor

    @property
    def hand_gain(self):
        return noise.per_electron(self.hand_peak, CHARGE)

    @property
    def spice_gain(self):
        return noise.per_electron(self.spice_peak, CHARGE)

    def report(self):
        text = (f"{self.corner}: peak for {CHARGE * 1e15:g} fC {self.hand_peak * 1e3:.2f} mV in the model, "
                f"{self.spice_peak * 1e3:.2f} mV in ngspice\n\n" + noise.table(self.hand, self.hand_gain))
        if self.gammas:
            text += "\n\n" + noise.gamma_table(self.gammas)
        return text

    def judge(self):
        """The comparison table; raises NoiseCheckError with both tables past the tolerance."""
        groups, _ = noise.group_shares(self.hand)
        try:
            return noise.compare(groups, self.spice_groups, self.hand_gain, self.spice_gain)[2]
        except noise.NoiseCheckError as error:
            raise noise.NoiseCheckError(str(error).splitlines()[0], self.report() + "\n\n" + error.table) from None


def measure(corner_name, folder, cdet=15e-12):
    """Stage 1 in its bench: the hand terms and ngspice .noise with the xhigh_po body stand-ins."""
    corner = preamp.corner(corner_name)
    folder = Path(folder)
    point = bench.operating_point(corner, folder)
    device_noise = noise.read_device_noise(point, corner, folder / "devices", bench.NETLIST, bench.CELL,
                                            bench.circuit_text(), bench.DUT)
    terms, values = stage_terms(point, corner, device_noise, cdet)
    hand = noise.shares(terms, preamp.NOISE_BAND)
    peak = poles.impulse(gain_cell.closed_loop(bench.OPTIONS, values, cdet), CHARGE, width=bench.PULSE_WIDTH).peak

    whole = Path(bench.NETLIST).read_text() + "\n" + bench.circuit_text()
    instances = [instance for _, instance in noise.xhigh_po_instances(whole)]
    heads = noise.read_heads(instances, corner, folder / "heads")
    stand_ins = noise.body_stand_ins(whole, point.resistors, heads)
    found = spice.run(spice_deck(corner, stand_ins, cdet), folder / "noise", expect=("spice_high", "spice_low"))
    _, leaves = noise.read_summary((folder / "noise/run.out").read_text())
    _, devices = noise.group_shares(hand)
    aliases = {stand_in.element: stand_in.path for stand_in in stand_ins}
    return Measurement(corner.name, hand, peak, bench.peak(found, "spice"),
                       noise.spice_powers(leaves, devices, aliases), noise.gammas(point, corner, device_noise))


def check(corner_name, folder, cdet=15e-12):
    """Hand formula against ngspice for stage 1 at one corner: the report and the comparison table."""
    measurement = measure(corner_name, folder, cdet)
    return measurement.report(), measurement.judge()


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC of stage 1: hand formula against ngspice .noise")
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--cdet", type=float, default=15e-12)
    parser.add_argument("--folder", default=str(preamp.ROOT / "build/noise"))
    arguments = parser.parse_args(argv)
    try:
        report, comparison = check(arguments.corner, Path(arguments.folder) / arguments.corner, arguments.cdet)
    except noise.NoiseCheckError as error:
        print(error.table)
        print(f"FAILED: {str(error).splitlines()[0]}")
        return 1
    print(report + "\n\n" + comparison)
    return 0


if __name__ == "__main__":
    sys.exit(main())
