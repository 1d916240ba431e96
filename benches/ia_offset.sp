CLARE IA output offset at 47.5 kOhm, 10 us into phase one
.param rt=47.5k

* supply
vdd vdd 0 {vdd}

* reference: 1.2 V through 500 Ohm, loaded by the ladder
vref vref_src 0 1.2
rref vref_src vref 500
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 clare_ladder

* bias: 1 uA sunk from the ibias pin, 100 MOhm output resistance
iib ibias 0 1u
rib ibias 0 100meg

* stimulator: vin_n held at 0.9 V through 100 Ohm, 1 uA into vin_p from 1 us
vhold hold 0 0.9
rreturn hold vin_n 100
istim hold vin_p pulse(0 1u 1u 100n 100n 19.9u 100u)
rstim hold vin_p 10meg

* electrodes (1 MOhm || 100 nF each) and tissue
relec_p vin_p elec_p 1meg
celec_p vin_p elec_p 100n
rtis elec_p elec_n {rt}
relec_n elec_n vin_n 1meg
celec_n elec_n vin_n 100n

* the amplifier, loaded by the test mux in normal mode and C_bus
xdut vin_p vin_n vref amp ibias pbias vdd 0 clare_ia
xmux amp 0 bus 0 vdd vdd 0 clare_mux

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(amp) v(vref) v(vin_p) v(vin_n)
tran 50n 11u 0 50n

* offset against vref - 8 Vin at the strobe time
meas tran amp_read find v(amp) at=11u
meas tran vref_read find v(vref) at=11u
let vin = v(vin_p) - v(vin_n)
meas tran vin_read find vin at=11u
let ia_offset_mv = 1000*(amp_read - (vref_read - 8*vin_read))
let vin_mv = 1000*vin_read
echo "vin_mv = $&vin_mv"
echo "ia_offset_mv = $&ia_offset_mv"
.endc
.end
