# Sizing of the fast domino cells

Each fast domino cell is a footed dynamic stage followed by a skewed output inverter. The precharge pfet pulls the dynamic node X to VPWR while CLK is low. When CLK rises the footer nfet connects the pull-down network to VGND, and X falls if the inputs complete a path. The keeper pfet, gated by the output Y, holds X high against leakage while no path conducts. The inverter drives Y from X. Every device is 0.15 um long.

This study chose the widths of dom_and2_1_fast, dom_or2_1_fast and dom_ao21_1_fast. The three cells take the same widths.

| device | role | model | W (um) |
|---|---|---|---|
| MPRE | precharge | pfet_01v8_hvt | 0.42 |
| MKEEP | keeper | pfet_01v8_hvt | 0.42 |
| MFOOT | footer | nfet_01v8_lvt | 1.05 |
| MA, MB, MA1, MA2, MB1 | pull-down | nfet_01v8_lvt | 0.84 |
| MPO | output pfet | pfet_01v8 | 1.26 |
| MNO | output nfet | nfet_01v8 | 0.42 |

The footer is the only width the study changed in the cell tables, from 0.84 to 1.05 um. With these widths every cell meets the specification's dynamic margins with room to spare.

| cell | keeper hold at ff (% of VDD) | evaluate at ss, -40 C (ps) | evaluate at ss, 100 C (ps) | slowest evaluate arc at tt (ps) | precharge arc at ss (ps) | droop at tt, ss, ff (% of VDD) |
|---|---|---|---|---|---|---|
| dom_and2_1_fast | 99.999 | 82 | 111 | 90.9 | 372 | |
| dom_or2_1_fast | 99.996 | 63 | 79 | 77.4 | 383 | |
| dom_ao21_1_fast | 99.996 | 85 | 116 | 93.1 | 435 | 2.6, 4.5, 1.6 |
| limit | at least 95 | at most 500 | at most 500 | | at most 1000 | at most 10 |

## Method

All figures come from `tclsh study/sizing/run.tcl`, run on commit b29ddac. The 12 ngspice runs took about 61 s in all.

The figures are from schematic-level netlists. `ks::variant_subckt` writes each variant from its cell table with the source and drain areas and perimeters that the generator will draw, but there is no wiring capacitance or resistance, so the extracted cells will be somewhat slower. Each deck includes one corner section of the kit's combined models through `ks::model_lines` and sets gmin to 1e-15 S. One deck holds every variant of one cell side by side at one corner, and each run has its own folder under `build/study/sizing/`.

Each variant changes one width of the chosen set, and the tables below name it by that change. One more step past the widest nfet (1.05 um) or pfet (1.47 um) in the sweep would bring a gate's poly end cap into the specification's poly keep-out at the cell's top or bottom edge. One more variant moves the keeper's gate from Y to CLK, which turns the keeper off while evaluating. It is a reference for what the keeper does and not a candidate.

| figure | bench | where |
|---|---|---|
| keeper hold | X precharged, then CLK high for 100 us with the inputs held. Lowest X over every input state that leaves X high. | ff_100C_1v95 |
| evaluate | CLK high, the rest of one single pull-down path high, then its last input rises. From the input at 50% to X at 10% of VDD, slowest over every path and every last input. | ss_100C_1v60 at -40 C and 100 C |
| evaluate arc | CLK rising with one path's inputs high, and each input rising last in its path with CLK high. From 50% to Y at 50%, slowest case. | tt_025C_1v80 |
| precharge arc | CLK falling after X has evaluated, from every input state that discharges X. From 50% to Y at 50%, slowest state. | ss_100C_1v60 |
| droop | dom_ao21 only, described in its section below | every corner |

Inputs are straight ramps with a 20% to 80% time of 0.08 ns, and Y carries 5 fF in every bench. The limits are the specification's, except the 1 ns bound on the precharge arc at ss, which the architecture sets (see `doc/design_review.rst`).

## Keeper against pull-down

The keeper stays at the smallest size the device rules allow, 0.42/0.15. It holds X above 99.99% of VDD for 100 us at ff_100C_1v95 in every state, and a wider keeper adds nothing that the hold bench can see. The hold figures of all candidate rows lie within about 0.1 mV of each other, inside ngspice's default tolerances. With the keeper off while evaluating, X falls to between 2.6% and 11.5% of VDD, so leakage at this corner is real and the keeper is what stops it.

