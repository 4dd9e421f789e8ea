dlatn_1
=======

dlatn_1 is the capture latch at the output of each dynamic gate in the
comparator. It is transparent while GN is low and holds while GN is high. In
cmp16 its D input is the Z output of a dor8_k2 (or dor4_k2), and GN is the
clock leaf that also drives the CK input of the group's ckpd_4. The latch is
therefore open while the dynamic gate evaluates, closes on the rising edge of
CK, and must ignore Z falling at the start of the next precharge.

Function
--------

.. code-block:: text

   enable   = !GN
   state    = !D            while GN is low
   feedback = !state
   state    = !feedback     while GN is high
   Q        = !state

The storage is static. A clocked inverter (the input stage) drives ``state``
from D while GN is low, and a second clocked inverter (the hold stage) drives
``state`` from ``feedback`` while GN is high. Q is driven by its own output
inverter and is never part of the loop. The D to Q path has two stages.

In both clocked inverters the clocked transistors sit next to ``state`` and
the data transistors next to the rails. While the latch holds, a change of D
only moves the inner nodes ``input_p`` and ``input_n``, which are cut off from
``state`` by the clocked transistors, so no charge is shared with the storage
node. The pMOS clocked device of the input stage (P_IN) and the nMOS clocked
device of the hold stage (N_HOLD) take GN directly rather than through the
clock inverter. When GN rises, the input stage's pull-up is therefore cut
without the clock inverter's delay, and a falling D right after GN rises (the
case in cmp16) cannot pull ``state`` up.

Pins
----

=====  =========  ================================================================
Pin    Direction  Description
=====  =========  ================================================================
D      input      data, the Z output of a dynamic gate
GN     input      gate, active low, transparent while low and holding while high
Q      output     follows D while GN is low, keeps the D captured when GN rises
VDD    inout      supply, Metal1 rail at y = 3.78 um
VSS    inout      ground, Metal1 rails at y = 0 and y = 7.56 um
=====  =========  ================================================================

Each signal pin has a horizontal Metal1 bar 0.21 um high. D is 1.495 um long
at y = 1.45 um, Q is 1.205 um long at y = 2.205 um and GN is 1.285 um long at
y = 6.44 um. The cell has no Metal2. ``strakel pins dlatn_1`` on commit
3c5643d finds at least 3 access points on each of D, Q and GN at every
placement against the router's 0.42 um Metal2 tracks, unflipped and flipped
in x, which meets the plan's pin rule.

Devices
-------

Every device has L = 0.13 um. Names are those of the schematic.

=======  ============  ======  ==============================================================
Device   Type          W (um)  Reason
=======  ============  ======  ==============================================================
P_D      sg13_lv_pmos  1.24    input stage, D side at VDD, the tallest pMOS that the row holds
P_IN     sg13_lv_pmos  1.24    input stage, gated by GN, next to ``state``, as wide as P_D
N_IN     sg13_lv_nmos  0.75    input stage, gated by enable, next to ``state``
N_D      sg13_lv_nmos  0.75    input stage, D side at VSS, the tallest nMOS that the row holds
P_Q      sg13_lv_pmos  1.24    output inverter, drives the Q load
N_Q      sg13_lv_nmos  0.75    output inverter, drives the Q load
P_EN     sg13_lv_pmos  0.60    clock inverter, raises enable for N_IN
N_EN     sg13_lv_nmos  0.42    clock inverter, drops enable to close N_IN
P_FB     sg13_lv_pmos  0.42    hold stage, feedback side at VDD
P_HOLD   sg13_lv_pmos  0.42    hold stage, gated by enable, next to ``state``
N_HOLD   sg13_lv_nmos  0.30    hold stage, gated by GN, next to ``state``
N_FB     sg13_lv_nmos  0.30    hold stage, feedback side at VSS
P_FI     sg13_lv_pmos  0.42    feedback inverter, only drives the hold stage gates
N_FI     sg13_lv_nmos  0.30    feedback inverter, only drives the hold stage gates
=======  ============  ======  ==============================================================

The input stage and the output inverter set the D to Q delay, and they are as
wide as the lower row allows. The nMOS band ends 0.31 um below the NWell
(NW.d) and the pMOS band starts 0.31 um above it (NW.c) and ends where the
pMOS gate still has 0.30 um of pSD around it (pSD.i). Between the bands
sit two Metal1 lanes (D with ``state`` from the nMOS drain, and ``state``
from the pMOS drain) and their poly contacts, which leaves 0.75 um for the
nMOS and 1.24 um for the pMOS. A schematic sweep at typ with
1.8 fF of wiring on ``state`` gave 134 and 151 ps from D to Q with
0.60/1.00 um devices and 123 and 139 ps at these widths.

