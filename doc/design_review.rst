Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the request, the locked specification and the plan. The findings below are theirs, kept short, with the fix taken into the plan and the test or run that covers each one. A finding whose cover is a later step of the order of work names that step.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The plan's chain (Rf1 6 kohm, stage-2 gain 4, poles near 25, 60, 25 to 30 and 100 MHz) peaks at 1.22 to 1.34 mV/fC for -40 fC, under the 1.4 mV/fC floor, because the stage-2 pole was left out of the 2 mV/fC estimate.
     - binding row
     - Stage-2 gain near 6 and the target set on the peak of the full impulse response (2.0 mV/fC).
     - designs.preamp.analysis.channel: the charge gain is the peak of the lcapy impulse response with every pole; its stage-1 part, the peak of the cell model's pulse, is held against an ngspice transient (5.0% at tt_27 in the channel analysis). The channel figure waits for the stage-2 and stage-3 cells; then the lcapy gain proof and the impulse bench
   * - R2
     - With Rf3 = Rs3 and the stage-3 offset of the wrong sign, the output sits near 0.06 V at ff_85 and the stage-3 drain goes negative, so stage 3 is in triode.
     - binding rows
     - Both offset currents are drawn out of a stage input, from one mirror scaled by the resistor ratio.
     - DC table of the channel at every corner (channel analysis, Channel operating point): the offsets come from one mirror on vbo in the ratio Rf2 / Rs3, and the output stands -7 to +35 mV from the stage-3 input; then the op bench
   * - R3
     - The kit's input levels are 0.38 to 0.56 V and the native follower's Vgs reaches -0.25 V at 85 C, so without a shift the stage-1 drain sits at 0.14 to 0.30 V and A1 falls to about 16.
     - binding row at risk, two stretch rows
     - A level shift keeps every input device at Vds of at least 0.3 V. Where the shift sits was changed again by case S1 below.
     - fbcell op bench (vds_input_mv row); step-1 DC table
   * - R4
     - A constant-gm bias draws 17 to 23% more at 85 C and short-L loads add up to 12%, so the planned 0.79 mA reaches 0.97 to 1.02 mA at ff_85.
     - binding row
     - At most 0.72 mA at tt, loads above 50 uA with L of 1 um or more, op bench at ff_85. Case S2 below tightens this further.
     - op bench at every corner (channel netlist step); step-1 budget
   * - R5
     - ngspice leaves out the tc1 of res_xhigh_po (same 31.5 kohm at -40, 27 and 85 C), while on silicon the resistance moves about +16% and -14%.
     - binding rows on silicon
     - The step-1 analysis applies tc1 by hand and a study run scales every xhigh_po resistor to its silicon value.
     - resistor temperature study (step 1)
   * - R6
     - The ENC budget left out stages 2 and 3, which the 1 kHz to 1 GHz integration collects, so the hand formula could miss the bench by up to 30%.
     - binding row margin, stretch row
     - Stages 2 and 3 are in the hand formula; Rf2 at most 6 kohm, Rf3 and Rs3 at most 5 kohm.
     - carrel.analysis.noise: a generic list of noise terms, so stages 2 and 3 enter as terms of their own. On the stage-1 bench the hand ENC (5044 e-) is within 5% of ngspice .noise (4820 e-) at tt_27, every term within 5% (channel analysis, checks of the models); the channel's ENC proof waits for the channel netlist
   * - R7
     - Halving the stage-1 input width barely moves gm in weak inversion, so the rise time moves well under 10% and the planted fault may not break its row.
     - sign-off at release
     - The design is not weakened. The step-1 analysis computes the case first, and a fault the rows cannot catch stays a listed miss.
     - the fault's own run; step-1 sensitivity table
   * - R8
     - A fault without a narrow build is judged on the unpatched build, and a full rebuild per fault costs minutes.
     - sign-off and CI
     - Every fault entry rebuilds only the channel's netlist and GDS.
     - faults check (layout step)
   * - R9
     - Benches run one after another would take about 70 minutes of CI.
     - CI
     - One whole sign-off of the first cell is measured, linearity runs in one deck and faults rebuild only the channel.
     - doc/flow.md (sign-off time of this landing); CI time printed by .ci/run
   * - R10
     - Rows that set no cdet would leave a deck that names {cdet} with an undefined parameter.
     - sign-off of those rows
     - Every deck declares .param defaults and only impulse, noise and linearity use {cdet}.
     - sign-off of each row on the schematic (channel netlist step)
   * - R11
     - On the kit's MOS subcircuits mult=300 draws one finger's current.
     - any row
     - Kit devices take total W and nf, m only where needed, never mult; no own subcircuit takes m.
     - LVS device sizes of every test cell; unit test of the instance line
   * - R12
     - The first step held about ten issues of work.
     - schedule
     - The first issue places the gain cell with klayout.db and leaves the laygo2 grids to the primitives step.
     - issue plan

