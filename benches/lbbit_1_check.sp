lbbit_1 function and delay check on the extracted netlist
* typ corner, the slow run sets mos_ss, supply=1.08 and .temp 125 on the three corner lines
* run from build/bench/CORNER beside a copy of the kit's .spiceinit, with PDK=ihp-sg13g2

.lib cornerMOSlv.lib mos_tt
.param supply=1.2
.temp 25

.include ../../extracted/lbbit_1.spice

.param ramp={96.6p/0.6} load=6f

vdd vdd 0 {supply}
vhi hi 0 {supply}
vlo lo 0 0

* truth table: A, B and EQI count from 000 to 111, one code every 2 ns
va a 0 pulse(0 {supply} {8n-ramp/2} {ramp} {ramp} {8n-ramp} 16n)
vb b 0 pulse(0 {supply} {4n-ramp/2} {ramp} {ramp} {4n-ramp} 8n)
ve e 0 pulse(0 {supply} {2n-ramp/2} {ramp} {ramp} {2n-ramp} 4n)
xtable a b e g eqo vdd 0 lbbit_1
ctg g 0 {load}
cteqo eqo 0 {load}

* one toggling input per instance, the others at the level that lets it through
vt t 0 pulse(0 {supply} {1n-ramp/2} {ramp} {ramp} {2n-ramp} 4n)
xa t lo hi ga qa vdd 0 lbbit_1
xb lo t hi gb qb vdd 0 lbbit_1
xe lo lo t ge qe vdd 0 lbbit_1
xg lo hi t gg qg vdd 0 lbbit_1
cga ga 0 {load}
cqa qa 0 {load}
cgb gb 0 {load}
cqb qb 0 {load}
cge ge 0 {load}
cqe qe 0 {load}
cgg gg 0 {load}
cqg qg 0 {load}

.tran 1p 16n

.control
run
let half = 0.5 * v(vdd)[0]
let errors = 0
let code = 0
while code < 8
  let when = 2n * code + 1.8n
  let ain = floor(code / 4)
  let bin = floor(code / 2) - 2 * floor(code / 4)
  let ein = code - 2 * floor(code / 2)
  let gwant = (1 - ain) * bin * ein
  let qwant = ein * (1 - ain - bin + 2 * ain * bin)
  meas tran gout find v(g) at=$&when
  meas tran qout find v(eqo) at=$&when
  let gbit = gout gt half
  let qbit = qout gt half
  echo "A B EQI = $&ain $&bin $&ein  G = $&gbit (want $&gwant)  EQO = $&qbit (want $&qwant)"
  let errors = errors + (gbit ne gwant) + (qbit ne qwant)
  let code = code + 1
end
echo "function mismatches: $&errors"

meas tran a_eql_fall trig v(t) val=$&half rise=1 targ v(xa.eql) val=$&half fall=1
meas tran a_eql_rise trig v(t) val=$&half fall=1 targ v(xa.eql) val=$&half rise=1
meas tran b_eql_fall trig v(t) val=$&half rise=1 targ v(xb.eql) val=$&half fall=1
meas tran b_eql_rise trig v(t) val=$&half fall=1 targ v(xb.eql) val=$&half rise=1
meas tran eqi_eqo_rise trig v(t) val=$&half rise=1 targ v(qe) val=$&half rise=1
meas tran eqi_eqo_fall trig v(t) val=$&half fall=1 targ v(qe) val=$&half fall=1
meas tran eqi_g_rise trig v(t) val=$&half rise=1 targ v(gg) val=$&half rise=1
meas tran eqi_g_fall trig v(t) val=$&half fall=1 targ v(gg) val=$&half fall=1
meas tran b_g_rise trig v(t) val=$&half rise=1 targ v(gb) val=$&half rise=1
meas tran b_g_fall trig v(t) val=$&half fall=1 targ v(gb) val=$&half fall=1
.endc
.end
