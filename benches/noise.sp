preamp_channel noise: ENC from .noise and the -40 fC impulse, with 4kT/R stand-ins for the xhigh_po bodies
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
ICHARGE inject 0 dc 0 ac 1 pulse(0 {-charge/50p} 5n 1p 1p 49p 1)
VCHARGE in inject dc 0

* XHIGH_PO BODY NOISE
* ngspice gives the body of the kit's res_xhigh_po no thermal noise. carrel.benches.noise puts a
* noise-only 4kT/R stand-in across every body here; run bare, this deck reads ENC low.

* The kit's xhigh_po body falls to a negative resistance beyond about 10 V across a segment, so Newton or gmin
* stepping from zero can settle volts outside the rails (at tt_m40, at ss_ll_m40 in a transient,
* and in two of 40 mismatch samples at tt_27). A nodeset of every net at its tt_27 level steers
* the solver to the real point at every corner.
.include $ROOT/benches/channel_nodeset.spice

.control
noise v(out) ICHARGE dec 40 1k 1g 1
setplot noise2
print all
setplot noise1

tran 20p 300n
meas tran base avg v(out) from=4n to=5n
meas tran delivered integ i(vcharge) from=4n to=6n
let swing = v(out) - base
let peak = vecmax(abs(swing))
let electrons = abs(delivered) / 1.602176634e-19
let per_electron = peak / electrons
let enc_e = noise2.onoise_total / per_electron
let per_electron_nv = per_electron * 1e9
echo "per_electron_nv = $&per_electron_nv"
echo "enc_e = $&enc_e"
.endc
.end
