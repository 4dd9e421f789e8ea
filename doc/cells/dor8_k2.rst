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

Every signal pin is a horizontal Metal1 bar 1.07 um long and 0.21 um high.
The inputs lie inside the ring in two rows under the pull-down diffusion,
D0, D2, D4 and D6 at y = 0.44 to 0.65 um and D1, D3, D5 and D7 at
y = 0.83 to 1.04 um, with 0.19 um between the bars of a row. The lower row
keeps 0.22 um from the VSS rail, which is wide metal, so a via landing
anywhere on a bar leaves a legal run along the rail (M1.e). PCK and Z lie in
the upper row between its bands at y = 5.845 to 6.055 um. Each bar starts
its via centres on the 0.06 um grid on which the router's 0.42 um Metal2
tracks fall against the 0.48 um sites. ``strakel pins dor8_k2`` on commit
3c5643d finds at least 3 access points on every signal pin at every
placement, unflipped and flipped in x.

Devices
-------

All devices are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. Names are
those of the schematic.

=====  ====  ============  ==================================================
Name   Type  W (um)        Reason
=====  ====  ============  ==================================================
M0-M7  nMOS  1.30          The widest input whose every pin stays under
                           3.0 fF (sg13g2_nor4_1's A pin). It sets most of
                           the evaluate delay.
MF     nMOS  5.46 (6 x     Four times one input, so the series path is set
             0.91)         by the input device. Its height is the upper
                           nMOS band less 0.33 um from the ptap strip
                           (pSD.j with pSD.c1). It cuts the supply path
                           while PCK is low.
MP     pMOS  1.00          Restores ``x`` within 130 ps of PCK falling at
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

The cell is 7.20 um wide (15 sites) and 7.56 um high, and its area is
54.432 um². The lower row holds the eight inputs inside the guard ring. The
upper row holds the foot, the precharge pMOS, the keeper and the output
inverter. The picture was drawn by ``strakel picture dor8_k2`` from the GDS
built at the commit of the figures below.

The inputs share one n diffusion of 4.38 um from x = 1.41 um, from
y = 1.16 to 2.46 um, with ``f`` and ``x`` columns alternating between the
eight gates (five ``f`` columns, four ``x`` columns). The ``f`` contacts sit
low and are joined by a Metal1 bus at y = 1.23 um, the ``x`` contacts sit
high and are joined by a bus at y = 2.23 um. The gate pads lie under the
diffusion, one row for each row of pins.

``x`` and ``f`` leave the ring side by side through the one gap in the top
bar's Metal1, on the rightmost ``x`` and ``f`` columns (x = 5.13 and
5.64 um). Above the bar, ``x`` changes to a poly line at x = 4.56 um that
crosses under the VDD rail through a gap in the ntap strip and joins the
inverter gates below the upper pMOS band. ``x`` and ``f`` also cross the rail
in two Metal2 jumpers, to the ``x`` drain of the precharge pMOS and the keeper
(x = 5.13 um, y = 3.12 to 4.44 um) and to the ``f`` bus of the foot
(x = 5.64 um, y = 3.12 to 6.51 um). The jumpers are obstructions in the LEF.
Over the inputs' pins the cell uses no Metal2, so the router's via and Metal2
stub on every input pin is clear of them. The jumpers cross the VDD rail
where the platform's power grid puts the Metal2 of its via stacks under a
TopMetal1 stripe, so a block must keep those stacks off this cell (see
Misses).

