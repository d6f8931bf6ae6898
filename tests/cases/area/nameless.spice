* a .subckt line without its name
.subckt
.ends
