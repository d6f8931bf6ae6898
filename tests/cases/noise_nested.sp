one xhigh_po inside a subcircuit, placed once
.subckt holder a b vss
XR1 a middle vss sky130_fd_pr__res_xhigh_po_0p69 l=7.02
XMN middle b vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
.ends holder

X1 top bottom 0 holder
VTOP top 0 1.2
VBOTTOM bottom 0 0.8
.end
