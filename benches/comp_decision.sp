Comparator decision time and hold at 5 mV either side of the trip points of comparators 1, 4 and 7

* comparator under test and the decision that it must make at the measured strobe
.param under=1 decide=1 strobe_at=4u

* supplies and bias
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
ibias pbias 0 1u
xbias pbias pbias vdd vdd sg13_hv_pmos w=2.8u l=2u

* strobe, a throw-away one first and the measured one at strobe_at, each 50 ns high
* The throw-away strobe leaves the bus about 24 mV off, and it recovers through the
* amplifier's output resistance. 4 us later it is within about 0.1 mV, which the bench
* prints as bus_error_uv.
vstrobe strobe_source 0 pwl(0 0 5n 0 6n {vdd_d} 56n {vdd_d} 57n 0 {strobe_at} 0 {strobe_at+1n} {vdd_d} {strobe_at+51n} {vdd_d} {strobe_at+52n} 0)
rstrobe strobe_source strobe_in 1k
xshift strobe_in strobe strobe_b vdd_d vdd 0 clare_lvlup
cw_strobe strobe 0 20f
cw_strobe_b strobe_b 0 20f

* ladder taps through their Thevenin resistance, 18.7 kOhm at T1 to 74.7 kOhm at T5
* For the throw-away strobe the tap under test sits 50 mV to the far side of the bus, so
* that its latch then holds the opposite of the measured decision. The tap is back
* 3.9 us, over 100 time constants, before the measured strobe.
.func tap(k, level) {level + (k == under) * 50m * (1 - 2 * decide)}
vladder1 ladder1 0 pwl(0 {tap(1, 1.12)} 80n {tap(1, 1.12)} 100n 1.12)
vladder2 ladder2 0 1.00
vladder3 ladder3 0 0.88
vladder4 ladder4 0 pwl(0 {tap(4, 0.76)} 80n {tap(4, 0.76)} 100n 0.76)
vladder5 ladder5 0 0.64
vladder6 ladder6 0 0.52
vladder7 ladder7 0 pwl(0 {tap(7, 0.40)} 80n {tap(7, 0.40)} 100n 0.40)
xtap1_r ladder1 tap1 0 rhigh w=1u l=12.54u
xtap2_r ladder2 tap2 0 rhigh w=1u l=28.1u
xtap3_r ladder3 tap3 0 rhigh w=1u l=39.6u
xtap4_r ladder4 tap4 0 rhigh w=1u l=47.05u
xtap5_r ladder5 tap5 0 rhigh w=1u l=50.4u
xtap6_r ladder6 tap6 0 rhigh w=1u l=49.8u
xtap7_r ladder7 tap7 0 rhigh w=1u l=45.0u
xtap1_c tap1 0 cap_cmim w=16.3u l=16.3u
xtap2_c tap2 0 cap_cmim w=16.3u l=16.3u
xtap3_c tap3 0 cap_cmim w=16.3u l=16.3u
xtap4_c tap4 0 cap_cmim w=16.3u l=16.3u
xtap5_c tap5 0 cap_cmim w=16.3u l=16.3u
xtap6_c tap6 0 cap_cmim w=16.3u l=16.3u
xtap7_c tap7 0 cap_cmim w=16.3u l=16.3u

* bus through the amplifier's output resistance, 0.6 us with the bus capacitor
vamp amp 0 0.76
xbus_r amp bus 0 rppd w=0.5u l=393.7u
xbus_c bus 0 cap_cmim w=44.7u l=44.7u

