* preamp_channel stand-in: a load sets the supply current and a lifted node the highest voltage
.param load=1k lift=0
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
XRBIAS in vss vss sky130_fd_pr__res_xhigh_po_0p69 l=5.39
RLOAD vdd vss {load}
VLIFT lifted vdd {lift}
RLIFT lifted vss 1meg
ROUT out vss 1meg
RTIN tin vss 1meg
RVDDOUT vdd_out vss 1meg
.ends preamp_channel
