* two levels of cells
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XR0 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=2
.ends leaf

.subckt middle a b vss
XLEAF a b vss leaf
XC0 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends middle

.subckt top a b vss
XMIDDLE a b vss middle
XM2 b a vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
.ends top
