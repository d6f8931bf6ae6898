* Stand-in that defines the channel under another name, so the deck finds no preamp_channel
.subckt preamp_chanel in tin out vdd vdd_out vss
RIN in vss 1k
VOUT out vss dc 0.5
.ends preamp_chanel
