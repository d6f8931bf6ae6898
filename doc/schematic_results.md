# Channel results on the schematic

The channel's benches run through `signoff run signoff/preamp.toml` on the schematic netlist (`build/netlist/preamp_channel.spice`), at the 15 locked corners and, for the mismatch row, 40 fixed-seed samples at tt_27. The channel has no layout yet, so signoff holds every row to the schematic (the ROW/schematic items) and fails the extracted item of each row, which stands in `signoff/pending` until the layout exists. The figures of the results come from one run on the 8-core machine, on commit e5a06d5, with `-j 8` (spec check 492 s), after every device of the sizing was given a size that its primitive draws. The run before that change (commit f228ab6, spec check 504 s) is quoted where a figure moved.

## Benches

Every deck instantiates `preamp_channel`, takes `{vdd}` from the corner and includes `benches/channel_nodeset.spice` (below). The charge is a 50 ps current pulse in parallel with the detector, and each deck divides by the charge that it integrates through a 0 V source in series with the pulse, so the figures hold the specification's -40 fC exactly.

| bench | deck | analysis | figures |
|---|---|---|---|
| impulse | `benches/impulse.sp` | transient, -40 fC | gain_mv_fc, rise_ns, fall_ns |
| noise | `benches/noise.sp` through `carrel.benches.noise` | .noise from 1 kHz to 1 GHz, 40 points a decade, and the -40 fC transient | enc_e, and the ENC of each device and resistor alone |
| linearity | `benches/linearity.sp` | transients of -5, -10, -20, -40, -80, -120 and -150 fC with alterparam, peaks at out, stage1 and stage2 | max_dev_pct, slope_mv_fc; stage1_dev_pct, stage1_slope_mv_fc, stage2_dev_pct, stage2_slope_mv_fc, not judged |
| zin | `benches/zin.sp` | AC at 100 kHz, no detector | zin_ohm |
| op | `benches/op.sp` | operating point, and 40 mismatch samples at tt_27 | idd_ma, vout_mv, the Vds of each input device and the cascode, the Vsd of each load |
| cdet | `benches/cdet.sp` | the impulse at 5 and 15 pF in one run | gain_change_pct |
| injection | `benches/injection.sp` | a -0.3914 V step on tin after a -40 fC impulse, in one run | injection_error_pct |
| silicon | `benches/silicon.py` | operating point with every xhigh_po body at its silicon value for the corner's temperature | idd_ma |
| startup | `benches/startup.sp` | both supplies ramped from 0 V in 10 us, no nodeset, to 110 us | startup_error_mv, settled_change_mv |

The linearity deck takes the peak of each net as its largest excursion from its own baseline (average from 4 to 5 ns), with sign: stage1 swings positive for these charges, stage2 negative and out positive. Each net gets the same least-squares line through the origin, slope = sum(q p) / sum(q q), and the largest |p - slope q| / |slope q| in percent. signoff judges max_dev_pct, the figure of out, alone. The stage figures are printed so that we can read the linearity budget stage by stage. A stage with a peak under 0.01 mV, or with no net of its name, counts as flat. Its line is then zero, ngspice fails the divide, the run is void, and the deck prints no figure for that stage.

The noise bench is a command. ngspice gives the body of the kit's res_xhigh_po no thermal noise, so `carrel.benches.noise` measures the body of every xhigh_po in the netlist that signoff hands it, at the corner, and puts a noise-only 4kT/R stand-in across each body before it runs the deck. The silicon bench rescales each body by the kit's tc1 and tc2, which ngspice leaves out of the body (review case S2).

Our own measurement code in the decks (baseline, peak, 10-90% edges, the least-squares line, the gain change and the injection error) is tested in `tests/test_benches.py`. Those tests run each deck as written with a stand-in channel of ideal sources whose output is a known trapezoid, edges in both orders, negative-going pulses, compression just either side of 3%, and flat or stepped outputs that must fail. The linearity tests use a stand-in that also drives stage1 and stage2 (`tests/cases/benches/stages_channel.spice`): straight stages give 0%, stage 1 compressed by 5% at 150 fC gives the hand figure of 4.182%, unequal stage compressions in both orders keep their labels, and a flat stage, a stage under the floor and a channel without stage2 must fail.

## Operating point

The kit's xhigh_po body turns to a negative resistance beyond about 10 V across a segment, which allows solutions with nodes volts outside the rails. We saw them from plain Newton at tt_m40, from gmin stepping in two of 40 mismatch samples at tt_27 (6.7 mA, the output at -0.93 V), from a nodeset of only the four signal nets in the impulse transient at ss_85 and ss_ll_m40, and from gmin stepping at reltol 1e-4 as an error printed on the way, which voids a run in signoff. Every bench now includes `benches/channel_nodeset.spice`, a nodeset of every named net at its tt_27 level to 10 mV, generated from the DC table's tt_27 point by `python -m designs.preamp.nodeset`. With it every run of this page converged without an error at every corner and sample. The start-up bench sets no node and shows that the supply ramp reaches the same point.

