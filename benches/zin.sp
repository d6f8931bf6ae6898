preamp_channel input impedance at 100 kHz, detector capacitance removed
.param vdd=1.2 cload=1p

* SUPPLY
Vdd vdd 0 {vdd}
Vddout vdd_out 0 {vdd}
Vtin tin 0 0

* CHANNEL
XDUT in tin out vdd vdd_out 0 preamp_channel
CLOAD out 0 {cload}

* TEST CURRENT
IPROBE 0 in dc 0 ac 1

* The kit's xhigh_po body falls to a negative resistance beyond about 10 V across a segment, so Newton or gmin
* stepping from zero can settle volts outside the rails (at tt_m40, at ss_ll_m40 in a transient,
* and in two of 40 mismatch samples at tt_27). A nodeset of every net at its tt_27 level steers
* the solver to the real point at every corner.
.include $ROOT/benches/channel_nodeset.spice

.control
ac lin 1 100k 100k
let zin_ohm = mag(v(in))
let zin_phase_deg = 180 / pi * ph(v(in))
echo "zin_ohm = $&zin_ohm"
echo "zin_phase_deg = $&zin_phase_deg"
.endc
.end
