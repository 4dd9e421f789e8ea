dor8_k2
=======

dor8_k2 is a footed dynamic OR of eight inputs with a strong keeper. It is the
large precharged NOR gate and output inverter that produce the final output of
the look-behind comparator in *CMOS Comparators for High-Speed and Low-Power
Applications* (Section IV), redrawn for SG13G2 at 1.2 V. Each input is one
``LT_i & EQ_i`` term, computed during precharge. Its pull-down network sits
inside a closed p+ guard ring tied to VSS.

Function
--------

While PCK is low, the precharge pMOS pulls the dynamic node ``x`` to VDD and
the output inverter holds Z low. The foot is off, so an input that is already
high during precharge draws no static current from the supply. When PCK
rises, ``x`` discharges through any input that is high and Z rises, so
``Z = PCK & (D0 | D1 | ... | D7)`` once evaluated. The keeper pMOS, gated by
Z, holds ``x`` high when every input stays low.

The inputs must be stable before PCK rises and may only rise while PCK is
high. A falling input during evaluation leaves Z high until the next
precharge.

Pins
----

=========  =========  ======================================================
Pin        Direction  Description
=========  =========  ======================================================
D0 to D7   input      data, monotonic rising while PCK is high
PCK        input      precharge clock, low precharges and high evaluates
Z          output     PCK & (D0 or ... or D7) once evaluated, low after precharge
VDD        inout      supply, Metal1 rail at y = 3.78 um
VSS        inout      ground, Metal1 rails at y = 0 and y = 7.56 um
=========  =========  ======================================================

Every signal pin is a Metal1 bar. The inputs lie inside the ring beside their
gate pads, D0 to D3 left of the pull-down's left column (x = 1.03 to
1.44 um) and D4 to D7 right of its right column (x = 4.80 to 5.21 um), from
the bottom gate row to the top. Each input bar is 0.29 um high and centred on
its gate row (y = 0.765, 1.275, 1.785 and 2.295 um), and the bottom bars, D0
and D4, reach down to y = 0.44 um, 0.22 um from the VSS rail (M1.e). PCK and Z
lie in the upper row between its bands at y = 5.845 to 6.055 um, Z from
x = 0.75 to 2.61 um and PCK from 2.90 to 4.28 um.

Devices
-------

All devices are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. Names are
those of the schematic.

