# CI budget

CI must finish within 60 minutes on a 2-core machine. Every job below was timed at commit 32f0fd9 on a clean clone pinned to 2 cores (`taskset -c 0,1`), with an empty HOME, one job after the other in the order given, so each row holds only the work that the rows above it left undone. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build inv_1, tap_1 and the three domino cells in Magic, site LEF | `make -j2 cells` | 2.1 s |
| extraction of every cell | `make -j2 build/extracted/stamp` | 2.8 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 213.2 s |
| build the three probe layouts | `make -j2 probes` | 1.3 s |
| Vth assigner, dom_and2_1 | `make -j2 build/assign/dom_and2_1_mixed.tcl` | 12.6 s |
| Vth assigner, dom_or2_1 | `make -j2 build/assign/dom_or2_1_mixed.tcl` | 12.5 s |
| Vth assigner, dom_ao21_1 | `make -j2 build/assign/dom_ao21_1_mixed.tcl` | 100.2 s |
| NAND2 study | `make -j2 build/assign/nand2.md` | 3.2 s |
| sizing study | `make -j2 build/study/sizing.md` | 13.2 s |
| extracted dom_ao21_1 beside the schematic level | `make -j2 build/study/extracted/dom_ao21_1/results.tcl` | 1.7 s |
| margin benches under `signoff sim` with the margins page, datasheets and pictures | `make -j2 built` | 175.4 s |
| unit tests, with signoff's DRC and LVS on the probes | `tclsh tests/all.tcl` | 56.7 s |
| sign-off, with its five faults and four spec rows | `signoff run signoff/keeperslice.toml` | 79.3 s |
| whole CI run, at 32f0fd9 | `bash .ci/run` (make test) | 613 s |

The whole run was timed on two other cores while the jobs above ran one by one, so both shared the machine. Our budget for the finished library gives these steps, in minutes on 2 cores: Magic builds 3, extraction 1, characterisation 13, the assigner and its studies 4, LEF, Verilog and datasheets 1, the margin benches 3, the routed block 4, the hd adder 5, the 16-vector cross-checks 2, the 2^17 vectors, monotonicity and unit tests 2, and signoff with its faults 22. That leaves no spare minute, so signoff's share is the one to watch: it takes 1.3 of its 22 minutes today. The assigner and its studies take 2.4 of their 4 minutes, and characterisation 3.6 of its 13 with three of the twelve cells drawn. The margin benches take most of the `built` row, about 2.5 minutes, with two 30-sample mismatch runs.

## Characterisation per cell and corner

Each pass is one ngspice process on one core, run again from the decks of the clean build above. The first pass simulates the base grid of 7 slews by 7 loads with the midpoint probes, and the second only the points that the refined grid adds, with the leakage states.

| cell | pass | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| inv_1 | first | 8.2 s | 9.3 s | 9.9 s |
| inv_1 | refined | 3.6 s | 2.6 s | 3.5 s |
| tap_1 | first | 0.4 s | 0.4 s | 0.4 s |
| tap_1 | refined | 0.4 s | 0.4 s | 0.3 s |
| dom_ao21_1_fast | first | 70.2 s | 61.4 s | 66.9 s |
| dom_ao21_1_fast | refined | 1.5 s | 1.7 s | 13.1 s |
| dom_ao21_1_mixed | first | 68.6 s | 56.2 s | 57.0 s |
| dom_ao21_1_mixed | refined | 1.8 s | 0.3 s | 7.8 s |
| dom_and2_1_mixed | first | 13.7 s | 12.7 s | 12.3 s |
| dom_and2_1_mixed | refined | 0.3 s | 0.3 s | 1.6 s |

dom_ao21_1 has 15 arc cases at every grid point against inv_1's two, and its first pass takes 56 to 70 s of one core per corner, about 4 s per case. dom_and2_1_mixed, with 4 cases, takes 12 to 14 s. At that rate dom_and2_1_fast and the two dom_or2_1 cells (8 cases each) would add about 3 minutes of one core over three corners, and xor2_1, buf_4 and conb_1 about 2 more, which keeps characterisation near 6 minutes on two cores, inside its 13.
