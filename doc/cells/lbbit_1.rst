lbbit_1
=======

lbbit_1 is one bit slice of the look-behind comparator of *CMOS Comparators
for High-Speed and Low-Power Applications* (Section IV). It is static CMOS and
settles while the dynamic cells precharge. The slice compares its operand bits
A and B and passes the equal-so-far signal on from the more significant slice.
G is asserted when this is the first bit, counted from the most significant
end, at which A is 0 and B is 1.

Function
--------

.. code-block:: text

   lt  = !A & B          LT_i
   eql = A ~^ B          Equal_i
   G   = lt & EQI
   EQO = eql & EQI

The inner nets ``lt`` and ``eql`` carry these names in the schematic and in the
extracted netlist, so Table I of the paper can be read by probing them.

The circuit has 28 devices. Two inverters make ``an`` and ``bn``. The NOR gates
``lt = NOR(A, bn)`` and ``gt = NOR(an, B)`` feed ``eql = NOR(lt, gt)``. G and
EQO are each a NAND2 followed by an inverter. In both NAND gates the EQI
transistor is placed next to the output, because EQI arrives last along the
ripple and its series node is then already discharged.

Pins
----

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
A      input      operand bit A
B      input      operand bit B
EQI    input      equal so far, from the more significant slice
G      output     ``!A & B & EQI``
EQO    output     ``EQI & (A ~^ B)``, to the less significant slice
VDD    supply     Metal1 rail at y = 3.78 um
VSS    ground     Metal1 rails at y = 0 and y = 7.56 um
=====  =========  ==================================================

The signal pins are horizontal Metal1 bars, A, B and G in the lower row and
EQI and EQO in the upper row. G and EQO are joined to the vertical strip
between the output inverter's drain contacts. The table gives each bar, the
first and last track positions on it (x on the 0.06 um grid) at which a Via1
keeps the Metal1 spacing to other Metal1 and the Metal2 spacing to the cell's
Metal2, and the least number of access columns that ``strakel pins lbbit_1`` counts over the seven offsets of the
router's 0.42 um Metal2 tracks against the 0.48 um site grid, unflipped and
flipped in x.

=====  ==============  ==============  ==================  ===============
Pin    Bar x (um)      Bar y (um)      Via1 centres x      Least columns
=====  ==============  ==============  ==================  ===============
A      1.775 to 2.700  1.980 to 2.205  1.80 to 2.64        2
B      0.985 to 4.965  1.575 to 1.785  1.14 to 4.14        5
G      5.160 to 6.110  1.190 to 1.400  5.16 to 6.06        2
EQO    0.130 to 1.060  5.775 to 5.985  0.18 to 1.02        2
EQI    1.800 to 5.325  5.775 to 5.985  1.80 to 4.86        2
=====  ==============  ==============  ==================  ===============

The Via1 centres of B and EQI leave out the tracks near the Metal2 strips
listed under Layout. A span of at least 0.78 um clear of them holds two
tracks of every offset, which is what A, G, EQO and the left end of EQI
provide. Every column counted also has a Metal2 path clear of the cell's own
Metal2 to the top or bottom cell edge, so every pin meets the plan's pin
rule. The bars end 0.13 um inside the cell sides, as the kit's pins do.

Devices
-------

Every device has L = 0.13 um. The lower row holds the two inverters, the lt and
gt NOR gates and the G inverter. The upper row holds the eql NOR gate, both
NAND gates and the EQO inverter.

=========  ============  ======  ====================================================
Device     Type          W (um)  Reason
=========  ============  ======  ====================================================
N_AN       sg13_lv_nmos  0.60    inverter for an, on the three-stage path A to eql
P_AN       sg13_lv_pmos  1.00    inverter for an, drives the gt NOR pull-up stack
N_BN       sg13_lv_nmos  0.60    inverter for bn, on the three-stage path B to eql
P_BN       sg13_lv_pmos  1.00    inverter for bn, drives the lt NOR pull-up stack
N_LT_A     sg13_lv_nmos  0.60    parallel pull-down of lt, row diffusion height
N_LT_BN    sg13_lv_nmos  0.60    parallel pull-down of lt, row diffusion height
P_LT_BN    sg13_lv_pmos  1.00    series pull-up of lt, widest that fits the row
P_LT_A     sg13_lv_pmos  1.00    series pull-up of lt, widest that fits the row
N_GT_AN    sg13_lv_nmos  0.60    parallel pull-down of gt, row diffusion height
N_GT_B     sg13_lv_nmos  0.60    parallel pull-down of gt, row diffusion height
P_GT_B     sg13_lv_pmos  1.00    series pull-up of gt, widest that fits the row
P_GT_AN    sg13_lv_pmos  1.00    series pull-up of gt, widest that fits the row
N_EQL_LT   sg13_lv_nmos  0.60    parallel pull-down of eql, row diffusion height
N_EQL_GT   sg13_lv_nmos  0.60    parallel pull-down of eql, row diffusion height
P_EQL_LT   sg13_lv_pmos  1.00    series pull-up of eql, widest that fits the row
P_EQL_GT   sg13_lv_pmos  1.00    series pull-up of eql, widest that fits the row
N_GN_LT    sg13_lv_nmos  0.60    series pull-down of the G NAND, widest that fits
N_GN_EQI   sg13_lv_nmos  0.60    series pull-down next to the output, on the EQI path
P_GN_LT    sg13_lv_pmos  1.00    parallel pull-up, kept at the row height
P_GN_EQI   sg13_lv_pmos  1.00    parallel pull-up on the EQI path
N_G        sg13_lv_nmos  0.60    output inverter, drives the G load
P_G        sg13_lv_pmos  1.00    output inverter, drives the G load
N_EQN_EQL  sg13_lv_nmos  0.60    series pull-down of the EQO NAND, widest that fits
N_EQN_EQI  sg13_lv_nmos  0.60    series pull-down next to the output, on the ripple
P_EQN_EQL  sg13_lv_pmos  1.00    parallel pull-up, kept at the row height
P_EQN_EQI  sg13_lv_pmos  1.00    parallel pull-up on the ripple
N_EQO      sg13_lv_nmos  0.60    output inverter, drives the next slice and the load
P_EQO      sg13_lv_pmos  1.00    output inverter, drives the next slice and the load
=========  ============  ======  ====================================================

