preamp_channel test injection: the pulse of a step on tin against the pulse of the same charge as an impulse
.param vdd=1.2 cdet=15p cload=1p charge=-40f step=0
* Hand value of the 7 x 7 um cap_mim_m3_1: the kit's nominal 2 fF/um2 over the drawn sides, each
* grown by the kit's 0.15 um, so 102.2 fF. A step of -0.3914 V on tin then gives -40 fC.

* SUPPLY
Vdd vdd 0 {vdd}
Vddout vdd_out 0 {vdd}
Vtin tin 0 pwl(0 0.5 5n 0.5 6n {0.5 + step})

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
let peaks = vector(2)
let charges = vector(2)
let count = 0

* IMPULSE, THEN THE STEP ON TIN
foreach case 0 1
  if $case eq 0
    alterparam charge = -40f
    alterparam step = 0
  else
    alterparam charge = 0
    alterparam step = -0.3914
  end
  reset
  tran 20p 300n
  meas tran base avg v(out) from=4n to=5n
  meas tran delivered integ i(vcharge) from=4n to=6n
  meas tran injected integ i(vtin) from=4n to=100n
  let swing = v(out) - base
  let high = vecmax(swing)
  let low = vecmin(swing)
  let peak = high
  if -low > high
    let peak = low
  end
  let const.peaks[const.count] = peak
  let const.charges[const.count] = (abs(delivered) + abs(injected)) * 1e15
  let const.count = const.count + 1
end

setplot const
let impulse_mv = peaks[0] * 1e3
let injection_mv = peaks[1] * 1e3
let injected_fc = charges[1]
let injection_error_pct = 100 * (injection_mv - impulse_mv) / abs(impulse_mv)
echo "impulse_mv = $&impulse_mv"
echo "injection_mv = $&injection_mv"
echo "injected_fc = $&injected_fc"
echo "injection_error_pct = $&injection_error_pct"
.endc
.end
