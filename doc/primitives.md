# Primitives

The primitives are rows of MOS units placed and routed with laygo2 on grids that we work out from the kit's rules. A unit is two fingers that share their drain, with a source column at each edge that the next unit shares, so a row of units is one diffusion. The mirror, the differential pair and the MOS array are all one generator (`carrel.primitives.array.mos_array`) fed with a different pattern of units, and each writes its netlist from the same pattern as its layout. The resistor array, the guard ring and the decap filler sit on the same grids and templates.

## Grids

Every width below holds the cut of the metal above or below with its enclosure beside the wire, and every pitch adds the metal's spacing (`carrel/tech/grids.py`).

| metal | direction in a row | width nm | pitch nm | set by |
|---|---|---:|---:|---|
| li | vertical | 170 | 340 | li.1, ct.1, li.3 |
| met1 | vertical, on the poly pitch | 260 | 400 | via.1a, via.4a, ct.1, m1.4, m1.2 |
| met2 | horizontal tracks | 280 | 420 | via2.1a, via2.4, via.1a, m2.4, m2.2 |
| met3 | vertical, halfway between columns | 330 | 630 | via2.1a, m3.4, via3.1a, via3.4, m3.2 |
| met4 | horizontal | 330 | 630 | via3.1a, m4.3, m4.1, m4.2 |

The poly pitch is the gate length plus a diffusion contact and its licon.11 spacing on both sides, 630 nm at L = 0.35 um and 1280 nm at L = 1 um. The placement grid of a row kind is that pitch by the row height, and the met1 columns of the met1-met2 grid sit on it. A row's met3 lines stand halfway between the columns, clear of the via1 pads, so the met2-met3 grid has the same pitch with an offset of half of it. The vias are laygo2 templates of klayout.db cells whose pads are long along their own wire (via1: met1 260 x 320 nm, met2 320 x 260 nm).

## Row plan

A row is measured from its body rail, a tap strip with met1 on it at height 0. The vertical plan of every row kind follows from the rules and the finger width (`carrel.devices.row.RowPlan`):

| part | height | reason |
|---|---|---|
| body rail | 0, 290 nm of tap with 230 nm of met1 | the tap strip of `carrel.devices.tap` |
| diffusion bottom | 445 nm, thin oxide | poly.6 from the gate to the tap, and difftap.3 |
| diffusion bottom | 1160 nm, native | 700 nm from the tap to the thick-oxide marker, hvntm.3, poly.8 |
| source and drain tracks | every met2 track with a via pad inside the diffusion | |
| gate contact | 300 nm over the diffusion | li.3 and m1.2 to the drain column under it |
| gate tracks | from the first track clear of the drain column | one a gate net of the row |
| row height | whole tracks, 140 nm of met1 spacing to the next rail | and 235 nm from the gate contact to the next row's tap (Magic's licon.9 + psdm.5a), which the met1 plan alone missed for fingers of 810 to 835 nm and every 420 nm on |

The gate contact stands over the drain column, so the gate pin and the drain column share one met1 track and the unit needs no extra width for its gate. A dummy unit joins the two in met1, so its gate, drain and sources all sit on the row's source net and signoff's LVS drops it as a shorted dummy. The ends of a row are templates one column wide that close the diffusion, the tap and the implants past the outer source column. A p-channel row draws its n-well over its whole row pitch, so rows stacked on the placement grid share one well.

## laygo2

The rows are placed with laygo2's `place` on the placement grid, and the straps, vias, met3 lines and pins are drawn with `route`, `via` and `pin` on the routing grids. laygo2 fails on one part, its GDS export. `laygo2.interface.gds` needs gdspy and hands each instance to it at its position only, so a mirrored unit would be written unmirrored (`tests/test_templates.py` shows the call). We draw the laygo2 design through klayout.db instead (`carrel.templates.Library.export`), with the project's layer map and the base cells of `carrel/devices`.

## Primitives