* bank
x1 tap1 bus strobe strobe_b pbias t1 vdd vdd_d 0 clare_comp
x2 tap2 bus strobe strobe_b pbias t2 vdd vdd_d 0 clare_comp
x3 tap3 bus strobe strobe_b pbias t3 vdd vdd_d 0 clare_comp
x4 tap4 bus strobe strobe_b pbias t4 vdd vdd_d 0 clare_comp
x5 tap5 bus strobe strobe_b pbias t5 vdd vdd_d 0 clare_comp
x6 tap6 bus strobe strobe_b pbias t6 vdd vdd_d 0 clare_comp
x7 tap7 bus strobe strobe_b pbias t7 vdd vdd_d 0 clare_comp
cload1 t1 0 5f
cload2 t2 0 5f
cload3 t3 0 5f
cload4 t4 0 5f
cload5 t5 0 5f
cload6 t6 0 5f
cload7 t7 0 5f

* hold latches, each opposite to its decision
* The comparators on higher taps than the one under test decide 1, those on lower taps 0.
* t is the inverse of q_b.
.func start(k) {(k > under) + (k == under) * (1 - decide)}
.ic v(x1.q)={start(1)*vdd} v(x1.q_b)={(1-start(1))*vdd} v(x2.q)={start(2)*vdd} v(x2.q_b)={(1-start(2))*vdd}
.ic v(x3.q)={start(3)*vdd} v(x3.q_b)={(1-start(3))*vdd} v(x4.q)={start(4)*vdd} v(x4.q_b)={(1-start(4))*vdd}
.ic v(x5.q)={start(5)*vdd} v(x5.q_b)={(1-start(5))*vdd} v(x6.q)={start(6)*vdd} v(x6.q_b)={(1-start(6))*vdd}
.ic v(x7.q)={start(7)*vdd} v(x7.q_b)={(1-start(7))*vdd}

* the channel's 1 TOhm shunts, so that the idle nodes find the channel's operating point
* Trapezoidal integration timed a decision within 0.01 ns of a run with 0.1 ns steps, Gear
* only within 0.1 ns and with 50 % more iterations. With the default tolerances it stopped
* on its timestep at pbias at ff_cold, and with trtol=1 alone at tt and ff_cold, each on a
* latch's decision; with reltol=1e-4 as well it ran at every corner, as in comp_offset.
.option method=trap reltol=1e-4 trtol=1 rshunt=1e12
.csparam half_vdd_d={vdd_d/2}
.csparam strobe_at={strobe_at}

.control
set num_threads=1
setplot const
let comparators = vector(3)
let comparators[0] = 1
let comparators[1] = 4
let comparators[2] = 7
let taps = vector(3)
let taps[0] = 1.12
let taps[1] = 0.76
let taps[2] = 0.40
let trips = vector(3)
let times = vector(6)
let timed = 0
let hold_errors = 0
let bus_error = 0
let failed = 0
let level = -1
let edge = -1
let before = -1
let decided = -1
let late = -1
let bus_before = -1
let kept = 0

* The idle gap is crossed in long steps; the strobe's edges are breakpoints.
let read_at = strobe_at + 45n
let edge_from = strobe_at - 2n
let bus_at = strobe_at - 1n
let late_at = strobe_at + 152n
let search_stop = strobe_at + 46n
let timing_stop = strobe_at + 153n
let longest = 200n

* trip points
* bisection of the bus over +-12.8 mV around the ideal tap down to 0.1 mV, each decision
* read from t 45 ns into the measured strobe, after a throw-away strobe that decided 0
let k = 0
while k lt 3
  let comparator = comparators[k]
  alterparam under = $&comparator
  alterparam decide = 1
  reset
  save v(t$&comparator)
  let low = taps[k] - 12.8m
  let high = taps[k] + 12.8m
  let step = 0
  while step lt 8
    let middle = (low + high) / 2
    alter vamp dc = $&middle
    let const.level = -1
    tran 0.5n $&search_stop 0 $&longest
    meas tran level find v(t$&comparator) at=$&read_at > /dev/null
    destroy all
    if level lt -0.5
      echo "error: no level read from t$&comparator"
      let failed = 1
    end
    if level gt half_vdd_d
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  if (low lt taps[k] - 12.7m) | (high gt taps[k] + 12.7m)
    echo "error: comparator $&comparator trips outside +-12.8 mV of its tap"
    let failed = 1
  end
  let trips[k] = (low + high) / 2
  let k = k + 1