Second review of the plan
-------------------------

Two cases came from a second reading of the plan and the specification. Each was run on the shortest circuit that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - With the shift resistor in the follower's source, stage 1 drives Rs2 || Rf1 (about 0.8 kohm) through about 7.5 kohm. A run of the stage-1 cell loaded by Rf1 = 4.5 kohm and Rs2 = 1 kohm gave loaded A1 = 2.75 at tt 27 C and 2.10 at sf 85 C.
     - binding rows
     - The shift moves between the drain and the follower's gate, with a PTAT sink current and a MIM bypass. A cascode on the input device lifts the drain gain, which the input device's gm/gds of 45 to 60 capped near 50. Both changes were reviewed (cases L and C below).
     - fbcell_loaded_gain row (fbcell_loop bench, RC-extracted, 15 corners): 42.5 or more
   * - S2
     - The offsets need at least 0.3 V / 6 kohm = 50 uA and 0.3 V / 5 kohm = 60 uA, both through the stage-2 follower, which the 50 uA bias allowance does not hold. With the xhigh_po tc1 that ngspice leaves out, the budget reaches 1.05 to 1.11 mA on silicon at 85 C.
     - binding row on silicon
     - Not built yet. The rule is in doc/fbcell.md (bias cell): count both offsets and the tc1, and run the supply current at 85 C with silicon resistances against 1.0 mA.
     - closed by the channel sizing (outcome table below); then the op bench

Review of the moved level shift
-------------------------------

