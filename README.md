# carrel

carrel is a Python library of laygo2 templates and grids for SKY130 analog layout. Its first user is a wire-chamber preamplifier-shaper channel: three DC-coupled inverting feedback stages at 1.2 V, after the bipolar VTX preamplifier (A High Performance Multi-Channel Preamplifier ASIC, section II), rebuilt in CMOS and drawn as small as the rules allow.

Every layout and netlist is generated from Python. Nothing drawn by hand is committed, and no GDS, waveform or extraction output is either.

## Set-up and test

```
make          # creates .venv from pyproject.toml when it is missing, then builds every netlist and layout into build/
make test     # unit tests, then signoff run on signoff/primitives.toml and signoff/preamp.toml
```

`make test` runs every step even when one fails, and fails when any of them does. CI runs `.ci/run`, which checks the tools, runs both commands, prints `signoff/pending` and prints the minutes each phase took.

## Tools the project needs

These come with the machine and are not installed by the project:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC (KLayout and Magic), LVS (Magic and Netgen), Magic's parasitic extraction, and the benches on the extracted netlists against the specification |
| ngspice 45 | benches and the analysis sweeps |
| Magic, Netgen, KLayout | called by `signoff` |
| the sky130A kit in `$PDK_ROOT` | models from `libs.tech/combined/sky130.lib.spice`, rule decks |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which CI prints. Every row on that list is work not done yet or a figure not met yet.

The Python packages are pinned in `pyproject.toml` and all come from PyPI: laygo2, lcapy, sympy, jinja2, klayout, numpy, matplotlib, pyyaml and pytest.

## Layout of the repository

| path | content |
|---|---|
| `carrel/tech` | GDS layer map and the design rules that the generators draw to, each with its kit name and the kit file it was read from |
| `carrel/devices` | base devices drawn with klayout.db (nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, res_xhigh_po, substrate and n-well taps), their test cells, and the routing helpers |
| `carrel/netlist` | Jinja2 netlist templates |
| `designs/preamp` | sizing file and layout generator of the channel's cells |
| `benches` | ngspice decks that `signoff` runs on the extracted netlists |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `tests` | unit tests; `tests/cases` holds inputs the project writes, `tests/fixtures` files taken from elsewhere |
| `doc` | the gain cell's design note (`fbcell.md`), the design review table (`design_review.rst`) and the flow with its sign-off time (`flow.md`) |

The locked specification is copied from the project's shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and must stay equal to it. `signoff run` compares the copy.
