* Stand-in whose subcircuit has no output pin
.subckt preamp_channel in tin vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RIN in vss 1k
RSUPPLY vdd vss 1k
.ends preamp_channel
