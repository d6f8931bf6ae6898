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
     - step-1 analysis (peak gain from all poles); lcapy gain proof and impulse bench (channel netlist step)
   * - R2
     - With Rf3 = Rs3 and the stage-3 offset of the wrong sign, the output sits near 0.06 V at ff_85 and the stage-3 drain goes negative, so stage 3 is in triode.
     - binding rows
     - Both offset currents are drawn out of a stage input, from one mirror scaled by the resistor ratio.
     - step-1 DC table at every corner; op bench (channel netlist step)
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
     - ENC proof against the hand formula (channel netlist step)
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
