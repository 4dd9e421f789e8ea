Comparison with the kit's cells
===============================

Each strakel cell of the first wave takes the place of one to four SG13G2
standard cells. The look-behind bit slice lbbit_1 replaces an XOR and three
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
lbbit_1  differ    sg13g2_xor2_1   A=A, B=B, X=differ                   EQO
lbbit_1  equal     sg13g2_nor2b_1  A=differ, B_N=EQI, Y=EQO             EQO
lbbit_1  both      sg13g2_nand2_1  A=B, B=EQI, Y=both_n                 G
lbbit_1  less      sg13g2_nor2_1   A=A, B=both_n, Y=G                   G
dor8_k2  low       sg13g2_nor4_1   A=D0, B=D1, C=D2, D=D3, Y=low_n      Z
dor8_k2  high      sg13g2_nor4_1   A=D4, B=D5, C=D6, D=D7, Y=high_n     Z
dor8_k2  out       sg13g2_nand2_1  A=low_n, B=high_n, Y=Z               Z
ckpd_4   driver    sg13g2_inv_4    A=CK, Y=PCK                          PCK
dlatn_1  latch     sg13g2_dllrq_1  D=D, GATE_N=GN, RESET_B=1, Q=Q       Q
=======  ========  ==============  ===================================  ==============

Where more than one static form was tried, the faster one was kept, and the
figures of both are given below. tests/test_compare.py evaluates the Liberty
function of every kit instance over all input values and checks that the
combinational equivalents compute their cell's function
(``G = !A & B & EQI``, ``EQO = EQI & (A ~^ B)``, Z the OR of D0 to D7,
``PCK = !CK``).

lbbit_1 takes EQO from sg13g2_xor2_1 into the A input of sg13g2_nor2b_1,
whose own inverter on B_N takes EQI, so ``EQO = !(A ^ B) & EQI`` in two
stages on the A and B paths. G is ``!(A | !(B & EQI))``, a sg13g2_nand2_1
into a sg13g2_nor2_1, again two inverting stages. The form that follows the
cell's inner nets (``lt`` from sg13g2_nor2b_1 and ``eql`` from
sg13g2_xnor2_1, each ANDed with EQI in sg13g2_and2_1) is slower on both
edges and larger.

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

==================  ==========  ==========  ==========  ==========  ==========
Equivalent          Area (um2)  Rise, typ   Fall, typ   Rise, slow  Fall, slow
                                (ps)        (ps)        (ps)        (ps)
==================  ==========  ==========  ==========  ==========  ==========
lbbit_1 xor2_nor2b  38.102      190.1       163.2       283.7       242.6
lbbit_1 xnor2_and2  41.731      205.5       188.6       309.2       280.3
dor8_k2 nor4_nand2  29.030      120.6       252.2       169.9       383.9
dor8_k2 or4_or2     38.102      189.8       333.6       278.2       509.8
dlatn_1 dllrq_1     29.030      260.9       209.9       390.3       315.3
dlatn_1 dllr_1      34.474      280.3       219.9       421.1       330.8
==================  ==========  ==========  ==========  ==========  ==========

These figures were printed by ``strakel compare --kit-only --candidates`` on
commit a1437d8 with the kit Liberty of revision 0.1.4, which also gives the
arcs and the energy of every candidate.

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

=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
Cell     Corner  Side            Area (um2)  Rise (ps)  Rise arc                            Fall (ps)  Fall arc                                    Energy (fJ)  Leakage (nW)
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
lbbit_1  typ     strakel         47.174      243.5      B fall to EQO when (!A&EQI)         247.6      B rise to EQO when (!A&EQI)                 35.7         0.525
lbbit_1  typ     kit xor2_nor2b  38.102      190.1      A fall to EQO when !B               163.2      A rise to EQO when !B                       31.9         0.479
dor8_k2  typ     strakel         54.432      98.4       D0 rise to Z                        261.3      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  63.4         0.410
dor8_k2  typ     kit nor4_nand2  29.030      120.6      D4 rise to Z                        252.2      D4 fall to Z                                31.2         0.281
ckpd_4   typ     strakel         14.515      41.2       CK fall to PCK                      38.6       CK rise to PCK                              21.4         0.263
ckpd_4   typ     kit inv_4       10.886      36.2       CK fall to PCK                      36.6       CK rise to PCK                              18.8         0.252
dlatn_1  typ     strakel         25.402      158.8      GN fall to Q                        141.3      D fall to Q                                 39.2         0.195
dlatn_1  typ     kit dllrq_1     29.030      260.9      GN fall to Q                        209.9      D fall to Q                                 15.3         0.397
lbbit_1  slow    strakel         47.174      376.2      B fall to EQO when (!A&EQI)         379.7      B rise to EQO when (!A&EQI)                 29.0         2.736
lbbit_1  slow    kit xor2_nor2b  38.102      283.7      A fall to EQO when !B               242.6      B rise to EQO when !A                       25.6         2.221
dor8_k2  slow    strakel         54.432      136.3      PCK rise to Z when one of 8 states  395.6      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  49.1         2.117
dor8_k2  slow    kit nor4_nand2  29.030      169.9      D4 rise to Z                        383.9      D4 fall to Z                                24.9         1.212
ckpd_4   slow    strakel         14.515      56.3       CK fall to PCK                      52.4       CK rise to PCK                              17.1         1.364
ckpd_4   slow    kit inv_4       10.886      51.2       CK fall to PCK                      50.6       CK rise to PCK                              14.8         1.226
dlatn_1  slow    strakel         25.402      235.5      GN fall to Q                        210.1      D fall to Q                                 31.8         1.023
dlatn_1  slow    kit dllrq_1     29.030      390.3      GN fall to Q                        315.3      D fall to Q                                 12.7         1.837
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============