Two limits set the widths. Every nMOS channel must stay 0.30 um from the p+
implant of the substrate ties (pSD.j), and the space between the n and p
diffusion holds three lanes of poly contacts and the B and EQI pins at
y = 1.68 um. That leaves 0.60 um for the nMOS and 1.00 um for the pMOS. The
series devices are already at these limits. The parallel devices are drawn at
the same height so each row has one diffusion height. A schematic-level sizing
sweep with output inverters of twice this width gave a slower EQI path, because
the NAND gate then drives more gate capacitance.

Layout
------

The cell is 6.24 um wide (13 sites) on DoubleSite and uses both rows. The nets
``lt``, ``gt`` and ``gn`` cross the VDD rail on Metal2, and ``eql`` uses a short
Metal2 link inside the upper row because the EQI pin occupies the Metal1 lane
between its n and p contacts. The an, eqn and eql gate inputs are reached from
both diffusions through one poly line each, with a contact above and below the
pin lane.

The four Metal2 strips are 0.20 um wide and belong to no pin, so the LEF lists
them as Metal2 obstructions. The router cannot use Metal2 over them, and its
Metal2 wires must keep 0.21 um from them.
The three strips across the VDD rail can be shorted to VDD by the Metal2 of
the power grid's via stacks under a TopMetal1 stripe, which the flow does not
check against cell obstructions. This is the pending row
plan:block:rail_metal2 (doc/design_review.rst G5).

=====  ==============  ==============
Net    x (um)          y (um)
=====  ==============  ==============
lt     2.95 to 3.15    1.13 to 6.43
gt     4.48 to 4.68    0.78 to 5.63
gn     5.20 to 5.40    1.93 to 6.78
eql    3.82 to 4.02    4.96 to 6.78
=====  ==============  ==============

=================  ==========  ==============================================================================
Figure             Value       Run
=================  ==========  ==============================================================================
lbbit_1.area_um2   47.174 um2  ``signoff run signoff/strakel.toml --only drc,abutment,lvs,pex,lef,original``
                               on commit 0c7779f
lbbit_1.wiring_fF  9.53 fF     the same run
=================  ==========  ==============================================================================

The longer pin bars raised the wiring capacitance from 9.31 fF (the same run on
commit c988baa) to 9.53 fF.

Timing
------