end

* decision times
* strobe at the shifter's input to t, both at vdd_d/2, with the bus 5 mV below the trip
* (decision 1) and 5 mV above it (decision 0)
let run = 0
while run lt 6
  let k = floor(run / 2)
  let comparator = comparators[k]
  let expected = 1 - (run - 2 * k)
  let bus_v = trips[k] + 5m - expected * 10m
  alterparam under = $&comparator
  alterparam decide = $&expected
  reset
  save v(strobe_in) v(bus) v(t$&comparator)
  alter vamp dc = $&bus_v
  let const.edge = -1
  let const.before = -1
  let const.decided = -1
  let const.late = -1
  let const.bus_before = -1
  tran 0.5n $&timing_stop 0 $&longest
  meas tran edge when v(strobe_in)=half_vdd_d rise=1 from=$&edge_from > /dev/null
  meas tran before find v(t$&comparator) at=$&edge > /dev/null
  meas tran late find v(t$&comparator) at=$&late_at > /dev/null
  meas tran bus_before find v(bus) at=$&bus_at > /dev/null
  let const.kept = (before gt half_vdd_d) ne expected

  * A latch that lost its state before the strobe has no change to time, and
  * hold_errors counts it.
  if kept
    if expected
      meas tran decided when v(t$&comparator)=half_vdd_d rise=1 from=$&edge > /dev/null
    else
      meas tran decided when v(t$&comparator)=half_vdd_d fall=1 from=$&edge > /dev/null
    end
  end
  destroy all

  if (edge lt 0) | (before lt -0.5) | (late lt -0.5) | (bus_before lt 0)
    echo "error: a measure found no event, comparator $&comparator, decision $&expected"
    let failed = 1
  end
  if abs(bus_before - bus_v) gt bus_error
    let bus_error = abs(bus_before - bus_v)
  end
  if kept
    if decided lt edge
      echo "error: comparator $&comparator made no decision $&expected"
      let failed = 1
    else
      let times[run] = (decided - edge) * 1e9
      let timed = timed + 1
    end
  else
    echo "note: t$&comparator lost its state before the strobe, decision $&expected"
    let hold_errors = hold_errors + 1
  end

  * decision still held 100 ns after strobe falls
  if (late gt half_vdd_d) ne expected
    let hold_errors = hold_errors + 1
  end
  let run = run + 1
end

if failed eq 0
  let trip1_mv = (trips[0] - taps[0]) * 1e3
  let trip4_mv = (trips[1] - taps[1]) * 1e3
  let trip7_mv = (trips[2] - taps[2]) * 1e3
  let bus_error_uv = bus_error * 1e6
  echo "trip1_mv = $&trip1_mv"
  echo "trip4_mv = $&trip4_mv"
  echo "trip7_mv = $&trip7_mv"
  echo "bus_error_uv = $&bus_error_uv"
  if timed eq 6
    let t1_rise_ns = times[0]
    let t1_fall_ns = times[1]
    let t4_rise_ns = times[2]
    let t4_fall_ns = times[3]
    let t7_rise_ns = times[4]
    let t7_fall_ns = times[5]
    let t_decide_ns = vecmax(times)
    echo "t1_rise_ns = $&t1_rise_ns"
    echo "t1_fall_ns = $&t1_fall_ns"
    echo "t4_rise_ns = $&t4_rise_ns"
    echo "t4_fall_ns = $&t4_fall_ns"
    echo "t7_rise_ns = $&t7_rise_ns"
    echo "t7_fall_ns = $&t7_fall_ns"
    echo "t_decide_ns = $&t_decide_ns"
  end
  echo "hold_errors = $&hold_errors"
end
rusage all
.endc
.end
