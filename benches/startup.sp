preamp_channel start-up from a supply ramp, against its operating point
.param vdd=1.2

* SUPPLY
* The dc value is used by op, the pwl by the transient. With uic the transient starts with
* every node at 0 V, so the bias cell has to start by itself.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vddout vdd_out 0 dc {vdd} pwl(0 0 10u {vdd})
Vtin tin 0 0

* CHANNEL
XDUT in tin out vdd vdd_out 0 preamp_channel

* The same nodeset as the other benches of the channel, for the operating point only.
.include $ROOT/benches/channel_nodeset.spice

.control
* OPERATING POINT
op
let vout_op = v(out)
set plot_op = $curplot

* SUPPLY RAMP
* The slowest bias filter has a time constant near 7 us. Halving the step changes the
* figures by less than 0.1 uV.
tran 10n 110u uic
let vout_end = v(out)[length(v(out)) - 1]
meas tran vout_90us find v(out) at=90u

* FIGURES
let startup_error_mv = abs(vout_end - {$plot_op}.vout_op) * 1000
let settled_change_mv = abs(vout_end - vout_90us) * 1000
echo "startup_error_mv = $&startup_error_mv"
echo "settled_change_mv = $&settled_change_mv"
.endc
.end
