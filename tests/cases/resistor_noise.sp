thermal noise of one res_xhigh_po_1p41 against an ideal resistor
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* DEVICES
XRKIT kit 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.014
RIDEAL ideal 0 4500

* STIMULUS
IKIT 0 kit dc 1u ac 1
IIDEAL 0 ideal dc 1u ac 1

.control
op
let kit_ohm = v(kit) / 1u
let ideal_ohm = v(ideal) / 1u
echo "kit_ohm = $&kit_ohm"
echo "ideal_ohm = $&ideal_ohm"
noise v(kit) IKIT lin 1 1meg 1meg
let kit_density = onoise_spectrum
echo "kit_density = $&kit_density"
noise v(ideal) IIDEAL lin 1 1meg 1meg
let ideal_density = onoise_spectrum
echo "ideal_density = $&ideal_density"
.endc
.end