=====  ====  ============  ==================================================
Name   Type  W (um)        Reason
=====  ====  ============  ==================================================
M0-M7  nMOS  1.30          The widest input that the pins and the ring leave
                           room for (see Layout). It sets most of the
                           evaluate delay, and every D pin stays under
                           3.0 fF (sg13g2_nor4_1's A pin).
MF     nMOS  7.28 (8 x     Was 5.46 um in six fingers. The poly crossings
             0.91)         put about 30 to 40 ohm in series with the foot
                           that the extraction leaves out (see Crossing
                           resistance), which costs about 2 ps of D to Z at
                           typ, and in scratch runs eight fingers won back
                           1.6 ps of it. Its height is the upper nMOS band
                           less 0.33 um from the ptap strip (pSD.j with
                           pSD.c1). It cuts the supply path while PCK is
                           low.
MP     pMOS  1.00          Restores ``x`` within 135 ps of PCK falling at
                           typ.
MK     pMOS  0.60          The strong keeper required of this cell. It is the
                           only device that differs between dor8_k2, dor8_k1
                           and dor8_nk.
MIP    pMOS  3.42 (3 x     Drives Z high into 6 fF. With MIN it puts the
             1.14)         inverter's switching point at 0.708 V, so ``x``
                           need fall only 41 % of the swing.
MIN    nMOS  0.30          Pulls Z low at precharge. It only sets the
                           precharge delay, so it is kept small to load
                           ``x`` lightly.
=====  ====  ============  ==================================================

A width given as fingers is drawn as parallel fingers in the layout and is one
device of the total width in the schematic. LVS merges parallel devices before
it compares sizes.

Layout
------

.. image:: dor8_k2.png
   :alt: dor8_k2 layout, lower row with the ring at the bottom

The cell is 6.24 um wide (13 sites) and 7.56 um high, and its area is
47.174 um². The lower row holds the eight inputs inside the guard ring. The
upper row holds the foot, the precharge pMOS, the keeper and the output
inverter. No shape on Via1 or Metal2 lies within 0.43 um of a rail's centre
line, and ``x`` and ``f`` cross the VDD rail in GatPoly. The picture was drawn
by ``strakel picture dor8_k2`` from the GDS built at commit 9ea20b1.

The inputs are two columns of n diffusion, 1.30 um wide and 0.54 um apart
(x = 1.55 to 2.85 um and 3.39 to 4.69 um), each crossed by four horizontal
gates at a pitch of 0.51 um. A column runs from y = 0.36 um, pSD.d above the
ptap strip's pSD, to 2.70 um, the 2.34 um that four contacted gates need.
Its bottom, middle and top contact rows are ``f`` and the two rows between
them ``x``, so every input has ``x`` on one side and ``f`` on the other.
Each column joins its ``f`` rows with a Metal1 strap over its outer edge
(x = 1.70 and 4.54 um) and its ``x`` rows with a strap over its inner edge
(x = 2.70 and 3.54 um). The gates end in pads on the outer side, and the pins
lie between the pads and the ring's side Metal1.

The ``x`` straps are joined over the gap between the columns at
y = 2.82 to 2.98 um. From there ``x`` rises at the cell's centre to a poly
pad with two cuts under the VDD rail and crosses it in one poly line at
x = 3.12 um. The right column's ``f`` strap rises to a pad with two cuts, and
``f`` crosses in two poly lines at x = 4.20 and 4.54 um. The left column's
``f`` reaches the right one over the ``x`` straps on Metal2, from x = 1.74 to
4.50 um at y = 2.86 to 3.06 um, with two Via1 cuts at each end. That Metal2 is
0.72 um from the VDD rail's centre line and an obstruction in the LEF, and
none lies over a pin. A planar join of both nets inside the ring is not
possible, because each column's ``f`` strap lies outside its ``x`` strap.

In the upper row the three inverter fingers, the keeper and the precharge
pMOS share one p diffusion. The ``x`` line rises under the drain between the
keeper and the precharge pMOS, and its pad contact at y = 4.18 to 4.34 um
takes a Metal1 stub up to that drain. The keeper and the precharge pMOS
therefore start 0.23 um higher than the inverter fingers, at y = 4.49 um,
0.15 um above that contact (Cnt.e). The same pad carries the poly strap under
the band that joins the inverter gates. The diffusion steps down to 0.30 um
(or the keeper's width, if larger) beside the keeper, so that the keeper's
gate contact, which takes Z, fits between the taller devices. The keeper is
drawn as a neck of its own width between these contact heads, and its width
is the one variable ``keeper_width`` at the top of the template. Rendered
with 0.30 um, 0.15 um and no keeper, the template builds with nothing else
moved, and both Magic's full DRC and the drc item of signoff report no
violation. The eight foot fingers and the inverter nMOS share one n
diffusion. The precharge gate continues as the fourth foot finger, and a
poly strap between the bands joins the foot gates and carries the PCK pin's
contact. The two ``f`` lines end in a pad with four cuts above the rail, and a
Metal1 riser at x = 4.54 um takes ``f`` to a bus at y = 6.26 to 6.42 um that
joins the foot's four ``f`` columns.

The ntap strip keeps its cuts on the 0.48 um pitch and drops one for each
poly line, at x = 3.12 um for ``x`` and at 4.08 and 4.56 um for the two
``f`` lines, which share one gap from x = 4.065 to 4.675 um. It carries
10 cuts in the 6.24 um cell.

Guard ring
----------

The ring is contacted p+ tied to VSS on all four sides. The ptap strip under
the lower VSS rail, contacted on the kit's 0.48 um pitch, is its bottom side.
The side bars are 0.30 um wide at x = 0.62 and 5.32 um, each with six cuts up
to the corner, and their Metal1 runs straight to the VSS rail. Beside the
columns (x = 0.62 to 1.34 um and 4.90 to 5.62 um) the top bar is 0.30 um high
at y = 2.85 to 3.15 um, with the corner cut and one more cut on each side
(x = 1.03 and 5.05 um), and its Metal1 joins the side bars'.

Over the columns and the gap between them the top bar is 0.17 um of Activ,
from y = 2.91 um, Act.b above the columns, to 3.08 um, Cnt.e under the
crossing pads. Magic's own pSD around so thin a bar would be 0.23 um wide,
under pSD.a, so the template gives Magic a pSD mask hint (the cell property
``MASKHINTS_PSD``) from y = 2.88 um, pSD.d above the columns, to 3.19 um along
the whole top bar. The nFET gates end 0.52 um below it. ``x`` and ``f`` leave
the ring side by side through the one gap in the top bar's Metal1, between
x = 1.24 and 5.00 um, and every wire inside the ring is on Metal1 or poly
except the ``f`` bridge on Metal2.

Over the ring, and only there, the NWell's lower edge is raised to
y = 3.39 um, which is 0.24 um under the ntap strip (NW.e) and 0.24 um above
the top bar (NW.f). At the cell's left and right edges the NWell keeps the
template's edge at y = 1.75 um over strips 0.62 um wide (0.38 um inside the
cell and 0.24 um beyond it, NW.a), so an abutting cell in either flip meets
the kit's NWell. The ring's side bars keep 0.24 um from these strips (NW.f).
The lower row carries no pMOS, so strakel build leaves the template's lower
pMOS pSD band out of this cell.

Crossing resistance
-------------------

GatPoly is silicided but still about 7 ohm a square, and a contact on it
about 15 ohm (the kit's sg13g2_typ.itf). Magic's extraction for the kit
holds no poly resistance, and signoff extracts capacitance only, so the
figures below leave these paths out. An estimate from the drawing:

=================================================  ===============  ===============  ========
Part (ohm)                                         ``f``, D0 to D3  ``f``, D4 to D7  ``x``
=================================================  ===============  ===============  ========
poly in the ntap gap, 0.44 um at 0.13 um wide      11.8 (2 lines)   11.8 (2 lines)   23.7
poly cuts, 15 ohm each                             11.3 (2 and 4)   11.3 (2 and 4)   22.5 (2 and 1)
Via1, 9 ohm each, two at each end of the bridge    9.0                               
Metal1, Metal2 and the poly pads                   about 6          about 5          about 2
Sum                                                about 38         about 28         about 48
=================================================  ===============  ===============  ========

A scratch copy of the netlist extracted at commit 9ea20b1 was given 38 ohm
in series between the inputs' ``f`` and the foot's and 48 ohm between the
inputs' ``x`` and the upper row's, and run in a scratch deck with the check
bench's ramps and load (see Characteristics). It gave 99.0 ps from D and
89.1 ps from PCK at typ, and 133.5 and 134.6 ps at slow, 2.1 to 2.5 ps more
than the same deck without them. With 28 ohm on ``f`` D to Z was 98.5 ps at
typ. The first drawing had about 18 ohm of unextracted Via1 on
``f`` and a poly crossing on ``x`` as well.

Figures
-------

=========================  ============  ==========================================================================================
Figure                     Value         Run
=========================  ============  ==========================================================================================
dor8_k2.area_um2           47.174 um2    ``signoff run signoff/strakel.toml --only drc,abutment,lvs,pex,lef,original`` on commit 71561eb
dor8_k2.wiring_fF          8.60 fF       the same run
=========================  ============  ==========================================================================================

In that run every dor8_k2 item of drc, abutment, lvs, pex, lef and original
passed, and the abutment rows held 84 side-by-side junctions of the four
drawn cells and the kit's three. The cell's sources render the same Magic
script there as at commit 9ea20b1, on which the views below were made. The
wiring on ``x`` is 1.86 fF and on ``f`` 3.69 fF.

``strakel grid`` on commit 71561eb, with the committed LEF views, found none
of the 704 via stacks of the platform's power grid over a cell's Metal2 or
Metal3 and no gap under the spacing.

Pin access
----------

``strakel pins dor8_k2`` places the cell at the seven offsets of the 0.48 um
site grid against the router's 0.42 um Metal2 tracks, unflipped and flipped
in x, on double-height rows made by ``initialize_floorplan
-additional_sites``, applies the platform's make_tracks.tcl and runs the
detailed router's ``pin_access`` (strakel/pin_access.tcl). It was run on
commit 71561eb, and the same search from benches/pin_access.tcl, before it
moved into the tool, gave the same counts on commit 9ea20b1.

The table gives, for each pin, the least number of access points over the 14
placements and where it occurs (site offset and flip), and the least number
of them that lie more than 80 nm apart in x or y, read from the point lines
of the run's log (build/pins/dor8_k2/openroad.log).

======  ===============  ==================================  ==========  ==========================
Pin     Access points    Where the least occurs              Apart       Where the least occurs
======  ===============  ==================================  ==========  ==========================
D0      4                2, 5, 6 R0; 2, 3, 6 MY              3           every placement
D1      13               2, 5, 6 R0; 2, 3, 6 MY              4           every placement
D2      16               2, 5, 6 R0; 2, 3, 6 MY              3           every placement
D3      16               2, 5, 6 R0; 2, 3, 6 MY              3           every placement
D4      4                2, 3, 6 R0; 2, 5, 6 MY              3           every placement
D5      13               2, 3, 6 R0; 2, 5, 6 MY              4           every placement
D6      16               2, 3, 6 R0; 2, 5, 6 MY              3           every placement
D7      16               2, 3, 6 R0; 2, 5, 6 MY              3           every placement
PCK     3                every placement                     3           every placement
Z       4                1 R0; 0 MY                          4           1 R0; 0 MY
======  ===============  ==================================  ==========  ==========================

Every pin meets the plan's rule of two access points, by both counts, and
every access point is a Via1 on Metal1. The pins of the first drawing were
bars 1.07 um long, which the old rule of two Metal2 columns required.

Characteristics
---------------

The figures below were measured with benches/dor8_k2_check.sp on the netlist
written by ``signoff extract signoff/strakel.toml dor8_k2`` on commit
9ea20b1, run with ``ngspice -b`` in one thread from build/bench/dor8_k2_check_typ
and, with the three corner lines of the deck set to mos_ss, 1.08 V and
125 °C, from build/bench/dor8_k2_check_slow. Every input is a linear ramp of
96.6 ps from 20 to 80 % (161 ps from 0 to 100 %), the kit Liberty's slew
index, Z carries 6 fF, delays are taken from the input at VDD/2 to the output
at VDD/2, and slews are 20 to 80 % times. Each input is also raised alone in
its own copy of the cell, on a supply and PCK source of its own, for its
delay and pin charge.

==============================================================  ======  ======
Figure                                                          typ     slow
==============================================================  ======  ======
PCK rising to ``x`` falling, D0 high (ps)                       58.0    84.8
PCK rising to Z rising, D0 high (ps)                            86.9    132.2
Any D rising to Z rising, PCK high, slowest input (ps)          96.8    131.2
Z rising slew (ps)                                              19.6    30.3
PCK falling to ``x`` rising (ps)                                132.3   185.3
PCK falling to Z falling (ps)                                   247.7   378.8
Z falling slew (ps)                                             86.6    145.3
D pin, charge over the swing while ``x`` falls, largest (fF)    2.74    2.64
D pin, charge over the swing while ``x`` falls, smallest (fF)   2.63    2.53
PCK pin, charge over the rising swing (fF)                      14.9    14.2
Highest Z over 2.2 ns of evaluation, all D low (mV)             0.00    0.04
Lowest ``x`` over 2.2 ns of evaluation, all D low (V)           1.200   1.080
``x`` with Z held low, PCK and D0 high (V)                      0.084   0.074
==============================================================  ======  ======

The eight inputs' delays lie within 0.03 ps of each other at both corners,
because the extracted netlist lumps the wiring. D0 and D4, whose bars reach
down towards the rail, have the largest pins and D3 and D7 the smallest. Both
evaluate delays meet the cell's 100 ps limit at typ, PCK to Z by 13.1 ps and
D to Z by 3.2 ps, and every D pin meets its 3.0 fF limit, the largest by
0.26 fF. With the crossing resistance of the estimate above, D to Z would
keep about 1 ps.

The first drawing, on the netlist extracted at commit d59a812, gave 90.4 and
136.2 ps from PCK, 98.4 and 133.8 ps from D, 2.93 and 2.83 fF on the largest
D pin and 11.3 and 10.8 fF on PCK. The larger foot accounts for the shorter
evaluate from PCK and for the larger PCK pin. It also puts more junction on
``f``, which the precharge charges through D0 in this bench, so the
precharge is 8.6 ps longer at typ.

Energy
------

The energy of a cycle is VDD times the charge drawn from the supply over
3 ns, from 50 ps before PCK rises with D0 high to 1.45 ns into the precharge
that follows. It includes the load's charge (6 fF x VDD², 8.6 fJ typ) and
most of the charging of ``f`` through D0 during precharge. The rest, drawn
over the next 8.5 ns, is listed apart. The PCK pin's charge is drawn from the
clock driver and is listed apart too. The figures come from the same runs as
the characteristics above.

=======================================================  ======  ======
Figure                                                   typ     slow
=======================================================  ======  ======
Supply energy, evaluate with D0 high and precharge (fJ)  59.2    48.1
Supply energy, the next 8.5 ns of that precharge (fJ)    2.2     2.1
Clock energy, PCK charge x VDD (fJ)                      21.5    16.6
Supply energy, 2.5 ns of evaluate with all D low (fJ)    -0.4    -0.2
=======================================================  ======  ======

With every input low, ``x`` does not discharge. The negative figure is the
charge that PCK rising returns to the supply through the precharge pMOS's
gate overlap, which the next precharge draws again. The first drawing drew
55.7 and 45.2 fJ a cycle and 16.3 and 12.6 fJ of clock energy. The hand
estimate of the cycle energy that its datasheet carried was not repeated for
this drawing.

With an input high during precharge, ``f`` charges through that input
towards VDD less a threshold, so the supply current decays slowly after PCK
falls. It reaches the 1 uA of the plan's contention limit well within the
first nanosecond at both corners.

================================================  ======  ======
Supply current in precharge, D0 high              typ     slow
================================================  ======  ======
1 ns after PCK falls (nA)                         863     1142
3 ns after PCK falls (nA)                         179     223
9 ns after PCK falls (nA)                         51      64
``f`` 1 ns after PCK falls (V)                    0.726   0.616
``f`` 9 ns after PCK falls (V)                    0.814   0.721
================================================  ======  ======

Contention
----------

In precharge with an input high, the foot is off and the high input only
charges ``f`` from ``x``, so a footed gate draws leakage alone. The signoff
bench benches/contention.sp holds that supply current to the plan's limit of
1 uA. Each of the eight inputs is held high in its own copy of the cell, which
draws from a supply and a 0 V sense source of its own. PCK is low at the start,
so the bench's initial operating point is the settled precharge. An evaluate
of 1.5 ns then discharges ``x`` and ``f`` through the high input, and PCK
starts to fall at 2.5 ns into a precharge of 100 us. Times below are counted
from the start of that falling ramp. The spec row ``contention`` judges the
current 100 us after PCK falls, in every copy and at both corners.

The figures were printed by ``signoff sim signoff/strakel.toml contention``
on commit a3ff591, on the netlist extracted from the layout of 9ea20b1.

=====================================================  ======  ======  ===========
Supply current in precharge, one D high (nA)           typ     slow    Limit
=====================================================  ======  ======  ===========
1 ns after PCK falls                                   854     1129
10 ns after PCK falls                                  45.3    56.7
100 ns after PCK falls                                 4.38    6.89
1 us after PCK falls                                   0.654   2.56
10 us after PCK falls                                  0.322   2.42
100 us after PCK falls (spec row ``contention``)       0.317   2.42    at most 1000
Initial operating point, the same state                0.317   2.42
=====================================================  ======  ======  ===========

The eight inputs give the same current at every sample, because each input
lies between the same ``x`` and ``f`` nets with the same width while the others
hold their gates at VSS. The bench keeps all eight so that a change to one
input's path is still judged.

``f`` first charges towards VDD less a threshold, and then ever more slowly
through the input in weak inversion, so the current falls roughly as 1/t until
it meets the leakage floor. At slow the leakage is 7.6 times larger and the
floor is reached within 10 us. The check bench's 863 and 1142 nA at 1 ns
(see Energy) are averages from 0.9 to 1.1 ns, while this bench samples the
instant.

The bench integrates with the Gear method and a charge tolerance of
1e-18 C. With ngspice's default of 10 fC, which exceeds the charge on
``f``, the timestep ran long while ``f`` charged and the samples up to 1 us
came out as much as three times low at slow.

A hand calculation from the kit models' off currents accounts for the
current 100 us after PCK falls. With an input high in precharge, ``x`` is at
VDD and Z at VSS, so two devices are off across a large voltage: the output
inverter's pMOS MIP, with VDD across it, and the foot MF, with the voltage of
``f`` across it. The off currents per um of width are those that the first
drawing's datasheet read from a scratch operating point of a single sg13_lv
device with L = 0.13 um and VGS = 0 V at each corner, with ``f`` at 0.995 V
typ and 0.873 V slow. They were not read again.

==================================================  ======  ======
Hand calculation                                    typ     slow
==================================================  ======  ======
pMOS off current, VDS = -VDD (pA/um)                42.0    390
nMOS off current, VDS at ``f`` (pA/um)              20.4    153
MIP, 3.42 um (pA)                                   143.8   1334
MF, 7.28 um (pA)                                    148.5   1114
Sum (nA)                                            0.292   2.448
Bench, 100 us after PCK falls (nA)                  0.317   2.420
==================================================  ======  ======

The sum lies 8 % under the bench at typ and 1.2 % over it at slow. It leaves
out gate leakage and the leakage of the reverse-biased junctions on ``x``.
The first drawing's foot of 5.46 um drew 0.282 and 2.16 nA.

With the foot removed from the layout and the schematic (the planted fault
``dor8_foot_removed``), the high input pulls ``x`` against the precharge
pMOS and the keeper. The fault's patch builds, passes Magic's full DRC and
matches its own schematic in ``signoff extract`` on a ``git archive`` copy of
commit a3ff591, where ``f`` is VSS in both views. ``signoff run
signoff/strakel.toml --only faults`` on commit 2462741 read 206 uA typ and
118 uA slow in the fault's copy, so spec row ``contention`` fails and the
fault is caught.

Comparison with a static OR8
----------------------------

The static OR8 of the kit is two sg13g2_nor4_1 into one sg13g2_nand2_1, of
29.0 um² (2 x 10.886 + 7.258 um²). ``strakel compare`` reads its delay from
the kit's Liberty (doc/comparison.rst): the switching input and nand2_1 pin
give 99.8 to 120.6 ps typ and 142.5 to 169.9 ps slow, the slowest being D4
(sg13g2_nor4_1's A into sg13g2_nand2_1's B). benches/or8_static.sp runs the
kit's own netlists of the same three cells with dor8_k2's input ramp and load,
and D0 switching (nor4_1's A into nand2_1's A), run from build/bench/or8_typ
and build/bench/or8_slow in the same way. Its figures are those of the first
drawing's datasheet, because neither the bench nor the kit changed. D0 is not
the slowest static input: benches/kit_chains.sp gives 116.5 ps typ and
163.3 ps slow for D4 (doc/comparison.rst), against which dor8_k2 rises
19.7 ps sooner at typ and 32.1 ps sooner at slow.

=======================================  ============  ===========  ============  ===========
Figure                                   dor8_k2 typ   OR8 typ      dor8_k2 slow  OR8 slow
=======================================  ============  ===========  ============  ===========
Area (um²)                               47.174        29.0
Input to Z rising (ps)                   96.8          112.6        131.2         157.1
PCK to Z rising (ps)                     86.9                       132.2
Input to Z falling (ps)                                255.5                      393.4
Input pin, charge over the swing (fF)    2.74          3.56         2.64          3.35
Energy per toggle (fJ)                                 15.8                       12.8
Energy per rise and fall (fJ)            80.7          31.5         64.7          25.5
=======================================  ============  ===========  ============  ===========

dor8_k2's figure per rise and fall is the supply energy of one evaluate and
precharge cycle plus the clock energy. The static figures are VDD times the
supply charge over 2 ns after each input edge, load included.

dor8_k2's figures are for its slowest input and largest pin. It rises 15.8 ps
sooner than the static OR8 in the same bench at typ (14 %) and 25.9 ps sooner
at slow, and 3.0 ps sooner than the fastest switching input of the Liberty
reading at typ. It takes 1.63 times the area and 2.6 times the energy per
rise and fall. Its falling edge belongs to the precharge, which the clocking
puts in the other half of the period. The hand estimate of D rising to Z that
the first drawing's datasheet carried was not repeated for this drawing.

Liberty views
-------------

lib/typ/dor8_k2.lib and lib/slow/dor8_k2.lib were written by ``strakel char
dor8_k2`` on commit 9ea20b1 from the netlist that ``signoff extract`` wrote on
the same commit (443 transients at typ and 424 at slow, 210 s wall on two
cores). The figures below are their table entries at 96.6 ps input slew and
6 fF load, beside those of the committed Liberty of commit c5fced1, which
``strakel char`` wrote on commit 673c4a0 for the first drawing. Energy is the
internal energy of the output's edge, without the load's C V². The constraint
figures are the entries at 18.6 ps on both pins, which the specify block of
verilog/dor8_k2.v carries. signoff's liberty and arcs checks simulate these
tables again.

===============================================  ======  ======  ============  ============  ============  ============  ============  ============
Arc                                              Output  Corner  Delay before  Delay after   Slew before   Slew after    Energy        Energy
                                                                 (ps)          (ps)          (ps)          (ps)          before (fJ)   after (fJ)
===============================================  ======  ======  ============  ============  ============  ============  ============  ============
PCK to Z, one of 8 states                        rise    typ     90.4          86.9          20.1          19.7          13.54         14.59
PCK to Z, one of 8 states                        fall    typ     236.2         247.7         85.2          86.7          33.10         35.51
PCK to Z, D0 & D1 & D2 & D3 & D4 & D5 & D6 & D7  rise    typ     69.5          64.9          15.9          15.4          12.12         13.16
PCK to Z, D0 & D1 & D2 & D3 & D4 & D5 & D6 & D7  fall    typ     261.3         275.1         84.6          85.8          38.67         41.41
D0 to Z                                          rise    typ     98.4          96.8          20.1          19.8          16.07         16.29
PCK to Z, one of 8 states                        rise    slow    136.3         132.2         31.1          30.4          10.96         11.86
PCK to Z, one of 8 states                        fall    slow    360.1         378.7         142.8         145.3         26.80         28.72
PCK to Z, D0 & D1 & D2 & D3 & D4 & D5 & D6 & D7  rise    slow    95.3          90.1          23.0          22.3          9.31          10.22
PCK to Z, D0 & D1 & D2 & D3 & D4 & D5 & D6 & D7  fall    slow    395.6         418.0         141.7         143.7         31.19         33.65
D0 to Z                                          rise    slow    133.8         131.2         31.1          30.5          12.27         12.46
===============================================  ======  ======  ============  ============  ============  ============  ============  ============

D1 to D7 share D0's table and are left out. Each input was run at the stated
point and the four grid corners, and the table is that of the slowest
(README, Characterisation).

=========================================  ==============  ==============  ==============  ==============
Figure                                     typ before      typ after       slow before     slow after
=========================================  ==============  ==============  ==============  ==============
Leakage, mean of the states (nW)           0.410           0.454           2.117           2.211
Leakage, least and most (nW)               0.241 to 0.683  0.250 to 0.745  0.763 to 3.639  0.774 to 3.649
Input capacitance, D0 to D7, largest (fF)  2.44            2.26            2.40            2.23
Input capacitance, PCK (fF)                11.19           14.72           10.71           14.09
D0 setup to PCK rising, D0 falling (ps)    -45.3           -43.3           -65.8           -63.8
=========================================  ==============  ==============  ==============  ==============

The comparison with two sg13g2_nor4_1 into sg13g2_nand2_1, read by ``strakel
compare dor8_k2`` on commit a3ff591 from the same Liberty and the kit's at the
same slew and load (doc/comparison.rst defines the figures), is:

=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
Cell     Corner  Side            Area (um2)  Rise (ps)  Rise arc                            Fall (ps)  Fall arc                                    Energy (fJ)  Leakage (nW)
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
dor8_k2  typ     strakel         47.174      96.8       D0 rise to Z                        275.1      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  66.3         0.454
dor8_k2  typ     kit nor4_nand2  29.030      120.6      D4 rise to Z                        252.2      D4 fall to Z                                31.2         0.281
dor8_k2  slow    strakel         47.174      132.2      PCK rise to Z when one of 8 states  418.0      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  52.5         2.211
dor8_k2  slow    kit nor4_nand2  29.030      169.9      D4 rise to Z                        383.9      D4 fall to Z                                24.9         1.212
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============

signoff does not simulate the setup of D against PCK, because its input
sequences keep D monotonic while PCK is high. It was compared once with a
second simulation. benches/dor8_k2_setup.sp drops D0 at the Liberty's first
entry (18.6 ps on both pins), 30 % short of it and 100 ps earlier, each into
its own copy of the cell, and was run on the netlist extracted at commit
9ea20b1 with ``ngspice -b`` in one thread from build/bench/dor8_k2_setup_typ
and, with its corner lines and the entry set for the slow corner, from
build/bench/dor8_k2_setup_slow.

======================  ==========  ==========
Z peak (mV)             typ         slow
======================  ==========  ==========
at the entry            32.9        36.6
30 % short of it        1192        1070
100 ps earlier          7.6         7.8
======================  ==========  ==========

At the entry Z stays under the 10 % of the supply that the characterisation
allows, and 30 % short of it the cell evaluates falsely and Z ends high.

Misses
------

The plan's target for the evaluate is 70 ps at typ. dor8_k2 takes 86.9 ps
from PCK and 96.8 ps from D, so the target is missed by 17 and 27 ps. The
input width, which sets most of the delay, is held by the area: at 13 sites
two columns of 1.30 um leave 0.41 um for each input pin beside its pad.

The evaluate from D keeps 3.2 ps of the 100 ps limit on the extracted
netlist, but that netlist has no resistance. With about 38 ohm of poly, cuts
and Via1 on ``f`` and 48 ohm on ``x`` (Crossing resistance) the margin is
about 1 ps at typ.

dor8_k2 takes 1.63 times the area of the kit's OR8 and 2.6 times its energy
per rise and fall, and its PCK pin is 14.7 fF against 11.2 fF for the first
drawing, which the clock driver must carry.
