# CI budget

CI must finish within 60 minutes on a 2-core machine. Every job below was timed at commit ade3975 on a clean clone pinned to 2 cores (`taskset -c 0,1`), with an empty HOME, one job after the other in the order given, so each row holds only the work that the rows above it left undone. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build inv_1, tap_1 and both dom_ao21_1 cells in Magic, site LEF | `make -j2 cells` | 1.7 s |
| extraction of every cell | `make -j2 build/extracted/stamp` | 2.6 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 243.2 s |
| build the three probe layouts | `make -j2 probes` | 2.0 s |
| Vth assigner, dom_and2_1 | `make -j2 build/assign/dom_and2_1_mixed.tcl` | 14.0 s |
| Vth assigner, dom_or2_1 | `make -j2 build/assign/dom_or2_1_mixed.tcl` | 14.5 s |
| Vth assigner, dom_ao21_1 | `make -j2 build/assign/dom_ao21_1_mixed.tcl` | 124.7 s |
| NAND2 study | `make -j2 build/assign/nand2.md` | 2.1 s |
| sizing study | `make -j2 build/study/sizing.md` | 11.6 s |
| extracted dom_ao21_1 beside the schematic level | `make -j2 build/study/extracted/dom_ao21_1/results.tcl` | 2.4 s |
| datasheets and pictures | `make -j2 built` | 10.6 s |
| unit tests, with signoff's DRC and LVS on the probes | `tclsh tests/all.tcl` | 58.1 s |
| sign-off, with its four faults | `signoff run signoff/keeperslice.toml` | 45.2 s |
| whole CI run, at 293b606 | `bash .ci/run` (make test) | 505 s |

Our budget for the finished library gives these steps, in minutes on 2 cores: Magic builds 3, extraction 1, characterisation 13, the assigner and its studies 4, LEF, Verilog and datasheets 1, the routed block 4, the hd adder 5, the 16-vector cross-checks 2, the 2^17 vectors, monotonicity and unit tests 2, and signoff with its faults 22. That leaves 3 minutes. The assigner and its studies take 3.1 of their 4 minutes today, most of it the 64 dynamic-stage variants of dom_ao21_1 at the typical corner. Characterisation takes 4.1 of its 13 minutes with two of the twelve cells drawn.

## Characterisation per cell and corner

Each pass is one ngspice process on one core (`taskset -c 0`), run again from the decks of the clean build above. The first pass simulates the base grid of 7 slews by 7 loads with the midpoint probes, and the second only the points that the refined grid adds, with the leakage states.

| cell | pass | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| inv_1 | first | 8.0 s | 9.0 s | 7.5 s |
| inv_1 | refined | 4.3 s | 2.6 s | 2.4 s |
| tap_1 | first | 0.2 s | 0.3 s | 0.2 s |
| tap_1 | refined | 0.4 s | 0.2 s | 0.2 s |
| dom_ao21_1_fast | first | 68.9 s | 68.0 s | 60.2 s |
| dom_ao21_1_fast | refined | 2.3 s | 2.3 s | 16.2 s |
| dom_ao21_1_mixed | first | 63.0 s | 50.7 s | 58.7 s |
| dom_ao21_1_mixed | refined | 1.8 s | 0.4 s | 6.8 s |

dom_ao21_1 has 15 arc cases at every grid point against inv_1's two, and its first pass takes 50 to 70 s of one core per corner, about 4 s per case. At that rate dom_and2_1 (4 cases) and dom_or2_1 (8 cases), fast and mixed, would add about 5 minutes of one core over three corners, and xor2_1, buf_4 and conb_1 about 2 more, which keeps characterisation near 8 minutes on two cores, inside its 13.
