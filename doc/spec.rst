keeperslice specification
=========================

keeperslice cells sit on one 12-track template so that any two row cells abut, and any cell can be flipped under a shared rail. This page gives every number that the layout and the checks rely on, each once, with the reason for it. The generator reads the template's numbers from ``template/ks12t.tcl``, and signoff reads the limits from ``signoff/keeperslice.limits.toml``. When a number here changes, those files change with it.

Lengths are in um and heights are measured from the cell origin, which is the lower left corner.

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - item
     - value
     - reason
   * - cell height
     - 4.08
     - 12 tracks of 0.34, the met1 pitch of the kit's own standard-cell platform
   * - site ``ks12t``
     - 0.46 x 4.08
     - the li1 and met1 column pitch in x; CLASS CORE, SYMMETRY X Y
   * - cell width
     - whole sites
     - any two cells then abut on the site grid
   * - VGND and VPWR rails
     - met1, 0.48 wide, centred on y = 0 and y = 4.08
     - rows share rails when every other row is flipped; li1 0.17 wide under each rail, with mcon at x = 0.23 + 0.46k
   * - n-diffusion top
     - at most 1.43
     - an lvt nfet under an hvt pfet needs 0.74 between the gates (lvtn.9), counted from the p-diffusion bottom
   * - p-diffusion bottom
     - at least 2.17
     - n-well enclosure of p-diffusion is 0.18
   * - n-well
     - y from 1.99 to 4.27, x from 0.19 left of the cell to 0.19 right of it
     - 0.19 past the top edge, as the kit's cells do. The side overhang is needed in tap_1, where the n-tap (0.17 wide in a 0.46 cell) needs 0.18 of n-well enclosure
   * - nsdm, psdm
     - nsdm from -0.19 to 1.99, psdm from 1.99 to 4.27, across the cell width
     - drawn as one band each in every cell, so abutment never makes a thin implant slot
   * - tap_1 implants
     - psdm from 0.19 to 2.37, nsdm from 2.37 to 3.89, across the tap's width
     - the tap's nsdm must keep 0.38 (nsdm.1) from the nsdm of the cell beside it, which ends at 1.99; both bands stay 0.19 inside the rails so that the overhang of a flipped row's implants meets them edge to edge
   * - areaid.standardc (81/4)
     - the whole cell boundary, on every cell
     - written by Magic from the cell property MASKHINTS_STDCELL
   * - edge keep-out
     - diffusion 0.135, poly 0.105, li1 0.085 (rails aside)
     - half the spacing rules (0.27, 0.21, 0.17), so a cell abuts without knowing its neighbour
   * - pin centres
     - x = 0.23 + 0.46k, y = 0.17 + 0.34k, y from 0.51 to 3.57
     - the met1 and li1 track grid of sky130_fd_sc_hd's platform; the tracks at 0.17 and 3.91 lie under the rails
   * - pins
     - li1, 0.17 square at least
     -
   * - taps
     - none in logic cells; tap_1 placed by ``tapcell -distance 14``
     - taps then stand 27.6 apart in the inner rows, with alternate rows offset by 13.8, and 13.8 apart in the first and last rows, so every point of a well is within 15 of a tap of that well, which is signoff's ``tap_distance_um`` for sky130

Vth implants
------------

Magic draws lvtn and hvtp around each lvt or hvt gate. One diffusion group holds one Vth, and the spacings below apply wherever the Vth changes.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - rule
     - value
     - meaning for a cell
   * - lvtn.3a
     - 0.36
     - from an lvt gate to any other non-lvt gate
   * - lvtn.3b
     - 0.415
     - of diffusion between an lvt gate and a non-lvt gate that share diffusion (a Vth change inside a stack)
   * - lvtn.9
     - 0.74
     - from an lvt gate to an hvt gate, which sets the n-diffusion top above
   * - hvtp.4
     - 0.36
     - from an hvt pfet gate to any other pfet gate

These numbers were fixed on a probe layout (``tests/cases/probe_vth.tcl``) that holds an lvt nfet with its diffusion top at 1.43 under an hvt pfet with its diffusion bottom at 2.17, and an nfet_01v8_lvt over an nfet_01v8 in one stack with 0.415 of diffusion between their gates. signoff's DRC (the kit's KLayout deck and Magic's full rules) finds no violation on it. Two copies, each 5 nm past one limit, fail exactly one rule each: n-diffusion top at 1.435 fails lvtn.9, and 0.41 of diffusion across the Vth change fails lvtn.3b. ``tests/probes.test`` runs all three.

Domino cell layout
------------------

A domino cell is drawn in the two diffusion rows of the template. The n row holds the output inverter's nfet, the footer and the pull-down stack in one diffusion strip, and the p row holds the output inverter's pfet, the precharge pfet and the keeper. dom_ao21_1 is placed as follows, left to right, with the net of each shared column between the gates.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - row
     - columns
   * - p
     - Y, MPO, VPWR, MPRE, X, MKEEP, VPWR
   * - n
     - Y, MNO, VGND, MFOOT, NF, MB1, X, MA2, N1, MA1, NF

