Comparator decision time against overdrive from comparator 4's own trip point, T4 common mode

* comparator under test and the decision that it must make at the measured strobe
.param under=4 decide=1 strobe_at=4u

.include ../benches/comp_bank.inc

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
