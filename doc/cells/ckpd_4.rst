ckpd_4
======

ckpd_4 is the precharge clock driver of drive 4. It is a static inverter that
takes a group's clock leaf on CK and drives PCK to the dynamic cells of one
stage-1 group of the look-behind comparator of *CMOS Comparators for
High-Speed and Low-Power Applications* (Section IV). Its load in the
comparator is one dor8_k2 PCK pin and its wiring, about 20 fF in all, and its
output slew into that load must be no worse than that of the kit's
sg13g2_inv_4.

Function
--------

.. code-block:: text

   PCK = !CK

While CK is high, PCK is low and the dynamic cells precharge. While CK is low,
PCK is high and they evaluate. PCK rising therefore starts evaluation, and
PCK falling starts precharge after the group's dlatn_1 has closed on the same
rising CK edge.

Pins
----

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
CK     input      clock from the group's leaf buffer
PCK    output     ``!CK``, to the PCK pins of the group's dynamic cells
VDD    supply     Metal1 rail at y = 3.78 um
VSS    ground     Metal1 rails at y = 0 and y = 7.56 um
=====  =========  ==================================================

CK is a horizontal Metal1 bar of 1.30 x 0.23 um in the lower row
(x = 0.15 to 1.45 um, y = 1.57 to 1.80 um). PCK is a bar of 2.10 x 0.29 um in
the upper row (x = 0.15 to 2.25 um, y = 5.715 to 6.005 um). The PCK net's
Metal1 in the lower row belongs to the same LEF pin, because it reaches the
bar through the poly crossing (see Layout).

``strakel pins ckpd_4`` on commit 769d18e runs OpenROAD's own pin access
search at the seven offsets of the 0.48 um site grid against the router's
0.42 um Metal2 tracks, unflipped and flipped in x. It finds at least 3 access
points on CK (at 6 of the 14 placements, the first at offset 0 unflipped) and
11 on PCK (at 4 placements, the first at offset 4 unflipped), so both pins
meet the rule of two. The first drawing's LEF (commit c5fced1) gave 3 on each
pin in the same search, run then as benches/pin_access.tcl.

Devices
-------

Every device has L = 0.13 um. Each of the two rows holds two nMOS and two
pMOS fingers, so the cell has four fingers of each type, as sg13g2_inv_4 has.

====  ============  ===============  =========================================
Name  Type          W (um)           Reason
====  ============  ===============  =========================================
MP    sg13_lv_pmos  4.92 (4 x 1.23)  Sets the rising slew, which is the
                                     tighter of the two. Each finger is as
                                     wide as the pMOS band allows.
MN    sg13_lv_nmos  3.44 (4 x 0.86)  Sets the falling slew with about 5 %
                                     margin. It is kept below the band's
                                     limit to hold down the CK capacitance.
====  ============  ===============  =========================================

Against sg13g2_inv_4 (4 x 0.74 um nMOS and 4 x 1.12 um pMOS) the pMOS is 10 %
wider and the nMOS 16 % wider. The extra width pays for the cell's own wiring
on PCK (Metal1 around the CK pin and the poly crossing into the upper row),
which the kit's netlist does not carry.

The pMOS band runs from y = 2.06 um, where the NWell encloses it by 0.31 um
(NW.c), to y = 3.29 um. The gate ends there must be enclosed by 0.30 um of
pSD (pSD.i), and the template's pSD band ends at 3.60 um. The band stops
0.01 um short of that limit because Magic closes spaces below 0.37 um in its
pSD output. With the band at 3.30 um, the space across the ntap gap between
the two rows' pSD is 0.36 um, and the closed pSD leaves a 0.21 um neck in the
gap that fails pSD.a.

With the nMOS at the kit's 0.74 um per finger, the falling slew in the same
bench is 34.6 ps, above the kit's 34.3 ps. That figure comes from
benches/ckpd_4_check.sp at typ on the extracted netlist of commit 2b30e20 with
its nMOS widths and junction areas scaled to 0.74 um. The drawn 0.86 um gives
32.7 ps.

Layout
------

.. image:: ckpd_4.png
   :alt: ckpd_4 layout, lower row at the bottom