In the upper row the three inverter fingers, the keeper and the precharge
pMOS share one p diffusion. The diffusion steps down to 0.30 um (or the
keeper's width, if larger) beside the keeper, so that the keeper's gate
contact, which takes Z, fits between the taller devices. The keeper is drawn
as a neck of its own width between these contact heads, and its width is the
one variable ``keeper_width`` at the top of the template. Rendered with
0.30 um, 0.15 um and no keeper, the template builds with nothing else moved
and Magic's full DRC reports no violation. The foot's six fingers and the
inverter nMOS share one n diffusion. The precharge gate continues as the
fourth foot finger, and a poly strap between the bands joins the foot gates
and carries the PCK pin's contact.

Guard ring
----------

The ring is contacted p+ tied to VSS on all four sides. The ptap strip under
the lower VSS rail, contacted on the kit's 0.48 um pitch, is its bottom side.
The side bars are 0.30 um wide at x = 0.62 and 6.28 um, each with six cuts up
to the corner, and their Metal1 runs straight to the VSS rail. The top bar is
0.30 um high at y = 2.83 to 3.13 um, with seven cuts on the left of the gap
and the corner cut on the right, and its Metal1 joins the left side bar's.
Over the gap the bar's diffusion thins to 0.25 um (y = 2.83 to 3.08 um) under
the ``x`` poly contact, which sits one Metal1 spacing below the VDD rail.
0.25 um is the least height whose pSD, drawn 0.03 um beyond the diffusion,
meets the 0.31 um minimum pSD width (pSD.a). Every wire inside the ring is on
Metal1 or poly.

Over the ring, and only there, the NWell's lower edge is raised to
y = 3.39 um, which is 0.24 um under the ntap strip (NW.e) and 0.26 um above
the top bar. At the cell's left and right edges the NWell keeps the
template's edge at y = 1.75 um over strips 0.62 um wide (0.38 um inside the
cell and 0.24 um beyond it, NW.a), so an abutting cell in either flip meets
the kit's NWell. The ring's side bars keep 0.24 um from these strips (NW.f).
The lower row carries no pMOS, so strakel build leaves the template's lower
pMOS pSD band out of this cell. The nFET gates of the inputs end 0.37 um
below the top bar, more than the 0.33 um of pSD.j with pSD.c1.

The ntap strip keeps its cuts on the 0.48 um pitch and drops one, at
x = 4.56 um, for the ``x`` poly line. It carries 14 cuts in the 7.20 um cell.

Figures
-------

=========================  ============  ==========================================================================================
Figure                     Value         Run
=========================  ============  ==========================================================================================
dor8_k2.area_um2           54.432 um2    ``signoff run signoff/strakel.toml --only drc,abutment,lvs,pex,lef,original`` on commit d59a812
dor8_k2.wiring_fF          8.767 fF      the same run
=========================  ============  ==========================================================================================

In that run every dor8_k2 item of drc, abutment, lvs, pex, lef and original
passed. The wiring on ``x`` is 2.1 fF.

Characteristics
---------------

The figures below were measured with benches/dor8_k2_check.sp on the netlist
written by ``signoff extract signoff/strakel.toml dor8_k2`` on commit
d59a812, run with ``ngspice -b`` in one thread from build/bench/dor8_k2_typ
and, with the three corner lines of the deck set to mos_ss, 1.08 V and
125 °C, from build/bench/dor8_k2_slow. Every input is a linear ramp of
96.6 ps from 20 to 80 % (161 ps from 0 to 100 %), the kit Liberty's slew
index, Z carries 6 fF, delays are taken from the input at VDD/2 to the output
at VDD/2, and slews are 20 to 80 % times. Each input is also raised alone in
its own copy of the cell, on a supply and PCK source of its own, for its
delay and pin charge.

==============================================================  ======  ======
Figure                                                          typ     slow
==============================================================  ======  ======
PCK rising to ``x`` falling, D0 high (ps)                       61.2    88.2
PCK rising to Z rising, D0 high (ps)                            90.4    136.2
Any D rising to Z rising, PCK high, slowest input (ps)          98.4    133.8
Z rising slew (ps)                                              20.0    31.0
PCK falling to ``x`` rising (ps)                                123.7   171.7
PCK falling to Z falling (ps)                                   236.2   360.1
Z falling slew (ps)                                             85.1    142.7
D pin, charge over the swing while ``x`` falls, largest (fF)    2.93    2.83
D pin, charge over the swing while ``x`` falls, smallest (fF)   2.84    2.73
PCK pin, charge over the rising swing (fF)                      11.3    10.8
Highest Z over 2.2 ns of evaluation, all D low (mV)             0.02    0.21
Lowest ``x`` over 2.2 ns of evaluation, all D low (V)           1.200   1.079
``x`` with Z held low, PCK and D0 high (V)                      0.089   0.078
==============================================================  ======  ======

The eight inputs' delays lie within 0.1 ps of each other at both corners,
because the extracted netlist lumps the wiring. D4 has the largest pin and D7
the smallest. Both evaluate delays meet the cell's 100 ps limit at typ, PCK
to Z by 9.6 ps and D to Z by 1.6 ps, and every D pin meets its 3.0 fF limit,
the largest by 0.07 fF.

