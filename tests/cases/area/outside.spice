* a device before any subcircuit
XM d g vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2
.subckt top a vss
XC a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends top
