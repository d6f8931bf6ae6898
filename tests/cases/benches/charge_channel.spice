* Stand-in for preamp_channel whose pulse height follows the bench's parameters: the impulse's
* charge with a chosen gain, compression at large charge and offset (compression times the charge over 150 fC to a power), the detector capacitance,
* and the test-injection step through a 102.2 fF capacitor with a chosen calibration error.
.param charge=-40f cdet=15p step=0
.param gain=2e12 compression=0 power=1 offset=0 cdet_slope=0 miscalibration=0
.subckt preamp_channel in tin out vdd vdd_out vss
RSTAGE1 stage1 vss 1k
RSTAGE2 stage2 vss 1k
RIN in vss 1k
RTIN tin vss 1meg
RSUPPLY vdd vss 1k
RSUPPLYOUT vdd_out vss 4k
VOUT out vss pwl(0 0.5 10n 0.5 20n {0.5 + gain * (-charge) * (1 - compression * pow(-charge / 150f, power)) * (1 + cdet_slope * (15p - cdet) / 10p) + offset + gain * 102.2f * (-step) * (1 + miscalibration)} 30n 0.5)
.ends preamp_channel