## Results

Margins are taken at the worst corner, against the limit.

| row | limit | worst | corner | margin | status |
|---|---|---|---|---|---|
| charge_gain | 1.4 to 2.8 mV/fC | 1.712 mV/fC (2.288 at ff_ll_m40) | ff_hh_85_1v14 | 0.31 mV/fC | met |
| rise_time | 10 ns | 8.36 ns | ss_hh_85 | 1.64 ns | met |
| supply_current | 1.0 mA | 0.856 mA | fs_85 | 0.144 mA | met |
| enc | 3000 e- | 2861 e- | ss_hh_85 | 139 e- (4.6%) | met |
| linearity | 3% | 6.21% | fs_m40 | -3.21% | missed at 8 corners |
| area | 10000 um2 | | | | no layout |
| enc_stretch | 2000 e- | 2861 e- | ss_hh_85 | | missed (stretch) |
| input_impedance | 200 ohm | 93.3 ohm | ff_hh_85_1v14 | 107 ohm | met (stretch) |
| fall_time | 30 ns | 19.3 ns | ff_hh_85_1v14 | 10.7 ns | met (stretch) |
| cdet_gain_change | 15% | 13.1% | ss_ll_m40 | 1.9% | met (stretch) |
| quiescent_output_mismatch | 20 mV sigma | 5.40 mV | tt_27, 40 samples | 14.6 mV | met (stretch) |
| supply_current_silicon | 1.0 mA | 0.9914 mA | fs_85 | 8.6 uA | met |
| startup | 10 mV | 0.030 mV | fs_m40 | | met |
| startup_settled | 1 mV | 0.00025 mV | ff_hh_85_1v14 | | met |
| test_injection | -2 to 2% | -0.060% | fs_85 | 1.94% | met at the 11 nominal-capacitor corners |
| headroom_input1 | 170 mV | 191.6 mV | sf_85 | 21.6 mV | met |
| headroom_cascode1 | 170 mV | 203.2 mV | sf_85 | 33.2 mV | met |
| headroom_input2 | 170 mV | 644.9 mV | sf_85 | 474.9 mV | met |
| headroom_input3 | 170 mV | 180.3 mV | sf_85 | 10.3 mV | met |
| headroom_load1 | 300 mV | 431.1 mV | fs_m40 | 131.1 mV | met |
| headroom_load2 | 300 mV | 309.6 mV | fs_m40 | 9.6 mV | met |
| headroom_load3 | 300 mV | 569.2 mV | fs_m40 | 269.2 mV | met |

- Every binding row but linearity is met on the schematic at all 15 corners. Linearity keeps `preamp:spec:linearity/schematic` in `signoff/pending` with its best figure and the attempts.
- Two rows are met by a thin margin. The silicon supply current at fs_85 leaves 8.6 uA, and ENC at ss_hh_85 leaves 139 e- (4.3 uA and 81 e- at f228ab6). With the drawn stage-1 cell, as extracted, in place of its schematic, the channel misses ENC at the 85 C corners and the rise time at ss_hh_85.
- The test-injection row runs at the 11 corners that leave the capacitors nominal. At the four rescap corners the MIM moves with the kit (+14.6% at ss_hh_85, -13.3% at ff_ll_m40 in an earlier run of the same deck), which a calibration at the typical corner takes out.
- The own rows on headroom use node voltages only, so they will hold the extracted netlist too. Their limits are 100 mV over the largest input-device Vdsat (70 mV at 85 C) and 50 mV over the largest load Vdsat (243 mV at fs_85), both from a run of the op bench with the devices' own vdsat at every corner.

## What was changed to get here

