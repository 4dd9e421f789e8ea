* kit equivalents of lbbit_1 and dor8_k2 from the kit's netlists, on the slowest arcs that strakel compare names

* typ corner; the slow run uses mos_ss, vdd = 1.08 and .temp 125 on these three lines
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25

.include sg13g2_stdcell.spice

.param ramp = {96.6p / 0.6}
.param load = 6f
.param half = {vdd / 2}
.param low = {0.2 * vdd}
.param high = {0.8 * vdd}

* every switching input rises at 1 ns and falls at 3 ns, on a ramp of 96.6 ps from 20 to 80 %
vdd vdd 0 {vdd}

* lbbit_1 equivalent, A switching with B low and EQI high
va a_a 0 pwl(0 0 1.0n 0 '1.0n+ramp' {vdd} 3.0n {vdd} '3.0n+ramp' 0)
vpath_a vdd_path_a 0 {vdd}
xa_differ a_differ a_a 0 vdd_path_a 0 sg13g2_xor2_1
xa_equal a_eqo a_differ vdd vdd_path_a 0 sg13g2_nor2b_1
xa_both a_both_n 0 vdd vdd 0 sg13g2_nand2_1
xa_less a_g a_a a_both_n vdd 0 sg13g2_nor2_1
ca_eqo a_eqo 0 {load}
ca_g a_g 0 {load}

* lbbit_1 equivalent, B switching with A low and EQI high
vb b_b 0 pwl(0 0 1.0n 0 '1.0n+ramp' {vdd} 3.0n {vdd} '3.0n+ramp' 0)
vpath_b vdd_path_b 0 {vdd}
xb_differ b_differ 0 b_b vdd_path_b 0 sg13g2_xor2_1
xb_equal b_eqo b_differ vdd vdd_path_b 0 sg13g2_nor2b_1
xb_both b_both_n b_b vdd vdd 0 sg13g2_nand2_1
xb_less b_g 0 b_both_n vdd 0 sg13g2_nor2_1
cb_eqo b_eqo 0 {load}
cb_g b_g 0 {load}

* dor8_k2 equivalent, D4 switching with every other input low
vd4 o_d4 0 pwl(0 0 1.0n 0 '1.0n+ramp' {vdd} 3.0n {vdd} '3.0n+ramp' 0)
vpath_o vdd_path_o 0 {vdd}
xo_low o_low_n 0 0 0 0 vdd_path_o 0 sg13g2_nor4_1
xo_high o_high_n o_d4 0 0 0 vdd_path_o 0 sg13g2_nor4_1
xo_out o_z o_low_n o_high_n vdd_path_o 0 sg13g2_nand2_1
co_z o_z 0 {load}

.tran 1p 5n

* A rises at 1 ns and EQO falls, A falls at 3 ns and EQO rises
.meas tran a_to_differ_rise trig v(a_a) val={half} rise=1 targ v(a_differ) val={half} rise=1
.meas tran a_to_eqo_fall trig v(a_a) val={half} rise=1 targ v(a_eqo) val={half} fall=1
.meas tran a_to_differ_fall trig v(a_a) val={half} fall=1 targ v(a_differ) val={half} fall=1
.meas tran a_to_eqo_rise trig v(a_a) val={half} fall=1 targ v(a_eqo) val={half} rise=1
.meas tran a_differ_rise_slew trig v(a_differ) val={low} rise=1 targ v(a_differ) val={high} rise=1
.meas tran a_differ_fall_slew trig v(a_differ) val={high} fall=1 targ v(a_differ) val={low} fall=1
.meas tran a_eqo_fall_slew trig v(a_eqo) val={high} fall=1 targ v(a_eqo) val={low} fall=1
.meas tran a_eqo_rise_slew trig v(a_eqo) val={low} rise=1 targ v(a_eqo) val={high} rise=1
.meas tran a_g_highest max v(a_g) from=0.5n to=5n
.meas tran a_fall_charge integ i(vpath_a) from=0.95n to=2.95n
.meas tran a_rise_charge integ i(vpath_a) from=2.95n to=4.95n

* B rises at 1 ns and EQO falls, B falls at 3 ns and EQO rises
.meas tran b_to_eqo_fall trig v(b_b) val={half} rise=1 targ v(b_eqo) val={half} fall=1
.meas tran b_to_eqo_rise trig v(b_b) val={half} fall=1 targ v(b_eqo) val={half} rise=1
.meas tran b_fall_charge integ i(vpath_b) from=0.95n to=2.95n
.meas tran b_rise_charge integ i(vpath_b) from=2.95n to=4.95n

* D4 rises at 1 ns and Z rises, D4 falls at 3 ns and Z falls
.meas tran d4_to_high_n_fall trig v(o_d4) val={half} rise=1 targ v(o_high_n) val={half} fall=1
.meas tran d4_to_z_rise trig v(o_d4) val={half} rise=1 targ v(o_z) val={half} rise=1
.meas tran d4_to_high_n_rise trig v(o_d4) val={half} fall=1 targ v(o_high_n) val={half} rise=1
.meas tran d4_to_z_fall trig v(o_d4) val={half} fall=1 targ v(o_z) val={half} fall=1
.meas tran o_rise_charge integ i(vpath_o) from=0.95n to=2.95n
.meas tran o_fall_charge integ i(vpath_o) from=2.95n to=4.95n

.end