| primitive | pattern | nets | stops on |
|---|---|---|---|
| MOS array | rows of letters, one a unit, with dummy units at both ends of every row, or none for a single device with `dummies=0` | one Group a letter: drain, gate and source; a drain on the source net is a MOS capacitor | rows of unequal length, two sources in one row, a finger too narrow for its tracks, a net count over the met3 lines that fit, a gate length off the 10 nm step, `dummies=0` with two or more groups, an odd finger count (`units_of`) |
| current mirror | a symmetric row of reference and output units, spread evenly | in (reference drain and every gate), out, and vss or vdd | an output unit count that is not whole, two odd counts a row, which no symmetric row holds (the message gives the doubled reference count that makes both even), a gate length off the 10 nm step |
| differential pair | two rows, the second the first with the sides swapped, one shared source | d1, d2, g1, g2, tail, and the body | an odd unit count per side, a gate length off the 10 nm step |
| resistor array | res_xhigh_po segments of one body width in a row, a dummy segment at each end | r0, r1, sub | a body width the kit does not model, segments under 0.5 um, a connection other than series or parallel |
| guard ring | a closed p-tap ring on vss or n-tap ring on vdd round a box, with a label inside | vss or vdd | a box under 630 nm (p) or 1820 nm (n) across, or off the 5 nm grid, an empty label |
| decap filler | rows of nfet_01v8_lvt units that fill a box, gate on vdd, and with `mim` a MIM plate inside every gate | vdd, vss | a box under 2840 x 2115 nm, and with `mim` under 9000 x 2955 nm or a given gate length under 1890 nm or finger under 1560 nm |

A device whose matching does not matter (a MOS capacitor, a start-up device) may be drawn with `dummies=0`, and then its row ends close on its own outer source columns. The array refuses `dummies=0` where the pattern holds two groups, since those are drawn together to match. A group whose drain is its source net is a MOS capacitor: its drain columns take the row's source track, so it needs one track and its netlist line has drain, source and body on one net.

In the MOS primitives every net gets one met3 line over the whole array, and its port is labelled on that line in the top cell. Each source, drain and gate reaches its line by a met2 track and a via2. Every primitive stops on the kit name nokit, since its rules and grids are those of sky130A. The kit and the base devices take gate lengths in 5 nm steps, but a row takes them in 10 nm steps only, because its met3 lines stand half a poly pitch from the columns and an odd multiple of 5 nm would put them off the 5 nm grid.

## Test cells

| cell | device | finger um | L um | pattern | ports |
|---|---|---:|---:|---|---|
| prim_mirror | nfet_01v8_lvt | 4 | 1 | BAAB, 1:1 | in out vss |
| prim_mirror_1to4 | nfet_01v8_lvt | 4 | 1 | BBABB, 1:4 | in out vss |
| prim_diffpair | nfet_01v8_lvt | 2 | 0.5 | ABBA over BAAB | d1 d2 g1 g2 tail vss |
| prim_mos_array | pfet_01v8_lvt | 2 | 0.5 | ABBAABBA over BAABBAAB | da db ga gb vdd |
| prim_native_array | nfet_03v3_nvt | 2 | 0.5 | AAAA | gate out vdd vss |
| prim_moscap | nfet_01v8_lvt | 5 | 2 | AA over AA, no dummies, drain and source on vss | top vss |
| prim_bare_array | pfet_01v8_lvt | 0.975 | 1 | AA, no dummies | d g s vdd |

| cell | content | ports |
|---|---|---|
| prim_res_array | 9 kohm in 4 segments of 1.41 x 1.49 um in series, as Rf1 | r0 r1 sub |
| prim_res_parallel | 1 kohm in 4 segments of 0.69 x 1.27 um in parallel | r0 r1 sub |
| prim_guard_ring | an nfet_01v8_lvt (W = 1 um, L = 0.35 um, nf = 2) in a p ring, in an n ring, both labelled input | d g s vss vdd |
| prim_decap | a 20 x 10 um box, 5 units of 8.365 x 1.36 um | vdd vss |
| prim_decap_mim | a 20 x 10 um box, 3 units of 8.365 x 2 um, a 1.44 x 7.805 um MIM plate inside each of the 6 gates | vdd vss |

