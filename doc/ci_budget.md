# CI budget

CI must finish within 60 minutes on a 2-core machine. Each job below was timed on a clean clone with `taskset -c 0,1` (2 cores) and an empty HOME, at commit be2b74f. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build inv_1 and tap_1 in Magic, site LEF | `make -j2 cells` | 0.9 s |
| extraction of every cell | `make -j2 build/extracted/stamp` | 2.6 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 43.7 s |
| build the three probe layouts | `make -j2 probes` | 1.4 s |
| unit tests, with signoff's DRC and LVS on the probes | `tclsh tests/all.tcl` | 40.0 s |
| sign-off | `signoff run signoff/keeperslice.toml` | 15.3 s |
| whole CI run | `bash .ci/run` | 107 s |

## Characterisation per cell and corner

One ngspice process per pass, on one core. inv_1 needs a second pass at every corner, because its tables bend and the grid grows from 7 by 7 to 11 by 11 points.

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|
| inv_1 | 22.0 s | 21.7 s | 21.8 s |
| tap_1 | 0.4 s | 0.4 s | 0.4 s |

The plan gives characterisation 13 minutes on 2 cores for the whole library. At inv_1's rate of about 11 s per arc and corner, the twelve cells of the plan (about 40 arcs) would take about 22 minutes of one core, or 11 minutes on two. The second pass is the first thing to trim if that row is outgrown, by simulating only the rows and columns that the refinement adds.