The cell is 2.40 um wide (5 sites) on DoubleSite and uses both rows. In each
row both bands are drawn from x = 0.15 to 1.47 um as source, gate, drain,
gate, source, with the drain shared in the middle and both sources strapped
to their rails. Two contacted fingers need 1.32 um of diffusion. The picture
was drawn by ``strakel picture ckpd_4`` from the GDS built on commit 9d873ec.

The right gate line runs from the lower nMOS to the upper nMOS through a gap
in the ntap strip, so one poly line carries CK to both rows. The two lower
gate lines are joined by a poly strap under the CK pin, which holds the
cell's only gate contact. The two upper gate lines are joined by a poly strap
under the PCK pin.

In the upper row the PCK pin joins the nMOS and pMOS drains. In the lower row
the CK pin separates them, so the nMOS drain runs in Metal1 above its band,
around the right end of the CK pin and back to the pMOS drain. A Metal1 link
at x = 1.76 to 1.92 um carries the net up to a contacted poly pad right of
the pMOS band (x = 1.69 to 1.99 um, y = 3.10 to 3.56 um). PCK crosses the VDD
rail on a 0.13 um poly line at x = 1.84 um through a second gap in the ntap
strip to the same pad mirrored in the upper row, whose link joins the PCK
bar. The cell has no shape on Via1 or above.

The two lines are 0.775 um apart, and the strip between their gaps would be
too short for a contact, so the shared macro draws one gap from x = 0.93 to
1.975 um and drops the contacts at x = 1.20 and 1.68 um. The strip keeps its
contacts at x = 0.24, 0.72 and 2.16 um.

The devices and their wiring fit in 4 sites, as in the first drawing, but a
crossing does not. Beside the diffusion the line's centre lies at x = 1.605 um
or more (Gat.d), and its gap then leaves at most 0.18 um of ntap at the right
edge of a 1.92 um cell. That piece is under the Act.d area of 0.122 um² in
the lone cell, which the drc check judges, and in a pair of mirrored cells.
In the fifth site the line leaves 0.425 um of ntap right of its gap, with a
contact. The link is 0.31 um from the pMOS source column. With the link at
the Metal1 spacing of 0.18 um (the crossing at x = 1.71 um), the same
extraction gave 0.25 fF more between PCK and VDD.

=============================  =============  ================================================
Figure                         Value          Run
=============================  =============  ================================================
ckpd_4.area_um2                18.144 um2     ``signoff run signoff/strakel.toml --only drc,abutment,lvs,pex,lef,original`` on commit 70bd10b
ckpd_4.wiring_fF               3.625 fF       the same run
=============================  =============  ================================================

The area is 1.67 times that of sg13g2_inv_4 (2.88 x 3.78 = 10.886 um2). The
first drawing, 1.92 um wide with a Metal2 jumper on the pMOS drain column
across the VDD rail, had 14.515 um2 and 3.215 fF. The jumper could be shorted
to VDD by the Metal2 of the power grid's via stacks. In the netlist that
``signoff extract`` writes, PCK's wiring capacitance is 2.79 fF against
2.29 fF in the first drawing, most of the difference to VDD (1.45 against
0.99 fF).

The crossing's resistance is in no view. Magic's extraction rules for the kit
give GatPoly no sheet resistance, and the library is extracted with
capacitance only. By the kit's parasitic table (sg13g2_typ.itf, 7.0 ohm per
square of GatPoly and 15 ohm per Cont) the crossing is about 68 ohm: 3.4
squares of line across the strip, about one square of pad on each side and
two contacts. It carries the current of the lower row's two nMOS and two
pMOS fingers. A copy of the extracted netlist of commit 96e4dd5 with 68 ohm
between two nMOS and two pMOS drains and PCK, run through
benches/ckpd_4_check.sp, gave delays and slews 0.10 to 0.18 ps longer than
the netlist without it at both corners. The rising slew at typ was 40.56 ps
against 40.40 ps.

Timing
------

All figures were measured with benches/ckpd_4_check.sp on the netlist written
by ``signoff extract signoff/strakel.toml ckpd_4``, run with ``ngspice -b``
in one thread (``set num_threads=1`` in the run folder's copy of the kit's
.spiceinit) from build/ckpd_4_check/typ and, with the three corner lines of
the deck set to mos_ss, 1.08 V and 125 °C, from build/ckpd_4_check/slow. The
first drawing was run on commit c5fced1 and the present one on commit
96e4dd5. CK is a linear ramp of 96.6 ps from 20 to 80 %
(161 ps from 0 to 100 %) and PCK carries 20 fF. Delays are taken from CK at
50 % to PCK at 50 %, and slews are PCK's 20 to 80 % times.