The hold stage and the feedback inverter only hold ``state`` against leakage
and coupling, so they are kept small. Their drains and gates load ``state``,
and the sweep showed 6 to 7 ps more D to Q delay with a 0.42/0.60 um feedback
inverter.

Layout
------

The cell is 3.36 um wide (7 sites) and 7.56 um high on DoubleSite, so its
area is 25.40 um². The lower row holds the input stage and the output
inverter, the upper row the clock inverter, the hold stage and the feedback
inverter. Three poly lines join the rows, each through its own gap in the ntap
strip under VDD (0.27 um of Activ and one contact removed, at x = 0.72, 1.68
and 2.64 um, while the other four contacts stay on the 0.48 um pitch).

=========  ============  ===================================================================
Line       x (um)        Gates
=========  ============  ===================================================================
GN         0.86          P_IN in the lower row, P_EN and N_EN in the upper row
enable     1.68          P_HOLD in the upper row, then N_IN in the lower row
``state``  2.70          P_Q and N_Q in the lower row, P_FI and N_FI in the upper row
=========  ============  ===================================================================

The enable line passes the lower pMOS band between the input stage and the
output pMOS. The input stage's ``state`` drains join the ``state`` line
through two poly contacts in the lower row, and the hold stage's drains
through two in the upper row, so no drain pair forms a Metal1 wall across the
space between the bands. D reaches the two data gates through a poly jog
under the end of the GN line. The Q bar runs over the lower part of the output
pMOS rather than between the two ``state`` lanes, which cut the extracted Q to
``state`` coupling from 0.47 to 0.30 fF.

The pMOS of the upper row end 0.58 um from the VDD rail, 0.10 um further than
in the lower row. Magic draws pSD 0.30 um around each pMOS gate and closes
gaps under 0.37 um. At the lower row's distance the two pSD regions would
close across the 0.36 um between them and leave slivers in the ntap gaps
narrower than pSD.a allows, as the first drawing (both rows 0.405 um from the
rail) did.

=============================  =============  ======================================================
Figure                         Value          Run
=============================  =============  ======================================================
dlatn_1.area_um2               25.402 um²     ``signoff run signoff/strakel.toml`` on commit c083256
dlatn_1.wiring_fF              5.287 fF       the same run
=============================  =============  ======================================================

In that run (``--only drc,abutment,lvs,pex,lef,original``) every dlatn_1
item passed: drc, lvs with its port order (14 devices and 5 ports), pex, lef
(cover, pins and size), original, and the abutment rows with 57 side-by-side
junctions.

Characteristics
---------------

Every figure below was made on the netlist written by ``signoff extract
signoff/strakel.toml dlatn_1`` on commit c083256, with ``ngspice -b`` on
benches/dlatn_1_check.sp and benches/dlatn_1_constraints.sp, run from
build/bench/typ and, with the three corner lines of each deck set to mos_ss,
1.08 V and 125 °C, from build/bench/slow. Every input is a linear ramp of
96.6 ps from 20 to 80 %, Q carries 6 fF, delays are taken at 50 % and slews
from 20 to 80 %.

========================================================  =======  =======
Figure                                                    typ      slow
========================================================  =======  =======
D rising to Q rising, GN low (ps)                         130.5    194.6
D falling to Q falling, GN low (ps)                       141.6    210.5
Q rise slew after D (ps)                                  39.8     62.6
Q fall slew after D (ps)                                  41.2     65.9
GN falling to Q rising (ps)                               158.8    235.3
GN falling to Q falling (ps)                              128.0    186.3
Q rise slew after GN (ps)                                 39.8     62.6
Q fall slew after GN (ps)                                 41.1     65.8
D capacitance, rising (fF)                                3.49     3.36
D capacitance, falling (fF)                               3.44     3.31
GN capacitance, rising (fF)                               3.88     3.76
GN capacitance, falling (fF)                              3.03     2.96
Energy per D rise, GN low (fJ)                            9.9      8.1
Energy per D fall, GN low (fJ)                            14.5     11.7
Leakage power, GN low and D low (nW)                      0.20     0.89
Setup of D rising before GN rising (ps)                   70.5     102.5
Setup of D falling before GN rising (ps)                  139.5    188.5
Hold of D rising after GN rising (ps)                     -54.5    -79.4
Hold of D falling after GN rising (ps)                    -124.2   -163.5
Shortest GN low pulse that passes a rising D (ps)         114.0    154.7
Shortest GN low pulse that passes a falling D (ps)        121.9    165.0
Largest move of a stored 1 on Q while D toggles (mV)      0.23     0.31
Largest move of a stored 0 on Q while D toggles (mV)      0.19     0.26
========================================================  =======  =======

