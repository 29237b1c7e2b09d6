Design review
=============

The plan for keeperslice was examined before any design work, by reading it and by short runs of ngspice, Magic, OpenROAD and Icarus on concrete cases at the worst corner. Each row below is a fault shown on such a case, with its fix and the test or run that covers it. DR1 to DR11 come from that first round. R2-1 comes from a second reading of the plan in which the cases were worked out on paper and nothing was simulated. DR12 to DR19 come from running the first landing (template, inv_1, tap_1, the characteriser and the assigner) again from a clean clone against independent decks and an OpenROAD probe, DR20 to DR24 from a reading of the sections changed after it, with short ngspice runs, DR25 to DR27 from Magic's DRC on the first drafts of dom_ao21_1, DR28 from signoff's arcs check on dom_and2_1_mixed, DR29 to DR31 from the first runs of the block flow, DR32 to DR41 from running the central cells and the routed block again from a clean clone against independent ngspice decks, a reading of the layouts, a timing run of the block and a newcomer's build, DR42 to DR45 from a reading of the plan's sections changed after that, with short ngspice runs on the extracted cells, DR46 to DR48 from the xor2_1 redraw, the static assigner's first runs and the characterisation of the redrawn cell, and DR49 to DR53 from a review of the sleep study's rules with short runs of its own code, ngspice and an exhaustive search.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 14 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - At tt with a 5 fF load the precharge arc of dom_ao21 takes 150 to 200 ps and the evaluate arc 77 ps, so a picker that takes the worst arc picks precharge. A variant with the whole evaluate path at high Vth then slows the carry arc by 35%, yet its score rises by only 1.7% and it wins.
     - high
     - The critical arc of a domino cell is its worst evaluate arc, and the penalty is measured against the rule-based fast cell. The precharge arc has a bound of its own and must finish within 1 ns at ss (specification, section Vth assignment).
     - The picker test with the precharge arc largest, and the assigner's table for dom_ao21 with evaluate and precharge arcs listed apart.
     - Addressed for the assigner. The picker takes the worst evaluate arc and never the precharge arc (tests/assign.test, critical-precharge), and each study page lists the evaluate and precharge arcs apart with the penalty against the fast cell.
   * - DR2
     - The keeper_hold bench held every input low, where the stack effect keeps leakage very low. dom_and2 mixed then holds X at 99.3%, and still at 99.2% with the keeper gate moved to CLK, against the specification's 95% limit. The planted keeper fault would therefore survive.
     - high
     - The bench takes the lowest X over all input states that leave X high, the worst being one series device off. The fault is named as the keeper gate moved from Y to CLK in dom_ao21_1_fast, which lets X fall to 5 to 19%.
     - The spec:keeper_hold row of signoff and the fault entry planted on it.
     - Fixed. benches/keeper_hold.sp holds every cell in each state with one series device off as well as all low, and the keeper_gate_on_clk fault takes X of dom_ao21_1_fast down to 2.5% at ff_100C_1v95, which signoff's spec check catches.
   * - DR3
     - The CI budget summed to 57 of the 60 minutes and had no row for the report's ngspice runs. A 256-vector energy run on the 430-device adder took 74 to 274 s, 256 operating points took 62 s, and each ngspice process spent another 7.3 s loading models.
     - high
     - Each CI job has a row in doc/ci_budget.md with its measured time. The full report runs go to ``make report`` outside CI, and CI runs a 16-vector slice as the cross-check. A fault's build remakes only what its patch touches.
     - doc/ci_budget.md with measured times, and the CI wall time on 2 cores.
     - Addressed for what is built. doc/ci_budget.md holds the measured CI times. The report split and the fault builds wait for the comparison and the first faults.
   * - DR4
     - An nfet_01v8 at W = 0.36 um and L = 0.15 um stops ngspice with "could not find a valid modelname". Asked for 0.36 um, gencell draws 0.42 um and returns success, so LVS fails on size and the variant netlists do not simulate.
     - medium
     - No device is narrower than 0.42 um. The table reader rejects a smaller W, and the generator compares each drawn W, L and finger count with the table and stops on a difference.
     - tests/table.test (a W just below 0.42 um) and tests/gencell.test (a clamped device).
     - Addressed. The table reader rejects W below 0.42 um, and the generator stops when gencell draws a W, L or finger count other than the table's.
   * - DR5
     - A mixed n stack with nfet_01v8 over nfet_01v8_lvt on 0.21 um of shared diffusion fails lvtn.3a, lvtn.3b and poly.7. An lvt footer under an hvt precharge at the proposed heights, with the n-diffusion top at 1.65 um and the p-diffusion bottom at 2.17 um, fails lvtn.9, which asks for 0.74 um between the gates.
     - medium
     - The cell table puts devices in diffusion groups with one Vth per group, as the stack rule of the mixed-Vth paper asks, and the implant spacing is drawn at each break. The n-diffusion top is at most 1.43 um under hvt pfets. Variant netlists carry the diffusion of each break. The longer diffusion raised droop from 3.5% to 5.1%, which is still inside the 10% limit.
     - signoff's DRC on a probe layout with both rules at the template's limits (tests/cases/probe_vth.tcl), tests/probes.test with its two tighter variants, and the DRC of dom_ao21_1_mixed.
     - Template part and variant netlists addressed. tests/cases/probe_vth.tcl puts an lvt nfet at the 1.43 um n-diffusion top under an hvt pfet at the 2.17 um p-diffusion bottom, and changes Vth inside an n stack across 0.415 um of diffusion. signoff's DRC passes on it, while two variants 5 nm tighter fail lvtn.9 and lvtn.3b (tests/probes.test). The assigner's variant netlists carry the stretched diffusion wherever the Vth of two abutted groups differs (gen/diffusion.tcl). The DRC of dom_ao21_1_mixed waits for its layout.
   * - DR6
     - Pins at y = 0.34k sit exactly halfway between the met1 tracks of the hd platform, which lie at 0.17 + 0.34k, and the grid positions at 0.34 and 3.74 um overlap the rails. Pins on a 0.34 um grid in x drift against the 0.46 um site.
     - medium
     - Pin centres are at x = 0.23 + 0.46k and y = 0.17 + 0.34k, with y from 0.51 to 3.57 um.
     - tests/pins.test, and the routed block.
     - Generator part addressed. The generator puts pin centres on this grid and checks them, and tests/pins.test runs that check. The routed block is open and waits for the block flow.
   * - DR7
     - ``tapcell -distance 28`` gives a 55.7 um pitch within a row and leaves odd rows shorter than 56 um without a tap. Magic's default LEF has no SYMMETRY X on the tap master, and flipped rows then get no taps at all.
     - high
     - Taps are placed with ``tapcell -distance 14``. The LEF of each row cell carries CLASS CORE, SITE ks12t and SYMMETRY X Y. The flow stops if a row has no tap, and ``signoff run --early`` judges the taps of the placed block.
     - The row check in block/flow.tcl, the placement tap check of ``signoff run --early``, and the routed DRC.
     - LEF part addressed. Magic's ``lef write`` gives the LEF of every row cell built so far (inv_1 and tap_1) CLASS CORE, SITE ks12t and SYMMETRY X Y, and signoff's lef check passes on both. The tap distance, the row check and the early run are open until the routed block exists.
   * - DR8
     - The first routed block needs dom_or2, buf_4, conb_1 and fill_1, which are drawn only after the block has to route. Without fillers a one-site gap breaks the n-well spacing.
     - medium
     - The first block uses the central cells alone. p comes from a dom_ao21 with A1 = A2 = a and B1 = b, CLK comes from a port, inv_1 drives an extra output, and tap_1 fills the gaps.
     - signoff's routed check on the central block.
     - Open. It waits for dom_ao21 and the block flow.
   * - DR9
     - A DEF of the tiled macro that holds only the placement gives OpenRCX no wires. OpenSTA then misses about 1.4 fF of met2 strap on each carry, which is about 57 ps over the 8 stages.
     - medium
     - The tiler writes each wire it draws into the DEF as a routed net. The critical path is cross-checked against ngspice on the extracted macro and must agree within 10%.
     - The critical-path cross-check of the comparison report.
     - Open. It waits for the tiler and the report.
   * - DR10
     - With the carry at the bottom of the A1-A2 stack, each propagate cycle shares charge with X, which droops by 4.7% at ss and 100 C. The carry arc takes 155 ps against 145 ps with the carry on top.
     - low
     - A2 is the top device, next to X, and takes the carry.
     - The charge_share bench, and the carry arc in the assigner's results.
     - Partly addressed. A2 is the top device next to X in the dom_ao21 tables, and the assigner simulates the droop of the A2-high, A1-low sequence at every corner (2.4% at tt, 4.1% at ss and 1.5% at ff, Sizing of the fast domino cells, section Charge sharing in dom_ao21). The charge_share bench on the extracted cells waits for their layout.
   * - DR11
     - The cell list gave dom_ao21 9 devices while the assigner counted 6 plus 2. A secondary precharge doubles the enumeration to 128 variants.
     - low
     - dom_ao21 has 8 devices, or 9 with a secondary precharge, and the cell list and the assigner count them alike.
     - The variant count in the assigner's study of dom_ao21.
     - Addressed for the assigner. The study page of dom_ao21_1 gives 64 dynamic-stage and 4 inverter variants from 6 and 2 diffusion groups.
   * - R2-1
     - The assigner prunes on delay and leakage before it tests the margins, and can discard the only legal variants. Take two dom_and2 variants that differ only in the keeper (pfet_01v8 against pfet_01v8_hvt). The hvt keeper leaks less and opposes the pull-down less, so it wins on both scored figures and the dominance pruning of step 4 drops the standard keeper. Step 5 may then reject the hvt keeper for keeper hold or charge sharing, and the standard-keeper variant that would have passed is gone. In the same way the hvt precharge pfet always wins step 4, even where it misses the 1 ns precharge bound.
     - high
     - Precharge time and the dynamic margins (keeper hold, evaluate, charge sharing) are measured while scoring, and failing variants are rejected before any pruning step.
     - tests/assign.test (survivors-margin-first) and every assigner run in CI.
     - Fixed. Precharge time and the dynamic margins are measured while scoring, and a variant that breaks one is rejected before any pruning step (ks::part_survivors, tests/assign.test survivors-margin-first). Every pair of part survivors is then simulated as a whole cell and judged on its margins before the penalty and the choice.
   * - DR12
     - ``make`` on a clean clone left six files changed, because every study page and datasheet named the checked-out commit, so no committed page could equal its rebuild. signoff's rebuilt check covered only lef/ and lib/, so a stale Verilog model, mixed table or page went through.
     - high
     - A generated page names its run by the make target and a SHA-256 digest of its source files. Every committed file that a project script writes has a make target and a rebuilt entry: LEF, Liberty, Verilog, the mixed tables, the study pages (the sizing study too) and the datasheets with their pictures. ``make test`` builds all of them.
     - signoff's rebuilt check, and ``git status`` after ``make`` on a clean clone.
     - Fixed. ``ks::run_note`` writes the target and digest, and signoff/keeperslice.toml has a rebuilt entry for each kind of generated file.
   * - DR13
     - ``make -j2`` ran three ngspice processes at once, because the assigner started its three corner decks side by side inside one make job. The characteriser also ran two passes inside one job, and its decks gave 12 "non-increasing PWL time points" warnings.
     - medium
     - Every ngspice process is a make target of its own, listed in one static rule. The assigner, the characteriser and both studies write their decks in one stage and read the logs in the next. A held input's PWL no longer repeats time 0.
     - tests/runs.test (runs-make reads ``make -n -B`` and fails on a recipe line that starts more than one ngspice run, runs-scripts fails on a script that starts ngspice itself; both fail on the code before the fix), doc/ci_budget.md on 2 cores, and tests/char.test (pwl-held, deck-pwl-rising).
     - Fixed.
   * - DR14
     - The leakage score averages both clock phases. With CLK high and X discharged, dom_and2_1 fast and mixed leak alike (8.17 pW), so the mixed cell's 16.8% evaluate penalty buys nothing in that state, and the three mixed cells differ from the fast ones only in the output pfet.
     - high
     - The sleep study measures three states per cell and the discharging vector on the datapath and chooses by measurement. The study pages add each variant's leakage in the chosen state, and the comparison report says which cells the datapath uses and why.
     - The sleep study page (Sleep leakage), the domino Vth assignment pages, and the comparison report.
     - Partly fixed. The sleep study searches all 2^17 vectors of the block in each phase and picks a = b = 0xFF, cin = 1 with CLK high, where every domino instance has X discharged (0.277 nW at tt, 17.2 nW at ff_100C_1v95). Each domino Vth assignment page gives every whole cell's leakage with CLK and every data input high. The comparison report is open (DR20).
   * - DR15
     - The first block with its gaps left empty fails the kit's DRC 27 times (nwell.2a between the 0.19 um well overhangs, nwell.1 across flipped rows). Fillers placed after ``global_connect`` leave 1,422 supply pins unconnected, and a 5-row core fails PDN-0185.
     - high
     - tap_1 fills every gap of the first block, ``global_connect`` runs after filling, the core has at least 8 rows and its origin lies on the 0.46 by 0.34 um grid.
     - signoff's routed check on the block, the fault block_gaps_unfilled (the flow without filling, which the routed check fails on nwell.2a, nwell.1 and nwell.4), and the flow's own check that every supply pin is on a net.
     - Fixed in the block flow (specification, section Routed block).
   * - DR16
     - No output pin had max_capacitance. inv_1's tables end at 0.12 pF, where its rise transition is 1.27 ns, and OpenSTA and repair_design extrapolated past them without a word.
     - medium
     - Every output pin carries max_capacitance and every input pin max_transition, from the tables' own range and the slew limit of the specification (section Characterisation).
     - tests/liberty.test (lib-maxcap-past, lib-maxcap-at and the other lib-maxcap cases, and lib-sta-past-table, where OpenSTA flags a 0.2 pF load on inv_1).
     - Fixed for inv_1 at every corner.
   * - DR17
     - The pruner with strict ``<`` in both figures passed every test, because no test had a tie. A garbled figure was compared as a string, so ``8O`` was picked as the worst arc and a delay of ``1x2`` survived the prune.
     - medium
     - Tie cases in both orders, and garbled or missing figures raise an error in the picker, the pruner and the penalty.
     - tests/assign.test (dominates-tie-delay, prune-tie-leakage and their neighbours, critical-garbled-last, prune-garbled-first and the other garbled and missing cases).
     - Fixed.
   * - DR18
     - The assigner's second leakage check built its netlist with the assigner's own writer, so a netlist error could not show, and nothing checked the assigner's delays.
     - medium
     - A hand-written netlist and deck of one variant, whose mean leakage and worst evaluate arc are compared with the assigner's tightly enough to catch a factor of 2 or a swapped edge.
     - tests/assign.test (hand-deck-second-simulation, within 1% in delay and leakage).
     - Fixed for dom_and2_1_mixed.
   * - DR19
     - The NAND2 page printed "as in the paper" whatever the measurement, and said MN1 was on no critical arc while its own table showed that raising MN1 slows A1 rising from 57.1 to 71.0 ps.
     - medium
     - Every sentence of the page is written from the measured figures. MN1 is off the worst arc, and the arcs it slows are named.
     - The NAND2 study page and tests/nand2.test.
     - Fixed.
   * - DR20
     - Sleep leakage measured only over 256 random vectors misses the sleep state that may win. With random data about half the carries stay high, about 2.2 nW against 0.2 nW in the chosen state.
     - high
     - Two sleep figures for both adders, over the 256 vectors in the chosen phase and at the sleep vector with the inputs held there.
     - The comparison report.
     - Open. It waits for the datapath and the report.
   * - DR21
     - The xor2 analysis named one state (h = 0, c = 1), which holds only for s_i, while h_i sees (1, 1) with another B pfet off. With both B pfets fast, h_i leaks 129 pW and s_i 505 pW, and the eight h_i cells would leak five times as much as all 24 domino cells.
     - high
     - The sleep study lists every xor2 instance's state under the sleep vector, its off fast devices and the raised variant's leakage.
     - The sleep study page, section Static instances in the sleep state.
     - Fixed. In the sleep state the h_i instances sit at A = B = 1 and the s_i instances at A = 0, B = 1. Only s7 (xor2_1) has a fast device off (MN1), and it leaks 5.72 pW there against 2.99 pW for xor2_1_mixed at tt.
   * - DR22
     - A page that names the last commit to change its inputs cannot equal its rebuild in the very commit that changes them.
     - medium
     - Pages name a digest of their input files only.
     - signoff's rebuilt check.
     - Fixed with DR12.
   * - DR23
     - The sizing page was written outside ``make`` and named a commit and a wall time, so it could not be rebuilt or compared.
     - medium
     - study/sizing/run.tcl writes the whole page from its ngspice logs through make, with no wall time. Timings go to doc/ci_budget.md.
     - signoff's rebuilt check on doc/studies/sizing.md.
     - Fixed.
   * - DR24
     - A transient average against a DC operating point fails a factor-of-2 check in a stacked state, because a floating stack node takes about 1 ms to settle.
     - medium
     - One leakage figure is checked against a hand sum of the off devices' currents.
     - The sleep study's floor run, and tests/sleep_floor.test (the hand sum just inside and just past 10% in both directions).
     - Fixed. In the discharged state of each drawn domino cell at tt, the off devices simulated alone at their own bias sum to the cell's leakage within 0.01%.
   * - DR25
     - Two devices that share a diffusion column, moved apart by more than 0.17 and less than 0.34 (0.47 of diffusion between the gates in the first draft of dom_ao21_1), leave two licon columns 0.01 apart and their li1 0.01 apart (licon.2, li.3).
     - high
     - A shared column keeps its contact columns at most 0.17 apart, so they merge, or at least 0.34 apart (specification, section Domino cell layout).
     - signoff's drc on dom_ao21_1_fast and dom_ao21_1_mixed.
     - Fixed. The footer and the precharge pfet stand 0.46 of diffusion from the inverter.
   * - DR26
     - A narrower device placed after a wider one with the plain 0.29 of diffusion between the gates (B1, 0.84 wide, after the footer, 1.05 wide) brings its poly end cap 0.04 from the wider device's diffusion (poly.4).
     - high
     - At least 0.365 of diffusion between such gates.
     - signoff's drc on both dom_ao21_1 cells.
     - Fixed.
   * - DR27
     - Gate contacts of neighbouring gates 0.44 apart in one row, with the generator's wide poly pad (0.33 wide), stand 0.11 apart against the 0.21 poly spacing, and their li1 pads, 0.33 high, came 0.09 from the li1 of the n columns.
     - high
     - Tall contacts (poly 0.27 wide, 0.33 high) 0.48 apart at y = 1.785, and the p row raised to 2.29 so that the keeper's poly keeps 0.21 from the B1 contact.
     - signoff's drc on both dom_ao21_1 cells, and tests/gencell.test for the tall contact.
     - Fixed.
   * - DR28
     - The characteriser read the leakage of a domino state with CLK high after a 1 us transient from precharge. In dom_and2_1_mixed at tt with A high and B low, N1 was still at 1.65 V there (1.59 V at the operating point, reached by 1 ms), and Liberty gave 3.37 pW against 5.84 pW, outside signoff's factor of 1.35.
     - high
     - Every leakage state is an operating point, and a domino deck starts it from X high (``.nodeset``), which is the state the cell holds after a precharge.
     - signoff's arcs check on the leakage states of every domino cell, and tests/domino.test (domino-deck-leakage, domino-hand-deck).
     - Fixed.
   * - DR29
     - tapcell without end caps puts the first tap of every other row 27.6 um in, so a core of 59 sites left three of eight rows with no tap.
     - high
     - The core is at least 61 sites wide, and the flow's own tap check stops on any row without a tap (specification, section Routed block).
     - tests/block.test (the tap check on a case DEF with a bare row, and on one with a tap in every row), and every run of the flow.
     - Fixed.
   * - DR30
     - The platform's met4 and met5 straps, with an offset of half a pitch, need 28.7 um of core for a strap pair, and pdngen stops with PDN-0185 on a 28.06 um core.
     - medium
     - Straps of the platform's width and pitch, centred in the core.
     - Every run of the block flow, and signoff's routed check on its result.
     - Fixed.
   * - DR31
     - initialize_floorplan snapped a 5.10 um bottom margin up to 8.16 um (IFP-0028), a whole row from the die origin, which cost a row of core without an error.
     - medium
     - Margins of one site and one row, so the core origin stays at (4.60, 4.08) on the track grid; the flow stops if the core moved.
     - Every run of the block flow.
     - Fixed.
   * - DR32
     - charge_share opened the top device with a 0.03 ns edge. At the library's fastest input slew (0.01 ns) the droop at ss_100C_1v60 is 7.84, 8.06 and 8.38% (dom_ao21_1_fast, dom_ao21_1_mixed, dom_and2_1_mixed) against 7.24, 7.41 and 7.62% from the bench.
     - medium
     - The bench drives the opening input at the fastest slew of the Liberty index. The droop also depends on how long after the clock edge that input rises (at ss it peaks about 0.3 ns after the edge), so the bench sweeps the start and takes each cell's worst, which must lie inside the sweep (specification, section Dynamic margins).
     - signoff's spec:charge_share row, and the charge_share figures of the margins page.
     - Fixed. On the RC-extracted cells the worst droop at ss_100C_1v60 is 7.95, 8.17 and 8.86% of VDD (dom_ao21_1_fast, dom_ao21_1_mixed, dom_and2_1_mixed), each about 0.3 ns after the clock edge, against 7.61, 7.81 and 8.33% with the same edge 0.95 ns after it. tests/margins.test holds the bench's slew to the smallest of the index.
   * - DR33
     - min_supply left out xor2_1, while the margins page said that every drawn cell runs.
     - medium
     - min_supply runs every drawn cell with logic, static ones included, and the margins page fails when a drawn cell with logic has no figure.
     - signoff's spec:min_supply row, and tests/margins.test.
     - Fixed. xor2_1 gives no wrong output at any corner, temperature or supply of the row, and the page names the bench that leaves out a drawn cell it owes (tests/margins.test, margins-cells-static-missing and its neighbours).
   * - DR34
     - A leakage operating point with a nodeset on X alone falls to the X-low solution at ss in all nine CLK-high, function-false states (dom_ao21_1_fast at inputs 000 gave 4.83 pW instead of 2887 pW in an independent deck). At tt, dom_ao21_1_fast ``A1&A2&!B1&CLK`` was 7.90 pW against 8.17 pW from an independent deck and from the mixed cell, whose devices are the same in that state.
     - high
     - Each leakage state sets nodesets on X and Y at the levels that the function and a precharge give, and every solved node is checked. X and Y must lie within 10% of VDD of those levels and no node more than 5 mV outside the rails, or the run stops naming the cell, corner and state (specification, section Characterisation).
     - tests/domino.test (check-states-case-deck-wrong-branch and check-states-case-deck-outside-rails on case decks, and the check-states cases just past each limit), and every characterisation run in CI.
     - Fixed. Every leakage state of the Liberty at every corner passes the check. A case deck with the nodesets of the discharged branch solves there and is refused, as is one with Y pulled 10 uA below ground.
   * - DR35
     - In the all-ones sleep state with CLK high the block leaks 3.34 nW at tt, 94% of it in the 16 xor2_1 instances, through fast devices that switch only as B falls (MP2, MN4 and the B inverter's pfet). B is a domino output, so it falls only in precharge.
     - high
     - Only the devices that conduct on a B-rising arc stay fast, and the assigner's xor2_1_mixed takes the rest.
     - The study page Vth assignment of xor2_1, tests/static.test, and the sleep study page for the block's figure.
     - Fixed in the cells. xor2_1 keeps MN1, MN2, MP1, MP4 and MNB fast, and 15 of the 16 XOR instances take xor2_1_mixed. Summed from the instances' Liberty states at tt, the all-ones CLK-high block leaks 0.277 nW, 0.079 nW of it in the XOR instances. The sleep study gives the same 0.277 nW from the instances' Liberty states and 0.279 nW from an ngspice operating point of the whole block on the extracted cells.
   * - DR36
     - The discharged domino state is a floor. 24 cells at 8.17 pW give 0.196 nW at tt, above the 0.163 nW of the hd adder's own cells, so the choice of Vth alone cannot bring the datapath to the hd figure.
     - medium
     - The sleep study breaks the floor down by device and tries one change to the device that carries most.
     - The sleep study page, section The domino floor.
     - Open, with no fix kept. At tt the floor is 8.22 pW per cell at schematic level, 49.5% of it in each of the two off hvt pfets on X (MPRE and MKEEP), nearly all gate-induced drain leakage, and 0.9% in the output nfet. MKEEP at l = 0.5 took dom_and2_1_mixed's floor to 5.28 pW and its evaluate arc at ss from 151 to 161 ps. The change is not kept. The floor run's sweep of that pfet alone shows the model's drain leakage stepping between length bins rather than falling with length (DR53), the keeper would be three times weaker with no keeper_hold or charge_share run, and the generator draws l = 0.15 only.
   * - DR37
     - A CLK-high state with the function false is bistable. X that was discharged stays below 0.22 V for at least 2 ms when the inputs fall afterwards, so the leakage of that state depends on its history.
     - low
     - The Liberty figure is the X-high state that a precharge leaves. The datasheets say so, and the sleep study states the entry sequence (apply the vector in precharge, raise CLK, stop it there).
     - The domino datasheets, and the sleep study page (section Sleep state).
     - Fixed. Liberty gives the X-high state, which the solution check holds it to, and each domino datasheet says so. The specification (section Sleep) and the sleep study state the entry sequence, and in the chosen sleep state every domino instance has X discharged, so none sits in a bistable state.
   * - DR38
     - The cell-table reader accepted a li1 wire that ran 11 um past a 1.38 um cell, and the GDS, MAG and LEF were written with it while the template-edge check passed.
     - medium
     - The table reader refuses any wire, gate contact or pin that lies outside the cell outline or inside its layer's edge keep-out.
     - tests/table.test (cases 5 nm into each keep-out, exactly on it, and past the outline, at both edges, for wires, gate contacts and pins, and garbled coordinates).
     - Fixed.
   * - DR39
     - Router met2 crosses the X wiring in 21 of 24 domino instances of the block, and no bench covers coupling into the dynamic node. In the tiled macro the carry and clock straps will run over cells too.
     - medium
     - The tiler keeps straps off X where the columns allow, and the largest coupling into any X from the macro's extraction is added to the charge-sharing bench as a falling aggressor.
     - signoff's spec:charge_share row with the macro's coupling.
     - Open. It waits for the tiled macro.
   * - DR40
     - The hd leakage figure of 0.262 nW at tt includes 26 port buffers, while the adder's own 42 cells leak 0.163 nW.
     - medium
     - The report gives the hd figure with and without the port buffers.
     - The comparison report.
     - Open. It waits for the hd adder and the report.
   * - DR41
     - The block's critical path was timed from an ideal clock port (1.119 ns at tt after OpenRCX), and a kit clkbuf_4 on CLK makes it 1.334 ns.
     - medium
     - Every critical-path figure of the block and the macro includes the clock buffer, buf_4 once it is drawn.
     - The comparison report.
     - Open. It waits for buf_4 and the report.
   * - DR42
     - Block operating points with CLK high had no nodesets and no state check. At tt, a = 0x18, b = 0x25, cin = 0 puts 7 of 8 carry X nodes low and gives 4.23 nW instead of 7.19 nW, and 11 of 12 random vectors land partly on the wrong branch.
     - high
     - Nodesets on every X and every domino Y from a logic evaluation of the vector, and each solved X and Y checked against it.
     - The sleep study's block check, tests/sleep_blockop.test (case logs with an X solved on the other branch fail), and the report's vector runs.
     - Fixed in the sleep study. Its block operating points (the sleep state at every corner, four seeded vectors and this vector at tt, and this vector with CLK low) set nodesets on all 24 X and 24 Y nodes and abstol 1e-15, check every solved X and output, and lie within 2% of the instance sums. The report's vector runs are open. The cells' own leakage states already have this check (DR34).
   * - DR43
     - The worst B-rising arc of xor2_1 (A = 0, Y rising) conducts through MP1, a high-Vth pfet gated by the steady A. Making it fast takes the arc from 182.8 to 170.8 ps at tt and from 260.6 to 238.9 ps at ss, so a rule that names only the switching devices measures its bound against a cell that already carries this loss.
     - medium
     - xor2_1 keeps fast every device that conducts on a B-rising arc (MN1, MN2, MP1, MP4 and MNB), and the assigner's variant within the 20% penalty is xor2_1_mixed.
     - The xor2_1 redraw, and the study page Vth assignment of xor2_1.
     - Fixed. MP1 is fast in xor2_1, and xor2_1_mixed raises MN1 and MP1 for 7.9% on the worst B-rising arc at tt at schematic level.
   * - DR44
     - A rule that takes the fast cell wherever the mixed one saves no leakage in the sleep state always picks fast in the all-ones state, where both leak alike, while fast g and p cells add 3.3 to 6.0 nW at tt over random CLK-high vectors for one stage of delay on bit 0.
     - medium
     - The choice weighs every reported figure together and gives the delay gained beside the leakage cost.
     - The sleep study page (section Fast or mixed), tests/sleep.test (the choice with unequal costs in both orders, a tie, and a combination just past the sleep tie), and the comparison report.
     - Fixed in the sleep study. Of every combination of the cells of g, p and c, the block takes the one of least leakage added over every vector in both phases less the delay gained on the longest chain at 10 ps per nW (specification, section Sleep). The carry stays fast (131 ps for 3.25 nW at tt), g stays mixed (a fast g gains nothing while p is later, for 3.79 nW), and p favours dom_or2_1_mixed, 18.7 ps faster on the chain than dom_ao21_1_mixed at the same leakage.
   * - DR45
     - The 10%-of-VDD state check alone cannot catch the 3.4% error of DR34, because that state's function is true and its solution was right (X at -0.18 uV, Y at 1.80136 V). The cause is ngspice's default abstol of 1 pA against a 4.5 pA supply current, and with abstol at 1e-15 A the same deck gives 8.169 pW.
     - medium
     - Every leakage deck sets abstol at 1e-15 A, the expected X and Y come from the function, and no node may sit more than 5 mV outside the rails.
     - tests/domino.test (domino-deck-leakage-levels, and the hand-written deck of domino-hand-deck), tests/assign.test (leakage-second-simulation), and dom_ao21_1_fast's Liberty entry against dom_ao21_1_mixed's.
     - Fixed in the characteriser, the assigner, the NAND2 study and the xor2_1 topology deck. dom_ao21_1_fast ``A1&A2&!B1&CLK`` is now 8.17 pW at tt, within 0.5% of dom_ao21_1_mixed at every corner (tests/liberty.test, lib-fast-mixed-discharged, which fails on the Liberty before the fix). The assigner's decks set nodesets on X and Y at the precharged levels, but their solutions are not checked.
   * - DR46
     - In the redrawn xor2_1, MNB (0.42) shares its VGND column with MN4 (0.65). With MNB aligned to the top of the n row, or centred, Magic cuts no contact into the shared column, the column floats, and LVS finds 11 nets in the layout against 10 in the schematic.
     - medium
     - MNB is aligned to the bottom of MN4 (group ``y 1.20``), and the spec's xor2_1 section says why.
     - signoff lvs on xor2_1 and xor2_1_mixed.
     - Fixed.
   * - DR47
     - The static assigner's part prune let a variant with MN2 raised drop the same variant with MN2 fast, on a leakage lower by 0.03%. MN2 is on in both sleep states, so raising it buys nothing, yet the choice could no longer see the cell that leaves it fast.
     - low
     - A leakage within 0.1% of another counts as a tie, in the prune and in the choice, and among tied cells the one with fewer groups changed from the drawn cell wins (specification, section Vth assignment).
     - tests/static.test (static-prune-tie, static-pick-tie-changes and the cases just past the tie).
     - Fixed. xor2_1_mixed raises MN1 and MP1 and leaves MN2 fast.
   * - DR48
     - With MP2 now hvt, xor2_1's A-rising arc with B low pulls Y up through two hvt pfets in series. At ss into 0.12 pF its output had not reached 80% at the end of the static window of 40 ps per fF, so a measure was missing and characterisation stopped.
     - medium
     - A static window allows 120 ps per fF, about four time constants of that pull-up (near 28 kOhm).
     - tests/domino.test (domino-window), and characterisation of xor2_1 and xor2_1_mixed at ss_100C_1v60.
     - Fixed.
   * - DR49
     - The first fast-or-mixed rule counted g and p of bit 0 as one stage each of the carry chain and moved one role at a time. They are parallel branches into carry0, so a fast g gains nothing while p is later (16.0 ps claimed), a fast or2 p gains 22.1 ps and not 32.8 ps once g limits, and at 4 ps per nW the rule would have taken a fast g with a fast or2 p for a cost of -5.5 nW where the true cost is -1.7 nW.
     - medium
     - The chain delay takes the later of the two branches into carry0, each on its own arc, and every combination of the roles' cells is scored together (specification, section Sleep).
     - tests/sleep.test (chain-p-later, chain-g-later, chain-tie and the combination cases), and the sleep study page.
     - Fixed. The choice is unchanged at 10 ps per nW.
   * - DR50
     - The sleep state was picked among the least state of each clock level at each corner and the all-ones vector, which holds here but not by construction. A vector that is least at neither corner (a = 0xBF, b = 0xFF, cin = 1 lies 6.1% above at the worse corner) could win the rule without being a candidate.
     - low
     - The rule runs over every state at both clock levels.
     - tests/sleep.test (minimax-small, its swapped and reversed cases and minimax-tie), and the sleep study page.
     - Fixed. The all-ones vector with CLK high wins, 3.7% above the least state at tt and the least at ff.
   * - DR51
     - The fast-or-mixed cost weighs leakage at tt only, while eight fast carry cells leak about 1.2 uW more than mixed ones over random vectors at ff_100C_1v95 against 3.25 nW at tt.
     - medium
     - The specification names tt as the corner of the rate and says why, and the page gives every combination's mean at ff_100C_1v95 beside it.
     - The sleep study page, section Fast or mixed.
     - Addressed in the specification and the page. The rate stays at tt.
   * - DR52
     - The whole-block check covered only the sleep state and four random vectors at tt with CLK high, and not the vector of DR42, ss or CLK low, while the CLK-low mean is half of every cost.
     - low
     - The check adds the DR42 vector with CLK high and with CLK low at tt, and the sleep state at ss_100C_1v60 and ff_100C_1v95.
     - The sleep study's block check and tests/sleep_blockop.test.
     - Fixed. Every op lies within 0.8% of its sum, the sleep state at ff within 0.01% (17.17 nW).
   * - DR53
     - The floor trial (MKEEP at l = 0.5) cut the floor by 36%, but a lone hvt pfet's drain leakage in the model steps between length bins (the same at l = 0.18 and 0.25, higher at 0.8 and 1.0 than at 0.5), and no keeper margin was run with the weaker keeper.
     - low
     - The floor run sweeps the lone device's length and the page gives the sweep beside the trial. The change is not kept (DR36).
     - The sleep study page, section The domino floor.
     - Fixed in the page.