The inputs are narrower than the first sizing because of the ring and the
pins. With 1.36 um inputs on commit 0fee2b7 the bench gave 98.0 ps from D1 and
2.99 fF on D1's pin, but the review's run of each input alone read up to 3.08
fF (D4), and the lower row of pins was 0.18 um from the rail. Moving that row
to 0.22 um takes 0.04 um of the inputs' height, and the 3.0 fF limit takes
another 0.02 um. The inverter nMOS went from 0.50 to 0.30 um in the same
change to recover part of the delay, which lengthens the precharge from 214.1
to 236.2 ps at typ. D to Z came out 0.4 ps longer in all.

Energy
------

The energy of a cycle is VDD times the charge drawn from the supply over
3 ns, from 50 ps before PCK rises with D0 high to 1.45 ns into the precharge
that follows. It includes the load's charge (6 fF x VDD², 8.6 fJ typ) and
most of the charging of ``f`` through D0 during precharge. The rest, drawn
over the next 8.5 ns, is listed apart. The PCK pin's charge is drawn from the
clock driver and is listed apart too.

=======================================================  ======  ======
Figure                                                   typ     slow
=======================================================  ======  ======
Supply energy, evaluate with D0 high and precharge (fJ)  55.7    45.2
Supply energy, the next 8.5 ns of that precharge (fJ)    1.9     1.9
Clock energy, PCK charge x VDD (fJ)                      16.3    12.6
Supply energy, 2.5 ns of evaluate with all D low (fJ)    -0.8    -0.6
=======================================================  ======  ======

With every input low, ``x`` does not discharge. The negative figure is the
charge that PCK rising returns to the supply through the precharge pMOS's
gate overlap, which the next precharge draws again.

The cycle energy at typ was compared once with a hand estimate, with
junction capacitance from the extracted areas and perimeters at the kit
model's zero-bias values (0.98 fF/um² and 0.025 fF/um) and gate overlap of
0.31 fF/um from the model's overlap length and oxide. ``x`` carries 13.7 fF
(5.7 fF of inverter gate, 2.7 fF of junction, 2.1 fF of wiring and 3.2 fF of
input overlap), which the precharge refills from VDD for 19.7 fJ. ``f``
carries 11.5 fF (4.0 fF of junction, 2.6 fF of wiring and 4.9 fF of overlap)
and charges to 0.73 V through D0, for 10.1 fJ. Z's 8.8 fF (the load, its
wiring, the keeper's gate and the inverter's drains) takes 12.7 fJ, and the
keeper's fight with the pull-down, about 0.1 mA for 35 ps, about 4 fJ. The
sum, about 47 fJ, lies 16 % under the simulated 55.7 fJ. The estimate leaves
out the inverter's crossover current while ``x`` passes its switching point
in either direction.

With an input high during precharge, ``f`` charges through that input
towards VDD less a threshold, so the supply current decays slowly after PCK
falls. It reaches the 1 uA of the plan's contention limit well within the
first nanosecond at both corners.

================================================  ======  ======
Supply current in precharge, D0 high              typ     slow
================================================  ======  ======
1 ns after PCK falls (nA)                         671     866
3 ns after PCK falls (nA)                         148     184
9 ns after PCK falls (nA)                         43      54
``f`` 1 ns after PCK falls (V)                    0.735   0.628
``f`` 9 ns after PCK falls (V)                    0.820   0.728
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