MPO sits over MNO and MPRE over MFOOT, so X and CLK each drive one poly column through both rows. The gate contacts of the n row sit in one row between the diffusions, 0.48 apart, at y = 1.785. The keeper's contact sits above the keeper at y = 3.23, and Y reaches it on met1. X joins its two diffusion columns and the inverter's gate on met1, and the two NF columns are joined on met1 under the stack.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - item
     - value
     - reason
   * - gate contacts between the rows
     - centre y = 1.785, poly 0.27 wide and 0.33 high, li1 0.17 wide and 0.33 high
     - the poly overlap of 0.08 above and below lets neighbouring contacts stand 0.48 apart (0.27 plus the 0.21 poly spacing). At y = 1.785 the pad's li1 keeps 0.17 from the li1 of the n columns, which ends 0.02 above the diffusion
   * - p-diffusion bottom in dom_ao21_1
     - 2.29
     - the keeper's poly ends 0.13 below its diffusion, over the B1 contact, and must keep 0.21 from that contact's poly
   * - a narrow device after a wider one in a row
     - at least 0.365 of shared diffusion between the gates
     - the wider device's diffusion ends 0.145 past its contact column, and the narrower gate's end cap must keep 0.075 from it (poly.4)
   * - two contact columns in one shared diffusion
     - at most 0.17 apart (merged) or at least 0.34 apart
     - in between, the two licon columns and their li1 break licon.2 and li.3
   * - pins
     - Y, CLK, B1, A2 and A1 at y = 1.87, on x = 0.23, 1.15, 1.61, 2.07 and 2.53
     - a router lands on a pin with an mcon and a met1 pad 0.29 by 0.23 on the pin's track, so the table reader refuses a pin where met1 of another net comes within 0.14 of that pad

dom_ao21_1 is 7 sites (3.22) wide, against 2.76 for sky130_fd_sc_hd__a21o_1. Five n devices with no extra diffusion and the edge keep-out of 0.135 on both sides fill exactly 6 sites, and the n row needs 0.125 more for the Vth change between MNO (nfet_01v8) and the footer (lvtn.3b) and 0.075 more for B1 after the wider footer, so 6 sites cannot hold it. The mixed cell is drawn from the same placement.

dom_and2_1 keeps that placement with MB and MA in place of MB1, MA2 and MA1 (n row Y, MNO, VGND, MFOOT, NF, MB, N1, MA, X). It is 6 sites (2.76) wide, against 2.30 for sky130_fd_sc_hd__and2_1. Four n devices with plain columns and the edge keep-out already take 2.32, so 5 sites cannot hold it.

xor2_1
------

xor2_1 is a static XOR in complementary CMOS with an inverter on each input. The pull-down holds two series pairs in parallel (A with B, AN with BN), and the pull-up is A or B in series with AN or BN. In the adder B takes the carry, which is a domino output. It rises only in evaluate and falls only in precharge, where no arc is critical, so the critical arcs of xor2_1 are its B-rising arcs. The devices that conduct on them follow the fast rule below: MNB, MN2 and MP4 switch, and MN1 (A high) and MP1 (A low) are held on by A and carry the current in series. Every other device follows the slow rule. MP2, MN4 and MPB switch only as B falls, and the A inverter, MN3 and MP3 are on no B arc's path. The table key ``fall_only`` names MP2, MN4 and MPB, and the datasheet gives what their high Vth costs on the B-falling arcs at ss_100C_1v60.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Vth
     - devices of xor2_1
   * - fast (nfet_01v8_lvt, pfet_01v8)
     - MNB, MN2, MN1, MP4, MP1
   * - slow (nfet_01v8, pfet_01v8_hvt)
     - MNA, MPA, MN3, MN4, MP3, MP2, MPB

In sleep every domino output is high, so an xor2 instance sleeps with B high and A either way. The other XOR instances of the adder take xor2_1_mixed, which the assigner derives from xor2_1 (see Vth assignment).

We chose this form over a transmission-gate XOR (two input inverters, two transmission gates that pass B or BN, and an output inverter) on the figures below. Both are sized alike at schematic level, at tt_025C_1v80 with 5 fF on Y and B from a 0.1 ns ramp. In the transmission-gate form every device that carries B is fast, which leaves only the A inverter slow.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - complementary CMOS
     - transmission gates
   * - worst B arc
     - 159.5 ps (B falling with A high)
     - 115.6 ps (B falling with A low)
   * - mean leakage over the four input states
     - 196 pW
     - 365 pW

The transmission-gate form is 28% faster on its worst B arc and leaks 1.86 times as much. Only the last sum's XOR is on the adder's critical path, while all 16 XOR instances leak in sleep, so leakage decided. The transmission-gate form also lets B drive the gates' diffusion, so its input load depends on A. The figures come from ``make xor2-topology`` (the decks in ``study/xor2/``) at commit 112e44e.

