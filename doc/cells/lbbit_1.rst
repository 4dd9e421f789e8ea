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

The signal pins are on Metal1. A, B and G are in the lower row, EQI and EQO
in the upper row. They were placed for the tech LEF's 0.48 um Metal2 pitch.
Against the router's 0.42 um pitch, ``strakel pins lbbit_1`` finds at least
two Metal2 access columns at every placement only for B. A, EQO and EQI keep
one and G none at their worst placement. This misses the plan's pin rule and
is listed in signoff/pending.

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

=============================  =============  ================================================
Figure                         Value          Run
=============================  =============  ================================================
lbbit_1.area_um2               47.174 um2     ``signoff run signoff/strakel.toml`` on commit 7346ab5
lbbit_1.wiring_fF              9.31 fF        the same run
=============================  =============  ================================================

Timing
------

Delays were measured with benches/lbbit_1_check.sp on the netlist written by
``signoff extract signoff/strakel.toml lbbit_1`` on commit 881bb6d, at typ
(tt, 1.20 V, 25 C). Every input is a linear ramp of 96.6 ps from 20 to 80 %
(the kit Liberty's slew index), and
G and EQO each carry 6 fF. Delays are taken at 50 %. The same run applies all
eight codes of A, B and EQI and finds G and EQO correct for each.

===========================  ==============  ==============  ================
Arc                          Output rise     Output fall     Side inputs
===========================  ==============  ==============  ================
A to eql                     128 ps          140 ps          B = 0, EQI = 1
B to eql                     145 ps          172 ps          A = 0, EQI = 1
EQI to EQO                   109 ps          92 ps           A = B = 0
EQI to G                     112 ps          95 ps           A = 0, B = 1
B to G                       231 ps          169 ps          A = 0, EQI = 1
===========================  ==============  ==============  ================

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
50 ps plus 65 ps, or 115 ps. The simulated 92 ps lies within 25 % of that.