The figures were measured by ``signoff run signoff/strakel.toml --only
spec,faults`` on commit fa30dab, on the netlist that the run extracted from
the layout built at that commit (the cell's sources are those of d59a812).
The samples of the decay are the bench's other prints in the same run's logs
(build/signoff/strakel/spec/contention/typ and slow), and ``signoff sim
signoff/strakel.toml contention`` prints the same values.

=====================================================  ======  ======  ===========
Supply current in precharge, one D high (nA)           typ     slow    Limit
=====================================================  ======  ======  ===========
1 ns after PCK falls                                   665     857
10 ns after PCK falls                                  38.3    48.0
100 ns after PCK falls                                 3.75    6.00
1 us after PCK falls                                   0.575   2.30
10 us after PCK falls                                  0.287   2.16
100 us after PCK falls (spec row ``contention``)       0.282   2.16    at most 1000
Initial operating point, the same state                0.282   2.16
=====================================================  ======  ======  ===========

The eight inputs give the same current to six digits at every sample,
because each input lies between the same ``x`` and ``f`` nets with the same
width while the others hold their gates at VSS. The bench keeps all eight so
that a change to one input's path is still judged.

``f`` first charges towards VDD less a threshold, and then ever more slowly
through the input in weak inversion, so the current falls roughly as 1/t until
it meets the leakage floor. At typ it stands 1.7 % above the floor 10 us after
PCK falls. At slow the leakage is 7.6 times larger and the floor is reached
within 10 us. The check bench's 671 and 866 nA at 1 ns (see Energy) are
averages from 0.9 to 1.1 ns, while this bench samples the instant.

The bench integrates with the Gear method and a charge tolerance of
1e-18 C. With ngspice's default of 10 fC, which exceeds the charge on
``f``, the timestep ran long while ``f`` charged and the samples up to 1 us
came out as much as three times low at slow. In scratch runs the
trapezoidal method gave some samples after the first few nanoseconds with the
wrong sign. With the bench's settings the samples up to 1 us lie within 1 % of
scratch runs whose timestep was held to 10 ps.

The current 100 us after PCK falls was compared once with two other
figures. The bench's initial operating point, a DC solution of the same
state on the same netlist, agrees with it to within 0.001 % at both corners,
so the decay is over. A hand calculation from the kit models' off currents
accounts for the value. With an input high in precharge, ``x`` is at VDD and
Z at VSS, so two devices are off across a large voltage: the output
inverter's pMOS MIP, with VDD across it, and the foot MF, with the voltage of
``f`` across it. ``f`` settles where the high input's current in weak
inversion equals the foot's leakage, at 0.995 V typ and 0.873 V slow in a
scratch operating point of the same state on the same netlist (the bench
does not probe ``f``, which the planted fault below removes). The off
currents per um of width are those of a single sg13_lv device with
L = 0.13 um and VGS = 0 V, read from a scratch operating point of the kit
models at each corner.

==================================================  ======  ======
Hand calculation                                    typ     slow
==================================================  ======  ======
pMOS off current, VDS = -VDD (pA/um)                42.0    390
nMOS off current, VDS at ``f`` (pA/um)              20.4    153
MIP, 3.42 um (pA)                                   143.8   1334
MF, 5.46 um (pA)                                    111.3   835
Sum (nA)                                            0.255   2.169
Bench, 100 us after PCK falls (nA)                  0.282   2.159
==================================================  ======  ======

The sum lies 10 % under the bench at typ and 0.5 % over it at slow. It
leaves out gate leakage, which the scratch operating point puts at 15 pA
into PCK and 10 pA into the low inputs at typ (5 and 4 pA at slow), and the
leakage of the reverse-biased junctions on ``x``.

With the foot removed from the layout and the schematic (the planted fault
``dor8_foot_removed``), the high input pulls ``x`` against the precharge
pMOS. In a scratch operating point at typ ``x`` falls to 0.12 V, Z rises and
the keeper turns off. The same signoff run's fault copy read 206 uA typ and
118 uA slow, so spec row ``contention`` fails.

Comparison with a static OR8
----------------------------

The static OR8 of the kit is two sg13g2_nor4_1 into one sg13g2_nand2_1, of
29.0 um² (2 x 10.886 + 7.258 um²). ``strakel compare`` reads its delay from
the kit's Liberty (doc/comparison.rst): the switching input and nand2_1 pin
give 99.8 to 120.6 ps typ and 142.5 to 169.9 ps slow, the slowest being D4
(sg13g2_nor4_1's A into sg13g2_nand2_1's B). benches/or8_static.sp runs the
kit's own netlists of the same three cells with dor8_k2's input ramp and load,
and D0 switching (nor4_1's A into nand2_1's A), run from build/bench/or8_typ
and build/bench/or8_slow in the same way. D0 is not the slowest static input:
benches/kit_chains.sp gives 116.5 ps typ and 163.3 ps slow for D4
(doc/comparison.rst), against which dor8_k2 rises 18.1 ps sooner at typ and
29.5 ps sooner at slow.

=======================================  ============  ===========  ============  ===========
Figure                                   dor8_k2 typ   OR8 typ      dor8_k2 slow  OR8 slow
=======================================  ============  ===========  ============  ===========
Area (um²)                               54.432        29.0
Input to Z rising (ps)                   98.4          112.6        133.8         157.1
PCK to Z rising (ps)                     90.4                       136.2
Input to Z falling (ps)                                255.5                      393.4
Input pin, charge over the swing (fF)    2.93          3.56         2.83          3.35
Energy per toggle (fJ)                                 15.8                       12.8
Energy per rise and fall (fJ)            72.0          31.5         57.8          25.5
=======================================  ============  ===========  ============  ===========

dor8_k2's figure per rise and fall is the supply energy of one evaluate and
precharge cycle plus the clock energy. The static figures are VDD times the
supply charge over 2 ns after each input edge, load included.

dor8_k2's figures are for its slowest input and largest pin. It rises 14.2 ps
sooner than the static OR8 in the same bench at typ (13 %) and 23.3 ps sooner
at slow, and 1.4 ps sooner than the fastest switching input of the Liberty
reading at typ. It takes 1.88 times the area and 2.3 times the energy per rise
and fall. Its falling edge belongs to the precharge, which the clocking puts
in the other half of the period.

The kit netlists through the bench land within 3.3 % of the Liberty reading
for the same input and pin (112.6 against 115.3 ps typ, 157.1 against
162.5 ps slow), so the bench's edges, thresholds and sense are the Liberty's.
The bench reads sg13g2_nor4_1's A pin at 3.56 fF against 2.99 fF in its
Liberty, because the charge over the full swing includes the Miller charge of
the switching output. dor8_k2's D pin is measured the same way.

Hand estimate
-------------

D rising to Z rising was compared once with a hand estimate. ``x`` carries
about 13 fF (3.7 um of inverter gate at the 1.54 fF/um of sg13g2_inv_1's
input, about 4 fF of input drains, 1.5 fF of precharge and keeper drains and
2.1 fF of extracted wiring). One 1.30 um input in series with the 5.46 um
foot drives like a 1.05 um nMOS, and the keeper takes back about a quarter of
that, which leaves about 1.07 times sg13g2_inv_1's 0.74 um nMOS. In the kit's
typ Liberty sg13g2_inv_1 falls in 79 ps into 13/1.07 = 12.2 fF at 96.6 ps
input slew, with a 57 ps fall slew. The inverter switches at 0.708 V (a DC
sweep of MIP and MIN), 0.108 V above VDD/2, which ``x`` reaches about 9 ps
before VDD/2. The inverter's 3.42 um pMOS is 3.05 times sg13g2_inv_1's, so
its 7.8 fF of load (6 fF, 0.9 fF of Z wiring and the keeper's gate) acts like
2.55 fF on sg13g2_inv_1, which rises in 35 ps from a 57 ps edge. The sum,
about 105 ps, lies 7 % above the simulated 98.4 ps. The Liberty values were
read with the same scratch script, and the switching point comes from a DC
sweep in a scratch deck.

Liberty views
-------------

lib/typ/dor8_k2.lib and lib/slow/dor8_k2.lib were written by ``strakel char`` on
commit 673c4a0 from the netlist that ``signoff extract`` wrote on the same
commit. The figures below are their table entries at 96.6 ps input slew and
6 fF load. Energy is the internal energy of the output's edge, without the
load's C V². The constraint figures are the entries at 18.6 ps on both pins,
which the specify block of verilog/dor8_k2.v carries. signoff's liberty and arcs
checks simulate these tables again.

===============================================  ======  ==============  =============  ===============  ===============  ==============  ================
Arc                                              Output  Delay typ (ps)  Slew typ (ps)  Energy typ (fJ)  Delay slow (ps)  Slew slow (ps)  Energy slow (fJ)
===============================================  ======  ==============  =============  ===============  ===============  ==============  ================
PCK to Z, one of 8 states                        rise    90.4            20.1           13.54            136.3            31.1            10.96
PCK to Z, one of 8 states                        fall    236.2           85.2           33.10            360.1            142.8           26.80
PCK to Z, D0 & D1 & D2 & D3 & D4 & D5 & D6 & D7  rise    69.5            15.9           12.12            95.3             23.0            9.31
PCK to Z, D0 & D1 & D2 & D3 & D4 & D5 & D6 & D7  fall    261.3           84.6           38.67            395.6            141.7           31.19
D0 to Z                                          rise    98.4            20.1           16.07            133.8            31.1            12.27
===============================================  ======  ==============  =============  ===============  ===============  ==============  ================

D1 to D7 share D0's table and are left out. Each input was run at the stated point and the
four grid corners, and the table is that of the slowest (README, Characterisation).

=========================================  ==============  ==============
Figure                                     typ             slow
=========================================  ==============  ==============
Leakage, mean of the states (nW)           0.410           2.117
Leakage, least and most (nW)               0.241 to 0.683  0.763 to 3.639
Input capacitance, D0 to D7, largest (fF)  2.44            2.40
Input capacitance, PCK (fF)                11.19           10.71
D0 setup to PCK rising, D0 falling (ps)    -45.3           -65.8
=========================================  ==============  ==============

The comparison with two sg13g2_nor4_1 into sg13g2_nand2_1, read by ``strakel compare`` on commit
673c4a0 from the same Liberty and the kit's at the same slew and load
(doc/comparison.rst defines the figures), is:

=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
Cell     Corner  Side            Area (um2)  Rise (ps)  Rise arc                            Fall (ps)  Fall arc                                    Energy (fJ)  Leakage (nW)
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
dor8_k2  typ     strakel         54.432      98.4       D0 rise to Z                        261.3      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  63.4         0.410
dor8_k2  typ     kit nor4_nand2  29.030      120.6      D4 rise to Z                        252.2      D4 fall to Z                                31.2         0.281
dor8_k2  slow    strakel         54.432      136.3      PCK rise to Z when one of 8 states  395.6      PCK fall to Z when D0&D1&D2&D3&D4&D5&D6&D7  49.1         2.117
dor8_k2  slow    kit nor4_nand2  29.030      169.9      D4 rise to Z                        383.9      D4 fall to Z                                24.9         1.212
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============

signoff does not simulate the setup of D against PCK, because its input
sequences keep D monotonic while PCK is high. It was compared once with a
second simulation. benches/dor8_k2_setup.sp drops D0 at the Liberty's first
entry (18.6 ps on both pins), 30 % short of it and 100 ps earlier, each into
its own copy of the cell, and was run on the netlist extracted at commit 673c4a0 with ``ngspice -b``
in one thread from build/bench/dor8_k2_setup_typ and, with its corner lines
and the entry set for the slow corner, from build/bench/dor8_k2_setup_slow.

======================  ==========  ==========
Z peak (mV)             typ         slow
======================  ==========  ==========
at the entry            48.6        42.2
30 % short of it        1196        1071
100 ps earlier          10.0        10.9
======================  ==========  ==========

At the entry Z stays under the 10 % of the supply that the characterisation
allows, and 30 % short of it the cell evaluates falsely and Z ends high.

Misses
------

The plan's target for the evaluate is 70 ps at typ. dor8_k2 takes 90.4 ps
from PCK and 98.4 ps from D, so the target is missed by 20 and 28 ps. The
input width, which sets most of the delay, is held by the D pin's 3.0 fF and
by the ring's height: the pins need two rows under the diffusion, and the
nFET gates must stay 0.33 um under the top bar.

The area is 54.432 um² against the limit of 50 um² for this step. Eight
contacted inputs in one strip take 4.38 um, and the ring with its edge strips
adds 2.26 um, so 6.64 um is the least width, and 6.72 um (14 sites, 50.80 um²)
the least on the site grid. At 6.72 um a row of four input bars, each 1.07 um
long with 0.19 um between them so that every bar keeps two access columns at
every placement, needs 4.85 um, while the ring's side bars leave 4.66 um of
Metal1 between them (0.18 um from each), so the cell was drawn at 7.20 um.

The ``x`` and ``f`` jumpers cross the VDD rail in Metal2. The platform's
power grid (pdn.tcl for ihp-sg13g2) joins the Metal1 rails to TopMetal1
stripes every 75.6 um with via stacks whose Metal2 covers the rail for
1.84 um, and neither pdngen nor the detailed router reports a stack placed
over a cell's Metal2 obstruction. Under a stripe the stack shorts VDD to
``x`` or ``f``. lbbit_1's strips and ckpd_4's PCK jumper cross the rail in
the same way. A poly crossing for ``f`` would add some tens of ohms to the
evaluate path, whose margin at typ is 1.6 ps, so the cell keeps the jumpers,
and cmp16's flow (step 5) must keep the stacks off these cells. This is a
listed miss.
