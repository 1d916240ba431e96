CLARE whole channel, one tissue resistance, strobe 10 us into phase one
.include ../cells/clare_channel.sp
.include channel_fixture.inc
.include encoder_cosim.inc
.param rtissue=47.5k vref_v=1.2

* bias current into the channel
iib ibias 0 1u
rib ibias 0 100meg

* supplies
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vdd_d vdd_d_src 0 {vdd_d}
rdd_d vdd_d_src vdd_d 1

* phase one from 1 us
istim 0 vin_p pwl(0 0 1u 0 1.1u 1u 21u 1u 21.1u -1u 41u -1u 41.1u 0)

* strobe 10 us into phase one, capture 100 ns after its edge
vstrobe strobe_src 0 pwl(0 0 11u 0 11.001u {vdd_d} 11.051u {vdd_d} 11.052u 0)
rstrobe strobe_src strobe 1k
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd_d})
rrst rst_src rst_n 1k
vcapture capture_src 0 pwl(0 0 11.08u 0 11.081u {vdd_d} 11.10u {vdd_d} 11.101u 0)
rcapture capture_src capture 1k
vclk clk_src 0 pwl(0 0 11.09u 0 11.091u {vdd_d} 11.10u {vdd_d} 11.101u 0 11.11u 0 11.111u {vdd_d} 11.12u {vdd_d} 11.121u 0)
rclk clk_src clk 1k

* encoder inputs and their wiring, roughly
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f

* At -20 C some idle nodes leak too little for a plain operating point, and ngspice fell
* back to a transient one. A 1 TOhm shunt on each node (under 4 pA) keeps it.
.option method=gear reltol=1e-4 rshunt=1e12
.control
tran 5n 11.2u 0 50n
meas tran bus_start_v find v(xchan.bus) at=0.999u
meas tran amp_v find v(xchan.amp) at=10.999u

* decisions just before the strobe, near the end of its high phase and after it, before capture
meas tran d1_before_v find v(d1) at=10.999u
meas tran d2_before_v find v(d2) at=10.999u
meas tran d3_before_v find v(d3) at=10.999u
meas tran d4_before_v find v(d4) at=10.999u
meas tran d5_before_v find v(d5) at=10.999u
meas tran d6_before_v find v(d6) at=10.999u
meas tran d7_before_v find v(d7) at=10.999u
meas tran d1_during_v find v(d1) at=11.045u
meas tran d2_during_v find v(d2) at=11.045u
meas tran d3_during_v find v(d3) at=11.045u
meas tran d4_during_v find v(d4) at=11.045u
meas tran d5_during_v find v(d5) at=11.045u
meas tran d6_during_v find v(d6) at=11.045u
meas tran d7_during_v find v(d7) at=11.045u
meas tran d1_after_v find v(d1) at=11.075u
meas tran d2_after_v find v(d2) at=11.075u
meas tran d3_after_v find v(d3) at=11.075u
meas tran d4_after_v find v(d4) at=11.075u
meas tran d5_after_v find v(d5) at=11.075u
meas tran d6_after_v find v(d6) at=11.075u
meas tran d7_after_v find v(d7) at=11.075u
meas tran code0_v find v(code0) at=11.18u
meas tran code1_v find v(code1) at=11.18u
meas tran code2_v find v(code2) at=11.18u
rusage all
.endc
.end
