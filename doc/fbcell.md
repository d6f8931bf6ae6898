# Feedback gain cell

The feedback gain cell `fbcell` is the one cell from which all three stages of the channel are built. This note covers its stage-1 form, which is drawn and signed off now. The template takes the cascode, the shift network, a Miller capacitor, a series input resistor and an offset-current sink as options, and stages 2 and 3 are its other two renders (the channel's note, Stages).

## Circuit

A common-source nfet_01v8_lvt input device, with an nfet_01v8_lvt cascode above it, works into a pfet_01v8_lvt current-source load. The drain drives a native nfet_03v3_nvt follower through a level-shift resistor. The follower's output is the cell output, and a segmented res_xhigh_po resistor Rf feeds it back to the input.

The level shift sits between the drain and the follower's gate. A small sink current pulls the follower gate down through it, so the drain stands a fixed drop above the gate, and a 5 by 5 um MIM capacitor bypasses it. The follower then drives the load directly. This replaces the plan's shift in the follower's source, which put about 7.5 kohm in series with the output (review case S1 in `doc/design_review.rst`).

The cascode is there because the input device's gm/gds at L = 0.35 um is only 45 to 60. Without it the drain gain tops out near 50, and loaded A1 stays between 12 and 23 whatever the follower current.

| port | direction | function |
|---|---|---|
| in | input | stage input, DC level near the input device's Vgs |
| out | output | follower output, equal to in at DC |
| vdd | supply | 1.2 V |
| vss | ground | ground and the only substrate tie |
| vbp | bias | gate of the load |
| vbn | bias | gate of the follower sink |
| vbc | bias | gate of the cascode |
| vbs | bias | gate of the shift sink, from a PTAT current |

## Sizes

Sizes live in `designs/preamp/sizing.toml`, which both the netlist template and the layout generator read. `designs/preamp/sizing.py` writes it from the choices of the channel sizing, each with its reason (the channel's note).

| device | kit cell | size | operating point at tt_27 |
|---|---|---|---|
| input | nfet_01v8_lvt | W 1500 um, L 0.35 um, 300 fingers | about 345 uA |
| cascode | nfet_01v8_lvt | W 750 um, L 0.35 um, 150 fingers | |
| load | pfet_01v8_lvt | W 800 um, L 2 um, 160 fingers of 5 um, the vbp diode's finger | |
| shift | res_xhigh_po_0p69 | two segments, 31 kohm | |
| bypass | cap_mim_m3_1 | 20 by 20 um, about 0.8 pF | |
| shift sink | nfet_01v8_lvt | W 5 um, L 1 um, 2 fingers | about 5 uA, PTAT |
| follower | nfet_03v3_nvt | W 10 um, L 0.5 um, 2 fingers | about 55 uA |
| follower sink | nfet_01v8_lvt | W 50 um, L 1 um, 10 fingers | |
| Rf1 | res_xhigh_po_1p41 | four segments, 9 kohm | |
| Cm1 | cap_mim_m3_1 | 12 by 12 um, from the input to the cascode drain | |

Rf and the shift resistor are netlisted as their segments in series, as drawn, so the schematic carries the head resistance of every segment.

## Results

The bench `benches/fbcell_loop.sp` loads the cell with Rf1 and the 6 kohm stage-2 input resistor Rs2 held at the input's DC level, and measures the loaded open-loop gain at 100 kHz with an AC current into `in`. Its bias is ideal sources into diode-connected kit devices, which stand in for the bias cell. Its operating point is found by source stepping, because plain Newton put 1.9 mA in the cascode at ff_hh_85_1v14. The figures below come from `signoff run signoff/preamp.toml` on the RC-extracted layout (`parasitics = "rc"`) at all 15 locked corners, on commit e5a06d5. The bench's diodes are drawn in the fingers of the devices they bias (5 um on vbp and vbn, 2.5 um on vbs), so that each mirror sits in one bin of the kit's model; with the 10 um diodes of the earlier bench and the 5 um loads, A1 read 44.3 and Vds 299.0 mV at sf_85 (a run of the working tree before e5a06d5, whose load stood in 5 rows a column). The bench's cascode bias is a fixed 0.38 V drop, not the channel's Vgs multiplier, so the input device's Vds row describes the cell in this bench only (`miss:fbcell_bench_bias`).

| row | limit | worst | corner | range |
|---|---|---|---|---|
| loaded A1 | at least 40 | 46.7 | sf_85 | 46.7 to 163.5 |
| input device Vds | at least 300 mV | 305.8 mV | sf_85 | 305.8 to 327.8 mV |
| load Vsd at the top of a 140 mV drain swing | at least 200 mV | 304.2 mV | fs_m40 | 304.2 to 703.1 mV |

Wire resistance costs A1. For the first cell (Rf1 of 4.5 kohm, Rs2 of 1 kohm, no Cm1) RC extraction gave 42.5 to 76.6, and capacitance-only extraction (CI run of commit 0b69682) A1 of 57.0 to 110.1, Vds of 310.2 to 327.2 mV and Vsd of 258.3 to 624.6 mV. The loss is largest at -40 C (A1 falls to 0.68 of its capacitance-only figure at ff_ll_m40) and least at 85 C (0.79 at fs_85), the way source degeneration by a fixed wire resistance would scale with the input device's gm. We have not isolated the cause beyond that comparison of the two runs. The channel's sizing has to keep A1 with margin under RC extraction, and the input device's source wiring is to be drawn for a few ohms.

The Vsd row subtracts the 140 mV swing from the quiescent figure, so it does not show the fall of A1 at the top of the swing. The circuit study found A1 down to 31.7 there at fs -40 C, which the linearity bench of the channel will judge.

## Layout

The layout is placed with klayout.db from the same sizing file. Devices are arrays of identical rows, each drawn by the base-device generator. Every terminal strap runs out to a vertical met4 spine of its net beside the array, and the spines rise to one met3 track per net above the cell, where the ports are labelled.

- The input device and the cascode share one substrate tap ring. Each is split over two columns with a tap strip between them, so that no diffusion lies more than 15 um from a tap (Magic's LU.2 and LU.3).
- The load sits in its own n-well with an n-tap ring and a middle strip. Its 5 um fingers stand in 10 rows a column, so that no diffusion lies more than 15 um from an n-tap.
- The follower and both sinks share a second substrate ring. The native follower keeps 1 um more from its neighbours for its thick-oxide layers.
- The resistors and both MIM capacitors (bypass and Cm1) stand to the right, each terminal brought to met4 where it lies.

The cell passes the kit's DRC in KLayout and Magic, LVS and extraction. It measures 13916 um2 (the run of e5a06d5; 12825 um2 with the 10 um load fingers, and 10662 um2 before the bypass grew to 20 by 20 um and Cm1 was added), more than the whole channel's 10000 um2 limit. The load and the input pair dominate. The MIM capacitors sit on met3 and met4 and could stand over the devices, which this placement does not do yet (`miss:channel_area`).

## Rules for the bias cell

The bias cell exists as a netlist (the channel's note, Bias cell), and is not drawn yet. The cell and the reviews above set these rules for it:

- The shift current is PTAT and is made as a voltage over an xhigh_po resistor of the shift resistor's kind, so the shift does not move with the resistor's corner or its temperature coefficient. With a constant current the drain spans 0.40 to 0.85 V over the corners, and with every xhigh_po resistor scaled to its silicon value A1 falls to 28.8 at sf 85 C.
- The cascode gate is a fixed drop over the cascode's Vgs, made the same way. A fixed current through xhigh_po put the input device at 273 mV Vds at the low-resistance corners, in the first run of this bench.
- The supply-current budget counts both offset currents (at least 50 and 60 uA) and the xhigh_po resistors' temperature coefficient, and the supply current at 85 C with every xhigh_po resistor at its silicon value is a run of its own against 1.0 mA (review case S2).
- The PTAT core has a start-up, because with no shift current the channel still works at a sixth of its A1 (review case C9).
- vbs and vbp are filtered in every channel. Their reference noise reaches the drain through the shift resistor and the load (review cases C5 and its note on vbp).

## Open faults of this first guess

The review of this cell (cases C1 to C10 in `doc/design_review.rst`) found that the first guess does not yet serve the channel. Each fault is listed in `signoff/pending` until the channel's sizing closes it.

- Without a Miller capacitor the loop peaks with Cdet at 15 pF (C1).
- The 50 uA follower is too weak for Rf1 || Rs2 at the peak of a large pulse, which costs linearity (C2).
- The shift sink's noise through the shift resistor dominates ENC unless the bypass grows to about 1 pF (C5).
- The same cell cannot serve as stage 2 or 3 with its cascode and this level plan (C3, C4). The generic cell takes the cascode as an option, and stages 2 and 3 have their own level plan, with the shift set per stage from the DC table (L3). The channel's note gives the first one.
- Stage 3 keeps its bypass and gets a Miller capacitor of about 0.1 pF, or it peaks with cload at 1 pF (L5).
- The noise benches must add the res_xhigh_po body noise that ngspice leaves out (C6).
