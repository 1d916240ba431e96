CLARE mux on resistance from 0.2 V to 1.3 V in normal and test mode

vdd vdd 0 {vdd}
vsig sig 0 0.7

* normal mode, amp driven from the signal level
xnormal amp_n atest_n bus_n ctl_low ctl_high vdd 0 clare_mux
vamp sig amp_n 0
vtester_n tester_n 0 0.7
rtester_n tester_n atest_n 1k

* test mode, atest driven by the tester through 1 kOhm
xtest amp_t atest_t bus_t ctl_high ctl_low vdd 0 clare_mux
ramp_t amp_idle amp_t 1k
vamp_idle amp_idle 0 0.7
rtester_t sig atest_t 1k

* gate levels from the level shifter
vctl_low ctl_low 0 0
vctl_high ctl_high 0 {vdd}

* each bus is held 2 mV below the switch input, so the drop across the on gate gives ron
bbus_n bus_n 0 v=v(amp_n)-2m
bbus_t bus_t 0 v=v(atest_t)-2m

.control
set num_threads=1
dc vsig 0.2 1.3 0.01

let i_normal = i(vamp)
let i_test = (v(sig) - v(atest_t)) / 1k
let ron_normal = (v(amp_n) - v(bus_n)) / i_normal
let ron_test = (v(atest_t) - v(bus_t)) / i_test

* a sweep that stopped short, or a gate that does not conduct, prints no figure
let points = length(v(sig))
let valid = (points eq 111) and (vecmin(i_normal) gt 0) and (vecmin(i_test) gt 0)
if valid
  let ron_kohm = vecmax(ron_normal) / 1000
  echo "ron_kohm = $&ron_kohm"
  let ron_kohm = vecmax(ron_test) / 1000
  echo "ron_kohm = $&ron_kohm"
else
  echo "error: sweep incomplete or a gate not conducting, $&points points"
end
.endc

.end
