Design review
=============

The plan for the strakel cells, the tool and the cmp16 block was given to
three reviewers before any design work began. The first review of the plan found eleven
faults (R1 to R11), each shown with a failing case, and the plan was changed
for each without easing a requirement. A second review, filed as an issue,
added two cases (S1 and S2), and the rules written in answer are now part of
the plan.

Each finding is listed below with its failing case, its severity, the fix and
the test or signoff item that covers it, together with the step of the plan's
order of work that builds that test. The project is in step 5.
lbbit_1, dor8_k2, ckpd_4 and dlatn_1 are characterised at typ and slow by
``strakel char``, and signoff's logic, liberty and arcs checks read the
committed Liberty and Verilog views. lbbit_1 is dual rail, every cell keeps
its rail bands clear and crosses the VDD rail in poly, and pins are judged
by OpenROAD's own access search. cmp8 is simulated in Icarus, and cmp16 is
not routed yet. A test that does not exist yet is marked as not yet run.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 26 28 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The routed block did not use every row cell.
     - high
     - signoff's routed check fails ``uses/CELL`` for dor8_nk and dor8_k1,
       which no block held, and for dor8_k2 once dor4_k2 takes its place in
       cmp16.
     - cmp16 carries a cell bank with one instance of each row cell that the
       datapath does not use, between kit flip-flops, with its outputs on
       ``bank[3:0]``. The bank is left out of the comparator's figures.
     - signoff routed on cmp16 with its bank, step 5 of the order of work.
       Not yet run.
   * - R2
     - cmp8 routed by the flow could not match a written schematic.
     - high
     - The flow buffers every input port (16 sg13g2_buf_1 on ``a`` and ``b``
       alone) and may add clock and fill cells that the schematic lacks, so
       lvs and ``signoff extract`` fail on cmp8.
     - cmp8 and rip4 are slice arrays, placed by abutment from a Magic Tcl
       template and joined with Metal2 and Metal3 straps. Each has its own
       xschem schematic and Magic LEF.
     - signoff drc, lvs and pex on cmp8 (step 6) and on rip4 (step 8).
       Not yet run.
   * - R3
     - pgbit_1 failed signoff's logic check.
     - high
     - With ``!(G & E)`` as the only legal-input rule, signoff drives PCK = 0,
       E = 1 and XI = 0. The pass gate then fights the precharge pMOS, and XO
       sits at 0.18 to 0.93 V at ss (1.08 V, 125 C) against the 0.97 V
       needed, with 53 to 115 uA of static current.
     - The legal inputs are ``!(G & E) & (PCK | XI)``, since XI is always a
       precharged node or tied high. rip4 is also signed off as a whole
       ripple.
     - signoff logic on pgbit_1 and rip4, and the test that shows the static
       current in the excluded state, step 8. Not yet run.
   * - R4
     - The planted keeper fault could be neither drawn nor caught.
     - high
     - dor8_k1's keeper sat at the 0.15 um Activ minimum with a long channel,
       so a keeper below it breaks Act.a. A legal 0.15/0.13 um keeper
       (20.4 uA at ss) still beats a 0.15/0.50 um one (5.0 uA), so the
       ordering would hold and the fault would go unseen.
     - Both keepers have L = 0.13 um, with W = 0.30 um in dor8_k1 and at least
       0.60 um in dor8_k2. The fault cuts dor8_k2's keeper to 0.15 um, which
       gave 7.15 fC against 8.53 fC for dor8_k1 at ss.
     - The signoff fault "keeper W reduced", caught by the critical-charge
       ordering goal, step 7. Not yet run.
   * - R5
     - Table I could not be read from the Icarus models.
     - medium
     - Models written from Liberty carry only G and EQO. At bits 3 and 1 EQ is
       0, so LT cannot be seen, and a bench would print rows computed from A
       and B that test nothing.
     - lbbit_1's Verilog body is written as gates with the named wires ``lt``
       and ``eql`` and is tested against its Liberty function. Only the
       specify block is generated.
     - The Table I test in Icarus (tests/test_cmp8.py) and signoff logic on
       lbbit_1's written body, both passing from step 2. The test against the
       Liberty function comes with strakel char in step 4.
   * - R6
     - The strike bisection had no outcome for a node that never upsets.
     - high
     - The foot node ``f`` holds only n+ diffusion, yet a polarity chosen by
       the node's level pushed it upward. At 200 fC Z moved only 1.4 to
       1.8 mV, so a bisection that assumed an upset at the top returned
       199.997 fC for all three cells and the ordering failed everywhere.
     - The polarity follows the struck diffusion. Both range ends (0.01 fC
       and 200 fC) are simulated first, and an outcome beyond either end is
       reported by name. The ordering goal covers the nodes with a finite
       figure in all three cells, and the others are rows in signoff/pending.
     - The strike bisection tests at both range ends and with the named
       outcomes, and the ordering goal, step 7. Not yet run.
   * - R7
     - The precharge-phase critical charge was overstated.
     - high
     - A strike with PCK held low measures the precharge pMOS. A strike 30 ps
       before evaluation upsets ``x`` of dor8_k2 at 10.35 fC, against
       15.78 fC with PCK held low (ss).
     - The strike comes at mid-phase and every 20 ps over the last 100 ps of
       precharge, and each run continues through evaluation. The lowest
       charge is reported with its strike time.
     - The strike bench at both corners, step 7. Not yet run.
   * - R8
     - cmp16 was slower than the planned baseline at every duty cycle, and
       the baseline hid how much.
     - high
     - With kit stand-ins, stage 1 needs 1365 ps typ (825 ps precharge and
       540 ps evaluate). The planned one-stage static baseline needs 1087 ps
       and a static design with cmp16's partition 794 ps, so the report would
       have shown half the real gap.
     - cmp16_static uses cmp16's partition, and each block runs at its own
       minimum period. The report gives the period at the best duty cycle and
       at 50 %, the latency, the evaluate latency, the comparator-only area
       and the energy per compare. The plan states the per-phase budget and
       the cell delay targets (807 ps typ for stage 1) that the cells must
       beat.
     - The comparison of cmp16 with cmp16_static at both corners, step 6,
       and again with the final stage 2 in step 8. Not yet run.
   * - R9
     - The duty cycle was measured on a block without stage 2.
     - high
     - Stage 2's worst discharge runs through the foot, a pull-down and three
       pass gates (a floor of 149 ps typ). Its evaluate path is then 702 to
       1136 ps typ against 414 ps for cmp8, so the cmp8 figure is low by 1.7
       to 2.7 times.
     - rip4 carries the stage-2 duty bench (duty2) on its worst vector.
       cmp16's duty cycle is the larger of duty1 and duty2 with the routed
       GN-to-PCK skew added. gt is one NOR after the registers and is off the
       stage-2 path.
     - The duty1 bench (step 6), the duty2 bench (step 8) and the comparison
       report. Not yet run.
   * - R10
     - The capture latch's hold and the evaluate window depended on
       clock-tree skew.
     - high
     - CTS balances register clock pins only. One trial put three delay
       buffers before the ckpd stand-in, so PCK lagged the latch clock by
       0.56 ns at ss. With the latch two or three buffer levels later than
       ckpd, the hold margin is -49 to -54 ps typ.
     - One leaf buffer per group, placed and fixed before CTS, drives both
       the ckpd CK pin and the GN pins of the group's latches. OpenSTA
       reports the hold slack at each dlatn_1 D and the GN-to-PCK skew with
       the SPEF at both corners, and the test fails under 20 ps of hold
       slack.
     - The cmp16 OpenSTA test, step 5. Not yet run.
   * - R11
     - The CI budget had no headroom once characterisation was counted.
     - medium
     - 7 x 7 delay grids and 10-step constraint bisections came to about
       9,200 transients a corner, or 10.8 min at the measured 0.07 s each,
       which brought CI to 59.8 min of its 60.
     - 5 x 5 delay grids on the kit's index points, with extra points where a
       table bends, and constraint bisections started from the neighbouring
       bracket (about 6 halvings) give about 5,200 transients a corner. CI
       prints each step's wall time, the README keeps the measured table, and
       10 minutes of headroom are required.
     - The step wall times that .ci/run prints, with the measured table in
       the README, measured on every landing from step 1. The strakel char
       step is timed from step 4, when it first runs.
   * - S1
     - OpenSTA could not time the stage-2 pass-gate ripple.
     - high
     - Only the bottom group has A < B and the three above are equal, so the
       top XO discharges through three pass gates, one pull-down and the
       foot. The arc table has no arc from XI or to XO, and per-slice arcs do
       not cure this because each slice is characterised from an ideal XI
       source. With R per device and C per node, the Elmore delay is 14RC
       against about 9RC for the summed slices. At the period OpenSTA allows,
       Z can arrive too late and ``lt`` reads 0.
     - cmp16's minimum period is never taken from OpenSTA's per-slice
       pgbit_1 arcs alone. The four-slice chain is simulated in ngspice on
       its worst vector (G in the bottom group, E in the three above) with
       the RC that the final route of cmp16 gives the chain's nets, from its
       SPEF at typ and slow. That delay from PCK rising to Z is assigned in
       OpenSTA with ``set_assigned_delay -cell -rise -max -scene CORNER`` on
       the top slice's PCK-to-Z arc before the minimum-period search, as
       amended by V1, V4 and V8 below.
     - Stage-2 timing of cmp16, steps 5 and 8 of the order of work. Not yet
       run.
   * - S2
     - The smallest duty cycle left out the flip-flop that samples the latch.
     - high
     - cmp8 and rip4 end at dlatn_1, so their benches pass once the latch
       stores the right LT. In cmp16 the next flip-flop samples on the same
       CK rise that closes the latch, so LT must reach it one setup time
       earlier. By the plan's targets the bench needs 70 + 70 = 140 ps (17 %
       of 807 ps) and the block 70 + 70 + 126 = 266 ps (33 %). The plan
       added only the GN-to-PCK skew and left out the leaf buffer's delay.
     - duty1 and duty2 measure an evaluate need in ps at each corner: the
       time from CK falling at the leaf buffer's input until the dlatn_1
       output Q, loaded as in cmp16, crosses 50 % one sg13g2_dfrbp_1 setup
       time before the sampling flip-flop's clock edge. The bench drives ckpd
       CK and the latch GN through the leaf buffer, and each run starts with
       the opposite value stored in the latch. cmp16's smallest duty cycle is
       computed at its own period from the larger need plus the routed
       offsets, as amended by V2, V3, V5, V6 and V7 below.
     - The duty1 bench (step 6) and the duty2 bench (step 8). Not yet run.