A pin capacitance is the charge that the pin's source delivers over one edge,
from 0.1 ns before the edge for 1.6 ns, divided by the supply voltage. D is
measured with GN low, so it includes the Miller charge of the input stage
switching. GN is measured with D steady. The energy of a D edge is the supply
voltage times the supply charge over 2 ns from 0.1 ns before the edge, less
the leakage current over the same 2 ns, and for D rising (Q rising) less the
C V² that the supply puts into the 6 fF load. The leakage figure is for one
state only.

Setup, hold and the GN pulse come from a bisection with 12 halvings of a
bracket of 0.9 ns (setup), 1.2 ns (hold) and 0.98 ns (pulse), which resolves
each figure to 0.3 ps. The deck checks both ends of each bracket first. A run
passes when Q stays within 10 % of the rail that it must hold over a 1 ns
window. For setup, D changes, GN rises, D returns 0.6 ns after GN rises and the
window starts 1.2 ns after GN rises. For hold, D changes at the given time
after GN rises and the window covers 0.5 ns before to 3 ns after GN rises, so
a glitch on Q fails the run. For the pulse, the new D is set while GN is high,
GN goes low for the given width between its 50 % points (the two ramps meet
above 0 V for widths under one ramp), and the window starts 1 ns after GN
rises again. A negative hold means that D may already change that long before
GN rises.

The stored value was checked with D toggling five times at 1 ns intervals
after GN rose, over a stored 1 and a stored 0. At typ ``state`` moved by at
most 7 and 12 mV.

In cmp16, Z falls only after the ckpd_4 delay and the dor8_k2 precharge delay
(about 150 to 200 ps typ) after the clock leaf rises, so the hold of D falling
is met by about 270 ps at typ. The setup of D rising (70.5 ps typ) is the
part of the latch that the evaluate phase must leave after Z rises.

Comparison with the kit
-----------------------

The kit's latch of the same function is sg13g2_dllrq_1, which also has a
reset (20 devices against 14). Its figures are read from the kit's typ and
slow Liberty at 96.6 ps input slew and linearly interpolated to 6 fF. The
constraint tables are read at 96.6 ps on both pins, interpolated between
their 18.6 and 516 ps points. The kit's energy is the D pin's internal power
for the transparent state plus that of the D to Q arc.

===================================================  ===============  ===============
Figure, typ and then slow                            dlatn_1          sg13g2_dllrq_1
===================================================  ===============  ===============
Area (um²)                                           25.40            29.03
D to Q, rising and falling (ps)                      130.5, 141.6     235.3, 209.9
                                                     194.6, 210.5     354.1, 315.3
GN falling to Q, rising and falling (ps)             158.8, 128.0     260.9, 207.3
                                                     235.3, 186.3     390.3, 306.8
Q slew after D, rising and falling (ps)              39.8, 41.2       41.3, 31.1
                                                     62.6, 65.9       63.8, 50.5
D capacitance, rising and falling (fF)               3.49, 3.44       2.26, 1.82
                                                     3.36, 3.31       2.11, 1.68
GN capacitance, rising and falling (fF)              3.88, 3.03       2.57, 1.97
                                                     3.76, 2.96       2.40, 1.83
Energy per D rise and per D fall (fJ)                9.9, 14.5        18.0, 17.7
                                                     8.1, 11.7        14.1, 14.1
Setup, D rising and D falling (ps)                   70.5, 139.5      80.8, 107.8
                                                     102.5, 188.5     120.6, 165.5
Hold, D rising and D falling (ps)                    -54.5, -124.2    -66.8, -96.5
                                                     -79.4, -163.5    -105.8, -148.9
Shortest GN low pulse (ps)                           121.9            225.1
                                                     165.0            273.8
===================================================  ===============  ===============

dlatn_1 is 12 % smaller and 44 % (rising) and 33 % (falling) faster from D to
Q at typ. It draws less energy per D edge. Its D and GN pins are heavier, and
its setup for a falling D is 32 ps longer at typ, which is the price of the
GN-driven pull-up in the input stage that gives the short hold.

The kit cell's own netlist from the kit's SPICE library, with RESET_B high,
was run once through the same D to Q instance of benches/dlatn_1_check.sp.

====================================  ==============  ==============  ===========
sg13g2_dllrq_1, typ and then slow     Bench           Liberty         Difference
====================================  ==============  ==============  ===========
D to Q rising (ps)                    230.2           235.3           -2.2 %
                                      346.3           354.1           -2.2 %
D to Q falling (ps)                   202.5           209.9           -3.5 %
                                      305.4           315.3           -3.1 %
Q rise and fall slew (ps)             38.5, 29.6      41.3, 31.1      -7 %, -5 %
Energy per D rise and fall (fJ)       16.0, 18.6      18.0, 17.7      -11 %, +5 %
D capacitance (fF)                    2.80            2.26, 1.82
====================================  ==============  ==============  ===========

