inverter with an ordinary resistor and no xhigh_po
.subckt inverter in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
.ends inverter

XINV in out vdd 0 inverter
RLOAD out 0 10k
VDD vdd 0 1.2
VIN in 0 0.6
.end