Findings of the layout work
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 30 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The template leaves no room for a closed guard ring around dor8_k2's
       pull-down network.
     - medium
     - The p-band below the NWell is 1.75 um high. A top bar of the ring can
       only occupy y = 1.17 to 1.42 um (NW.f, pSD.a, and pSD.b to the pMOS
       band's pSD), too narrow for a cut, and the x and f buses push the
       pull-down diffusion to y = 1.01 um against a limit of 0.96 um (pSD.j,
       Act.b, M1.e).
     - Open in steps 1 and 2. The plan's section on guard rings in dynamic
       cells (G1 to G4 below) answers it. In step 3 the ring is closed by
       raising the NWell's lower edge over it and moving every device but
       the inputs to the upper row, and ``x`` and ``f`` cross the VDD rail
       in poly and Metal2 jumpers outside the ring.
     - signoff drc, abutment, lvs, pex, lef and original on dor8_k2, all
       passing at commit d59a812. The pending row plan:dor8_k2:guard_ring
       is closed.

Guard ring in dynamic cells
---------------------------

The plan's section on the ring comes with four findings of the plan's design
review, G1 to G4. They are restated here in the project's terms with what now
covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 26 28 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - A strapped top bar leaves no contacted pMOS room above the raised
       NWell edge.
     - high
     - With the pins' Metal2 crossings of step 1 at y = 1.68 and 2.10 um,
       the bar's diffusion lands at y = 2.315 to 2.615 um, the NWell at
       2.855 um (NW.f) and p+ diffusion at 3.165 um (NW.c), while a gate end
       cap must stop it at 3.38 um under the ntap: 0.215 um is left, less
       than the 0.30 um a contacted diffusion needs.
     - The pMOS devices go to the other row or beside the ring. The edge
       rises at most to 3.39 um (NW.e). ``x``, ``f`` and PCK leave the ring
       in Metal1 through one gap in the bar's Metal1, and every bar contact
       reaches VSS in Metal1.
     - dor8_k2 at commit d59a812: every pMOS in the upper row, the edge at
       3.39 um, ``x`` and ``f`` through one gap, signoff drc, lvs and
       abutment passing.
   * - G2
     - A gap in the ntap strip eased the kit's way of tying the well.
     - medium
     - LU.a allows 20 um to a tie, so a rule of one contact within the tap
       distance would have allowed a single ntap cut in a 9.6 um cell, where
       the kit cuts every 0.48 um (29 cuts in sg13g2_dfrbp_1).
     - A gap holds one poly line, 0.27 um of diffusion with exactly one cut
       dropped, and the cuts keep the 0.48 um pitch elsewhere. The shared
       ties macro stops the build when a gap would drop any other number of
       cuts.
     - tests/test_build.py with the cases ntap_gap_one_contact and
       ntap_gap_two_contacts. dor8_k2's datasheet counts 14 ntap cuts in
       7.20 um with one dropped for the ``x`` poly line. signoff drc.
   * - G3
     - The comparison of step 5 needed a result of step 6.
     - medium
     - The period at the best duty cycle needs duty1, which runs on cmp8 in
       step 6, and cmp8 is not drawn before cmp16 routes.
     - Step 5 reports the 50 % period, the latency and the area. The
       best-duty rows stay pending until step 6.
     - The pending rows plan:bench:duty1 and plan:report:comparison. Not
       yet run.
   * - G4
     - The new edges depended on rule values that the template did not hold.
     - low
     - The raised edge, the edge strips and the gap need NW.a, NW.b, NW.c,
       NW.e, NW.f and Gat.d, which tech/template.toml lacked, so layout
       templates would have written them in as numbers.
     - ``strakel template`` reads NW.a, NW.b, NW.c, NW.e, NW.f, pSD.b, Gat.d
       and Cnt.c from the kit's sg13g2_tech_default.json into ``[rules]``.
       The shared raised_well macro and dor8_k2's template compute the
       raised edge, the strips, the bar and the notch from them and stop
       the build when the bar comes within NW.f of the edge.
     - tests/test_template.py: test_kit_values, test_missing_rule_file_stops
       and test_garbled_rules_fail (a missing rule, a string, zero, broken
       JSON and a file without the rule table).

Review of the redrawn dor8_k2
-----------------------------

One reviewer who had no part in the redraw was given issue 7, the plan and
the built cell. It read the ring, the NWell and the ntap cuts from the GDS,
ran the kit's KLayout DRC on the cell beside 13 kit cells and itself in all
four orientations (clean), routed 14 dor8_k2 among 126 kit cells with
OpenROAD at 70 % utilisation (0 violations, 3 to 5 access points per input
pin), rendered the template with keeper widths 0.30, 0.15 and 0 um (clean,
nothing else moved), reran the bench at typ and ran pdngen on 33 placed
cells. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 26 28 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G5
     - Metal2 across a cell's VDD rail can be shorted by the power grid.
     - high
     - The platform's pdn.tcl joins the Metal1 rails to TopMetal1 stripes
       every 75.6 um with via stacks whose Metal2 covers the rail for
       1.84 um. With 33 dor8_k2 placed in rows shifted by 1.92 um, the VDD
       stack's Metal2 (x = 67.76 to 69.60 um) overlapped one cell's ``f``
       jumper and another's ``x`` jumper. pdngen gave no warning and
       detailed_route reported no violation at the cell. lbbit_1's strips
       and ckpd_4's PCK jumper cross the rail the same way.
     - Closed in step 5. dor8_k2 (x and f, redrawn at 13 sites) and ckpd_4
       (PCK, one site wider) cross the VDD rail in GatPoly through gaps in
       the ntap strip, and no cell has a shape on Via1 or above within
       0.43 um of a rail's centre. The shared Magic macros refuse such a
       shape on every rect and pin and scan the three bands before output.
       ``strakel grid`` places every cell under the platform's stripes in
       four orientations and compares the stacks' pads (Metal2 1.84 x
       0.29 um, inside the rail) with the cells: 24 overlaps and 8 gaps
       under the spacing on commit 5fca1a1, whose LEF views are those of
       c5fced1, and none on commit 4e7a207. The poly adds about 2 ps to dor8_k2's D to Z, which
       the extraction leaves out (plan:dor8_k2:delay).
     - tests/test_build.py, shapes 0.42 um from a rail's centre refused and
       0.44 um built at VDD and at both VSS rails, and one painted outside
       the macros; tests/test_grid.py, the committed views, and
       tests/faults/dor8_x_jumper_over_vdd.patch, which the build refuses
       and ``strakel grid`` reports (8 overlaps) once
       rail_band_guard_removed.patch also takes the guard out of the copy.
   * - G6
     - The lower input bars gave fewer on-track access points than
       ``strakel pins`` counted.
     - medium
     - D0, D2, D4 and D6 ran 0.18 um from the wide VSS rail for 0.98 um and
       stepped up for their last 0.09 um. A via landing at the step makes a
       1.07 um run at 0.18 um, which M1.e forbids, so at track offsets of
       0.12 and 0.18 um only one on-track column was usable, and OpenROAD
       found one on-track and two half-track points. ``strakel pins`` does
       not model the wide-metal spacing of M1.e.
     - The lower row of bars moved to 0.22 um from the rail, so every
       landing on a bar is legal, and the inputs lost 0.04 um of height.
       The measurement is unchanged.
     - dor8_k2 at commit d59a812, ``strakel pins dor8_k2`` (two columns or
       more for every pin), signoff drc.
   * - G7
     - The D pin capacitance was measured on D1 only.
     - medium
     - The bench's own definition applied to every input gave 3.079 fF on D4
       and 2.941 to 3.079 fF over the eight, with 1.36 um inputs, against
       2.99 fF on D1.
     - The bench raises every input alone in its own copy of the cell and
       the datasheet gives the largest. The inputs went to 1.30 um, and the
       largest pin reads 2.93 fF.
     - benches/dor8_k2_check.sp (d0_charge to d7_charge) at commit d59a812.
   * - G8
     - The cycle energy window ended while ``f`` was still charging.
     - low
     - 1.66 fC more flowed from 3.95 to 12.5 ns, 3.5 % of the cycle figure.
     - The bench measures that charge apart and the datasheet lists it.
     - benches/dor8_k2_check.sp (settle_charge).

