CLARE model: comparator offset, and kickback residue at each tap

* r_out, the amplifier's output resistance, comes from the model bench
* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}

* reference and ladder
vref vref_src 0 1.2
rref vref_src vref 500
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 clare_ladder

* pbias from a copy of the amplifier's 1 uA diode and its capacitor
ipbias pbias 0 1u
xpbias pbias pbias vdd vdd sg13_hv_pmos w=2.8u l=2u
xpbias_cap pbias vdd cap_cmim w=25.8u l=25.8u

* bus sources: the amplifier as its output level behind r_out, and the tester's 1 kOhm
vamp amp_source 0 0.76
ramp amp_source amp {r_out}
vatest atest_source 0 0.76
ratest atest_source atest 1k
vtest test_source 0 0
rtest test_source test_en 1k
xtest test_en test test_b vdd_d vdd 0 clare_lvlup
xmux amp atest bus test test_b vdd 0 clare_mux

* strobe through its level shifter
vstrobe strobe_source 0 pwl(0 0 1n 0 2n {vdd_d})
rstrobe strobe_source strobe 1k
xstrobe strobe strobe_hv strobe_hv_b vdd_d vdd 0 clare_lvlup

* bank
* Each comparator's inputs sit on stiff sources of their own, or on its tap and the shared bus.
vown1 own1 0 0.76
rown1 own1 in1 1m
rjoin1 in1 bus 1e15
vtap_own1 tap_own1 0 0.76
rtap_own1 tap_own1 ref1 1m
rtap_join1 ref1 tap1 1e15
vown2 own2 0 0.76
rown2 own2 in2 1m
rjoin2 in2 bus 1e15
vtap_own2 tap_own2 0 0.76
rtap_own2 tap_own2 ref2 1m
rtap_join2 ref2 tap2 1e15
vown3 own3 0 0.76
rown3 own3 in3 1m
rjoin3 in3 bus 1e15
vtap_own3 tap_own3 0 0.76
rtap_own3 tap_own3 ref3 1m
rtap_join3 ref3 tap3 1e15
vown4 own4 0 0.76
rown4 own4 in4 1m
rjoin4 in4 bus 1e15
vtap_own4 tap_own4 0 0.76
rtap_own4 tap_own4 ref4 1m
rtap_join4 ref4 tap4 1e15
vown5 own5 0 0.76
rown5 own5 in5 1m
rjoin5 in5 bus 1e15
vtap_own5 tap_own5 0 0.76
rtap_own5 tap_own5 ref5 1m
rtap_join5 ref5 tap5 1e15
vown6 own6 0 0.76
rown6 own6 in6 1m
rjoin6 in6 bus 1e15
vtap_own6 tap_own6 0 0.76
rtap_own6 tap_own6 ref6 1m
rtap_join6 ref6 tap6 1e15
vown7 own7 0 0.76
rown7 own7 in7 1m
rjoin7 in7 bus 1e15
vtap_own7 tap_own7 0 0.76
rtap_own7 tap_own7 ref7 1m
rtap_join7 ref7 tap7 1e15
xcomp1 ref1 in1 strobe_hv strobe_hv_b pbias d1 vdd vdd_d 0 clare_comp
cd1 d1 0 5f
xcomp2 ref2 in2 strobe_hv strobe_hv_b pbias d2 vdd vdd_d 0 clare_comp
cd2 d2 0 5f
xcomp3 ref3 in3 strobe_hv strobe_hv_b pbias d3 vdd vdd_d 0 clare_comp
cd3 d3 0 5f
xcomp4 ref4 in4 strobe_hv strobe_hv_b pbias d4 vdd vdd_d 0 clare_comp
cd4 d4 0 5f
xcomp5 ref5 in5 strobe_hv strobe_hv_b pbias d5 vdd vdd_d 0 clare_comp
cd5 d5 0 5f
xcomp6 ref6 in6 strobe_hv strobe_hv_b pbias d6 vdd vdd_d 0 clare_comp
cd6 d6 0 5f
xcomp7 ref7 in7 strobe_hv strobe_hv_b pbias d7 vdd vdd_d 0 clare_comp
cd7 d7 0 5f