`signoff run signoff/primitives.toml` on commit 4a7df02 ended in SIGNOFF PASS: drc (KLayout and Magic), lvs and pex with RC extraction for all ten primitive cells and the seven base cells, the `mirror_ratio` row, and the faults check, in which drc failed on prim_res_array with `res_array_spacing` planted. Magic's resistance extraction ran on the two resistor arrays as well, although they hold no MOS, so every cell keeps RC parasitics. In `.ci/run` on a clean clone of commit 62e6f5f it ended in SIGNOFF PASS again, with prim_decap_mim drawn with its plates inside the gates.

## Rule decks

Three decks judge every cell. signoff's drc runs the first two, and `make test` runs the third.

| deck | run by | holds |
|---|---|---|
| the kit's sky130A_mr.drc | signoff's drc (KLayout) | the front-end, back-end and grid rules it codes, with 210 nm between precision resistors (poly.2) |
| Magic's sky130A rules | signoff's drc (Magic) | Magic's full rules, licon.9 + psdm.5a and capm.11 among them |
| `signoff/rules/poly9_capm10.drc`, our own | `make rules` and a step of `make test`, through `carrel.checks.deck`, on every GDS in build/gds | poly.9 (480 nm from a poly resistor to poly, diff or tap) and capm.10 (no nwell, diff, tap, poly, li1 or met1 edge under a capm plate) |

Neither of signoff's decks has poly.9 or capm.10. signoff takes own decks through `[decks] own`, but only in its block kind, and `signoff validate` refuses `[decks]` in our analog configurations (unknown setting decks). So `carrel.checks.deck` runs our deck with `klayout -b` on each GDS, prints every marker as `own/poly9_capm10/RULE CELL`, and fails on any marker, and on a missing or garbled GDS, a KLayout error or a report without both categories. The pending row `drc:own/poly9_capm10` says so. `tests/test_own_deck.py` holds the deck to small generated cells: a resistor body 475 nm from poly, diff, tap or another body fails and 480 nm passes, a plate straddling an edge of each of the six layers (a met1 pin too) fails, and a plate over field or wholly inside a diffusion passes.

The two rules are written as the kit's older KLayout deck (sky130A.lydrc) writes them, with one change. Its poly.9 measures the resistor against poly, of which the resistor is itself a part, and KLayout's default shielding then lets the resistor's own edges hide its neighbour. That deck, with FEOL on, gave no marker on prim_res_array with the 280 nm cut, so our deck measures with `transparent`.

On commit 62e6f5f the older deck, with FEOL on, gave no poly.9 or capm.10 marker on any of the 18 built cells. At ba0675b it gave prim_decap_mim 158 capm.10 markers, from the plate that lay over the decap's rows, and our deck finds the same 158 on that build. Its other markers fall in four kinds. We read the markers of each kind on one cell, and they come from the older deck's own codings, which sky130A_mr.drc does not share:

| rule | cells | what the older deck does |
|---|---|---|
| licon.1, licon.7 | every cell with a resistor | holds the 2 um licon bars of the resistor heads to the 170 nm square contact, because it spares only bars in rpm and res_xhigh_po is drawn in urpm |
| licon.12 | fbcell, prim_decap, prim_decap_mim | flags every gate diffusion over 5.7 um in both directions, although every source and drain column is contacted along its whole length |
| capm.3 | prim_decap_mim | reads the bottom plate on met2 instead of met3 |
| m3.3ab, m4.5ab | prim_decap_mim, fbcell | reports zero-length edge pairs where a narrow line joins a sheet over 3 um wide |

## Mirror ratio