Review of the added rules
-------------------------

An independent reviewer, given only the issue and the plan with S1 and S2,
worked cases through both rules with the kit's Liberty and OpenSTA 3.1 runs
on a stand-in made of kit cells (sg13g2_buf_1 as the leaf, sg13g2_inv_1 as
ckpd, sg13g2_and2_1 as the dynamic cell, sg13g2_dllrq_1 as the latch,
sg13g2_dfrbp_1 as the flip-flops). No strakel cell was simulated. Each
finding is a row below, and the fix is now part of S1 or S2. None is covered
yet, because the parts they govern are built in steps 5 to 8.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 30 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - S1 named a command that OpenSTA lacks, and the nearest one hides hold
       faults.
     - high
     - OpenSTA 3.1 has no ``set_annotated_delay``. Its
       ``set_assigned_delay -cell`` without an edge or ``-max`` replaces the
       precharge arc as well, which raised the stand-in's hold slack at the
       latch D from 166 ps to 409 ps with 300 ps assigned.
     - Assign with ``-rise -max -scene CORNER`` only, and test that the
       falling arc and the hold slack are unchanged by the assignment.
     - cmp16 OpenSTA test, step 8. Not yet run.
   * - V2
     - S2 left out the leaf buffer's routed load and the clock-tree offset.
     - high
     - sg13g2_buf_1 falls in 98 ps at 6 fF and 177 ps at 39 fF (typ), 137 ps
       and 266 ps (slow), so a bench leaf with no routed load hides 79 to
       129 ps. CTS may also bring the leaf input after the sampling
       flip-flop's clock.
     - Add per corner, from OpenSTA on the routed cmp16, the leaf-input
       arrival minus the sampling flip-flop's clock arrival and the routed
       leaf delay minus the bench's leaf delay.
     - Comparison report, step 6. Not yet run.
   * - V3
     - duty2 measured rip4 without cmp16's routing between slices.
     - high
     - Wire capacitance Cw on XO_0 to XO_2 adds 9 R Cw in the issue's Elmore
       model, so with Cw = C the chain goes from 14 RC to 23 RC.
     - Stage 2's evaluate need in cmp16 is taken from S1's routed chain.
       rip4's duty2 stays as the cell-level bench.
     - duty2 and the comparison report, step 8. Not yet run.
   * - V4
     - S1 simulated a route that the minimum-period run replaces.
     - medium
     - The chain was annotated from the loose-period route, and the block is
       routed again at its minimum period.
     - Extract, simulate and time again on the final SPEF until the chain
       delay moves by less than 2 % between two passes.
     - cmp16 block run, step 8. Not yet run.
   * - V5
     - S2 judged the latch output at an unstated load.
     - medium
     - With sg13g2_dllrq_1 as a stand-in (typ), D to Q is 219 ps at 1 fF and
       291 ps at 23 fF, and the slower Q edge raises dfrbp_1 rise setup from
       102 ps to 129 ps, so a lightly loaded bench misses about 97 ps.
     - Q is loaded with cmp16's routed net and a dfrbp_1 D pin, and measured
       at that pin.
     - duty1 and duty2, steps 6 and 8. Not yet run.
   * - V6
     - S2 measured a duty fraction at one period and added a skew in ps.
     - medium
     - A need of 393 ps is 29 % of 1365 ps, but 29 % of 807 ps leaves 234 ps.
       Adding the GN-to-PCK skew also counts the ckpd delay twice.
     - The benches publish the need in ps per corner, and the duty cycle is
       computed at cmp16's own period as (need + routed offsets) / T.
     - Comparison report, step 6. Not yet run.
   * - V7
     - S2's setup reading was underspecified and counted slew twice.
     - low
     - dfrbp_1 setup depends on the CLK slew and on Q's edge (typ rise setup
       137, 126 and 110 ps at CLK slews of 18.6, 96.6 and 200 ps), and a
       90 % threshold on Q adds about 0.67 times Q's slew on top of a setup
       that already grows with slew.
     - Q must cross 50 % by the setup time read from the table for Q's edge
       at the routed CLK slew.
     - duty1 and duty2, steps 6 and 8. Not yet run.
   * - V8
     - S1's summed-arc figure could not be formed.
     - low
     - pgbit_1 had no arc from XI or to XO, so the summed slices had nothing
       to add up.
     - pgbit_1 is also characterised with XI falling to Z, so the summed
       figure can be formed and reported beside the routed chain.
     - strakel char on pgbit_1, step 8. Not yet run.