Delays were measured with benches/lbbit_1_check.sp on the netlist written by
``signoff extract signoff/strakel.toml lbbit_1`` on commit 0c7779f, at typ
(tt, 1.20 V, 25 C) from build/bench/typ and at slow (ss, 1.08 V, 125 C) from
build/bench/slow, with the bench's three corner lines set to mos_ss, 1.08 and
125. Every input is a linear ramp of 96.6 ps from 20 to 80 % (the kit
Liberty's slew index), and G and EQO each carry 6 fF. Delays are taken at half
the supply. Each run applies all eight codes of A, B and EQI and finds G and
EQO correct for each.

===========  ========  ========  =========  =========  ================
Arc          typ rise  typ fall  slow rise  slow fall  Side inputs
===========  ========  ========  =========  =========  ================
A to eql     128 ps    140 ps    187 ps     208 ps     B = 0, EQI = 1
B to eql     145 ps    172 ps    215 ps     257 ps     A = 0, EQI = 1
EQI to EQO   110 ps    93 ps     158 ps     132 ps     A = B = 0
EQI to G     113 ps    95 ps     161 ps     135 ps     A = 0, B = 1
B to G       232 ps    169 ps    356 ps     256 ps     A = 0, EQI = 1
===========  ========  ========  =========  =========  ================

Rise and fall name the edge of the output (eql, EQO or G). The redrawn pins
moved the typ delays by at most 1.3 ps from the netlist of commit c988baa.

The targets for this slice were about 80 ps from A or B to eql, 50 ps from EQI
to EQO and 70 ps to G. All three are missed. Note that a kit sg13g2_inv_1
alone takes about 58 ps into 6 fF at 96.6 ps input slew (interpolated from the
kit's typ Liberty), so the two-stage EQI paths cannot reach 50 ps by sizing. B reaches eql through three
stages (bn, lt, eql).

The EQI to EQO fall was compared once with an estimate from the kit's typ
Liberty. sg13g2_inv_1 (0.74 and 1.12 um) takes 59 ps rising and 57 ps falling
into 6 fF at 96.6 ps input slew. The EQO path is a NAND2 rising into about
4.5 fF (the EQO inverter's gates, its own drains and wiring) followed by an
inverter falling into 6 fF with a narrower nMOS (0.60 um), which gives about
50 ps plus 65 ps, or 115 ps. The simulated 93 ps lies within 25 % of that.

Liberty views
-------------

lib/typ/lbbit_1.lib and lib/slow/lbbit_1.lib were written by ``strakel char`` on
commit 673c4a0 from the netlist that ``signoff extract`` wrote on the same
commit. The figures below are their table entries at 96.6 ps input slew and
6 fF load. Energy is the internal energy of the output's edge, without the
load's C V². The constraint figures are the entries at 18.6 ps on both pins,
which the specify block of verilog/lbbit_1.v carries. signoff's liberty and arcs
checks simulate these tables again.

====================  ======  ==============  =============  ===============  ===============  ==============  ================
Arc                   Output  Delay typ (ps)  Slew typ (ps)  Energy typ (fJ)  Delay slow (ps)  Slew slow (ps)  Energy slow (fJ)
====================  ======  ==============  =============  ===============  ===============  ==============  ================
A to G                rise    199.7           41.4           15.16            301.9            64.8            12.11
A to G                fall    142.7           33.2           10.54            207.6            54.9            8.59
B to G                rise    232.3           41.3           11.43            356.4            64.8            9.27
B to G                fall    169.4           33.2           15.62            255.6            55.0            12.71
EQI to G              rise    112.6           40.4           1.26             161.4            63.1            1.20
EQI to G              fall    95.5            33.3           10.13            134.7            54.1            8.14
A to EQO, (B & EQI)   rise    220.0           40.4           10.54            333.2            63.4            8.59
A to EQO, (B & EQI)   fall    216.2           33.2           15.16            327.1            55.0            12.11
A to EQO, (!B & EQI)  rise    226.3           40.4           20.15            347.2            63.4            16.22
A to EQO, (!B & EQI)  fall    213.5           33.2           15.69            326.4            54.9            12.70
B to EQO, (A & EQI)   rise    205.4           40.4           12.56            310.6            63.4            10.35
B to EQO, (A & EQI)   fall    188.6           33.2           23.49            288.9            54.9            18.55
B to EQO, (!A & EQI)  rise    243.5           40.4           15.62            376.2            63.4            12.71
B to EQO, (!A & EQI)  fall    247.6           33.2           11.43            379.7            54.9            9.27
EQI to EQO            rise    110.1           40.3           1.82             157.8            63.0            1.66
EQI to EQO            fall    93.3            33.5           9.25             132.1            54.3            7.37
====================  ======  ==============  =============  ===============  ===============  ==============  ================

================================  ==============  ==============
Figure                            typ             slow
================================  ==============  ==============
Leakage, mean of the states (nW)  0.525           2.736
Leakage, least and most (nW)      0.488 to 0.606  2.289 to 3.498
Input capacitance, A (fF)         5.66            5.45
Input capacitance, B (fF)         6.60            6.40
Input capacitance, EQI (fF)       5.23            5.08
================================  ==============  ==============

The comparison with the xor2_nor2b equivalent, read by ``strakel compare`` on commit
673c4a0 from the same Liberty and the kit's at the same slew and load
(doc/comparison.rst defines the figures), is:

=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
Cell     Corner  Side            Area (um2)  Rise (ps)  Rise arc                            Fall (ps)  Fall arc                                    Energy (fJ)  Leakage (nW)
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============
lbbit_1  typ     strakel         47.174      243.5      B fall to EQO when (!A&EQI)         247.6      B rise to EQO when (!A&EQI)                 35.7         0.525
lbbit_1  typ     kit xor2_nor2b  38.102      190.1      A fall to EQO when !B               163.2      A rise to EQO when !B                       31.9         0.479
lbbit_1  slow    strakel         47.174      376.2      B fall to EQO when (!A&EQI)         379.7      B rise to EQO when (!A&EQI)                 29.0         2.736
lbbit_1  slow    kit xor2_nor2b  38.102      283.7      A fall to EQO when !B               242.6      B rise to EQO when !A                       25.6         2.221
=======  ======  ==============  ==========  =========  ==================================  =========  ==========================================  ===========  ============

A and B reach EQO through two timing groups each, one for each sense, with
their own ``when``. OpenSTA gives both groups of one related pin the same
weight in its power report, so a toggling A or B is reported at the mean of
the two states' energies, whatever the duty of the other input.
