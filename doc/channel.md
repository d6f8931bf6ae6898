# Preamplifier channel netlist

The channel `preamp_channel` is three gain cells in a row, the bias cell that feeds them, five bias filters and the test-injection capacitor. It exists as a netlist only (`build/netlist/preamp_channel.spice`, from `designs/preamp/templates/preamp_channel.spice.j2`); the layout follows with the primitives. Every element is a kit device: no source, controlled source or ideal passive appears in any cell.

| pin | direction | function |
|---|---|---|
| in | input | detector input, at the stage-1 input level |
| tin | input | test-injection step, through the MIM capacitor into `in` |
| out | output | output pulse, positive for a negative input charge |
| vdd | supply | 1.2 V for stages 1 and 2 and the bias cell |
| vdd_out | supply | 1.2 V for stage 3 alone |
| vss | ground | ground and the only substrate tie |

## Stages

All three stages are renders of one template, `designs/preamp/templates/fbcell.spice.j2`. An option is present when its device is in the stage's section of `designs/preamp/sizing.toml`, and each option adds its bias pin.

| option | devices | pin | stage 1 | stage 2 | stage 3 |
|---|---|---|---|---|---|
| cascode | `cascode` | vbc | yes | | |
| shift network | `shift`, `bypass`, `shift_sink` | vbs | 31 kohm, 20 by 20 um bypass | | 5 kohm |
| Miller capacitor | `miller`, input to drain | | 12 by 12 um | 6 by 6 um | 8 by 8 um |
| series input resistor | `series` | | | Rs2, 6 kohm | Rs3, 10 kohm |
| feedback resistor | `feedback` | | Rf1, 9 kohm | Rf2, 27 kohm | Rf3, 10 kohm |
| offset current | `offset`, a sink on the input node | vbo | | 7 uA | 20 uA |

Stage 1 renders to the signed-off `fbcell` line for line, so the channel carries the same cell that `signoff/preamp.toml` judges. Stage 2 is `fbcell_stage2` and stage 3 `fbcell_stage3`. Every size comes from `designs/preamp/sizing.py`, which writes `designs/preamp/sizing.toml` with the reason for each value.

The Miller capacitors set the pulse shape. Cm1 makes the stage-1 loop's pole independent of A1 and holds down the input step of a large charge, which the weak-inversion input device would otherwise turn into a gain that grows with the charge. Cm2 sets the stage-2 pole, and with it a rise time near 7 ns, slow enough to keep the input device's series noise in the specification's budget. Rf2 / Rs2 is 4.5, which stage 2's finite loop gain brings to about -3.5 to -3.9 (closed-loop AC in the review of the channel sizing), and stage 3 runs at -1.

Stages 2 and 3 have no cascode, because with the stage-1 level plan their loads had no headroom (review case C3). Stage 2 has no shift either. Its output stands 141 to 224 mV above its input and swings down, and its drain sits at 0.65 to 0.89 V, so the input device keeps more than 0.3 V at the bottom of a 350 mV swing. Stage 3 keeps a shift of 19 to 30 mV, which holds its input device 180 mV at sf_85, 118 mV over its Vdsat.

The stage-2 and stage-3 input devices run at 1.25 times the stage-1 input's current density. At equal density the stage-2 input sat 8 mV under stage 1's, since its drain stands 0.4 V higher and the short device's threshold falls with Vds. Rf2 / Rs2 took that to 47 mV at the stage-2 output. With the denser stage 2 the stage-1 output stands -2 to +4 mV from the stage-2 input over the corners.

## Bias cell

`preamp_bias` is a subcircuit of its own, so that the four-channel array can share one.

- **Core.** A beta multiplier: a diode-connected nfet and one eight times wider with an xhigh_po resistor in its source, closed by a pair of equal pfets. The wide device runs in weak inversion, so the resistor holds a voltage proportional to absolute temperature (59 to 88 mV over the locked corners in a DC run of the first channel sizes, whose core was the same) and the core current is that voltage over an xhigh_po resistor, 4.33 uA at tt_27.
- **vbp** is the core's own pfet diode, one unit of two 5 um fingers. Every device on vbp has 5 um fingers, so stage 1 (160 fingers) carries 80 times the core current. With 10 um load fingers, in another bin of the kit's model than the 5 um diode's, the channel drew 16% less at sf_m40 (0.486 against 0.576 mA with diode and loads both in 10 um fingers, in DC runs outside the analysis), so the loads are drawn in the diode's finger.
- **Branches.** Three pfets of one unit each feed the diodes of vbn (follower sinks), vbs (shift sinks) and vbo (offset sinks), and one of two units feeds the vbc multiplier. The diode, the core mirror and the branches are one matched row in the layout (the `vbp_mirror` group of the sizing).
- **vbc** comes from a Vgs multiplier on a replica of the stage-1 cascode: two resistors of one kind hold vbc at 1.5 times the replica's Vgs. The input device's Vds is then about half a Vgs, which falls when hot, where the cascode needs the room, and does not move with the resistor corner.
- **Start-up.** A long pfet with its gate on the core diode pulls the `start` node up while the core is off, and a switch from vbp into the core diode then draws current. Once the core runs, the diode's voltage turns the pull-up down and a sense device on the diode's gate holds `start` near vss (0 to 22 mV, DC table) and the switch is off. The gate was at vss while the pull-up was one 0.42 um finger; the narrowest unit that the array draws, two fingers of 0.975 um at L = 20 um, would draw about five times the current with its gate at vss (1.43 against 0.30 uA at tt_27 and 1.98 against 0.42 uA at fs_85, in a DC run of the single device with 1.2 V across it, outside the analysis).
- **Offsets.** Both offset sinks are fingers of one mirror on vbo at L = 4 um, so their ratio is Rf2 / Rs3 = 2.7 and the stage-3 input current from Rs3 is cancelled over every corner. They lift the stage-2 output about 0.2 V, which leaves its input device room at the bottom of its swing.

