preamp_channel impulse response: gain, rise and fall for a -40 fC impulse
.param vdd=1.2 cdet=15p cload=1p charge=-40f

* SUPPLY
Vdd vdd 0 {vdd}
Vddout vdd_out 0 {vdd}
Vtin tin 0 0

* CHANNEL
XDUT in tin out vdd vdd_out 0 preamp_channel
CDET in 0 {cdet}
CLOAD out 0 {cload}

* CHARGE
* A 50 ps current pulse stands in for the impulse. VCHARGE reads the current, so the
* charge that the bench divides by is the one delivered.
ICHARGE inject 0 dc 0 pulse(0 {-charge/50p} 5n 1p 1p 49p 1)
VCHARGE in inject dc 0

* The kit's xhigh_po body falls to a negative resistance beyond about 10 V across a segment, so Newton or gmin
* stepping from zero can settle volts outside the rails (at tt_m40, at ss_ll_m40 in a transient,
* and in two of 40 mismatch samples at tt_27). A nodeset of every net at its tt_27 level steers
* the solver to the real point at every corner.
.include $ROOT/benches/channel_nodeset.spice

.control
tran 20p 300n
meas tran base avg v(out) from=4n to=5n
meas tran delivered integ i(vcharge) from=4n to=6n
let swing = v(out) - base
let high = vecmax(swing)
let low = vecmin(swing)
let sense = 1
if -low > high
  let sense = -1
end
let pulse = sense * swing
let peak = vecmax(pulse)
let lower = 0.1 * peak
let upper = 0.9 * peak
meas tran edge_a when pulse=lower rise=1
meas tran edge_b when pulse=upper rise=1
meas tran edge_c when pulse=upper fall=1
meas tran edge_d when pulse=lower fall=1
let charge_fc = delivered * 1e15
let gain_mv_fc = sense * peak * 1e3 / abs(charge_fc)
let rise_ns = (edge_b - edge_a) * 1e9
let fall_ns = (edge_d - edge_c) * 1e9
let base_mv = base * 1e3
echo "charge_fc = $&charge_fc"
echo "base_mv = $&base_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
