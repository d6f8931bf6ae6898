preamp_channel linearity: peaks of impulses from -5 to -150 fC at out, stage1 and stage2 against the least-squares line through the origin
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
* PEAKS IN MV, ZERO UNTIL MEASURED
* A net that is missing leaves its stage flat.
let peaks = 0 * vector(7)
let stage1_peaks = 0 * vector(7)
let stage2_peaks = 0 * vector(7)
let count = 0

foreach charge -5f -10f -20f -40f -80f -120f -150f
  alterparam charge = $charge
  reset
  tran 20p 300n
  meas tran base avg v(out) from=4n to=5n
  meas tran stage1_base avg v(xdut.stage1) from=4n to=5n
  meas tran stage2_base avg v(xdut.stage2) from=4n to=5n
  meas tran delivered integ i(vcharge) from=4n to=6n
  let swing = v(out) - base
  let high = vecmax(swing)
  let low = vecmin(swing)
  let peak = high
  if -low > high
    let peak = low
  end
* STAGE 1, POSITIVE FOR THESE CHARGES
  let stage1_swing = v(xdut.stage1) - stage1_base
  let stage1_high = vecmax(stage1_swing)
  let stage1_low = vecmin(stage1_swing)
  let stage1_peak = stage1_high
  if -stage1_low > stage1_high
    let stage1_peak = stage1_low
  end
* STAGE 2, NEGATIVE FOR THESE CHARGES
  let stage2_swing = v(xdut.stage2) - stage2_base
  let stage2_high = vecmax(stage2_swing)
  let stage2_low = vecmin(stage2_swing)
  let stage2_peak = stage2_high
  if -stage2_low > stage2_high
    let stage2_peak = stage2_low
  end
  let const.charges[const.count] = abs(delivered) * 1e15
  let const.peaks[const.count] = peak * 1e3
  let const.stage1_peaks[const.count] = stage1_peak * 1e3
  let const.stage2_peaks[const.count] = stage2_peak * 1e3
  let const.count = const.count + 1
end

* LINE THROUGH THE ORIGIN
setplot const
let slope = mean(charges * peaks) / mean(charges * charges)
let line = slope * charges
let deviation = 100 * abs(peaks - line) / abs(line)
let max_dev_pct = vecmax(deviation)
let slope_mv_fc = slope

* THE SAME LINE FOR EACH STAGE
* A stage with a peak under 0.01 mV (ten times ngspice's vntol) counts as flat, and its peaks as zero. The line
* of a flat stage is zero, so ngspice fails the divide, which voids the run, and the stage's figures are not printed.
let stage1_peaks = stage1_peaks * (vecmin(abs(stage1_peaks)) ge 0.01)
let stage2_peaks = stage2_peaks * (vecmin(abs(stage2_peaks)) ge 0.01)
let stage1_slope = mean(charges * stage1_peaks) / mean(charges * charges)
let stage1_line = stage1_slope * charges
let stage1_deviation = 100 * abs(stage1_peaks - stage1_line) / abs(stage1_line)
let stage1_dev_pct = vecmax(stage1_deviation)
let stage1_slope_mv_fc = stage1_slope
let stage2_slope = mean(charges * stage2_peaks) / mean(charges * charges)
let stage2_line = stage2_slope * charges
let stage2_deviation = 100 * abs(stage2_peaks - stage2_line) / abs(stage2_line)
let stage2_dev_pct = vecmax(stage2_deviation)
let stage2_slope_mv_fc = stage2_slope

print charges peaks deviation
print charges stage1_peaks stage1_deviation
print charges stage2_peaks stage2_deviation
echo "slope_mv_fc = $&slope_mv_fc"
echo "max_dev_pct = $&max_dev_pct"
if stage1_dev_pct >= 0
  echo "stage1_slope_mv_fc = $&stage1_slope_mv_fc"
  echo "stage1_dev_pct = $&stage1_dev_pct"
end
if stage2_dev_pct >= 0
  echo "stage2_slope_mv_fc = $&stage2_slope_mv_fc"
  echo "stage2_dev_pct = $&stage2_dev_pct"
end
.endc
.end
