* Stand-in for preamp_channel whose output never moves.
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RIN in vss 1k
RTIN tin vss 1meg
RSUPPLY vdd vss 1k
RSUPPLYOUT vdd_out vss 4k
VOUT out vss dc 0.5
.ends preamp_channel
