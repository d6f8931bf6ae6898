* a cell used twice under top, and one device of top's own
.subckt cell d g vss
XM d g vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
XR0 d g vss sky130_fd_pr__res_xhigh_po_0p69 l=4.93
.ends cell
.subckt top a b vss
XA a b vss cell
XB b a vss cell
XC a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends top
