Comparator offset and integration gain at the T1, T4 and T7 common modes

.param tap_length=47.05u
.param strobe_at=3u

* supplies and bias
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
ibias pbias 0 1u
xbias pbias pbias vdd vdd sg13_hv_pmos w=2.8u l=2u

* strobe through the level shifter, with the wiring along the bank
* A throw-away strobe of 30 ns comes first and the measured one at strobe_at, so that the
* measured decision starts from the idle state that earlier strobes leave in the channel.
vstrobe strobe_source 0 pwl(0 0 0.2n 0 1.2n {vdd_d} 30.2n {vdd_d} 31.2n 0 {strobe_at} 0 {strobe_at+1n} {vdd_d})
rstrobe strobe_source strobe_in 1k
xshift strobe_in strobe strobe_b vdd_d vdd 0 clare_lvlup
cw_strobe strobe 0 20f
cw_strobe_b strobe_b 0 20f

* tap side, ladder Thevenin resistance and tap capacitor
vtap tap 0 0.76
xtap_r tap inp 0 rhigh w=1u l={tap_length}
xtap_c inp 0 cap_cmim w=16.3u l=16.3u

* bus side, amplifier output resistance and bus capacitor
vbus bus 0 0.76
xbus_r bus inn 0 rppd w=0.5u l=393.7u
xbus_c inn 0 cap_cmim w=44.7u l=44.7u

xdut inp inn strobe strobe_b pbias t vdd vdd_d 0 clare_comp
cload t 0 5f

* A breakpoint every 0.5 ns while the pair integrates and the latch decides, because the
* idle gap is crossed in steps of up to 20 ns and longer steps after the measured edge moved
* the trip point by up to 2 mV.
vstep step 0 pulse(0 1 {strobe_at} 0.2n 0.2n 0.3n 1n 12)
rstep step 0 1meg

* rest of the bank
* The other six comparators are merged in two groups of three with scaled widths, which
* keeps the search inside its CPU budget. A group keeps everything of clare_comp up to the
* winner detectors, so it loads strobe, strobe_b and pbias and kicks the bus as three
* comparators do. A group's tap is the mean of its three taps, and in every case the three
* lie on the same side of the bus, so they decide alike.
.subckt bank_load tap bus strobe strobe_b pbias vdd vss units=3
xdecouple vdd pbias vdd vdd sg13_hv_pmos w={units*20u} l=10u ng={units*2}
xsource common pbias vdd vdd sg13_hv_pmos w={units*20u} l=2u ng={units*10}
xin_p sense_p tap common vdd sg13_hv_pmos w={units*8u} l=0.5u ng={units*2}
xin_n sense_n bus common vdd sg13_hv_pmos w={units*8u} l=0.5u ng={units*2}
xlatch_p sense_p sense_n vss vss sg13_hv_nmos w={units*2u} l=1u
xlatch_n sense_n sense_p vss vss sg13_hv_nmos w={units*2u} l=1u
xrst_n rst strobe vss vss sg13_hv_nmos w={units*0.5u} l=1u
xrst_p rst strobe vdd vdd sg13_hv_pmos w={units*0.5u} l=1u
xreset_p sense_p rst vss vss sg13_hv_nmos w={units*1u} l=0.6u
xreset_n sense_n rst vss vss sg13_hv_nmos w={units*1u} l=0.6u
xdetect_pn level_p sense_p vss vss sg13_hv_nmos w={units*2u} l=0.6u
xdetect_pp level_p sense_p vdd vdd sg13_hv_pmos w={units*0.5u} l=2u
xdetect_nn level_n sense_n vss vss sg13_hv_nmos w={units*2u} l=0.6u
xdetect_np level_n sense_n vdd vdd sg13_hv_pmos w={units*0.5u} l=2u
cw_common common vss {units*2f}
cw_sense_p sense_p vss {units*2f}
cw_sense_n sense_n vss {units*2f}
cw_rst rst vss {units*1f}
.ends bank_load
vupper upper 0 0.88
vlower lower 0 0.52
xupper upper inn strobe strobe_b pbias vdd 0 bank_load units=3
xlower lower inn strobe strobe_b pbias vdd 0 bank_load units=3

* A cold operating point takes hundreds of Newton iterations here, so the nodes that the
* reset holds are given their level. The pair's common node gets none, as in the channel,
* and neither do the hold latches, which the throw-away strobe writes.
.nodeset v(pbias)={vdd-0.9} v(strobe)=0 v(strobe_b)={vdd} v(t)={vdd_d}
.nodeset v(xshift.in_b)={vdd_d} v(xshift.up)=0 v(xshift.up_b)={vdd} v(xshift.drive)=0 v(xshift.drive_b)={vdd} v(xshift.dummy)={vdd}
.nodeset v(xdut.sense_p)=0 v(xdut.sense_n)=0 v(xdut.rst)={vdd} v(xdut.level_p)={vdd} v(xdut.level_n)={vdd} v(xdut.set)=0 v(xdut.clear)=0
.nodeset v(xupper.rst)={vdd} v(xupper.sense_p)=0 v(xupper.sense_n)=0 v(xupper.level_p)={vdd} v(xupper.level_n)={vdd}
.nodeset v(xlower.rst)={vdd} v(xlower.sense_p)=0 v(xlower.sense_n)=0 v(xlower.level_p)={vdd} v(xlower.level_n)={vdd}

* Gear integration stalled on its timestep at pbias in 2 of 30 ff_cold samples, and so did
* trapezoidal integration after the throw-away strobe until reltol went to 1e-4, and at tt
* in one sample more until trtol=1 held the steps to their truncation error.
* The channel's 1 TOhm shunts give the idle nodes the same operating point as there.
.option method=trap reltol=1e-4 trtol=1 rshunt=1e12
.csparam strobe_at={strobe_at}