* floorplan wiring, as in clare_channel.sp
cw_amp amp 0 20f
cf_bus bus 0 2.86f
cf_strobe strobe_hv 0 0.34f
cf_strobe_pair strobe_hv strobe_hv_b 1.47f
cf_strobe_b_vdd_d strobe_hv_b vdd_d 1.47f
cf_pbias_vdd pbias vdd 3.18f
cf_tap1 tap1 0 3.89f
cf_tap2 tap2 0 2.53f
cf_tap3 tap3 0 1.85f
cf_tap4 tap4 0 0.76f
cf_tap5 tap5 0 1.85f
cf_tap6 tap6 0 2.53f
cf_tap7 tap7 0 3.87f
cf_tap1_tap2 tap1 tap2 0.36f
cf_tap6_tap7 tap6 tap7 0.36f
cw_strobe strobe_hv 0 20f
cw_strobe_b strobe_hv_b 0 20f

.csparam vdd_d_level = {vdd_d}
.csparam half_vdd = {vdd/2}
.option method=trap reltol=1e-3 rshunt=1e12

.control
set num_threads=1
setplot const
let failed = 0
let slow = 0
let retried = 0
let finished = 0
let t1 = 0
let s1 = 0
let o1 = 0
let t2 = 0
let s2 = 0
let o2 = 0
let t3 = 0
let s3 = 0
let o3 = 0
let t4 = 0
let s4 = 0
let o4 = 0
let t5 = 0
let s5 = 0
let o5 = 0
let t6 = 0
let s6 = 0
let o6 = 0
let t7 = 0
let s7 = 0
let o7 = 0

* taps, the centres of the searches
op
let const.t1 = v(tap1)
let const.t2 = v(tap2)
let const.t3 = v(tap3)
let const.t4 = v(tap4)
let const.t5 = v(tap5)
let const.t6 = v(tap6)
let const.t7 = v(tap7)
destroy all
let taps = vector(7)
let taps[0] = t1
let taps[1] = t2
let taps[2] = t3
let taps[3] = t4
let taps[4] = t5
let taps[5] = t6
let taps[6] = t7
alter vtap_own1 dc = $&t1
alter vtap_own2 dc = $&t2
alter vtap_own3 dc = $&t3
alter vtap_own4 dc = $&t4
alter vtap_own5 dc = $&t5
alter vtap_own6 dc = $&t6
alter vtap_own7 dc = $&t7

* offsets between stiff sources
* Each comparator has sources of its own here, so the seven searches share every run.
* The decision is the sign of the latch's split 8 ns after the strobe's edge. A run that
* stalls is run again with Gear integration, which passes where trapezoidal integration
* stalls and the other way round.
let low = taps - 6.4m
let high = taps + 6.4m
let middle = taps
let splits = vector(7)
let level = 0
let step = 0
while step lt 6
  let middle = (low + high) / 2
  let level = middle[0]
  alter vown1 dc = $&level
  let level = middle[1]
  alter vown2 dc = $&level
  let level = middle[2]
  alter vown3 dc = $&level
  let level = middle[3]
  alter vown4 dc = $&level
  let level = middle[4]
  alter vown5 dc = $&level
  let level = middle[5]
  alter vown6 dc = $&level
  let level = middle[6]
  alter vown7 dc = $&level
  let attempt = 0
  while attempt lt 2
    let finished = 0
    save v(xcomp1.sense_n) v(xcomp1.sense_p) v(xcomp2.sense_n) v(xcomp2.sense_p) v(xcomp3.sense_n) v(xcomp3.sense_p) v(xcomp4.sense_n) v(xcomp4.sense_p) v(xcomp5.sense_n) v(xcomp5.sense_p) v(xcomp6.sense_n) v(xcomp6.sense_p) v(xcomp7.sense_n) v(xcomp7.sense_p) v(strobe_hv)
    tran 0.1n 10n
    let last = length(time) - 1
    let const.finished = time[last]
    if finished gt 10n - 10p
      let const.s1 = v(xcomp1.sense_n)[last] - v(xcomp1.sense_p)[last]
      let const.s2 = v(xcomp2.sense_n)[last] - v(xcomp2.sense_p)[last]
      let const.s3 = v(xcomp3.sense_n)[last] - v(xcomp3.sense_p)[last]
      let const.s4 = v(xcomp4.sense_n)[last] - v(xcomp4.sense_p)[last]
      let const.s5 = v(xcomp5.sense_n)[last] - v(xcomp5.sense_p)[last]
      let const.s6 = v(xcomp6.sense_n)[last] - v(xcomp6.sense_p)[last]
      let const.s7 = v(xcomp7.sense_n)[last] - v(xcomp7.sense_p)[last]
    end
    destroy all
    if finished gt 10n - 10p
      let attempt = 2
    else
      echo "note: a step of the stiff search stalled at $&finished s, run again with Gear"
      option method=gear
      let retried = retried + 1
      let attempt = attempt + 1
    end
  end
  option method=trap
  if finished lt 10n - 10p
    echo "error: a step of the stiff search stalled with both methods"
    let failed = 1
  end
  let splits[0] = s1
  let splits[1] = s2
  let splits[2] = s3
  let splits[3] = s4
  let splits[4] = s5
  let splits[5] = s6
  let splits[6] = s7
  if vecmin(abs(splits)) lt 10u
    echo "error: a comparator did not decide"
    let failed = 1
  end
  let slow = slow + 7 * mean(abs(splits) lt 0.1)
  let tripped = splits gt 0
  let low = tripped * middle + (1 - tripped) * low
  let high = tripped * high + (1 - tripped) * middle
  let step = step + 1
