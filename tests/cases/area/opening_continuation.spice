+ a continuation line before any line it could continue
.subckt top a vss
XC a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends top
