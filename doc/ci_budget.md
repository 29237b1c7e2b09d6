# CI budget

CI must finish within 60 minutes on a 2-core machine. Every job below was timed at commit 082a118 on a clean clone pinned to 2 cores (`taskset -c 2,3`), with an empty HOME, one job after the other in the order given, so each row holds only the work that the rows above it left undone. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build the six cells in Magic, site LEF | `make -j2 cells` | 2.2 s |
| extraction of every cell, with wire resistance | `make -j2 build/extracted/stamp` | 4.4 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 561.6 s |
| build the three probe layouts | `make -j2 probes` | 0.9 s |
| Vth assigner, dom_and2_1 | `make -j2 build/assign/dom_and2_1_mixed.tcl` | 8.8 s |
| Vth assigner, dom_or2_1 | `make -j2 build/assign/dom_or2_1_mixed.tcl` | 8.8 s |
| Vth assigner, dom_ao21_1 | `make -j2 build/assign/dom_ao21_1_mixed.tcl` | 53.8 s |
| NAND2 study | `make -j2 build/assign/nand2.md` | 1.7 s |
| sizing study | `make -j2 build/study/sizing.md` | 7.8 s |
| extracted dom_ao21_1 beside the schematic level | `make -j2 build/study/extracted/dom_ao21_1/results.tcl` | 1.6 s |
| routed block: OpenROAD flow, GDS stream and figures page | `make -j2 block` | 12.9 s |
| margin benches under `signoff sim` with the margins page, datasheets and pictures | `make -j2 built` | 192.4 s |
| unit tests, with signoff's DRC and LVS on the probes and the 2^17-vector testbench | `tclsh tests/all.tcl` | 59.6 s |
| sign-off, with its six faults, four spec rows and the routed block | `signoff run signoff/keeperslice.toml` | 133.6 s |
| whole CI run, at 082a118 | `bash .ci/run` (make test) | 954 s |

The whole run was timed on cores 0 and 1 while the jobs above ran one by one on cores 2 and 3. Our budget for the finished library gives these steps, in minutes on 2 cores: Magic builds 3, extraction 1, characterisation 13, the assigner and its studies 4, LEF, Verilog and datasheets 1, the margin benches 3, the routed block 4, the hd adder 5, the 16-vector cross-checks 2, the 2^17 vectors, monotonicity and unit tests 2, and signoff with its faults 22. That leaves no spare minute.

Characterisation takes 9.4 of its 13 minutes with six of the twelve cells drawn, on the netlists with wire resistance, and xor2_1 is the longest of them (below), so it is the row to watch when the second group is drawn. The margin benches take 3.2 minutes with the pictures and datasheets, a little over their 3, and charge_share now runs ten transients at each corner where it ran one. The routed block takes 13 s of its 4 minutes. signoff takes 2.2 of its 22 minutes, with the routed block's DRC and LVS and the fault block_gaps_unfilled, which runs the flow again. The assigner and its studies take 1.4 of their 4 minutes. The unit tests take 1.0 minute.

## At commit 2e5effc

xor2_1 was redrawn with MP2 high-Vth, xor2_1_mixed was added, and a static cell's characterisation window now allows 120 ps per fF of load where it allowed 40, because the A-rising arc of xor2_1 with B low did not reach 80% of its swing into 0.12 pF at ss within the old window (design review, DR48). These rows were timed on a clean clone of 2e5effc pinned to cores 2 and 3 while the whole CI run used cores 0 and 1, so they share the machine with it.

| job | command | time on 2 cores |
|---|---|---|
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 1295.4 s |
| static Vth assigner, xor2_1 (eight part decks, two whole-cell decks) | `make -j2 build/assign/xor2_1_mixed.tcl` | 133.0 s |
| whole CI run, at 2e5effc | `bash .ci/run` (make test) | 1900 s |

Characterisation now takes 21.6 minutes, over its 13. One first pass of xor2_1 at tt takes 229 s on one core, against 121 s with the domino cells' step rule (a largest step of 2 ps with the fastest slew, where the static rule allows 0.83 ps). That rule moved xor2_1's delays by at most 0.35% and its slews by at most 0.9%, but its supply charge by up to 3.7%, so we have not taken it for static cells.

## At commit 0d07fc9

The sleep study was added. Its own steps are 18 small decks of the cells' leakage states at tt and ff, a search over every vector of the block at both clock levels, the block's operating points and two decks of the domino floor, and its three test files run in the unit tests (13.1 s of them on one core). Every job below was timed on a clean clone of 0d07fc9 pinned to cores 2 and 3, with an empty HOME, one job after the other in the order given, with nothing else running on the machine.

