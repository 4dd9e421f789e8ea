ckpd_4 check on the extracted netlist: delay, slew, energy and CK capacitance into 20 fF, beside the kit's sg13g2_inv_4
* run from build/ckpd_4_check/typ or build/ckpd_4_check/slow beside a copy of the kit's .spiceinit, with PDK=ihp-sg13g2 set

* typ corner; the slow run uses mos_ss, supply = 1.08 and .temp 125 on these three lines
.lib cornerMOSlv.lib mos_tt
.param supply = 1.2
.temp 25

.include ../../extracted/ckpd_4.spice
.include sg13g2_stdcell.spice

* 96.6 ps from 20 to 80 %, the kit Liberty's slew index
.param ramp = {96.6p / 0.6}
.param load = 20f
.param half = {supply / 2}
.param low = {0.2 * supply}
.param high = {0.8 * supply}

* CK rises at 1 ns and falls at 3 ns; each cell has its own supply and input source
vck ck 0 pwl(0 0 1n 0 '1n+ramp' {supply} 3n {supply} '3n+ramp' 0)
vkit kit_in 0 pwl(0 0 1n 0 '1n+ramp' {supply} 3n {supply} '3n+ramp' 0)
vdd vdd 0 {supply}
vdd_kit vdd_kit 0 {supply}

xdriver ck pck vdd 0 ckpd_4
cpck pck 0 {load}

xkit kit_out kit_in vdd_kit 0 sg13g2_inv_4
ckit kit_out 0 {load}

.tran 0.2p 5n

* delay from input 50 % to output 50 %, slew from 20 to 80 % of the output
.meas tran fall_delay trig v(ck) val={half} rise=1 targ v(pck) val={half} fall=1
.meas tran rise_delay trig v(ck) val={half} fall=1 targ v(pck) val={half} rise=1
.meas tran fall_slew trig v(pck) val={high} fall=1 targ v(pck) val={low} fall=1
.meas tran rise_slew trig v(pck) val={low} rise=1 targ v(pck) val={high} rise=1
.meas tran kit_fall_delay trig v(kit_in) val={half} rise=1 targ v(kit_out) val={half} fall=1
.meas tran kit_rise_delay trig v(kit_in) val={half} fall=1 targ v(kit_out) val={half} rise=1
.meas tran kit_fall_slew trig v(kit_out) val={high} fall=1 targ v(kit_out) val={low} fall=1
.meas tran kit_rise_slew trig v(kit_out) val={low} rise=1 targ v(kit_out) val={high} rise=1

* supply charge over each edge; the load's C V^2 is taken off where the output rises
.meas tran charge_fall integ i(vdd) from=0.9n to=2.9n
.meas tran charge_rise integ i(vdd) from=2.9n to=4.9n
.meas tran energy_fall param='-supply * charge_fall'
.meas tran energy_rise param='-supply * charge_rise - load * supply * supply'
.meas tran kit_charge_fall integ i(vdd_kit) from=0.9n to=2.9n
.meas tran kit_charge_rise integ i(vdd_kit) from=2.9n to=4.9n
.meas tran kit_energy_fall param='-supply * kit_charge_fall'
.meas tran kit_energy_rise param='-supply * kit_charge_rise - load * supply * supply'

* input capacitance as the charge into CK over its swing
.meas tran ck_charge_rise integ i(vck) from=0.9n to=2.9n
.meas tran ck_charge_fall integ i(vck) from=2.9n to=4.9n
.meas tran ck_cap_rise param='-ck_charge_rise / supply'
.meas tran ck_cap_fall param='ck_charge_fall / supply'
.meas tran kit_charge_in_rise integ i(vkit) from=0.9n to=2.9n
.meas tran kit_charge_in_fall integ i(vkit) from=2.9n to=4.9n
.meas tran kit_cap_rise param='-kit_charge_in_rise / supply'
.meas tran kit_cap_fall param='kit_charge_in_fall / supply'

* leakage with CK held low and held high
.meas tran leak_low find i(vdd) at=0.9n
.meas tran leak_high find i(vdd) at=2.9n
.meas tran kit_leak_low find i(vdd_kit) at=0.9n
.meas tran kit_leak_high find i(vdd_kit) at=2.9n

.end
