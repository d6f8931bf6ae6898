* two segments of one resistor, as the netlist templates write them
.subckt top a b vss
XRSHIFT0 a shift_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.93
XRSHIFT1 shift_1 b vss sky130_fd_pr__res_xhigh_po_0p69 l=4.93
.ends top