Every bias line is filtered in the channel by 500 kohm of xhigh_po. vbp is held by the gates of the three loads (about 20 pF), vbn by the follower sinks' gates and vbo by the offset sinks' gates, and vbs and vbc each by a 10 by 10 um nfet gate. Before vbn and vbo were filtered, the bias cell gave 720 e- of ENC at ss_hh_85, most of it from the reference devices and branches of those two lines, and the channel read 3000.4 e- there in the noise bench. With the filters it reads 2919 e- (Results on the schematic, below). The vbc filter matters twice: the multiplier's resistors are the noisiest source of the bias cell, and with vbc at AC ground Cm1 damps the stage-1 loop (an unfiltered vbc left a 15% undershoot).

## Operating point

The DC table in `doc/analysis.md` (Channel operating point) gives every node, device and branch of this netlist at the 15 locked corners, and its start-up from a supply ramp. The pulses, noise, silicon resistances, planted faults and area follow it there (Channel figures). From those tables:

| figure | range over the corners | limit or target |
|---|---|---|
| stage inputs | 0.406 to 0.561 V | |
| output less the stage-3 input | -1 to +18 mV | |
| input device Vds over its Vdsat | 118 mV or more (stage 3 at sf_85) | 100 mV |
| stage-1 input device Vds | 192 to 228 mV | |
| cascode Vds | 203 mV or more (sf_85) | |
| supply current | 0.562 to 0.856 mA, 0.710 mA at tt_27 | 0.72 mA at tt_27, 0.90 mA |
| supply current at 85 C, silicon resistances | 0.972 to 0.991 mA | 1.0 mA |
| charge gain | 1.712 to 2.289 mV/fC | 1.6 to 2.4 mV/fC |
| 10-90% rise | 5.39 to 8.36 ns | 8 ns |
| ENC at 15 pF | 2243 to 2860 e- | 2600 e-, limit 3000 e- |
| linearity, -5 to -150 fC | 0.85 to 6.73% | 3% |
| gain change 5 to 15 pF | 8.4 to 13.1% | 15% (stretch) |

Rise, gain, ENC and supply current meet the specification at every corner on the schematic, and the rise misses its 8 ns target at ss_hh_85 and ff_hh_85_1v14. ENC misses its 2600 e- target at every 85 C corner. Linearity misses at eight corners, worst at -40 C, and stands in `signoff/pending` with the attempts that were made. The figures of this table are the analysis's (five charges); the benches that signoff runs give the same picture (`doc/schematic_results.md`). The trade between them runs through Cm1: a larger Cm1 holds the input step of a large charge and improves linearity, and costs ENC because the gain falls faster than the noise.

Every operating point of the analysis is taken only when it lies inside the rails. The DC table tries source stepping, gmin stepping and plain Newton in turn (`designs/preamp/analysis/dc.py`), because each of them landed at some corner and sizing on a solution with nodes at several volts, and the pulse, noise and supply decks start from a nodeset of every node of that point. The signoff benches cannot choose a method per corner, so every one of them includes `benches/channel_nodeset.spice`, a nodeset of every named net at its tt_27 level, generated from this table's tt_27 point (`python -m designs.preamp.nodeset`). The kit's xhigh_po body turns to a negative resistance beyond about 10 V across a segment, which is what allows those solutions.

Without its start-up switch the core stays off through the supply ramp at the six -40 C corners, and the channel then rests with no load current. Leakage starts it at the 27 and 85 C corners. With the first channel sizes it stayed off at 11 of the 15 corners and leakage started it only at tt_85, ff_85, fs_85 and ff_hh_85_1v14; which of the drawable sizes made the difference was not isolated. The operating point finds the running state at every corner even without the switch, so only the ramp shows the fault. These runs were made with the DC table's ramp on a copy of the netlist with the switch line removed, outside the analysis; a test repeats the tt_m40 case, where the copy stays off, and the tt_27 case, where it starts, on every build (`tests/test_dc.py`).
