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
| dom_and2_1_fast | 99.998 | 83 | 113 | 92.2 | 378 | |
| dom_or2_1_fast | 99.996 | 64 | 79 | 78.4 | 389 | |
| dom_ao21_1_fast | 99.995 | 87 | 118 | 94.3 | 442 | 2.7, 4.7, 1.7 |
| limit | at least 95 | at most 500 | at most 500 | | at most 1000 | at most 10 |

## Method

All figures come from `tclsh study/sizing/run.tcl`, run on commit 746179d. The 12 ngspice runs took about 61 s in all.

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

The keeper stays at the smallest size the device rules allow, 0.42/0.15. It holds X above 99.99% of VDD for 100 us at ff_100C_1v95 in every state, and a wider keeper adds nothing that the hold bench can see. The hold figures of all candidate rows lie within about 0.1 mV of each other, inside ngspice's default tolerances. With the keeper off while evaluating, X falls to between 2.5% and 11.5% of VDD, so leakage at this corner is real and the keeper is what stops it.

The pull-down overcomes the smallest keeper easily. The weakest path reaches 10% of VDD within 118 ps at ss, against the 500 ps limit. Each further 0.21 um of keeper adds 13 to 24 ps to that figure. At 1.60 V the cells evaluate more slowly at 100 C than at -40 C, so 100 C sets the margin. The weakest path is the two-device stack with its bottom input rising last, which is B in dom_and2 and A1 in dom_ao21. In dom_or2 both inputs are single devices and evaluate alike.

