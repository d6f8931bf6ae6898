* Stand-in for preamp_channel in tests of the linearity bench: out, stage1 and stage2 each follow the
* impulse's charge with their own gain and compression (compression times the charge over 150 fC to a power),
* stage1 rising from 0.3 V, stage2 falling from 0.7 V and out rising from 0.5 V, as in the channel.
.param charge=-40f
.param gain=2e12 compression=0 power=1 offset=0
.param stage1_gain=1e12 stage1_compression=0 stage2_gain=-1.5e12 stage2_compression=0
.subckt preamp_channel in tin out vdd vdd_out vss
RIN in vss 1k
RTIN tin vss 1meg
RSUPPLY vdd vss 1k
RSUPPLYOUT vdd_out vss 4k
VSTAGE1 stage1 vss pwl(0 0.3 10n 0.3 20n {0.3 + stage1_gain * (-charge) * (1 - stage1_compression * pow(-charge / 150f, power))} 30n 0.3)
VSTAGE2 stage2 vss pwl(0 0.7 10n 0.7 20n {0.7 + stage2_gain * (-charge) * (1 - stage2_compression * pow(-charge / 150f, power))} 30n 0.7)
VOUT out vss pwl(0 0.5 10n 0.5 20n {0.5 + gain * (-charge) * (1 - compression * pow(-charge / 150f, power)) + offset} 30n 0.5)
.ends preamp_channel
