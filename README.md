# carrel

carrel is a Python library of laygo2 templates and grids for SKY130 analog layout. Its first user is a wire-chamber preamplifier-shaper channel: three DC-coupled inverting feedback stages at 1.2 V, after the bipolar VTX preamplifier (A High Performance Multi-Channel Preamplifier ASIC, section II), rebuilt in CMOS and drawn as small as the rules allow.

Every layout and netlist is generated from Python. Nothing drawn by hand is committed, and no GDS, waveform or extraction output is either.

## Set-up and test

```
make          # creates .venv from pyproject.toml when it is missing, then builds every netlist and layout into build/,
              # the three stage forms of the gain cell, the bias cell and the channel included
make test     # unit tests, the own rule deck on every GDS, signoff run on signoff/primitives.toml and
              # signoff/preamp.toml, then the proofs
make rules    # the own rule deck (poly.9 and capm.10, which signoff's decks leave out) on every GDS in build/gds
make proofs   # the impulse and noise benches at tt_27 against the lcapy gain and the hand noise formula
make analysis # rewrites designs/preamp/sizing.toml from designs/preamp/sizing.py, then regenerates the gm/ID tables,
              # the benches' nodeset, the stage-1 analysis, the channel's DC table and figures, and doc/analysis.md
              # (about 7 min on 8 cores)
```

`make test` runs every step even when one fails, and fails when any of them does. CI runs `.ci/run`, which checks the tools, runs `make` and `make test`, prints `signoff/pending` and prints the minutes each phase took. It took 16.0 minutes on 8 cores on a clean clone of commit 62e6f5f with an empty HOME, most of it the channel's benches (9.2 min) and the unit tests (4.3 min), and the own rule deck 26 s (`doc/flow.md` has the phases of earlier runs).

## Tools the project needs

These come with the machine and are not installed by the project:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC (KLayout and Magic), LVS (Magic and Netgen), Magic's parasitic extraction, and the benches on the extracted netlists against the specification |
| ngspice 45 | benches and the analysis sweeps |
| Magic, Netgen, KLayout | called by `signoff` |
| the sky130A kit in `$PDK_ROOT` | models from `libs.tech/combined/sky130.lib.spice`, rule decks |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which CI prints. Every row on that list is work not done yet or a figure not met yet.

signoff's decks leave out two rules of the kit's periphery rules, poly.9 and capm.10. Its `[decks] own` key serves only block configurations, so `make test` runs our own deck on every GDS and fails on any marker, and the pending row `drc:own/poly9_capm10` says so (`doc/primitives.md`, Rule decks).

The Python packages are pinned in `pyproject.toml` and all come from PyPI: laygo2, lcapy, sympy, jinja2, klayout, numpy, matplotlib, pyyaml and pytest.

The primitives are placed and routed with laygo2 (its grids, templates, `place`, `route`, `via` and `pin`), but exported to GDS with klayout.db. laygo2's own GDS export needs gdspy and writes each instance at its position without its transform, so a mirrored unit would come out unmirrored (`tests/test_templates.py` shows it). `carrel.templates.Library.export` draws the same laygo2 design through klayout.db with the project's layer map.

## Layout of the repository

| path | content |
|---|---|
| `carrel/tech` | GDS layer map, the design rules that the generators draw to, each with its kit name and the kit file it was read from, and the laygo2 placement and routing grids worked out from those rules (`grids.py`) |
| `carrel/devices` | base devices drawn with klayout.db (nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, res_xhigh_po, substrate and n-well taps), the two-finger units and row ends of a MOS row (`row.py`), their test cells, and the routing helpers |
| `carrel/templates.py` | laygo2 templates over the base cells and vias, and the export of a laygo2 design to klayout.db |
| `carrel/netlist` | the Jinja2 rendering, the device macros that every design's templates share, and the checks of a sizing file against a design's list of devices |
| `carrel/analysis` | what any block's study uses: corner headers, the ngspice runner, the operating-point reader, gm/ID tables from ngspice sweeps, small-signal networks in sympy and lcapy, the terms of the hand noise formula with the xhigh_po body stand-ins, rational fits of AC runs, the xhigh_po resistors at their silicon values, and a netlist's devices drawn by their primitives, each box read back from its GDS |
| `carrel/checks` | the runner of the project's own KLayout rule deck (`deck.py`), which fails on any marker and on a run it cannot read |
| `carrel/benches` | the noise bench in signoff's command form, which puts the xhigh_po stand-ins into a design's deck (`--deck`, `--cell`) |
| `carrel/primitives` | the MOS array with dummies (or none for a single device whose matching does not matter), the current mirror, the common-centroid differential pair, the segmented resistor array, the tap guard ring and the decap filler on the laygo2 grids, their test cells (`cells.py`) and their density report; the placement blocks of the first gain cell (device rows, tap rings, met4 spines) and the met3 routing channel between them |
| `designs/preamp` | the channel: its sizing script and sizing file, netlist templates (`templates`), layout of the stage-1 cell, build, and the nodeset generator of `benches/channel_nodeset.spice` |
| `designs/preamp/analysis` | the channel's study: the gain-cell model and its checks, the lcapy chain, the stage-1 noise terms, the DC table, pulses, silicon supply current, the area floor drawn from every netlist instance, `doc/analysis.md` with its template, and the proofs of the benches' gain and ENC |
| `benches` | ngspice decks that `signoff` runs on the extracted netlists, or on the schematic where there is no layout yet, the nodeset they share, and the two benches in signoff's command form (`silicon.py`, and the noise bench through `carrel.benches.noise`) |
| `signoff` | sign-off configurations, the locked limits, the pending list, and the own rule deck `rules/poly9_capm10.drc` |
| `tests` | unit tests; `tests/cases` holds inputs the project writes, `tests/fixtures` files taken from elsewhere, `tests/faults` the planted faults that signoff's faults check applies |
| `doc` | the primitives' note with their density table (`primitives.md`), the gain cell's design note (`fbcell.md`), the channel netlist's note (`channel.md`), the channel analysis (`analysis.md`, generated by `make analysis`), the channel's results on the schematic (`schematic_results.md`), the design review table (`design_review.rst`) and the flow with its sign-off time (`flow.md`) |

The locked specification is copied from the project's shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and must stay equal to it. `signoff run` compares the copy.
