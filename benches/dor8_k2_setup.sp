* dor8_k2 setup of D0 falling against PCK rising, a second simulation of the Liberty's first entry

* typ corner; the slow run uses mos_ss, vdd = 1.08 and .temp 125 on these three lines
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 25

.include ../../extracted/dor8_k2.spice

* both pins ramp in 31 ps from 0 to 100 %, the 18.6 ps slew from 20 to 80 % of the table's first index
.param ramp = {18.6p / 0.6}
* the Liberty's setup at that point, in ps (typ -43.2813, slow -63.75), set by the run
.param setup = -43.2813
.param short = {setup - 0.3 * abs(setup)}
.param early = {setup + 100}
.param edge = 1n

* PCK rises with its 50 % point at 1 ns; D0 falls with its 50 % point at 1 ns less the setup
vpck pck 0 pwl(0 0 '1n-ramp/2' 0 '1n+ramp/2' {vdd})
vat dat 0 pwl(0 {vdd} '1n-setup*1p-ramp/2' {vdd} '1n-setup*1p+ramp/2' 0)
vshort dshort 0 pwl(0 {vdd} '1n-short*1p-ramp/2' {vdd} '1n-short*1p+ramp/2' 0)
vearly dearly 0 pwl(0 {vdd} '1n-early*1p-ramp/2' {vdd} '1n-early*1p+ramp/2' 0)
vdd vdd 0 {vdd}
xat dat 0 0 0 0 0 0 0 pck zat vdd 0 dor8_k2
xshort dshort 0 0 0 0 0 0 0 pck zshort vdd 0 dor8_k2
xearly dearly 0 0 0 0 0 0 0 pck zearly vdd 0 dor8_k2
cat zat 0 6f
cshort zshort 0 6f
cearly zearly 0 6f

.tran 1p 3n

* Z must stay under 10 % of the supply
.meas tran at_peak max v(zat) from=0.5n to=3n
.meas tran at_end find v(zat) at=3n
.meas tran short_peak max v(zshort) from=0.5n to=3n
.meas tran short_end find v(zshort) at=3n
.meas tran early_peak max v(zearly) from=0.5n to=3n
.meas tran early_end find v(zearly) at=3n

.control
run
print at_peak at_end short_peak short_end early_peak early_end
.endc
.end
