CLARE model: trip points of the seven comparators in the channel, by bisection

* The model bench gives atest_v, test_on and vin_dc for the operating point, and test_mode,
* span, steps and center_1 to center_7 for the searches.

* supplies and bias
iib ibias 0 1u
rib ibias 0 100meg
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vdd_d vdd_d_source 0 {vdd_d}
rdd_d vdd_d_source vdd_d 1

* reference and tester
vref vref_source 0 1.2
rref vref_source vref 500
vatest atest_source 0 {atest_v}
ratest atest_source atest 1k
vtest test_source 0 {test_on*vdd_d}
rtest test_source test_en 1k

* DC input about the return electrode's 0.9 V
vhold hold 0 0.9
rreturn vin_n hold 100
vdiff vin_source hold {vin_dc}
rsource vin_source vin_p 10k

* strobe
vstrobe strobe_source 0 pwl(0 0 1n 0 2n {vdd_d})
rstrobe strobe_source strobe 1k

xchan vin_p vin_n vref ibias atest strobe test_en d1 d2 d3 d4 d5 d6 d7 vdd vdd_d 0 clare_channel
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f

.option method=trap reltol=1e-3 rshunt=1e12

.control
set num_threads=1
setplot const
let center = vector(7)
let center[0] = center_1
let center[1] = center_2
let center[2] = center_3
let center[3] = center_4
let center[4] = center_5
let center[5] = center_6
let center[6] = center_7
let trips = vector(7)
let failed = 0
let slow = 0
let widened = 0
let retried = 0
let finished = 0
let split = 0

* Comparator k trips when the bus falls below its level. In test mode we search atest,
* and in normal mode the input, which lowers the bus as it rises. The decision is the
* sign of the latch's split 8 ns after the strobe's edge.
let k = 0
while k lt 7
  let window = span
  let count = steps
  let searching = 1
  while searching gt 0
    let low = center[k] - window
    let high = center[k] + window
    let step = 0
    while step lt count
      let middle = (low + high) / 2
      if test_mode gt 0
        alter vatest dc = $&middle
      else
        alter vdiff dc = $&middle
      end
      * A step that stalls is run again with Gear integration, which passes where
      * trapezoidal integration stalls and the other way round.
      let attempt = 0
      while attempt lt 2
        let finished = 0
        save v(xchan.xcomp1.sense_n) v(xchan.xcomp1.sense_p) v(xchan.xcomp2.sense_n) v(xchan.xcomp2.sense_p) v(xchan.xcomp3.sense_n) v(xchan.xcomp3.sense_p) v(xchan.xcomp4.sense_n) v(xchan.xcomp4.sense_p) v(xchan.xcomp5.sense_n) v(xchan.xcomp5.sense_p) v(xchan.xcomp6.sense_n) v(xchan.xcomp6.sense_p) v(xchan.xcomp7.sense_n) v(xchan.xcomp7.sense_p)
        tran 0.1n 10n
        let last = length(time) - 1
        let const.finished = time[last]
        if k eq 0
          let const.split = v(xchan.xcomp1.sense_n)[last] - v(xchan.xcomp1.sense_p)[last]
        end
        if k eq 1
          let const.split = v(xchan.xcomp2.sense_n)[last] - v(xchan.xcomp2.sense_p)[last]
        end
        if k eq 2
          let const.split = v(xchan.xcomp3.sense_n)[last] - v(xchan.xcomp3.sense_p)[last]
        end
        if k eq 3
          let const.split = v(xchan.xcomp4.sense_n)[last] - v(xchan.xcomp4.sense_p)[last]
        end
        if k eq 4
          let const.split = v(xchan.xcomp5.sense_n)[last] - v(xchan.xcomp5.sense_p)[last]
        end
        if k eq 5
          let const.split = v(xchan.xcomp6.sense_n)[last] - v(xchan.xcomp6.sense_p)[last]
        end
        if k eq 6
          let const.split = v(xchan.xcomp7.sense_n)[last] - v(xchan.xcomp7.sense_p)[last]
        end
        destroy all
        if finished gt 9.99n
          let attempt = 2
        else
          echo "note: comparator $&k stalled at $&finished s with the source at $&middle V, run again with Gear"
          option method=gear
          let retried = retried + 1
          let attempt = attempt + 1
        end
      end
      option method=trap
      if finished lt 9.99n
        echo "error: comparator $&k stalled with both methods at $&middle V"
        let failed = 1
      end
      if abs(split) lt 10u
        echo "error: comparator $&k did not decide at $&middle V"
        let failed = 1
      end
      if abs(split) lt 0.1
        let slow = slow + 1
      end
      let tripped = split gt 0
      if tripped eq test_mode
        let low = middle
      else
        let high = middle
      end
      let step = step + 1
    end

    * A trip at the window's edge may lie beyond it: search once more over four times the span.
    let searching = 0
    if (high ge center[k] + window - 1e-9) | (low le center[k] - window + 1e-9)
      if window lt 2 * span
        let window = 4 * span
        let count = steps + 2
        let searching = 1
        let widened = widened + 1
      end
    end
  end
  let trips[k] = (low + high) / 2
  let k = k + 1
end

if failed eq 0
  let k = 0
  while k lt 7
    let value = trips[k]
    echo "trip = $&k $&value"
    let k = k + 1
  end
  echo "slow_steps = $&slow"
  echo "widened = $&widened"
  echo "retried = $&retried"
end
rusage all
.endc
.end
