Comparator offset between stiff sources at the T1, T4 and T7 common modes, nominal devices

.param strobe_at=2n

* supplies and bias
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
ibias pbias 0 1u
xbias pbias pbias vdd vdd sg13_hv_pmos w=2.8u l=2u

* strobe through the level shifter, from the idle operating point
vstrobe strobe_source 0 pwl(0 0 {strobe_at} 0 {strobe_at+1n} {vdd_d})
rstrobe strobe_source strobe_in 1k
xshift strobe_in strobe strobe_b vdd_d vdd 0 clare_lvlup
cw_strobe strobe 0 20f
cw_strobe_b strobe_b 0 20f

* Both inputs are stiff, so kickback and the tap and bus networks drop out and what is
* left is the comparator's own systematic offset.
vinp inp 0 0.76
vinn inn 0 0.76
xdut inp inn strobe strobe_b pbias t vdd vdd_d 0 clare_comp
cload t 0 5f

* A breakpoint every 0.5 ns while the pair integrates and the latch decides. Longer steps
* there moved the trip point by up to 2 mV on the extracted comparator.
vstep step 0 pulse(0 1 {strobe_at} 0.2n 0.2n 0.3n 1n 12)
rstep step 0 1meg

.option method=trap rshunt=1e12
.csparam strobe_at={strobe_at}

.control
set num_threads=1
setplot const

let level = vector(3)
let level[0] = 1.12
let level[1] = 0.76
let level[2] = 0.40
let trip = vector(3)
let decide_at = strobe_at + 10.8n
let failed = 0
let sense_n = 0
let sense_p = 0
let split = 0

* successive approximation of inp - inn at the trip over +-12.8 mV, 0.05 mV in the end
* The window is off centre by 0.025 mV, so that no step sits exactly at 0 V, where the
* schematic has no decision to make.
let k = 0
while k lt 3
  let common_v = level[k]
  alter vinp dc = $&common_v
  let low = -12.825m
  let high = 12.775m
  let step = 0
  while step lt 9
    let middle = (low + high) / 2
    let inn_v = common_v - middle
    alter vinn dc = $&inn_v
    save v(xdut.sense_n) v(xdut.sense_p)
    let const.sense_n = 0
    let const.sense_p = 0
    tran 0.5n $&decide_at 0 20n
    meas tran sense_n find v(xdut.sense_n) at=$&decide_at > /dev/null
    meas tran sense_p find v(xdut.sense_p) at=$&decide_at > /dev/null
    let const.split = sense_n - sense_p
    destroy all
    if abs(split) lt 10u
      echo "error: no decision at inp - inn = $&middle V, common mode $&common_v V"
      let failed = 1
    end
    if split gt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if (high gt 12.775m - 1u) | (low lt -12.825m + 1u)
    echo "error: trip point outside +-12.8 mV at common mode $&common_v V"
    let failed = 1
  end
  let trip[k] = (low + high) / 2
  let k = k + 1
end

* rounded to 1 uV, so that a trip at the window's centre prints as 0 and not as rounding noise
if failed eq 0
  let trip_t1_mv = floor(trip[0] * 1e6 + 0.5) / 1e3
  let trip_t4_mv = floor(trip[1] * 1e6 + 0.5) / 1e3
  let trip_t7_mv = floor(trip[2] * 1e6 + 0.5) / 1e3
  let balance_mv = floor(vecmax(abs(trip)) * 1e6 + 0.5) / 1e3
  echo "trip_t1_mv = $&trip_t1_mv"
  echo "trip_t4_mv = $&trip_t4_mv"
  echo "trip_t7_mv = $&trip_t7_mv"
  echo "balance_mv = $&balance_mv"
end
rusage all
.endc
.end
