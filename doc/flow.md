# Build and sign-off flow

`make` renders every netlist from its Jinja2 template and the sizing file, and draws every layout with klayout.db, into `build/netlist` and `build/gds`. `signoff run` then judges what was built. We write no part of what it checks. Its report is `build/signoff/NAME/report.json`, with each tool's script and log beside it.

| configuration | cells | checks that run | benches |
|---|---|---|---|
| `signoff/primitives.toml` | one test cell for every base device | drc (KLayout and Magic), lvs (Magic and Netgen), pex (Magic, capacitance only) | none yet; the mirror bench comes with the mirror primitive |
| `signoff/preamp.toml` | `fbcell` (stage-1 form) | drc, lvs, pex, spec | `fbcell_loop` on the extracted netlist at all 15 locked corners |

## Sign-off time

These figures come from one run of `.ci/run` on a clean clone of commit 0b69682, with an empty HOME, on the 8-core machine (2026-12-23). The check times are the `seconds` of each check in report.json, and the phase times are what `.ci/run` and `make test` printed.

| step | time |
|---|---|
| virtual environment and build (`make`) | 0.5 min |
| unit tests | 1 s |
| primitives: drc | 3.1 s |
| primitives: lvs | 0.6 s |
| primitives: pex | 0.6 s |
| primitives: whole run | 3 s |
| preamp: drc | 5.9 s |
| preamp: lvs | 2.2 s |
| preamp: pex | 2.2 s |
| preamp: spec, 15 corners of one bench | 6.1 s |
| preamp: whole run | 7 s |
| whole CI | 0.7 min |

signoff runs the corners side by side. The 15 `run.log` files under `build/signoff/preamp/spec/fbcell_loop` were last written within 2.5 s of each other, inside a spec check of 6.1 s. We read only those end stamps, so the time of a single ngspice run was not measured; the design review puts the model loading alone at about 3.5 s a start.

## Budget for the channel

The design review (R9) estimated about 70 minutes for the whole channel if the benches ran one after another. From this run we budget the channel's sign-off as follows. The counts are the locked rows and corners; the per-run times are estimates scaled from the run above and will be measured when each bench lands.

| part | runs | time per run | wall time on 8 cores |
|---|---|---|---|
| impulse, noise, linearity, zin, op, cdet at 15 corners | 90 | 5 to 20 s | 2 to 4 min |
| mismatch, 40 samples of op | 40 | 3 s | 0.3 min |
| drc, lvs and pex of the whole channel | 1 | about 1 min | 1 min |
| four planted faults, each rebuilding the channel and re-running one check | 4 | 1 to 3 min | 4 to 12 min |

That puts the whole CI at about 10 to 20 minutes, well inside the 60-minute limit.