| cell | keeper | hold at ff (% of VDD) | evaluate at ss, -40 C (ps) | evaluate at ss, 100 C (ps) | slowest evaluate arc at tt (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | gate on CLK | 11.519 | 74 | 93 | 80.2 |
| dom_and2_1_fast | 0.42 | 99.998 | 83 | 113 | 92.2 |
| dom_and2_1_fast | 0.63 | 99.995 | 90 | 135 | 101.6 |
| dom_and2_1_fast | 0.84 | 99.999 | 103 | 159 | 112.7 |
| dom_or2_1_fast | gate on CLK | 2.587 | 58 | 68 | 69.6 |
| dom_or2_1_fast | 0.42 | 99.996 | 64 | 79 | 78.4 |
| dom_or2_1_fast | 0.63 | 99.995 | 68 | 92 | 86.1 |
| dom_or2_1_fast | 0.84 | 99.998 | 74 | 106 | 94.2 |
| dom_ao21_1_fast | gate on CLK | 2.545 | 77 | 97 | 82.8 |
| dom_ao21_1_fast | 0.42 | 99.995 | 87 | 118 | 94.3 |
| dom_ao21_1_fast | 0.63 | 99.995 | 94 | 140 | 103.8 |
| dom_ao21_1_fast | 0.84 | 99.998 | 107 | 164 | 114.9 |

## Output inverter skew

Y rises through the output pfet on every evaluate arc, so the pfet is the wide device. The nfet only pulls Y down during precharge, and it stays at 0.42 um. At 0.63 um it would add 3 to 4 ps to the evaluate arc through the extra gate load on X, while the precharge arc already meets its bound by more than 500 ps.

A wider pfet speeds the rise of Y but loads X, so the part of the arc up to X at 50% grows by up to 1.4 ps per step while the whole arc gains less at each step. From 0.84 um the steps of 0.21 um gain 6.5 to 6.6, then 4.4 to 4.7, then 2.7 to 2.8 ps, and each step adds about 13 ps to the precharge arc. We stop at 1.26 um, a ratio of 3 to 1 over the nfet. The next step would buy about 3% of the arc for a sixth more pfet width.

The precharge pfet stays at 0.42 um for the same reason as the nfet. At 0.63 um it would cut the precharge arc by 100 to 130 ps, which the bound does not need, and add gate load to CLK.

| cell | output pfet | output nfet | evaluate arc at tt (ps) | input to X at 50% (ps) | precharge arc at ss (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | 0.84 | 0.42 | 103.3 | 37.3 | 351 |
| dom_and2_1_fast | 1.05 | 0.42 | 96.8 | 38.7 | 365 |
| dom_and2_1_fast | 1.26 | 0.42 | 92.2 | 39.9 | 378 |
| dom_and2_1_fast | 1.47 | 0.42 | 89.4 | 41.2 | 391 |
| dom_and2_1_fast | 1.26 | 0.63 | 96.0 | 42.0 | 356 |
| dom_or2_1_fast | 0.84 | 0.42 | 89.4 | 29.6 | 363 |
| dom_or2_1_fast | 1.05 | 0.42 | 82.8 | 30.6 | 376 |
| dom_or2_1_fast | 1.26 | 0.42 | 78.4 | 31.0 | 389 |
| dom_or2_1_fast | 1.47 | 0.42 | 75.7 | 32.1 | 402 |
| dom_or2_1_fast | 1.26 | 0.63 | 81.7 | 32.8 | 366 |
| dom_ao21_1_fast | 0.84 | 0.42 | 105.6 | 38.8 | 415 |
| dom_ao21_1_fast | 1.05 | 0.42 | 99.0 | 40.2 | 429 |
| dom_ao21_1_fast | 1.26 | 0.42 | 94.3 | 41.4 | 442 |
| dom_ao21_1_fast | 1.47 | 0.42 | 91.5 | 42.6 | 455 |
| dom_ao21_1_fast | 1.26 | 0.63 | 98.1 | 43.4 | 418 |

With the precharge pfet at 0.63 um the precharge arc at ss takes 275 ps in dom_and2, 282 ps in dom_or2 and 313 ps in dom_ao21.

## Footer and pull-down widths

The footer carries the current of every path, and its gate loads only CLK, so it is the cheapest place to buy evaluate speed. Going from 0.84 to 1.05 um cuts the slowest evaluate arc at tt by 3.6 ps in dom_and2, 6.0 ps in dom_or2 and 6.4 ps in dom_ao21, and the weakest path at ss and 100 C by 8 to 9 ps. It costs 5 to 6 ps of precharge. A footer of 1.26 um would bring its poly end cap into the poly keep-out at the bottom edge.

The pull-downs stay at 0.84 um. At 0.63 um they would cost 6 to 8 ps of the evaluate arc. At 1.05 um they load X and the data inputs, and they gain 3.5 ps in dom_and2, lose 0.6 ps in dom_or2 and gain 0.7 ps in dom_ao21. In exchange the precharge arc grows by 33 to 49 ps, the gate width on A and B grows by a quarter, and the droop of dom_ao21 at ss rises from 4.7% to 5.8%. In dom_ao21 neither a narrower B1 nor a wider A1-A2 stack moves the slowest arc by 2 ps, so its pull-downs keep one width.

| cell | footer | pull-down | evaluate at ss, 100 C (ps) | evaluate arc at tt (ps) | precharge arc at ss (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | 0.63 | 0.84 | 139 | 105.8 | 367 |
| dom_and2_1_fast | 0.84 | 0.84 | 122 | 95.8 | 373 |
| dom_and2_1_fast | 1.05 | 0.84 | 113 | 92.2 | 378 |
| dom_and2_1_fast | 1.05 | 0.63 | 131 | 100.1 | 345 |
| dom_and2_1_fast | 1.05 | 1.05 | 105 | 88.7 | 411 |
| dom_or2_1_fast | 0.63 | 0.84 | 100 | 94.1 | 377 |
| dom_or2_1_fast | 0.84 | 0.84 | 87 | 84.4 | 383 |
| dom_or2_1_fast | 1.05 | 0.84 | 79 | 78.4 | 389 |
| dom_or2_1_fast | 1.05 | 0.63 | 89 | 84.6 | 354 |
| dom_or2_1_fast | 1.05 | 1.05 | 75 | 79.0 | 424 |
| dom_ao21_1_fast | 0.63 | 0.84 | 145 | 111.3 | 430 |
| dom_ao21_1_fast | 0.84 | 0.84 | 127 | 100.7 | 436 |
| dom_ao21_1_fast | 1.05 | 0.84 | 118 | 94.3 | 442 |
| dom_ao21_1_fast | 1.05 | 0.63 | 136 | 102.1 | 393 |
| dom_ao21_1_fast | 1.05 | 1.05 | 110 | 93.6 | 491 |
| dom_ao21_1_fast | 1.05 | B1 0.63, A1 and A2 0.84 | 116 | 93.5 | 425 |
| dom_ao21_1_fast | 1.05 | B1 0.84, A1 and A2 1.05 | 108 | 92.5 | 474 |

## Charge sharing in dom_ao21

In dom_ao21 the node N1 between A2 and A1 can share charge with X. The worst sequence first evaluates with A1 high and A2 low, which discharges N1 while X stays high. A1 then falls during precharge, and in the next evaluate phase A2 rises with A1 and B1 low. N1 is then connected to X with nothing else to discharge it. The droop is VDD less the lowest X within 3 ns of A2 rising.

With the chosen widths X droops by 2.7% of VDD at tt, 4.7% at ss and 1.7% at ff, against the specification's 10%. The keeper is what keeps it there, since with the keeper off X droops by 11.5% at ss. A wider keeper lowers the droop, but the minimum keeper already leaves more than half of the budget, and the evaluate figures above pay for every step. Wider pull-downs enlarge N1 and raise the droop.

| keeper | pull-down | droop at tt_025C_1v80 (%) | droop at ss_100C_1v60 (%) | droop at ff_100C_1v95 (%) |
|---|---|---|---|---|
| 0.42 | 0.84 | 2.7 | 4.7 | 1.7 |
| 0.63 | 0.84 | 1.9 | 3.1 | 1.2 |
| 0.84 | 0.84 | 1.5 | 2.3 | 0.9 |
| 0.42 | 0.63 | 2.1 | 3.6 | 1.3 |
| 0.42 | 1.05 | 3.4 | 5.8 | 2.1 |
| gate on CLK | 0.84 | 8.6 | 11.5 | 5.0 |
