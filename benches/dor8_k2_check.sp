* dor8_k2 check on the extracted netlist: evaluate, keeper hold, precharge and precharge current

* typ corner; the slow run uses mos_ss, vdd = 1.08 and .temp 125 on these three lines
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25

.include ../../extracted/dor8_k2.spice

.param edge = 100p
.param load = 6f
.param half = {vdd / 2}

* D0 is high through the first evaluate and most of the precharge after it; D1 rises 2.4 ns into the second evaluate
vdd vdd 0 {vdd}
vpck pck 0 pwl(0 0 1.0n 0 '1.0n+edge' {vdd} 2.5n {vdd} '2.5n+edge' 0 5.0n 0 '5.0n+edge' {vdd} 8.0n {vdd} '8.0n+edge' 0)
vd0 d0 0 pwl(0 {vdd} 4.6n {vdd} '4.6n+edge' 0)
vd1 d1 0 pwl(0 0 7.5n 0 '7.5n+edge' {vdd})
x1 d0 d1 0 0 0 0 0 0 pck z vdd 0 dor8_k2
cz z 0 {load}

* keeper held fully on against one pull-down path
vfight vfight 0 {vdd}
vzero zero 0 0
x2 vfight 0 0 0 0 0 0 0 vfight zero vfight 0 dor8_k2

* one pull-down path and the keeper at the drawn sizes, each holding x at vdd/2
vstrong strong 0 {vdd}
vpull pull 0 {half}
vkeep keep 0 {half}
xpull pull strong foot 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xfoot foot strong 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xkeep keep 0 strong strong sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

.tran 1p 9n

.meas tran pck_to_x trig v(pck) val={half} rise=1 targ v(x1.x) val={half} fall=1
.meas tran pck_to_z trig v(pck) val={half} rise=1 targ v(z) val={half} rise=1
.meas tran d_to_z trig v(d1) val={half} rise=1 targ v(z) val={half} rise=2
.meas tran precharge_to_x trig v(pck) val={half} fall=1 targ v(x1.x) val={half} rise=1
.meas tran precharge_to_z trig v(pck) val={half} fall=1 targ v(z) val={half} fall=1
.meas tran supply_settled find i(vdd) at=0
.meas tran supply_tail avg i(vdd) from=4.0n to=4.55n
.meas tran f_tail find v(x1.f) at=4.55n
.meas tran hold_z_max max v(z) from=5.1n to=7.5n
.meas tran hold_x_min min v(x1.x) from=5.1n to=7.5n
.meas tran fight_x find v(x2.x) at=1n
.meas tran pull_current find i(vpull) at=1n
.meas tran keeper_current find i(vkeep) at=1n

.end
