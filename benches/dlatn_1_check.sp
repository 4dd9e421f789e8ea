dlatn_1 delay, slew, pin capacitance, energy and hold stability on the extracted netlist
* typ corner, the slow run sets mos_ss, supply=1.08 and .temp 125 on the three corner lines
* run from build/bench/CORNER beside a copy of the kit's .spiceinit, with PDK=ihp-sg13g2

.lib cornerMOSlv.lib mos_tt
.param supply=1.2
.temp 25

.include ../../extracted/dlatn_1.spice
.include sg13g2_stdcell.spice

.param ramp={96.6p/0.6} load=6f half={supply/2}

* D to Q while transparent, dlatn_1 and the kit's sg13g2_dllrq_1
vdd_dq vdd_dq 0 {supply}
vd_dq d_dq 0 pwl(0 0 1n 0 {1n+ramp} {supply} 4n {supply} {4n+ramp} 0)
vgn_dq gn_dq 0 0
xdq d_dq gn_dq q_dq vdd_dq 0 dlatn_1
cdq q_dq 0 {load}

vdd_kit vdd_kit 0 {supply}
vd_kit d_kit 0 pwl(0 0 1n 0 {1n+ramp} {supply} 4n {supply} {4n+ramp} 0)
xkit q_kit d_kit 0 vdd_kit vdd_kit 0 sg13g2_dllrq_1
ckit q_kit 0 {load}

* GN falling to Q, both edges
vdd_gq vdd_gq 0 {supply}
vd_gq d_gq 0 pwl(0 0 2n 0 {2n+ramp} {supply} 6n {supply} {6n+ramp} 0)
vgn_gq gn_gq 0 pwl(0 0 1n 0 {1n+ramp} {supply} 3n {supply} {3n+ramp} 0
+ 5n 0 {5n+ramp} {supply} 7n {supply} {7n+ramp} 0)
xgq d_gq gn_gq q_gq vdd_gq 0 dlatn_1
cgq q_gq 0 {load}

* D toggling over a stored 1 and a stored 0
vtoggle toggle 0 pulse(0 {supply} 2n {ramp} {ramp} {0.5n-ramp} 1n 5)
vd_one d_one 0 pwl(0 {supply} 1.5n {supply} {1.5n+ramp} 0 2n 0 {2n+ramp} {supply} 2.5n {supply} {2.5n+ramp} 0
+ 3n 0 {3n+ramp} {supply} 3.5n {supply} {3.5n+ramp} 0 4n 0 {4n+ramp} {supply} 4.5n {supply} {4.5n+ramp} 0
+ 5n 0 {5n+ramp} {supply} 5.5n {supply} {5.5n+ramp} 0 6n 0 {6n+ramp} {supply})
vgn_hold gn_hold 0 pwl(0 0 1n 0 {1n+ramp} {supply})
vdd_hold vdd_hold 0 {supply}
xone d_one gn_hold q_one vdd_hold 0 dlatn_1
cone q_one 0 {load}
xzero toggle gn_hold q_zero vdd_hold 0 dlatn_1
czero q_zero 0 {load}

.tran 0.5p 9n

.control
run
let supply = v(vdd_dq)[0]
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply
let load = @cdq[capacitance]

* delays and slews
meas tran d_q_rise trig v(d_dq) val=$&half rise=1 targ v(q_dq) val=$&half rise=1
meas tran d_q_fall trig v(d_dq) val=$&half fall=1 targ v(q_dq) val=$&half fall=1
meas tran q_rise_slew trig v(q_dq) val=$&low rise=1 targ v(q_dq) val=$&high rise=1
meas tran q_fall_slew trig v(q_dq) val=$&high fall=1 targ v(q_dq) val=$&low fall=1
meas tran kit_d_q_rise trig v(d_kit) val=$&half rise=1 targ v(q_kit) val=$&half rise=1
meas tran kit_d_q_fall trig v(d_kit) val=$&half fall=1 targ v(q_kit) val=$&half fall=1
meas tran kit_q_rise_slew trig v(q_kit) val=$&low rise=1 targ v(q_kit) val=$&high rise=1
meas tran kit_q_fall_slew trig v(q_kit) val=$&high fall=1 targ v(q_kit) val=$&low fall=1
meas tran gn_q_rise trig v(gn_gq) val=$&half fall=1 targ v(q_gq) val=$&half rise=1
meas tran gn_q_fall trig v(gn_gq) val=$&half fall=2 targ v(q_gq) val=$&half fall=1
meas tran gn_q_rise_slew trig v(q_gq) val=$&low rise=1 targ v(q_gq) val=$&high rise=1
meas tran gn_q_fall_slew trig v(q_gq) val=$&high fall=1 targ v(q_gq) val=$&low fall=1

* pin capacitance
meas tran d_charge_rise integ i(vd_dq) from=0.9n to=2.5n
meas tran d_charge_fall integ i(vd_dq) from=3.9n to=5.5n
meas tran kit_d_charge_rise integ i(vd_kit) from=0.9n to=2.5n
meas tran kit_d_charge_fall integ i(vd_kit) from=3.9n to=5.5n
meas tran gn_charge_rise integ i(vgn_gq) from=0.9n to=2.5n
meas tran gn_charge_fall integ i(vgn_gq) from=2.9n to=4.5n
let d_cap_rise = -d_charge_rise / supply
let d_cap_fall = d_charge_fall / supply
let gn_cap_rise = -gn_charge_rise / supply
let gn_cap_fall = gn_charge_fall / supply
let kit_d_cap_rise = -kit_d_charge_rise / supply
let kit_d_cap_fall = kit_d_charge_fall / supply
print d_cap_rise d_cap_fall gn_cap_rise gn_cap_fall kit_d_cap_rise kit_d_cap_fall

* energy per D edge, less leakage, and less the load's C V^2 when Q rises
meas tran static avg i(vdd_dq) from=0.5n to=0.9n
let leakage = -static * supply
print leakage
meas tran supply_rise integ i(vdd_dq) from=0.9n to=2.9n
meas tran supply_fall integ i(vdd_dq) from=3.9n to=5.9n
let energy_rise = -(supply_rise - static * 2n) * supply - load * supply * supply
let energy_fall = -(supply_fall - static * 2n) * supply
meas tran kit_static avg i(vdd_kit) from=0.5n to=0.9n
meas tran kit_supply_rise integ i(vdd_kit) from=0.9n to=2.9n
meas tran kit_supply_fall integ i(vdd_kit) from=3.9n to=5.9n
let kit_energy_rise = -(kit_supply_rise - kit_static * 2n) * supply - load * supply * supply
let kit_energy_fall = -(kit_supply_fall - kit_static * 2n) * supply
print energy_rise energy_fall kit_energy_rise kit_energy_fall

* stored value under D toggling
meas tran held_one_low min v(q_one) from=1.5n to=9n
meas tran held_zero_high max v(q_zero) from=1.5n to=9n
meas tran state_one_high max v(xone.state) from=1.5n to=9n
meas tran state_zero_low min v(xzero.state) from=1.5n to=9n
let held_one_margin = (held_one_low - 0.9 * supply) / supply
let held_zero_margin = (0.1 * supply - held_zero_high) / supply
print held_one_margin held_zero_margin
.endc
.end