end
let trip = (low + high) / 2
if vecmax(abs(trip - taps)) gt 6.3m
  echo "error: an offset lies outside the search's 6.4 mV"
  let failed = 1
end

* integration gain and onset
* Runs 1 mV either side of each trip give the split at the latch's onset, where the
* sense nodes' common mode reaches 80 % of its peak, and its slope against the bus.
let onset_time = vector(7) * 0
let split_below = vector(7)
let side_split = vector(7)
let edge = 0
let side = -1
while side lt 2
    let level = trip[0] + side * 1m
    alter vown1 dc = $&level
    let level = trip[1] + side * 1m
    alter vown2 dc = $&level
    let level = trip[2] + side * 1m
    alter vown3 dc = $&level
    let level = trip[3] + side * 1m
    alter vown4 dc = $&level
    let level = trip[4] + side * 1m
    alter vown5 dc = $&level
    let level = trip[5] + side * 1m
    alter vown6 dc = $&level
    let level = trip[6] + side * 1m
    alter vown7 dc = $&level
    let attempt = 0
    while attempt lt 2
      let finished = 0
      save v(xcomp1.sense_n) v(xcomp1.sense_p) v(xcomp2.sense_n) v(xcomp2.sense_p) v(xcomp3.sense_n) v(xcomp3.sense_p) v(xcomp4.sense_n) v(xcomp4.sense_p) v(xcomp5.sense_n) v(xcomp5.sense_p) v(xcomp6.sense_n) v(xcomp6.sense_p) v(xcomp7.sense_n) v(xcomp7.sense_p) v(strobe_hv)
      tran 0.1n 10n
      let last = length(time) - 1
      let const.finished = time[last]
      if finished gt 10n - 10p
        meas tran strobe_edge when v(strobe_hv)=half_vdd rise=1 > /dev/null
        let const.edge = strobe_edge
        let common_mode = (v(xcomp1.sense_n) + v(xcomp1.sense_p)) / 2
        meas tran peak max common_mode > /dev/null
        let onset_level = 0.8 * peak
        meas tran onset when common_mode=onset_level rise=1 > /dev/null
        let split_wave = v(xcomp1.sense_n) - v(xcomp1.sense_p)
        meas tran split_onset find split_wave at=$&onset > /dev/null
        let const.o1 = onset
        let const.s1 = split_onset
        let common_mode = (v(xcomp2.sense_n) + v(xcomp2.sense_p)) / 2
        meas tran peak max common_mode > /dev/null
        let onset_level = 0.8 * peak
        meas tran onset when common_mode=onset_level rise=1 > /dev/null
        let split_wave = v(xcomp2.sense_n) - v(xcomp2.sense_p)
        meas tran split_onset find split_wave at=$&onset > /dev/null
        let const.o2 = onset
        let const.s2 = split_onset
        let common_mode = (v(xcomp3.sense_n) + v(xcomp3.sense_p)) / 2
        meas tran peak max common_mode > /dev/null
        let onset_level = 0.8 * peak
        meas tran onset when common_mode=onset_level rise=1 > /dev/null
        let split_wave = v(xcomp3.sense_n) - v(xcomp3.sense_p)
        meas tran split_onset find split_wave at=$&onset > /dev/null
        let const.o3 = onset
        let const.s3 = split_onset
        let common_mode = (v(xcomp4.sense_n) + v(xcomp4.sense_p)) / 2
        meas tran peak max common_mode > /dev/null
        let onset_level = 0.8 * peak
        meas tran onset when common_mode=onset_level rise=1 > /dev/null
        let split_wave = v(xcomp4.sense_n) - v(xcomp4.sense_p)
        meas tran split_onset find split_wave at=$&onset > /dev/null
        let const.o4 = onset
        let const.s4 = split_onset
        let common_mode = (v(xcomp5.sense_n) + v(xcomp5.sense_p)) / 2
        meas tran peak max common_mode > /dev/null
        let onset_level = 0.8 * peak
        meas tran onset when common_mode=onset_level rise=1 > /dev/null
        let split_wave = v(xcomp5.sense_n) - v(xcomp5.sense_p)
        meas tran split_onset find split_wave at=$&onset > /dev/null
        let const.o5 = onset
        let const.s5 = split_onset
        let common_mode = (v(xcomp6.sense_n) + v(xcomp6.sense_p)) / 2
        meas tran peak max common_mode > /dev/null
        let onset_level = 0.8 * peak
        meas tran onset when common_mode=onset_level rise=1 > /dev/null
        let split_wave = v(xcomp6.sense_n) - v(xcomp6.sense_p)
        meas tran split_onset find split_wave at=$&onset > /dev/null
        let const.o6 = onset
        let const.s6 = split_onset
        let common_mode = (v(xcomp7.sense_n) + v(xcomp7.sense_p)) / 2
        meas tran peak max common_mode > /dev/null
        let onset_level = 0.8 * peak
        meas tran onset when common_mode=onset_level rise=1 > /dev/null
        let split_wave = v(xcomp7.sense_n) - v(xcomp7.sense_p)
        meas tran split_onset find split_wave at=$&onset > /dev/null
        let const.o7 = onset
        let const.s7 = split_onset
      end
      destroy all
      if finished gt 10n - 10p
        let attempt = 2
      else
        echo "note: a run beside the trips stalled at $&finished s, run again with Gear"
        option method=gear
        let retried = retried + 1
        let attempt = attempt + 1
      end
    end
    option method=trap
    if finished lt 10n - 10p
      echo "error: a run beside the trips stalled with both methods"
      let failed = 1
    end
    let onset_time[0] = onset_time[0] + o1 / 2
    let side_split[0] = s1
    let onset_time[1] = onset_time[1] + o2 / 2
    let side_split[1] = s2
    let onset_time[2] = onset_time[2] + o3 / 2
    let side_split[2] = s3
    let onset_time[3] = onset_time[3] + o4 / 2
    let side_split[3] = s4
    let onset_time[4] = onset_time[4] + o5 / 2
    let side_split[4] = s5
    let onset_time[5] = onset_time[5] + o6 / 2
    let side_split[5] = s6
    let onset_time[6] = onset_time[6] + o7 / 2
    let side_split[6] = s7
    if side lt 0
      let split_below = side_split
    end
    let side = side + 2
