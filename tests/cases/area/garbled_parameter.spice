* a parameter without its value
.subckt top a vss
XM a a vss vss sky130_fd_pr__nfet_01v8_lvt W= L=1 nf=2
.ends top
