* CLARE channel: amplifier, ladder, test mux, seven comparators and the two level shifters

.subckt clare_channel vin_p vin_n vref ibias atest strobe test_en d1 d2 d3 d4 d5 d6 d7 vdd vdd_d vss

* amplifier and bias
xia vin_p vin_n vref amp ibias pbias vdd vss clare_ia

* trip points
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss clare_ladder

* bus source and its capacitor
xmux amp atest bus test test_b vdd vss clare_mux

* level shifters
xstrobe strobe strobe_hv strobe_hv_b vdd_d vdd vss clare_lvlup
xtest test_en test test_b vdd_d vdd vss clare_lvlup

* comparator bank, comparator k trips when the bus falls below tap k
xcomp1 tap1 bus strobe_hv strobe_hv_b pbias d1 vdd vdd_d vss clare_comp
xcomp2 tap2 bus strobe_hv strobe_hv_b pbias d2 vdd vdd_d vss clare_comp
xcomp3 tap3 bus strobe_hv strobe_hv_b pbias d3 vdd vdd_d vss clare_comp
xcomp4 tap4 bus strobe_hv strobe_hv_b pbias d4 vdd vdd_d vss clare_comp
xcomp5 tap5 bus strobe_hv strobe_hv_b pbias d5 vdd vdd_d vss clare_comp
xcomp6 tap6 bus strobe_hv strobe_hv_b pbias d6 vdd vdd_d vss clare_comp
xcomp7 tap7 bus strobe_hv strobe_hv_b pbias d7 vdd vdd_d vss clare_comp

* wire estimates between the blocks
cw_amp amp vss 20f
cw_bus bus vss 60f
cw_strobe strobe_hv vss 40f
cw_strobe_b strobe_hv_b vss 40f
cw_pbias pbias vss 30f
.ends clare_channel