The gates stand left to right as A, B, A, AN, BN and B, each one poly column through both rows, at x = 0.50, 1.80, 2.365, 2.93, 3.495 and 4.06. Each row is one diffusion strip with a break after the A inverter. Left to right, with the net of each column:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - row
     - columns
   * - p
     - AN, MPA, VPWR | BN, MPB, VPWR, MP1, M, MP3, Y, MP4, M, MP2, VPWR
   * - n
     - AN, MNA, VGND | VGND, MN2, N1, MN1, Y, MN3, N2, MN4, VGND, MNB, BN

Every shared column holds 0.415 of diffusion between its gates, the lvtn.3b spacing, so that every Vth assignment of the twelve groups leaves them where they are drawn. xor2_1_mixed is drawn from the same table with its own Vth, and the assigner and a unit test both check the placement. The two A gates are joined by a poly bar above the p row and the two B gates by a poly bar below the n row, and the gates between them end at their end caps. AN runs up the left column on li1 and along the top on met1 to its contact above MP3. BN's contact sits right of MN4's gate, with li1 to the BN column of MNB and a met1 path to MPB's. Y joins its n and p columns on li1 between the rows, and M joins its two p columns on met1. MNB is aligned to the bottom of MN4, because with the narrower device aligned to the top Magic cuts no contact into their shared VGND column. The pins are A, B and Y at y = 1.87, on x = 0.69, 1.61 and 2.99.

xor2_1 is 10 sites (4.60) wide, against 3.22 for sky130_fd_sc_hd__xor2_1. Four shared columns at 0.565 between gates, one break at 1.0 and 0.5 from each outer gate to the cell edge take 4.26, so 9 sites (4.14) cannot hold the fixed placement. xor2_1's own assignment alone would fit 9 sites, but then xor2_1_mixed would need a drawing of its own. Of the 0.34 left over, 0.30 widens the break to 1.30 between gates, which gives the B contact and the BN met1 room.

Devices
-------

.. list-table::
   :header-rows: 1

   * - role
     - device
     - L
   * - critical arc, n
     - sky130_fd_pr__nfet_01v8_lvt
     - 0.15
   * - critical arc, p
     - sky130_fd_pr__pfet_01v8
     - 0.15
   * - elsewhere, n
     - sky130_fd_pr__nfet_01v8
     - 0.15
   * - elsewhere, p
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.15
   * - optional low-Vth p
     - sky130_fd_pr__pfet_01v8_lvt
     - 0.35

A device is on a critical arc when it switches on that arc or carries the arc's current in series with one that does. In a static cell that a domino output drives, only the arcs on which that input rises are critical, so a device that switches only as it falls takes the slow Vth (MP2, MN4 and MPB of xor2_1).

W is at least 0.42 for every device. Neither nfet_01v8 nor nfet_01v8_lvt has a model bin below 0.42 at L = 0.15, so ngspice stops on a smaller device, and the kit's generator silently draws 0.42 when it is asked for less. The table reader rejects a smaller W, and the generator stops when gencell draws a W, L or finger count other than the table's.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (C)
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
   * - ss_100C_1v60
     - ss
     - 1.60
     - 100
   * - ff_100C_1v95
     - ff
     - 1.95
     - 100

Every cell is judged at every corner. The fast corner at 100 C is where leakage is highest, so the keeper is judged there.

Characterisation
----------------

