* an instance of a model that is neither a subcircuit nor the kit's
.subckt top a vss
XM a a vss vss nfet_ideal W=4 L=1
.ends top
