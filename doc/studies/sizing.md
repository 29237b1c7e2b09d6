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
| dom_and2_1_fast | 99.999 | 91 | 119 | 96.4 | 388 | |
| dom_or2_1_fast | 99.999 | 71 | 87 | 82.1 | 399 | |
| dom_ao21_1_fast | 99.999 | 94 | 124 | 98.6 | 451 | 2.4, 4.1, 1.5 |
| limit | at least 95 | at most 500 | at most 500 | | at most 1000 | at most 10 |

## Method

All figures come from `tclsh study/sizing/run.tcl`, run on commit f51f62f. The study has no benches of its own. It writes the Vth assigner's decks with `ks::assign_deck` from `assign/bench.tcl`, takes the assigner's settings from `assign/params.tcl`, and reads the results with the procedures in `assign/score.tcl`, so its figures are measured the same way as the assigner's. Each cell gets three decks, one at tt_025C_1v80, one at ss_100C_1v60 and one at ff_100C_1v95, and the three run side by side. The nine ngspice runs took 14.9 s of wall time in all.

The figures are from schematic-level netlists. `ks::variant_subckt` writes each variant from its cell table with the source and drain areas and perimeters that the generator will draw, but there is no wiring capacitance or resistance, so the extracted cells will be somewhat slower. Each deck includes one corner section of the kit's combined models through `ks::model_lines` and sets gmin to 1e-15 S. One deck holds every variant of one cell side by side at one corner, each variant with its own supplies and load, and each deck has its own folder under `build/study/sizing/` named by cell and run.

Each variant changes one width of the chosen set, and the tables below name it by that change. One more step past the widest nfet (1.05 um) or pfet (1.47 um) in the sweep would bring a gate's poly end cap into the specification's poly keep-out at the cell's top or bottom edge. One more variant moves the keeper's gate from Y to CLK, which turns the keeper off while evaluating. It is a reference for what the keeper does and not a candidate.

| figure | bench | where |
|---|---|---|
| keeper hold | X precharged, then CLK high for 100 us with the inputs held. Lowest X over every input state that leaves X high. | ff_100C_1v95 |
| evaluate | CLK high, the rest of one single pull-down path high, then its last input rises. From the input at 50% to X at 10% of VDD, slowest over every path and every last input. | ss_100C_1v60 at -40 C and 100 C |
| evaluate arc | CLK rising in every input state that makes Y high, and with CLK high each input rising in every state of the other inputs where it alone makes Y high. From the input at 50% to Y at 50%, slowest arc. | tt_025C_1v80 |
| precharge arc | CLK falling after X has evaluated with every data input high. From CLK at 50% to Y at 50%. | ss_100C_1v60 |
| droop | dom_ao21 only, described in its section below | tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95 |

An arc is named by its rising input followed by the data inputs held high, so B_A in dom_and2 is B rising while A is high. With the chosen widths the slowest evaluate arc is B_A in dom_and2, A in dom_or2 (B ties with it) and A1_A2 in dom_ao21. The evaluate arc is split at X falling through 50%, and the output inverter table below gives the part from the input to X apart.

Inputs are straight ramps with a 20% to 80% time of 0.1 ns, successive input edges are 0.4 ns apart, and Y carries 5 fF in every bench. The limits are the specification's, except the 1 ns bound on the precharge arc at ss, which the architecture sets (see `doc/design_review.rst`).

## Keeper against pull-down

The keeper stays at the smallest size the device rules allow, 0.42/0.15. It holds X above 99.99% of VDD for 100 us at ff_100C_1v95 in every state, and a wider keeper adds nothing that the hold bench can see. The hold figures of all candidate rows print as 99.998% or 99.999%, less than 0.04 mV apart at 1.95 V, inside ngspice's default tolerances. With the keeper off while evaluating, X falls to between 2.5% and 11.5% of VDD, so leakage at this corner is real and the keeper is what stops it.

The pull-down overcomes the smallest keeper easily. The weakest path reaches 10% of VDD within 124 ps at ss, against the 500 ps limit. Each further 0.21 um of keeper adds 14 to 25 ps to that figure. At 1.60 V the cells evaluate more slowly at 100 C than at -40 C, so 100 C sets the margin. The weakest path is the two-device stack with its bottom input rising last, which is B in dom_and2 and A1 in dom_ao21. In dom_or2 both inputs are single devices and evaluate alike.

