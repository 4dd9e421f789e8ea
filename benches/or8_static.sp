* static OR8 of two sg13g2_nor4_1 and one sg13g2_nand2_1 from the kit's netlists, at dor8_k2's input slew and load

* typ corner; the slow run uses mos_ss, vdd = 1.08 and .temp 125 on these three lines
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25

.include sg13g2_stdcell.spice

.param ramp = {96.6p / 0.6}
.param load = 6f
.param half = {vdd / 2}

* D0 rises at 1 ns and falls at 3 ns; the other seven inputs stay low
vdd vdd 0 {vdd}
vd0 d0 0 pwl(0 0 1.0n 0 '1.0n+ramp' {vdd} 3.0n {vdd} '3.0n+ramp' 0)
xlow low d0 0 0 0 vdd 0 sg13g2_nor4_1
xhigh high 0 0 0 0 vdd 0 sg13g2_nor4_1
xout z low high vdd 0 sg13g2_nand2_1
cz z 0 {load}

.tran 1p 5n

.meas tran d_to_z_rise trig v(d0) val={half} rise=1 targ v(z) val={half} rise=1
.meas tran d_to_z_fall trig v(d0) val={half} fall=1 targ v(z) val={half} fall=1
.meas tran z_rise_slew trig v(z) val={0.2 * vdd} rise=1 targ v(z) val={0.8 * vdd} rise=1
.meas tran z_fall_slew trig v(z) val={0.8 * vdd} fall=1 targ v(z) val={0.2 * vdd} fall=1

* input charge over the swing, by the dor8_k2 bench's definition
.meas tran d0_charge integ i(vd0) from=0.95n to=1.95n

* supply charge of each output transition, load included
.meas tran rise_charge integ i(vdd) from=0.95n to=2.95n
.meas tran fall_charge integ i(vdd) from=2.95n to=4.95n

.end
