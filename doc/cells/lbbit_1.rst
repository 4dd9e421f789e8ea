lbbit_1
=======

lbbit_1 is one bit slice of the look-behind comparator of *CMOS Comparators
for High-Speed and Low-Power Applications* (Section IV), with the equal-so-far
chain carried on two rails in the alternating NAND and NOR form of the
paper's EQ tree (Section IV, Fig. 6). It is static CMOS and settles while the
dynamic cells precharge. G is asserted when this is the first bit, counted
from the most significant end, at which A is 0 and B is 1. Each EQ output is
one inverting stage from its own EQ input rail, so a slice adds one gate delay
to the chain.

Function
--------

.. code-block:: text

   nab  = !(A & B)
   eql  = A ~^ B             Equal_i, an OAI21 of A, B and nab
   eqln = !eql
   ltn  = !(B & nab)         !LT_i
   G    = !A & B & !EQIN     NOR of EQIN and ltn
   EQO  = !EQIN & (A ~^ B)   NOR of EQIN and eqln
   EQON = !(EQI & (A ~^ B))  NAND of EQI and eql

EQI and EQIN are the two rails of one signal, and only the states with
EQI = !EQIN are legal (``legal = "EQI ^ EQIN"`` in signoff/strakel.toml and
cells/lbbit_1/char.toml). Each output is written on the rail that drives it,
so the Liberty holds arcs from EQIN to G and EQO and from EQI to EQON. In a
chain, slice i's EQO drives slice i-1's EQI and its EQON drives EQIN. The top
slice of a group has EQI tied high and EQIN tied low. The inner nets ``ltn``,
``eql`` and ``eqln`` carry these names in the schematic and in the extracted
netlist, and Table I reads LT_i as !ltn.

Pins
----

======  =========  ======  ===================================================
Pin     Direction  Row     Description
======  =========  ======  ===================================================
A       input      lower   operand bit A
B       input      lower   operand bit B
EQI     input      upper   equal so far from the more significant slice, true rail
EQIN    input      upper   equal so far, complement rail
G       output     upper   ``!A & B & !EQIN``, to a D input of the group's dynamic OR
EQO     output     upper   ``!EQIN & (A ~^ B)``, to the next slice's EQI
EQON    output     upper   ``!(EQI & (A ~^ B))``, to the next slice's EQIN
VDD     supply             Metal1 rail at y = 3.78 um
VSS     ground             Metal1 rails at y = 0 and y = 7.56 um
======  =========  ======  ===================================================

Devices
-------

The cell has 28 devices, all with L = 0.13 um. The NAND for nab, the OAI21
for eql and the eqln inverter sit in the lower row. The NAND for ltn, the two
NOR gates and the EQON NAND sit in the upper row.

==========  ============  ======  ==========================================================
Device      Type          W (um)  Role
==========  ============  ======  ==========================================================
N_NAB_A     sg13_lv_nmos  0.70    nab pull-down, next to the output
N_NAB_B     sg13_lv_nmos  0.70    nab pull-down
P_NAB_A     sg13_lv_pmos  1.10    nab pull-up
P_NAB_B     sg13_lv_pmos  1.10    nab pull-up
N_EQL_NAB   sg13_lv_nmos  0.70    eql pull-down, next to the output
N_EQL_A     sg13_lv_nmos  0.70    eql pull-down, parallel with N_EQL_B
N_EQL_B     sg13_lv_nmos  0.70    eql pull-down, parallel with N_EQL_A
P_EQL_NAB   sg13_lv_pmos  1.00    eql pull-up from nab, on the top slice's slowest path
P_EQL_A     sg13_lv_pmos  1.00    eql pull-up, in series with P_EQL_B
P_EQL_B     sg13_lv_pmos  1.00    eql pull-up, next to the output
N_EQLN      sg13_lv_nmos  0.32    eqln inverter, kept small off the chain's timed paths
P_EQLN      sg13_lv_pmos  0.40    eqln inverter
N_LTN_B     sg13_lv_nmos  0.32    ltn pull-down, next to the output
N_LTN_NAB   sg13_lv_nmos  0.32    ltn pull-down
P_LTN_B     sg13_lv_pmos  0.40    ltn pull-up
P_LTN_NAB   sg13_lv_pmos  0.40    ltn pull-up
N_G_EQIN    sg13_lv_nmos  0.40    G pull-down
N_G_LTN     sg13_lv_nmos  0.40    G pull-down
P_G_LTN     sg13_lv_pmos  1.00    G pull-up, at VDD
P_G_EQIN    sg13_lv_pmos  1.00    G pull-up, next to the output because EQIN comes last
N_EQO_EQIN  sg13_lv_nmos  0.48    EQO pull-down
N_EQO_EQLN  sg13_lv_nmos  0.48    EQO pull-down
P_EQO_EQLN  sg13_lv_pmos  1.10    EQO pull-up, at VDD
P_EQO_EQIN  sg13_lv_pmos  1.10    EQO pull-up, next to the output because EQIN comes last
N_EQON_EQI  sg13_lv_nmos  0.85    EQON pull-down, next to the output because EQI comes last
N_EQON_EQL  sg13_lv_nmos  0.85    EQON pull-down
P_EQON_EQI  sg13_lv_pmos  0.80    EQON pull-up
P_EQON_EQL  sg13_lv_pmos  0.80    EQON pull-up
==========  ============  ======  ==========================================================

