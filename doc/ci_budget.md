# CI budget

CI must finish within 60 minutes on a 2-core machine. Each job below was timed on a clean clone with `taskset -c 0,1` (2 cores) and an empty HOME. The first rows are from commit be2b74f, the assigner rows and the totals from commit 4249829. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build inv_1 and tap_1 in Magic, site LEF | `make -j2 cells` | 0.9 s |
| extraction of every cell | `make -j2 build/extracted/stamp` | 2.6 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 43.7 s |
| build the three probe layouts | `make -j2 probes` | 1.4 s |
| Vth assigner on three domino cells and the NAND2 study | `make -j2 assign` | 213.4 s |
| unit tests, with signoff's DRC and LVS on the probes | `tclsh tests/all.tcl` | 40.0 s |
| sign-off, with its two faults | `signoff run signoff/keeperslice.toml` | 21.8 s |
| whole CI run | `bash .ci/run` | 299 s (at commit e20b38a) |

## Characterisation per cell and corner

One ngspice process per pass, on one core. inv_1 needs a second pass at every corner, because its tables bend and the grid grows from 7 by 7 to 11 by 11 points.

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|
| inv_1 | 22.0 s | 21.7 s | 21.8 s |
| tap_1 | 0.4 s | 0.4 s | 0.4 s |

The plan gives characterisation 13 minutes on 2 cores for the whole library. At inv_1's rate of about 11 s per arc and corner, the twelve cells of the plan (about 40 arcs) would take about 22 minutes of one core, or 11 minutes on two. The second pass is the first thing to trim if that row is outgrown, by simulating only the rows and columns that the refinement adds.

## Assigner per cell

Each part runs its three corner decks side by side, so one cell can use both cores.

| run | command | time on 2 cores |
|---|---|---|
| dom_and2_1 | `tclsh assign/assign.tcl dom_and2_1_fast ...` | 18.7 s |
| dom_or2_1 | `tclsh assign/assign.tcl dom_or2_1_fast ...` | 18.7 s |
| dom_ao21_1 | `tclsh assign/assign.tcl dom_ao21_1_fast ...` | 162.3 s |
| NAND2 study | `tclsh assign/nand2.tcl ...` (one core) | 2.4 s |

The plan gives the assigner and the NAND2 study 4 minutes on 2 cores, and they take 3.6. Most of it is the 64 dynamic-stage variants of dom_ao21_1 at the typical corner.
