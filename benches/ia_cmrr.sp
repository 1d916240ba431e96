CLARE IA common-mode rejection at 1 kHz, 50 mV differential at 0.9 V common mode
.param acp=0.5 acn=-0.5

* supply
vdd vdd 0 {vdd}

* inputs 50 mV apart, so the shunts carry unequal currents, through 1 kOhm each
vsp srcp 0 dc 0.925 ac {acp}
rsp srcp vin_p 1k
vsn srcn 0 dc 0.875 ac {acn}
rsn srcn vin_n 1k

* reference: 1.2 V through 500 Ohm, loaded by the ladder
vref vref_src 0 1.2
rref vref_src vref 500
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 clare_ladder

* bias: 1 uA sunk from the ibias pin, 100 MOhm output resistance
iib ibias 0 1u
rib ibias 0 100meg

xdut vin_p vin_n vref amp ibias pbias vdd 0 clare_ia
xmux amp 0 bus 0 vdd vdd 0 clare_mux

.control
* differential stimulus
alterparam acp=0.5
alterparam acn=-0.5
reset
save v(amp)
ac lin 1 1k 1k
let adm = mag(v(amp))
set adm_val = $&adm
echo "adm = $adm_val"
* common-mode stimulus
alterparam acp=1
alterparam acn=1
reset
save v(amp)
ac lin 1 1k 1k
let acm = mag(v(amp))
let cmrr_db = 20*log10($adm_val/acm)
echo "acm = $&acm"
echo "cmrr_db = $&cmrr_db"
.endc
.end