Liberty is written for every corner above from our own ngspice runs on the netlist that ``signoff extract`` writes, with the kit's combined models. Every cell with transistors is extracted with wire resistance as well as capacitance (``parasitics = "rc"`` in the signoff configuration), which is what a user's block will see. tap_1 keeps the capacitance-only extraction, because Magic's resistance extraction can fail on a cell with no MOS device, and tap_1 has no arcs. Each deck includes the files of its corner's section directly rather than through ``.lib``, which loads in a fraction of a second with the same results.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - item
     - value
   * - gmin
     - 1e-15 S, in our decks and in signoff's (its ``[spice]`` options). ngspice's default of 1e-12 S added about 3 pW to inv_1's leakage at tt, which is more than the cell leaks with A low
   * - delay threshold
     - 50% of VDD on input and output
   * - slew thresholds
     - 20% and 80% of VDD, with ``slew_derate_from_library`` 1, as sky130_fd_sc_hd uses
   * - input waveform
     - a straight ramp, whose 20% to 80% time is the table's slew
   * - slew index
     - 0.01, 0.03, 0.08, 0.2, 0.5, 1.0 and 1.5 ns
   * - load index
     - 0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06 and 0.12 pF
   * - added points
     - the geometric midpoint of every index interval is simulated at the first, middle and last value of the other index, and where a delay or slew table misses it by more than 2% and more than 1 ps, the midpoint joins the index and the cell is simulated again on the finer grid
   * - side inputs
     - each arc is simulated in every side state that lets its input move its output, and each table point takes the slowest
   * - internal energy
     - energy from VPWR over the edge, less the mean leakage over the same time and, for a rising output, less the load's C times VDD squared
   * - pin capacitance
     - input charge over the edge divided by VDD, at the middle slew and the smallest load, the larger of rise and fall
   * - leakage
     - VDD times the VPWR current at a DC operating point, one ``leakage_power`` per input state, and their mean as ``cell_leakage_power``
   * - leakage operating point
     - solved with ``abstol`` at 1e-15 A, because ngspice's default of 1 pA is a fifth of a 4.5 pA supply current and left one state of dom_ao21_1_fast 3.4% low. Every solved node is then checked: each output within 10% of VDD of the level its function gives (and X of a domino cell, below), and no node more than 5 mV outside the rails. A run that fails the check stops, naming the cell, corner and state
   * - slew limit
     - 1.5 ns, the largest slew of the index, written as ``max_transition`` on every input pin and as ``default_max_transition``
   * - max_capacitance
     - on every output pin, the largest load of the index below the first load at which any transition table of that output, at any slew of the index, passes the slew limit (each datasheet gives it per corner). A tool then flags an overload instead of extrapolating past the tables
   * - Verilog delays
     - the typical corner's ``cell_rise`` and ``cell_fall`` at a slew of 0.08 ns and a load of 0.004 pF

A domino cell has its own form in Liberty and its own input sequence in our decks.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - item
     - value
   * - function
     - includes CLK, for example ``((A1&A2)|B1)&CLK``, which is what the transistors do in every legal state. signoff's logic check is told ``precharge = "!CLK"`` for these cells, so it moves the data inputs only upward while CLK is high
   * - arcs
     - CLK to Y on both edges, and each data input to Y rising only, all ``positive_unate`` and ``combinational``. Each table point takes the slowest side state that lets the input move Y
   * - CLK pin
     - carries ``clock : true``. OpenSTA and Yosys read the file with no warning with and without it, and OpenSTA's paths and its slew and capacitance checks are the same either way, because CLK to Y is a combinational arc. The attribute only marks CLK as the clock pin that it is
   * - data pin capacitance
     - ``capacitance`` and ``rise_capacitance`` only, because a data input only rises
   * - evaluate arcs
     - X precharges with CLK low and the data at their side values. For a data arc CLK then rises with a 0.01 ns slew, and the data input ramps 0.3 ns later. For CLK rising, the data are set while CLK is low and CLK ramps
   * - precharge arc
     - CLK falls from the operating point with CLK high and the function true, which has X low and Y high as its only solution
   * - leakage
     - one ``leakage_power`` per input state in each clock phase (16 for dom_ao21_1). With CLK high and the function false, X can rest high or low at a DC operating point, and a nodeset on X alone fell to X low in all nine such states at ss. So each state sets nodesets on X and Y at the levels that the function and a precharge give (X high and Y low, except X low and Y high where CLK is high and the function true), and the check above holds X to the same level. The figure of a CLK-high, function-false state is therefore the X-high state that a precharge leaves. A transient from the precharge does not serve, because an inner node can take a millisecond to settle (design review, DR28)
   * - window of an arc
     - 0.5 ns past the input ramp plus 40 ps per fF of load. Against a run at ss with 2 ns and 60 ps per fF and steps of at most 0.5 ps, every delay and slew moved by at most 0.7 ps and every energy by less than 3%
   * - Verilog
     - ``assign Y = ((A1 & A2) | B1) & CLK;``, and a data input's specify path repeats its rise delay as the fall delay, because Y only falls through CLK

Dynamic margins
---------------

These rows bind every domino cell after extraction. The stretch row is printed and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 18 32 14 36

   * - row
     - what is measured
     - limit
     - where
   * - keeper_hold
     - lowest dynamic-node voltage over 100 us with CLK stopped high, over every input state that leaves the node high
     - at least 95% of VDD
     - ff_100C_1v95
   * - evaluate
     - time from the input edge until the dynamic node falls to 10% of VDD through the weakest single pull-down path, against the keeper
     - at most 500 ps
     - ss_100C_1v60, at -40 C and 100 C
   * - charge_share
     - droop of the dynamic node in the worst charge-sharing sequence, in every drawn domino cell with an inner stack node (dom_ao21_1 and dom_and2_1)
     - at most 10% of VDD
     - every corner
   * - min_supply
     - outputs that differ from the Verilog function at 1.40 V with a 5 ns evaluate phase
     - none
     - every corner, at -40 C and 100 C
   * - min_supply_stretch
     - the same at 1.28 V, the lowest supply of the kit's own characterisation
     - none (not binding)
     - every corner, at -40 C and 100 C

