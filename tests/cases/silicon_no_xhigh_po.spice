* preamp_channel stand-in without an xhigh_po resistor
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RBIAS in vss 10k
RLOAD vdd vss 2k
.ends preamp_channel