.control
set num_threads=1
setplot const

* taps: level, rhigh length for the ladder's 18.7, 69.7 and 66.7 kOhm, group taps
let level = vector(3)
let level[0] = 1.12
let level[1] = 0.76
let level[2] = 0.40
let length = vector(3)
let length[0] = 12.54e-6
let length[1] = 47.05e-6
let length[2] = 45.0e-6
let upper_level = vector(3)
let upper_level[0] = 0.88
let upper_level[1] = 1.00
let upper_level[2] = 1.00
let lower_level = vector(3)
let lower_level[0] = 0.52
let lower_level[1] = 0.52
let lower_level[2] = 0.64

let decide_at = strobe_at + 10.8n
let onset_stop = strobe_at + 8n
let longest = 20n

let vos = vector(3)
let gain = vector(3)
let failed = 0
let slow = 0
let sense_n = 0
let sense_p = 0
let split_onset = 0
let split = 0
let split_now = 0
let k = 0
while k lt 3
  let tap_v = level[k]
  let tap_l = length[k]
  let upper_v = upper_level[k]
  let lower_v = lower_level[k]
  alterparam tap_length = $&tap_l
  reset
  save v(xdut.sense_n) v(xdut.sense_p)
  alter vtap dc = $&tap_v
  alter vupper dc = $&upper_v
  alter vlower dc = $&lower_v

  * successive approximation of inp - inn at the trip, 0.1 mV in the end
  * T1 searches +-12.8 mV. T4 and T7 share T1's devices and search +-6.4 mV around its
  * trip. A trip outside its window is searched again over +-25.6 mV.
  * The decision is the sign of the latch's split 10.8 ns after the measured strobe. Near
  * the trip the output stage can lag that window at ss, while the split's sign is long
  * settled. Steps whose split is still under 0.1 V are counted as slow.
  if k eq 0
    let center = 0
    let span = 12.8m
    let steps = 8
  else
    let center = vos[0]
    let span = 6.4m
    let steps = 7
  end
  let searching = 1
  while searching gt 0
    let low = center - span
    let high = center + span
    let step = 0
    while step lt steps
      let middle = (low + high) / 2
      let bus_v = tap_v - middle
      alter vbus dc = $&bus_v
      let const.sense_n = 0
      let const.sense_p = 0
      tran 0.5n $&decide_at 0 $&longest
      meas tran sense_n find v(xdut.sense_n) at=$&decide_at > /dev/null
      meas tran sense_p find v(xdut.sense_p) at=$&decide_at > /dev/null
      let const.split = sense_n - sense_p
      destroy all
      if abs(split) lt 10u
        echo "error: no decision at inp - inn = $&middle V, tap $&tap_v V"
        let failed = 1
      end
      if abs(split) lt 0.1
        let slow = slow + 1
      end
      if split gt 0
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let searching = 0
    if (high gt center + span - 1u) | (low lt center - span + 1u)
      if span lt 25m
        let center = 0
        let span = 25.6m
        let steps = 9
        let searching = 1
      else
        echo "error: trip point outside +-25.6 mV at tap $&tap_v V"
        let failed = 1
      end
    end
  end
  let vos[k] = (low + high) / 2

  * integration gain, the drain difference at the latch's onset over the input difference
  * The onset is taken where the sense nodes' common mode reaches 80 % of its peak, the
  * level at which the latch sinks the whole tail current. Two runs 2 mV either side of
  * the trip cancel the latch's own offset.
  let side = -1
  let onset_split = vector(2)
  while side lt 2
    let bus_v = tap_v - vos[k] - side * 2m
    alter vbus dc = $&bus_v
    let const.split_onset = 1e3
    tran 0.2n $&onset_stop 0 $&longest
    let common_mode = (v(xdut.sense_n) + v(xdut.sense_p)) / 2
    let split_wave = v(xdut.sense_n) - v(xdut.sense_p)
    meas tran peak max common_mode from=$&strobe_at > /dev/null
    let onset_level = 0.8 * peak
    meas tran onset when common_mode=onset_level rise=1 from=$&strobe_at > /dev/null
    meas tran split_onset find split_wave at=$&onset > /dev/null
    let const.split_now = split_onset
    destroy all
    if split_now gt 999
      echo "error: no latch onset found at tap $&tap_v V"
      let failed = 1
    end
    let onset_split[(side + 1) / 2] = split_now
    let side = side + 2
  end
  let gain[k] = (onset_split[1] - onset_split[0]) / 4m

  let k = k + 1
end

* vos_mv is T7, whose sigma is the largest at tt and ff_cold (by 0.1 mV)
if failed eq 0
  let vos_mv = vos[2] * 1e3
  let vos_t1_mv = vos[0] * 1e3
  let vos_t4_mv = vos[1] * 1e3
  let vos_t7_mv = vos[2] * 1e3
  let gain_t1 = gain[0]
  let gain_t4 = gain[1]
  let gain_t7 = gain[2]
  echo "vos_mv = $&vos_mv"
  echo "vos_t1_mv = $&vos_t1_mv"
  echo "vos_t4_mv = $&vos_t4_mv"
  echo "vos_t7_mv = $&vos_t7_mv"
  echo "integration_gain = $&gain_t1"
  echo "integration_gain = $&gain_t4"
  echo "integration_gain = $&gain_t7"
  echo "slow_steps = $&slow"
end
rusage all
.endc
.end