Each row is measured by a bench of our own in ``benches/``, which signoff runs on the extracted cells at every corner and temperature of the row. Every bench prints each drawn cell's figure under its own name (for example ``fall_ps_dom_and2_1_mixed``) and the worst of them under the row's figure, which is what signoff judges. The study page of the dynamic margins is not written when a bench leaves out a drawn cell that its row covers.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - bench
     - what it drives
   * - keeper_hold
     - CLK precharges X for 2 ns and then stays high for 100 us. Each cell sits in every input state that leaves X high, which includes the states with one series device off and the others on
   * - evaluate
     - X is precharged, CLK rises, and 1 ns later the last input of each single pull-down path rises with a 0.1 ns slew. B1 alone and the A1-A2 stack with either input last in dom_ao21_1, the A-B stack with either input last in dom_and2_1. The slowest path counts
   * - charge_share
     - an evaluate with the bottom input of the stack high empties the inner node N1, the bottom input falls during the next precharge, and in the next evaluate the top input (A2, or A in dom_and2_1) rises alone at the fastest slew of the Liberty index, 0.01 ns from 20% to 80% on a straight ramp as in section Characterisation. The droop is the lowest X after that edge. It depends on how long after the clock edge the top input rises, so the start is swept from 0.1 to 1 ns after CLK starts to rise, and each cell's figure is its worst over the sweep, which must lie inside it or the bench gives no figure. The bench first used a 0.05 ns ramp (0.03 ns from 20% to 80%) 0.95 ns after the clock edge. At ss_100C_1v60 the fastest slew adds 0.6 to 0.7% of VDD of droop to that, and the sweep another 0.3 to 0.5% (design review, DR32)
   * - min_supply
     - every drawn cell with logic, xor2_1 included (design review, DR33), in every input state, with inputs set at the start of a 2 ns precharge and a 5 ns evaluate after it. A domino cell's Y must be low at the end of the precharge, and every Y must follow the Verilog function at the end of the evaluate. At 0.7 V and below it counts wrong outputs (12 at 0.5 V at ss_100C_1v60), so a count of 0 is not the bench missing them. At ss_100C_1v60 the static cells still hold at 0.3 V, and at 0.1 V xor2_1 gives 4 wrong outputs

Vth assignment
--------------

The mixed variants of the domino cells come from the assigner, which follows the mixed-Vth library paper (Leakage Optimization Using Transistor-Level Dual Threshold Voltage Cell Library, sections 3.1 and 3.3). Its settings live in ``assign/params.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - item
     - value
     - reason
   * - critical arc
     - worst evaluate arc
     - CLK rising to Y rising in every state that makes Y high, and each data input rising to Y rising in every side state where it alone makes Y high
   * - penalty on the critical arc
     - at most 20% over the rule-based fast cell
     - the paper's figure
   * - precharge arc
     - CLK falling to Y falling within 1 ns at ss_100C_1v60
     - the precharge arc is hidden in the precharge phase, so it has a bound of its own instead of counting as critical
   * - scoring
     - tt_025C_1v80, 5 fF on Y, 0.1 ns input slews
     -
   * - leakage
     - the mean over every input state with CLK low and with CLK high
     - each phase is also recorded for the sleep study
   * - margins while scoring
     - keeper_hold, evaluate and (where a cell has a charge-sharing sequence) charge_share, as above, and the precharge bound
     - a variant that breaks one is rejected before any pruning, so a legal variant is never dropped in favour of one that later fails
   * - Vth choices
     - n groups nfet_01v8_lvt or nfet_01v8, p groups pfet_01v8 or pfet_01v8_hvt
     - one Vth per diffusion group
   * - pairs of part survivors
     - every pair simulated as a whole cell
     - the paper (section 3.3, step 2) simulates only the pairs that survive a prune on the summed part figures. We report that estimate and simulate every pair, because each part is measured with the other part fast
   * - mixed variants
     - one per cell, the least leaky within the penalty
     - the paper keeps every variant that no other dominates as a library cell. We draw one and list every survivor in the cell's study page

A static cell whose input is a domino output names that input in its table (``domino_input``) and is split into ``parts``, for xor2_1 the core and the B inverter. The assigner in ``assign/static.tcl`` follows the same steps with these differences.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - item
     - value
     - reason
   * - reference
     - the drawn cell, which follows the Vth rule of its section
     - the rule-based fast cell
   * - critical arc
     - the worst arc on which the domino input rises
     - the domino input falls only in precharge, so a falling arc is never critical even where it is the largest
   * - leakage
     - the mean over the sleep states, the domino input high and every other input either way
     - the states in which the cell sleeps
   * - part variants
     - every Vth choice of a part's groups, with the other part as drawn, dealt round eight decks
     - xor2_1's core has ten groups, so there are 1028 part variants, and eight decks let ``make -j`` run them side by side
   * - a leakage tie
     - within 0.1% of the least, won by the fewest groups changed from the drawn cell, then by the faster critical arc
     - a device that is on in every sleep state barely moves the leakage, so changing it buys nothing
   * - placement
     - every variant keeps the drawn placement, which the assigner checks before it writes the table
     - the mixed cell is drawn from the drawn cell's wires