The widths were chosen with a schematic-level chain of four slices in
ngspice, with each slice driven like its neighbour and loaded with the next
slice, a dor8_k2 D pin and a flip-flop D pin. A slice becomes equal through
its slow edges only: the NAND gates fall through their series nMOS and the
NOR gates rise through their series pMOS, so the series devices of the chain
gates are the wide ones. The NOR gates' nMOS and the EQON NAND's pMOS carry
only the fast edges and are kept narrow, because each of them loads the rail
that drives it. In the top slice only eql reaches the bottom slice's G and
EQO, through EQON, so the eqln inverter and the ltn NAND stay at the
smallest sizes that hold a contact. Widening them to 0.6 um and 1.0 um added
about 20 ps to the chain in the same sweep.

The paths of one stage-1 group, in stages:

=====================================  ======  ===========================================
Path                                   Stages  Gates
=====================================  ======  ===========================================
top slice A or B to bottom slice G     6       nab, eql, EQON, EQO, EQON, G
top slice A or B to bottom slice EQO   6       nab, eql, EQON, EQO, EQON, EQO
one chain step                         1       EQO (NOR) or EQON (NAND)
=====================================  ======  ===========================================

The first drawing took 11 stages on both paths, three to eql and two more in
every slice.

Layout
------

.. image:: lbbit_1.png

The cell is 6.24 um wide (13 sites) on DoubleSite and uses both rows. Four
gate lines cross the VDD rail in GatPoly: NAB and B, which the OAI21 below and
the ltn NAND above share, eql, which is the eqln inverter's gate below and
the EQON NAND's above, and eqln, which rises from a pad in the lower row to
the EQO NOR. The ntap strip drops one contact for each of them (x = 0.72,
1.20, 4.08 and 5.04 um). NAB and B are 0.51 um apart and share one gap from
0.445 to 1.225 um, because a single gap for each would leave a piece of strip
too short for a contact. The shared macro merges such gaps and still stops the
build unless a gap drops exactly one contact for each of its lines.