end
let split_above = side_split
let slope = (split_below - split_above) / 2m
let split_at_trip = (split_below + split_above) / 2
let stop_time = vecmax(onset_time) + 1n
if vecmin(slope) le 0
  echo "error: no integration gain"
  let failed = 1
end

* residue with the ladder's taps and the shared bus, driven by the amplifier and by the tester
* The split at the onset, read against the slope above, gives the shift of each trip.
* These runs end 1 ns after the latest onset, because nothing later is read.
alter rown1 = 1e15
alter rjoin1 = 1m
alter rtap_own1 = 1e15
alter rtap_join1 = 1m
alter rown2 = 1e15
alter rjoin2 = 1m
alter rtap_own2 = 1e15
alter rtap_join2 = 1m
alter rown3 = 1e15
alter rjoin3 = 1m
alter rtap_own3 = 1e15
alter rtap_join3 = 1m
alter rown4 = 1e15
alter rjoin4 = 1m
alter rtap_own4 = 1e15
alter rtap_join4 = 1m
alter rown5 = 1e15
alter rjoin5 = 1m
alter rtap_own5 = 1e15
alter rtap_join5 = 1m
alter rown6 = 1e15
alter rjoin6 = 1m
alter rtap_own6 = 1e15
alter rtap_join6 = 1m
alter rown7 = 1e15
alter rjoin7 = 1m
alter rtap_own7 = 1e15
alter rtap_join7 = 1m
let residue_normal = vector(7)
let residue_test = vector(7)
let mode = 0
let split_now = 0
while mode lt 2
  if mode eq 0
    alter vtest dc = 0
  else
    alter vtest dc = $&vdd_d_level
  end
  let index = 0
  while index lt 7
    let level = trip[index]
    let at_time = onset_time[index]
    alter vamp dc = $&level
    alter vatest dc = $&level
    let attempt = 0
    while attempt lt 2
      let finished = 0
      save v(xcomp1.sense_n) v(xcomp1.sense_p) v(xcomp2.sense_n) v(xcomp2.sense_p) v(xcomp3.sense_n) v(xcomp3.sense_p) v(xcomp4.sense_n) v(xcomp4.sense_p) v(xcomp5.sense_n) v(xcomp5.sense_p) v(xcomp6.sense_n) v(xcomp6.sense_p) v(xcomp7.sense_n) v(xcomp7.sense_p) v(strobe_hv)
      tran 0.1n $&stop_time
      let last = length(time) - 1
      let const.finished = time[last]
      if finished gt stop_time - 10p
        if index eq 0
          let split_wave = v(xcomp1.sense_n) - v(xcomp1.sense_p)
        end
        if index eq 1
          let split_wave = v(xcomp2.sense_n) - v(xcomp2.sense_p)
        end
        if index eq 2
          let split_wave = v(xcomp3.sense_n) - v(xcomp3.sense_p)
        end
        if index eq 3
          let split_wave = v(xcomp4.sense_n) - v(xcomp4.sense_p)
        end
        if index eq 4
          let split_wave = v(xcomp5.sense_n) - v(xcomp5.sense_p)
        end
        if index eq 5
          let split_wave = v(xcomp6.sense_n) - v(xcomp6.sense_p)
        end
        if index eq 6
          let split_wave = v(xcomp7.sense_n) - v(xcomp7.sense_p)
        end
        meas tran split_onset find split_wave at=$&at_time > /dev/null
        let const.split_now = split_onset
      end
      destroy all
      if finished gt stop_time - 10p
        let attempt = 2
      else
        echo "note: a run on the shared bus at comparator $&index stalled at $&finished s, run again with Gear"
        option method=gear
        let retried = retried + 1
        let attempt = attempt + 1
      end
    end
    option method=trap
    if finished lt stop_time - 10p
      echo "error: a run on the shared bus at comparator $&index stalled with both methods"
      let failed = 1
    end
    let residue = (split_now - split_at_trip[index]) / slope[index]
    if mode eq 0
      let residue_normal[index] = residue
    else
      let residue_test[index] = residue
    end
    let index = index + 1
  end
  let mode = mode + 1
end

if failed eq 0
  let index = 0
  while index lt 7
    let offset = trip[index] - taps[index]
    let normal = residue_normal[index]
    let test = residue_test[index]
    let onset = onset_time[index] - edge
    echo "comp = $&index $&offset $&normal $&test $&onset"
    let index = index + 1
  end
  echo "slow_steps = $&slow"
  echo "retried = $&retried"
end
rusage all
.endc
.end
