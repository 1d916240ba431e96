CLARE model: amplifier gain, offset, reference current, output resistance and noise

* supplies and bias
vdd vdd 0 {vdd}
iib ibias 0 1u
rib ibias 0 100meg

* reference held at 1.2 V, so that its current can be read
vref vref 0 1.2

* DC input about the return electrode's 0.9 V
vhold vin_n 0 0.9
vdiff vin_src vin_n dc 0 ac 1
rsource vin_src vin_p 10k

xia vin_p vin_n vref amp ibias pbias vdd 0 clare_ia

* bus capacitor as the next stage; the mux's on resistance is left out, because a
* fully-on HV NMOS reads negative thermal noise in .noise
xbus amp 0 cap_cmim w=43.9u l=43.9u
iprobe amp 0 dc 0

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
setplot const
let inputs = vector(6) * 0.02
let index = 0
let level = 0
let current = 0
while index lt 6
  let vin = inputs[index]
  alter vdiff dc = $&vin
  op
  let const.level = v(amp)
  let const.current = -i(vref)
  echo "ia_point = $&vin $&level $&current"
  destroy all
  let index = index + 1
end

* output resistance, 0.1 uA drawn from amp at 50 mV in
alter vdiff dc = 0.05
op
let const.level = v(amp)
destroy all
alter iprobe dc = 0.1u
op
let output_resistance = (level - v(amp)) / 0.1u
echo "ia_output_resistance = $&output_resistance"
destroy all
alter iprobe dc = 0

* output noise from 1 kHz, about a measurement's repetition rate, to 100 MHz
noise v(amp) vdiff dec 20 1k 100meg
setplot noise2
let ia_noise = onoise_total
echo "ia_noise = $&ia_noise"
.endc
.end
