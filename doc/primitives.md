# Primitives

The primitives are rows of MOS units placed and routed with laygo2 on grids that we work out from the kit's rules. A unit is two fingers that share their drain, with a source column at each edge that the next unit shares, so a row of units is one diffusion. The mirror, the differential pair and the MOS array are all one generator (`carrel.primitives.array.mos_array`) fed with a different pattern of units, and each writes its netlist from the same pattern as its layout.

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
| row height | whole tracks, 140 nm of met1 spacing to the next rail | |

The gate contact stands over the drain column, so the gate pin and the drain column share one met1 track and the unit needs no extra width for its gate. A dummy unit joins the two in met1, so its gate, drain and sources all sit on the row's source net and signoff's LVS drops it as a shorted dummy. The ends of a row are templates one column wide that close the diffusion, the tap and the implants past the outer source column. A p-channel row draws its n-well over its whole row pitch, so rows stacked on the placement grid share one well.

## laygo2

The rows are placed with laygo2's `place` on the placement grid, and the straps, vias, met3 lines and pins are drawn with `route`, `via` and `pin` on the routing grids. laygo2 fails on one part, its GDS export. `laygo2.interface.gds` needs gdspy and hands each instance to it at its position only, so a mirrored unit would be written unmirrored (`tests/test_templates.py` shows the call). We draw the laygo2 design through klayout.db instead (`carrel.templates.Library.export`), with the project's layer map and the base cells of `carrel/devices`.

## Primitives

| primitive | pattern | nets | stops on |
|---|---|---|---|
| MOS array | rows of letters, one a unit, with dummy units at both ends of every row | one Group a letter: drain, gate and source | rows of unequal length, two sources in one row, a finger too narrow for its tracks, a net count over the met3 lines that fit |
| current mirror | a symmetric row of reference and output units, spread evenly | in (reference drain and every gate), out, and vss or vdd | an output unit count that is not whole, or two odd counts, which no symmetric row holds |
| differential pair | two rows, the second the first with the sides swapped, one shared source | d1, d2, g1, g2, tail, and the body | an odd unit count per side |

Every net gets one met3 line over the whole array, and its port is labelled on that line in the top cell. Each source, drain and gate reaches its line by a met2 track and a via2.

## Test cells

| cell | device | finger um | L um | pattern | ports |
|---|---|---:|---:|---|---|
| prim_mirror | nfet_01v8_lvt | 4 | 1 | BAAB, 1:1 | in out vss |
| prim_mirror_1to4 | nfet_01v8_lvt | 4 | 1 | BBABB, 1:4 | in out vss |
| prim_diffpair | nfet_01v8_lvt | 2 | 0.5 | ABBA over BAAB | d1 d2 g1 g2 tail vss |
| prim_mos_array | pfet_01v8_lvt | 2 | 0.5 | ABBAABBA over BAABBAAB | da db ga gb vdd |
| prim_native_array | nfet_03v3_nvt | 2 | 0.5 | AAAA | gate out vdd vss |

`signoff run signoff/primitives.toml` on commit 268a368 ended in SIGNOFF PASS: drc (KLayout and Magic), lvs and pex with RC extraction for all five cells and the seven base cells, and the `mirror_ratio` row.

## Mirror ratio

The mirror bench (`benches/mirror.sp`) feeds 20 uA into prim_mirror and 10 uA into prim_mirror_1to4, about 1.25 uA/um in every unit, and holds each output at its input's voltage. On the extracted cells of the same run the ratio error was at most 0.20% against the row's 1%.

| corner | prim_mirror % | prim_mirror_1to4 % |
|---|---:|---:|
| tt_27 | 0.173 | 0.101 |
| ss_hh_85 | 0.155 | 0.090 |
| ff_ll_m40 | 0.202 | 0.118 |

On the schematic (`signoff sim signoff/primitives.toml mirror --schematic --corner ff_ll_m40`) the 1:4 mirror reads 3.976, 0.59% low, and the 1:1 mirror exactly 1. The netlist writes the reference as one device with nf = 2 and the output with nf = 8, and the model gives their outer fingers different diffusion edges. In the layout every finger has the same neighbours, and the extracted 1:4 cell reads 4.005. The extracted 1:1 cell reads 1.002, which is the strap resistance of its drains and sources.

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
