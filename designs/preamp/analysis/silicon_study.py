"""Supply current of the channel with every res_xhigh_po at its silicon resistance."""
import argparse
import sys
from pathlib import Path

from carrel.analysis import corners, noise, spice
from carrel.analysis.silicon import coefficient_table, kinds, read_kit, silicon_factor, silicon_netlist
from designs import preamp
from designs.preamp.analysis import dc

TEMPERATURES = (-40, 85)
FACTOR_CORNERS = {-40: "tt_m40", 85: "tt_85"}
SUPPLY_CORNERS = ("tt_85", "ff_85", "fs_85")


# SUPPLY CURRENT

def supply_deck(corner, netlist_path, nodeset=""):
    return "\n".join(["preamp_channel supply current", corners.header(corner).rstrip(),
                      dc.circuit(netlist_path, "{vdd}").rstrip() + "\n" + nodeset.rstrip(),
                      "" if nodeset else dc.OPERATING_POINT,
                      ".control", "op",
                      "let value = -i(vdd) - i(vddout)", 'echo "supply = $&value"', ".endc", ".end"]) + "\n"


def supply_current(netlist_path, corner, folder, silicon=False, kit=None, nodeset=""):
    """Current of both supplies at the operating point, with the kit's or the silicon resistances."""
    folder = Path(folder)
    if silicon:
        folder.mkdir(parents=True, exist_ok=True)
        text = silicon_netlist(Path(netlist_path).read_text(), corner.temp, corner, folder / "kit", kit)
        netlist_path = folder / "silicon.spice"
        netlist_path.write_text(text)
    return spice.run(supply_deck(corner, netlist_path, nodeset), folder / "op", expect=("supply",))["supply"]


# REPORT

def factor_table(instances, kits, folder):
    factors = {}
    for temperature in TEMPERATURES:
        name = FACTOR_CORNERS[temperature]
        for kind in kinds(instances, preamp.corner(name), kits[name], Path(folder) / name):
            factors.setdefault((kind.model, kind.parameters), (kind, {}))[1][temperature] = \
                silicon_factor(kind.body, kind.heads, kits[name], temperature)
    lines = [f"{'width um':>8s} {'l um':>6s} {'count':>5s} {'body ohm':>9s} {'heads ohm':>9s} "
             + " ".join(f"{f'at {temperature} C':>9s}" for temperature in TEMPERATURES)]
    for kind, values in sorted(factors.values(), key=lambda pair: pair[0].order()):
        lines.append(f"{kind.width:>8s} {kind.length:>6s} {kind.count:5d} {kind.body:9.1f} {kind.heads:9.1f} "
                     + " ".join(f"{values[temperature]:9.4f}" for temperature in TEMPERATURES))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="res_xhigh_po at its silicon temperature coefficients")
    parser.add_argument("--netlist", default=str(dc.NETLIST))
    parser.add_argument("--folder", default=str(preamp.ROOT / "build/silicon"))
    arguments = parser.parse_args(argv)
    netlist_path, folder = Path(arguments.netlist), Path(arguments.folder)
    if not netlist_path.is_file():
        print(f"FAILED: no channel netlist {netlist_path}")
        return 1
    instances = [instance for _, instance in noise.xhigh_po_instances(netlist_path.read_text(), dc.CELL)]

    names = list(dict.fromkeys([FACTOR_CORNERS[temperature] for temperature in TEMPERATURES] + list(SUPPLY_CORNERS)))
    kits = {name: read_kit(preamp.corner(name), folder / name / "kit") for name in names}
    print("temperature coefficients of the kit's xhigh_po models\n" + coefficient_table(kits.values()))
    print("\nsilicon over simulated resistance at tt, body measured at the heads' tnom\n"
          + factor_table(instances, kits, folder / "kinds"))

    print(f"\n{'corner':8s} {'kit uA':>9s} {'silicon uA':>10s} {'change':>7s}")
    for name in SUPPLY_CORNERS:
        corner = preamp.corner(name)
        plain = supply_current(netlist_path, corner, folder / name / "kit_values")
        silicon = supply_current(netlist_path, corner, folder / name / "silicon_values", silicon=True, kit=kits[name])
        print(f"{name:8s} {plain * 1e6:9.2f} {silicon * 1e6:10.2f} {silicon / plain - 1:7.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
