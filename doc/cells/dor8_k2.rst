dor8_k2
=======

dor8_k2 is a footed dynamic OR of eight inputs with a strong keeper. It is the
large precharged NOR gate and output inverter that produce the final output of
the look-behind comparator in *CMOS Comparators for High-Speed and Low-Power
Applications* (Section IV), redrawn for SG13G2 at 1.2 V. Each input is one
``LT_i & EQ_i`` term, computed during precharge.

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

Every signal pin is a vertical Metal1 bar 0.26 um wide, centred on a track
of the tech LEF's 0.48 um Metal2 pitch. The router uses a 0.42 um pitch, and
``strakel pins dor8_k2`` finds no Metal2 access column for D0 to D7 and PCK at
their worst placement (Z has three). This misses the plan's pin rule and is
listed in signoff/pending.

Devices
-------

All devices are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. Names are
those of the schematic.

=====  ====  ===========  ===================================================
Name   Type  W (um)       Reason
=====  ====  ===========  ===================================================
M0-M7  nMOS  0.80         With the foot, one input sinks twice the keeper
                          current with ``x`` at VDD/2 at both corners. A
                          single 0.80 um finger leaves room for the gate pads
                          between the diffusion and the NWell.
MF     nMOS  2.40 (3 x    Three times one input, so the series path is set
             0.80)        by the input device. It cuts the supply path while
                          PCK is low.
MP     pMOS  0.80         Restores ``x`` within 125 ps of PCK falling at the
                          slow corner.
MK     pMOS  0.60         The strong keeper required of this cell. It is the
                          only device that differs between dor8_k2, dor8_k1
                          and dor8_nk.
MIP    pMOS  1.60 (2 x    Drives Z high into 6 fF. A wider device loads
             0.80)        ``x`` and gains little, because the fall of ``x``
                          sets most of the delay.
MIN    nMOS  0.60 (2 x    Pulls Z low at precharge. It only sets the
             0.30)        precharge delay, so it is kept small to load ``x``
                          lightly.
=====  ====  ===========  ===================================================

A width given as fingers is drawn as parallel fingers in the layout and is one
device of the total width in the schematic. LVS merges parallel devices before
it compares sizes.

Layout
------

The cell is 9.60 um wide (20 sites) and 7.56 um high, and its area is
72.576 um². Every device sits in the lower row. The upper row carries only its
VSS rail and ties.

The eight inputs and the foot share one n diffusion in the lower nMOS band,
with the foot fingers at the left end. Gates run vertically, 0.80 um wide from
y = 0.48 um. The ``f`` contacts sit low and are joined by a Metal1 bus at
y = 0.44 um. The ``x`` contacts sit high and are joined by a Metal1 bus at
y = 1.00 um that runs right to the output stage. The VSS contacts of the inner
foot fingers reach the rail through a Metal1 route above the ``f`` contacts.
The gate pads lie in one row above the diffusion, and each input pin rises
from its pad. The pads drift against the 0.51 um gate pitch so that every pin
lands on a 0.48 um Metal2 track. A poly line carries PCK from the foot fingers above
the pads to the precharge gate and to the PCK pin.

The precharge pMOS and the keeper share one ``x`` drain in the lower pMOS
band. The keeper stands on its own diffusion with contact pads 0.30 um high,
so a keeper of 0.30 um, 0.15 um or none fits the same place with nothing else
moved. Its width is the one variable ``keeper_width`` at the top of the
template. The output inverter has two fingers in each band on two shared
poly lines, and the Z pin is the wire between its drains.

Guard ring
----------

The pull-down network is enclosed on three sides by contacted p+ tied to VSS.
The ptap strip under the lower VSS rail is the bottom side. Two p+ bars
0.30 um wide, each with two cuts and a Metal1 strap to the rail, form the left
and right sides, from y = 0 to 1.42 um. The side facing the NWell is open, so
the ring is not closed.

