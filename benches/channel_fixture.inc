* channel surroundings shared by the whole-channel benches

* reference and tester
* test_en stays low unless a case sets test_on, and then falls at test_fall
.param atest_v=0.6 test_on=0 test_fall=1u
vtest test_src 0 pwl(0 {test_on*vdd_d} {test_fall} {test_on*vdd_d} {test_fall+1n} 0)
vref vref_src 0 {vref_v}
rref vref_src vref 500
vatest atest_src 0 {atest_v}
ratest atest_src atest 1k
rtest test_src test_en 1k

* stimulator return and output resistance
vhold hold 0 0.9
rstim vin_p hold 100meg
rreturn vin_n hold 100

* electrodes and tissue
relec_p vin_p elec_p 1meg
celec_p vin_p elec_p 100n
rtis elec_p elec_n {rtissue}
relec_n elec_n vin_n 1meg
celec_n elec_n vin_n 100n

xchan vin_p vin_n vref ibias atest strobe test_en d1 d2 d3 d4 d5 d6 d7 vdd vdd_d 0 clare_channel

* hold latches
* Every hold latch starts opposite to the decision that it must make at the strobe, so
* that a right code can only come from a strobe. Comparator k decides 1 when the bus is
* below tap k: in normal mode when the tissue lies above code boundary k, in test mode when
* atest lies below tap k. t is the inverse of q_b.
* strobe_time is the strobe of channel.sp, and a bench that strobes at another time sets its own.
.param strobe_time=11u
.func decides(k) {test_on * (test_fall > strobe_time) ? (atest_v < vref_v * (31 - 3 * k) / 30) : (rtissue > 10k + 15k * (k - 1))}
.ic v(xchan.xcomp1.q)={(1 - decides(1)) * vdd} v(xchan.xcomp1.q_b)={decides(1) * vdd}
.ic v(xchan.xcomp2.q)={(1 - decides(2)) * vdd} v(xchan.xcomp2.q_b)={decides(2) * vdd}
.ic v(xchan.xcomp3.q)={(1 - decides(3)) * vdd} v(xchan.xcomp3.q_b)={decides(3) * vdd}
.ic v(xchan.xcomp4.q)={(1 - decides(4)) * vdd} v(xchan.xcomp4.q_b)={decides(4) * vdd}
.ic v(xchan.xcomp5.q)={(1 - decides(5)) * vdd} v(xchan.xcomp5.q_b)={decides(5) * vdd}
.ic v(xchan.xcomp6.q)={(1 - decides(6)) * vdd} v(xchan.xcomp6.q_b)={decides(6) * vdd}
.ic v(xchan.xcomp7.q)={(1 - decides(7)) * vdd} v(xchan.xcomp7.q_b)={decides(7) * vdd}
