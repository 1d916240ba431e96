Comparator decision time and hold at 5 mV either side of the trip points of comparators 1, 4 and 7

* comparator under test and the decision that it must make at the measured strobe
.param under=1 decide=1 strobe_at=4u

.include comp_bank.inc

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