| cell | keeper | hold at ff (% of VDD) | evaluate at ss, -40 C (ps) | evaluate at ss, 100 C (ps) | slowest evaluate arc at tt (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | gate on CLK | 11.519 | 81 | 99 | 82.5 |
| dom_and2_1_fast | 0.42 | 99.999 | 91 | 119 | 96.4 |
| dom_and2_1_fast | 0.63 | 99.999 | 98 | 142 | 107.0 |
| dom_and2_1_fast | 0.84 | 99.998 | 111 | 167 | 120.8 |
| dom_or2_1_fast | gate on CLK | 2.587 | 64 | 74 | 71.5 |
| dom_or2_1_fast | 0.42 | 99.999 | 71 | 87 | 82.1 |
| dom_or2_1_fast | 0.63 | 99.999 | 76 | 101 | 91.3 |
| dom_or2_1_fast | 0.84 | 99.999 | 84 | 116 | 100.7 |
| dom_ao21_1_fast | gate on CLK | 2.545 | 84 | 103 | 84.8 |
| dom_ao21_1_fast | 0.42 | 99.999 | 94 | 124 | 98.6 |
| dom_ao21_1_fast | 0.63 | 99.999 | 102 | 147 | 109.4 |
| dom_ao21_1_fast | 0.84 | 99.998 | 115 | 172 | 123.1 |

## Output inverter skew

Y rises through the output pfet on every evaluate arc, so the pfet is the wide device. The nfet only pulls Y down during precharge, and it stays at 0.42 um. At 0.63 um it would add 3 to 4 ps to the evaluate arc through the extra gate load on X, while the precharge arc already meets its bound by more than 500 ps.

A wider pfet speeds the rise of Y but loads X, so the part of the arc up to X at 50% grows by up to 1.6 ps per step while the whole arc gains less at each step. From 0.84 um the steps of 0.21 um gain 6.2 to 6.5, then 4.3 to 4.6, then 2.5 to 2.8 ps, and each step adds 13 to 14 ps to the precharge arc. We stop at 1.26 um, a ratio of 3 to 1 over the nfet. The next step would buy about 3% of the arc for a sixth more pfet width.

The precharge pfet stays at 0.42 um for the same reason as the nfet. At 0.63 um it would cut the precharge arc by 104 to 129 ps, which the bound does not need, slow the evaluate arc by 0.6 to 0.7 ps and add gate load to CLK.

| cell | output pfet | output nfet | evaluate arc at tt (ps) | input to X at 50% (ps) | precharge arc at ss (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | 0.84 | 0.42 | 107.3 | 40.0 | 361 |
| dom_and2_1_fast | 1.05 | 0.42 | 100.9 | 41.6 | 375 |
| dom_and2_1_fast | 1.26 | 0.42 | 96.4 | 42.9 | 388 |
| dom_and2_1_fast | 1.47 | 0.42 | 93.7 | 44.3 | 401 |
| dom_and2_1_fast | 1.26 | 0.63 | 100.3 | 45.2 | 366 |
| dom_or2_1_fast | 0.84 | 0.42 | 92.6 | 30.7 | 372 |
| dom_or2_1_fast | 1.05 | 0.42 | 86.4 | 32.2 | 386 |
| dom_or2_1_fast | 1.26 | 0.42 | 82.1 | 33.6 | 399 |
| dom_or2_1_fast | 1.47 | 0.42 | 79.6 | 34.8 | 412 |
| dom_or2_1_fast | 1.26 | 0.63 | 85.7 | 35.6 | 376 |
| dom_ao21_1_fast | 0.84 | 0.42 | 109.7 | 41.7 | 425 |
| dom_ao21_1_fast | 1.05 | 0.42 | 103.2 | 43.2 | 438 |
| dom_ao21_1_fast | 1.26 | 0.42 | 98.6 | 44.6 | 451 |
| dom_ao21_1_fast | 1.47 | 0.42 | 95.8 | 45.9 | 464 |
| dom_ao21_1_fast | 1.26 | 0.63 | 102.5 | 46.7 | 427 |

With the precharge pfet at 0.63 um the precharge arc at ss takes 284 ps in dom_and2, 291 ps in dom_or2 and 322 ps in dom_ao21.

## Footer and pull-down widths

The footer carries the current of every path, and its gate loads only CLK, so it is the cheapest place to buy evaluate speed. Going from 0.84 to 1.05 um cuts the slowest evaluate arc at tt by 3.8 ps in dom_and2, 5.9 ps in dom_or2 and 5.5 ps in dom_ao21, and the weakest path at ss and 100 C by 7 to 10 ps. It costs 6 ps of precharge. A footer of 1.26 um would bring its poly end cap into the poly keep-out at the bottom edge.

The pull-downs stay at 0.84 um. At 0.63 um they would cost 7.5 to 9.6 ps of the evaluate arc. At 1.05 um they load X and the data inputs, and they gain 4.7 ps in dom_and2, lose 0.1 ps in dom_or2 and gain 1.9 ps in dom_ao21. In exchange the precharge arc grows by 33 to 49 ps, the gate width on A and B grows by a quarter, and the droop of dom_ao21 at ss rises from 4.1% to 5.1%.

The earlier version of this study, on benches of its own, found that in dom_ao21 neither a narrower B1 nor a wider A1-A2 stack moved the slowest arc enough to matter. On the assigner's benches both move it by more than 2 ps. A B1 of 0.63 um makes B1_A2 the slowest arc at 101.1 ps, 2.5 ps slower than the chosen widths, so B1 stays at 0.84 um. A1 and A2 at 1.05 um gain 3.0 ps on the arc, about 3%, and 9 ps on the weakest path at ss and 100 C. This is the same trade as the wider pull-downs above. The precharge arc grows by 32 ps, the gate width on A1 and A2 grows by a quarter, and the droop at ss rises from 4.1% to 5.2%. We keep one pull-down width in dom_ao21, but it is now a choice against a 3 ps gain and no longer a tie.

| cell | footer | pull-down | evaluate at ss, 100 C (ps) | evaluate arc at tt (ps) | precharge arc at ss (ps) |
|---|---|---|---|---|---|
| dom_and2_1_fast | 0.63 | 0.84 | 145 | 110.3 | 377 |
| dom_and2_1_fast | 0.84 | 0.84 | 128 | 100.2 | 382 |
| dom_and2_1_fast | 1.05 | 0.84 | 119 | 96.4 | 388 |
| dom_and2_1_fast | 1.05 | 0.63 | 138 | 106.0 | 355 |
| dom_and2_1_fast | 1.05 | 1.05 | 111 | 91.7 | 421 |
| dom_or2_1_fast | 0.63 | 0.84 | 108 | 99.0 | 387 |
| dom_or2_1_fast | 0.84 | 0.84 | 94 | 88.0 | 393 |
| dom_or2_1_fast | 1.05 | 0.84 | 87 | 82.1 | 399 |
| dom_or2_1_fast | 1.05 | 0.63 | 97 | 89.6 | 364 |
| dom_or2_1_fast | 1.05 | 1.05 | 83 | 82.2 | 434 |
| dom_ao21_1_fast | 0.63 | 0.84 | 151 | 115.9 | 439 |
| dom_ao21_1_fast | 0.84 | 0.84 | 134 | 104.1 | 445 |
| dom_ao21_1_fast | 1.05 | 0.84 | 124 | 98.6 | 451 |
| dom_ao21_1_fast | 1.05 | 0.63 | 143 | 108.2 | 402 |
| dom_ao21_1_fast | 1.05 | 1.05 | 116 | 96.7 | 500 |
| dom_ao21_1_fast | 1.05 | B1 0.63, A1 and A2 0.84 | 122 | 101.1 | 434 |
| dom_ao21_1_fast | 1.05 | B1 0.84, A1 and A2 1.05 | 115 | 95.6 | 483 |

## Charge sharing in dom_ao21

In dom_ao21 the node N1 between A2 and A1 can share charge with X. The worst sequence first evaluates with A1 high and A2 low, which discharges N1 while X stays high. A1 then falls during precharge, and in the next evaluate phase A2 rises with A1 and B1 low. N1 is then connected to X with nothing else to discharge it. The droop is VDD less the lowest X within 1 ns of A2 rising.

With the chosen widths X droops by 2.4% of VDD at tt, 4.1% at ss and 1.5% at ff, against the specification's 10%. The keeper is what keeps it there, since with the keeper off X droops by 12.2% at ss. A wider keeper lowers the droop, but the minimum keeper already leaves more than half of the budget, and the evaluate figures above pay for every step. Wider pull-downs enlarge N1 and raise the droop.

| keeper | pull-down | droop at tt_025C_1v80 (%) | droop at ss_100C_1v60 (%) | droop at ff_100C_1v95 (%) |
|---|---|---|---|---|
| 0.42 | 0.84 | 2.4 | 4.1 | 1.5 |
| 0.63 | 0.84 | 1.7 | 2.8 | 1.1 |
| 0.84 | 0.84 | 1.3 | 2.1 | 0.8 |
| 0.42 | 0.63 | 1.9 | 3.1 | 1.2 |
| 0.42 | 1.05 | 3.0 | 5.1 | 1.8 |
| gate on CLK | 0.84 | 9.4 | 12.2 | 5.7 |