Sleep
-----

The block sleeps with its clock stopped in the state that the sleep study (``study/sleep/``) picks from the Liberty states of the drawn cells. A CLK-high state is entered by applying the sleep vector while CLK is low, raising CLK and stopping it there, and the inputs are held until the clock starts again. A domino cell whose function is false in such a state holds X high, which is the state its Liberty figure stands for. The study's settings live in ``study/sleep/params.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - item
     - value
     - reason
   * - block leakage
     - the sum of every instance's Liberty state for the vector and clock level
     - each state is an operating point of the extracted cell, checked against the state it stands for
   * - sleep state
     - over all 2^17 vectors at both clock levels, the state whose leakage lies least above the least state of tt_025C_1v80 and of ff_100C_1v95, taken at the worse of the two
     - one vector must serve a cool and a hot chip
   * - whole-block check
     - ngspice operating points of the block on the extracted cells, within 2% of the sum: the sleep state at every corner, four vectors drawn with a fixed seed and the vector of design review DR42 with CLK high at tt_025C_1v80, and that vector with CLK low
     - each sets abstol to 1e-15 A and nodesets on every X and every domino Y from a logic evaluation, and every solved X and output must lie within 10% of VDD of its level. Without the nodesets ngspice lands on the wrong branch (design review DR42)
   * - domino floor
     - each device's share of the discharged state at tt_025C_1v80, and a hand sum of the off devices alone within 10% of the cell
     - the floor sets the least the block can leak
   * - fast or mixed
     - of every combination of the cells that g, p and c may take, the one of least cost, where the cost is the leakage it adds (the mean over every vector of both clock levels at tt_025C_1v80) less the delay it takes off the longest domino chain at 10 ps per nW, among the combinations that leak no more than 0.1% above the block's own cells in the sleep state
     - in the sleep state fast and mixed domino cells leak alike, so that state alone would always pick fast (design review DR44). The rate is the library's choice, taken at tt, where the library is compared with sky130_fd_sc_hd. At 10 ps per nW the carry cells, which the carry crosses eight times, are worth their leakage, and a fast g or p cell, which it crosses once at most, is not. The page gives every combination's figures, with the means at ff_100C_1v95 beside them
   * - chain delay
     - the sum of the assigner's arcs along the longest domino chain: g or p of bit 0 on its clock arc, carry0 on the arc of whichever of them is later, each later carry on its carry input
     - g and p of bit 0 are parallel branches into carry0, so only the later one counts
   * - schematic-level figures
     - within 2% of Liberty in every state of a drawn cell at tt_025C_1v80
     - the fast-or-mixed figures are at schematic level, so that the undrawn cells compare alike

Routed block
------------

The central cells are placed and routed as an 8-bit ripple adder (``block/adder8_block.v``) by our OpenROAD flow in ``block/``, and signoff's routed check runs DRC and LVS on it. The netlist takes g_i from dom_and2_1_mixed, p_i from dom_ao21_1_mixed with A1 = A2 = a_i and B1 = b_i, the carry from dom_ao21_1_fast with c_i on A2, h_i and sum_i from xor2_1_mixed with b_i or the carry on B, except sum_7, which ends the carry chain and takes xor2_1, and cout_n from inv_1. CLK comes from a port. ``tb/adder8_tb.v`` runs all 2^17 input vectors of the netlist, with the cells' Verilog models, against ``rtl/adder8.v``.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - item
     - value
     - reason
   * - core origin
     - (4.60, 4.08), a whole site and a whole row from the die corner
     - on the 0.46 by 0.34 track grid. initialize_floorplan snaps a core corner to whole rows from the die origin (IFP-0028), so any other margin would move the core and cost a row; the flow stops if the core moved
   * - core size
     - cell area over 0.5, at least 8 rows and 61 sites
     - the met4 and met5 straps need 8 rows. Without end caps, tapcell puts the first tap of every other row 27.6 in, so a row of 60 sites or fewer gets none there
   * - tracks
     - li1 and met2 at 0.23 + 0.46k, met1 at 0.17 + 0.34k, met3 at 0.34 + 0.68k, met4 at 0.46 + 0.92k, met5 at 1.70 + 3.40k
     - as sky130_fd_sc_hd's platform makes them, so every pin centre of the template lies on a li1 and a met1 track
   * - taps
     - ``tapcell -distance 14`` with tap_1; the flow stops if a row holds none
     - see Template
   * - power grid
     - met1 rails on the cell rails, met4 straps 1.60 wide at a 27.14 pitch, met5 straps 1.60 wide at a 27.20 pitch, centred in the core
     - the platform's pitch and width. Its offset of half a pitch needs 28.7 of core for a strap pair and fails with PDN-0185 on a narrower core
   * - filling
     - tap_1 in every gap after placement, then ``global_connect`` again
     - a gap left empty fails the kit's DRC on the 0.19 well overhangs (nwell.2a, nwell.1), and fillers placed after the first ``global_connect`` have their rails on no net
   * - routing
     - met1 to met5, one thread
     - one thread gives the same DEF on every run, so the figures page rebuilds byte for byte

