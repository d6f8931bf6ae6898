* Stand-in for preamp_channel whose output steps up and stays, so a pulse never falls.
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RIN in vss 1k
RTIN tin vss 1meg
RSUPPLY vdd vss 1k
RSUPPLYOUT vdd_out vss 4k
VOUT out vss pwl(0 0.5 10n 0.5 20n 0.58)
.ends preamp_channel