- **Filters on vbn and vbo.** In the first full run ENC read 3000.4 e- at ss_hh_85, just over the limit. The noise bench's parts showed 720 e- from the bias cell there, most of it from the references and branches of vbn and vbo, the two bias lines without a filter. Each now has 500 kohm of xhigh_po into the gates it drives, like vbp. ENC at ss_hh_85 fell to 2919 e-, and the bias cell's devices now hold under 0.1% of the noise power at tt_27. Linearity moved from 6.47 to 6.39% and the quiescent-output sigma from 4.86 to 5.45 mV, and no other row's worst figure moved by more than 1%.
- **The charge of the analysis's pulse.** The analysis's pulse source was 48 ps wide with 1 ps edges and delivered 39.2 fC in place of 40 fC, so its gains read 2% low and its ENC 2% high. It now delivers 40 fC, and `doc/analysis.md` was made again.
- **The nodeset**, described above.
- **Drawable sizes** (e5a06d5). Every device was given a size that its primitive draws: even finger counts, fingers on the 5 nm grid that hold a source and a drain track, the vbp diode and the loads in one 5 um finger, the start-up pull-up at the narrowest unit with its gate on the core diode, and the vbn, vbs and vbo references and the offset sinks at widths chosen so that the channel's currents and drain levels stay within a few mV of f228ab6's (the sizing file gives each reason). From f228ab6 to e5a06d5 ENC at ss_hh_85 went from 2919 to 2861 e-, the silicon supply current at fs_85 from 0.9957 to 0.9914 mA, linearity at fs_m40 from 6.39 to 6.21% (over 3% at eight corners, nine before), headroom_input3 from 177.4 to 180.3 mV and headroom_load2 from 311.3 to 309.6 mV. The fbcell_loop bench's diodes were redrawn in the fingers of the devices they bias, and its rows read A1 46.7, Vds 305.8 mV and Vsd 304.2 mV at their worst corners.

## Linearity

The deviation comes from the top of the pulse. For -150 fC at fs_m40 the stage-1 drain rises from 0.78 to 0.95 V and the stage-3 drain to 1.00 V, where each load (Vdsat 0.16 V at -40 C) leaves saturation. The peak per fC at the stage-1 output falls 5.5% from -5 to -150 fC there, and 8.3% at the channel output. At tt_27 it rises 0.9% at the stage-1 output and falls 2.8% at the channel output. These come from a probe deck of the stage peaks, run at both corners before the vbn and vbo filters and not kept. The stage-1 drain's level is the output level plus the native follower's Vgs plus the shift, and the follower's Vgs spans 263 mV over the corners (+72 mV at fs_m40, -191 mV at sf_85), while the PTAT shift moves only 75 mV the other way. We estimate that a shift which tracked the follower's Vgs could give the cold corners about 100 mV more room without taking it from sf_85, where the cascode has 212 mV. That is a change to the bias cell and goes through a design review first. The attempts so far are recorded in the pending row.

## Proofs

`python -m designs.preamp.analysis.proofs` (`make proofs`, and the last step of `make test`) runs the impulse and noise benches through `signoff sim` at tt_27 with 15 pF and compares them with the models.

| proof | bench | model | error | tolerance |
|---|---|---|---|---|
| charge gain, against the lcapy transfer function of the three stages with their shared bias nodes | 2.045 mV/fC | 2.024 mV/fC | -1.0% | 15% |
| ENC, against the hand noise formula | 2586 e- | 2578 e- | -0.3% | 25% |
| stage-1 input device | 1659 e- | 1653 e- | -0.3% | 25% |
| stage-1 load | 915 e- | 909 e- | -0.6% | 25% |
| Rf1, four segments | 622 e- | 625 e- | +0.6% | 25% |
| Rs2, two segments | 597 e- | 601 e- | +0.8% | 25% |
| stage-1 shift sink | 597 e- | 595 e- | -0.3% | 25% |
| stage-3 offset sink | 595 e- | 592 e- | -0.5% | 25% |

Every term with 5% of the noise power or more is judged. The smaller ones are printed by the proof and left unjudged, and the bias core, the vbc divider, the filter gates and the start-up devices have no hand term (together under 0.2% of the power). The figures are from a proof run (`make proofs`, 56 s) on commit e5a06d5, the tree of the table above. With every bias node held at AC ground the lcapy gain read 2.451 mV/fC (+19%) at f228ab6, so the shared bias nodes are needed for the proof to pass.

## signoff's table