Sign-off bars
-------------

signoff's own bars hold unchanged. Among them, a Liberty delay or slew must lie within 5% or 2 ps of ngspice, committed Liberty figures within 1% or 0.5 ps of rebuilt ones, and every cell within 15 um of a tap of the same well.

Adding a cell
-------------

A cell is described by one table in ``cells/``. Adding one takes six steps. The first is the table itself, and once the other five are done, ``make`` builds every view of the cell. We take dom_or2_1_mixed as the example. The Vth assigner writes its table from ``cells/dom_or2_1_fast.tcl``, which holds the cell's devices and groups but no gate contacts, wires or pins yet, so the cell is pending and not drawn.

#. Draw the cell in its table. A static cell or a fast domino cell has a table of its own, ``cells/NAME.tcl``, with the keys below. A mixed cell is drawn in its fast table instead, because the assigner copies every key of the fast table into the mixed one and changes only the name and the models of the groups it moves. The gates, wires and pins must then fit both placements, which differ where a Vth change adds diffusion between two gates. For dom_or2_1 we add ``gates``, ``wires`` and ``pins`` to ``cells/dom_or2_1_fast.tcl``, and the next ``make`` writes them into ``cells/dom_or2_1_mixed.tcl``.

#. Add the cell to ``CELLS`` in the Makefile. Every cell in this list gets its GDS, LEF, extracted netlist, characterisation runs, Liberty, Verilog model and datasheet, and the block flow reads its LEF. The unit tests of the block flow take the same list from make. ::

      CELLS := inv_1 tap_1 dom_ao21_1_fast dom_ao21_1_mixed dom_and2_1_mixed xor2_1 dom_or2_1_mixed

#. Write the schematic by hand in ``schematics/dom_or2_1_mixed.spice``. signoff's LVS compares the extracted layout with it, and ``make`` stops at the extraction while it is missing. Its models are those of the mixed table, so it has to follow the assigner whenever that picks others. ::

      * dom_or2_1_mixed: footed domino OR2, Y = (A | B) & CLK
      .subckt dom_or2_1_mixed A B CLK Y VGND VPWR
      * precharge and keeper on the dynamic node X
      XMPRE X CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
      XMKEEP X Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
      * footer and the two pull-down devices in parallel
      XMFOOT NF CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15
      XMA X A NF VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
      XMB X B NF VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
      * output inverter, skewed high, its pfet at the high Vth
      XMPO Y X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
      XMNO Y X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
      .ends

#. Name the cell in ``signoff/keeperslice.toml``, in ``cells`` of ``[library]``. A domino cell also gets a ``[[cell]]`` table with its precharge phase, from which signoff takes its inputs to be monotonic while CLK is high. ::

      [library]
      cells = ["inv_1", "tap_1", "dom_ao21_1_fast", "dom_ao21_1_mixed", "dom_and2_1_mixed", "xor2_1", "dom_or2_1_mixed"]

      [[cell]]
      name = "dom_or2_1_mixed"
      precharge = "!CLK"

#. Add the cell to the benches in ``benches/`` that owe it a run. min_supply owes one to every cell with a function, keeper_hold and evaluate to every domino cell, and charge_share to every domino cell with a node that only pull-down devices reach. dom_or2_1 has no such node, because A and B both pull X down to NF, which the footer also reaches. Each bench gets the instances and their measurements, prints the cell's own figure under its name, and takes that figure into the worst (or the total) that its row reads, as described in section Dynamic margins. In ``benches/evaluate.sp`` the two single paths of dom_or2_1 are the two instances below, and the other lines go inside ``.control``, with ``$&or2_ps`` added to ``compose every``. ::

      xoa last low clk yoa vgnd vpwr dom_or2_1_mixed
      xob low last clk yob vgnd vpwr dom_or2_1_mixed

      meas tran oa trig v(last) val=$&half rise=1 targ v(xoa.x) val=$&tenth fall=1
      meas tran ob trig v(last) val=$&half rise=1 targ v(xob.x) val=$&tenth fall=1
      compose or2 values $&oa $&ob
      let or2_ps = 1e12 * vecmax(or2)
      echo fall_ps_dom_or2_1_mixed = $&or2_ps

#. Delete the row ``plan:cell:dom_or2_1_mixed`` from ``signoff/pending``. It is one of the project's own rows there, which lists the cell as planned but not drawn. A new cell that is planned but not drawn yet gets such a row, with its reason.

A static cell, such as a nand2, takes the same steps without the ``[[cell]]`` table, and only min_supply owes it a run.

The cell table
~~~~~~~~~~~~~~

