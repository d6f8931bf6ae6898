* preamp_channel stand-in whose xhigh_po line gives no length
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
XRBIAS in vss vss sky130_fd_pr__res_xhigh_po_0p69
RLOAD vdd vss 2k
.ends preamp_channel
