an xhigh_po instance that lost two of its nodes
.subckt holder a b vss
XR1 a sky130_fd_pr__res_xhigh_po_0p69 l=7.02
.ends holder

X1 top bottom 0 holder
.end