A table is a Tcl script that returns one dict, and the generator reads it in a safe interpreter, so a table can only give values. Between them, the tables of dom_ao21_1_fast, xor2_1, inv_1 and tap_1 use every key below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - key
     - meaning
   * - ``name``
     - the cell's name, which is also the file's
   * - ``kind``
     - ``domino``, ``static``, ``tap``, ``tie`` or ``fill``. A domino cell needs ``parts``, ``clock_pins`` and ``precharge``. A tap cell gets the tap implants and LEF class CORE WELLTAP and no body labels. No tie or fill cell exists yet
   * - ``nearest``
     - optional. The sky130_fd_sc_hd cell that the datasheet compares the size with, and for a static cell also the leakage
   * - ``ports``
     - every port, in the order in which the layout numbers them. VGND and VPWR are the rails, and every other port needs a pin
   * - ``directions``
     - ``input`` or ``output`` for a port, as the LEF gives it. A port that is not named is an input
   * - ``function``
     - each output with its expression in pin names, ``!``, ``&``, ``|``, ``^`` and parentheses, for example ``Y ((A1&A2)|B1)&CLK``. The ports it names are the outputs, and the other signal ports are inputs. Liberty and the Verilog models take the function from here, and the characteriser and the assigner take their arcs from it
   * - ``clock_pins``
     - domino cells: the clock pins, which Liberty marks as clocks
   * - ``precharge``
     - domino cells: ``!CLK`` for one of the clock pins, the phase in which X is precharged
   * - ``charge_share``
     - optional, domino cells: the charge-sharing sequence that the assigner and the sizing study judge against charge_share. ``prepare`` gives the inputs that are high in the evaluate that discharges the inner node, and ``share`` the input that then rises alone, for example ``prepare {A1 1} share {A2 1}``
   * - ``sites``
     - the cell's width in whole sites
   * - ``devices``
     - each device by its name, with the keys in the next table
   * - ``groups``
     - each diffusion group by its name, with the keys in the table after that. The devices of a group share one model, so a group has one Vth
   * - ``parts``
     - domino cells: ``dynamic`` and ``inverter``, the devices of the dynamic stage and of the output inverter. A static cell with a ``domino_input`` names its own, two or more (xor2_1: ``core`` and ``b_inverter``). Every device is in exactly one part, and no group spans two. The assigner chooses the Vth of each part's groups
   * - ``domino_input``
     - optional, static cells: the input that a domino output drives. Only its rising arcs are critical, and the static assigner takes the cell's sleep states with it high
   * - ``fall_only``
     - optional, with ``domino_input``: the devices that switch only as that input falls. The static assigner measures the falling arcs against the drawn cell with them fast, and the datasheet gives the slow-down
   * - ``gates``
     - each net with a poly contact at ``{x y}`` or ``{x y tall}``, fed by a horizontal poly bar from the nearest gate of that net. A wide contact, the default, has its poly and li1 overlaps left and right and must sit where a gate of that net runs. A tall one has them above and below and may sit past the ends of the gates, and the nearest gate then runs on to it
   * - ``wires``
     - each net with a list of rectangles ``{layer x1 y1 x2 y2}`` on li1, poly, mcon, met1, via1 or met2
   * - ``pins``
     - each signal port with the centre ``{x y}`` of its li1 pin, on the pin grid of section Template
   * - ``taps``
     - tap cells: ``ptap`` and ``ntap``, each with its rectangle ``{x1 y1 x2 y2}``, drawn with its contact and strapped to its rail

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - device key
     - meaning
   * - ``role``
     - ``precharge``, ``footer``, ``pulldown``, ``keeper``, ``out_p``, ``out_n``, or ``free`` in a static cell. The characteriser takes the dynamic node as the drain of the precharge device, the sizing study sweeps widths by role, and the margins page looks for inner stack nodes among the pull-down devices
   * - ``d``, ``g``, ``s``, ``b``
     - the nets of the drain, gate, source and body
   * - ``w``, ``l``
     - width and length, within section Devices, with W on the 5 nm grid
   * - ``nf``
     - optional. The number of fingers, 1 unless given
   * - ``device``
     - the model, one of the five in section Devices
   * - ``group``
     - the diffusion group that holds the device

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - group key
     - meaning
   * - ``x``
     - the centre x of the group's left contact column. A group has exactly one of ``x`` and ``after``
   * - ``after``
     - the group that this one abuts, sharing that group's last contact column
   * - ``gap``
     - optional, with ``after``: the diffusion between the last gate of that group and the first gate of this one, at least 0.29 (a plain contact column). It is used where it is longer than the Vth spacing
   * - ``y``
     - optional. The diffusion top of an n group or the bottom of a p group, where it is not the template's
   * - ``left``
     - optional, in a group with ``x``: the net of its left contact column. Without it the net is the first device's terminal that the next device does not share, or the source of a device alone in its group
   * - ``order``
     - the group's devices from left to right
