* Stand-in for preamp_channel in tests of the benches' measurements: the output is a trapezoid
* of known height and edges on a 0.5 V baseline, whatever the input does.
.param height=0.08 rise=10n top=10n fall=30n
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RIN in vss 1k
RTIN tin vss 1meg
RSUPPLY vdd vss 1k
RSUPPLYOUT vdd_out vss 4k
VOUT out vss pwl(0 0.5 10n 0.5 {10n + rise} {0.5 + height} {10n + rise + top} {0.5 + height} {10n + rise + top + fall} 0.5)
.ends preamp_channel
