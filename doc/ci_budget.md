# CI budget

CI must finish within 60 minutes on a 2-core machine. Every job below was timed at commit e9dcc0d on a clean clone pinned to 2 cores (`taskset -c 0,1`), with an empty HOME, one job after the other in the order given, so each row holds only the work that the rows above it left undone. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build inv_1 and tap_1 in Magic, site LEF | `make -j2 cells` | 1.0 s |
| extraction of every cell | `make -j2 build/extracted/stamp` | 2.0 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 25.7 s |
| build the three probe layouts | `make -j2 probes` | 1.6 s |
| Vth assigner, dom_and2_1 | `make -j2 build/assign/dom_and2_1_mixed.tcl` | 17.8 s |
| Vth assigner, dom_or2_1 | `make -j2 build/assign/dom_or2_1_mixed.tcl` | 15.1 s |
| Vth assigner, dom_ao21_1 | `make -j2 build/assign/dom_ao21_1_mixed.tcl` | 159.7 s |
| NAND2 study | `make -j2 build/assign/nand2.md` | 3.1 s |
| sizing study | `make -j2 build/study/sizing.md` | 14.9 s |
| datasheets and pictures | `make -j2 built` | 5.3 s |
| unit tests, with signoff's DRC and LVS on the probes | `tclsh tests/all.tcl` | 52.2 s |
| sign-off, with its two faults | `signoff run signoff/keeperslice.toml` | 23.2 s |
| whole CI run | `bash .ci/run` (make test) | 323 s |

Our budget for the finished library gives these steps, in minutes on 2 cores: Magic builds 3, extraction 1, characterisation 13, the assigner and its studies 4, LEF, Verilog and datasheets 1, the routed block 4, the hd adder 5, the 16-vector cross-checks 2, the 2^17 vectors, monotonicity and unit tests 2, and signoff with its faults 22. That leaves 3 minutes. The assigner and its studies take 3.5 of their 4 minutes today, most of it the 64 dynamic-stage variants of dom_ao21_1 at the typical corner.

## Characterisation per cell and corner

Each pass is one ngspice process on one core (`taskset -c 0`), run again from the decks of the clean build above. The first pass simulates the base grid of 7 slews by 7 loads with the midpoint probes, and the second only the points that the refined grid adds, with the leakage states. inv_1's tables bend at every corner, so its grid grows to 11 by 11.

| cell | pass | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| inv_1 | first | 7.3 s | 7.8 s | 7.2 s |
| inv_1 | refined | 2.6 s | 2.9 s | 3.2 s |
| tap_1 | first | 0.3 s | 0.2 s | 0.3 s |
| tap_1 | refined | 0.2 s | 0.3 s | 0.2 s |

At inv_1's rate of about 10 s of one core per arc and corner, the twelve cells of the library (about 40 arcs) would take about 20 minutes of one core, or 10 minutes on two, inside the 13 of the budget.
