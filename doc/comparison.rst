Comparison with the kit's cells
===============================

Each strakel cell of the first wave takes the place of one to eight SG13G2
standard cells. The dual-rail look-behind bit slice lbbit_1 replaces eight
simple gates, the dynamic OR dor8_k2 replaces a two-level static OR8, the
precharge driver ckpd_4 replaces an inverter and the capture latch dlatn_1
replaces the kit's low-enable latch. Every datasheet compares area, delay,
energy and leakage of a strakel cell with its kit equivalent, read from
Liberty on both sides at the same point and at both corners. The same
comparison for the routed blocks, cmp16 against cmp16_static, will be added
to this page.

``strakel compare`` prints the cell table. It reads our Liberty from
lib/CORNER/CELL.lib and the kit's from
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/``
(sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib).
A missing file, cell, pin or table stops it with a one-line message and a
non-zero exit.

Kit equivalents
---------------

The equivalents are held as data in strakel/compare.py (``EQUIVALENTS``),
one row per kit instance with its pin connections. A net named after a cell
pin is that pin, ``1`` is tied high, and every other net is internal to the
equivalent.

=======  ========  ==============  ===================================  ==============
Cell     Instance  Kit cell        Connections                          Path ends at
=======  ========  ==============  ===================================  ==============
lbbit_1  both_n    sg13g2_nand2_1  A=A, B=B, Y=nab                      G, EQON
lbbit_1  neither   sg13g2_nor2_1   A=A, B=B, Y=nob                      EQO
lbbit_1  same      sg13g2_o21ai_1  A1=A, A2=B, B1=nab, Y=eql            EQON
lbbit_1  same_n    sg13g2_a21oi_1  A1=A, A2=B, B1=nob, Y=eqln           EQO
lbbit_1  lower_n   sg13g2_nand2_1  A=nab, B=B, Y=ltn                    G
lbbit_1  less      sg13g2_nor2_1   A=EQIN, B=ltn, Y=G                   G
lbbit_1  equal     sg13g2_nor2_1   A=EQIN, B=eqln, Y=EQO                EQO
lbbit_1  equal_n   sg13g2_nand2_1  A=eql, B=EQI, Y=EQON                 EQON
dor8_k2  low       sg13g2_nor4_1   A=D0, B=D1, C=D2, D=D3, Y=low_n      Z
dor8_k2  high      sg13g2_nor4_1   A=D4, B=D5, C=D6, D=D7, Y=high_n     Z
dor8_k2  out       sg13g2_nand2_1  A=low_n, B=high_n, Y=Z               Z
ckpd_4   driver    sg13g2_inv_4    A=CK, Y=PCK                          PCK
dlatn_1  latch     sg13g2_dllrq_1  D=D, GATE_N=GN, RESET_B=1, Q=Q       Q
=======  ========  ==============  ===================================  ==============

Where more than one static form was tried, the kit equivalent (``CHOSEN``)
is the one whose slower edge, the larger of its slowest rise and slowest
fall, is the shortest at typ. Of two forms equal to 0.1 ps the smaller is
kept. Every form is built of kit cells at the strakel cell's drive, and the
two inputs of each of its symmetric gates are ordered for its shortest
slower edge (the later signal on B of sg13g2_nor2_1 and on A of
sg13g2_nand2_1). tests/test_compare.py evaluates the Liberty function of
every kit instance over all input values and checks that the combinational
equivalents compute their cell's function (``G = !A & B & !EQIN``,
``EQO = !EQIN & (A ~^ B)`` and ``EQON = !(EQI & (A ~^ B))`` over the eight
legal states of lbbit_1, Z the OR of D0 to D7, ``PCK = !CK``), and that
``CHOSEN`` follows the rule above.

lbbit_1's equivalent (o21ai_a21oi) is the cell's own circuit in kit gates:
nab and nob from sg13g2_nand2_1 and sg13g2_nor2_1, eql from sg13g2_o21ai_1,
eqln from sg13g2_a21oi_1, ltn from a second sg13g2_nand2_1, and each output
one NOR2 or NAND2 from its own rail. Two other forms were tried. xor2_xnor2
is one kit gate a stage as in the plan's budget, sg13g2_xor2_1 into
sg13g2_nor2_1 for EQO, sg13g2_xnor2_1 into sg13g2_nand2_1 for EQON and
sg13g2_nand2b_1 into sg13g2_nor2_1 for G. Its slower edge is 6.0 ps longer
at typ and 4.1 ps longer at slow, although it is 3 % smaller and takes 6 %
less energy. xor2_nand2b shares one sg13g2_xor2_1 and takes EQON from a
sg13g2_nand2b_1, whose own inverter on A_N adds a stage. It is the
smallest form and the slowest.

