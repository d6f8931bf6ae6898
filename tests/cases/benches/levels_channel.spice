* Stand-in for preamp_channel with known supply currents and inner node voltages.
.subckt stage_levels vss
VMID mid vss 0.2
VDRAIN drain vss 0.58
.ends stage_levels
.subckt stage_drain vss
VDRAIN drain vss 0.77
.ends stage_drain
.subckt stage_drain_low vss
VDRAIN drain vss 0.39
.ends stage_drain_low
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RSUPPLY vdd vss 2k
RSUPPLYOUT vdd_out vss 4k
RIN in vss 1k
RTIN tin vss 1meg
VOUT out vss 0.48
XSTAGE1 vss stage_levels
XSTAGE2 vss stage_drain
XSTAGE3 vss stage_drain_low
.ends preamp_channel
