preamp_channel operating point: supply current, quiescent output and headroom
.param vdd=1.2

* SUPPLY
Vdd vdd 0 {vdd}
Vddout vdd_out 0 {vdd}
Vtin tin 0 0

* CHANNEL
XDUT in tin out vdd vdd_out 0 preamp_channel

* The kit's xhigh_po body falls to a negative resistance beyond about 10 V across a segment, so Newton or gmin
* stepping from zero can settle volts outside the rails (at tt_m40, at ss_ll_m40 in a transient,
* and in two of 40 mismatch samples at tt_27). A nodeset of every net at its tt_27 level steers
* the solver to the real point at every corner.
.include $ROOT/benches/channel_nodeset.spice

.control
op
let idd_ma = -(i(vdd) + i(vddout) + i(vtin)) * 1e3
let vout_mv = v(out) * 1e3
echo "idd_ma = $&idd_ma"
echo "vout_mv = $&vout_mv"

* HEADROOM
let vds_input1_mv = v(xdut.xstage1.mid) * 1e3
let vds_cascode1_mv = (v(xdut.xstage1.drain) - v(xdut.xstage1.mid)) * 1e3
let vds_input2_mv = v(xdut.xstage2.drain) * 1e3
let vds_input3_mv = v(xdut.xstage3.drain) * 1e3
let vsd_load1_mv = (v(vdd) - v(xdut.xstage1.drain)) * 1e3
let vsd_load2_mv = (v(vdd) - v(xdut.xstage2.drain)) * 1e3
let vsd_load3_mv = (v(vdd_out) - v(xdut.xstage3.drain)) * 1e3
echo "vds_input1_mv = $&vds_input1_mv"
echo "vds_cascode1_mv = $&vds_cascode1_mv"
echo "vds_input2_mv = $&vds_input2_mv"
echo "vds_input3_mv = $&vds_input3_mv"
echo "vsd_load1_mv = $&vsd_load1_mv"
echo "vsd_load2_mv = $&vsd_load2_mv"
echo "vsd_load3_mv = $&vsd_load3_mv"
.endc
.end
