Comparator decision time against overdrive from comparator 4's own trip point, T4 common mode

* comparator under test and the decision that it must make at the measured strobe
.param under=4 decide=1 strobe_at=4u

* how far the tap under test sits to the far side of the bus for the throw-away strobe
.param away=50m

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
* For the throw-away strobe the tap under test sits 50 mV to the far side of the bus, past
* the overdrive, so that its latch then holds the opposite of the measured decision. The
* tap is back 3.9 us, over 100 time constants, before the measured strobe.
.func tap(k, level) {level + (k == under) * away * (1 - 2 * decide)}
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
* only within 0.1 ns and with 50 % more iterations. The tolerances are comp_decision's, with
* which that bench ran at every corner.
.option method=trap reltol=1e-4 trtol=1 rshunt=1e12
.csparam half_vdd_d={vdd_d/2}
.csparam strobe_at={strobe_at}

.control
set num_threads=1
setplot const

* overdrive, trip point minus bus
let magnitude = vector(7)
let magnitude[0] = 0.001
let magnitude[1] = 0.002
let magnitude[2] = 0.005
let magnitude[3] = 0.010
let magnitude[4] = 0.020
let magnitude[5] = 0.050
let magnitude[6] = 0.100
let overdrive = vector(14)
let k = 0
while k lt 7
  let overdrive[2*k] = magnitude[k]
  let overdrive[2*k+1] = -magnitude[k]
  let k = k + 1
end

let cases = 14
let t_decide = vector(14)
let outcome = vector(14)
let failed = 0
let level = -1
let edge = -1
let before = -1
let decided = -1
let late = -1
let kept = 0
let delay = -1
let read_at = strobe_at + 45n
let edge_from = strobe_at - 2n
let late_at = strobe_at + 152n
let search_stop = strobe_at + 46n
let timing_stop = strobe_at + 153n
let longest = 200n

* trip point of comparator 4, as in comp_decision
alterparam decide = 1
reset
save v(t4)
let low = 0.76 - 12.8m
let high = 0.76 + 12.8m
let step = 0
while step lt 8
  let middle = (low + high) / 2
  alter vamp dc = $&middle
  let const.level = -1
  tran 0.5n $&search_stop 0 $&longest
  meas tran level find v(t4) at=$&read_at > /dev/null
  destroy all
  if level lt -0.5
    echo "error: no level read from t4"
    let failed = 1
  end
  if level gt half_vdd_d
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
if (low lt 0.76 - 12.7m) | (high gt 0.76 + 12.7m)
  echo "error: comparator 4 trips outside +-12.8 mV of its tap"
  let failed = 1
end
let trip = (low + high) / 2

let k = 0
while k lt cases
  let vin = overdrive[k]
  let expected = vin gt 0
  let bus_v = trip - vin
  let far = 50m + abs(vin)
  alterparam decide = $&expected
  alterparam away = $&far
  reset
  save v(strobe_in) v(t4)
  alter vamp dc = $&bus_v
  let const.edge = -1
  let const.before = -1
  let const.decided = -1
  let const.late = -1
  tran 0.5n $&timing_stop 0 $&longest
  meas tran edge when v(strobe_in)=half_vdd_d rise=1 from=$&edge_from > /dev/null
  meas tran before find v(t4) at=$&edge > /dev/null
  meas tran late find v(t4) at=$&late_at > /dev/null
  let const.kept = (before gt half_vdd_d) ne expected
  if kept ne 0
    if expected
      meas tran decided when v(t4)=half_vdd_d rise=1 from=$&edge > /dev/null
    else
      meas tran decided when v(t4)=half_vdd_d fall=1 from=$&edge > /dev/null
    end
  end
  let const.delay = (decided - edge) * 1e9
  destroy all

  * A small overdrive may lose to the noise of the search's 0.1 mV resolution. t4 then
  * keeps its start state, which is recorded as a wrong decision rather than an error.
  let right = (late gt half_vdd_d) eq expected
  if (edge lt 0) | (before lt -0.5) | (late lt -0.5)
    echo "error: a measure found no event at $&vin V overdrive"
    let failed = 1
  end
  if kept eq 0
    echo "error: t4 lost its start state before the strobe at $&vin V overdrive"
    let failed = 1
  end
  if (decided lt edge) & (right ne 0)
    echo "error: t4 ended right without a crossing at $&vin V overdrive"
    let failed = 1
  end
  if (decided ge edge) & (right eq 0)
    echo "error: t4 switched and was not held at $&vin V overdrive"
    let failed = 1
  end
  let t_decide[k] = delay
  let outcome[k] = right
  let k = k + 1
end

* the trip, then one overdrive_mv line each, then its time or its wrong decision
if failed eq 0
  let trip4_mv = (trip - 0.76) * 1e3
  echo "trip4_mv = $&trip4_mv"
  let k = 0
  while k lt cases
    let value = overdrive[k] * 1e3
    echo "overdrive_mv = $&value"
    if outcome[k] ne 0
      let value = t_decide[k]
      echo "t_decide_ns = $&value"
    else
      echo "wrong_decision_mv = $&value"
    end
    let k = k + 1
  end
end
rusage all
.endc
.end