dor8_k2's equivalent is the two sg13g2_nor4_1 into one sg13g2_nand2_1 that
its datasheet used before. Two sg13g2_or4_1 into one sg13g2_or2_1 are a NOR
and an inverter at each level, four stages in all, and take 69 ps longer to
rise at typ.

ckpd_4 is an inverter of drive 4, and sg13g2_inv_4 is the kit's.

Both of the kit's latches that are transparent while the gate is low have an
active-low reset. sg13g2_dllrq_1 (Q only) is used with RESET_B tied high.
sg13g2_dllr_1 adds Q_N and is slower and larger. The kit's reset-free latch,
sg13g2_dlhq_1, is transparent while its gate is high and would need an
inverter on GN.

===================  ==========  ==========  ==========  ==========  ==========
Equivalent           Area (um2)  Rise, typ   Fall, typ   Rise, slow  Fall, slow
                                 (ps)        (ps)        (ps)        (ps)
===================  ==========  ==========  ==========  ==========  ==========
lbbit_1 o21ai_a21oi  61.690      182.1       184.2       274.1       279.6
lbbit_1 xor2_xnor2   59.875      190.2       164.6       283.7       247.5
lbbit_1 xor2_nand2b  47.174      219.9       219.0       331.6       331.3
dor8_k2 nor4_nand2   29.030      120.6       252.2       169.9       383.9
dor8_k2 or4_or2      38.102      189.8       333.6       278.2       509.8
dlatn_1 dllrq_1      29.030      260.9       209.9       390.3       315.3
dlatn_1 dllr_1       34.474      280.3       219.9       421.1       330.8
===================  ==========  ==========  ==========  ==========  ==========

These figures were printed by ``strakel compare --kit-only --candidates`` on
commit 1a19ddb with the kit Liberty of revision 0.1.4, which also gives the
arcs and the energy of every candidate. The rows of dor8_k2 and dlatn_1 are
the same as on commit a1437d8.

Legal inputs
------------

