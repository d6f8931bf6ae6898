* Stand-in for preamp_channel like stages_channel.spice, but without a net named stage2.
.param charge=-40f
.subckt preamp_channel in tin out vdd vdd_out vss
RIN in vss 1k
RTIN tin vss 1meg
RSUPPLY vdd vss 1k
RSUPPLYOUT vdd_out vss 4k
VSTAGE1 stage1 vss pwl(0 0.3 10n 0.3 20n {0.3 + 1e12 * (-charge)} 30n 0.3)
VOUT out vss pwl(0 0.5 10n 0.5 20n {0.5 + 2e12 * (-charge)} 30n 0.5)
.ends preamp_channel