The reviewer found these cases sound: a first difference in the bottom group
is the longest discharge, a top-group difference passes one slice that its
own arc covers, both corners can be assigned with ``-scene``, OpenSTA times
the clock path through ckpd and the dynamic cell into the latch and on to the
flip-flop with time borrowing, a latch that starts from the opposite value
must move, the 50 % duty cycle at typ leaves 275 ps spare, and gt lies
outside both rules.

Review of the pin access measurement (step 2)
---------------------------------------------

Step 2 turned the plan's pin rule into a measurement, ``strakel pins``, that
counts for each signal pin the Metal2 tracks of the router's 0.42 um grid at
which a single-cut Via1 can stand on the pin, at every offset of the 0.48 um
site grid and flipped in x. One reviewer who had no part in it was given the
issue and the plan. It ran the measurement on kit cells, ran OpenROAD's
``pin_access`` and ``detailed_route`` on single kit cells and on dor8_k2 at
all seven offsets, and read the access point search of OpenROAD's detailed
router. Its findings are below. P2 to P4 and P7 to P9 changed the
measurement. P1 and P5 concern the rule itself, which is the
specification's and is not changed here.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 26 28 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - The rule of two access columns at every offset is far stricter than
       the router.
     - high
     - 22 of the 23 signal pins of sg13g2_inv_1, nand2_1, nor4_1, dfrbp_1,
       dllrq_1 and inv_4 have fewer than two columns at their worst offset,
       while OpenROAD's pin_access finds at least three access points for
       every one of them at all fourteen placements. Kit pins of 0.23 to
       0.33 um are reached off the track grid.
     - Closed in step 5. The plan's rule is now OpenROAD's own
       ``pin_access`` search, and ``strakel pins`` runs it at the fourteen
       placements and fails a pin with fewer than two access points. Every
       signal pin of the four drawn cells and of sg13g2_inv_1, nand2_1 and
       nor4_1 has at least 3 (commit 769d18e, and 71561eb for the redrawn
       dor8_k2). The count cannot
       tell a pin of one Via1 landing from a longer one, because the search
       puts several points a few nm apart on one landing.
     - tests/test_pins.py, the three kit cells, every committed cell, and
       a copy of lbbit_1's LEF with Metal2 over A (fails); the case with
       EQO cut to one landing passes the count and is a listed miss
       (plan:test:pins_one_landing).
   * - P2
     - The measurement asked for the whole Via1 landing inside one pin
       rectangle.
     - high
     - A bar of 1.05 x 0.20 um measured 0 columns, while OpenROAD finds two
       on-track access points at every placement, because the router lets
       the landing's Metal1 extend past the pin when it keeps its spacing.
     - A column needs the via's centre on the pin's Metal1, its landing
       inside the cell and at least the Metal1 spacing (0.18 um) from every
       other Metal1 shape of the cell.
     - tests/test_pins.py with pin_bar_two_columns, pin_bar_one_column,
       pin_bar_apart_two_columns and pin_bar_crowded_no_column (0.01 um
       apart).
   * - P3
     - A landing across two abutting rectangles of one pin was refused.
     - medium
     - A pin drawn as two rectangles meeting at x = 0.80 um measured one
       column fewer than the same pin drawn as one rectangle.
     - The via's centre may lie anywhere on the union of the pin's
       rectangles.
     - pin_bar_split_two_columns.
   * - P4
     - A column needed clear Metal2 all the way to the top or bottom edge.
     - medium
     - Metal2 obstructions 2.2 um above and below a pin removed every
       column, while the router checks the via and a stub of three Metal2
       widths and then goes up through Via2.
     - The Metal2 of the column is the via's landing with a stub of three
       Metal2 widths (0.60 um) up or down, kept 0.21 um from other Metal2.
     - pin_bar_stub_clear and pin_bar_stub_blocked (0.01 um apart).
   * - P5
     - The rule makes every signal pin about 1 um long in x.
     - medium
     - Two columns at every offset need a Metal1 bar of at least 0.78 um
       between the outermost via centres. Ten such pins in dor8_k2 take
       about 11.5 um of horizontal track, more than the 9.6 um cell.
     - None in this step; it follows from P1. ckpd_4 draws its pins as bars
       of 1.30 and 1.62 um. The redrawn dor8_k2 of step 3 must spend two
       to three inner Metal1 tracks on pins.
     - dor8_k2 redraw, step 3. Not yet run.
   * - P6
     - The pending rows for lbbit_1 and dor8_k2 read as a routing failure
       that the router does not show.
     - medium
     - Fourteen dor8_k2 placed at every offset pass OpenROAD's pin_access
       with no pin lacking access and detailed_route ends with no violation.
     - The rows now say that the cells miss the project's rule and that the
       router found access.
     - signoff/pending.
   * - P7
     - Each cell is measured alone, so Metal2 near a side edge can take a
       column that the neighbour's own count includes.
     - low
     - Metal2 from x = W - 0.20 um to W in one cell lies 0.14 um from the
       wire of a neighbour's column at 0.24 um, under the 0.21 um spacing.
     - Committed cells keep Metal2 at least the Metal2 spacing from their
       side edges.
     - test_committed_metal2_keeps_off_the_side_edges, with the cases
       metal2_near_side and metal2_apart_from_side.
   * - P8
     - The LEF reader stopped on the kit's PROPERTY lines.
     - low
     - Every MACRO of sg13g2_stdcell.lef gave an unparsed line.
     - Macro-level PROPERTY and the kit's pin statements are read, and any
       other line still stops the measurement.
     - test_kit_cells_are_read_and_measured (all kit macros), with the cases
       pin_bar_with_property and pin_polygon.
   * - P9
     - A pin with Metal2 was counted with its own Metal2 as a blocker and no
       reason given.
     - low
     - A Metal1 bar with a Metal2 rectangle in the same pin measured 0
       columns.
     - A pin with a shape on Via1 or above fails the rule in its own right,
       and strakel build moves such shapes of Magic's LEF into OBS, so a
       Metal2 jumper on a pin's net is an obstruction.
     - pin_with_metal2; the LEF of the first ckpd_4 (commit c5fced1), whose PCK jumper was in
       OBS.