The mirror bench (`benches/mirror.sp`) feeds 20 uA into prim_mirror and 10 uA into prim_mirror_1to4, about 1.25 uA/um in every unit, and holds each output at its input's voltage. On the extracted cells of the same run the ratio error was at most 0.20% against the row's 1%.

| corner | prim_mirror % | prim_mirror_1to4 % |
|---|---:|---:|
| tt_27 | 0.173 | 0.101 |
| ss_hh_85 | 0.155 | 0.090 |
| ff_ll_m40 | 0.202 | 0.118 |

On the schematic (`signoff sim signoff/primitives.toml mirror --schematic --corner ff_ll_m40`) the 1:4 mirror reads 3.976, 0.59% low, and the 1:1 mirror exactly 1. The netlist writes the reference as one device with nf = 2 and the output with nf = 8, and the model gives their outer fingers different diffusion edges. In the layout every finger has the same neighbours, and the extracted 1:4 cell reads 4.005. The extracted 1:1 cell reads 1.002, which is the strap resistance of its drains and sources.

## Resistor array

The resistor array (`carrel.primitives.res_array.res_array`) takes a total resistance, a segment count, a body width from the kit's list and a connection, series or parallel. It works out the segment length from the kit's res_xhigh_po model at its nominal values, where a segment is two heads and a body:

| term | value, w and l in um |
|---|---|
| effective width | weff = w - 0.056, less 0.0672 (0.69 - w) under 0.69 um |
| one head | 188.2 / (weff + 1.41) ohm |
| body | 2000 (l - 0.0592) / weff ohm |

The length is rounded to the 5 nm grid, and the array says what it drew (`describe()`), with the model's value of the drawn length against the one asked. A body under 0.5 um, the shortest the model is fitted for, stops the generator.

The segments stand 480 nm apart, the poly.9 spacing of the kit's full KLayout deck and the spacing of the kit's own res_xhigh_po generator. A segment is a laygo2 template with its two contacted heads. Its heads' met1 lies on the horizontal tracks of a met1-met2 grid whose met2 columns are the segment centres. In series the joints alternate between the top and the bottom heads, and in parallel two met1 bars join all the bottom heads and all the top heads. The ports r0 and r1 are met2 stubs over the end heads. A dummy segment at each end has both heads tied by a met2 strap to a p-tap strip under the array, 700 nm below the implants, and the port sub is labelled on the left strap.

The netlist has one instance for each segment, each with its own two heads as drawn, and the dummies with all three terminals on sub. A single instance of the whole length would count two heads instead of eight in prim_res_array.

| cell | asked | drawn, model nominal | netlist, ngspice at tt, 25 C | extracted, ngspice at tt, 25 C |
|---|---:|---:|---:|---:|
| prim_res_array | 9000 | 8998.5 | 8998.47 | 9063.7 |
| prim_res_parallel | 1000 | 1000.9 | 1000.92 | 1016.3 |

`tests/test_res_array.py` holds the drawn value, read from the bodies in the layout through the head model, against an ngspice operating point of the netlist at 10 mV and 25 C, the heads' tnom. The extracted column is the same deck on the netlist that pex wrote in the run named under Test cells. The wiring adds 65 ohm (0.73%) to prim_res_array, of which Magic puts 15 ohm between each port label and its end segment's terminal, and 15 ohm (1.53%) to prim_res_parallel.

The planted fault `res_array_spacing` (`tests/faults/res_array_spacing.patch`) draws the last segment 300 nm nearer its neighbour, 180 nm apart, and signoff's faults check rebuilds prim_res_array with it and sees drc fail. A cut to 280 nm passes signoff's drc, whose KLayout deck and Magic's rules keep 210 nm between precision resistors (poly.2), not the 480 nm of poly.9. Our own deck catches it (section Rule decks): `tests/test_own_deck.py` applies `tests/faults/res_array_spacing_280.patch` to a copy, rebuilds prim_res_array there and sees poly.9 markers, while the clean cell passes.

## Guard ring