EQI and EQIN of lbbit_1 always switch together in opposite directions, and
signoff states this as ``legal = "EQI ^ EQIN"``. compare.py holds the same
rule (``LEGAL``) and walks the arcs of lbbit_1 and of its kit equivalents
through logic states. A path counts only if an input state that the rule
allows, before and after the edge, moves every stage of the path in the
direction that the path claims and meets the ``when`` of every stage. An
edge of EQI or EQIN therefore takes its partner along, and no state with
EQI equal to EQIN is used. The arc is named by the inputs that hold the
same value in every such state. A path that needs one value of an input at
one stage and the other value at a later stage is dropped, which removes
8 ps from the slowest rise of o21ai_a21oi at typ (B falling through nab into
ltn, where ltn's other input is B itself).

Definitions
-----------

Every figure is read at one point, an input slew of 96.6 ps (20 to 80 %, a
point of the kit's slew index) and a load of 6 fF on every cell output. 6 fF
lies between the kit's load points of 1.0 and 23.4 fF, so every table is
interpolated bilinearly in slew and load. A point outside a table's index is
refused, never extrapolated. Delays run from the input at 50 % to the output
at 50 %. The command refuses a Liberty whose header states other delay
thresholds, slew thresholds other than 20 and 80 %, or a slew derating
other than 1.

=========  ==============================================================
Figure     Definition
=========  ==============================================================
Area       The cell's Liberty area. For an equivalent, the sum of its kit
           cells' areas, without wiring.
Rise       The slowest arc from any input to any output that ends with
           the output rising, over every timing group of the Liberty
           (each ``when`` state apart). The arc is named by its input,
           that input's edge, its output and the side states it needs.
Fall       The same for a falling output.
Energy     For the slowest rise arc and the slowest fall arc, the internal
           energy of each stage (``rise_power`` or ``fall_power`` of that
           arc, of the ``internal_power`` group with the arc's ``when``, or
           else of the unconditional one) plus 0.5 x C x VDD² for each net
           that switches, where C is the net's load and VDD the Liberty's
           nom_voltage. One rise and one fall of the output therefore
           include 6 fF x VDD² for the load.
Leakage    cell_leakage_power, summed over an equivalent's kit cells.
=========  ==============================================================

A path through an equivalent is timed stage by stage. The first stage sees
the stated input slew. Each later stage takes its input slew from the
previous stage's ``rise_transition`` or ``fall_transition`` table, and every
stage's load is the sum of the capacitances of the kit input pins on its
output net, plus 6 fF where that net is a cell output. The timing sense of
each arc decides which edge a stage passes on. A non-unate arc passes both,
and a ``falling_edge`` arc (the latch's GATE_N) starts only from a falling
input.

The charge of the cell's own input pins is drawn from whatever drives them
and is in neither side's energy. This leaves out dor8_k2's PCK pin, which
its datasheet lists apart as clock energy, and the kit latch's GATE_N pin.

Cell table
----------

The strakel rows read lib/typ and lib/slow as written by ``strakel char`` on
commit 673c4a0 and committed with it. The table was printed by
``strakel compare`` on the same commit, with the kit Liberty of revision 0.1.4.
A ``when`` that lists more than two states is named by its count.

The rows of lbbit_1 are those of the dual-rail cell, whose Liberty was
written by ``strakel char lbbit_1`` on commit 4c93f79 and committed as
0108f6f. The rows of dor8_k2 and ckpd_4 are those of the drawings that cross
the VDD rail in poly, whose Liberty was written by ``strakel char`` on commits
9ea20b1 (dor8_k2) and 96e4dd5 (ckpd_4). The table was printed by
``strakel compare`` on commit 4e7a207.

=======  ======  ===============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
Cell     Corner  Side             Area (um2)  Rise (ps)  Rise arc                            Fall (ps)  Fall arc                                    Energy (fJ)  Leakage (nW)
=======  ======  ===============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
lbbit_1  typ     strakel          47.174      227.9      B rise to EQO when A&EQI&!EQIN      229.0      B fall to EQO when A&EQI&!EQIN              29.8         0.403
lbbit_1  typ     kit o21ai_a21oi  61.690      182.1      A fall to EQO when !B&EQI&!EQIN     184.2      B rise to EQON when A&EQI&!EQIN             35.4         0.734
dor8_k2  typ     strakel          47.174      96.8       D0 rise to Z                        275.1      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  66.3         0.454
dor8_k2  typ     kit nor4_nand2   29.030      120.6      D4 rise to Z                        252.2      D4 fall to Z                                31.2         0.281
ckpd_4   typ     strakel          18.144      41.9       CK fall to PCK                      39.2       CK rise to PCK                              22.3         0.263
ckpd_4   typ     kit inv_4        10.886      36.2       CK fall to PCK                      36.6       CK rise to PCK                              18.8         0.252
dlatn_1  typ     strakel          25.402      158.8      GN fall to Q                        141.3      D fall to Q                                 39.2         0.195
dlatn_1  typ     kit dllrq_1      29.030      260.9      GN fall to Q                        209.9      D fall to Q                                 15.3         0.397
lbbit_1  slow    strakel          47.174      351.2      B rise to EQO when A&EQI&!EQIN      349.3      B fall to EQO when A&EQI&!EQIN              24.3         2.044
lbbit_1  slow    kit o21ai_a21oi  61.690      274.1      A fall to EQO when !B&EQI&!EQIN     279.6      B rise to EQON when A&EQI&!EQIN             28.2         3.108
dor8_k2  slow    strakel          47.174      132.2      PCK rise to Z when one of 8 states  418.0      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  52.5         2.211
dor8_k2  slow    kit nor4_nand2   29.030      169.9      D4 rise to Z                        383.9      D4 fall to Z                                24.9         1.212
ckpd_4   slow    strakel          18.144      57.1       CK fall to PCK                      53.1       CK rise to PCK                              17.7         1.364
ckpd_4   slow    kit inv_4        10.886      51.2       CK fall to PCK                      50.6       CK rise to PCK                              14.8         1.226
dlatn_1  slow    strakel          25.402      235.5      GN fall to Q                        210.1      D fall to Q                                 31.8         1.023
dlatn_1  slow    kit dllrq_1      29.030      390.3      GN fall to Q                        315.3      D fall to Q                                 12.7         1.837
=======  ======  ===============  ==========  =========  ==================================  =========  ==========================================  ===========  ============

Of the measured cells, only dlatn_1 beats its kit equivalent on delay and
area at both corners. It opens 102 ps (typ) and 155 ps (slow) sooner than
sg13g2_dllrq_1 with its reset held inactive, is 13 % smaller and leaks 51 %
less at typ and 44 % less at slow. Its energy is 2.6 times the kit's by this
definition, because its GN to Q arcs carry the energy of its own clock
inverter while the kit latch books that in its GATE_N pin.

dor8_k2 evaluates 24 ps (typ) and 38 ps (slow) sooner than the static OR8 on
its slowest input, and precharges in the other phase of the clock, so its
slower fall (PCK falling, 275 ps typ with every input high) stands against a
half period, not against the evaluate path. It is 1.6 times the area of the
two sg13g2_nor4_1 and one sg13g2_nand2_1 and takes 2.1 times their energy.

lbbit_1 is 24 % smaller than its equivalent, takes 16 % less energy (29.8
against 35.4 fJ typ) and leaks 45 % less at typ. Its slowest arc at this
point is 45 ps (typ) and 72 ps (slow) slower than the equivalent's. That
arc, A or B to EQO, runs through four stages, the last two of them the
small eqln inverter and the EQO NOR, because the slice is sized for the
chain, where eqln of the top slice reaches no timed output (the Kit-gate
chain section below gives the chain figures). ckpd_4 is 5.7 ps slower than
sg13g2_inv_4 into 6 fF, 67 % larger and takes 19 % more energy; it is one
site wider than its devices need because PCK crosses the VDD rail in poly.
Every figure in which a cell does not beat its equivalent stands in
signoff/pending (plan:lbbit_1:kit, plan:ckpd_4:kit, plan:dor8_k2:kit and
plan:dlatn_1:kit).

The slowest rise of the lbbit_1 equivalent is A falling with B low, through
nob and eqln into EQO, and its slowest fall is B rising with A high, through
nab and eql into EQON. Both need EQI high and EQIN low. The OR8's slowest
input is D4, sg13g2_nor4_1's A input into sg13g2_nand2_1's B
input. Its rise of 120.6 ps typ and 169.9 ps slow is the upper end of the
range that the dor8_k2 datasheet read earlier from the same Liberty.

Chain delay in ngspice
----------------------

The chain delay was compared with a simulation of the kit's own netlists
(``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/``).
benches/kit_chains.sp builds the lbbit_1 and dor8_k2 equivalents from the
table above, and lbbit_1's runner-up xor2_xnor2, with 6 fF on every cell
output. It switches the input of each arc that ``strakel compare`` names
with the side states it names, and measures 50 % to 50 % delays and the
supply charge of the path's cells over 2 ns after each input edge. Every
input is a straight ramp whose 20 to 80 % time is 96.6 ps. The deck was run
on commit faae2c2 with ``ngspice -b`` in one thread, from
build/bench/kit_chains_typ next to a copy of the kit's ``.spiceinit`` with
``set num_threads=1`` added, and from build/bench/kit_chains_slow with its
three corner lines set to mos_ss, 1.08 V and 125 °C. The dor8_k2 rows are
the same as in the first run on commit a1437d8.

==============================================  ======  ========  =======  ========  =======
Arc                                             Corner  Liberty   ngspice  Liberty   ngspice
                                                        (ps)      (ps)     (fJ)      (fJ)
==============================================  ======  ========  =======  ========  =======
lbbit_1 o21ai_a21oi, A fall to EQO, B low       typ     182.1     186.8    35.4      37.0
lbbit_1 o21ai_a21oi, B rise to EQON, A high     typ     184.2     183.8
lbbit_1 xor2_xnor2, A fall to EQO, B low        typ     190.2     188.2    33.3      34.0
lbbit_1 xor2_xnor2, A rise to EQON, B high      typ     164.6     165.9
dor8_k2, D4 rise to Z                           typ     120.6     116.5    31.2      33.2
dor8_k2, D4 fall to Z                           typ     252.2     261.7
lbbit_1 o21ai_a21oi, A fall to EQO, B low       slow    274.1     280.6    28.2      29.8
lbbit_1 o21ai_a21oi, B rise to EQON, A high     slow    279.6     277.6
lbbit_1 xor2_xnor2, A fall to EQO, B low        slow    283.7     282.2    26.6      27.3
lbbit_1 xor2_xnor2, A rise to EQON, B high      slow    247.5     250.5
dor8_k2, D4 rise to Z                           slow    169.9     163.3    24.9      26.9
dor8_k2, D4 fall to Z                           slow    383.9     406.2
==============================================  ======  ========  =======  ========  =======

The Liberty columns repeat the candidate and cell tables, and every lbbit_1
arc has EQI high and EQIN low. An energy figure covers one rise and one fall
and stands on the first row of each pair. The two slowest arcs of each
lbbit_1 form start at different input states, so its simulated energy is
the supply charge of the rise arc's path cells in the rise arc's window plus
that of the fall arc's path cells in the fall arc's window, times VDD. The
simulation counts C x VDD² for every net that rises where the definition
counts 0.5 x C x VDD² for every net that moves, which puts the simulated
figure of o21ai_a21oi 2.3 fJ (typ) under the definition and leaves that of
xor2_xnor2 unchanged.

Every delay agrees within 5.8 %, and every lbbit_1 delay within 2.6 %. The
simulated energy lies 2 to 8 % above the Liberty reading. In the simulation
o21ai_a21oi's slower edge is 1.4 ps (typ) and 1.6 ps (slow) shorter than
xor2_xnor2's on the arcs that the Liberty names, against 6.0 ps and 4.1 ps
in the Liberty, so the choice holds there by a narrow margin. Every simulated arc moves the output in the direction
that the tool propagates.

benches/or8_static.sp, run on the same commit in the same way from
build/bench/or8_typ, still gives 112.6 ps typ for D0 rising, whose path
reaches sg13g2_nand2_1's A input instead of B.

Kit-gate chain
--------------

benches/kit_gate_chain.sp is the kit-gate yardstick for the chain targets
of the plan's budget. It chains four lbbit_1 slices of kit gates, each of
sg13g2_xor2_1, sg13g2_xnor2_1 and sg13g2_nand2b_1 into a NOR2 for EQO, a
NAND2 for EQON and a NOR2 for G, with the rails on the faster pins (EQIN on
B of each NOR2, EQI on A of the NAND2). The chain gates are sg13g2_nor2_1
and sg13g2_nand2_1 in one set of chains and sg13g2_nor2_2 and
sg13g2_nand2_2 in the other. Slice i's EQO drives slice i-1's EQI and its
EQON drives EQIN, and the top slice has EQI tied high and EQIN tied low.
The Q of a sg13g2_dfrbp_1 drives the top A, each G carries 2.4 fF for a
dor8_k2 D pin, and the bottom EQO drives the D of a second sg13g2_dfrbp_1.
The middle slices hold A = B = 0. The bottom slice holds A = 0 and B = 1
for the path to G and A = B = 0 for the path to EQO, and every chain is run
with the top B high and with it low. Delays run from Q at 50 % to the
output at 50 %, and each row takes the slower of the two top B values. The
deck was run on commit f8c5fbe in the same way as kit_chains.sp, from
build/bench/kit_gate_chain_typ and build/bench/kit_gate_chain_slow, in
365 s and 372 s.

===========================================  ==========  ==========  ==========  ==========
Path                                         Drive 1,    Drive 2,    Drive 1,    Drive 2,
                                             typ (ps)    typ (ps)    slow (ps)   slow (ps)
===========================================  ==========  ==========  ==========  ==========
top A to bottom G, G rising                  342.4       316.6       543.0       498.0
top A to bottom G, G falling                 254.5       246.6       405.2       390.0
top A to bottom EQO, EQO rising              333.8       311.9       529.0       490.3
top A to bottom EQO, EQO falling             250.2       244.1       398.0       385.8
===========================================  ==========  ==========  ==========  ==========

The clock to Q of the top flip-flop is 248.1 ps rising and 221.5 ps falling
at typ, and 366.5 ps and 331.1 ps at slow. Both slowest paths have the top B
high and Q rising at typ. At slow the slowest G rise at drive 2 has the top
B low and Q falling. In the drive-1 chains with the top B high, the untimed
output (EQO where G is timed, G where EQO is timed) stays under 26 mV.

Chain gates of drive 2 take 26 ps (typ) and 45 ps (slow) off the path to G.
At drive 1 both paths take more than the plan's target of 330 ps typ, and at
drive 2 both take less.

The drawn lbbit_1 in the same chain, benches/lbbit_chain.sp run by
``signoff sim signoff/strakel.toml lbbit_chain`` at typ and at slow on commit
0108f6f, takes 276.5 ps from the top A or B to the bottom G and 271.9 ps to
the bottom EQO at typ (446.1 and 438.5 ps at slow). That is 40.1 ps and
40.0 ps faster than the kit-gate chain of drive 2 at typ and 51.9 and
51.8 ps faster at slow. The two benches are not alike in every way, and the
differences favour the kit side: lbbit_chain.sp runs signoff's extracted
netlists of lbbit_1, dor8_k2 and the kit flip-flop, with their wiring, and
takes the worst of 48 input changes of either top bit, while
kit_gate_chain.sp runs the kit's schematic netlists without wiring, a
2.4 fF capacitor for each dor8_k2 D pin and changes of the top A only.

Limits
------

The kit side carries no wiring between its cells, which favours it
slightly. In dor8_k2, ckpd_4 and dlatn_1 each stage takes its worst ``when``
state by itself, and a path could combine side states that exclude each
other. The named arcs above need no such combination, and lbbit_1's paths
are held to one logic state (see Legal inputs). An edge of EQI or EQIN also
moves its partner, whose paths are timed as arcs of their own and whose
energy is not in the arc's figure.
