* a plain resistor line, which no primitive draws
.subckt top a vss
R1 a vss 1k
.ends top
