preamp_channel detector capacitance: charge gain at 5 and 15 pF in one run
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
ICHARGE inject 0 dc 0 pulse(0 {-charge/50p} 5n 1p 1p 49p 1)
VCHARGE in inject dc 0

* The kit's xhigh_po body falls to a negative resistance beyond about 10 V across a segment, so Newton or gmin
* stepping from zero can settle volts outside the rails (at tt_m40, at ss_ll_m40 in a transient,
* and in two of 40 mismatch samples at tt_27). A nodeset of every net at its tt_27 level steers
* the solver to the real point at every corner.
.include $ROOT/benches/channel_nodeset.spice

.control
setplot const
let gains = vector(2)
let count = 0

foreach detector 5p 15p
  alterparam cdet = $detector
  reset
  tran 20p 300n
  meas tran base avg v(out) from=4n to=5n
  meas tran delivered integ i(vcharge) from=4n to=6n
  let swing = v(out) - base
  let high = vecmax(swing)
  let low = vecmin(swing)
  let peak = high
  if -low > high
    let peak = low
  end
  let const.gains[const.count] = peak * 1e3 / (abs(delivered) * 1e15)
  let const.count = const.count + 1
end

setplot const
let gain_5p_mv_fc = gains[0]
let gain_15p_mv_fc = gains[1]
let gain_change_pct = 100 * abs(gain_5p_mv_fc - gain_15p_mv_fc) / abs(gain_15p_mv_fc)
echo "gain_5p_mv_fc = $&gain_5p_mv_fc"
echo "gain_15p_mv_fc = $&gain_15p_mv_fc"
echo "gain_change_pct = $&gain_change_pct"
.endc
.end