==========================  ==========  ==========  ==========  ==========
Figure                      First, typ  Now, typ    First,      Now, slow
                                                    slow
==========================  ==========  ==========  ==========  ==========
CK rising to PCK falling    53.3 ps     53.7 ps     70.0 ps     70.5 ps
CK falling to PCK rising    58.2 ps     58.7 ps     76.1 ps     76.7 ps
PCK falling slew            32.7 ps     33.0 ps     38.6 ps     38.9 ps
PCK rising slew             40.1 ps     40.4 ps     47.0 ps     47.5 ps
==========================  ==========  ==========  ==========  ==========

Every figure is 0.2 to 0.6 ps longer than in the first drawing, from the
larger wiring capacitance on PCK.

Comparison with sg13g2_inv_4
----------------------------

The kit figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and
sg13g2_stdcell_slow_1p08V_125C.lib at 0.0966 ns input slew, interpolated
linearly in load between 1 fF and 93.6 fF to 20 fF. The same deck also runs
the kit's own sg13g2_inv_4 netlist beside ckpd_4, with its own supply and
input source, and those results are listed as the kit bench. The ckpd_4
columns are the present drawing's.

=====================  ========  =========  ===========  ========  =========  ===========
Figure                 ckpd_4    kit bench  kit Liberty  ckpd_4    kit bench  kit Liberty
                       typ       typ        typ          slow      slow       slow
=====================  ========  =========  ===========  ========  =========  ===========
PCK falling delay      53.7 ps   55.2 ps    49.6 ps      70.5 ps   72.2 ps    68.4 ps
PCK rising delay       58.7 ps   58.0 ps    50.7 ps      76.7 ps   75.8 ps    70.4 ps
PCK falling slew       33.0 ps   33.3 ps    34.3 ps      38.9 ps   39.5 ps    46.9 ps
PCK rising slew        40.4 ps   40.1 ps    41.1 ps      47.5 ps   46.9 ps    54.5 ps
=====================  ========  =========  ===========  ========  =========  ===========

Both slews at typ are below the kit Liberty's, which meets the cell's
requirement. The rising slew has 0.7 ps of margin (40.4 against 41.1 ps),
where the first drawing had 1.0 ps, and is 0.3 ps longer than the kit
netlist's in the same bench. The crossing's resistance takes 0.16 ps more of
the margin. At the slow corner both slews are lower than the kit Liberty's by
12 % or more.

The kit netlist through the bench shows that the bench's edges, thresholds and
sense are the Liberty's. At typ its slews lie within 3 % of the Liberty
(40.1 against 41.1 ps and 33.3 against 34.3 ps), and its delays are 11 %
(falling) and 14 % (rising) longer. At slow its delays are 6 % and 8 % longer
and its slews 16 % and 14 % shorter. Every difference is under 20 %. The
kit's Liberty was characterised with the kit's own parasitics and input
waveform, so a difference of this size is expected, while a wrong threshold,
edge or sense would move a figure by a factor of about 2 or swap the rising
and falling figures.

Energy and input capacitance
----------------------------

The energy of a transition is VDD times the charge drawn from the supply over
a 2 ns window that starts 0.1 ns before the CK edge. Where PCK rises, the load's C V² (20 fF x VDD²)
is subtracted. Where PCK falls, the figure is negative, because the rising CK
returns charge to VDD through the pMOS gate capacitance. That charge is drawn
again on the other edge, so the sum over one clock cycle is the figure to
compare. The kit Liberty's internal energies are listed beside it. They are
defined by the kit's characterisation and are not the same quantity.

The CK input capacitance is the charge that the CK source delivers over one
full swing, divided by VDD. The same measure gives 12.7 fF for the kit's
sg13g2_inv_4 against 11.2 fF in its Liberty, so ckpd_4's figure is best
compared with the kit bench.

=================================  ========  =========  ===========  ========  =========  ===========
Figure                             ckpd_4    kit bench  kit Liberty  ckpd_4    kit bench  kit Liberty
                                   typ       typ        typ          slow      slow       slow