The delays land within 4 % of the Liberty, so the bench's edges, thresholds
and sense are those of the Liberty. The kit's netlist carries no wiring, which
explains a few percent. The bench's pin capacitance reads 2.80 fF on the kit
cell against 2.26 and 1.82 fF in its Liberty, so the bench counts more charge
than the kit's characterisation (with GN low it includes the Miller charge of
the switching input stage). Measured the same way, dlatn_1's D pin is 25 %
heavier than the kit's, not 54 %.

D to Q rising was compared once with a hand estimate. ``state`` carries about
8 fF (2.7 um of gate at the 1.56 fF/um of the kit's sg13g2_inv_1 input, about
1.5 fF of drains and 2.3 fF of extracted wiring). The input stage's two
0.75 um nMOS in series drive like half of sg13g2_inv_1, which in the kit's typ
Liberty takes 92 ps to fall into 16 fF at 96.6 ps input slew, with a 68 ps
fall slew. The output inverter is close to sg13g2_inv_1, which rises in 50 ps
into 6 fF from a 68 ps edge. The sum, about 142 ps, lies 9 % above the
simulated 130.5 ps.

Liberty views
-------------

lib/typ/dlatn_1.lib and lib/slow/dlatn_1.lib were written by ``strakel char`` on
commit 673c4a0 from the netlist that ``signoff extract`` wrote on the same
commit. The figures below are their table entries at 96.6 ps input slew and
6 fF load. Energy is the internal energy of the output's edge, without the
load's C V². The constraint figures are the entries at 18.6 ps on both pins,
which the specify block of verilog/dlatn_1.v carries. signoff's liberty and arcs
checks simulate these tables again.

=======  ======  ==============  =============  ===============  ===============  ==============  ================
Arc      Output  Delay typ (ps)  Slew typ (ps)  Energy typ (fJ)  Delay slow (ps)  Slew slow (ps)  Energy slow (fJ)
=======  ======  ==============  =============  ===============  ===============  ==============  ================
D to Q   rise    130.6           40.0           9.85             194.6            62.9            8.09
D to Q   fall    141.3           41.3           14.36            210.1            66.1            11.58
GN to Q  rise    158.8           40.0           16.25            235.5            62.8            13.20
GN to Q  fall    128.1           41.2           16.23            186.4            66.1            13.12
=======  ======  ==============  =============  ===============  ===============  ==============  ================

====================================  ==============  ==============
Figure                                typ             slow
====================================  ==============  ==============
Leakage, mean of the states (nW)      0.195           1.023
Leakage, least and most (nW)          0.168 to 0.218  0.893 to 1.175
Input capacitance, D (fF)             3.44            3.32
Input capacitance, GN (fF)            4.23            4.08
D setup to GN rising, D rising (ps)   61.1            95.9
D setup to GN rising, D falling (ps)  95.9            145.0
D hold to GN rising, D rising (ps)    -45.3           -76.0
D hold to GN rising, D falling (ps)   -80.1           -119.0
GN low pulse width, least (ps)        82.6            132.6
====================================  ==============  ==============

The comparison with sg13g2_dllrq_1 with RESET_B high, read by ``strakel compare`` on commit
673c4a0 from the same Liberty and the kit's at the same slew and load
(doc/comparison.rst defines the figures), is:

=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
Cell     Corner  Side            Area (um2)  Rise (ps)  Rise arc                            Fall (ps)  Fall arc                                    Energy (fJ)  Leakage (nW)
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
dlatn_1  typ     strakel         25.402      158.8      GN fall to Q                        141.3      D fall to Q                                 39.2         0.195
dlatn_1  typ     kit dllrq_1     29.030      260.9      GN fall to Q                        209.9      D fall to Q                                 15.3         0.397
dlatn_1  slow    strakel         25.402      235.5      GN fall to Q                        210.1      D fall to Q                                 31.8         1.023
dlatn_1  slow    kit dllrq_1     29.030      390.3      GN fall to Q                        315.3      D fall to Q                                 12.7         1.837
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============

A low pulse on GN narrower than its own ramp never reaches the rail, so the
pulse width search stops at the full ramp. The entries at 0.516, 1.263 and
2.507 ns of GN slew are that floor (0.861, 2.105 and 4.179 ns), and only the
first entry is a measured limit of the latch.

Misses
------

The plan's target for this latch is 70 ps from D to Q at typ. dlatn_1 takes
130.5 ps rising and 141.6 ps falling, so the target is missed by 61 and
72 ps. With a 96.6 ps input slew the first stage alone takes 81 to 85 ps. A
schematic sweep with 3 um nMOS and 5 um pMOS in the input stage, which do not
fit the row, still gave 87 and 93 ps, so the target is out of reach for a two
stage latch at this slew. The extracted wiring adds 20 ps (rising) and 24 ps
(falling), nearly all of it on ``state``, which must reach both rows.
