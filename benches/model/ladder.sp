CLARE model: ladder taps and current

vref vref 0 1.2
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 clare_ladder

.control
set num_threads=1
op
let ladder_current = -i(vref)
let tap_ratio_1 = v(tap1) / v(vref)
let tap_ratio_2 = v(tap2) / v(vref)
let tap_ratio_3 = v(tap3) / v(vref)
let tap_ratio_4 = v(tap4) / v(vref)
let tap_ratio_5 = v(tap5) / v(vref)
let tap_ratio_6 = v(tap6) / v(vref)
let tap_ratio_7 = v(tap7) / v(vref)
echo "ladder_current = $&ladder_current"
echo "tap_ratio_1 = $&tap_ratio_1"
echo "tap_ratio_2 = $&tap_ratio_2"
echo "tap_ratio_3 = $&tap_ratio_3"
echo "tap_ratio_4 = $&tap_ratio_4"
echo "tap_ratio_5 = $&tap_ratio_5"
echo "tap_ratio_6 = $&tap_ratio_6"
echo "tap_ratio_7 = $&tap_ratio_7"
.endc
.end