The move of the shift to the follower's gate, before the cascode was added, was reviewed on its own by a second reviewer who had no part in it, with small ngspice runs of one gain cell at a time. The reviewer named these cases S1 to S6; they are L1 to L6 here.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - Without a cascode the input device's gm/gds is 40 to 45 at Vds 0.3 V, so loaded A1 is 17 to 33 even with a 200 to 400 uA follower, and a wide follower pulls its gate to 0.08 to 0.14 V at 85 C.
     - plan target, two stretch rows
     - The cascode on the input device (reviewed in C below). The follower stays narrow so its gate keeps 0.15 V at 85 C.
     - fbcell_loaded_gain row: 42.5 or more at every corner, RC-extracted
   * - L2
     - Followers sized for their loads, the shift sinks and both offsets come to 865 to 1015 uA at tt before the bias cell, 1.06 to 1.12 mA at ff_85 by the plan's factor.
     - binding row (supply current)
     - None inside the change. The current split is reopened with the channel sizing.
     - closed by the channel sizing (outcome table below); then the op bench at ff_85 and ff_hh_85_1v14
   * - L3
     - The 0.15 V shift that stage 1 needs breaks linearity when cold in stages 2 and 3: 12.6% at fs_m40 in stage 2 and 5.4% in stage 3.
     - binding row (linearity)
     - The shift is set per stage from the DC table (none in stage 2, about 0.075 V in stage 3), and stages 2 and 3 keep Vds of at least Vdsat + 0.1 V rather than 0.3 V.
     - The channel netlist sets the shift per stage (none in stage 2, 39 to 65 mV in stage 3, DC table of the channel). The linearity bench at fs_m40, ss_m40, sf_85 and ff_hh_85_1v14 is still to run
   * - L4
     - The shift sink's current noise reaches the drain multiplied by the shift network: 2140 e- at tt and 2370 e- at sf_85 in quadrature with Cb = 1 pF, and over 7000 e- without it.
     - binding row (ENC)
     - A larger Cb in stage 1 (3 pF takes the sink's share to 150 e-) and an RC filter on the sink gate. The hand noise formula carries the sink's term.
     - closed by the channel sizing (outcome table below). The first cell's model figure was 2219 to 3804 e- from the shift sink of stage 1's 4014 to 6436 e-; then the noise bench and the ENC proof
   * - L5
     - Stage 3 without the bypass peaks by 7.3 to 49 at 124 to 188 MHz with cload 1 pF, and still by 1.3 to 2.2 with a 0.1 pF Miller capacitor.
     - binding rows (rise, gain, linearity)
     - Stage 3 keeps its bypass and gets a Miller capacitor of about 0.1 pF, which flattens it (peak 0.94 to 0.96).
     - build:netlist:channel; stage-3 closed-loop AC with cload 1 pF and the impulse bench
   * - L6
     - A2 of about 27 with a feedback factor of 1/7 gives a stage-2 gain near -4.7 rather than -6, and 1.57 mV/fC against the 1.4 floor.
     - binding row (charge gain margin)
     - Rf2/Rs2 is set from the simulated loop gain (about 8 for a gain of 6).
     - build:analysis:poles; impulse bench and the lcapy proof

Review of the cascoded gain cell
--------------------------------

The stage-1 cell that fixes S1 (cascode, shift at the follower gate, PTAT shift sink on its own pin, 5 by 5 um bypass, 50 uA follower) was reviewed by a reviewer who had no part in it. The reviewer closed the cell's first-guess circuit with Cdet and a charge impulse, standing in ideal noiseless stages for stages 2 and 3, so the channel figures are best cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - The cascode takes away the Miller capacitance that the plan relies on. At Cdet 15 pF the loop peaks 1.20 to 1.40 times its DC value and the output undershoots 10 to 18%, and the gain moves 16 to 25% from 5 to 15 pF.
     - rise and linearity at risk, cdet stretch row
     - A Miller capacitor from the input to the cascode drain, sized with Rf1 and the stage-2 gain on the extracted cell (0.3 pF gave peaking of 1.14 to 1.25).
     - closed by the channel sizing (outcome table below). The first cell rang with Q of 3.5 to 6.7 with every bias at AC ground; then the impulse and cdet benches
   * - C2
     - The 50 uA follower gains only 0.27 to 0.37 into Rf1 || Rs2, so the drain swings 201 to 245 mV at -150 fC and the follower gain moves with the pulse. Linearity reaches 5.7% at tt_27 and 18.9% at sf_85.
     - binding row (linearity)
     - Size the follower for the peak load current and plan the drain window on the real swing. No single change tried closed the row.
     - preamp:spec:linearity/schematic, from the linearity bench (outcome table below)
   * - C3
     - As stage 2 the same cell does not bias. The drain sits at 1.09 to 1.19 V, leaving the load 7 to 110 mV, at most corners.
     - binding rows
     - Stage 2 gets its own level plan with a tracking bias and a stronger follower, or no cascode. The generic cell takes the cascode as an option.
     - Stage 2 has no cascode and no shift. In the DC table of the channel its load keeps 241 to 467 mV and its input device 733 mV or more at every corner; then the op bench
   * - C4
     - As stage 3 the cell cannot swing +300 mV (239 mV at fs_m40).
     - binding rows
     - As C3.
     - Stage 3 has no cascode and a 39 to 65 mV shift. Its quiescent load Vsd is 502 mV or more in the DC table of the channel, which a +300 mV output swing (larger at the drain, since the follower gains less than 1) takes to about 0.2 V or less at fs_m40. The stage-3 DC transfer is still to run
   * - C5
     - The shift sink's noise current flows through 44.3 kohm into the follower gate. Stage 1 alone reaches 3540 e- at tt_27 and 4055 e- at sf_85, 1960 e- of it from the sink.
     - binding row (ENC)
     - A larger bypass (about 1 pF brings tt_27 to 2584 e-) and a filtered vbs in every channel, traded against area.
     - closed by the channel sizing (outcome table below); then the noise bench
   * - C6
     - ngspice gives the res_xhigh_po body no thermal noise: 1.50 nV/rtHz for 4.5 kohm against 8.64 nV/rtHz from 4kTR.
     - sign-off (ENC read low)
     - Noise benches add a noise-only stand-in for every xhigh_po resistor, and the hand formula is compared term by term.
     - tests/test_kit_models.py (listed miss:xhigh_po_body_noise); noise bench
   * - C7
     - With the cascoded cell in all three stages, both offsets and four bias references, the supply current is about 871 uA at tt and 1.02 to 1.07 mA at ff_85.
     - binding row (supply current)
     - Scale stages 2 and 3, bring reference branches to a few uA and share the vbc and vbs generators.
     - closed by the channel sizing (outcome table below); then the op bench at ff_85
   * - C8
     - The device area leaves no margin in the 10000 um2 channel.
     - binding row (area)
     - The stage-1 cell as first drawn measures 10662 um2 on its own (this landing's preamp run). The channel sizing brings the load to L = 1 um or less area and sets the budget with C1 and C5 included.
     - miss:channel_area; area row
   * - C9
     - The PTAT shift generator has a zero-current state and no start-up. With no shift current A1 at sf_85 falls from 58 to 9.2 while the channel still gives an output.
     - binding rows at hot corners
     - The bias cell's PTAT core gets a start-up.
     - The bias cell's core has a start-up. From a supply ramp with no nodeset the channel reaches its operating point at every corner (DC table of the channel). Without the start-up switch the core stays off at the six -40 C corners (11 of 15 with the first sizes), and tests/test_dc.py keeps the tt_m40 case
   * - C10
     - With the cascode, halving the input width makes the rise faster (6.69 to 6.15 ns at tt_27, 7.42 to 6.81 ns at ss_85), so the planted fault cannot break a maximum-rise row.
     - sign-off at release
     - None, because the design is not weakened. R7 stands with its sense reversed.
     - build:fault:halved_input_width, then a listed miss with this figure

Review of the channel sizing
----------------------------

The sized channel (Miller capacitors in all three stages, Rf1 of 9 kohm, stage 2 at a gain near -4 without cascode or shift, stage 3 with a 5 kohm shift, offsets of 0.2 V, the PTAT bias cell with its Vgs-multiplier vbc and the bias filters) was reviewed by a reviewer who had no part in it, with ngspice runs of the built schematic at the 15 locked corners: the DC table and supply ramps, impulse sweeps of seven charges logging every device's Vds over Vdsat, closed-loop AC of each stage, noise with the xhigh_po body stand-ins, silicon resistances and both planted faults. The figures below are the reviewer's; the channel analysis (Channel figures) repeats the binding ones.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - Linearity over -5 to -150 fC misses 3% at seven corners: 7.75% at fs_m40, 7.19% at ss_ll_m40, down to 3.77% at sf_m40. At fs_m40 the stage-1 load keeps only 89 mV over Vdsat at the top of the pulse and the stage-3 load ends 8 mV under it.
     - binding row (linearity)
     - The stage-3 follower was widened (30 um), which brings fs_m40 to 6.64%. Lowering the stage-1 shift further fixed the cold corners but cost the fbcell_loop bench its A1 at sf_85 (33.9), so it was not kept. The row stays open with its best figure.
     - preamp:spec:linearity/schematic, from the linearity bench
   * - D2
     - Shorting half of Rf1 takes the gain to 0.70 of nominal, not 0.63. It stays above 1.4 mV/fC at tt_27 (1.446) and at every -40 C corner, and falls under it only at 85 C (1.216 at ff_hh_85_1v14).
     - sign-off
     - The fault's sign-off run must hold the 85 C corners. The plan's figure of 0.63 is corrected here.
     - channel analysis, planted faults (1.407 at tt_27, 1.172 at ff_hh_85_1v14); build:fault:shorted_feedback_segments
   * - D3
     - Halving the stage-1 input width makes the rise faster at every corner (8.37 to 8.17 ns at ss_hh_85), so it cannot break the rise row. On the halved copy plain Newton at tt_m40 found a point with the output at 13.2 V, whose gain of 0.077 would have counted as a catch.
     - sign-off at release
     - None to the design. The fault is a listed miss, and an operating point outside the rails is never taken (D4).
     - miss:halved_input_width_fault
   * - D4
     - No single way to the operating point is right at every corner: source stepping put 4.65 mA and a node at 76 V at ff_85, gmin stepping 4.70 mA at tt_m40, plain Newton fails on the halved copy.
     - sign-off
     - The DC table tries source stepping, gmin stepping and plain Newton in turn and takes the first solution inside the rails with under 2 mA; the pulse, noise and supply decks start from a nodeset of every node of that point. The benches of the channel need the same care.
     - designs.preamp.analysis.dc (tests/test_dc.py); the op bench
   * - D5
     - The signed-off fbcell_loop rows no longer describe the channel's bias: the bench's stand-in vbc gives the input device 305 to 322 mV, the channel's Vgs multiplier 185 to 224 mV.
     - sign-off
     - The bench is to take its bias from preamp_bias. Until then its rows judge the cell with the bench's bias only.
     - miss:fbcell_bench_bias
   * - D6
     - doc/channel.md and one pending row quoted the figures of the first channel sizes.
     - documents
     - Both now quote the channel analysis of this sizing.
     - doc/channel.md

The reviewer's cases that did not fail: rise 5.43 to 8.37 ns, gain 1.753 to 2.311 mV/fC (1.661 to 2.348 with silicon resistances), supply 0.957 to 0.995 mA at 85 C with silicon resistances, ENC 2351 to 2966 e- (the channel analysis, with its finer grid, finds 2382 to 3061 e-), closed-loop peaking at most 1.030 in stage 1, 1.000 in stage 2 and 1.005 in stage 3 into 1 pF, start-up from ramps of 100 ns, 10 us and 2 ms, and the output within -6 to +16 mV of the stage-3 input.

Outcome of the earlier cases
----------------------------

Each case of the reviews above against the sized channel. The figures are from the channel analysis (the DC table, Channel figures, the silicon resistances and the planted faults) of the run named in its header, and the fbcell rows from this landing's preamp sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - case
     - outcome
     - figure
   * - S2
     - closed
     - Supply current at 85 C with every xhigh_po body at its silicon value: 0.977 (tt_85), 0.994 (ff_85) and 0.996 mA (fs_85), under 1.0 mA with 0.4% to spare. The offsets are 8.6 and 23 uA. The target of 0.90 mA on silicon is not reached.
   * - L1
     - closed
     - fbcell_loaded_gain 43.1 or more under RC extraction at every corner.
   * - L2
     - closed
     - 0.710 mA at tt_27, 0.858 mA at the worst corner (fs_85) in simulation.
   * - L3
     - closed in DC, open in linearity
     - No shift in stage 2, 20 to 32 mV in stage 3 (DC table). The channel's linearity is still 0.8 to 6.64% (D1).
   * - L4
     - closed
     - The stage-1 shift sink holds 691 e- of 2977 e- at the noisiest corner, behind a 20 by 20 um bypass and a filtered vbs.
   * - L5
     - closed
     - Undershoot at the output 0.2 to 4.6% with 1 pF, closed-loop peaking of stage 3 at most 1.005 (review of the channel sizing).
   * - L6
     - closed
     - Rf2 / Rs2 = 4.5 set on the simulated chain; gain 1.693 to 2.249 mV/fC.
   * - C1
     - closed
     - Cm1 12 by 12 um with vbc filtered: Q of the stage-1 loop 0.9 to 1.1 with every bias at AC ground; the channel's gain moves 8.6 to 13.2% from 5 to 15 pF (stretch row 15%).
   * - C2
     - open
     - The stage-1 follower drives 6 kohm now, but linearity misses at nine corners (D1).
   * - C3
     - closed
     - Stage 2 without cascode keeps its load and input device in saturation at every corner (DC table).
   * - C4
     - open
     - At fs_m40 the stage-3 load nears its Vdsat at the top of a -150 fC pulse (D1).
   * - C5
     - closed
     - As L4.
   * - C6
     - open
     - The analysis adds the body stand-ins; the noise bench does not exist yet.
   * - C7
     - closed
     - As L2 and S2.
   * - C8
     - open
     - Every instance of the channel netlist drawn by its primitive takes 11558 um2 before any wiring (A1 below; channel analysis, Area). The stage-1 cell of the first placement measures 12825 um2.
   * - C9
     - closed
     - The supply ramp reaches the operating point at every corner; without the start-up switch the core stays off (tests/test_dc.py).
   * - C10
     - open
     - Halving the input width gives 6.72 against 6.79 ns at tt_27 and 8.19 against 8.33 ns at ss_hh_85 (D3).

Outcome on the schematic benches
--------------------------------

The cases above that the benches now judge through ``signoff run`` on the schematic at the 15 locked corners (``doc/schematic_results.md``, the run of e5a06d5):

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - case
     - bench and figure
     - row
   * - S2
     - silicon: 0.476 to 0.9914 mA with every xhigh_po body at its silicon value, worst fs_85
     - supply_current_silicon, met with 8.6 uA to spare
   * - C6
     - noise: a 4kT/R stand-in across every xhigh_po body of the netlist that signoff hands the bench; ENC 2244 to 2861 e-
     - enc, met; the proof holds ENC within 0.5% of the hand formula at tt_27
   * - C9
     - startup: the output 100 us after a 10 us supply ramp with no nodeset lies within 0.030 mV of the operating point at every corner
     - startup and startup_settled, met
   * - C2, D1
     - linearity: 0.93 to 6.21%, worst fs_m40, over 3% at eight corners
     - preamp:spec:linearity/schematic, open with its attempts
   * - D4
     - every bench includes a nodeset of every named net at its tt_27 level, because the benches cannot pick a way to the operating point per corner; no run of the corners or of the 40 mismatch samples lands outside the rails
     - every row of the channel

The filters on vbn and vbo (``doc/channel.md``, Bias cell) were added in this landing to bring ENC under its limit, and were reviewed by a reviewer who had no part in them. The figures below are the reviewer's.

Review of the filters on vbn and vbo
------------------------------------

The change in f228ab6 (500 kohm of res_xhigh_po from vbn_bias to vbn and from vbo_bias to vbo, held only by the sinks' gates) was run in ngspice 45 on build/netlist/preamp_channel.spice and on a copy without the two filters (vbn_bias joined to vbn, vbo_bias joined to vbo). The runs cover the operating point and the impedance of both lines at the 15 locked corners, a -150 fC impulse at the 14 corners at -40 and 85 C, a train of -150 fC pulses every 200 ns (26 pulses, 5.2 us) at all 15 corners, a -1500 fC overload at six corners, the 10 us supply ramp and a +50 mV step on vdd at all 15 corners, steps on vdd_out alone and on both pins at five corners, an injected leakage of 1 and 10 nA on each line, the noise bench (carrel.benches.noise with its 4kT/R stand-ins) at all 15 corners in both forms, the linearity bench at four corners and 20 mismatch seeds at tt_27. The ss_hh_85 noise figure was also taken through ``signoff sim signoff/preamp.toml noise --schematic --corner ss_hh_85`` (2919.41 e-, output in build/signoff/review_noise). The decks, scripts and raw data are in /tmp/w12/review/. The four-channel array with shared bias, the layout parasitics of the filters and a vss bounce were not run. No fault of the filters themselves was found. The supply-step case found one fault that is the same with and without them.

.. list-table::
   :header-rows: 1
   :widths: 6 46 18 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
   * - F1
     - A +50 mV step on vdd alone, with vdd_out held, moves the output by -43.3 to -54.6 mV at all 15 corners, and the output needs 12.9 to 19.0 us to come within 0.1 mV of its new level. A +50 mV step on vdd_out alone moves it by +37.6 to +44.5 mV (tt_27, ss_ll_m40, ff_hh_85_1v14, sf_m40, fs_85), while both pins together move it by +0.13 to +0.46 mV (-2.11 mV at fs_85). The stage-3 load (XMLOAD of fbcell_stage3) has its source on vdd_out and its gate on vbp, which the bias cell holds a fixed Vsg below vdd (vbp moves +49 mV with vdd), so the stage-3 current follows vdd - vdd_out. The figures are identical without the new filters, so the fault predates the change.
     - No locked row fails, because every corner holds both pins at one value. Major for the four-channel array with split power sections, where 10 mV between the pins moves the baseline by about 10 mV, near 5 fC at the channel's gain.
     - Bias the stage-3 load from vdd_out, for example with a pfet diode on vdd_out fed by its own nfet branch of the core and filtered like vbp, and add steps on vdd alone and on vdd_out alone to the supply cases. Not tried here.

The cases that did not fail are listed below with their figures.

- **Filter.** The filters measure 425 to 575 kohm over the corners (500 kohm at nominal resistance). vbn is held by 0.84 to 0.88 pF (0.38 to 0.50 us, corner at 320 to 415 kHz), and vbo by 0.30 pF (0.14 to 0.18 us, 0.87 to 1.17 MHz). Without the filters the lines see 11.6 to 15.1 kohm (vbn) and 25.9 to 36.8 kohm (vbo).
- **Kickback.** At -150 fC, vbn rises 2.18 to 2.51 mV with the filter against 1.24 to 1.54 mV without it, and is back within 14 uV after 1 us. vbo moves -0.13 to -0.39 mV against -0.10 to -0.28 mV. The output peak changes by -0.15% (ff_hh_85_1v14) to +0.02%, the rise by at most 0.01 ns, and the fall is 0.07 to 0.17 ns shorter. The largest difference between the two pulses is 1.30 to 1.61 mV (0.43 to 0.59% of the peak) at 27 to 38 ns, and under 11 uV after 300 ns. The undershoot is the same or smaller with the filter, by up to 1.0 mV (fs_85).
- **Pile-up.** Over the train, vbn before each pulse drifts down by at most 0.20 mV (ff_hh_85_1v14) against under 0.003 mV without the filter, and vbo by at most 0.013 mV. The baseline before each pulse rises by 0.013 to 0.138 mV (0.021 to 0.152 mV without the filter), and the last peak is within 0.10% of the first (0.07% without).
- **Overload.** After -1500 fC the output is back within 1 mV of its baseline in 85 to 143 ns (81 to 140 ns without the filter) and within 0.1 mV in 588 to 789 ns (677 to 907 ns).
- **Start-up.** From the 10 us ramp with every node at 0 V, the output comes within 1 mV of its operating point at 28.9 to 36.4 us, within 0.02 us of the unfiltered copy. vbn and vbo come within 1 mV at 19.0 to 21.9 us and 22.1 to 26.6 us, 0.12 to 0.20 us later than without the filters. At 100 us the output is within 0.036 mV of its operating point (ss_ll_m40) in both forms.
- **Supply step.** After +50 mV on vdd, vbn is within 0.1 mV in 0.75 to 0.97 us (1.9 to 2.6 us without the filter) and within 0.01 mV in 10.8 to 16.0 us (10.6 to 15.9 us), and vbo is within 0.1 mV in 5.1 to 7.8 us (5.0 to 7.6 us). With both pins stepped the output peaks +13.9 to +19.4 mV (+15.1 to +20.7 mV without the filters) and is within 0.1 mV after 5.85 to 7.6 us.
- **Leakage.** The kit's fet models have gate tunnelling switched off (igcmod = igbmod = 0), so ngspice puts less than 2 fV across the filters at every corner and cannot show a real leakage drop. The kit gives no leakage figure for these gates (159 um2 on vbn, 54 um2 on vbo), so a current was drawn out of each line instead. 1 nA drops 0.44 to 0.59 mV on vbn and 0.45 to 0.61 mV on vbo, and moves the output by -0.10 to -0.25 mV (fs_85). 10 nA moves it by -0.99 to -2.33 mV. Without the filters 1 nA drops 0.012 to 0.037 mV.
- **Noise.** The filters lower ENC at every corner, by 37 to 93 e-. ss_hh_85 goes from 3000.4 to 2919.4 e- and ff_hh_85_1v14 from 2966.3 to 2873.6 e-. The bias cell's share falls from 434 to 767 e- to 51 to 107 e-, and the two new filters add 84 to 164 e- of their own (vbo the larger). A 10 by 10 um nfet gate on each line, as on vbs and vbc, cuts the filters' own share at ss_hh_85 from 144 to 68 e- but leaves ENC at 2919.8 e-, so it brings no gain.
- **Linearity.** The deviation goes from 6.47 to 6.39% at fs_m40, 3.97 to 3.86% at tt_m40, 0.72 to 0.70% at ss_hh_85 and 2.47 to 2.58% at ff_hh_85_1v14, against the 3% limit.
- **Mismatch.** The operating point of both forms agrees to within 1 nV at all 15 corners, because no DC current flows in the filters. Over 20 mismatch seeds at tt_27, with the filter resistors kept in the unfiltered copy so that both draw the same samples, the output of every seed is the same in both forms and its standard deviation is 4.39 mV.

Rules that the sign-off deck leaves out
---------------------------------------

After the primitives landed, the kit's older KLayout deck (sky130A.lydrc, FEOL on) was run beside signoff's drc on every built cell and on 24 primitive variants drawn with parameters that the test cells do not use. All of them passed signoff's drc, lvs and pex.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - The MIM decap test cell put its plate over the decap's MOS rows: 158 capm.10 markers ("capm must not straddle nwell, diff, tap, poly, li1 and met1"), and 253 and 224 on two decap variants. sky130A_mr.drc and Magic's rules have no capm.10, so the cell signed off.
     - every cell with a MIM plate
     - An own KLayout deck with capm.10 and poly.9 runs on every built GDS in ``make test``, under the pending row ``drc:own/poly9_capm10``, because signoff takes ``[decks] own`` in block configurations only. The decap now draws a plate inside every gate, 280 nm in from its edges, and refuses a box or a unit that cannot hold one.
     - tests/test_own_deck.py (a plate just straddling each layer fails, a plate over field passes, every built cell is clean); tests/test_decap.py (no device edge under a plate, the refusals); prim_decap_mim in ``signoff run signoff/primitives.toml``
   * - K2
     - A resistor array with 280 nm between bodies passes signoff's drc, which keeps the 210 nm of poly.2, while poly.9 asks 480 nm from a poly resistor to other poly. The arrays are drawn at 480 nm, but nothing would catch a generator change. The older deck's own poly.9 does not catch it either, because KLayout's default shielding lets the resistor's own edges hide its neighbour.
     - resistor arrays
     - poly.9 in the same own deck, measured with ``transparent``. The planted fault res_array_spacing keeps its 180 nm cut for signoff's drc.
     - tests/test_own_deck.py (475 nm from poly, diff, tap or another body fails and 480 nm passes; the 280 nm cut of tests/faults/res_array_spacing_280.patch on a copy fails); the res_array_spacing fault of signoff/primitives.toml

The area floor
--------------

The plan's review of the area floor (Design review of the plan, section The area floor) found that the project's estimate counted too little, and that the sizing could not be drawn. The case, against the project as it stands:

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - The estimate gave 7284 um2 where the devices drawn by the primitives take 12189 um2: it counted each sizing entry once (``bias.branch`` is used three times and ``channel.filter_resistor`` five times), left out dummies, tap strips and end columns, and never asked a primitive to draw. 14 sizes could not be drawn: odd finger counts, fingers whose half falls off the 5 nm grid, fingers too narrow for a source and a drain track, and MOS capacitors whose drain is their source net.
     - binding row (area)
     - ``designs.preamp.analysis.channel_area`` draws every instance of the built netlist with its primitive, each into its own GDS, and sums the boxes read back; a refused device stops it with the primitive's message. Every device of the sizing is drawable: even finger counts, fingers on the grid and wide enough, the vbp mirror and the loads in 5 um fingers so that they stay in one bin of the kit's model, and the start-up pull-up at the narrowest unit with its gate on core. ``mos_array`` takes ``dummies=0`` for a single device and draws a MOS capacitor. The drawn floor is 11558 um2; the cuts that bring it toward 6500 um2 are the area sizing's.
     - tests/test_area.py (an entry used three times counted three times, every refusal listed with the primitive's message, two small arrays against their hand boxes, the floor against the GDS boxes, netlist and sizing that disagree); tests/test_primitives.py (no dummy drawn with 0, the netlist unchanged, 0 refused for two groups, the MOS capacitor); prim_moscap and prim_bare_array in ``signoff run signoff/primitives.toml``; miss:channel_area