The pull-down overcomes the smallest keeper easily. The weakest path reaches 10% of VDD within 116 ps at ss, against the 500 ps limit. Each further 0.21 um of keeper adds 12 to 24 ps to that figure. At 1.60 V the cells evaluate more slowly at 100 C than at -40 C, so 100 C sets the margin. The weakest path is the two-device stack with its bottom input rising last, which is B in dom_and2 and A1 in dom_ao21. In dom_or2 both inputs are single devices and evaluate alike.

| cell | keeper | hold at ff (% of VDD) | evaluate at ss, -40 C (ps) | evaluate at ss, 100 C (ps) | slowest evaluate arc at tt (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | gate on CLK | 11.471 | 73 | 91 | 78.9 |
| dom_and2_1_fast | 0.42 | 99.999 | 82 | 111 | 90.9 |
| dom_and2_1_fast | 0.63 | 99.996 | 89 | 133 | 100.3 |
| dom_and2_1_fast | 0.84 | 99.999 | 102 | 157 | 111.4 |
| dom_or2_1_fast | gate on CLK | 2.594 | 57 | 68 | 68.5 |
| dom_or2_1_fast | 0.42 | 99.996 | 63 | 79 | 77.4 |
| dom_or2_1_fast | 0.63 | 99.995 | 67 | 91 | 85.1 |
| dom_or2_1_fast | 0.84 | 99.998 | 74 | 105 | 93.2 |
| dom_ao21_1_fast | gate on CLK | 2.591 | 76 | 96 | 81.5 |
| dom_ao21_1_fast | 0.42 | 99.996 | 85 | 116 | 93.1 |
| dom_ao21_1_fast | 0.63 | 99.995 | 93 | 138 | 102.5 |
| dom_ao21_1_fast | 0.84 | 99.998 | 106 | 162 | 113.6 |

## Output inverter skew

Y rises through the output pfet on every evaluate arc, so the pfet is the wide device. The nfet only pulls Y down during precharge, and it stays at 0.42 um. At 0.63 um it would add 3 to 4 ps to the evaluate arc through the extra gate load on X, while the precharge arc already meets its bound by more than 500 ps.

A wider pfet speeds the rise of Y but loads X, so the part of the arc up to X at 50% grows by up to 1.5 ps per step while the whole arc gains less at each step. From 0.84 um the steps of 0.21 um gain 6.6, then about 4.5, then about 2.8 ps, and each step adds about 13 ps to the precharge arc. We stop at 1.26 um, a ratio of 3 to 1 over the nfet. The next step would buy about 3% of the arc for a sixth more pfet width.

The precharge pfet stays at 0.42 um for the same reason as the nfet. At 0.63 um it would cut the precharge arc by 100 to 130 ps, which the bound does not need, and add gate load to CLK.

| cell | output pfet | output nfet | evaluate arc at tt (ps) | input to X at 50% (ps) | precharge arc at ss (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | 0.84 | 0.42 | 102.0 | 36.6 | 345 |
| dom_and2_1_fast | 1.05 | 0.42 | 95.4 | 38.1 | 359 |
| dom_and2_1_fast | 1.26 | 0.42 | 90.9 | 39.4 | 372 |
| dom_and2_1_fast | 1.47 | 0.42 | 88.1 | 40.6 | 384 |
| dom_and2_1_fast | 1.26 | 0.63 | 94.7 | 41.4 | 350 |
| dom_or2_1_fast | 0.84 | 0.42 | 88.3 | 29.0 | 357 |
| dom_or2_1_fast | 1.05 | 0.42 | 81.7 | 29.4 | 370 |
| dom_or2_1_fast | 1.26 | 0.42 | 77.4 | 30.6 | 383 |
| dom_or2_1_fast | 1.47 | 0.42 | 74.7 | 31.7 | 396 |
| dom_or2_1_fast | 1.26 | 0.63 | 80.7 | 32.4 | 361 |
| dom_ao21_1_fast | 0.84 | 0.42 | 104.3 | 38.2 | 408 |
| dom_ao21_1_fast | 1.05 | 0.42 | 97.7 | 39.6 | 422 |
| dom_ao21_1_fast | 1.26 | 0.42 | 93.1 | 40.9 | 435 |
| dom_ao21_1_fast | 1.47 | 0.42 | 90.2 | 42.1 | 447 |
| dom_ao21_1_fast | 1.26 | 0.63 | 96.8 | 42.9 | 411 |

With the precharge pfet at 0.63 um the precharge arc at ss takes 270 ps in dom_and2, 277 ps in dom_or2 and 308 ps in dom_ao21.

## Footer and pull-down widths

The footer carries the current of every path, and its gate loads only CLK, so it is the cheapest place to buy evaluate speed. Going from 0.84 to 1.05 um cuts the slowest evaluate arc at tt by 3.5 ps in dom_and2, 5.8 ps in dom_or2 and 6.1 ps in dom_ao21, and the weakest path at ss and 100 C by 6 to 9 ps. It costs 6 ps of precharge. A footer of 1.26 um would bring its poly end cap into the poly keep-out at the bottom edge.

The pull-downs stay at 0.84 um. At 0.63 um they would cost 6 to 8 ps of the evaluate arc. At 1.05 um they load X and the data inputs, and they gain 3.5 ps in dom_and2, lose 0.5 ps in dom_or2 and gain 0.8 ps in dom_ao21. In exchange the precharge arc grows by 32 to 48 ps, the gate width on A and B grows by a quarter, and the droop of dom_ao21 at ss rises from 4.5% to 5.6%. In dom_ao21 neither a narrower B1 nor a wider A1-A2 stack moves the slowest arc by 2 ps, so its pull-downs keep one width.

| cell | footer | pull-down | evaluate at ss, 100 C (ps) | evaluate arc at tt (ps) | precharge arc at ss (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | 0.63 | 0.84 | 136 | 104.2 | 360 |
| dom_and2_1_fast | 0.84 | 0.84 | 120 | 94.4 | 366 |
| dom_and2_1_fast | 1.05 | 0.84 | 111 | 90.9 | 372 |
| dom_and2_1_fast | 1.05 | 0.63 | 129 | 98.7 | 339 |
| dom_and2_1_fast | 1.05 | 1.05 | 103 | 87.4 | 404 |
| dom_or2_1_fast | 0.63 | 0.84 | 99 | 92.8 | 371 |
| dom_or2_1_fast | 0.84 | 0.84 | 85 | 83.2 | 377 |
| dom_or2_1_fast | 1.05 | 0.84 | 79 | 77.4 | 383 |
| dom_or2_1_fast | 1.05 | 0.63 | 88 | 83.5 | 348 |
| dom_or2_1_fast | 1.05 | 1.05 | 75 | 77.9 | 417 |
| dom_ao21_1_fast | 0.63 | 0.84 | 143 | 109.6 | 422 |
| dom_ao21_1_fast | 0.84 | 0.84 | 125 | 99.2 | 429 |
| dom_ao21_1_fast | 1.05 | 0.84 | 116 | 93.1 | 435 |
| dom_ao21_1_fast | 1.05 | 0.63 | 134 | 100.6 | 386 |
| dom_ao21_1_fast | 1.05 | 1.05 | 109 | 92.3 | 483 |
| dom_ao21_1_fast | 1.05 | B1 0.63, A1 and A2 0.84 | 114 | 92.2 | 417 |
| dom_ao21_1_fast | 1.05 | B1 0.84, A1 and A2 1.05 | 107 | 91.2 | 466 |

## Charge sharing in dom_ao21

In dom_ao21 the node N1 between A2 and A1 can share charge with X. The worst sequence first evaluates with A1 high and A2 low, which discharges N1 while X stays high. A1 then falls during precharge, and in the next evaluate phase A2 rises with A1 and B1 low. N1 is then connected to X with nothing else to discharge it. The droop is VDD less the lowest X within 3 ns of A2 rising.

With the chosen widths X droops by 2.6% of VDD at tt, 4.5% at ss and 1.6% at ff, against the specification's 10%. The keeper is what keeps it there, since with the keeper off X droops by 10.9% at ss. A wider keeper lowers the droop, but the minimum keeper already leaves more than half of the budget, and the evaluate figures above pay for every step. Wider pull-downs enlarge N1 and raise the droop.

| keeper | pull-down | droop at tt_025C_1v80 (%) | droop at ss_100C_1v60 (%) | droop at ff_100C_1v95 (%) |
|---|---|---|---|---|
| 0.42 | 0.84 | 2.6 | 4.5 | 1.6 |
| 0.63 | 0.84 | 1.8 | 3.0 | 1.1 |
| 0.84 | 0.84 | 1.4 | 2.2 | 0.9 |
| 0.42 | 0.63 | 2.0 | 3.4 | 1.2 |
| 0.42 | 1.05 | 3.2 | 5.6 | 2.0 |
| gate on CLK | 0.84 | 7.9 | 10.9 | 4.5 |
