fbcell in its stage-1 form, loaded by Rf1 and the stage-2 input resistor
.param vdd=1.2

* SUPPLY
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}

* BENCH BIAS
* Ideal sources and diode-connected kit devices stand in for the bias cell, which is not
* drawn yet. The cascode and shift currents are a reference voltage over an xhigh_po
* resistor, as the bias cell will make them, so that their drop over a resistor of the same
* kind does not move with the resistor corner. The shift current is PTAT.
* Each diode is drawn in the finger of the devices it biases (5 um on vbp and vbn, 2.5 um
* on vbs), so that both sit in one bin of the kit's model.
XMPB vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=16
IBP vbp 0 33u
XMNB vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2
IBN vdd_bias vbn 10u

VREFC reference_c 0 0.38
XRREFC reference_c sense_c 0 sky130_fd_pr__res_xhigh_po_0p69 l=12.05
VSENSEC sense_c 0 0
FCB vdd_bias vbc VSENSEC 1
XMCB vbc_diode vbc_diode 0 0 sky130_fd_pr__nfet_01v8_lvt W=22.73 L=0.35 nf=1
XRCB vbc vbc_diode 0 sky130_fd_pr__res_xhigh_po_0p69 l=12.05

BREFS reference_s 0 v=0.38*(temper+273.15)/300.15
XRREFS reference_s sense_s 0 sky130_fd_pr__res_xhigh_po_0p69 l=12.05
VSENSES sense_s 0 0
FSB vdd_bias vbs VSENSES 1
XMSB vbs vbs 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4

* CELL
XDUT in out vdd 0 vbp vbn vbc vbs fbcell

* STAGE-2 INPUT LOAD
* Rs2 of 6 kohm into a node that follows the input's DC level but is held at AC ground.
XRS2 out hold 0 sky130_fd_pr__res_xhigh_po_2p85 l=8.32
EREF follow 0 in 0 1
LREF follow hold 1k
CREF hold 0 1

* STIMULUS
IIN 0 in dc 0 ac 1

* Plain Newton lands on a solution with 1.9 mA in the cascode at ff_hh_85_1v14; source
* stepping finds the bias point.
.option noopiter gminsteps=0

.control
op
let idd_ua = -i(vdd) * 1e6
let vds_input_mv = v(xdut.mid) * 1000
let vsd_load_top_mv = (v(vdd) - v(xdut.drain) - 0.14) * 1000
let vin_mv = v(in) * 1000
echo "idd_ua = $&idd_ua"
echo "vds_input_mv = $&vds_input_mv"
echo "vsd_load_top_mv = $&vsd_load_top_mv"
echo "vin_mv = $&vin_mv"

ac lin 1 100k 100k
let a1 = mag(v(out)) / mag(v(in))
echo "a1 = $&a1"
.endc
.end
