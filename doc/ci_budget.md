# CI budget

CI must finish within 60 minutes on a 2-core machine. Every job below was timed at commit f62eb92 on a clean clone pinned to 2 cores (`taskset -c 0,1`), with an empty HOME, one job after the other in the order given, so each row holds only the work that the rows above it left undone. A job without a row does not go into CI.

| job | command | time on 2 cores |
|---|---|---|
| build the six cells in Magic, site LEF | `make -j2 cells` | 3.2 s |
| extraction of every cell | `make -j2 build/extracted/stamp` | 5.0 s |
| characterisation at three corners, Liberty and Verilog | `make -j2 char` | 578.5 s |
| build the three probe layouts | `make -j2 probes` | 2.2 s |
| Vth assigner, dom_and2_1 | `make -j2 build/assign/dom_and2_1_mixed.tcl` | 22.4 s |
| Vth assigner, dom_or2_1 | `make -j2 build/assign/dom_or2_1_mixed.tcl` | 20.0 s |
| Vth assigner, dom_ao21_1 | `make -j2 build/assign/dom_ao21_1_mixed.tcl` | 134.1 s |
| NAND2 study | `make -j2 build/assign/nand2.md` | 3.2 s |
| sizing study | `make -j2 build/study/sizing.md` | 19.0 s |
| extracted dom_ao21_1 beside the schematic level | `make -j2 build/study/extracted/dom_ao21_1/results.tcl` | 2.5 s |
| routed block: OpenROAD flow, GDS stream and figures page | `make -j2 block` | 34.0 s |
| margin benches under `signoff sim` with the margins page, datasheets and pictures | `make -j2 built` | 151.8 s |
| unit tests, with signoff's DRC and LVS on the probes and the 2^17-vector testbench | `tclsh tests/all.tcl` | 52.3 s |
| sign-off, with its six faults, four spec rows and the routed block | `signoff run signoff/keeperslice.toml` | 124.5 s |
| whole CI run, at f62eb92 | `bash .ci/run` (make test) | 1043 s |

The whole run was timed on two other cores while the jobs above ran one by one, so both shared the machine. Our budget for the finished library gives these steps, in minutes on 2 cores: Magic builds 3, extraction 1, characterisation 13, the assigner and its studies 4, LEF, Verilog and datasheets 1, the margin benches 3, the routed block 4, the hd adder 5, the 16-vector cross-checks 2, the 2^17 vectors, monotonicity and unit tests 2, and signoff with its faults 22. That leaves no spare minute.

Characterisation now takes 9.6 of its 13 minutes with six of the twelve cells drawn, and xor2_1 alone takes 7.2 minutes of one core over three corners (below), so it is the row to watch when the second group is drawn. The routed block takes 34 s of its 4 minutes, with the OpenROAD flow on one thread. signoff takes 2.1 of its 22 minutes, with the routed block's DRC and LVS and the fault block_gaps_unfilled, which runs the flow again. The assigner and its studies take 3.4 of their 4 minutes. The unit tests take 0.9 minutes, of which the 2^17-vector testbench takes about 7 s.

## Characterisation per cell and corner

Each pass is one ngspice process on one core, run again from the decks of a clean build at d60c4d7. The characterisation decks have not changed since. The first pass simulates the base grid of 7 slews by 7 loads with the midpoint probes, and the second only the points that the refined grid adds, with the leakage states.

| cell | pass | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| inv_1 | first | 9.6 s | 10.1 s | 9.7 s |
| inv_1 | refined | 3.8 s | 2.9 s | 3.8 s |
| tap_1 | first | 0.4 s | 0.4 s | 0.5 s |
| tap_1 | refined | 0.4 s | 0.5 s | 0.4 s |
| dom_ao21_1_fast | first | 61.0 s | 67.5 s | 67.5 s |
| dom_ao21_1_fast | refined | 1.9 s | 2.0 s | 14.4 s |
| dom_ao21_1_mixed | first | 68.1 s | 58.6 s | 70.6 s |
| dom_ao21_1_mixed | refined | 1.4 s | 0.5 s | 9.4 s |
| dom_and2_1_mixed | first | 17.0 s | 16.6 s | 16.1 s |
| dom_and2_1_mixed | refined | 0.5 s | 0.5 s | 2.2 s |
| xor2_1 | first | 126.2 s | 128.0 s | 131.0 s |
| xor2_1 | refined | 19.6 s | 15.1 s | 12.1 s |

dom_ao21_1 has 15 arc cases at every grid point against inv_1's two, and its first pass takes 58 to 71 s of one core per corner. xor2_1 has eight cases, each input rising and falling in both states of the other, and its first pass takes 126 to 131 s per corner: each case costs about four times a case of dom_and2_1_mixed, on a netlist of twelve devices. At the domino cells' rate, dom_and2_1_fast and the two dom_or2_1 cells (8 cases each) would add about 3 minutes of one core over three corners, and buf_4 and conb_1 about 1 more, which keeps characterisation near 12 minutes on two cores, inside its 13.