The table that this run wrote to its `spec/table.md`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak output above its baseline for a -40 fC impulse, divided by 40 fC; a negative-going output gives a negative gain | at least 1.4, at most 2.8 | 1.7115 | mV/fC | ff_hh_85_1v14 cdet=15p cload=1p | 1.7115 | 2.2884 | met on the schematic |
| 10-90% rise of the output pulse for a -40 fC impulse | at most 10 | 8.3588 | ns | ss_hh_85 cdet=15p cload=1p | 5.3883 | 8.3588 | met on the schematic |
| quiescent current drawn from every supply pin of one channel together, bias included | at most 1 | 0.85573 | mA | fs_85 | 0.56237 | 0.85573 | met on the schematic |
| rms output noise integrated from 1 kHz to 1 GHz, divided by the peak output per electron of the -40 fC impulse response | at most 3000 | 2861 | e- rms | ss_hh_85 cdet=15p cload=1p | 2243.6 | 2861 | met on the schematic |
| largest deviation of the peak output from the least-squares line through the origin, over impulses from -5 to -150 fC, as a share of the line's value at that charge | at most 3 | 6.2088 | % | fs_m40 cdet=15p cload=1p | 0.93006 | 6.2088 | missed on the schematic |
| bounding box of the whole channel layout, bias and test-injection capacitor included (0.010 mm2) | at most 10000 |  | um2 |  |  |  | not measured |
| as enc | at most 2000 | 2861 | e- rms | ss_hh_85 cdet=15p cload=1p | 2243.6 | 2861 | missed on the schematic (stretch) |
| magnitude of the impedance looking into the input pin at 100 kHz, detector capacitance removed | at most 200 | 93.337 | ohm | ff_hh_85_1v14 cload=1p | 50.773 | 93.337 | met on the schematic (stretch) |
| 90-10% fall of the output pulse for a -40 fC impulse | at most 30 | 19.336 | ns | ff_hh_85_1v14 cdet=15p cload=1p | 10.047 | 19.336 | met on the schematic (stretch) |
| \|gain at 5 pF - gain at 15 pF\| / gain at 15 pF, both measured as charge_gain in one run | at most 15 | 13.137 | % | ss_ll_m40 cload=1p | 8.4457 | 13.137 | met on the schematic (stretch) |
| standard deviation of the quiescent output over 40 fixed-seed mismatch samples | at most 20 | 5.4047 | mV | tt_27, sigma of 40 samples | 5.4047 | 5.4047 | met on the schematic (stretch) |
| open-loop gain from in to out at 100 kHz, loaded by Rf1 and a 1 kohm stage-2 input resistor (review case S1) | at least 40 | 46.669 | V/V | sf_85 | 46.669 | 163.5 | met |
| drain-source voltage of the input device at the operating point | at least 300 | 305.82 | mV | sf_85 | 305.82 | 327.79 | met |
| source-drain voltage of the load at the operating point, less the 140 mV drain swing of a -150 fC pulse | at least 200 | 304.21 | mV | fs_m40 | 304.21 | 703.07 | met |
| supply_current with every res_xhigh_po body at its silicon value for the corner's temperature, from the kit's tc1 and tc2, which ngspice leaves out of the body (review case S2) | at most 1 | 0.99144 | mA | fs_85 | 0.47648 | 0.99144 | met on the schematic |
| output 100 us after both supplies ramp from 0 V in 10 us, every node starting at 0 V with no nodeset, against the operating point (review case C9) | at most 10 | 0.029553 | mV | fs_m40 | 5.9798e-09 | 0.029553 | met on the schematic |
| change of the output over the last 20 us of the start-up run | at most 1 | 0.00025492 | mV | ff_hh_85_1v14 | 3.317e-06 | 0.00025492 | met on the schematic |
| peak of the pulse from a -0.3914 V step on tin, through the MIM capacitor's hand value of 102.2 fF (-40 fC), against the peak of a -40 fC impulse | at least -2, at most 2 | -0.060254 | % | fs_85 cdet=15p cload=1p | -0.060254 | -0.033864 | met on the schematic |
| drain-source voltage of the stage-1 input device at the operating point, at least 100 mV over the largest Vdsat of the channel's input devices (70 mV, at 85 C) | at least 170 | 191.56 | mV | sf_85 | 191.56 | 228.26 | met on the schematic |
| drain-source voltage of the stage-1 cascode at the operating point, at least 100 mV over the largest Vdsat of the channel's input devices (70 mV, at 85 C) | at least 170 | 203.18 | mV | sf_85 | 203.18 | 540.61 | met on the schematic |
| drain-source voltage of the stage-2 input device at the operating point, at least 100 mV over the largest Vdsat of the channel's input devices (70 mV, at 85 C) | at least 170 | 644.86 | mV | sf_85 | 644.86 | 890.42 | met on the schematic |
| drain-source voltage of the stage-3 input device at the operating point, at least 100 mV over the largest Vdsat of the channel's input devices (70 mV, at 85 C) | at least 170 | 180.27 | mV | sf_85 | 180.27 | 630.81 | met on the schematic |
| source-drain voltage of the stage-1 load at the operating point, at least 50 mV over the largest Vdsat of the loads (243 mV, at fs_85) | at least 300 | 431.13 | mV | fs_m40 | 431.13 | 805.26 | met on the schematic |
| source-drain voltage of the stage-2 load at the operating point, at least 50 mV over the largest Vdsat of the loads (243 mV, at fs_85) | at least 300 | 309.58 | mV | fs_m40 | 309.58 | 555.14 | met on the schematic |
| source-drain voltage of the stage-3 load at the operating point, at least 50 mV over the largest Vdsat of the loads (243 mV, at fs_85) | at least 300 | 569.19 | mV | fs_m40 | 569.19 | 1019.7 | met on the schematic |