Only dlatn_1 beats its kit equivalent on delay and area at both corners. It
opens 102 ps (typ) and 155 ps (slow) sooner than sg13g2_dllrq_1 with its
reset held inactive, is 13 % smaller and leaks 51 % less at typ and 44 %
less at slow. Its energy is 2.6 times the kit's by this definition, because its GN to Q arcs carry the
energy of its own clock inverter while the kit latch books that in its
GATE_N pin.

dor8_k2 evaluates 22 ps (typ) and 34 ps (slow) sooner than the static OR8 on
its slowest input, and precharges in the other phase of the clock, so its
slower fall (PCK falling, 261 ps typ with every input high) stands against a
half period, not against the evaluate path. It is 1.9 times the area of the
two sg13g2_nor4_1 and one sg13g2_nand2_1 and takes twice their energy.

lbbit_1 is slower than its equivalent by 53 ps rising and 84 ps falling at
typ, 24 % larger and takes 12 % more energy, and ckpd_4 is 5 ps slower than
sg13g2_inv_4 into 6 fF, 33 % larger and takes 14 % more energy. Every figure
in which a cell does not beat its equivalent stands in signoff/pending
(plan:lbbit_1:delay, plan:lbbit_1:kit, plan:ckpd_4:kit, plan:dor8_k2:kit,
plan:dor8_k2:area and plan:dlatn_1:kit).

The arcs of the lbbit_1 equivalent need EQI high and the other data input
low, the state in which sg13g2_xor2_1 passes the edge without inversion. The
OR8's slowest input is D4, sg13g2_nor4_1's A input into sg13g2_nand2_1's B
input. Its rise of 120.6 ps typ and 169.9 ps slow is the upper end of the
range that the dor8_k2 datasheet read earlier from the same Liberty.

Chain delay in ngspice
----------------------

The chain delay was compared once with a simulation of the kit's own
netlists (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/``).
benches/kit_chains.sp builds the lbbit_1 and dor8_k2 equivalents from the
table above with 6 fF on every cell output, switches the input of each arc
that ``strakel compare`` names with the side states it names, and measures
50 % to 50 % delays and the supply charge of the path's cells over 2 ns
after each input edge. Every input is a straight ramp whose 20 to 80 % time
is 96.6 ps. The deck was run on commit a1437d8 with ``ngspice -b`` in one
thread, from build/bench/kit_chains_typ next to a copy of the kit's
``.spiceinit``, and from build/bench/kit_chains_slow with its three corner
lines set to mos_ss, 1.08 V and 125 °C.

=================================  ======  ========  =======  ========  =======
Arc                                Corner  Liberty   ngspice  Liberty   ngspice
                                           (ps)      (ps)     (fJ)      (fJ)
=================================  ======  ========  =======  ========  =======
lbbit_1, A fall to EQO, B low      typ     190.1     188.2    31.9      33.6
lbbit_1, A rise to EQO, B low      typ     163.2     165.3
dor8_k2, D4 rise to Z              typ     120.6     116.5    31.2      33.2
dor8_k2, D4 fall to Z              typ     252.2     261.7
lbbit_1, A fall to EQO, B low      slow    283.7     282.3
lbbit_1, B rise to EQO, A low      slow    242.6     246.4
dor8_k2, D4 rise to Z              slow    169.9     163.3    24.9      26.9
dor8_k2, D4 fall to Z              slow    383.9     406.2
=================================  ======  ========  =======  ========  =======

The Liberty columns repeat the cell table. An energy figure covers one rise
and one fall and stands on the first row of each pair. At slow the lbbit_1
equivalent's two slowest arcs start at different inputs, and no single
simulated input matches its Liberty energy. Every delay agrees within 5.8 %.
The simulation is faster than the Liberty on both rises through the OR8 and
slower on both falls. The simulated energy lies 5 to 8 % above the Liberty
reading. Every simulated arc moves the output in the direction that the tool
propagates, also through the non-unate sg13g2_xor2_1 in its ``!B`` state.

benches/or8_static.sp, run on the same commit in the same way from
build/bench/or8_typ, still gives 112.6 ps typ for D0 rising, whose path
reaches sg13g2_nand2_1's A input instead of B.

Limits
------

The kit side carries no wiring between its cells, which favours it
slightly. Each stage takes its worst ``when`` state by itself, and a path
could combine side states that exclude each other. The named arcs above
need no such combination.
