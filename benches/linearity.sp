preamp_channel linearity: peaks of impulses from -5 to -150 fC against the least-squares line through the origin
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
let charges = vector(7)
let peaks = vector(7)
let count = 0

foreach charge -5f -10f -20f -40f -80f -120f -150f
  alterparam charge = $charge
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
  let const.charges[const.count] = abs(delivered) * 1e15
  let const.peaks[const.count] = peak * 1e3
  let const.count = const.count + 1
end

* LINE THROUGH THE ORIGIN
setplot const
let slope = mean(charges * peaks) / mean(charges * charges)
let line = slope * charges
let deviation = 100 * abs(peaks - line) / abs(line)
let max_dev_pct = vecmax(deviation)
let slope_mv_fc = slope
print charges peaks deviation
echo "slope_mv_fc = $&slope_mv_fc"
echo "max_dev_pct = $&max_dev_pct"
.endc
.end
