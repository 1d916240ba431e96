* comparator bank with its taps, bus and strobe, for comp_decision and the decision record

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
* For the throw-away strobe the tap under test sits away (50 mV, more past a larger
* overdrive) to the far side of the bus, so that its latch then holds the opposite of the
* measured decision. The tap is back 3.9 us, over 100 time constants, before the measured
* strobe.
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
* only within 0.1 ns and with 50 % more iterations. With the default tolerances it stopped
* on its timestep at pbias at ff_cold, and with trtol=1 alone at tt and ff_cold, each on a
* latch's decision; with reltol=1e-4 as well it ran at every corner, as in comp_offset.
.option method=trap reltol=1e-4 trtol=1 rshunt=1e12
.csparam half_vdd_d={vdd_d/2}
.csparam strobe_at={strobe_at}
