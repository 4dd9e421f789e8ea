dlatn_1 setup, hold and shortest GN low pulse by bisection on the extracted netlist
* typ corner, the slow run sets mos_ss, supply=1.08 and .temp 125 on the three corner lines
* run from build/bench/CORNER beside a copy of the kit's .spiceinit, with PDK=ihp-sg13g2

.lib cornerMOSlv.lib mos_tt
.param supply=1.2
.temp 25

.include ../../extracted/dlatn_1.spice

.param ramp={96.6p/0.6} load=6f
.param close=2n first=0 second=0 change=10n back=10n
.param start=3n width=1n old=0 new=0

vdd vdd 0 {supply}

* capture, GN rising at close, D from first to second at change and back at back
vgn_cap gn_cap 0 pwl(0 0 {close-ramp/2} 0 {close+ramp/2} {supply})
vd_cap d_cap 0 pwl(0 {first} {change-ramp/2} {first} {change+ramp/2} {second}
+ {back-ramp/2} {second} {back+ramp/2} {first})
xcap d_cap gn_cap q_cap vdd 0 dlatn_1
ccap q_cap 0 {load}

* pulse, old stored at 1 ns, D to new, GN low for width between its 50 % points
* The two ramps of GN meet above 0 V when width is shorter than one ramp.
vd_pulse d_pulse 0 pwl(0 {old} {1.5n-ramp/2} {old} {1.5n+ramp/2} {new})
bgn_pulse gn_pulse 0 v = {supply} * min(min(max((time - 1n) / {ramp} + 0.5, 0), 1),
+ max(min(max(({start} - time) / {ramp} + 0.5, 0), 1), min(max((time - {start} - {width}) / {ramp} + 0.5, 0), 1)))
xpulse d_pulse gn_pulse q_pulse vdd 0 dlatn_1
cpulse q_pulse 0 {load}

.options noinit
.tran 2p 6n 0 2p

.control
* A run passes when Q stays within 10 % of the rail it must hold over the window.
* ngspice drops vectors at each run, so the loop keeps its state in shell variables.
set halvings = 12
run
let level = v(vdd)[0]
set supply = $&level
let close = 2n
let start = 3n
set close = $&close
set start = $&start
destroy all

* tests 0 and 1 setup, 2 and 3 hold, 4 and 5 GN low pulse, even tests with D rising
set test = 0
while $test < 6
  let kind = floor($test / 2)
  let rising = 1 - ($test - 2 * kind)
  set kind = $&kind
  set rising = $&rising
  if $kind eq 0
    set low = -0.3e-9
    set high = 0.6e-9
  end
  if $kind eq 1
    set low = -0.6e-9
    set high = 0.6e-9
  end
  if $kind eq 2
    set low = 20e-12
    set high = 1e-9
  end
  set step = 0
  while $step < $halvings + 2
    if $step eq 0
      let value = $high
    else
      if $step eq 1
        let value = $low
      else
        let value = ($low + $high) / 2
      end
    end
    set value = $&value
    let up = $rising * $supply
    let down = $supply - up
    let expect = up
    if $kind eq 0
      let change = $close - $value
      let back = $close + 0.6e-9
      let from = $close + 1.2e-9
      alterparam first = $&down
      alterparam second = $&up
      alterparam change = $&change
      alterparam back = $&back
    end
    if $kind eq 1
      let change = $close + $value
      let expect = down
      let from = $close - 0.5e-9
      alterparam first = $&down
      alterparam second = $&up
      alterparam change = $&change
      alterparam back = 10e-9
    end
    if $kind eq 2
      let from = $start + $value + 1e-9
      alterparam old = $&down
      alterparam new = $&up
      alterparam width = $value
    end
    let to = from + 1e-9
    if $kind eq 1
      let to = $close + 3e-9
    end
    set expect = $&expect
    set from = $&from
    set to = $&to
    reset
    run
    if $kind eq 2
      meas tran lowest min v(q_pulse) from=$from to=$to
      meas tran highest max v(q_pulse) from=$from to=$to
    else
      meas tran lowest min v(q_cap) from=$from to=$to
      meas tran highest max v(q_cap) from=$from to=$to
    end
    let pass = (lowest ge $expect - 0.1 * $supply) * (highest le $expect + 0.1 * $supply)
    if $step eq 0
      set high_passes = $&pass
    else
      if $step eq 1
        set low_passes = $&pass
      else
        if pass
          set high = $value
        else
          set low = $value
        end
      end
    end
    destroy all
    let next = $step + 1
    set step = $&next
  end
  let bracket_ok = $high_passes * (1 - $low_passes)
  if $test eq 0
    echo "setup_rise = $high"
  end
  if $test eq 1
    echo "setup_fall = $high"
  end
  if $test eq 2
    echo "hold_rise = $high"
  end
  if $test eq 3
    echo "hold_fall = $high"
  end
  if $test eq 4
    echo "pulse_rise = $high"
  end
  if $test eq 5
    echo "pulse_fall = $high"
  end
  echo "bracket_ok_$test = $&bracket_ok"
  let next = $test + 1
  set test = $&next
end
.endc
.end
