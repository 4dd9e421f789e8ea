* dor8_k2 contention: supply current while PCK is low with one input high, one copy of the cell for each input

* every ramp is 96.6 ps from 20 to 80 %, the kit Liberty's slew index
.param ramp = {96.6p / 0.6}

* PCK starts low, so the initial operating point is the settled precharge. 1.5 ns of evaluate then discharge
* x and f through the high input, and PCK starts to fall at 2.5 ns into 100 us of precharge.
vpck pck 0 pwl(0 0 1.0n 0 '1.0n+ramp' {vdd} 2.5n {vdd} '2.5n+ramp' 0)
vhigh high 0 {vdd}

* each copy draws from its own supply through a 0 V sense source, and hcurrentN turns that current into volts,
* one per nA

* D0 high
vsupply0 supply0 0 {vdd}
vsense0 supply0 vdd0 0
hcurrent0 current0 0 vsense0 1e9
x0 high 0 0 0 0 0 0 0 pck z0 vdd0 0 dor8_k2
cz0 z0 0 6f

* D1 high
vsupply1 supply1 0 {vdd}
vsense1 supply1 vdd1 0
hcurrent1 current1 0 vsense1 1e9
x1 0 high 0 0 0 0 0 0 pck z1 vdd1 0 dor8_k2
cz1 z1 0 6f

* D2 high
vsupply2 supply2 0 {vdd}
vsense2 supply2 vdd2 0
hcurrent2 current2 0 vsense2 1e9
x2 0 0 high 0 0 0 0 0 pck z2 vdd2 0 dor8_k2
cz2 z2 0 6f

* D3 high
vsupply3 supply3 0 {vdd}
vsense3 supply3 vdd3 0
hcurrent3 current3 0 vsense3 1e9
x3 0 0 0 high 0 0 0 0 pck z3 vdd3 0 dor8_k2
cz3 z3 0 6f

* D4 high
vsupply4 supply4 0 {vdd}
vsense4 supply4 vdd4 0
hcurrent4 current4 0 vsense4 1e9
x4 0 0 0 0 high 0 0 0 pck z4 vdd4 0 dor8_k2
cz4 z4 0 6f

* D5 high
vsupply5 supply5 0 {vdd}
vsense5 supply5 vdd5 0
hcurrent5 current5 0 vsense5 1e9
x5 0 0 0 0 0 high 0 0 pck z5 vdd5 0 dor8_k2
cz5 z5 0 6f

* D6 high
vsupply6 supply6 0 {vdd}
vsense6 supply6 vdd6 0
hcurrent6 current6 0 vsense6 1e9
x6 0 0 0 0 0 0 high 0 pck z6 vdd6 0 dor8_k2
cz6 z6 0 6f

* D7 high
vsupply7 supply7 0 {vdd}
vsense7 supply7 vdd7 0
hcurrent7 current7 0 vsense7 1e9
x7 0 0 0 0 0 0 0 high pck z7 vdd7 0 dor8_k2
cz7 z7 0 6f

* f holds less charge than the default tolerance of 10 fC, which let the timestep run long while f charged, and
* the samples up to 1 us came out as much as 3 times low at slow. The trapezoidal rule gave some samples after the
* first few ns the wrong sign.
.options method=gear chgtol=1e-18 reltol=1e-5 abstol=1e-15 vntol=1e-7
.tran 10n 102.5u

* settled precharge from the operating point, then D0 to D7 in order under each name
.meas tran supply_op find v(current0) at=0
.meas tran supply_op find v(current1) at=0
.meas tran supply_op find v(current2) at=0
.meas tran supply_op find v(current3) at=0
.meas tran supply_op find v(current4) at=0
.meas tran supply_op find v(current5) at=0
.meas tran supply_op find v(current6) at=0
.meas tran supply_op find v(current7) at=0

* decay after PCK starts to fall
.meas tran supply_1ns find v(current0) at=3.5n
.meas tran supply_1ns find v(current1) at=3.5n
.meas tran supply_1ns find v(current2) at=3.5n
.meas tran supply_1ns find v(current3) at=3.5n
.meas tran supply_1ns find v(current4) at=3.5n
.meas tran supply_1ns find v(current5) at=3.5n
.meas tran supply_1ns find v(current6) at=3.5n
.meas tran supply_1ns find v(current7) at=3.5n

.meas tran supply_10ns find v(current0) at=12.5n
.meas tran supply_10ns find v(current1) at=12.5n
.meas tran supply_10ns find v(current2) at=12.5n
.meas tran supply_10ns find v(current3) at=12.5n
.meas tran supply_10ns find v(current4) at=12.5n
.meas tran supply_10ns find v(current5) at=12.5n
.meas tran supply_10ns find v(current6) at=12.5n
.meas tran supply_10ns find v(current7) at=12.5n

.meas tran supply_100ns find v(current0) at=102.5n
.meas tran supply_100ns find v(current1) at=102.5n
.meas tran supply_100ns find v(current2) at=102.5n
.meas tran supply_100ns find v(current3) at=102.5n
.meas tran supply_100ns find v(current4) at=102.5n
.meas tran supply_100ns find v(current5) at=102.5n
.meas tran supply_100ns find v(current6) at=102.5n
.meas tran supply_100ns find v(current7) at=102.5n

.meas tran supply_1us find v(current0) at=1.0025u
.meas tran supply_1us find v(current1) at=1.0025u
.meas tran supply_1us find v(current2) at=1.0025u
.meas tran supply_1us find v(current3) at=1.0025u
.meas tran supply_1us find v(current4) at=1.0025u
.meas tran supply_1us find v(current5) at=1.0025u
.meas tran supply_1us find v(current6) at=1.0025u
.meas tran supply_1us find v(current7) at=1.0025u

.meas tran supply_10us find v(current0) at=10.0025u
.meas tran supply_10us find v(current1) at=10.0025u
.meas tran supply_10us find v(current2) at=10.0025u
.meas tran supply_10us find v(current3) at=10.0025u
.meas tran supply_10us find v(current4) at=10.0025u
.meas tran supply_10us find v(current5) at=10.0025u
.meas tran supply_10us find v(current6) at=10.0025u
.meas tran supply_10us find v(current7) at=10.0025u

* 100 us after PCK starts to fall, the judged figure
.meas tran supply_late find v(current0) at=100.0025u
.meas tran supply_late find v(current1) at=100.0025u
.meas tran supply_late find v(current2) at=100.0025u
.meas tran supply_late find v(current3) at=100.0025u
.meas tran supply_late find v(current4) at=100.0025u
.meas tran supply_late find v(current5) at=100.0025u
.meas tran supply_late find v(current6) at=100.0025u
.meas tran supply_late find v(current7) at=100.0025u

.end
