Level shifter delay and switching from both power-up states, seven comparators on its outputs

.param start_up=0

* supplies and bias
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
ibias pbias 0 1u
xbias pbias pbias vdd vdd sg13_hv_pmos w=2.8u l=2u

* core-level strobe, high from 5 ns to 25 ns, with the line along the bank
vstrobe strobe_source 0 pwl(0 0 5n 0 6n {vdd_d} 25n {vdd_d} 26n 0)
rstrobe strobe_source strobe_in 1k
xshift strobe_in strobe strobe_b vdd_d vdd 0 clare_lvlup
cw_strobe strobe 0 20f
cw_strobe_b strobe_b 0 20f

* bank at its taps, bus 10 mV under T4
vtap1 tap1 0 1.12
vtap2 tap2 0 1.00
vtap3 tap3 0 0.88
vtap4 tap4 0 0.76
vtap5 tap5 0 0.64
vtap6 tap6 0 0.52
vtap7 tap7 0 0.40
vbus bus 0 0.75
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

* power-up state of the cross-coupled pair, held through the operating point
.ic v(xshift.up)={start_up*vdd} v(xshift.up_b)={vdd-start_up*vdd}

.option method=gear
.csparam half_vdd_d = {vdd_d/2}
.csparam half_vdd = {vdd/2}
.csparam high_level = {0.9*vdd}
.csparam low_level = {0.1*vdd}

.control
set num_threads=1
setplot const
let delays = vector(8)
let switch_errors = 0
let failed = 0
let rise_in = -1
let fall_in = -1
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
let levels = vector(6)
let state = 0
let delay_rise = 0
let delay_fall = 0
let delay_b_rise = 0
let delay_b_fall = 0
while state lt 2
  alterparam start_up = $&state
  reset
  save v(strobe_in) v(strobe) v(strobe_b)
  let const.rise_in = -1
  let const.fall_in = -1
  let const.out_rise = -1
  let const.out_fall = -1
  let const.outb_rise = -1
  let const.outb_fall = -1
  tran 50p 40n

  * in to out, both at half their supply
  meas tran rise_in when v(strobe_in)=half_vdd_d rise=1 > /dev/null
  meas tran fall_in when v(strobe_in)=half_vdd_d fall=1 > /dev/null
  meas tran out_rise when v(strobe)=half_vdd rise=1 from=$&rise_in > /dev/null
  meas tran out_fall when v(strobe)=half_vdd fall=1 from=$&fall_in > /dev/null

  * strobe_b switches the tails, so its edges are timed too
  meas tran outb_fall when v(strobe_b)=half_vdd fall=1 from=$&rise_in > /dev/null
  meas tran outb_rise when v(strobe_b)=half_vdd rise=1 from=$&fall_in > /dev/null

  * levels before the first edge (4.5 ns), while in is high (20 ns) and after (39 ns)
  meas tran out_start find v(strobe) at=4.5n > /dev/null
  meas tran outb_start find v(strobe_b) at=4.5n > /dev/null
  meas tran out_high find v(strobe) at=20n > /dev/null
  meas tran outb_high find v(strobe_b) at=20n > /dev/null
  meas tran out_end find v(strobe) at=39n > /dev/null
  meas tran outb_end find v(strobe_b) at=39n > /dev/null
  let const.levels[0] = out_start
  let const.levels[1] = outb_start
  let const.levels[2] = out_high
  let const.levels[3] = outb_high
  let const.levels[4] = out_end
  let const.levels[5] = outb_end
  let const.delay_rise = (out_rise - rise_in) * 1e9
  let const.delay_fall = (out_fall - fall_in) * 1e9
  let const.delay_b_fall = (outb_fall - rise_in) * 1e9
  let const.delay_b_rise = (outb_rise - fall_in) * 1e9
  destroy all

  if (rise_in lt 0) | (fall_in lt 0) | (out_rise lt 0) | (out_fall lt 0) | (outb_rise lt 0) | (outb_fall lt 0)
    echo "error: out or out_b did not follow in from power-up state $&state"
    let failed = 1
  end
  let delays[4 * state] = delay_rise
  let delays[4 * state + 1] = delay_fall
  let delays[4 * state + 2] = delay_b_fall
  let delays[4 * state + 3] = delay_b_rise
  let switch_errors = switch_errors + (levels[0] gt low_level) + (levels[1] lt high_level)
  let switch_errors = switch_errors + (levels[2] lt high_level) + (levels[3] gt low_level)
  let switch_errors = switch_errors + (levels[4] gt low_level) + (levels[5] lt high_level)
  let state = state + 1
end

if failed eq 0
  let index = 0
  while index lt 8
    let value = delays[index]
    echo "delay_ns = $&value"
    let index = index + 1
  end
  echo "switch_errors = $&switch_errors"
end
.endc
.end
