Comparator decision time and hold at 5 mV overdrive, T4 common mode

.param start_q=0

* supplies and bias
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
ibias pbias 0 1u
xbias pbias pbias vdd vdd sg13_hv_pmos w=2.8u l=2u

* strobe, high for 50 ns, with the line along the bank
vstrobe strobe_source 0 pwl(0 0 1n 0 2n {vdd_d} 52n {vdd_d} 53n 0)
rstrobe strobe_source strobe_in 1k
xshift strobe_in strobe strobe_b vdd_d vdd 0 clare_lvlup
cw_strobe strobe 0 20f
cw_strobe_b strobe_b 0 20f

* ladder taps through their Thevenin resistance, 18.7 kOhm at T1 to 74.7 kOhm at T5
vladder1 ladder1 0 1.12
vladder2 ladder2 0 1.00
vladder3 ladder3 0 0.88
vladder4 ladder4 0 0.76
vladder5 ladder5 0 0.64
vladder6 ladder6 0 0.52
vladder7 ladder7 0 0.40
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

* bus through the amplifier's output resistance
vamp amp 0 0.755
xbus_r amp bus 0 rppd w=0.5u l=393.7u
xbus_c bus 0 cap_cmim w=44.7u l=44.7u

* bank, comparator 4 under test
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

* The hold latch starts in the state opposite to the expected decision, so t4 must switch.
.ic v(x4.q)={start_q*vdd} v(x4.q_b)={vdd-start_q*vdd}

.option method=gear rshunt=1e12
.csparam half_vdd_d = {vdd_d/2}

.control
set num_threads=1
setplot const
let overdrive = vector(2)
let overdrive[0] = 0.005
let overdrive[1] = -0.005
let t_decide = vector(2)
let decisions = 0
let hold_errors = 0
let failed = 0
let edge = -1
let before = -1
let decided = -1
let late = -1
let kept = 0
let delay = 0
let k = 0
while k lt 2
  let vin = overdrive[k]
  let amp_v = 0.76 - vin
  let initial = vin lt 0
  alterparam start_q = $&initial
  reset
  save v(strobe_in) v(t4)
  alter vamp dc = $&amp_v
  let const.edge = -1
  let const.before = -1
  let const.decided = -1
  let const.late = -1
  tran 0.5n 153n

  * the state set at power-up must survive the reset phase up to the strobe
  meas tran edge when v(strobe_in)=half_vdd_d rise=1 > /dev/null
  meas tran before find v(t4) at=$&edge > /dev/null
  let const.kept = (before gt half_vdd_d) eq initial

  * strobe at the shifter's input to t4, both at vdd_d/2
  * A latch that lost its power-up state has no edge to time, and hold_errors counts it.
  if kept ne 0
    if vin gt 0
      meas tran decided when v(t4)=half_vdd_d rise=1 from=$&edge > /dev/null
    else
      meas tran decided when v(t4)=half_vdd_d fall=1 from=$&edge > /dev/null
    end
  end

  * held decision, 100 ns after strobe has fallen
  meas tran late find v(t4) at=152n > /dev/null
  let const.delay = (decided - edge) * 1e9
  destroy all

  if (edge lt 0) | (before lt -0.5) | (late lt -0.5)
    echo "error: a measure found no event at $&vin V overdrive"
    let failed = 1
  end
  if kept eq 0
    echo "note: t4 lost its power-up state before the strobe at $&vin V overdrive"
    let hold_errors = hold_errors + 1
  else
    if decided lt 0
      echo "error: no decision at $&vin V overdrive"
      let failed = 1
    end
    let t_decide[decisions] = delay
    let decisions = decisions + 1
  end
  if (late gt half_vdd_d) ne (vin gt 0)
    let hold_errors = hold_errors + 1
  end
  let k = k + 1
end

if failed eq 0
  let index = 0
  while index lt decisions
    let value = t_decide[index]
    echo "t_decide_ns = $&value"
    let index = index + 1
  end
  echo "hold_errors = $&hold_errors"
end
.endc
.end
