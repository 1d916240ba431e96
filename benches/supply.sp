CLARE supply current over one whole biphasic measurement at 92.5 kOhm, after a supply ramp, with the routed encoder as transistors
.include ../cells/clare_channel.sp
.include channel_fixture.inc
.include ../build/encoder/clare_encoder.sp
.param rtissue=92.5k vref_v=1.2

* bias current into the channel
iib ibias 0 pwl(0 0 5u 1u)
rib ibias 0 100meg

* supplies ramp up over 5 us
vdd vdd_src 0 pwl(0 0 5u {vdd})
rdd vdd_src vdd 1
vdd_d vdd_d_src 0 pwl(0 0 5u {vdd_d})
rdd_d vdd_d_src vdd_d 1

* encoder from the flow, its outputs into the next stage's pins (the load of its constraints)
* venc only reads the encoder's share of vdd_d.
venc vdd_d vdd_enc 0
xenc clk rst_n capture test_en d7 d6 d5 d4 d3 d2 d1 code2 code1 code0 tdo vdd_enc 0 clare_encoder
cload_code2 code2 0 5f
cload_code1 code1 0 5f
cload_code0 code0 0 5f
cload_tdo tdo 0 5f

* phase one from 20 us, phase two from 40 us
istim 0 vin_p pwl(0 0 20u 0 20.1u 1u 40u 1u 40.1u -1u 60u -1u 60.1u 0)

* strobe 10 us into phase one, capture 100 ns after its edge
vstrobe strobe_src 0 pwl(0 0 30u 0 30.001u {vdd_d} 30.051u {vdd_d} 30.052u 0)
rstrobe strobe_src strobe 1k
vrst rst_src 0 pwl(0 0 6u 0 6.001u {vdd_d})
rrst rst_src rst_n 1k
vcapture capture_src 0 pwl(0 0 30.08u 0 30.081u {vdd_d} 30.10u {vdd_d} 30.101u 0)
rcapture capture_src capture 1k

* clk at 50 MHz for 50 cycles around the strobe, rising at 30.091 us inside capture
* With clk running over the whole 40 us the one tt run would take 4 to 6 hours of CPU
* (363 s for 50 cycles), so the cycles outside this window are added from the window's
* own clocked current below.
vclk clk_src 0 pulse(0 {vdd_d} 29.591u 1n 1n 9n 20n 50)
rclk clk_src clk 1k

* At -20 C some idle nodes leak too little for a plain operating point, and ngspice fell
* back to a transient one. A 1 TOhm shunt on each node (under 4 pA) keeps it.
* Trapezoidal steps: with the encoder's cells on the supply, gear stopped on its timestep
* 1.5 us into the ramp, where the comparators' hold latches snap to their power-up state.
.option reltol=1e-4 rshunt=1e12
.control
tran 10n 60.2u uic
meas tran i_vdd avg i(vdd) from=20u to=60u
meas tran i_vdd_d avg i(vdd_d) from=20u to=60u
meas tran i_vref avg i(vref) from=20u to=60u
meas tran i_enc avg i(venc) from=20u to=60u
meas tran i_enc_clocked avg i(venc) from=30.191u to=30.591u
meas tran i_enc_idle avg i(venc) from=40u to=60u
meas tran amp_start find v(xchan.amp) at=19.9u
meas tran code0_v find v(code0) at=30.2u
meas tran code1_v find v(code1) at=30.2u
meas tran code2_v find v(code2) at=30.2u

* whole IP with clk running over the whole measurement: the 20 clocked cycles after capture
* give the clock's current over the encoder's idle current, for the 39 us not clocked here
let clock_ua = (i_enc_clocked - i_enc_idle) * 1e6
let idd_gated_ua = -(i_vdd + i_vdd_d + i_vref) * 1e6
let idd_ua = idd_gated_ua + clock_ua * 39 / 40
let vdd_ua = -i_vdd * 1e6
let vdd_d_ua = -i_vdd_d * 1e6
let vref_ua = -i_vref * 1e6
let enc_ua = i_enc * 1e6
echo "idd_ua = $&idd_ua"
echo "vdd_ua = $&vdd_ua"
echo "vdd_d_ua = $&vdd_d_ua"
echo "vref_ua = $&vref_ua"
echo "enc_ua = $&enc_ua"
echo "clock_ua = $&clock_ua"
let enc_clocked_ua = i_enc_clocked * 1e6
echo "enc_clocked_ua = $&enc_clocked_ua"
echo "idd_gated_ua = $&idd_gated_ua"
rusage all
.endc
.end
