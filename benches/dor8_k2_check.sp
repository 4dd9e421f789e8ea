* dor8_k2 check on the extracted netlist: evaluate, keeper hold, precharge, pin charge, cycle energy and precharge current

* typ corner; the slow run uses mos_ss, vdd = 1.08 and .temp 125 on these three lines
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25

.include ../../extracted/dor8_k2.spice

* every input is a linear ramp of 96.6 ps from 20 to 80 %, the kit Liberty's slew index
.param ramp = {96.6p / 0.6}
.param load = 6f
.param half = {vdd / 2}

* D0 is high through the first evaluate and the 9.5 ns precharge after it; D1 rises 2.5 ns into the second evaluate
vdd vdd 0 {vdd}
vpck pck 0 pwl(0 0 1.0n 0 '1.0n+ramp' {vdd} 2.5n {vdd} '2.5n+ramp' 0 12.5n 0 '12.5n+ramp' {vdd} 16.0n {vdd} '16.0n+ramp' 0)
vd0 d0 0 pwl(0 {vdd} 12.1n {vdd} '12.1n+ramp' 0)
vd1 d1 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
x1 d0 d1 0 0 0 0 0 0 pck z vdd 0 dor8_k2
cz z 0 {load}

* every input rises alone while PCK is high, each into its own copy of the cell on a supply of its own
vde vde 0 {vdd}
vpe pe 0 pwl(0 0 1.0n 0 '1.0n+ramp' {vdd} 2.5n {vdd} '2.5n+ramp' 0 12.5n 0 '12.5n+ramp' {vdd} 16.0n {vdd} '16.0n+ramp' 0)
ve0 e0 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
ve2 e2 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
ve3 e3 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
ve4 e4 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
ve5 e5 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
ve6 e6 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
ve7 e7 0 pwl(0 0 15.0n 0 '15.0n+ramp' {vdd})
xe0 e0 0 0 0 0 0 0 0 pe z0 vde 0 dor8_k2
xe2 0 0 e2 0 0 0 0 0 pe z2 vde 0 dor8_k2
xe3 0 0 0 e3 0 0 0 0 pe z3 vde 0 dor8_k2
xe4 0 0 0 0 e4 0 0 0 pe z4 vde 0 dor8_k2
xe5 0 0 0 0 0 e5 0 0 pe z5 vde 0 dor8_k2
xe6 0 0 0 0 0 0 e6 0 pe z6 vde 0 dor8_k2
xe7 0 0 0 0 0 0 0 e7 pe z7 vde 0 dor8_k2
cz0 z0 0 {load}
cz2 z2 0 {load}
cz3 z3 0 {load}
cz4 z4 0 {load}
cz5 z5 0 {load}
cz6 z6 0 {load}
cz7 z7 0 {load}

* keeper held fully on against one pull-down path
vfight vfight 0 {vdd}
vzero zero 0 0
x2 vfight 0 0 0 0 0 0 0 vfight zero vfight 0 dor8_k2

.tran 1p 17n

* delays from input 50 % to output 50 %, slews from 20 to 80 %
.meas tran pck_to_x trig v(pck) val={half} rise=1 targ v(x1.x) val={half} fall=1
.meas tran pck_to_z trig v(pck) val={half} rise=1 targ v(z) val={half} rise=1
.meas tran d_to_z trig v(d1) val={half} rise=1 targ v(z) val={half} rise=2
.meas tran d0_to_z trig v(e0) val={half} rise=1 targ v(z0) val={half} rise=1
.meas tran d2_to_z trig v(e2) val={half} rise=1 targ v(z2) val={half} rise=1
.meas tran d3_to_z trig v(e3) val={half} rise=1 targ v(z3) val={half} rise=1
.meas tran d4_to_z trig v(e4) val={half} rise=1 targ v(z4) val={half} rise=1
.meas tran d5_to_z trig v(e5) val={half} rise=1 targ v(z5) val={half} rise=1
.meas tran d6_to_z trig v(e6) val={half} rise=1 targ v(z6) val={half} rise=1
.meas tran d7_to_z trig v(e7) val={half} rise=1 targ v(z7) val={half} rise=1
.meas tran precharge_to_x trig v(pck) val={half} fall=1 targ v(x1.x) val={half} rise=1
.meas tran precharge_to_z trig v(pck) val={half} fall=1 targ v(z) val={half} fall=1
.meas tran z_rise_slew trig v(z) val={0.2 * vdd} rise=1 targ v(z) val={0.8 * vdd} rise=1
.meas tran z_fall_slew trig v(z) val={0.8 * vdd} fall=1 targ v(z) val={0.2 * vdd} fall=1

* input charge over the swing while x falls, for every input; PCK while the foot and precharge gates switch
.meas tran d0_charge integ i(ve0) from=14.95n to=15.95n
.meas tran d1_charge integ i(vd1) from=14.95n to=15.95n
.meas tran d2_charge integ i(ve2) from=14.95n to=15.95n
.meas tran d3_charge integ i(ve3) from=14.95n to=15.95n
.meas tran d4_charge integ i(ve4) from=14.95n to=15.95n
.meas tran d5_charge integ i(ve5) from=14.95n to=15.95n
.meas tran d6_charge integ i(ve6) from=14.95n to=15.95n
.meas tran d7_charge integ i(ve7) from=14.95n to=15.95n
.meas tran pck_charge integ i(vpck) from=0.95n to=1.95n

* supply charge of a 3 ns cycle, evaluate with D0 high and the precharge after it, load included; the rest of the precharge apart
.meas tran cycle_charge integ i(vdd) from=0.95n to=3.95n
.meas tran settle_charge integ i(vdd) from=3.95n to=12.45n

* supply charge of 2.5 ns of evaluate with every input low, PCK rising included
.meas tran idle_charge integ i(vdd) from=12.45n to=14.95n

* precharge with D0 high: x charges the foot node through D0, so the supply current decays slowly
.meas tran supply_1ns avg i(vdd) from=3.4n to=3.6n
.meas tran supply_3ns avg i(vdd) from=5.4n to=5.6n
.meas tran supply_9ns avg i(vdd) from=11.4n to=11.6n
.meas tran f_1ns find v(x1.f) at=3.5n
.meas tran f_9ns find v(x1.f) at=11.5n

* keeper holds x through an evaluate with every input low
.meas tran hold_z_max max v(z) from=12.8n to=15.0n
.meas tran hold_x_min min v(x1.x) from=12.8n to=15.0n
.meas tran fight_x find v(x2.x) at=1n

.end
