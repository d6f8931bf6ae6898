* Stand-in for preamp_channel: out holds op_value at the operating point, and in the transient
* rises from 0 V to value_90us at 90 us and moves on to end_value at 110 us.
.param op_value=0.5 value_90us=0.503 end_value=0.503
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RIN in vss 1k
RTIN tin vss 1meg
RSUPPLY vdd vss 1k
RSUPPLYOUT vdd_out vss 4k
VOUT out vss dc {op_value} pwl(0 0 90u {value_90us} 110u {end_value})
.ends preamp_channel