| job | command | time on 2 cores |
|---|---|---|
| build the cells in Magic, site LEF | `make -j2 cells` | 2.7 s |
| extraction of every cell, with wire resistance | `make -j2 build/extracted/stamp` | 4.9 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 1360.0 s |
| build the three probe layouts | `make -j2 probes` | 1.1 s |
| Vth assigner, dom_and2_1 | `make -j2 build/assign/dom_and2_1_mixed.tcl` | 10.5 s |
| Vth assigner, dom_or2_1 | `make -j2 build/assign/dom_or2_1_mixed.tcl` | 12.5 s |
| Vth assigner, dom_ao21_1 | `make -j2 build/assign/dom_ao21_1_mixed.tcl` | 67.4 s |
| static Vth assigner, xor2_1 | `make -j2 build/assign/xor2_1_mixed.tcl` | 175.1 s |
| NAND2 study | `make -j2 build/assign/nand2.md` | 2.7 s |
| sizing study | `make -j2 build/study/sizing.md` | 11.7 s |
| extracted dom_ao21_1 beside the schematic level | `make -j2 build/study/extracted/dom_ao21_1/results.tcl` | 2.6 s |
| sleep study | `make -j2 build/study/sleep.md` | 28.3 s |
| routed block: OpenROAD flow, GDS stream and figures page | `make -j2 block` | 23.5 s |
| margin benches under `signoff sim` with the margins page, datasheets and pictures | `make -j2 built` | 274.0 s |
| unit tests, with signoff's DRC and LVS on the probes and the 2^17-vector testbench | `tclsh tests/all.tcl` | 81.5 s |
| sign-off, with its six faults, four spec rows and the routed block | `signoff run signoff/keeperslice.toml` | 223.2 s |
| whole CI run, at 0d07fc9 | `bash .ci/run` (make test) | 2258 s |

The jobs add up to 2282 s, and the whole run, timed on cores 0 and 1 just before them, took 2258 s, 37.6 minutes of the 60. The assigner and its studies now take 5.2 minutes, over their 4, and 2.9 of those are the static assigner. The sleep study takes 28 s of them. Characterisation takes 22.7 minutes of its 13 and stays the row to watch. A clean clone of a858654 took 1830 s for the whole run, but that run was not broken into jobs, so its difference from this one is not assigned here beyond the study's own 28 s and 13 s.

## Characterisation per cell and corner

Each pass is one ngspice process on one core (`taskset -c 2`), run again from the decks of the clean build at 082a118 above. The first pass simulates the base grid of 7 slews by 7 loads with the midpoint probes, and the second only the points that the refined grid adds, with the leakage states.

| cell | pass | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| inv_1 | first | 9.6 s | 9.0 s | 8.7 s |
| inv_1 | refined | 3.6 s | 3.2 s | 3.0 s |
| tap_1 | first | 0.3 s | 0.3 s | 0.2 s |
| tap_1 | refined | 0.3 s | 0.2 s | 0.3 s |
| dom_ao21_1_fast | first | 70.0 s | 66.0 s | 58.4 s |
| dom_ao21_1_fast | refined | 3.2 s | 0.5 s | 13.8 s |
| dom_ao21_1_mixed | first | 77.2 s | 66.6 s | 63.8 s |
| dom_ao21_1_mixed | refined | 5.7 s | 0.5 s | 6.9 s |
| dom_and2_1_mixed | first | 12.1 s | 12.3 s | 12.1 s |
| dom_and2_1_mixed | refined | 0.3 s | 0.2 s | 1.5 s |
| xor2_1 | first | 156.2 s | 175.1 s | 167.6 s |
| xor2_1 | refined | 22.7 s | 15.4 s | 7.2 s |

dom_ao21_1 has 15 arc cases at every grid point against inv_1's two, and its first pass takes 58 to 77 s of one core per corner. xor2_1 has eight cases, each input rising and falling in both states of the other, and its first pass takes 156 to 175 s per corner, against 126 to 131 s on the netlists without wire resistance at d60c4d7. At the domino cells' rate, dom_and2_1_fast and the two dom_or2_1 cells (8 cases each) would add about 2 minutes of one core over three corners, and buf_4 and conb_1 about 1 more, which keeps characterisation near 11 minutes on two cores, inside its 13.