=================================  ========  =========  ===========  ========  =========  ===========
Energy, PCK falling (fJ)           -2.5      -5.1       4.8          -1.6      -3.6       3.8
Energy, PCK rising (fJ)            16.2      14.2       5.7          12.8      11.0       4.4
Energy per CK cycle (fJ)           13.7      9.1        10.5         11.2      7.4        8.2
CK capacitance, rising (fF)        13.8      12.7       11.4         13.3      11.9       10.8
CK capacitance, falling (fF)       13.8      12.7       11.0         13.3      11.9       10.3
Leakage, CK low (pW)               174       161        174          644       531        541
Leakage, CK high (pW)              233       216        330          2064      1883       1911
=================================  ========  =========  ===========  ========  =========  ===========

In the same bench at typ, ckpd_4 takes 51 % more energy per cycle than
sg13g2_inv_4, and its CK pin loads the clock leaf with 1.2 fF more. Both come
from its wider devices and the PCK wiring. The first drawing took 13.0 fJ
per cycle at typ and 10.6 fJ at slow (43 % more than the kit's at typ). The
increase is on the edge where PCK falls, which draws the charge of PCK's
wiring capacitance to VDD from the supply. Leakage is VDD times the supply current
with CK held, 0.9 ns into the run for CK low and 1.9 ns after CK starts to
rise for CK high.

Liberty views
-------------

lib/typ/ckpd_4.lib and lib/slow/ckpd_4.lib were written by ``strakel char
ckpd_4 --corner typ,slow`` on commit 96e4dd5 from the netlist that ``signoff
extract`` wrote on the same commit. The first drawing's were written on
commit 673c4a0 and were the committed views until commit c5fced1. The figures
below are their table entries at 96.6 ps input slew and 6 fF load. Energy is the internal energy of the output's edge, without the
load's C V². The constraint figures are the entries at 18.6 ps on both pins,
which the specify block of verilog/ckpd_4.v carries. signoff's liberty and arcs
checks simulate these tables again.

=========  ======  ======  ==========  ==========  ==========  ==========  ===========  ===========
Arc        Output  Corner  Delay (ps)  Delay (ps)  Slew (ps)   Slew (ps)   Energy (fJ)  Energy (fJ)
                           first       now         first       now         first        now
=========  ======  ======  ==========  ==========  ==========  ==========  ===========  ===========
CK to PCK  rise    typ     41.2        41.9        30.0        30.3        16.05        16.23
CK to PCK  fall    typ     38.6        39.2        25.3        25.4        -3.28        -2.60
CK to PCK  rise    slow    56.3        57.1        34.7        35.3        12.59        12.63
CK to PCK  fall    slow    52.4        53.1        29.7        30.2        -2.46        -1.90
=========  ======  ======  ==========  ==========  ==========  ==========  ===========  ===========

================================  ==============  ==============  ==============  ==============
Figure                            typ, first      typ, now        slow, first     slow, now
================================  ==============  ==============  ==============  ==============
Leakage, mean of the states (nW)  0.263           0.263           1.364           1.364
Leakage, least and most (nW)      0.174 to 0.351  0.174 to 0.351  0.644 to 2.084  0.644 to 2.084
Input capacitance, CK (fF)        13.84           13.80           13.30           13.27
================================  ==============  ==============  ==============  ==============

signoff's liberty, arcs and logic checks pass every ckpd_4 item on commit
70bd10b.

The comparison with sg13g2_inv_4, read by ``strakel compare`` on commit
70bd10b from the present Liberty and the kit's at the same slew and load
(doc/comparison.rst defines the figures), is:

=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
Cell     Corner  Side            Area (um2)  Rise (ps)  Rise arc                            Fall (ps)  Fall arc                                    Energy (fJ)  Leakage (nW)
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
ckpd_4   typ     strakel         18.144      41.9       CK fall to PCK                      39.2       CK rise to PCK                              22.3         0.263
ckpd_4   typ     kit inv_4       10.886      36.2       CK fall to PCK                      36.6       CK rise to PCK                              18.8         0.252
ckpd_4   slow    strakel         18.144      57.1       CK fall to PCK                      53.1       CK rise to PCK                              17.7         1.364
ckpd_4   slow    kit inv_4       10.886      51.2       CK fall to PCK                      50.6       CK rise to PCK                              14.8         1.226
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