The reviewer found these cases sound: the offsets {0, 0.06, ..., 0.36} um
(the flow placed a core at x = 17.76 um, which is 0.12 um off the Metal2
grid), flipping about the cell width for MY and R180, no column at x = 0 or
at the cell width, several rectangles counted once per column, obstructions
blocking columns, the three single-cut landings read from the tech LEF, and
the tracks read from make_tracks.tcl. OpenROAD's planar Metal1 access is not
used for standard-cell pins, so counting via access only is right.

The plan's pin rule later became OpenROAD's own search, and ``strakel pins``
now runs the detailed router's ``pin_access`` (strakel/pin_access.tcl). The
column count went with the old rule, and so did the cases of P2 to P4 and P9.
P7's side-edge check stays, because the search places each cell alone, and
P8's LEF reader stays for the build's LEF tests, covered now by
test_kit_macros_are_read and test_macro_property_is_read.

Review of the characterisation (step 4)
---------------------------------------

``strakel char``, the Liberty and Verilog it wrote at commit 776fe91 and the
README's description of the method were given, with the issue and the plan,
to one reviewer who had no part in them. It ran the cases below in ngspice,
OpenSTA and Icarus on the extracted netlists at typ.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 26 28 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Internal energy went negative at large loads.
     - medium
     - dlatn_1 typ, D to Q rise_power at 18.6 ps: -5.29 fJ at 0.18 pF and -15.2
       fJ at 0.3 pF. The current at the window's end (6.03 uA, the tail of the
       load's charge) was taken as leakage over the whole window, and C V^2 was
       subtracted although Q had not reached VDD.
     - The leakage is the supply current just before the edge, and each rising
       load's charge is C times its voltage at the window's end.
     - signoff arcs (energy items); the Liberty of the rerun, whose large-load
       entries the datasheets list.
   * - C2
     - Constraint tables were coarse, always on the safe side.
     - medium
     - dlatn_1 typ hold_rising at D 18.6 ps, GN 2507.4 ps: +61.6 ps in the
       table against a pass at 20 ps in ngspice. Five halvings of a bracket of
       twice (half the ramp change plus 15 ps) leave 16 to 66 ps.
     - Each point starts from its neighbour, widened by a quarter of half the
       ramp change plus 15 ps, and takes 7 halvings; the first point of a table
       and every pulse width take 8.
     - signoff arcs (setup, hold and width items, which also try 30 % short);
       README, Characterisation.
   * - C3
     - The dor8_k2 setup left x with no noise margin.
     - medium
     - typ, 18.6 ps on both pins: at the table's -47.4 ps x drooped to 0.602 V
       and Z peaked at 0.199 V, and at -50 ps, still counted as working, Z
       reached 0.452 V.
     - A run works only while Z stays under 10 % of the supply.
     - benches/dor8_k2_setup.sp, a second simulation at the first entry and 30
       % short of it (signoff does not simulate this constraint).
   * - C4
     - dor8_k2's specify block had no path with two to seven inputs high.
     - medium
     - Icarus with -gspecify: D = 00000011 gave Z 0 ns after PCK.
     - Where every timing group of a pin pair has a when, an ifnone path
       carries the largest rise and fall.
     - test_conditional_paths_and_their_ifnone_equal_their_entries;
       test_committed_specify_delays_equal_their_liberty_entries.
   * - C5
     - dlatn_1 had no energy for GN switching with Q steady.
     - low
     - ngspice: 4.70 and 5.01 fJ a GN cycle with D = Q; OpenSTA gave 0 W.
     - The clock pin of a dynamic cell and of a latch gets input internal_power
       with the output steady (dlatn_1: D equal to Q; dor8_k2: every D low).
     - signoff arcs (the energy items of dlatn_1's GN with D and Q high and
       of dor8_k2's PCK with every D low).
   * - C6
     - check_specify ignored the if condition.
     - low
     - Swapping the two A => EQO conditions of verilog/lbbit_1.v passed.
     - The written condition must equal the claimed when.
     - test_swapped_conditions_are_found.
   * - C7
     - Negative setup and hold were written as 0 while the claim named the
       entry.
     - low
     - $hold(posedge GN, D, 0) against -0.031 and -0.080 ns.
     - The claim says 'clamped at 0', and check_specify refuses a clamp that
       the claim does not state.
     - test_a_clamp_that_the_claim_does_not_state_is_found.
   * - C8
     - Some pin capacitances were copied from the other edge.
     - low
     - GN rise equal to fall (4.46889 fF); D0 rise equal to fall (2.90245 fF),
       where ngspice gives 2.29 fF falling with PCK high.
     - A sequence measures the pin's charge on every edge of that pin, and the
       largest over the runs is kept.
     - signoff arcs (capacitance items).
   * - C9
     - A crashed ngspice did not name the cell, corner and point, and a missing
       measure read as unsettled.
     - low
     - Killing ngspice mid-run gave 'ngspice ended unexpectedly'.
     - Every session command carries the point; the message names missing
       measures.
     - test_an_aborted_transient_fails; the messages of
       strakel/characterise.py.
   * - C10
     - make views copied whatever build/ held.
     - low
     - After strakel char dlatn_1 or a failed run, stale libraries were copied.
     - make views runs the whole characterisation first.
     - Makefile.
   * - C11
     - The pulse width at slow slews is the GN ramp itself.
     - low
     - Entries at 0.516, 1.263 and 2.507 ns equal the full ramps (0.861, 2.105
       and 4.179 ns), the floor of the search.
     - None: a pulse narrower than its ramp never reaches the rail, so the
       floor is the shortest pulse the stimulus can make. The README and the
       datasheet state it.
     - README, Characterisation.
   * - C12
     - OpenSTA weighs every when group of one related pin equally in power.
     - low
     - lbbit_1 with A toggling and B = EQI = 1: 28.22 uW against 25.68 uW from
       that state's tables.
     - None in the library: the groups are right per state, and the datasheet
       states OpenSTA's weighting.
     - doc/cells/lbbit_1.rst.
   * - C13
     - The characterisation took 9 minutes, above the plan's 7 and the goal of
       3.
     - medium
     - 2561 and 2469 transients at typ and slow; 896 of them were dor8_k2 setup
       tables that agree for all eight inputs, and 392 D to Z runs that agree
       within 0.11 ps.
     - dor8_k2's inputs share the slowest input's D to Z table after each is
       run at the stated point and the four grid corners, and share D0's setup
       table after each is checked at the first point; screening points are
       paced by the root of a large load step.
     - CI's step table; signoff/pending plan:budget:char while the goal is
       missed.

The reviewer found these cases sound: the senses, when strings and side
states of lbbit_1; the states that screening dropped for dor8_k2's PCK arc
(the slowest of them lies 0.6 ps above the table); dlatn_1 in OpenSTA
(falling_edge GN to Q, negative hold read with its sign, pulse width and
time borrowing); dlatn_1's setup push-out of 4 % at the limit; the leakage
states at the operating point; dor8_k2's setup read by OpenSTA against PCK
rising; the Liberty units, thresholds and conditions against the kit's;
iverilog -gspecify on every Verilog view; and that a failing run writes
nothing to build/lib.

Review of the register and slice change (after step 4)
-------------------------------------------------------

The plan's change to a dual-rail lbbit_1, to a capture latch that is the
master of a master-slave register, to rail bands clear of Metal2 and to the
router's own pin access search was given, with the requirements, to one
reviewer who had no part in it. Its four findings concern the slice and are
listed here with what covers each now. The rows on the registers, the rail
bands and the pin rule are in the plan's own review and come with cmp16 and
the pin tool.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 26 28 22

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The slice targets could not be met, and the group budget left out
       EQ_g.
     - high
     - One NOR2 step at 96.6 ps input slew takes at least 65.6 ps typ at
       any width (the kit's nor2_1 at 1 fF), under the old 50 ps target.
       EQ_g runs through four chain steps into a kit flip-flop and needed
       793 ps typ with the first drawing, more than the LT path.
     - The targets are taken in a chain with the cmp16 loads: top slice A
       or B to the bottom slice's G and to its EQO (EQ_g) at most 330 ps
       typ, one chain step at most 60 ps. Both paths are in the budget.
     - benches/lbbit_chain.sp with the spec rows chain_a_to_g,
       chain_a_to_eqo and chain_step at typ, in every signoff run; cmp16's
       OpenSTA report in steps 5 and 6, not yet run.
   * - T2
     - A cut of one rail of the EQ chain escaped table1.
     - medium
     - With the Table I vector, EQIN of bit 3 tied low changes only G3,
       which Z already shows, so the three rows read as before.
     - The planted cut opens both rails between bits 5 and 4 and ties them
       to the top slice's values. The readers of the chain compare EQ on
       both rails of every slice and count an EQIN that is not !EQI as a
       mismatch.
     - The cmp8_eq_chain_verilog fault on the exhaustive Icarus test, whose
       testbench counts a broken rail as a mismatch (tests/test_cmp8.py).
       spec table1 and its tiling fault in step 6, not yet run.
   * - T3
     - The functions were written on the wrong rail for timing.
     - medium
     - With G and EQO written from EQI, the Liberty had no arc from EQIN,
       which drives them, so OpenSTA would never time the EQON to EQIN
       nets.
     - G = !A & B & !EQIN, EQO = !EQIN & (A ~^ B), EQON = !(EQI & (A ~^ B)),
       with ``legal = "EQI ^ EQIN"``. ``strakel char`` switches the pair
       together and relates each output's arc to the rail its function
       names.
     - signoff liberty (senses and completeness) and arcs on lbbit_1 at typ
       and slow; cmp16's OpenSTA in step 5, not yet run.
   * - T4
     - No net carried LT_i for ngspice.
     - low
     - A G that is one stage from EQIN takes LT_i as its complement
       (G = NOR(EQIN, ltn)), so the extracted cmp8 has no ``lt`` node.
     - The inner nets ``ltn``, ``eql`` and ``eqln`` are named in the
       schematic and so in the extracted netlist; Table I reads LT_i as
       !ltn.
     - The Table I test in Icarus (tests/test_cmp8.py, which reads !ltn);
       Table I in ngspice in step 6, not yet run.
