CLARE ladder taps against the ideal ratio, vref through 500 Ohm

xladder vref t1 t2 t3 t4 t5 t6 t7 0 clare_ladder

* buffered bandgap with its output impedance
vref_source vref_ideal 0 1.2
rvref vref_ideal vref 500

.control
set num_threads=1
op

* ideal taps are 2 + 3(k-1) units below vref in 30
let ideal = 1.2 * (30 - (2 + 3 * vector(7))) / 30
let taps = unitvec(7)
let taps[0] = v(t1)
let taps[1] = v(t2)
let taps[2] = v(t3)
let taps[3] = v(t4)
let taps[4] = v(t5)
let taps[5] = v(t6)
let taps[6] = v(t7)
print ideal taps

let tap_err_mv = vecmax(abs(taps - ideal)) * 1000
let i_ladder_ua = -i(vref_source) * 1e6
echo "tap_err_mv = $&tap_err_mv"
echo "i_ladder_ua = $&i_ladder_ua"
.endc

.end