A top bar does not fit under a pull-down network that can be wired in Metal1.
The bar must keep 0.24 um from the NWell (NW.f), and its pSD, which Magic
draws 0.03 um beyond the diffusion, must be 0.31 um wide (pSD.a) and 0.31 um
from the pMOS band's pSD at y = 1.76 um (pSD.b). Its diffusion can therefore
occupy y = 1.17 to 1.42 um at most, which is too narrow for a cut. The nFET gates
must then end at y = 0.84 um (pSD.j) and the n diffusion at y = 0.96 um
(Act.b). Along the strip the ``x`` and ``f`` contacts alternate, so one of the
two nets needs a Metal1 bus below the other's contacts. That bus lies at
y = 0.44 um or higher, 0.22 um from the VSS rail (M1.e), which puts the
contacts above it at y = 0.78 um and their diffusion up to y = 1.01 um, above
the 0.96 um limit. A poly jumper cannot replace the bus, because a poly
contact needs 0.14 um from diffusion (Cnt.e). Splitting the inputs between
the two nMOS bands does not help, because poly cannot cross the ntap strip
and Metal1 cannot cross the VDD rail. A closed ring would need Metal2 over
the network, which the library keeps out of its cells.

Characteristics
---------------

The figures below are from the extracted netlist with 100 ps input ramps
(0 to 100 %), 6 fF on Z and delays taken at VDD/2. The typ corner is tt,
1.20 V, 25 °C and the slow corner is ss, 1.08 V, 125 °C.

==============================================================  ======  ======
Figure                                                          typ     slow
==============================================================  ======  ======
PCK rising to ``x`` falling, D0 high (ps)                       68      102
PCK rising to Z rising, D0 high (ps)                            120     191
D1 rising to Z rising, PCK high (ps)                            116     179
PCK falling to ``x`` rising (ps)                                88      124
PCK falling to Z falling (ps)                                   154     234
Highest Z over 2.4 ns of evaluation, all D low (mV)             0.8     0.2
Lowest ``x`` over 2.4 ns of evaluation, all D low (V)           1.197   1.074
``x`` with Z held low, PCK and D0 high (V)                      0.177   0.161
One input path with ``x`` at VDD/2 (uA)                         225     123
Keeper with ``x`` at VDD/2 (uA)                                 105     61
Supply current in precharge, D0 high, DC (nA)                   0.15    0.98
Supply current 1.5 to 2.05 ns into precharge, D0 high (uA)      0.16    0.19
==============================================================  ======  ======

The evaluate delay misses the 70 ps target of the plan. With 20 ps ramps
the same netlist gives 101 ps typ from PCK to Z, so most of the delay is the
cell's own and not the input ramp.

With an input high during precharge, ``f`` charges through that input towards
VDD less a threshold (0.77 V typ and 0.66 V slow, 2 ns after PCK falls). The
supply current therefore decays from a few microamperes shortly after PCK
falls to the figure in the table, and reaches the DC leakage only later. A
supply current measurement must start late enough in the precharge phase.

The layout figures were made by ``signoff run signoff/strakel.toml --only
drc,abutment,lvs,pex,lef,original`` on commit 7346ab5, in which every
dor8_k2 item passed. The characteristics were made on the same commit by
``signoff extract signoff/strakel.toml dor8_k2`` followed by
``ngspice -b`` on benches/dor8_k2_check.sp, run from build/dor8_k2_check/typ
and, with the three corner lines of the deck set to mos_ss, 1.08 V and
125 °C, from build/dor8_k2_check/slow. The currents at ``x`` = VDD/2 come from
the device pair in the same deck at the drawn sizes. The 20 ps figure comes
from the same deck with ``edge = 20p``.

PCK rising to Z rising was compared once with a hand estimate. ``x`` carries
about 12 fF (eight input drains, the precharge and keeper drains, the
inverter's 2.2 um of gate and 7.1 fF of extracted wiring shared with Z). With
one input path sinking 225 uA against the keeper's 105 uA at ``x`` = VDD/2,
``x`` falls to VDD/2 in about 12 fF x 0.6 V / 120 uA = 60 ps, and the
inverter's 1.6 um pMOS adds about 45 ps into 6 fF (scaled from sg13g2_inv_1
in the kit's typ Liberty), so about 105 ps in all against the simulated
120 ps.

The two currents at ``x`` = VDD/2 were measured a second time with a DC
operating point of the same device paths at typ (keeper 0.60 um, input
0.80 um in series with the 2.40 um foot), which gave 105.1 and 225.5 uA,
equal to the transient figures above. The level of ``x`` with Z held low
was found again with a DC operating point of the keeper, the precharge pMOS
(off), one input and the foot, without the extracted wiring: 0.172 V typ and
0.156 V slow, against 0.177 V and 0.161 V from the bench. The supply current
in precharge has not yet been compared with a second method.
