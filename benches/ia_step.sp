CLARE IA step: 1 uA current pulse through electrode, tissue and electrode, gain and settling
.param rt=10k vcm=0.9

* supply
vdd vdd 0 {vdd}

* reference: 1.2 V through 500 Ohm, loaded by the ladder
vref vref_src 0 1.2
rref vref_src vref 500
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 clare_ladder

* bias: 1 uA sunk from the ibias pin, 100 MOhm output resistance
iib ibias 0 1u
rib ibias 0 100meg

* stimulator: holds vin_n at vcm through 100 Ohm, pushes 1 uA from its hold node into vin_p
* (10 MOhm output resistance), 100 ns edges, phase one from 1 us to 21 us
vhold hold 0 {vcm}
rreturn hold vin_n 100
istim hold vin_p pulse(0 1u 1u 100n 100n 19.9u 100u)
rstim hold vin_p 10meg

* electrodes (1 MOhm || 100 nF each) and tissue
relec_p vin_p elec_p 1meg
celec_p vin_p elec_p 100n
rtis elec_p elec_n {rt}
relec_n elec_n vin_n 1meg
celec_n elec_n vin_n 100n

* The amplifier's core with Y joined to G as in clare_ia, and the shunt and copy sources
* returned to ground through 0 V sources that read their currents. Loaded by the test mux
* in normal mode and C_bus.
xdut vin_p vin_n vref amp ibias pbias vdd 0 y_p y_p y_n y_n shp cop shn con clare_ia_core
vshp shp 0 0
vcop cop 0 0
vshn shn 0 0
vcon con 0 0
xmux amp 0 bus 0 vdd vdd 0 clare_mux

.option method=gear reltol=1e-4
.control
* (a reset clears the save list, so each run names what it keeps)

* ---- Rt = 10 kOhm and 100 kOhm at 0.9 V common mode: gain and settling ----
alterparam rt=10k
reset
save v(amp) v(vin_p) v(vin_n) i(vshp) i(vcop) i(vshn) i(vcon) i(vdd)
tran 20n 21u 0 20n
* the amplifier's own current from vdd before the pulse (the mux gates draw only leakage)
meas tran idd_before find i(vdd) at=0.99u
let amp_idd_ua = -idd_before/1u
echo "amp_idd_ua = $&amp_idd_ua"
let vdiff = v(vin_p) - v(vin_n)
meas tran amp_before find v(amp) at=0.99u
meas tran amp_read find v(amp) at=11u
meas tran amp_final find v(amp) at=21u
meas tran vd_before find vdiff at=0.99u
meas tran vd_read find vdiff at=11u
let gain = (amp_before - amp_read)/(vd_read - vd_before)
echo "gain = $&gain"
* The final value is taken at the end of phase one, not at 10 us, so slow settling shows.
let over = abs(v(amp) - amp_final) gt 0.03
let settle_us = (vecmax(time*over) - 1u)/1u
echo "settle_us = $&settle_us"
let amp_10k = amp_read
echo "at 10 kOhm, amp 10 us into the pulse: $&amp_10k V"

alterparam rt=100k
reset
save v(amp) v(vin_p) v(vin_n) i(vshp) i(vcop) i(vshn) i(vcon)
tran 20n 21u 0 20n
let vdiff = v(vin_p) - v(vin_n)
meas tran amp_before find v(amp) at=0.99u
meas tran amp_read find v(amp) at=11u
meas tran amp_final find v(amp) at=21u
meas tran vd_before find vdiff at=0.99u
meas tran vd_read find vdiff at=11u
let gain = (amp_before - amp_read)/(vd_read - vd_before)
echo "gain = $&gain"
let over = abs(v(amp) - amp_final) gt 0.03
let settle_us = (vecmax(time*over) - 1u)/1u
echo "settle_us = $&settle_us"
let amp_100k = amp_read
echo "at 100 kOhm, amp 10 us into the pulse: $&amp_100k V"
let ratio_p = i(vcop)/i(vshp)
let ratio_n = i(vcon)/i(vshn)
meas tran ratio_p_09 find ratio_p at=11u
meas tran ratio_n_09 find ratio_n at=11u
echo "at 0.9 V common mode, copy/shunt p: $&ratio_p_09, n: $&ratio_n_09"

* ---- design review R2: copy ratio at 0.5 V and 1.4 V input common mode, Rt = 100 kOhm ----
alterparam vcm=0.5
reset
save v(amp) v(vin_p) v(vin_n) i(vshp) i(vcop) i(vshn) i(vcon)
tran 20n 11u 0 20n
let ratio_p = i(vcop)/i(vshp)
let ratio_n = i(vcon)/i(vshn)
meas tran copy_ratio find ratio_p at=11u
meas tran copy_ratio find ratio_n at=11u

alterparam vcm=1.4
reset
save v(amp) v(vin_p) v(vin_n) i(vshp) i(vcop) i(vshn) i(vcon)
tran 20n 11u 0 20n
let ratio_p = i(vcop)/i(vshp)
let ratio_n = i(vcon)/i(vshn)
meas tran copy_ratio find ratio_p at=11u
meas tran copy_ratio find ratio_n at=11u
.endc
.end