The guard ring (`carrel.primitives.guard_ring.guard_ring`) closes a p-tap ring on vss or an n-tap ring on vdd round a box. Each side's met1 centre line snaps outward to the next line of a met1-met2 grid, by default met1 columns at 400 nm over the 420 nm met2 tracks, or a MOS row's own grid. A via1 therefore lands on the ring at every grid crossing. The tap is 290 nm wide with li and met1 all round, licons at their 340 nm pitch and mcons at 360 nm.

A text label that names the guarded group sits 100 nm inside the ring's lower left inner corner, on the kit's text layer (83/44). Magic reads that layer as a comment, so the label never becomes a port or a net. In nested rings a label lies inside its own ring and outside the ring it holds, so the guard-ring check will give each label to the innermost ring round it.

An n ring's well covers its own taps and not the inside. The ring can then stand round n-channel devices and their p ring as a collector, which is what the stage-1 input needs. p-channel devices inside keep their own well. The inside must be at least 630 nm across for a p ring (the implant spacing across it) and 1820 nm for an n ring (the 1.27 um well spacing across it). In a drc-only run while the ring was written, rings drawn 5 nm under those sizes failed psdm.1 and nwell.2a, and rings at those sizes passed.

## Decap filler

The decap filler (`carrel.primitives.decap.decap`) fills a box with rows of nfet_01v8_lvt units, gate on vdd and sources, drains and body on vss, on the row grids of the MOS primitives. It has no dummies, since a dummy would only be a shorted device. The gate length and finger are fitted to the box for the most gate area, up to L = 2 um and a 10 um finger, where the channel RC stays near 0.2 ns. The vss met3 line stands over the left row end and the vdd line over the right, and both ports are labelled on them. The smallest box that holds one unit is 2840 x 2115 nm.

With `mim=True`, a cap_mim_m3_1 plate lies inside every gate. The kit's periphery rules let no nwell, diff, tap, poly, li1 or met1 edge lie under a plate (capm.10), so a plate can sit over a MOS capacitor only where the diffusion and the gate poly both cover it whole and every contact lies outside it, which inside one gate they do. The plates stand 280 nm in from the gate edges, so that plates over neighbouring gates, whose channels are 280 nm apart, keep 840 nm (capm.2a). A plate of 1 um (capm.1) then needs a gate of 1560 nm a side, and the plate over the last gate keeps 1.34 um from the vdd line (capm.11) only from L = 1890 nm, so with `mim` the gate length is fitted between 1890 and 2000 nm. The bottom plate is one met3 sheet joined to the vss line, and the top plates are one met4 sheet brought down to the vdd line by via3. The via2 of the vss line keeps 140 nm from every plate (capm.8), and the MOS nets use no met3 under the plates. Because the filler then takes met3 and met4 over nearly the whole box, the channel's met4 routing cannot cross it.

We compared two ways of adding MIM to the decap in the 20 x 10 um box of the test cells, beside the MOS rows alone:

| form | content | capacitance fF | box um2 | fF/um2 |
|---|---|---:|---:|---:|
| MOS rows only (prim_decap) | 5 units, L = 1.36 um | 890.3 | 193.5 | 4.60 |
| a plate inside every gate (prim_decap_mim) | 3 units, L = 2 um, 6 plates of 1.44 x 7.805 um | 930.0 | 179.6 | 5.18 |
| plates over field only | one 16.295 x 9.395 um plate, no rows | 315.9 | 193.5 | 1.63 |

A plate over field gives 2 fF/um2 at most against the rows' 4.6, so a box split between rows and a plate over field holds less than the rows alone. The plates inside the gates add 156 fF over rows of longer gates and give 13% more per um2 of box than the rows alone, so that form is drawn. The first two capacitances are the AC runs below. The third is the estimate, from the kit's area and perimeter figures, of the plate that the filler drew over its rows at ba0675b between the same two supply lines. The price of the longer gates is their channel RC, about twice that of the 1.36 um gates of prim_decap.

