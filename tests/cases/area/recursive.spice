* a cell that holds itself
.subckt top a vss
XA a vss cell
.ends top
.subckt cell a vss
XB a vss cell
.ends cell
