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
order of work that builds that test. The project is at step 1, in which only
the template, the tool skeleton, lbbit_1 and dor8_k2 go through signoff's
drawn checks (drc, abutment, lvs, pex, lef and original). A test that does not
exist yet is marked as not yet run.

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
     - signoff routed on cmp16 with its bank, step 4 of the order of work.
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
     - signoff drc, lvs and pex on cmp8 (step 5) and on rip4 (step 7).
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
       current in the excluded state, step 7. Not yet run.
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
       ordering goal, step 6. Not yet run.
   * - R5
     - Table I could not be read from the Icarus models.
     - medium
     - Models written from Liberty carry only G and EQO. At bits 3 and 1 EQ is
       0, so LT cannot be seen, and a bench would print rows computed from A
       and B that test nothing.
     - lbbit_1's Verilog body is written as gates with the named wires ``lt``
       and ``eql`` and is tested against its Liberty function. Only the
       specify block is generated.
     - The Table I test in Icarus, with the cmp8 Icarus tests in step 4, and
       signoff logic on the model body in step 3. Not yet run.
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
       outcomes, and the ordering goal, step 6. Not yet run.
   * - R7
     - The precharge-phase critical charge was overstated.
     - high
     - A strike with PCK held low measures the precharge pMOS. A strike 30 ps
       before evaluation upsets ``x`` of dor8_k2 at 10.35 fC, against
       15.78 fC with PCK held low (ss).
     - The strike comes at mid-phase and every 20 ps over the last 100 ps of
       precharge, and each run continues through evaluation. The lowest
       charge is reported with its strike time.
     - The strike bench at both corners, step 6. Not yet run.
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
     - The comparison of cmp16 with cmp16_static at both corners, step 5,
       and again with the final stage 2 in step 7. Not yet run.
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
     - The duty1 bench (step 5), the duty2 bench (step 7) and the comparison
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
     - The cmp16 OpenSTA test, step 4. Not yet run.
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
       step is timed from step 3, when it first runs.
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
     - Stage-2 timing of cmp16, steps 4 and 7 of the order of work. Not yet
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
     - The duty1 bench (step 5) and the duty2 bench (step 7). Not yet run.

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
     - None in step 1. The ring is contacted on three sides and open towards
       the NWell, as the datasheet states. Closing it needs a Metal2 bus over
       the network or a template with a taller p-band, which is a change of
       the plan and needs its own review.
     - signoff drc and abutment on dor8_k2 (passing, ring open), and the
       pending row plan:dor8_k2:guard_ring.

Review of the added rules
-------------------------

An independent reviewer, given only the issue and the plan with S1 and S2,
worked cases through both rules with the kit's Liberty and OpenSTA 3.1 runs
on a stand-in made of kit cells (sg13g2_buf_1 as the leaf, sg13g2_inv_1 as
ckpd, sg13g2_and2_1 as the dynamic cell, sg13g2_dllrq_1 as the latch,
sg13g2_dfrbp_1 as the flip-flops). No strakel cell was simulated. Each
finding is a row below, and the fix is now part of S1 or S2. None is covered
yet, because the parts they govern are built in steps 4 to 7.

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
     - cmp16 OpenSTA test, step 7. Not yet run.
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
     - Comparison report, step 5. Not yet run.
   * - V3
     - duty2 measured rip4 without cmp16's routing between slices.
     - high
     - Wire capacitance Cw on XO_0 to XO_2 adds 9 R Cw in the issue's Elmore
       model, so with Cw = C the chain goes from 14 RC to 23 RC.
     - Stage 2's evaluate need in cmp16 is taken from S1's routed chain.
       rip4's duty2 stays as the cell-level bench.
     - duty2 and the comparison report, step 7. Not yet run.
   * - V4
     - S1 simulated a route that the minimum-period run replaces.
     - medium
     - The chain was annotated from the loose-period route, and the block is
       routed again at its minimum period.
     - Extract, simulate and time again on the final SPEF until the chain
       delay moves by less than 2 % between two passes.
     - cmp16 block run, step 7. Not yet run.
   * - V5
     - S2 judged the latch output at an unstated load.
     - medium
     - With sg13g2_dllrq_1 as a stand-in (typ), D to Q is 219 ps at 1 fF and
       291 ps at 23 fF, and the slower Q edge raises dfrbp_1 rise setup from
       102 ps to 129 ps, so a lightly loaded bench misses about 97 ps.
     - Q is loaded with cmp16's routed net and a dfrbp_1 D pin, and measured
       at that pin.
     - duty1 and duty2, steps 5 and 7. Not yet run.
   * - V6
     - S2 measured a duty fraction at one period and added a skew in ps.
     - medium
     - A need of 393 ps is 29 % of 1365 ps, but 29 % of 807 ps leaves 234 ps.
       Adding the GN-to-PCK skew also counts the ckpd delay twice.
     - The benches publish the need in ps per corner, and the duty cycle is
       computed at cmp16's own period as (need + routed offsets) / T.
     - Comparison report, step 5. Not yet run.
   * - V7
     - S2's setup reading was underspecified and counted slew twice.
     - low
     - dfrbp_1 setup depends on the CLK slew and on Q's edge (typ rise setup
       137, 126 and 110 ps at CLK slews of 18.6, 96.6 and 200 ps), and a
       90 % threshold on Q adds about 0.67 times Q's slew on top of a setup
       that already grows with slew.
     - Q must cross 50 % by the setup time read from the table for Q's edge
       at the routed CLK slew.
     - duty1 and duty2, steps 5 and 7. Not yet run.
   * - V8
     - S1's summed-arc figure could not be formed.
     - low
     - pgbit_1 had no arc from XI or to XO, so the summed slices had nothing
       to add up.
     - pgbit_1 is also characterised with XI falling to Z, so the summed
       figure can be formed and reported beside the routed chain.
     - strakel char on pgbit_1, step 7. Not yet run.

The reviewer found these cases sound: a first difference in the bottom group
is the longest discharge, a top-group difference passes one slice that its
own arc covers, both corners can be assigned with ``-scene``, OpenSTA times
the clock path through ckpd and the dynamic cell into the latch and on to the
flip-flop with time borrowing, a latch that starts from the opposite value
must move, the 50 % duty cycle at typ leaves 275 ps spare, and gt lies
outside both rules.