The filler estimates its capacitance at 7.8 fF/um2 of gate, the tt model's gate capacitance at 1.2 V for L of 1 to 2 um, and 2.00 fF/um2 and 0.19 fF/um of plate area and perimeter. `tests/test_decap.py` compares the estimate with an AC run of the netlist at 10 MHz and tt_27. Its deck gave these figures on commit 62e6f5f:

| cell | estimate fF | ngspice fF |
|---|---:|---:|
| prim_decap | 887.4 | 890.3 |
| prim_decap_mim | 938.9 | 930.0 |

## Density

The box is the top cell's bounding box on all layers. A device's extent is the box of one merged diffusion together with the poly that touches it, so dummies count as drawn devices and tap strips and met3 lines do not. The gate area is given for the devices that are not dummies and for everything drawn.

| cell | box um | box area um2 | gate area um2, active | gate area um2, all drawn | units | device share |
|---|---|---:|---:|---:|---:|---:|
| prim_mirror | 17.92 x 5.475 | 98.1 | 32.00 | 48.00 | 6 | 74.7 % |
| prim_mirror_1to4 | 20.48 x 5.475 | 112.1 | 40.00 | 56.00 | 7 | 76.0 % |
| prim_diffpair | 10.92 x 7.575 | 82.7 | 16.00 | 24.00 | 12 | 62.5 % |
| prim_mos_array | 17.16 x 7.63 | 130.9 | 32.00 | 40.00 | 20 | 65.0 % |
| prim_native_array | 10.92 x 5.055 | 55.2 | 8.00 | 12.00 | 6 | 46.9 % |

`python -m carrel.primitives.density` made the table on commit 268a368 after `make`. Both arrays of 8 or more units (prim_diffpair and prim_mos_array) fill more than half of their box. The native array holds 6 units and fills 46.9%, because its row keeps 700 nm between the tap strip and the thick-oxide marker and is 5.04 um tall against 3.36 um for a thin-oxide row of the same finger. Each row end costs a dummy unit and an end column, so the share of a short row is set by its dummies: a third of the drawn gate area in prim_mirror and prim_diffpair is dummy.

The cells that are not MOS arrays are measured by device kind (`measure_kinds`). Their device extents are the MOS extents above, every poly segment that holds a resistor body, heads included, and every MIM plate, merged, so a plate over the MOS decap counts once.

| cell | box um | box area um2 | gate um2 | resistor body um2 | MIM um2 | tap um2 | device share |
|---|---|---:|---:|---:|---:|---:|---:|
| prim_res_array | 11.26 x 7.165 | 80.7 | 0.00 | 12.61 | 0.00 | 3.15 | 59.2 % |
| prim_res_parallel | 6.94 x 6.945 | 48.2 | 0.00 | 5.26 | 0.00 | 1.90 | 46.6 % |
| prim_guard_ring | 7.24 x 6.72 | 48.7 | 0.35 | 0.00 | 0.00 | 11.39 | 3.6 % |
| prim_decap | 20 x 9.675 | 193.5 | 113.76 | 0.00 | 0.00 | 4.84 | 78.0 % |
| prim_decap_mim | 18.56 x 9.675 | 179.6 | 100.38 | 0.00 | 67.44 | 4.05 | 70.4 % |

`python -m carrel.primitives.density` made both tables again on commit 4a7df02 after `make`, and the MOS table did not change. It made them once more on commit 62e6f5f, where only the prim_decap_mim row changed. A resistor array's box also holds the tap strip under it and the implant margins, and each segment's two heads add 4.16 um of poly to its body, so short segments fill less of the box: 59.2% for the 1.41 x 1.49 um segments of prim_res_array, 46.6% for the 0.69 x 1.27 um segments of prim_res_parallel. The guard ring's share is its one small transistor, and its taps cover 11.39 um2, 23% of the box. The decap's gate fills 57% of its 20 x 10 um box. The MIM decap's gate fills 50% of that box and its plates 34%, all of them over its gates.