Each row has two pad lanes between its nMOS and pMOS bands (y = 1.40 and
1.88 um from the row's VSS rail), and the EQON NAND has its own pair
(1.55 and 2.03 um) because its nMOS is 0.85 um wide. Where a gate line lies
between the two drain contacts of an output, its pad is moved 0.085 to
0.135 um aside on a short poly strap, so the output's riser keeps the Metal1
spacing. The lower row's OAI pMOS and NAND pMOS share one diffusion and one
VDD contact, and the diffusion steps from 1.00 to 1.10 um right of that
contact. The eqln inverter's pMOS stops 0.10 um short of the others, so that
Magic's pSD does not close across the eql line's ntap gap (pSD.a).

Two nets use Metal2, both in the lower row and no nearer a rail's centre
line than 0.65 um, so no shape on Via1 or Metal2 lies within the 0.43 um rail
bands. The LEF lists them as obstructions.

=====  =====================================================  ======================================
Net    Metal2 (x, y in um)                                    Why
=====  =====================================================  ======================================
B      0.70 to 0.90 and 3.58 to 3.78, 1.25 to 1.98;           joins the two B pads above the A pin,
       0.70 to 3.78, 1.78 to 1.98                             clear of its access points
eql    0.225 to 0.425, 0.65 to 2.74; 0.225 to 5.55, 2.54 to   joins the OAI21's two drains to the
       2.74; 5.35 to 5.55, 1.25 to 2.74                       eqln inverter's gate
=====  =====================================================  ======================================

==================  ==========  ==============================================================================
Figure              Value       Run
==================  ==========  ==============================================================================
lbbit_1.area_um2    47.174 um2  ``signoff run signoff/strakel.toml --only drc,abutment,lvs,pex,lef,original``
                                on commit 4c93f79 (drc, abutment, lvs with 28 devices, pex, lef and original
                                pass for lbbit_1)
lbbit_1.wiring_fF   8.87 fF     the same run
==================  ==========  ==============================================================================

The first drawing had the same area and 9.53 fF of wiring.

Pin access
----------

The signal pins are Metal1 bars in the pad lanes: A and B in the lower row's
low lane, EQIN and EQI in the upper row's low lanes, and G, EQO and EQON,
each of which joins its gate's two drains, in the upper row's high lanes.
The plan's rule is that OpenROAD's own pin access search finds at least two
access points on every signal pin at each of the seven offsets of the
0.48 um site grid against the router's 0.42 um Metal2 tracks, unflipped and
flipped in x. ``strakel pins`` places the cell at the 14 placements on
double-height rows made by ``initialize_floorplan -additional_sites``,
applies the platform's make_tracks.tcl and runs the detailed router's
``pin_access`` (strakel/pin_access.tcl). The table was first taken with that
script run directly in openroad on commit 4c93f79, and ``strakel pins
lbbit_1`` on commit 3c5643d gives the same least counts at the same
placements.

The table gives, for each pin, the least number of access points over the 14
placements and where it occurs (site offset and flip), and the least number
of them that lie more than 80 nm apart in x or y, because OpenROAD keeps
points a few nm apart and a pin cut to one Via1 landing still shows 4 to 6
points by the plain count. The search stops looking once it holds three
separate points, so 3 means the search was satisfied.

======  ===============  ====================================  ==========  ====================================
Pin     Access points    Where the least occurs                Apart       Where the least occurs
======  ===============  ====================================  ==========  ====================================
A       3                every placement                       2           0, 1, 3, 5 R0; 0, 3, 5 MY
B       3                1, 4, 5 R0; 0, 3, 4 MY                2           1, 4, 5 R0; 0, 3, 4 MY
G       3                0, 2, 5 R0; 1, 3, 6 MY                3           the same
EQIN    4                4 R0; 4 MY                            3           4 R0; 4 MY
EQO     3                12 of the 14                          3           the same
EQI     3                0 R0; 1 MY                            3           the same
EQON    3                10 of the 14                          3           the same
======  ===============  ====================================  ==========  ====================================

Every pin meets the rule by both counts. The first version of this drawing
ran B's Metal2 jumper along the low lane over the A bar, and the same run
found no access point on A at any placement and none on B at offset 4, so
the jumper now runs at the height of the high lane with its vias at the two
ends of B. The kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor4_1, run the
same way on single-height rows, have at least 3 access points, and at least
3 apart, on every pin. Every access point that OpenROAD found is a Via1 on
Metal1.

Chain bench
-----------

benches/lbbit_chain.sp runs four extracted lbbit_1 in a chain with their
cmp16 loads. The Q of a kit sg13g2_dfrbp_1 drives every A and B, one
extracted dor8_k2 takes G1 to G4 on D0 to D3 with PCK low, and a kit
flip-flop's D takes the bottom slice's EQO. The top slice has EQI tied high
and EQIN tied low. One transient steps the top slice through all eight
single-bit changes with the middle slices at 00 and at 11 and the bottom
slice at 01 (for G) or equal (for EQO), 48 changes a corner. Delays run from
the top A or B at 50 % to the output at 50 % of the corner's supply, and the
flip-flops' edges are their own. signoff supplies its extraction of the kit
flip-flop and of dor8_k2. No wire capacitance between the cells is added.

The first drawing was run first, on commit a7133c8, with the same deck in a
scratch copy whose four slice lines leave out EQIN and EQON (the single-rail
cell has no such pins), by ``signoff sim`` with ``--at rails=1``. The
dual-rail cell was run by ``signoff sim signoff/strakel.toml lbbit_chain
--corner typ`` and ``--corner slow`` on commit 0108f6f.

======================================  ======  ===========  ===========  ===========  ===========
Path                                    Target  First, typ   First, slow  Dual, typ    Dual, slow
======================================  ======  ===========  ===========  ===========  ===========
top slice A or B to bottom slice G      330     467.3        758.4        276.5        446.1
top slice A or B to bottom slice EQO    330     463.2        751.6        271.9        438.5
one chain step                          60      86.4         139.7        45.8         72.7
======================================  ======  ===========  ===========  ===========  ===========

All figures are in ps, and the targets are the plan's, at typ. signoff judges
them in every run through the spec rows chain_a_to_g, chain_a_to_eqo and
chain_step. The slowest change of the dual-rail cell is the top B rising with
A high (11), which makes the top slice equal through nab falling, at both
corners. Its slowest step is EQIN falling to EQO rising in the second slice.
The first drawing's slowest change was B falling with A low, and its slowest
step EQI rising to EQO rising.

The bench was compared once with the cell's own typ Liberty, read stage by
stage along the path with each stage's slew passed on to the next and each
load the next pin's capacitance (EQI 3.05 fF, EQIN 4.11 fF, a dor8_k2 D pin taken as 2.4 fF).
From B rising at 96.6 ps with A high, EQON of the top slice falls in
161.9 ps, EQO of the second slice rises in 48.0 ps, EQON of the third falls
in 43.7 ps and G of the bottom slice rises in 45.8 ps, 299.4 ps in all
against the bench's 276.5 ps, whose B edge from the flip-flop is sharper than
96.6 ps. The step EQIN falling to EQO rising reads 47.2 to 54.0 ps at input
slews of 30 to 50 ps, against the bench's 45.8 ps.

Liberty views
-------------

lib/typ/lbbit_1.lib and lib/slow/lbbit_1.lib were written by
``strakel char lbbit_1`` on commit 4c93f79 from the netlist that
``signoff extract`` wrote on the same commit (373 transients at typ and 335
at slow). The figures below are their entries at 96.6 ps input slew and 6 fF
load. Energy is the internal energy of the output's edge, without the load's
C V². EQI and EQIN switch together in every run, so the rows from EQI and EQIN
are each the pair's toggle. signoff's liberty and arcs checks simulate these
tables again.

=================================  ======  ======  ======  ======  ======  ======  ======
Arc                                Output  Delay   Slew    Energy  Delay   Slew    Energy
                                           typ     typ     typ     slow    slow    slow
                                           (ps)    (ps)    (fJ)    (ps)    (ps)    (fJ)
=================================  ======  ======  ======  ======  ======  ======  ======
EQIN to G                          rise    92.6    76.2    3.06    127.5   112.2   2.56
EQIN to G                          fall    82.0    50.7    0.82    110.0   76.3    0.74
EQIN to EQO                        rise    88.8    71.8    2.39    121.6   104.1   1.99
EQIN to EQO                        fall    76.2    45.5    1.28    100.4   65.3    1.12
EQI to EQON                        rise    78.0    52.9    1.28    101.0   71.8    1.12
EQI to EQON                        fall    71.1    47.8    2.39    94.8    66.5    1.99
A to G                             rise    191.1   75.3    9.34    290.5   117.4   7.55
A to G                             fall    189.7   56.5    6.92    288.0   93.8    5.61
B to G                             rise    154.8   75.0    5.14    231.8   116.8   4.21
B to G                             fall    134.0   55.1    8.01    194.8   91.4    6.53
A to EQO, B high                   rise    227.0   67.6    6.92    345.6   105.4   5.61
A to EQO, B high                   fall    221.8   49.0    9.34    339.4   80.5    7.55
A to EQO, B low                    rise    224.1   67.1    9.69    344.4   104.5   7.71
A to EQO, B low                    fall    199.2   48.7    5.54    306.5   80.1    4.58
B to EQO, A high                   rise    227.9   66.8    8.72    351.2   104.1   7.04
B to EQO, A high                   fall    229.0   48.8    12.49   349.3   80.1    10.22
B to EQO, A low                    rise    226.8   67.2    8.01    345.1   104.6   6.53
B to EQO, A low                    fall    195.9   48.9    5.14    301.9   80.4    4.21
A to EQON, B low                   rise    149.0   56.3    5.54    222.3   87.5    4.58
A to EQON, B low                   fall    162.7   47.1    9.69    245.2   76.1    7.71
A to EQON, B high                  rise    171.0   55.8    9.34    253.9   86.7    7.55
A to EQON, B high                  fall    166.8   40.9    6.92    249.3   67.0    5.61
B to EQON, A low                   rise    145.1   55.8    5.14    216.4   86.7    4.21
B to EQON, A low                   fall    164.5   47.0    8.01    244.4   76.2    6.53
B to EQON, A high                  rise    178.9   56.3    12.49   265.1   87.4    10.22
B to EQON, A high                  fall    169.3   40.9    8.72    257.5   66.9    7.04
=================================  ======  ======  ======  ======  ======  ======  ======

The A and B arcs to EQO and EQON hold for EQI high and EQIN low, the only
state in which they switch an output.

================================  ==============  ==============
Figure                            typ             slow
================================  ==============  ==============
Leakage, mean of the states (nW)  0.403           2.044
Input capacitance, A (fF)         5.27            5.06
Input capacitance, B (fF)         7.67            7.41
Input capacitance, EQI (fF)       3.05            2.94
Input capacitance, EQIN (fF)      4.11            3.98
================================  ==============  ==============

The comparison with the kit equivalent o21ai_a21oi (the same function in
sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1, sg13g2_nor2_1 and
sg13g2_nand2_1 gates; doc/comparison.rst gives the connections and the rule
that picks it), printed by ``strakel compare`` on commit 0108f6f from the
same Liberty and the kit's at the same slew and load, is:

=======  ======  ===============  ==========  =========  ===============================  =========  ===============================  ===========  ============
Cell     Corner  Side             Area (um2)  Rise (ps)  Rise arc                         Fall (ps)  Fall arc                         Energy (fJ)  Leakage (nW)
=======  ======  ===============  ==========  =========  ===============================  =========  ===============================  ===========  ============
lbbit_1  typ     strakel          47.174      227.9      B rise to EQO when A&EQI&!EQIN   229.0      B fall to EQO when A&EQI&!EQIN   29.8         0.403
lbbit_1  typ     kit o21ai_a21oi  61.690      182.1      A fall to EQO when !B&EQI&!EQIN  184.2      B rise to EQON when A&EQI&!EQIN  35.4         0.734
lbbit_1  slow    strakel          47.174      351.2      B rise to EQO when A&EQI&!EQIN   349.3      B fall to EQO when A&EQI&!EQIN   24.3         2.044
lbbit_1  slow    kit o21ai_a21oi  61.690      274.1      A fall to EQO when !B&EQI&!EQIN  279.6      B rise to EQON when A&EQI&!EQIN  28.2         3.108
=======  ======  ===============  ==========  =========  ===============================  =========  ===============================  ===========  ============

lbbit_1 is 24 % smaller, takes 16 % less energy and leaks 45 % less than the
kit equivalent at typ. Its chain steps are faster than the kit's NOR2 and
NAND2 at this point (below). Its slowest arc, A or B to EQO through four
stages, is 45 ps slower at typ and 72 ps at slow, because the eqln inverter
is sized for the chain, where it reaches no timed output of the top slice.
This miss is the pending row plan:lbbit_1:kit. In the chain of four slices
the drawn cell is 40.1 ps faster than kit gates of drive 2 at typ
(doc/comparison.rst, Kit-gate chain).

Second method
-------------

The chain steps were compared once with kit gates of nearly the same size,
read from the kit's typ Liberty at the same 96.6 ps and 6 fF. EQIN to EQO
rising runs through the EQO NOR's two series pMOS of 1.10 um with EQIN next to
the output, and sg13g2_nor2_1 has two series pMOS of 1.12 um with B next to
its output: its B to Y rise is 90.7 ps against the cell's 88.8 ps. EQI to
EQON falling runs through two series nMOS of 0.85 um with EQI next to the
output, and sg13g2_nand2_1 has 0.74 um with A next to its output: its A to Y
fall is 78.1 ps, which scaled by 0.74 / 0.85 for the stronger pull-down gives
68 ps against the cell's 71.1 ps. Both agree within 5 %, closely enough to
catch a factor of two or a swapped edge. The kit gates' own output and input
capacitances differ from the cell's, which this reading does not correct.
