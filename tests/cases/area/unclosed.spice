* a cell without its .ends
.subckt top a vss
XA a vss cell
.ends top
.subckt cell a vss
XC a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
